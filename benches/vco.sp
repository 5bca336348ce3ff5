* Oscillator band and gain bench
.include ../circuits/bias.sp
.include ../circuits/ring_stage.sp
.include ../circuits/ring_vi.sp
.include ../circuits/clkbuf.sp
.include ../circuits/tapbuf.sp
.include ../circuits/oscillator.sp
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm

.param vdd=0.7 res_scale=1 cap_scale=1 cwire=0.15f
.param latched=1
.csparam supply={vdd}

* Give every node 1 TOhm to ground
* Without it, the operating point at ss and 125 C lands on a false solution (1e19 A from the supply) in half the
* runs at the top of the control range, and the run aborts at its first step. The usual 1 GOhm would pull the
* ring's fixed-share gate 0.4 mV down through its 1 MOhm filter and slow the ring by 0.3%.
.option rshunt=1e12

* Feed the supply
Vsupply vdd 0 {vdd}

* Hold the bias enabled with the preset in the middle
Ven_driver en_driver 0 {vdd}
Ren en_driver en 1k
.nodeset v(en)={vdd}
Vpcode5_driver pcode5_driver 0 {vdd}
Rpcode5 pcode5_driver pcode5 1k
.nodeset v(pcode5)={vdd}
Vpcode4_driver pcode4_driver 0 0
Rpcode4 pcode4_driver pcode4 1k
.nodeset v(pcode4)=0
Vpcode3_driver pcode3_driver 0 0
Rpcode3 pcode3_driver pcode3 1k
.nodeset v(pcode3)=0
Vpcode2_driver pcode2_driver 0 0
Rpcode2 pcode2_driver pcode2 1k
.nodeset v(pcode2)=0
Vpcode1_driver pcode1_driver 0 0
Rpcode1 pcode1_driver pcode1 1k
.nodeset v(pcode1)=0
Vpcode0_driver pcode0_driver 0 0
Rpcode0 pcode0_driver pcode0 1k
.nodeset v(pcode0)=0

* Bias the ring from the bias block
* The bias stays on for the whole run, since the ring's filtered fixed share takes about 100 us to follow a bias step.
xbias vdd 0 en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias

* Drive the control voltage through the filter's output
Vcontrol control 0 0.35
Rcontrol control vctrl {4.3k*res_scale} $ the filter's R3
Ccontrol vctrl 0 {0.92p*cap_scale} $ the filter's C3

* Drive the band bits through 1 kOhm
Vband3 band3_drive 0 0
Vband2 band2_drive 0 0
Vband1 band1_drive 0 0
Vband0 band0_drive 0 0
Rband3 band3_drive band3 1k
Rband2 band2_drive band2 1k
Rband1 band1_drive band1 1k
Rband0 band0_drive band0 1k

* Place the oscillator with every duty code at 0
xosc ck0 ck90 ck180 ck270 tap band3 band2 band1 band0 vctrl nbias pbias 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 oscillator

* Load the clocks with the tree
Cload0 ck0 0 20f
Cload90 ck90 0 20f
Cload180 ck180 0 20f
Cload270 ck270 0 20f

* Load the tap with the route and the divider input
Croute tap 0 {2f*cap_scale}
Ndivider_down divider_load tap 0 0 nmos_rvt l=21n nfin=4
Ndivider_up divider_load tap vdd vdd pmos_rvt l=21n nfin=4
Cdivider divider_load 0 {1f*cap_scale}

* Load the nets between blocks as the top level does
Cwire_nbias nbias 0 {cwire}
Cwire_pbias pbias 0 {cwire}
Cwire_tap tap 0 {cwire}

* Start differentially, or latched as one loop of eight inverters
* The latched start carries a 10 mV split on stage 1, since an exactly symmetric start cannot leave the common mode.
.ic v(xosc.ring1p)={vdd} v(xosc.ring1n)={latched*(vdd-0.01)}
.ic v(xosc.ring2p)={(1-latched)*vdd/2} v(xosc.ring2n)={(1-latched)*vdd/2}
.ic v(xosc.ring3p)={latched*vdd+(1-latched)*vdd/2} v(xosc.ring3n)={latched*vdd+(1-latched)*vdd/2}
.ic v(xosc.ring4p)={(1-latched)*vdd/2} v(xosc.ring4n)={(1-latched)*vdd/2}

.control
set num_threads=1

* Make every vector before the first run
* Vectors made after a run vanish when the next run opens a new plot, so all of them are made here.
let half = supply/2
let vlow = 0.15
let vhigh = supply-0.15
let f_low = vector(16)
let f_high = vector(16)
let period_low = vector(16)
let bad_runs = 0
let bias_failures = 0
let bias_least = supply/4
let period_guess = 0.6e-9
let settle = 0
let period = 0
let frequency = 0
let late_high = 0
let late_low = 0
let late_rise = 0
let latched_failures = 0
let fmin_ghz = -1
let fmax_ghz = -1
let overlap_pct = -1
let kappa_min = -1
let code = 0
let end = 0
let drive = 0
let step_max = 3e-12
let attempt = 0
let rise_count = 0

* Start latched at both ends of bands 0 and 15
while code < 16
  let drive = 0
  if code = 15
    let drive = supply
  end
  alter vband3 dc = drive
  alter vband2 dc = drive
  alter vband1 dc = drive
  alter vband0 dc = drive
  let end = 0
  while end < 2
    if end = 0
      alter vcontrol dc = vlow
    else
      alter vcontrol dc = vhigh
    end
    let step_max = 5e-12
    if code = 15
      let step_max = 3e-12
    end
    tran 1e-12 5e-9 0 $&step_max
    if v(nbias)[0] < bias_least
      echo "latched start, band $&code, vctrl end $&end: bias off"
      let bias_failures = bias_failures+1
    end
    let late_high = 0
    let late_low = 1
    let late_rise = 0
    meas tran late_high max v(ck0) from=4e-9 to=5e-9
    meas tran late_low min v(ck0) from=4e-9 to=5e-9
    meas tran late_rise when v(ck0)=$&half rise=1 td=4e-9
    if late_rise > 0 & late_high > 0.9*supply & late_low < 0.1*supply
      echo "latched start, band $&code, vctrl end $&end: oscillates by 4 ns"
    else
      echo "latched start, band $&code, vctrl end $&end: stuck"
      let latched_failures = latched_failures+1
    end
    let end = end+1
  end
  let code = code+15
end

* Start differentially from here on
alterparam latched=0
reset

* Sweep every band at both ends of vctrl
* Cap the step at 5 ps, since longer steps stall the trap integrator at ff.
let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4)-2*floor(code/8)
  let bit1 = floor(code/2)-2*floor(code/4)
  let bit0 = code-2*floor(code/2)
  let drive = bit3*supply
  alter vband3 dc = drive
  let drive = bit2*supply
  alter vband2 dc = drive
  let drive = bit1*supply
  alter vband1 dc = drive
  let drive = bit0*supply
  alter vband0 dc = drive
  let end = 0
  while end < 2
    if end = 0
      alter vcontrol dc = vlow
    else
      alter vcontrol dc = vhigh
      let period_guess = period_low[code]/1.15
    end

    * Run until ck0 rises four times after settling
    * Count the rises before measuring, and run again with the guess doubled at most twice, because a slow band at ss and
    * -40 C rises fewer than four times in the first window and a measure that finds nothing voids the whole run.
    let attempt = 0
    let rise_count = 0
    while rise_count < 3.5 & attempt < 3
      let step_max = period_guess/50
      if step_max > 5e-12
        let step_max = 5e-12
      end
      let settle = 0.2e-9+2*period_guess
      let stop = settle+4.5*period_guess
      tran 1e-12 $&stop 0 $&step_max
      if v(nbias)[0] < bias_least
        echo "band $&code, vctrl end $&end: bias off"
        let bias_failures = bias_failures+1
      end
      let above = v(ck0) ge half
      let late = time ge settle
      let points = length(above)
      let rising = above[1,points-1]*(1-above[0,points-2])*late[0,points-2]
      let rise_count = mean(rising)*length(rising)
      if rise_count < 3.5
        echo "band $&code, vctrl end $&end: $&rise_count rises after $&settle s, running longer"
        let period_guess = 2*period_guess
      end
      let attempt = attempt+1
    end
    let period = 0
    if rise_count > 3.5
      meas tran period trig v(ck0) val=$&half rise=1 td=$&settle targ v(ck0) val=$&half rise=4 td=$&settle
    end
    if period > 0
      let frequency = 3e-9/period
    else
      let frequency = -1
      let bad_runs = bad_runs+1
    end
    if end = 0
      let f_low[code] = frequency
      let period_low[code] = period/3
      let period_guess = period/3
      if period <= 0
        let period_low[code] = 0.6e-9
        let period_guess = 0.6e-9
      end
      echo "band $&code at vctrl $&vlow V: $&frequency GHz"
    else
      let f_high[code] = frequency
      echo "band $&code at vctrl $&vhigh V: $&frequency GHz"
    end
    let end = end+1
  end
  let code = code+1
end

* Find the narrower of each pair of bands
let width = f_high-f_low
let narrower = width[0,14]
let width_next = width[1,15]
let index = 0
while index < 15
  if width_next[index] < narrower[index]
    let narrower[index] = width_next[index]
  end
  let index = index+1
end

* Void every figure if the bias was ever off
if bias_failures > 0
  echo "bias off in $&bias_failures runs"
  let latched_failures = -1
end
if bad_runs > 0
  echo "frequency measurement failed in $&bad_runs runs"
end

* Take overlap and gain only when every run measured
* A band whose two runs both failed has zero width, and dividing by it is an ngspice error that voids every figure.
if bad_runs = 0 & bias_failures = 0
  let overlap = 100*(f_high[0,14]-f_low[1,15])/narrower
  let kappa = 2*width/((f_high+f_low)*(vhigh-vlow))
  let fmin_ghz = f_low[0]
  let fmax_ghz = f_high[15]
  let overlap_pct = vecmin(overlap)
  let kappa_min = vecmin(kappa)
end

echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "kappa_min = $&kappa_min"
echo "latched_failures = $&latched_failures"
.endc
.end
