Replica legs, sense mux and supply current
.option num_threads=1
.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/replica.spice
.include build/xschem/comparator.spice
.include build/xschem/sst_leg.spice
.csparam supply={vdd}

* Supplies
vreplica vdd_replica 0 {vdd}
vreturn vss_replica 0 0
vlogic vdd_logic 0 {vdd}
vcomparator vdd_comparator 0 {vdd}

* Logic levels from kit buffers
vpu0 pu0_level 0 0
vpu1 pu1_level 0 0
vpu2 pu2_level 0 0
vpu3 pu3_level 0 0
vpd0 pd0_level 0 0
vpd1 pd1_level 0 0
vpd2 pd2_level 0 0
vpd3 pd3_level 0 0
vpuen pu_en_level 0 dc 0 pwl(0 0 1 0)
vpden pd_en_level 0 dc 0 pwl(0 0 1 0)
vpuplus pu_plus_level 0 0
vpuminus pu_minus_level 0 0
vpdplus pd_plus_level 0 0
vpdminus pd_minus_level 0 0
xbpu0 pu0_level 0 0 vdd_logic vdd_logic rep_pu0 sky130_fd_sc_hd__buf_2
xbpu1 pu1_level 0 0 vdd_logic vdd_logic rep_pu1 sky130_fd_sc_hd__buf_2
xbpu2 pu2_level 0 0 vdd_logic vdd_logic rep_pu2 sky130_fd_sc_hd__buf_2
xbpu3 pu3_level 0 0 vdd_logic vdd_logic rep_pu3 sky130_fd_sc_hd__buf_2
xbpd0 pd0_level 0 0 vdd_logic vdd_logic rep_pd0 sky130_fd_sc_hd__buf_2
xbpd1 pd1_level 0 0 vdd_logic vdd_logic rep_pd1 sky130_fd_sc_hd__buf_2
xbpd2 pd2_level 0 0 vdd_logic vdd_logic rep_pd2 sky130_fd_sc_hd__buf_2
xbpd3 pd3_level 0 0 vdd_logic vdd_logic rep_pd3 sky130_fd_sc_hd__buf_2
xbpuen pu_en_level 0 0 vdd_logic vdd_logic pu_en sky130_fd_sc_hd__buf_2
xbpden pd_en_level 0 0 vdd_logic vdd_logic pd_en sky130_fd_sc_hd__buf_2
xbpuplus pu_plus_level 0 0 vdd_logic vdd_logic pu_plus sky130_fd_sc_hd__buf_2
xbpuminus pu_minus_level 0 0 vdd_logic vdd_logic pu_minus sky130_fd_sc_hd__buf_2
xbpdplus pd_plus_level 0 0 vdd_logic vdd_logic pd_plus sky130_fd_sc_hd__buf_2
xbpdminus pd_minus_level 0 0 vdd_logic vdd_logic pd_minus sky130_fd_sc_hd__buf_2

* Replica
xreplica rep_pu0 rep_pu1 rep_pu2 rep_pu3 rep_pd0 rep_pd1 rep_pd2 rep_pd3 pu_en pd_en
+ pu_plus pu_minus pd_plus pd_minus zq sense vdd_replica vss_replica replica

* Pad and board resistor, its current sensed
cpad zq 0 200f
rboard zq board 50
vboard board 0 0

* Comparator on sense, reference from a board divider
rtop vdd_logic reference 10k
rbottom reference 0 10k
creference reference 0 10p
vclock clock_level 0 0
xbclock clock_level 0 0 vdd_logic vdd_logic clock sky130_fd_sc_hd__buf_2
xcomparator sense reference clock out outb vdd_comparator 0 comparator
xlatch clock out 0 0 vdd_logic vdd_logic q sky130_fd_sc_hd__dfxtp_1
xoutb outb 0 0 vdd_logic vdd_logic outb_load sky130_fd_sc_hd__inv_1

* Fifteen driver legs of one side, at a pad voltage the replica sets
vside vdd_side 0 {vdd}
vpad pad 0 {vdd/2}
vgf gf 0 0
vgpu0 gpu0 0 0
vgpu1 gpu1 0 0
vgpu2 gpu2 0 0
vgpu3 gpu3 0 0
vgpd0 gpd0 0 0
vgpd1 gpd1 0 0
vgpd2 gpd2 0 0
vgpd3 gpd3 0 0
xside gf gpu0 gpu1 gpu2 gpu3 gpd0 gpd1 gpd2 gpd3 pad vdd_side 0 sst_leg m=15

.control
set num_threads=1
echo "replica_tb: leg A against 50 ohm, legs B and C, sense mux, supply current"
let failures = 0
let r_a = vector(16)
let r_plus = vector(16)
let r_minus = vector(16)
let g_a = vector(16)
let g_plus = vector(16)
let g_minus = vector(16)
let mid = vector(16)

* Leg A against the board resistor, every code with both half units
echo "leg A: codes 0 to 15, neutral, plus and minus"
alter vpuen dc = $&supply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = supply*(floor($code/1) - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*(floor($code/8) - 2*floor($code/16))
  alter vpu0 dc = $&level0
  alter vpu1 dc = $&level1
  alter vpu2 dc = $&level2
  alter vpu3 dc = $&level3
  * Neutral, plus and minus in turn
  foreach half 0 1 2
    alter vpuplus dc = 0
    alter vpuminus dc = 0
    if $half = 1
      alter vpuplus dc = $&supply
    end
    if $half = 2
      alter vpuminus dc = $&supply
    end
    op
    let zq_level = v(zq)
    let current = i(vboard)
    let resistance = (supply - zq_level)/current
    let sense_error = abs(v(sense) - zq_level)
    let supply_current = -i(vreplica)
    set keep_r = "$&resistance"
    set keep_zq = "$&zq_level"
    set keep_sense = "$&sense_error"
    set keep_i = "$&supply_current"
    destroy all
    if $half = 0
      let r_a[$code] = $keep_r
      echo "zq_{$code}_v = $keep_zq"
      echo "r_a_{$code}_ohm = $keep_r"
      if $keep_sense > 1e-3
        echo "sense differs from zq by $keep_sense V at code $code"
        let failures = failures + 1
      end
      if $code = 7
        let i_pu_ma = 1e3*$keep_i
        echo "i_pu_ma = $&i_pu_ma"
        let zq_seven = $keep_zq
      end
    end
    if $half = 1
      let r_plus[$code] = $keep_r
      echo "r_a_plus_{$code}_ohm = $keep_r"
    end
    if $half = 2
      let r_minus[$code] = $keep_r
      echo "r_a_minus_{$code}_ohm = $keep_r"
    end
  end
end

* Judge the code table
let g_a = 1/r_a
let g_plus = 1/r_plus
let g_minus = 1/r_minus
let code = 0
while code < 16
  if r_a[code] < 20 or r_a[code] > 200 or r_plus[code] < 20 or r_minus[code] > 200
    echo "leg A resistance out of range at code $&code"
    let failures = failures + 1
  end
  if g_plus[code] le g_a[code] or g_minus[code] ge g_a[code]
    echo "half units out of order at code $&code"
    let failures = failures + 1
  end
  if code < 15
    let step = g_a[code + 1] - g_a[code]
    let plus_share = (g_plus[code] - g_a[code])/step
    if step le 0 or plus_share < 0.4 or plus_share > 0.6
      echo "plus half unit is $&plus_share of the step above code $&code"
      let failures = failures + 1
    end
  end
  if code > 0
    let step = g_a[code] - g_a[code - 1]
    let minus_share = (g_a[code] - g_minus[code])/step
    if step le 0 or minus_share < 0.4 or minus_share > 0.6
      echo "minus half unit is $&minus_share of the step below code $&code"
      let failures = failures + 1
    end
  end
  let code = code + 1
end
if r_a[0] le 50 or r_a[15] ge 50
  echo "codes 0 to 15 do not bracket 50 ohm"
  let failures = failures + 1
end
let half_plus = (g_plus[6] - g_a[6])/(g_a[7] - g_a[6])
let half_minus = (g_a[7] - g_minus[7])/(g_a[7] - g_a[6])
echo "half_unit_plus_6_lsb = $&half_plus"
echo "half_unit_minus_7_lsb = $&half_minus"

* Legs B and C against each other, pull-down codes 0 to 15 at pull-up code 7
echo "legs B and C: pull-up code 7, pull-down codes 0 to 15"
alter vpuen dc = 0
alter vpuplus dc = 0
alter vpuminus dc = 0
alter vpden dc = $&supply
alter vpu0 dc = $&supply
alter vpu1 dc = $&supply
alter vpu2 dc = $&supply
alter vpu3 dc = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = supply*(floor($code/1) - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*(floor($code/8) - 2*floor($code/16))
  alter vpd0 dc = $&level0
  alter vpd1 dc = $&level1
  alter vpd2 dc = $&level2
  alter vpd3 dc = $&level3
  op
  let mid_level = v(xreplica.mid)
  let sense_error = abs(v(sense) - mid_level)
  set keep_mid = "$&mid_level"
  set keep_sense = "$&sense_error"
  destroy all
  let mid[$code] = $keep_mid
  echo "mid_{$code}_v = $keep_mid"
  if $keep_sense > 1e-3
    echo "sense differs from the midpoint by $keep_sense V at code $code"
    let failures = failures + 1
  end
end
let code = 0
while code < 15
  if mid[code + 1] ge mid[code]
    echo "midpoint does not fall from pull-down code $&code"
    let failures = failures + 1
  end
  let code = code + 1
end
if mid[0] le supply/2 or mid[15] ge supply/2
  echo "pull-down codes 0 to 15 do not bracket mid-supply"
  let failures = failures + 1
end

* Half units of leg C against the one-unit step from code 6 to 7
alter vpd0 dc = 0
alter vpd1 dc = $&supply
alter vpd2 dc = $&supply
alter vpd3 dc = 0
alter vpdplus dc = $&supply
op
let mid_level = v(xreplica.mid)
set keep_plus = "$&mid_level"
destroy all
alter vpdplus dc = 0
alter vpd0 dc = $&supply
alter vpdminus dc = $&supply
op
let mid_level = v(xreplica.mid)
set keep_minus = "$&mid_level"
destroy all
alter vpdminus dc = 0
echo "mid_plus_6_v = $keep_plus"
echo "mid_minus_7_v = $keep_minus"
let plus_share = (mid[6] - $keep_plus)/(mid[6] - mid[7])
let minus_share = ($keep_minus - mid[7])/(mid[6] - mid[7])
echo "mid_half_plus_6_lsb = $&plus_share"
echo "mid_half_minus_7_lsb = $&minus_share"
if plus_share < 0.4 or plus_share > 0.6 or minus_share < 0.4 or minus_share > 0.6
  echo "leg C half units out of range"
  let failures = failures + 1
end

* Each leg against fifteen driver legs at the same pad voltage
echo "legs A, B and C against 15 driver legs at codes 0, 7 and 15"
foreach code 0 7 15
  let level0 = supply*(floor($code/1) - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*(floor($code/8) - 2*floor($code/16))
  alter vpu0 dc = $&level0
  alter vpu1 dc = $&level1
  alter vpu2 dc = $&level2
  alter vpu3 dc = $&level3
  alter vpd0 dc = $&level0
  alter vpd1 dc = $&level1
  alter vpd2 dc = $&level2
  alter vpd3 dc = $&level3

  * Leg A at its board voltage
  alter vpden dc = 0
  alter vpuen dc = $&supply
  op
  let zq_level = v(zq)
  let resistance = (supply - zq_level)/i(vboard)
  set keep_zq = "$&zq_level"
  set keep_a = "$&resistance"
  destroy all

  * Legs B and C at their midpoint, less leg A's leakage into the board
  alter vpuen dc = 0
  alter vpden dc = $&supply
  op
  let mid_level = v(xreplica.mid)
  let resistance_b = (supply - mid_level)/(-i(vreplica) - i(vboard))
  let resistance_c = mid_level/i(vreturn)
  set keep_mid = "$&mid_level"
  set keep_b = "$&resistance_b"
  set keep_c = "$&resistance_c"
  destroy all

  * Driver side pull-up at each voltage
  let level0 = supply*(1 - floor($code/1) + 2*floor($code/2))
  let level1 = supply*(1 - floor($code/2) + 2*floor($code/4))
  let level2 = supply*(1 - floor($code/4) + 2*floor($code/8))
  let level3 = supply*(1 - floor($code/8) + 2*floor($code/16))
  alter vgf dc = 0
  alter vgpu0 dc = $&level0
  alter vgpu1 dc = $&level1
  alter vgpu2 dc = $&level2
  alter vgpu3 dc = $&level3
  alter vgpd0 dc = 0
  alter vgpd1 dc = 0
  alter vgpd2 dc = 0
  alter vgpd3 dc = 0
  alter vpad dc = $keep_zq
  op
  let resistance = (supply - $keep_zq)/i(vpad)
  set keep_side_a = "$&resistance"
  destroy all
  alter vpad dc = $keep_mid
  op
  let resistance = (supply - $keep_mid)/i(vpad)
  set keep_side_b = "$&resistance"
  destroy all

  * Driver side pull-down at the midpoint
  let level0 = supply*(floor($code/1) - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*(floor($code/8) - 2*floor($code/16))
  alter vgf dc = $&supply
  alter vgpu0 dc = $&supply
  alter vgpu1 dc = $&supply
  alter vgpu2 dc = $&supply
  alter vgpu3 dc = $&supply
  alter vgpd0 dc = $&level0
  alter vgpd1 dc = $&level1
  alter vgpd2 dc = $&level2
  alter vgpd3 dc = $&level3
  op
  let resistance = $keep_mid/(-i(vpad))
  set keep_side_c = "$&resistance"
  destroy all
  alter vgf dc = 0
  alter vgpd0 dc = 0
  alter vgpd1 dc = 0
  alter vgpd2 dc = 0
  alter vgpd3 dc = 0

  * Compare
  let match_a = 100*($keep_a/$keep_side_a - 1)
  let match_b = 100*($keep_b/$keep_side_b - 1)
  let match_c = 100*($keep_c/$keep_side_c - 1)
  echo "match_a_{$code}_pct = $&match_a"
  echo "match_b_{$code}_pct = $&match_b"
  echo "match_c_{$code}_pct = $&match_c"
  if abs(match_a) > 1 or abs(match_b) > 1 or abs(match_c) > 1
    echo "replica leg differs from 15 driver legs by more than 1 % at code $code"
    let failures = failures + 1
  end
  if $code = 7
    alter vpden dc = $&supply
    op
    let supply_current = -1e3*i(vreplica)
    set keep_i = "$&supply_current"
    destroy all
    echo "i_pd_ma = $keep_i"
  end
end
if i_pu_ma < 12 or i_pu_ma > 24 or $keep_i < 12 or $keep_i > 24
  echo "replica current out of range"
  let failures = failures + 1
end

* Both phases off
alter vpuen dc = 0
alter vpden dc = 0
op
let supply_current = -1e6*i(vreplica)
set keep_off = "$&supply_current"
destroy all
echo "i_off_ua = $keep_off"
if $keep_off > 100 or $keep_off < -1
  echo "replica draws too much current while off"
  let failures = failures + 1
end

* Sense settling at code 7, pull-up phase from 5 ns, pull-down phase from 45 ns
echo "settling: the logic strobes the comparator 40 ns after a change"
let mid_seven = mid[7]
foreach level_source vpu0 vpu1 vpu2 vpd0 vpd1 vpd2
  alter $level_source dc = $&supply
end
alter vpu3 dc = 0
alter vpd3 dc = 0
alter vpdplus dc = 0
alter vpdminus dc = 0
alter @vpuen[pwl] = [ 0 0 5n 0 5.1n $&supply 45n $&supply 45.1n 0 ]
alter @vpden[pwl] = [ 0 0 45n 0 45.1n $&supply ]
tran 50p 85.1n
let sense_pu = -1
let sense_pd = -1
meas tran sense_pu find v(sense) at=40n
meas tran sense_pd find v(sense) at=80n
let settle_pu_mv = 1e3*abs(sense_pu - zq_seven)
let settle_pd_mv = 1e3*abs(sense_pd - mid_seven)
if sense_pu < 0 or sense_pd < 0
  let settle_pu_mv = 1e3
  let settle_pd_mv = 1e3
end
echo "settle_pu_mv = $&settle_pu_mv"
echo "settle_pd_mv = $&settle_pd_mv"
if settle_pu_mv > 0.5 or settle_pd_mv > 0.5
  echo "sense not within 0.5 mV of its final level 35 ns after a change"
  let failures = failures + 1
end

echo "failures = $&failures"
.endc
.end
