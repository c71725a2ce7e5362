* Eritrip bias start-up testbench
.include $ROOT/spice/eritrip.spice

* gear steps with tight truncation and Newton tolerances keep the
* res_xhigh_po string out of its false solutions,
* and trapezoidal steps leave the supply current ringing point to point
.option trtol=1 method=gear reltol=1e-4

.param ramp_time=20u
.param t_end={ramp_time+1.05m}

* ramp from 0 V through 10 Ohm
vsupply supply 0 pwl(0 0 {ramp_time} {vdd} {t_end} {vdd})
rsupply supply vdd 10

* bias core on its own ammeter, the start-up branch on two more, with every
* block that the bias feeds
vbias vdd vdd_bias 0
vstart_source vdd start_source 0
vstart_sink start_sink 0 0
xbiasref vdd vdd_bias 0 vbp ready vref start_source start_sink clear eritrip_biasref
xcomparator vdd 0 vbp vtap vref_f good bad eritrip_comparator
xfilter vdd 0 vref rst vref_f eritrip_vref_filter
xdelay vdd 0 vbp good bad ready rst_n rst clear eritrip_delay
xdivider vdd 0 0 0 vdd rst vtap eritrip_divider
cload rst_n 0 1p

* parameters as node voltages for the control script
vend end_time 0 {t_end}
vramp ramp_end 0 {ramp_time}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vbias) i(vstart_source) i(vstart_sink) v(end_time) v(ramp_end) v(vref) v(vbp)
+ v(xdivider.trim2_top) v(xdivider.hyst_top)
* stop time from the source; no operating point is solved, because a false DC solution
* at zero supply carried over into the start of a uic transient
let stop_time = @vend[dc]
* start every node at 0 V, because the DC solution at zero supply can land on a false state
* of the resistor model
tran 0.5u $&stop_time uic
* start-up branch: the sink from vbp and the source into vbn
let isu = abs(i(vstart_source)) + abs(i(vstart_sink))
wrdata startup.dat v(vdd) i(vbias) v(ramp_end) isu v(vref) v(vbp) v(xdivider.trim2_top) v(xdivider.hyst_top)
.endc
.end
