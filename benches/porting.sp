* Eritrip comparator porting checks

* gear steps with tight truncation and Newton tolerances keep the
* res_xhigh_po strings out of their false solutions
.option trtol=1 method=gear reltol=1e-4

* supply through 10 Ohm, ramped from 0 V
.param tramp=20u
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10

* thermal voltage at the run's temperature
bthermal thermal 0 v=8.617333e-5*(temper+273.15)

* real bias cell, vref loaded as by a comparator input
xbias vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
cvref vref 0 0.2p

* comparator on its own ammeter
vmeter vdd vcomp 0
x1 vcomp 0 vbp inp inn good bad eritrip_comparator

* one small gate on each output
xgoodn goodload good 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xgoodp goodload good vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xbadn badload bad 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbadp badload bad vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

* inputs through 1 MOhm, about half the divider's source resistance
* 0 to 300 us    power-up and settling, inp 20 mV above inn at 0.6 V
* 340 to 490 us  common mode swept from 0 V to vdd, inp still 20 mV above
* 600 us         inp stepped to 0.54 V, the tap after a dip to 1.35 V
* 700 to 800 us  inp at 0.4 vdd, the tap at this supply
.param tsweep=340u tend_sweep=490u tstep=600u ttap=700u tend=800u overdrive=0.06
vinn ndrive 0 dc 0.6 pwl(0 0 {tramp} 0.6 300u 0.6 320u 0 {tsweep} 0 {tend_sweep} {vdd} 510u 0.6 {tend} 0.6)
vinp pdrive 0 dc 0.6 pwl(0 0 {tramp} 0.62 300u 0.62 320u 0.02 {tsweep} 0.02 {tend_sweep} {vdd+0.02} 510u 0.62
+ {tstep} 0.62 {tstep+10n} {0.6-overdrive} {ttap} {0.6-overdrive} {ttap+1u} {0.4*vdd} {tend} {0.4*vdd}) ac 1
rinp pdrive inp 1meg
rinn ndrive inn 1g

* offset servo from good back to inn, closed only for the operating point and
* the AC runs, where the 1 F capacitor holds inn still
rservo good inn 9g
cservo inn 0 1

* copies of the comparator's devices at its current density, body on source

* NMOS gate line at I7 from a copy of M7 into a copy of M4
xsource7 line4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode4 line4 line4 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1

* PMOS gate line at I7, mirrored to I7 and 2 I7
xsink line7 line4 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1
xdiode7 line7 line7 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xdouble4 line4b line7 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xsingle6 line6 line7 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xdouble6 line6b line7 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1

* diodes of M4 and M6 at I7 and 2 I7
xdiode4b line4b line4b 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1
xdiode6 line6 line6 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
xdiode6b line6b line6b 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1

* diodes of the pair device at I7 and 2 I7
xdiode2 line2 line2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
xsink2 line2 line4 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1
xdiode2b line2b line2b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
xsink2b1 line2b line4 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1
xsink2b2 line2b line4 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1

* output resistance copies, each at two drain voltages 0.2 V apart
xearly2a early2a line2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
xearly2b early2b line2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
vearly2a early2a 0 {vdd-0.5}
vearly2b early2b 0 {vdd-0.7}
xearly4a early4a line4 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1
xearly4b early4b line4 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1
vearly4a early4a 0 0.3
vearly4b early4b 0 0.5
xearly6a early6a line6 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
xearly6b early6b line6 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
vearly6a early6a 0 0.5
vearly6b early6b 0 0.7
xearly7a early7a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xearly7b early7b vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
vearly7a early7a 0 {vdd-0.5}
vearly7b early7b 0 {vdd-0.7}

* replica of out1 while out2 is high: drains of M2 and M4, gate of M6, the
* clamp devices off and Cc to the supply, driven at the trip level
vcopy1 copy1 0 dc 0.58 ac 1
vcopytail copytail 0 0.85
vcopygate copygate 0 0.54
xcopy2 copy1 copygate copytail copytail sky130_fd_pr__pfet_01v8_lvt L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 mult=1 m=1
xcopy4 copy1 line4 0 0 sky130_fd_pr__nfet_01v8 L=19 W=2.85 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 nrd=0.102 nrs=0.102 sa=0 sb=0 sd=0 mult=1 m=1
xcopy6 vdd copy1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
xcopy8 copytail 0 copy1 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xcopy20 0 vdd copy1 copy1 sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xcopyc copy1 vdd sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1

* replica of out2 as it falls: drains of M6 and M7, Cc to a quiet node and
* the gates of the output inverter
vcopy2 copy2 0 dc {0.75*vdd} ac 1
xcopydriver copy2 line6 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
xcopysource copy2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xcopymillerb copy2 copytail sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
xcopy12 0 copy2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xcopy13 0 copy2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483 sa=0 sb=0 sd=0 mult=1 m=1

* lone copy of Cc
vcopymiller copymiller 0 dc 0 ac 1
xcopymiller copymiller 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1

.csparam supply_nominal={vdd} tsweep={tsweep} tend_sweep={tend_sweep} tstep={tstep} ttap={ttap} tend={tend}

.control
set num_threads=1

* operating point with the offset servo closed
op
let supply = v(vdd)
let thermal = v(thermal)

* refuse the zero-current state of the bias cell and nodes off the rails
if v(vbp) > supply - 0.2
  echo "error: vbp at $&v(vbp) V, the bias cell did not start in the operating point"
  quit 1
end
if v(vref) < 0.4
  echo "error: vref at $&v(vref) V in the operating point"
  quit 1
end
if v(vref) > supply
  echo "error: vref at $&v(vref) V in the operating point"
  quit 1
end

* servo balance: good inside the rails, so the inputs sit at the trip point
let servo_ok = 1
if v(good) < 0.1
  let servo_ok = 0
end
if v(good) > supply - 0.1
  let servo_ok = 0
end
let offset = (v(inp) - v(inn)) * 1e3
let out1_trip = v(x1.out1)
let imbalance = (v(x1.out1) - v(x1.mirror)) * 1e3
set servo_ok = "$&servo_ok"
set offset = "$&offset"
set out1_trip = "$&out1_trip"
set imbalance = "$&imbalance"

* slope factors from a doubled current, output resistance from 0.2 V of drain
let log2 = ln(2)
let n2 = (v(line2) - v(line2b)) / (thermal * log2)
let n4 = (v(line4b) - v(line4)) / (thermal * log2)
let n6 = (v(line6b) - v(line6)) / (thermal * log2)
let current2 = abs(i(vearly2a) + i(vearly2b)) / 2
let current4 = abs(i(vearly4a) + i(vearly4b)) / 2
let current6 = abs(i(vearly6a) + i(vearly6b)) / 2
let current7 = abs(i(vearly7a) + i(vearly7b)) / 2
let early2 = 0.2 * current2 / (abs(i(vearly2b)) - abs(i(vearly2a)))
let early4 = 0.2 * current4 / (abs(i(vearly4b)) - abs(i(vearly4a)))
let early6 = 0.2 * current6 / (abs(i(vearly6b)) - abs(i(vearly6a)))
let early7 = 0.2 * current7 / (abs(i(vearly7b)) - abs(i(vearly7a)))
let a1_equation = (early2 * early4 / (early2 + early4)) / (n2 * thermal)
let a2_equation = (early6 * early7 / (early6 + early7)) / (n6 * thermal)
let rule_residual = (v(line6) - v(line4)) * 1e3
let tail_current = 2 * current7
set source_current = "$&current7"
set n2 = "$&n2"
set n6 = "$&n6"
set thermal = "$&thermal"
set tail_current = "$&tail_current"
set rule_residual = "$&rule_residual"
echo "n_pair = $&n2"
echo "n_mirror = $&n4"
echo "n_driver = $&n6"
echo "early_pair = $&early2"
echo "early_mirror = $&early4"
echo "early_driver = $&early6"
echo "early_source = $&early7"
echo "a1_equation = $&a1_equation"
echo "a2_equation = $&a2_equation"
echo "rule_residual = $&rule_residual"
let tail_nanoamps = tail_current * 1e9
echo "tail = $&tail_nanoamps"

* stage gains at 0.1 Hz, far below the first pole
ac lin 1 0.1 0.1
let a1 = mag(v(x1.out1)) / mag(v(inp) - v(inn))
let a2 = mag(v(x1.out2)) / mag(v(x1.out1))
if $servo_ok = 1
  let offset_equation = -$rule_residual / a1
  echo "a1 = $&a1"
  echo "a2 = $&a2"
  echo "offset = $offset"
  echo "offset_equation = $&offset_equation"
  echo "imbalance = $imbalance"
else
  echo "error: the offset servo did not balance, so gains and offset are not given"
end

* capacitance of the out1 replica and of Cc at 1 MHz
ac lin 1 1meg 1meg
let out1_load = abs(imag(i(vcopy1))) / (2 * pi * 1e6)
let out2_load = abs(imag(i(vcopy2))) / (2 * pi * 1e6)
let miller = abs(imag(i(vcopymiller))) / (2 * pi * 1e6)
set out1_load = "$&out1_load"
set out2_load = "$&out2_load"
set miller = "$&miller"
let out1_femto = out1_load * 1e15
let miller_femto = miller * 1e15
let out2_femto = out2_load * 1e15
echo "c_out1 = $&out1_femto"
echo "c_out2 = $&out2_femto"
echo "c_miller = $&miller_femto"

* open the servo and drive inn through 1 MOhm
alter rinn = 1e6
alter rservo = 1e15
alter cservo = 1e-18
save v(vdd) v(inp) v(inn) v(good) v(vbp) v(vref) v(x1.out1) v(x1.out2) v(x1.tail) v(x1.mirror) i(vmeter)

* start from 0 V on every node, because the DC solution at zero supply can
* land on a false state of the resistor model
tran 0.05u $&tend 0 0.5u uic
let half = supply_nominal / 2
let saturation = 4 * $thermal

* refuse a run whose bias or reference left the rails
meas tran vbp_max max v(vbp)
meas tran vbp_min min v(vbp) from=100u
meas tran vref_max max v(vref)
meas tran vref_min min v(vref) from=100u
let rail_error = (vbp_max gt supply_nominal + 0.3) + (vbp_min lt -0.1) + (vref_max gt supply_nominal + 0.3) + (vref_min lt 0.3)
if rail_error > 0
  echo "error: vbp or vref left the rails in the transient"
  quit 1
end
meas tran vref_settled find v(vref) at=290u
echo "vref = $&vref_settled"

* common-mode sweep with good high, so M7 is idle and the supply current
* changes only with the tail
let common = (v(inp) + v(inn)) / 2
let supply_current = i(vmeter)
let spread = v(x1.tail) - v(x1.mirror)
let vsg = v(x1.tail) - common
let t_low = -1
let t_knee = -1
let t_lower = -1
meas tran t_low when common=0.3 rise=1 from=$&tsweep
if t_low > 0
  meas tran current_low find supply_current at=t_low
  meas tran vsg_low find vsg at=t_low
  meas tran vgs_low find v(x1.mirror) at=t_low
  let knee_current = current_low - 0.1 * $tail_current
  meas tran t_knee when supply_current=$&knee_current fall=1 from=t_low to=$&tend_sweep
  meas tran t_lower when spread=$&saturation rise=1 from=$&tsweep to=$&tend_sweep
end
if t_knee > 0
  meas tran good_sweep min v(good) from=t_low to=t_knee
  meas tran common_knee find common at=t_knee
  if good_sweep > 0.9 * supply_nominal
    let cm_headroom = common_knee - 0.6
    let cm_headroom_equation = supply_nominal - saturation - vsg_low - 0.6
    echo "cm_headroom = $&cm_headroom"
    echo "cm_headroom_equation = $&cm_headroom_equation"
    echo "vsg1 = $&vsg_low"
    echo "vgs3 = $&vgs_low"
  else
    echo "error: good fell during the common-mode sweep"
  end
else
  echo "error: the tail current never fell by a tenth during the sweep"
end
if t_lower > 0
  meas tran common_lower find common at=t_lower
  let vic_min_equation = vgs_low + saturation - vsg_low
  echo "vic_min = $&common_lower"
  echo "vic_min_equation = $&vic_min_equation"
else
  echo "error: the pair never reached saturation on the sweep"
end

* output levels on either side of the step
let before_step = tstep - 1u
let before_tap = ttap - 1u
let tap_settled = ttap + 20u
meas tran out2_before find v(x1.out2) at=$&before_step
meas tran out1_before find v(x1.out1) at=$&before_step
meas tran good_high find v(good) at=$&before_step
meas tran out2_after find v(x1.out2) at=$&before_tap
meas tran out1_after find v(x1.out1) at=$&before_tap
let vout_high = out2_before
let vout_low = out2_after
let out1_low = out1_before
let out1_high = out1_after
let swing_margin = vout_high - 0.9 * supply_nominal
if 0.1 * supply_nominal - vout_low < swing_margin
  let swing_margin = 0.1 * supply_nominal - vout_low
end
let swing_margin_equation = 0.1 * supply_nominal - saturation
let clamp_depth = ($out1_trip - out1_low) * 1e3
let leak_ratio = exp(-($out1_trip - out1_low) / ($n6 * $thermal))
let vout_high_equation = supply_nominal + $thermal * ln(1 - leak_ratio)
echo "vout_high = $&vout_high"
echo "vout_high_equation = $&vout_high_equation"
echo "vout_low = $&vout_low"
echo "swing_margin = $&swing_margin"
echo "swing_margin_equation = $&swing_margin_equation"
echo "out1_low = $&out1_low"
echo "out1_high = $&out1_high"
echo "clamp_depth = $&clamp_depth"

* decision after the step, timed on out2 and good
let t_leave = -1
let t_turn = -1
let t_half = -1
let t_good = -1
let timed = 0
let leave_level = out1_low + 0.02
let turn_level = 0.9 * vout_high
meas tran t_leave when v(x1.out1)=$&leave_level rise=1 from=$&tstep
meas tran t_turn when v(x1.out2)=$&turn_level fall=1 from=$&tstep
meas tran t_half when v(x1.out2)=$&half fall=1 from=$&tstep
meas tran t_good when v(good)=$&half fall=1 from=$&tstep
if good_high < 0.9 * supply_nominal
  echo "error: good was not high before the step"
else
  if t_leave > 0
    if t_turn > t_leave
      if t_half > t_turn
        if t_good > t_half
          let timed = 1
          meas tran out1_turn find v(x1.out1) at=t_turn
          meas tran mirror_before find v(x1.mirror) at=$&before_step
          meas tran mirror_turn find v(x1.mirror) at=t_turn
          let t_middle = (t_leave + t_turn) / 2
          let input_gap = v(inn) - v(inp)
          meas tran gap_middle find input_gap at=t_middle
          let slew1 = (out1_turn - leave_level) / (t_turn - t_leave) / 1e6
          let slew2 = (turn_level - half) / (t_half - t_turn) / 1e6
          let slew_time = (t_half - t_turn) * 1e6
          let first_time = (t_turn - $&tstep) * 1e6
          let gate_time = (t_good - t_half) * 1e6
          let decision = (t_good - $&tstep) * 1e6
          let steered = $tail_current * tanh(gap_middle / (2 * $n2 * $thermal))
          let slew1_equation = steered / 2 / $out1_load / 1e6
          let mirror_lag = (mirror_before - mirror_turn) * 1e3
          let miller_time = $miller * (vout_high - half) / $tail_current * 1e6
          let gate_step = $n6 * $thermal
          let charge_rate = slew1 * 1e6 / ($source_current * gate_step)
          let charge_turn = $out2_load * (vout_high - turn_level) * charge_rate
          let charge_half = $out2_load * (vout_high - half) * charge_rate
          let slew_time_equation = gate_step / slew1 * ln((1 + charge_half) / (1 + charge_turn))
          let slew2_equation = (turn_level - half) / slew_time_equation
          let slew2_miller = $tail_current / $miller / 1e6
          let miller_limit = $tail_current * 0.5e-6 / (vout_high - half) * 1e15
          echo "slew1 = $&slew1"
          echo "slew1_equation = $&slew1_equation"
          echo "overdrive_middle = $&gap_middle"
          echo "mirror_lag = $&mirror_lag"
          echo "slew2 = $&slew2"
          echo "slew2_equation = $&slew2_equation"
          echo "slew2_miller = $&slew2_miller"
          echo "slew_time = $&slew_time"
          echo "slew_time_equation = $&slew_time_equation"
          echo "miller_time = $&miller_time"
          echo "miller_limit = $&miller_limit"
          echo "first_time = $&first_time"
          echo "gate_time = $&gate_time"
          echo "decision = $&decision"
        end
      end
    end
  end
  if timed = 0
    echo "error: out1, out2 or good did not cross in order after the step"
  end
end

* reset held with inp at 0.4 vdd, below inn
meas tran good_peak max v(good) from=$&tap_settled to=$&tend
echo "good_low = $&good_peak"
.endc
.end
