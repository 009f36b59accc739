* Pulse overlap bench

* The lane's clock side around one stream: bench phases through 50 ohm with 60 ps edges drive
* clkbuf, whose pulse clocks feed the four streams' pulse generators as in the lane. Each
* generator drives its own mux4, whose data inputs kit buffers hold, so every pulse sees
* mux4's real inputs. Stream 0's pulses are measured over two periods
* at each rate.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/clkbuf.spice
.include build/xschem/pulsegen.spice
.include build/xschem/mux4.spice
.option num_threads=1
.csparam supply={vdd}

* supplies
vlane vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* bench phases through 50 ohm, 500 MHz at 2 Gb/s and 750 MHz at 3 Gb/s
.param rate3g=0
.param period={rate3g ? 4n/3 : 2n}
vck0 ck0_source 0 pulse(0 {vdd} 1970p 60p 60p {period/2-60p} {period})
vck90 ck90_source 0 pulse(0 {vdd} {1970p+period/4} 60p 60p {period/2-60p} {period})
vck180 ck180_source 0 pulse(0 {vdd} {1970p+period/2} 60p 60p {period/2-60p} {period})
vck270 ck270_source 0 pulse(0 {vdd} {1970p+3*period/4} 60p 60p {period/2-60p} {period})
rck0 ck0_source ck0_in 50
rck90 ck90_source ck90_in 50
rck180 ck180_source ck180_in 50
rck270 ck270_source ck270_in 50

* clock buffer
xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270
+ ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf

* hold the data inputs: one half of each unit pair conducts, as in service
xone vdd_bench 0 0 vdd_bench vdd_bench one sky130_fd_sc_hd__buf_2
xzero 0 0 0 vdd_bench vdd_bench zero sky130_fd_sc_hd__buf_2

* four streams' pulse generators and multiplexers; stream 0 is measured
xpulse0 ckp0 ckp90 ckp180 ckp270 p0 p1 p2 p3 vdd 0 pulsegen
xmux0 one one one one zero zero zero zero p0 p1 p2 p3 s0 sb0 vdd 0 mux4
xpulse1 ckp0 ckp90 ckp180 ckp270 pa0 pa1 pa2 pa3 vdd 0 pulsegen
xmux1 one one one one zero zero zero zero pa0 pa1 pa2 pa3 s1 sb1 vdd 0 mux4
xpulse2 ckp0 ckp90 ckp180 ckp270 pb0 pb1 pb2 pb3 vdd 0 pulsegen
xmux2 one one one one zero zero zero zero pb0 pb1 pb2 pb3 s2 sb2 vdd 0 mux4
xpulse3 ckp0 ckp90 ckp180 ckp270 pc0 pc1 pc2 pc3 vdd 0 pulsegen
xmux3 one one one one zero zero zero zero pc0 pc1 pc2 pc3 s3 sb3 vdd 0 mux4

* wire loads of the lane's floorplan: clock trunks, retiming clocks, pulses to mux4;
* the retiming clocks drive no flops here, since their buffers do not reach the pulses
cwire_ckp0 ckp0 0 42f
cwire_ckp90 ckp90 0 42f
cwire_ckp180 ckp180 0 42f
cwire_ckp270 ckp270 0 42f
cwire_ckr0 ckr0 0 46f
cwire_ckr90 ckr90 0 46f
cwire_ckr180 ckr180 0 46f
cwire_ckr270 ckr270 0 46f
cwire_p0 p0 0 2f
cwire_p1 p1 0 2f
cwire_p2 p2 0 2f
cwire_p3 p3 0 2f
cwire_pa0 pa0 0 2f
cwire_pa1 pa1 0 2f
cwire_pa2 pa2 0 2f
cwire_pa3 pa3 0 2f
cwire_pb0 pb0 0 2f
cwire_pb1 pb1 0 2f
cwire_pb2 pb2 0 2f
cwire_pb3 pb3 0 2f
cwire_pc0 pc0 0 2f
cwire_pc1 pc1 0 2f
cwire_pc2 pc2 0 2f
cwire_pc3 pc3 0 2f

.control
set num_threads=1
set failures = 0

* each rate in turn, its slots from the ck0 edge at 5.97 ns
foreach rate 2 3
  if $rate eq 3
    alterparam rate3g=1
    reset
  end
  echo "pulsegen_overlap: transient at $rate Gb/s"
  let stop = 5.97e-9 + 2e-9 * 4 / $rate + 0.6e-9
  tran 1p $&stop 0 1p

  * walk two periods; pulse k opens its slot one slot after pulse k-1
  echo "pulsegen_overlap: measuring at $rate Gb/s"
  let half = supply / 2
  let slot = 1e-9 / $rate
  let count = $failures
  let found = 0
  let overlap_least = -1000
  let overlap_greatest = 1000
  let width_least = -1000
  let width_greatest = 1000
  let k = 0
  while k < 8
    let i = k % 4
    let j = (k + 1) % 4
    let opens = 5.97e-9 + slot * k

    * time this pulse's rise, then its fall and the next pulse's rise after it
    let up = -1
    let down = -1
    let next_up = -1
    meas tran up when v(p$&i)=$&half rise=1 td=$&opens
    if up > opens
      meas tran down when v(p$&i)=$&half fall=1 td=$&up
      meas tran next_up when v(p$&j)=$&half rise=1 td=$&up
    end

    * keep the least and greatest; a missing edge fails both
    if up > opens and down > up and next_up > up
      let overlap = (down - next_up) * 1e12
      let width = (down - up) * 1e12
      if found eq 0 or overlap < overlap_least
        let overlap_least = overlap
      end
      if found eq 0 or overlap > overlap_greatest
        let overlap_greatest = overlap
      end
      if found eq 0 or width < width_least
        let width_least = width
      end
      if found eq 0 or width > width_greatest
        let width_greatest = width
      end
      let found = found + 1
    else
      echo "pulsegen_overlap: missing edge of p$&i or p$&j in slot $&k"
      let count = count + 1
    end
    let k = k + 1
  end

  * report this rate; a missing edge gives -1000 and 1000, outside every limit
  if count > $failures
    let overlap_least = -1000
    let overlap_greatest = 1000
    let width_least = -1000
    let width_greatest = 1000
  end
  echo "pulsegen_overlap: least and greatest at $rate Gb/s"
  echo "overlap_ps = $&overlap_least"
  echo "overlap_ps = $&overlap_greatest"
  echo "width_ps = $&width_least"
  echo "width_ps = $&width_greatest"
  set failures = "$&count"
end
echo "failures = $failures"
.endc

.end
