Comparator response to a supply step
.include header.spice
.include ../../xschem/eritrip_comparator.spice

* supply step from 1.8 V to 1.35 V with a 1 us edge, cell fed through 10 Ohm
.param tstep=20u
vsupply supply 0 pwl(0 1.8 {tstep} 1.8 {tstep+1u} 1.35 200u 1.35)
rsupply supply vdd 10
vcell vdd vddcell 0

* bias line from two unit devices on the stepped supply
xunit1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xunit2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibias vbp 0 20n

* tap at 0.4 of the supply behind 2.2 MOhm and 0.45 pF
etap tapsource 0 supply 0 0.4
rtap tapsource inp 2.2meg
ctap inp 0 0.45p

* reference behind 5 MOhm and 1 pF
vref ref 0 0.6
rref ref inn 5meg
cref inn 0 1p

xcmp vddcell 0 vbp inp inn good bad eritrip_comparator

* one small gate on each output
xgoodn goodload good 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xgoodp goodload good vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xbadn badload bad 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbadp badload bad vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vdd) v(inp) v(inn) v(good) v(bad) v(vbp) i(vcell) v(xcmp.out1) v(xcmp.out2) v(xcmp.tail)
.csparam step_start={tstep}

.control
tran 10n 40u 0 20n

* time the tap crossing, M6 turn-on and the fall of good
let difference = v(inp) - v(inn)
let good_ratio = v(good) / v(vdd)
meas tran tcross when difference=0 fall=1
meas tran tout2 when v(xcmp.out2)=1.215 fall=1
meas tran tgood when good_ratio=0.1 fall=1
let delay_us = (tgood - step_start) * 1e6
let tap_lag_us = (tcross - step_start) * 1e6
let comparator_us = (tgood - tcross) * 1e6
let second_stage_us = (tgood - tout2) * 1e6
print tap_lag_us comparator_us second_stage_us delay_us

* measure levels before and after the step
meas tran out1_before find v(xcmp.out1) at=19u
meas tran idle_before avg i(vcell) from=15u to=19u
meas tran bad_after find v(bad) at=39u
let idle_before_na = idle_before * 1e9
print out1_before idle_before_na bad_after
.endc
.end
