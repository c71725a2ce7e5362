* bias and reference start-up on a 1 ms ramp
.include header.spice
.include ../../xschem/eritrip_biasref.spice

.param tramp=1m

* supply ramp from 0 V in 1 ms, then settle
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 10
vbias vdd vddb 0

* cells under test
xcore vdd vddb 0 vbp ready vref vddb 0 0 eritrip_biasref

* extra vbp load of 20 units, drains into a diode through an ammeter
xl1 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl6 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl7 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl8 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl10 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl11 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl12 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl13 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl14 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl15 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl16 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl17 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl18 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl19 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl20 dl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload dl dn 0
xnd dn dn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one small gate on ready
xgate 0 ready 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(vdd) v(vbp) v(ready) v(vref) v(xcore.vbn) i(vload) @m.xcore.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 2m 0 2u

* convert the load current into the current of one 20 nA branch
let ibranch = i(vload) / 10
let isu = abs(@m.xcore.xmsu.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xmsp.msky130_fd_pr__pfet_01v8_lvt[id])

meas tran ibias_settled find ibranch at=2m
meas tran ibias_early find ibranch at=1.05m
let ibias_ratio = ibias_early / ibias_settled
meas tran isu_settled find isu at=2m
meas tran isu_peak max isu from=0 to=2m
meas tran t_ready when v(ready)=0.5 rise=1
meas tran vdd_at_ready find v(vdd) when v(ready)=0.5 rise=1
meas tran ibranch_at_ready find ibranch when v(ready)=0.5 rise=1
meas tran ready_settled find v(ready) at=2m
meas tran vdd_at_1v0 when v(vdd)=1.0 rise=1
meas tran ready_at_1v0 find v(ready) when v(vdd)=1.0 rise=1
meas tran ibranch_at_1v0 find ibranch when v(vdd)=1.0 rise=1
meas tran vref_settled find v(vref) at=2m
meas tran vbp_settled find v(vbp) at=2m
meas tran vbn_settled find v(xcore.vbn) at=2m

echo "ibias_settled = $&ibias_settled"
echo "ibias_ratio = $&ibias_ratio"
echo "isu_peak = $&isu_peak"
echo "isu_settled = $&isu_settled"
echo "t_ready = $&t_ready"
echo "vdd_at_ready = $&vdd_at_ready"
echo "ibranch_at_ready = $&ibranch_at_ready"
echo "ready_settled = $&ready_settled"
echo "ready_at_1v0 = $&ready_at_1v0"
echo "ibranch_at_1v0 = $&ibranch_at_1v0"
echo "vref_settled = $&vref_settled"
.endc
.end
