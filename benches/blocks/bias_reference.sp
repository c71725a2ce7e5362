* bias and reference start-up
.include header.spice
.include ../../xschem/eritrip_biasref.spice

.param tramp=20u

* supply ramp from 0 V, settle, then a slow fall to 1.0 V and a hold
vsup sup 0 pwl(0 0 {tramp} {vdd} 1m {vdd} 1.1m 1.0 1.4m 1.0)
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
save v(vdd) v(vbp) v(ready) v(vref) v(xcore.vbn) i(vload) i(vbias) @m.xcore.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2u 1.4m 0 1u

* take the current of one 20 nA branch from the load
let ibranch = i(vload) / 10
let isu = abs(@m.xcore.xmsu.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xmsp.msky130_fd_pr__pfet_01v8_lvt[id])

meas tran ibias_settled find ibranch at=1m
meas tran ibias_early find ibranch at=70u
let ibias_ratio = ibias_early / ibias_settled
meas tran isu_settled find isu at=1m
meas tran isu_peak max isu from=0 to=1m
meas tran t_ready when v(ready)=0.5 rise=1
meas tran vdd_at_ready find v(vdd) when v(ready)=0.5 rise=1
meas tran ibranch_at_ready find ibranch when v(ready)=0.5 rise=1
meas tran ready_settled find v(ready) at=1m
meas tran ready_at_1v0 find v(ready) when v(vdd)=1.0 rise=1
meas tran ibranch_at_1v0 find ibranch when v(vdd)=1.0 rise=1
meas tran vref_settled find v(vref) at=1m
meas tran vref_1v0 find v(vref) at=1.4m
meas tran ibias_1v0 find ibranch at=1.4m
meas tran isu_1v0 find isu at=1.4m
meas tran ready_1v0 find v(ready) at=1.4m
meas tran vbp_settled find v(vbp) at=1m
meas tran vbn_settled find v(xcore.vbn) at=1m
meas tran vbp_1v0 find v(vbp) at=1.4m
meas tran icell_settled find i(vbias) at=1m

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
echo "vref_1v0 = $&vref_1v0"
echo "ibias_1v0 = $&ibias_1v0"
echo "isu_1v0 = $&isu_1v0"
echo "ready_1v0 = $&ready_1v0"
echo "vbp_settled = $&vbp_settled"
echo "vbp_1v0 = $&vbp_1v0"
echo "icell_settled = $&icell_settled"
.endc
.end
