* Comparator input offset on a slow rising ramp

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* bias line from two unit devices, 10 nA each as in the bias cell
xunit1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xunit2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibias vbp 0 20n

* reference held at 0.6 V, tap ramped up at 40 V/s (0.04 mV/us)
.param rate=40 span=0.02 hold=50u
.param tramp={hold + 2*span/rate}
vref inn 0 0.6
vin inp 0 pwl(0 {0.6-span} {hold} {0.6-span} {tramp} {0.6+span})

xcmp vdd 0 vbp inp inn good bad eritrip_comparator

* one small gate on each output
xgoodn goodload good 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xgoodp goodload good vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xbadn badload bad 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbadp badload bad vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

.save v(inp) v(inn) v(good)

.csparam supply_nominal={vdd} hold={hold} tramp={tramp}

.control
tran 0.2u $&tramp 0 0.5u
let half = supply_nominal / 2

* check that good starts low
meas tran good_start find v(good) at=$&hold
if good_start > half
  echo "error: good is high below the trip point"
  quit 1
end

* take the offset where good rises
let difference = v(inp) - v(inn)
meas tran trise when v(good)=$&half rise=1 from=$&hold
meas tran offset_volts find difference at=trise
let offset = offset_volts * 1e3
print offset
.endc
.end
