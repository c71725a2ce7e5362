Comparator output levels and idle current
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

* inp above, below, then above inn again
vref ref 0 0.6
rref ref inn 5meg
cref inn 0 1p
vin inp 0 pwl(0 0.72 200u 0.72 201u 0.40 400u 0.40 401u 0.72 600u 0.72)

xcmp vddcell 0 vbp inp inn good bad eritrip_comparator

* one small gate on each output
xgoodn goodload good 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xgoodp goodload good vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xbadn badload bad 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbadp badload bad vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vdd) v(inp) v(inn) v(good) v(bad) v(vbp) i(vcell) v(xcmp.out1) v(xcmp.out2) v(xcmp.tail)

.control
tran 1u 600u 0 2u

* measure settled levels in each phase
meas tran good_high find v(good) at=190u
meas tran bad_high find v(bad) at=190u
meas tran idle_high avg i(vcell) from=150u to=190u
meas tran good_low find v(good) at=390u
meas tran bad_low find v(bad) at=390u
meas tran idle_low avg i(vcell) from=350u to=390u
meas tran good_again find v(good) at=590u
meas tran bad_again find v(bad) at=590u
meas tran tail_high find v(xcmp.tail) at=190u
meas tran tail_low find v(xcmp.tail) at=390u
let idle_high_na = idle_high * 1e9
let idle_low_na = idle_low * 1e9
print good_high bad_high idle_high_na good_low bad_low idle_low_na good_again bad_again tail_high tail_low
.endc
.end
