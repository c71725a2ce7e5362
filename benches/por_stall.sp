* Eritrip power-up to a held level testbench
.include $ROOT/spice/eritrip.spice

* gear steps with tight truncation and Newton tolerances keep the
* res_xhigh_po string out of its false solutions
.option trtol=1 method=gear reltol=1e-4

.param stall_level=1.40

* 20 us ramp from 0 V to the held level through 10 Ohm
vsupply supply 0 pwl(0 0 20u {stall_level} 1.2m {stall_level})
rsupply supply vdd 10

* nominal trim code 3'b100
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

xdut vdd 0 trim0 trim1 trim2 rst_n eritrip
cload rst_n 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n) v(xdut.good) v(xdut.vtap) v(xdut.vref) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
* start every node at 0 V, because the DC solution at zero supply can land on a false state
* of the resistor model
tran 0.5u 1.2m uic
wrdata por_stall.dat v(vdd) v(xdut.good) v(rst_n) v(xdut.vtap) v(xdut.vref) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
.endc
.end
