* Eritrip whole-monitor function testbench
.include $ROOT/spice/eritrip.spice

* gear steps with tight truncation and Newton tolerances keep the
* res_xhigh_po string out of its false solutions
.option trtol=1 method=gear reltol=1e-4

* power-up, 1.35 V dip, slow fall to 1.0 V held 300 us, slow rise
vsupply supply 0 pwl(0 0 20u {vdd} 1000u {vdd} 1001u 1.35 1050u 1.35 1051u {vdd}
+ 1800u {vdd} 2200u 1.0 2500u 1.0 2900u {vdd} 3700u {vdd})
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
save v(vdd) v(rst_n) v(xdut.vref) v(xdut.vtap) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
* start every node at 0 V, because the DC solution at zero supply can land on a false state
* of the resistor model
tran 0.5u 3700u uic
wrdata function.dat v(vdd) v(rst_n) v(xdut.vref) v(xdut.vtap) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
.endc
.end
