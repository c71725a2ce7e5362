* Eritrip supply ripple testbench
.include $ROOT/spice/eritrip.spice

* gear steps with tight truncation keep the res_xhigh_po string out of its false
* solutions. This deck starts from the settled operating point and holds no decision,
* so it keeps the default reltol: 1e-4 rejected a third of the steps on the 10 MHz
* sine and took 95 s at tt
.option trtol=1 method=gear reltol=1e-3

* 1.70 V with 100 mVpp at 10 MHz from 10 us to 60 us
vsupply supply mid dc 1.70
vripple mid 0 sin(0 0.05 10meg 10u)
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
save v(vdd) v(rst_n) v(supply) v(xdut.vtap) v(xdut.vref) v(xdut.vref_f) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)

* start from the settled operating point at 1.70 V
tran 10n 60u
wrdata ripple.dat v(supply) v(vdd) v(rst_n) v(xdut.vtap) v(xdut.vref) v(xdut.vref_f) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
.endc
.end
