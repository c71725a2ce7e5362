Comparator offset and idle current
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

* reference input, inp ramped slowly through the trip window
vref ref 0 0.6
rref ref inn 5meg
cref inn 0 1p
vin inp 0 pwl(0 0.55 100u 0.55 200u 0.59 10.2m 0.61 10.3m 0.65 10.6m 0.65
+ 10.7m 0.61 20.7m 0.59 20.8m 0.55 20.9m 0.55 20.91m 0.72 21.2m 0.72)

xcmp vddcell 0 vbp inp inn good bad eritrip_comparator

* one small gate on each output
xgoodn goodload good 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xgoodp goodload good vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xbadn badload bad 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbadp badload bad vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

.save v(inp) v(inn) v(good) v(bad) v(vdd) v(vbp) i(vcell) v(xcmp.out1) v(xcmp.out2) v(xcmp.tail) v(xcmp.mirror) v(xcmp.clamp)

.csparam supply_nominal={vdd}

.control
tran 1u 21.2m 0 5u
let half = supply_nominal / 2
let difference = v(inp) - v(inn)

* measure the trip points of good
meas tran trise when v(good)=$&half rise=1
meas tran tfall when v(good)=$&half fall=1
meas tran offset_rise find difference at=trise
meas tran offset_fall find difference at=tfall
let hysteresis = offset_rise - offset_fall
print offset_rise offset_fall hysteresis

* measure settled levels with good high
meas tran idle_065 avg i(vcell) from=10.5m to=10.6m
meas tran idle_072 avg i(vcell) from=21.1m to=21.2m
meas tran good_072 find v(good) at=21.19m
meas tran bad_072 find v(bad) at=21.19m
meas tran out1_low find v(xcmp.out1) at=21.19m
meas tran tail_072 find v(xcmp.tail) at=21.19m
meas tran vbp_072 find v(vbp) at=21.19m
let idle_065_na = idle_065 * 1e9
let idle_072_na = idle_072 * 1e9
print idle_065_na idle_072_na good_072 bad_072 out1_low tail_072 vbp_072

* measure out1 where M6 takes over
meas tran out1_trip find v(xcmp.out1) when v(xcmp.out2)=$&half fall=1
print out1_trip
.endc
.end
