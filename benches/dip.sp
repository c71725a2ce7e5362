* Eritrip supply dip testbench
.include $ROOT/spice/eritrip.spice

* gear steps with tight truncation and Newton tolerances keep the
* res_xhigh_po string out of its false solutions
.option trtol=1 method=gear reltol=1e-4

* settled at start_level, then dip_level with a 1 us edge
.param start_level=1.8 dip_level=1.35
vsupply supply 0 pwl(0 {start_level} 20u {start_level} 21u {dip_level} 60u {dip_level})
rsupply supply vdd 10

* trim pins tied through 1k, nominal code 3'b100; the other tie of each pin
* is 1 TOhm, so that the code can be changed with trim_code
.param trim_code=4
.param trim_bit0={trim_code-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)}
rtrim0_high trim0 vdd {trim_bit0 > 0.5 ? 1k : 1T}
rtrim0_low trim0 0 {trim_bit0 > 0.5 ? 1T : 1k}
rtrim1_high trim1 vdd {trim_bit1 > 0.5 ? 1k : 1T}
rtrim1_low trim1 0 {trim_bit1 > 0.5 ? 1T : 1k}
rtrim2_high trim2 vdd {trim_bit2 > 0.5 ? 1k : 1T}
rtrim2_low trim2 0 {trim_bit2 > 0.5 ? 1T : 1k}

xdut vdd 0 trim0 trim1 trim2 rst_n eritrip

* hold the divider near its true state while the operating point is solved,
* because unheld, tt with code 3'b111 landed on a false solution with vtap at 5238 V
.ic v(xdut.vtap)={0.4*start_level} v(xdut.xdivider.trim2_top)={0.04*start_level} v(xdut.xdivider.hyst_top)={0.02*start_level}

* start vref and the filter output near 0.6 V, then let both settle to their own level.
* Holding vref at 0.6 V left vref_f a few mV off when the dip began, because the
* filter needs 100 us to follow, and with vref_f free the string's inner nodes
* reached a false solution at -10 kV. Unheld, ss with low resistors landed on a
* false solution with vref at 2.87 V
.nodeset v(xdut.vref)=0.6 v(xdut.vref_f)=0.6
cload rst_n 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n) v(supply) v(xdut.vtap) v(xdut.vref) v(xdut.vref_f) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)

* start from the settled operating point
tran 20n 60u
wrdata dip.dat v(supply) v(vdd) v(rst_n) v(xdut.vtap) v(xdut.vref) v(xdut.vref_f) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
.endc
.end
