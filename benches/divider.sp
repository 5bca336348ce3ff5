* Divider ratio bench
.include ../circuits/div23_tspc.sp
.include ../circuits/div23.sp
.include ../circuits/retime.sp
.include ../circuits/divider.sp
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm

.param vdd=0.7 res_scale=1 cap_scale=1 cwire=0.15f
.param fclock=5.1g tin={1/fclock} t0=1 delay=100p
.csparam tin={1/fclock}
.csparam fclock={fclock}
.csparam supply_voltage={vdd}

* Give the dynamic nodes a DC path so that the operating point converges.
.option rshunt=1e9

* Supply the divider apart
Vsupply vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}

* Shape the input clock
Vclock clock_ideal 0 pulse(0 {vdd} 0 15p 15p {tin/2-15p} {tin})
Nclock_p fin clock_ideal vdd vdd pmos_rvt l=21n nfin=4
Nclock_n fin clock_ideal 0 0 nmos_rvt l=21n nfin=4
Cwire_fin fin 0 {cwire}

* Probe the current into the divider input
Vprobe fin fin_divider 0

* Step the ratio a delay (100 ps) after each output edge
* A first run finds the first output edge t0. The ratio holds 16 until t0 and then takes 16 13 20 9 24 12 19 17 10 11 14 15 18 21 22 23, one an output period, each step placed after the edge predicted from the ratios before it. A lost or extra count also moves every later step off its edge.
Vbit4 bit4 0 pwl(0 {vdd}
+ {16*tin} {vdd} {16*tin+20p} 0
+ {29*tin} 0 {29*tin+20p} {vdd}
+ {49*tin} {vdd} {49*tin+20p} 0
+ {58*tin} 0 {58*tin+20p} {vdd}
+ {82*tin} {vdd} {82*tin+20p} 0
+ {94*tin} 0 {94*tin+20p} {vdd}
+ {130*tin} {vdd} {130*tin+20p} 0
+ {180*tin} 0 {180*tin+20p} {vdd}
+ ) td={t0+delay}
Vbit3 bit3 0 pwl(0 0
+ {16*tin} 0 {16*tin+20p} {vdd}
+ {29*tin} {vdd} {29*tin+20p} 0
+ {49*tin} 0 {49*tin+20p} {vdd}
+ {94*tin} {vdd} {94*tin+20p} 0
+ {130*tin} 0 {130*tin+20p} {vdd}
+ {180*tin} {vdd} {180*tin+20p} 0
+ ) td={t0+delay}
Vbit2 bit2 0 pwl(0 0
+ {16*tin} 0 {16*tin+20p} {vdd}
+ {49*tin} {vdd} {49*tin+20p} 0
+ {82*tin} 0 {82*tin+20p} {vdd}
+ {94*tin} {vdd} {94*tin+20p} 0
+ {151*tin} 0 {151*tin+20p} {vdd}
+ {180*tin} {vdd} {180*tin+20p} 0
+ {198*tin} 0 {198*tin+20p} {vdd}
+ ) td={t0+delay}
Vbit1 bit1 0 pwl(0 0
+ {94*tin} 0 {94*tin+20p} {vdd}
+ {113*tin} {vdd} {113*tin+20p} 0
+ {130*tin} 0 {130*tin+20p} {vdd}
+ {198*tin} {vdd} {198*tin+20p} 0
+ {219*tin} 0 {219*tin+20p} {vdd}
+ ) td={t0+delay}
Vbit0 bit0 0 pwl(0 0
+ {16*tin} 0 {16*tin+20p} {vdd}
+ {29*tin} {vdd} {29*tin+20p} 0
+ {49*tin} 0 {49*tin+20p} {vdd}
+ {58*tin} {vdd} {58*tin+20p} 0
+ {94*tin} 0 {94*tin+20p} {vdd}
+ {130*tin} {vdd} {130*tin+20p} 0
+ {140*tin} 0 {140*tin+20p} {vdd}
+ {151*tin} {vdd} {151*tin+20p} 0
+ {165*tin} 0 {165*tin+20p} {vdd}
+ {180*tin} {vdd} {180*tin+20p} 0
+ {198*tin} 0 {198*tin+20p} {vdd}
+ {219*tin} {vdd} {219*tin+20p} 0
+ {241*tin} 0 {241*tin+20p} {vdd}
+ ) td={t0+delay}

* Smooth the ratio bits
Rbit4 bit4 r4 2k
Rbit3 bit3 r3 2k
Rbit2 bit2 r2 2k
Rbit1 bit1 r1 2k
Rbit0 bit0 r0 2k
Cbit4 r4 0 5f
Cbit3 r3 0 5f
Cbit2 r2 0 5f
Cbit1 r1 0 5f
Cbit0 r0 0 5f

* Divide
Xdivider fin_divider fout r4 r3 r2 r1 r0 vdd_divider 0 divider
Cwire_fout fout 0 {cwire}

* Load the output with the buffer input
Nload_p load fout vdd vdd pmos_rvt l=21n nfin=3
Nload_n load fout 0 0 nmos_rvt l=21n nfin=3
Cwire_load load 0 {cwire}

.control
set num_threads=1
compose ratios values 16 13 20 9 24 12 19 17 10 11 14 15 18 21 22 23
let periods = length(ratios)
let vhalf = supply_voltage/2
let failures = 0
save v(fin) v(fout) i(vdivider) i(vprobe)

* Find the first output edge, then start the ratio steps 100 ps after it
echo "divider bench: finding the first output edge at $&fclock Hz"
let tsearch = 30*tin
stop when v(fout) > $&vhalf
tran 1p $&tsearch 0 1p
delete all
save v(fin) v(fout) i(vdivider) i(vprobe)
let tfirst = -1
meas tran tfirst when v(fout)=$&vhalf rise=1
if tfirst < 0
  echo "divider bench: no output edge in the first 30 input periods"
  quit 1
end
alterparam t0 = $&tfirst
reset

* Run the ratio sequence
* A largest step of 2 ps gave the same counts and delays within 0.1 ps of 1 ps at tt, ss and ff, in half the time.
let tstop = tfirst + (mean(ratios)*periods + 1)*tin
echo "divider bench: running $&periods output periods to $&tstop s"
tran 1p $&tstop 0 2p

* Time every output edge
let rises = vector(periods + 1)
let falls = vector(periods)
let k = 0
while k <= periods
  let index = k + 1
  let trise = -1
  meas tran trise when v(fout)=$&vhalf rise=$&index
  if trise < 0
    let failures = failures + 1
  end
  let rises[k] = trise
  if k < periods
    let tfall = -1
    meas tran tfall when v(fout)=$&vhalf fall=1 td=$&trise
    if tfall < 0
      let failures = failures + 1
    end
    let falls[k] = tfall
  end
  let k = k + 1
end
if failures > 0
  echo "divider bench: $&failures edge measurements failed"
  quit 1
end

* Count the input periods of each output period
let counts = floor((rises[1,periods] - rises[0,periods-1])/tin + 0.5)
let ratio_errors = mean(counts ne ratios)*periods
let highs = (falls - rises[0,periods-1])*1e12
let lows = (rises[1,periods] - falls)*1e12
let output_high_min_ps = vecmin(highs)
let output_low_min_ps = vecmin(lows)
let k = 0
while k < periods
  let ratio = ratios[k]
  let count = counts[k]
  let high = highs[k]
  let low = lows[k]
  echo "period $&k ratio $&ratio counted $&count high $&high ps low $&low ps"
  let k = k + 1
end

* Measure the delay from the input edge and the power
let tfirst = rises[0]
let tback = tfirst - tin
let tfin = -1
meas tran tfin when v(fin)=$&vhalf rise=1 td=$&tback
let idivider = 1
let tstop = time[length(time)-1]
meas tran idivider avg i(vdivider) from=$&tfirst to=$&tstop
let iprobe = abs(i(vprobe))
let ifin = -1
meas tran ifin avg iprobe from=$&tfirst to=$&tstop
if tfin < 0 | idivider > 0 | ifin < 0
  echo "divider bench: a delay or power measurement failed"
  quit 1
end
let fin_to_fout_ps = (tfirst - tfin)*1e12
let power_mw = -idivider*supply_voltage*1e3
let fin_load_ff = ifin/(2*fclock*supply_voltage)*1e15

echo "ratio_errors = $&ratio_errors"
echo "output_high_min_ps = $&output_high_min_ps"
echo "output_low_min_ps = $&output_low_min_ps"
echo "power_mw = $&power_mw"
echo "fin_load_ff = $&fin_load_ff"
echo "fin_to_fout_ps = $&fin_to_fout_ps"
if ratio_errors > 0
  quit 1
end
quit 0
.endc

.end
