* Charge pump, filter and bias bench
.param level_step={(vdd-0.3)/8}

* Tighten the charge and truncation tolerances
* With the defaults the supply ramps and enable edges of the bias copies collapse the time step.
.option chgtol=1e-18 trtol=5

* Give the nodes of the trim's off switches a DC path, or the operating point fails at ff and -40 C
* At 10 GOhm the leak on vcp is below 0.04 nA. At 1 TOhm the operating point still failed at ff with the pump_mirror fault.
.option rshunt=1e10

* Supply the blocks under test
vsup vdd 0 {vdd}
vsup_preset vdd_preset 0 {vdd}
vdig vdig 0 {vdd}

* Drive the static controls through RC
ven en_src 0 {vdd}
ren en_src en 1k
cen en 0 1f
vpcode5 pcode5_src 0 {vdd}
rpcode5 pcode5_src pcode5 1k
cpcode5 pcode5 0 1f
vpcode4 pcode4_src 0 0
rpcode4 pcode4_src pcode4 1k
cpcode4 pcode4 0 1f
vpcode3 pcode3_src 0 0
rpcode3 pcode3_src pcode3 1k
cpcode3 pcode3 0 1f
vpcode2 pcode2_src 0 0
rpcode2 pcode2_src pcode2 1k
cpcode2 pcode2 0 1f
vpcode1 pcode1_src 0 0
rpcode1 pcode1_src pcode1 1k
cpcode1 pcode1 0 1f
vpcode0 pcode0_src 0 0
rpcode0 pcode0_src pcode0 1k
cpcode0 pcode0 0 1f
vicp5 icp5_src 0 {vdd}
vicp4 icp4_src 0 0
vicp3 icp3_src 0 0
vicp2 icp2_src 0 0
vicp1 icp1_src 0 0
vicp0 icp0_src 0 0
ricp5 icp5_src icp5 1k
ricp4 icp4_src icp4 1k
ricp3 icp3_src icp3 1k
ricp2 icp2_src icp2 1k
ricp1 icp1_src icp1 1k
ricp0 icp0_src icp0 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
cicp5 icp5 0 1f
cicp4 icp4 0 1f
cicp3 icp3 0 1f
cicp2 icp2 0 1f
cicp1 icp1 0 1f
cicp0 icp0 0 1f
ctrim4 trim4 0 1f
ctrim3 trim3 0 1f
ctrim2 trim2 0 1f
ctrim1 trim1 0 1f
ctrim0 trim0 0 1f

* Drive digital inputs with kit inverters
.subckt driver in out vdd vss
Nlow_p out in vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins, about 10 ps into the pump gates
Nlow_n out in vss vss nmos_rvt l=21n nfin=2 $ matches low_p
.ends driver

* Pulse up and down once per vcp level
vup_src up_src 0 pwl(0n {vdd} 700n {vdd} 700.015n 0 702n 0 702.015n {vdd} 800n {vdd} 800.015n 0 802n 0
+ 802.015n {vdd} 900n {vdd} 900.015n 0 902n 0 902.015n {vdd} 1000n {vdd} 1000.015n 0
+ 1002n 0 1002.015n {vdd} 1100n {vdd} 1100.015n 0 1102n 0 1102.015n {vdd} 1200n {vdd}
+ 1200.015n 0 1202n 0 1202.015n {vdd} 1300n {vdd} 1300.015n 0 1302n 0 1302.015n {vdd}
+ 1400n {vdd} 1400.015n 0 1402n 0 1402.015n {vdd} 1500n {vdd} 1500.015n 0 1502n 0
+ 1502.015n {vdd})
vdn_src dn_src 0 pwl(0n {vdd} 720n {vdd} 720.015n 0 722n 0 722.015n {vdd} 820n {vdd} 820.015n 0 822n 0
+ 822.015n {vdd} 920n {vdd} 920.015n 0 922n 0 922.015n {vdd} 1020n {vdd} 1020.015n 0
+ 1022n 0 1022.015n {vdd} 1120n {vdd} 1120.015n 0 1122n 0 1122.015n {vdd} 1220n {vdd}
+ 1220.015n 0 1222n 0 1222.015n {vdd} 1320n {vdd} 1320.015n 0 1322n 0 1322.015n {vdd}
+ 1420n {vdd} 1420.015n 0 1422n 0 1422.015n {vdd} 1520n {vdd} 1520.015n 0 1522n 0
+ 1522.015n {vdd})
xup_drive up_src up vdig 0 driver
xupb_drive up upb vdig 0 driver
xdn_drive dn_src dn vdig 0 driver
xdnb_drive dn dnb vdig 0 driver

* Hold vcp at vdd/2, then step it from 0.15 V to vdd - 0.15 V from 640 ns
vhold hold 0 dc {vdd/2} pwl(0n {vdd/2} 640n {vdd/2} 641n 0.15 740n {0.15+0*level_step} 741n {0.15+1*level_step}
+ 840n {0.15+1*level_step} 841n {0.15+2*level_step} 940n {0.15+2*level_step}
+ 941n {0.15+3*level_step} 1040n {0.15+3*level_step} 1041n {0.15+4*level_step}
+ 1140n {0.15+4*level_step} 1141n {0.15+5*level_step} 1240n {0.15+5*level_step}
+ 1241n {0.15+6*level_step} 1340n {0.15+6*level_step} 1341n {0.15+7*level_step}
+ 1440n {0.15+7*level_step} 1441n {0.15+8*level_step})
rhold hold vcp 1

* Step the trim code from -15 to +15 every 20 ns from 10 ns
vtrim0 trim0_src 0 pwl(0n 0 10n 0 10.015n {vdd} 30n {vdd} 30.015n 0 50n 0 50.015n {vdd} 70n {vdd} 70.015n 0
+ 90n 0 90.015n {vdd} 110n {vdd} 110.015n 0 130n 0 130.015n {vdd} 150n {vdd} 150.015n 0
+ 170n 0 170.015n {vdd} 190n {vdd} 190.015n 0 210n 0 210.015n {vdd} 230n {vdd} 230.015n 0
+ 250n 0 250.015n {vdd} 270n {vdd} 270.015n 0 290n 0 290.015n {vdd} 310n {vdd} 310.015n 0
+ 330n 0 330.015n {vdd} 350n {vdd} 350.015n 0 370n 0 370.015n {vdd} 390n {vdd} 390.015n 0
+ 410n 0 410.015n {vdd} 430n {vdd} 430.015n 0 450n 0 450.015n {vdd} 470n {vdd} 470.015n 0
+ 490n 0 490.015n {vdd} 510n {vdd} 510.015n 0 530n 0 530.015n {vdd} 550n {vdd} 550.015n 0
+ 570n 0 570.015n {vdd} 590n {vdd} 590.015n 0 610n 0 610.015n {vdd} 630n {vdd} 630.015n 0)
vtrim1 trim1_src 0 pwl(0n 0 10n 0 10.015n {vdd} 50n {vdd} 50.015n 0 90n 0 90.015n {vdd} 130n {vdd} 130.015n 0
+ 170n 0 170.015n {vdd} 210n {vdd} 210.015n 0 250n 0 250.015n {vdd} 290n {vdd} 290.015n 0
+ 350n 0 350.015n {vdd} 390n {vdd} 390.015n 0 430n 0 430.015n {vdd} 470n {vdd} 470.015n 0
+ 510n 0 510.015n {vdd} 550n {vdd} 550.015n 0 590n 0 590.015n {vdd} 630n {vdd} 630.015n 0)
vtrim2 trim2_src 0 pwl(0n 0 10n 0 10.015n {vdd} 90n {vdd} 90.015n 0 170n 0 170.015n {vdd} 250n {vdd}
+ 250.015n 0 390n 0 390.015n {vdd} 470n {vdd} 470.015n 0 550n 0 550.015n {vdd} 630n {vdd}
+ 630.015n 0)
vtrim3 trim3_src 0 pwl(0n 0 10n 0 10.015n {vdd} 170n {vdd} 170.015n 0 470n 0 470.015n {vdd} 630n {vdd}
+ 630.015n 0)
vtrim4 trim4_src 0 pwl(0n 0 330n 0 330.015n {vdd} 630n {vdd} 630.015n 0)

* Wire the blocks as in the loop
xbias vdd 0 en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias
xpump up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 icp_ref vdd 0 pump
xfilter vcp vctrl idle vpreset vdd 0 filter
vidle idle_src 0 0
xidle_drive idle_src idle_bar vdig 0 driver
xidle_drive2 idle_bar idle vdig 0 driver

* Load the ring inputs
Nring_nbias 0 nbias 0 0 nmos_rvt l=21n nfin=16 $ gate load of the ring's nbias mirrors
Nring_pbias vdd pbias vdd vdd pmos_rvt l=21n nfin=16 $ gate load of the ring's pbias mirrors
Nring_vctrl 0 vctrl 0 0 nmos_rvt l=21n nfin=16 $ gate load of the ring's vctrl input

* Preset a second filter from 0 V from 5 ns to 400 ns
* The preset filters leave out the pump, whose idle bleed and drain capacitance are negligible here.
vclear_low clear_low_src 0 pulse(0 {vdd} 5n 15p 15p 395n 2)
xclear_low clear_low_src clear_low vdig 0 driver
Nclear_low vcp_low clear_low 0 0 nmos_rvt l=42n nfin=8 $ holds vcp_low at 0 V, rvt for low leakage once off
xpreset_low_drive clear_low_src preset_low_bar vdig 0 driver
xpreset_low_drive2 preset_low_bar preset_low vdig 0 driver
xfilter_low vcp_low vctrl_low preset_low vpreset vdd_preset 0 filter
Nring_low 0 vctrl_low 0 0 nmos_rvt l=21n nfin=16 $ gate load of the ring's vctrl input

* Preset a third filter from vdd at 405 ns
vclear_high clear_high_src 0 pulse({vdd} 0 405n 15p 15p 1 2)
xclear_high clear_high_src clear_high vdig 0 driver
Nclear_high vcp_high clear_high vdd_preset vdd_preset pmos_rvt l=42n nfin=8 $ holds vcp_high at vdd, rvt for low leakage once off
xpreset_high_drive clear_high_src preset_high vdig 0 driver
xfilter_high vcp_high vctrl_high preset_high vpreset vdd_preset 0 filter
Nring_high 0 vctrl_high 0 0 nmos_rvt l=21n nfin=16 $ gate load of the ring's vctrl input

* Ramp two more bias copies from 0 V
* The fast copy gets en 50 ns after its 1 ns ramp, and the slow copy gets en with its 1 us ramp.
vramp_fast ramp_fast 0 pwl(0 0 1n {vdd})
vramp_slow ramp_slow 0 pwl(0 0 1u {vdd})
ven_fast_late en_fast_late_src 0 pulse({vdd} 0 50n 15p 15p 1 2)
xen_fast_late en_fast_late_src en_fast_late ramp_fast 0 driver
ren_slow_with ramp_slow en_slow_with 1k
cen_slow_with en_slow_with 0 1f
* Each copy holds tap 32, pcode5 on its own ramping supply and the other bits low.
xstart_fast_late ramp_fast 0 en_fast_late ramp_fast 0 0 0 0 0 nbias_fl pbias_fl icp_fl vpreset_fl bias
xstart_slow_with ramp_slow 0 en_slow_with ramp_slow 0 0 0 0 0 nbias_sw pbias_sw icp_sw vpreset_sw bias

.control
set num_threads=1

* Keep results in the constants plot, which every later plot can read
setplot const
let failures = vector(2)
let bias_point = vector(6)
let preset_taps = vector(4)
let trim_current = vector(31)
let up_current = vector(9)
let down_current = vector(9)
let start_errors = vector(2)

* Read the bias point
op
let bias_point[0] = v(nbias)
let bias_point[1] = v(pbias)
let bias_point[2] = v(icp_ref)
let bias_point[3] = @n.xbias.nnbias[ids] * 1e6
let bias_point[4] = -@n.xbias.npbias[ids] * 1e6
let bias_point[5] = -@n.xbias.nicp_ref[ids] * 1e6
let power = -i(vsup) * v(vdd) * 1e6
let value = bias_point[0]
echo "nbias_v = $&value"
let value = bias_point[3]
echo "nbias_ua = $&value"
let value = bias_point[1]
echo "pbias_v = $&value"
let value = bias_point[4]
echo "pbias_ua = $&value"
let value = bias_point[2]
echo "icp_ref_v = $&value"
let value = bias_point[5]
echo "icp_ref_ua = $&value"
echo "power_uw = $&power"
let preset_taps[0] = v(vpreset)
let supply = v(vdd)
set supply = "$&supply"

* Select the ladder's highest and lowest taps
alter vpcode0 dc = $supply
alter vpcode1 dc = $supply
alter vpcode2 dc = $supply
alter vpcode3 dc = $supply
alter vpcode4 dc = $supply
alter vpcode5 dc = $supply
op
let preset_taps[1] = v(vpreset)
alter vpcode0 dc = 0
alter vpcode1 dc = 0
alter vpcode2 dc = 0
alter vpcode3 dc = 0
alter vpcode4 dc = 0
alter vpcode5 dc = 0
op
let preset_taps[2] = v(vpreset)
alter vpcode0 dc = 0
alter vpcode1 dc = 0
alter vpcode2 dc = 0
alter vpcode3 dc = 0
alter vpcode4 dc = 0
alter vpcode5 dc = $supply
let value = preset_taps[0]
echo "vpreset_mid = $&value"
let value = (preset_taps[1] - preset_taps[2]) / 63 * 1000
echo "vpreset_step_mv = $&value"
if bias_point[5] le 0 or preset_taps[0] le 0 or preset_taps[1] le preset_taps[2]
  echo "error: an operating point failed"
  let failures[0] = failures[0] + 1
end

* Step the trim, pulse the pump, preset two filters and ramp the bias copies
echo "running the transient"
tran 0.1n 1600n 0 0.5n
let end_time = vecmax(time)
if end_time lt 1599n
  echo "error: the transient stopped at $&end_time s"
  quit 1
end

* Take the filter's own current out of vhold's, since C1 recharges through R1 for hundreds of ns after each vcp step
* A 0 V source in series with the pump read the same, but took five times as long at tt.
let r1_value = @r.xfilter.r1[resistance]
let r3_value = @r.xfilter.r3[resistance]
let c2_value = @c.xfilter.c2[capacitance]
let pump_current = i(vhold) + (v(vcp) - v(xfilter.zero)) / r1_value + (v(vcp) - v(vctrl)) / r3_value + c2_value * deriv(v(vcp))
let level = 0
while level < 9
  set index = "$&level"
  let start = 640n + level * 100n
  let window = vector(12)
  let window[0] = start + 54n
  let window[1] = start + 59.5n
  let window[2] = start + 60.6n
  let window[3] = start + 61.9n
  let window[4] = start + 66n
  let window[5] = start + 71.5n
  let window[6] = start + 74n
  let window[7] = start + 79.5n
  let window[8] = start + 80.6n
  let window[9] = start + 81.9n
  let window[10] = start + 86n
  let window[11] = start + 91.5n
  let averages = vector(6)
  let slot = 0
  while slot < 6
    let from = window[2 * slot]
    let to = window[2 * slot + 1]
    let average = -1e30
    meas tran average avg pump_current from=$&from to=$&to
    if average lt -1e29
      let failures[0] = failures[0] + 1
    end
    set slot_index = "$&slot"
    let averages[$slot_index] = average
    let slot = slot + 1
  end
  let up_current[$index] = averages[1] - (averages[0] + averages[2]) / 2
  let down_current[$index] = (averages[3] + averages[5]) / 2 - averages[4]
  let level = $index + 1
end
let icp = (up_current[4] + down_current[4]) / 2
let value = icp * 1e6
echo "icp_ua = $&value"
let value = up_current[4] * 1e6
echo "icp_up_ua = $&value"
let value = down_current[4] * 1e6
echo "icp_dn_ua = $&value"
let value = 100 * vecmax(abs(up_current - down_current)) / icp
echo "mismatch_pct = $&value"
let level = 0
while level < 9
  set index = "$&level"
  let up_value = up_current[$index] * 1e6
  let down_value = down_current[$index] * 1e6
  echo "level $index: up $&up_value uA, down $&down_value uA"
  let level = $index + 1
end

* Average the bleed over the last 9 ns of each trim code
let code = 0
while code < 31
  set index = "$&code"
  let from = 10n + 20n * code + 10n
  let to = from + 9n
  let average = -1e30
  meas tran average avg pump_current from=$&from to=$&to
  if average lt -1e29
    let failures[0] = failures[0] + 1
  end
  let trim_current[$index] = average
  let code = $index + 1
end
let trim_step = (trim_current[30] - trim_current[0]) / 30 * 1e9
let steps = (trim_current[1,30] - trim_current[0,29]) * 1e9
let smallest_step = vecmin(steps)
let largest_step = vecmax(steps)
let negative_codes = trim_current[0,14]
let positive_codes = trim_current[16,30]
let trim_sign_errors = mean(negative_codes ge 0) * 15 + mean(positive_codes le 0) * 15
echo "trim_step_na = $&trim_step"
echo "trim_step_min_na = $&smallest_step"
echo "trim_step_max_na = $&largest_step"
echo "trim_sign_errors = $&trim_sign_errors"
let trim_share = trim_step * 1e-7 / icp
echo "trim_step_pct_icp = $&trim_share"
let code = 0
while code < 31
  set index = "$&code"
  let trim_value = trim_current[$index] * 1e9
  let signed_code = code - 15
  echo "trim code $&signed_code: $&trim_value nA"
  let code = $index + 1
end

* Time the preset settling from both rails
let final_low = -1e30
meas tran final_low avg v(vpreset) from=390n to=395n
let final_high = -1e30
meas tran final_high avg v(vpreset) from=630n to=635n
if final_low lt -1e29 or final_high lt -1e29
  let failures[0] = failures[0] + 1
end
let window_low = (time gt 5n) * (time lt 395n)
let late_low = vecmax(time * window_low * (abs(v(vcp_low) - final_low) gt 0.002))
let value = (late_low - 5n) * 1e9
echo "preset_settle_ns = $&value"
let window_high = (time gt 405n) * (time lt 635n)
let late_high = vecmax(time * window_high * (abs(v(vcp_high) - final_high) gt 0.002))
let value = (late_high - 405n) * 1e9
echo "preset_settle_high_ns = $&value"

* Check that every bias copy started
foreach name fl sw
  let ends = vector(4)
  let n_end = -1e30
  let p_end = -1e30
  let i_end = -1e30
  let v_end = -1e30
  meas tran n_end avg v(nbias_$name) from=1550n to=1600n
  meas tran p_end avg v(pbias_$name) from=1550n to=1600n
  meas tran i_end avg v(icp_$name) from=1550n to=1600n
  meas tran v_end avg v(vpreset_$name) from=1550n to=1600n
  if n_end lt -1e29 or p_end lt -1e29 or i_end lt -1e29 or v_end lt -1e29
    let failures[0] = failures[0] + 1
  end
  if abs(n_end - bias_point[0]) gt 0.01 or abs(p_end - bias_point[1]) gt 0.01 or abs(i_end - bias_point[2]) gt 0.01 or abs(v_end - preset_taps[0]) gt 0.005
    let start_errors[0] = start_errors[0] + 1
    echo "bias copy $name did not start"
  end
end
let value = start_errors[0]
echo "bias_start_errors = $&value"

let value = failures[0]
echo "measure_failures = $&value"
if value gt 0
  echo "error: a measurement failed"
  quit 1
end
quit 0
.endc
.end
