Comparator under supply ripple
.include header.spice
.include ../../xschem/eritrip_comparator.spice

* 1.70 V with 100 mVpp at 10 MHz, cell fed through 10 Ohm
vsupply supply 0 sin(1.70 0.05 10meg 20u)
rsupply supply vdd 10
vcell vdd vddcell 0

* bias line from two unit devices on the rippled supply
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

.save v(vdd) v(good) v(bad) v(xcmp.out1) v(xcmp.out2)

.control
tran 2n 60u 0 2n

* check that good stays high through the ripple
let good_ratio = v(good) / v(vdd)
meas tran good_min min good_ratio from=20u to=60u
meas tran bad_max max v(bad) from=20u to=60u
meas tran out2_min min v(xcmp.out2) from=20u to=60u
meas tran out1_max max v(xcmp.out1) from=20u to=60u
print good_min bad_max out2_min out1_max
.endc
.end
