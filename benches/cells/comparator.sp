* Comparator decision time on 20 mV steps

* gear steps with tight truncation, as in every bench of the monitor
.option trtol=1 method=gear reltol=1e-4

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* bias line from a diode of two unit devices at 10 nA each
xunit1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xunit2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibias vbp 0 20n

* reference at 0.6 V, tap stepped from 20 mV below to 20 mV above and back
.param step_up=20u step_down=60u
vref inn 0 0.6
vin inp 0 pwl(0 0.58 {step_up} 0.58 {step_up+10n} 0.62 {step_down} 0.62 {step_down+10n} 0.58)

xdut vdd 0 vbp inp inn good bad eritrip_comparator

* one small gate on each output
xgoodn goodload good 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xgoodp goodload good vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xbadn badload bad 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbadp badload bad vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

.csparam supply_nominal={vdd} step_up={step_up} step_down={step_down}

.control
save v(inp) v(good) v(bad) v(vdd)
tran 10n 100u
let half = supply_nominal / 2

* check that good is low before the first step
meas tran good_before find v(good) at=$&step_up
if good_before > half
  echo "error: good is high with inp below inn"
  quit 1
end

* time each decision from its input step
meas tran good_rise when v(good)=$&half rise=1 from=$&step_up
meas tran good_fall when v(good)=$&half fall=1 from=$&step_down
let decision_rise = (good_rise - step_up) * 1e6
let decision_fall = (good_fall - step_down) * 1e6
let decision = vecmax(decision_rise) > vecmax(decision_fall) ? decision_rise : decision_fall
print decision_rise decision_fall decision
.endc
.end
