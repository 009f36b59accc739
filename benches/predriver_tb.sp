Predriver and SST leg transient bench
.option num_threads=1
.include build/corners/tt.spice
.include build/xschem/predriver.spice
.include build/xschem/sst_leg.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Typical code for both pull-up and pull-down
.param code=7
.csparam supply={vdd}
.csparam code_value={code}

* Supplies
vpredriver vdd_predriver 0 {vdd}
vdriver vdd_driver 0 {vdd}
vbench vdd_bench 0 {vdd}
vmid mid 0 {vdd/2}

* Static code bits
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}

* PRBS7 data from the all-ones state, 64 bits from 1 ns
vdata data_source 0 pwl(
+ 0 {1*vdd} 4470p {1*vdd} 4530p {0*vdd} 7470p {0*vdd} 7530p {1*vdd} 7970p {1*vdd} 8030p {0*vdd}
+ 10470p {0*vdd} 10530p {1*vdd} 11470p {1*vdd} 11530p {0*vdd} 13470p {0*vdd} 13530p {1*vdd} 13970p {1*vdd} 14030p {0*vdd}
+ 14470p {0*vdd} 14530p {1*vdd} 14970p {1*vdd} 15030p {0*vdd} 16470p {0*vdd} 16530p {1*vdd} 18470p {1*vdd} 18530p {0*vdd}
+ 19470p {0*vdd} 19530p {1*vdd} 19970p {1*vdd} 20030p {0*vdd} 21470p {0*vdd} 21530p {1*vdd} 21970p {1*vdd} 22030p {0*vdd}
+ 22470p {0*vdd} 22530p {1*vdd} 23470p {1*vdd} 23530p {0*vdd} 24470p {0*vdd} 24530p {1*vdd} 25970p {1*vdd} 26030p {0*vdd}
+ 26470p {0*vdd} 26530p {1*vdd} 26970p {1*vdd} 27030p {0*vdd} 27470p {0*vdd} 27530p {1*vdd} 27970p {1*vdd} 28030p {0*vdd}
+ 28970p {0*vdd} 29030p {1*vdd} 31470p {1*vdd} 31530p {0*vdd} 31970p {0*vdd} 32030p {1*vdd} 32470p {1*vdd} 32530p {0*vdd})
vdata_bar data_bar_source 0 pwl(
+ 0 {0*vdd} 4470p {0*vdd} 4530p {1*vdd} 7470p {1*vdd} 7530p {0*vdd} 7970p {0*vdd} 8030p {1*vdd}
+ 10470p {1*vdd} 10530p {0*vdd} 11470p {0*vdd} 11530p {1*vdd} 13470p {1*vdd} 13530p {0*vdd} 13970p {0*vdd} 14030p {1*vdd}
+ 14470p {1*vdd} 14530p {0*vdd} 14970p {0*vdd} 15030p {1*vdd} 16470p {1*vdd} 16530p {0*vdd} 18470p {0*vdd} 18530p {1*vdd}
+ 19470p {1*vdd} 19530p {0*vdd} 19970p {0*vdd} 20030p {1*vdd} 21470p {1*vdd} 21530p {0*vdd} 21970p {0*vdd} 22030p {1*vdd}
+ 22470p {1*vdd} 22530p {0*vdd} 23470p {0*vdd} 23530p {1*vdd} 24470p {1*vdd} 24530p {0*vdd} 25970p {0*vdd} 26030p {1*vdd}
+ 26470p {1*vdd} 26530p {0*vdd} 26970p {0*vdd} 27030p {1*vdd} 27470p {1*vdd} 27530p {0*vdd} 27970p {0*vdd} 28030p {1*vdd}
+ 28970p {1*vdd} 29030p {0*vdd} 31470p {0*vdd} 31530p {1*vdd} 31970p {1*vdd} 32030p {0*vdd} 32470p {0*vdd} 32530p {1*vdd})
rdata data_source data_driver 50
rdata_bar data_bar_source data_bar_driver 50
xdata data_driver 0 0 vdd_bench vdd_bench s sky130_fd_sc_hd__buf_4
xdata_bar data_bar_driver 0 0 vdd_bench vdd_bench sb sky130_fd_sc_hd__buf_4

* True side, segment of eight legs
xpredriver_p s code0 code1 code2 code3 code0 code1 code2 code3 p_gf p_gpu0 p_gpu1 p_gpu2 p_gpu3
+ p_gpd0 p_gpd1 p_gpd2 p_gpd3 vdd_predriver 0 predriver m=8
xleg_p p_gf p_gpu0 p_gpu1 p_gpu2 p_gpu3 p_gpd0 p_gpd1 p_gpd2 p_gpd3 padp vdd_driver 0 sst_leg m=8
cpadp padp 0 200f
tlinep padp 0 farp 0 z0=50 td=20p
rtermp farp mid 50

* Complement side
xpredriver_n sb code0 code1 code2 code3 code0 code1 code2 code3 n_gf n_gpu0 n_gpu1 n_gpu2 n_gpu3
+ n_gpd0 n_gpd1 n_gpd2 n_gpd3 vdd_predriver 0 predriver m=8
xleg_n n_gf n_gpu0 n_gpu1 n_gpu2 n_gpu3 n_gpd0 n_gpd1 n_gpd2 n_gpd3 padn vdd_driver 0 sst_leg m=8
cpadn padn 0 200f
tlinen padn 0 farn 0 z0=50 td=20p
rtermn farn mid 50

.control
set num_threads=1
echo "predriver_tb: two sides of eight legs, 64 bits of PRBS7"
echo "code = $&code_value"
* Cap the step at 5 ps, since the lossless lines otherwise stall the step control at a data edge.
tran 1p 33.5n 0 5p
let half = supply/2
let start = 6n
let stop = 33n
let bits = 54
let errors = 0

* Sample the settled pad level at the end of every bit
echo measuring pad levels
let vhigh = 0
let vlow = supply
let bit = 9
while bit < 64
  let settled = 1.75n + bit*0.5n
  let sample = -1
  meas tran sample find v(padp) at=$&settled
  if sample < 0
    echo measurement failed at bit $&bit
    let errors = errors + 1
  end
  if sample > vhigh
    let vhigh = sample
  end
  if sample < vlow
    let vlow = sample
  end
  let bit = bit + 1
end
let pad_swing_v = vhigh - vlow
let pad_middle = (vhigh + vlow)/2
let level20 = vlow + 0.2*pad_swing_v
let level80 = vlow + 0.8*pad_swing_v
let gate20 = 0.2*supply
let gate80 = 0.8*supply

* List the gate drives that switch at this code
set gates = ( p_gf )
let divisor = 1
foreach i 0 1 2 3
  let bit_value = floor(code_value/divisor) - 2*floor(code_value/(2*divisor))
  if bit_value > 0.5
    set gates = ( $gates p_gpu$i p_gpd$i )
  end
  let divisor = 2*divisor
end

* Walk the first ten pad edges of each direction
echo measuring edges and delays
let rise_max = 0
let fall_max = 0
let delay_rise_sum = 0
let delay_fall_sum = 0
let gate_edge_max = 0
let gate_skew_max = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let tr = -1
  let tf = -1
  let in_rise = -1
  let in_fall = -1
  let pad_rise = -1
  let pad_fall = -1
  meas tran tr trig v(padp) val=$&level20 rise=$k td=$&start targ v(padp) val=$&level80 rise=$k td=$&start
  meas tran tf trig v(padp) val=$&level80 fall=$k td=$&start targ v(padp) val=$&level20 fall=$k td=$&start
  meas tran in_rise when v(s)=$&half rise=$k td=$&start
  meas tran in_fall when v(s)=$&half fall=$k td=$&start
  meas tran pad_rise when v(padp)=$&pad_middle rise=$k td=$&start
  meas tran pad_fall when v(padp)=$&pad_middle fall=$k td=$&start
  if tr < 0 or tf < 0 or in_rise < 0 or in_fall < 0 or pad_rise < 0 or pad_fall < 0
    echo measurement failed at pad edge $k
    let errors = errors + 1
  end
  if tr > rise_max
    let rise_max = tr
  end
  if tf > fall_max
    let fall_max = tf
  end
  let delay_rise_sum = delay_rise_sum + pad_rise - in_rise
  let delay_fall_sum = delay_fall_sum + pad_fall - in_fall

  * Compare the switching gate drives
  foreach direction fall rise
    let first = 1
    let earliest = 0
    let latest = 0
    foreach gate $gates
      let tg = -1
      let eg = -1
      meas tran tg when v($gate)=$&half $direction=$k td=$&start
      if $direction eq fall
        meas tran eg trig v($gate) val=$&gate80 fall=$k td=$&start targ v($gate) val=$&gate20 fall=$k td=$&start
      else
        meas tran eg trig v($gate) val=$&gate20 rise=$k td=$&start targ v($gate) val=$&gate80 rise=$k td=$&start
      end
      if tg < 0 or eg < 0
        echo measurement failed on $gate
        let errors = errors + 1
      end
      if first > 0 or tg < earliest
        let earliest = tg
      end
      if first > 0 or tg > latest
        let latest = tg
      end
      let first = 0
      if eg > gate_edge_max
        let gate_edge_max = eg
      end
    end
    if latest - earliest > gate_skew_max
      let gate_skew_max = latest - earliest
    end
  end
end

* Check the input edge from the kit buffer
let input_rise = -1
let input_fall = -1
meas tran input_rise trig v(s) val=$&gate20 rise=1 td=$&start targ v(s) val=$&gate80 rise=1 td=$&start
meas tran input_fall trig v(s) val=$&gate80 fall=1 td=$&start targ v(s) val=$&gate20 fall=1 td=$&start
if input_rise < 0 or input_fall < 0
  echo measurement failed on the input edge
  let errors = errors + 1
end

* Integrate the supply charge
echo measuring supply energy
let charge_predriver = 1
let charge_driver = 1
meas tran charge_predriver integ i(vpredriver) from=$&start to=$&stop
meas tran charge_driver integ i(vdriver) from=$&start to=$&stop
if charge_predriver > 0 or charge_driver > 0
  echo measurement failed on the supply charge
  let errors = errors + 1
end

* Report
let input_edge_ps = 1e12*max(input_rise, input_fall)
let pad_edge_rise_ps = 1e12*rise_max
let pad_edge_fall_ps = 1e12*fall_max
let pad_delay_rise_ps = 1e12*delay_rise_sum/10
let pad_delay_fall_ps = 1e12*delay_fall_sum/10
let gate_edge_max_ps = 1e12*gate_edge_max
let gate_skew_max_ps = 1e12*gate_skew_max
let energy_predriver_pj_per_bit = -1e12*supply*charge_predriver/bits
let energy_driver_pj_per_bit = -1e12*supply*charge_driver/bits
let energy_pj_per_bit = energy_predriver_pj_per_bit + energy_driver_pj_per_bit
echo "input_edge_ps = $&input_edge_ps"
echo "pad_edge_rise_ps = $&pad_edge_rise_ps"
echo "pad_edge_fall_ps = $&pad_edge_fall_ps"
echo "pad_delay_rise_ps = $&pad_delay_rise_ps"
echo "pad_delay_fall_ps = $&pad_delay_fall_ps"
echo "pad_swing_v = $&pad_swing_v"
echo "gate_edge_max_ps = $&gate_edge_max_ps"
echo "gate_skew_max_ps = $&gate_skew_max_ps"
echo "energy_predriver_pj_per_bit = $&energy_predriver_pj_per_bit"
echo "energy_driver_pj_per_bit = $&energy_driver_pj_per_bit"
echo "energy_pj_per_bit = $&energy_pj_per_bit"
echo "measurement_errors = $&errors"
.endc
.end
