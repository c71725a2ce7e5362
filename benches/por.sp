* Eritrip power-on reset testbench
.include $ROOT/spice/eritrip.spice

* gear steps with tight truncation and Newton tolerances keep the
* res_xhigh_po string out of its false solutions
.option trtol=1 method=gear reltol=1e-4

.param ramp_time=20u

* supply loss after the release, none while drop_hold is 0
.param drop_level=0
.param drop_hold=0
.param drop_start=800u
.param return_time=20u
.param t_end={drop_hold > 0 ? drop_start+drop_hold+821u : ramp_time+800u}

* Place the loss past the stop time when there is none, so that the run keeps
* the plain ramp and its breakpoints. The held span is at least 1 us only to
* keep the source's times rising.
.param fall_time={drop_hold > 0 ? drop_start : t_end+1u}
.param held_time={max(drop_hold, 1u)}

* ramp from 0 V, 1 us fall to drop_level, hold, ramp back in return_time, through 10 Ohm
vsupply supply 0 pwl(0 0 {ramp_time} {vdd} {fall_time} {vdd} {fall_time+1u} {drop_level}
+ {fall_time+1u+held_time} {drop_level} {fall_time+1u+held_time+return_time} {vdd})
rsupply supply vdd 10

* nominal trim code 3'b100
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

xdut vdd 0 trim0 trim1 trim2 rst_n eritrip
cload rst_n 0 1p

* stop time as a node voltage for the control script
vend end_time 0 {t_end}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n) v(xdut.good) v(end_time) v(xdut.vtap) v(xdut.vref) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
* stop time from the source; no operating point is solved, because a false DC solution
* at zero supply carried over into the start of a uic transient
let stop_time = @vend[dc]
* start every node at 0 V, because the DC solution at zero supply can land on a false state
* of the resistor model
tran 0.5u $&stop_time uic
wrdata por.dat v(vdd) v(xdut.good) v(rst_n) v(xdut.vtap) v(xdut.vref) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
.endc
.end
