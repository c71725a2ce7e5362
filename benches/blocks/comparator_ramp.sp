Comparator trip points on slow ramps
.include header.spice
.include ../../xschem/eritrip_comparator.spice

* supply through 10 Ohm, cell current through vcell
vsupply supply 0 {vdd}
rsupply supply vdd 10
vcell vdd vddcell 0

* bias line from two unit devices
xunit1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xunit2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibias vbp 0 20n

* reference behind 5 MOhm and 1 pF
vref ref 0 0.6
rref ref inn 5meg
cref inn 0 1p

* tap ramps in V/s, 80 and 40 are 0.08 and 0.04 mV/us
.param fast=800 rate1=80 rate2=40
.param far=0.02 before=0.005 after=0.010 hold=50u
.param tfar={far-before} tslow={before+after} treturn={far-after}
.param t1={hold} t2={t1+tfar/fast} t3={t2+tslow/rate1} t4={t3+treturn/fast}
.param t5={t4+hold} t6={t5+tfar/fast} t7={t6+tslow/rate1} t8={t7+treturn/fast}
.param t9={t8+hold} t10={t9+tfar/fast} t11={t10+tslow/rate2} t12={t11+treturn/fast}
.param t13={t12+hold} t14={t13+tfar/fast} t15={t14+tslow/rate2} t16={t15+treturn/fast}
.param tstop={t16+10u}

* falling and rising crossings at rate1, then again at rate2
vin inp 0 pwl(0 {0.6+far} {t1} {0.6+far} {t2} {0.6+before} {t3} {0.6-after} {t4} {0.6-far}
+ {t5} {0.6-far} {t6} {0.6-before} {t7} {0.6+after} {t8} {0.6+far}
+ {t9} {0.6+far} {t10} {0.6+before} {t11} {0.6-after} {t12} {0.6-far}
+ {t13} {0.6-far} {t14} {0.6-before} {t15} {0.6+after} {t16} {0.6+far})

xcmp vddcell 0 vbp inp inn good bad eritrip_comparator

* one small gate on each output
xgoodn goodload good 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xgoodp goodload good vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xbadn badload bad 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbadp badload bad vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

.save v(inp) v(ref) v(inn) v(good) v(bad) v(xcmp.out1) v(xcmp.out2) i(vcell)

.csparam supply_nominal={vdd}
.csparam t2={t2} t3={t3} t6={t6} t7={t7} t10={t10} t11={t11} t14={t14} t15={t15} tstop={tstop}

.control
tran 0.1u $&tstop 0 0.2u
let half = supply_nominal / 2

* Offsets are taken against the ideal reference, because inn carries the
* kickback of the decision itself.
let difference = v(inp) - v(ref)

* find the crossing and the decision in each slow window
meas tran cross_fall1 when difference=0 fall=1 from=$&t2 to=$&t3
meas tran good_fall1 when v(good)=$&half fall=1 from=$&t2 to=$&t3
meas tran cross_rise1 when difference=0 rise=1 from=$&t6 to=$&t7
meas tran good_rise1 when v(good)=$&half rise=1 from=$&t6 to=$&t7
meas tran cross_fall2 when difference=0 fall=1 from=$&t10 to=$&t11
meas tran good_fall2 when v(good)=$&half fall=1 from=$&t10 to=$&t11
meas tran cross_rise2 when difference=0 rise=1 from=$&t14 to=$&t15
meas tran good_rise2 when v(good)=$&half rise=1 from=$&t14 to=$&t15

* take the trip offsets at the decisions
meas tran offset_fall1 find difference at=good_fall1
meas tran offset_rise1 find difference at=good_rise1
meas tran offset_fall2 find difference at=good_fall2
meas tran offset_rise2 find difference at=good_rise2

* report offsets in mV and decision times in us
let fall_fast_mv = offset_fall1 * 1e3
let fall_slow_mv = offset_fall2 * 1e3
let rise_fast_mv = offset_rise1 * 1e3
let rise_slow_mv = offset_rise2 * 1e3
let fall_change_mv = fall_fast_mv - fall_slow_mv
let rise_change_mv = rise_fast_mv - rise_slow_mv
let hysteresis_fast_mv = rise_fast_mv - fall_fast_mv
let hysteresis_slow_mv = rise_slow_mv - fall_slow_mv
let fall_fast_us = (good_fall1 - cross_fall1) * 1e6
let rise_fast_us = (good_rise1 - cross_rise1) * 1e6
let fall_slow_us = (good_fall2 - cross_fall2) * 1e6
let rise_slow_us = (good_rise2 - cross_rise2) * 1e6
print fall_fast_mv rise_fast_mv fall_slow_mv rise_slow_mv
print fall_change_mv rise_change_mv hysteresis_fast_mv hysteresis_slow_mv
print fall_fast_us rise_fast_us fall_slow_us rise_slow_us

* report out1 levels held before each slow window
meas tran out1_high find v(xcmp.out1) at=$&t6
meas tran out1_low find v(xcmp.out1) at=$&t10
print out1_high out1_low
.endc
.end
