Comparator outputs on a supply ramp from 0 V
.include header.spice
.include ../../xschem/eritrip_comparator.spice

* supply ramps from 0 V to 1.8 V in 20 us, cell fed through 10 Ohm
vsupply supply 0 pwl(0 0 20u 1.8 60u 1.8)
rsupply supply vdd 10
vcell vdd vddcell 0

* bias line from two unit devices on the ramped supply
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

.save v(vdd) v(inp) v(inn) v(good) v(bad) i(vcell)

.control
tran 10n 60u 0 20n

* find where vdd passes 1.0 V and where the tap crosses the reference
let difference = v(inp) - v(inn)
meas tran t_valid when v(vdd)=1.0 rise=1
meas tran t_cross when difference=0 rise=1
meas tran vdd_cross find v(vdd) at=$&t_cross

* good must stay low and bad high from 1.0 V up to the crossing
let good_ratio = v(good) / v(vdd)
let bad_ratio = v(bad) / v(vdd)
meas tran good_max max good_ratio from=$&t_valid to=$&t_cross
meas tran bad_min min bad_ratio from=$&t_valid to=$&t_cross
meas tran good_end find good_ratio at=59u
print vdd_cross good_max bad_min good_end
.endc
.end
