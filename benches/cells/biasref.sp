* Eritrip bias core and reference power-up

* gear steps with tight truncation and Newton tolerances keep the
* res_xhigh_po strings out of their false solutions
.option trtol=1 method=gear reltol=1e-4

* ramp from 0 V in 20 us through 10 Ohm
vsupply supply 0 pwl(0 0 20u {vdd} 1.1m {vdd})
rsupply supply vdd 10

* bias core and start-up branch on their own ammeters
vbias vdd vddb 0
vsource vdd start_source 0
vsink start_sink 0 0
xdut vdd vddb 0 vbp ready vref start_source start_sink 0 eritrip_biasref

* vbp loads: comparator tail and second-stage source
xtail 0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource 0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vbp loads: delay stack of four units
xstack1 stack1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack2 stack2 vbp stack1 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack3 stack3 vbp stack2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack4 0 vbp stack3 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator gate on vref
cgate vref 0 0.2p

.control
save v(vdd) v(vbp) v(vref) v(ready) i(vbias) i(vsource) i(vsink)
echo "powering up the bias core and reference"
* start every node at 0 V, because the DC solution at zero supply can land on a false state
* of the resistor model
tran 0.5u 1.1m uic

* settled figures
meas tran vref_settled find v(vref) at=1m
meas tran vbp_settled find v(vbp) at=1m
meas tran ready_settled find v(ready) at=1m
meas tran ibias_settled find i(vbias) at=1m
meas tran isource_end find i(vsource) at=1.1m
meas tran isink_end find i(vsink) at=1.1m

* extremes over the run
meas tran vref_max max v(vref)
meas tran vref_min min v(vref)
meas tran vbp_max max v(vbp)
meas tran vbp_min min v(vbp)

* currents in nA
let ibias = ibias_settled * 1e9
let istart = (abs(isource_end) + abs(isink_end)) * 1e9

* count the nodes that left the rails, the mark of a false solution of the resistor model
let rail_error = (vref_max gt 2.1) + (vref_min lt -0.1) + (vbp_max gt 2.1) + (vbp_min lt -0.1)

echo "vref = $&vref_settled"
echo "vbp = $&vbp_settled"
echo "ready = $&ready_settled"
echo "ibias = $&ibias"
echo "istart = $&istart"
echo "rail_error = $&rail_error"
.endc
.end
