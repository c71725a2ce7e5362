* Eritrip threshold testbench
.include $ROOT/spice/eritrip.spice

* gear steps with tight truncation and Newton tolerances keep the
* res_xhigh_po string out of its false solutions
.option trtol=1 method=gear reltol=1e-4

.param fast_rate=2e3 slow_rate=50
.param t_release=800u level_high=1.30 level_low=1.30 level_bottom=1.27
.param rise_top={max(vdd,1.75)}
.param rise_low={rise_top-0.02} rise_high={rise_top-0.01}
.param t_high={t_release+(vdd-level_high)/fast_rate}
.param t_low={t_high+(level_high-level_low)/slow_rate+1n}
.param t_bottom={t_low+(level_low-level_bottom)/fast_rate}
.param t_rise_low={t_bottom+(rise_low-level_bottom)/fast_rate}
.param t_rise_high={t_rise_low+(rise_high-rise_low)/slow_rate+1n}
.param t_end={t_rise_high+20u}

* supply through 10 Ohm
vsupply supply 0 pwl(0 0 20u {vdd} {t_release} {vdd} {t_high} {level_high} {t_low} {level_low}
+ {t_bottom} {level_bottom} {t_rise_low} {rise_low} {t_rise_high} {rise_high} {t_end} {rise_high})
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

* stop time and ramp bottom as node voltages for the control script
vend end_time 0 {t_end}
vbottom bottom_time 0 {t_bottom}

xdut vdd 0 trim0 trim1 trim2 rst_n eritrip
cload rst_n 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n) v(xdut.good) v(end_time) v(bottom_time) v(xdut.vtap) v(xdut.vref) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)

* locate both edges with fast ramps
* stop time from the source; no operating point is solved, because a false DC solution
* at zero supply carried over into the start of a uic transient
let stop_time = @vend[dc]
* start every node at 0 V, because the DC solution at zero supply can land on a false state
* of the resistor model
tran 1u $&stop_time uic

* Stop on a false state of the divider, which would otherwise show only as a
* lost edge, because a failed measure voids the run before the post script.
let rail_top = vecmax(v(vdd)) + 0.3
let rail_bottom = -0.3
let false_state = 0
foreach node v(xdut.vtap) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
  let node_max = vecmax($node)
  let node_min = vecmin($node)
  if node_max > rail_top
    let node_time = vecmin(time + ($node lt node_max))
    echo "Error: false divider state, $node reaches $&node_max V at $&node_time s in the first pass, above vdd + 0.3 V"
    let false_state = 1
  end
  if node_min < rail_bottom
    let node_time = vecmin(time + ($node gt node_min))
    echo "Error: false divider state, $node reaches $&node_min V at $&node_time s in the first pass, below -0.3 V"
    let false_state = 1
  end
end
if false_state
  quit 1
end

let supply_level = v(vdd)
let good_offset = v(xdut.good) - 0.5*v(vdd)
let release_offset = v(rst_n) - 0.9*v(vdd)
meas tran t_power_release when release_offset=0 rise=1
meas tran t_fast_fall when good_offset=0 fall=1 td=$&t_power_release
let ramp_bottom = v(bottom_time)[0]
meas tran t_fast_rise when good_offset=0 rise=1 td=$&ramp_bottom
meas tran fast_fall find supply_level at=$&t_fast_fall
meas tran fast_rise find supply_level at=$&t_fast_rise

* cross a 55 mV window slowly at each edge, placed on the side where the fast pass lags;
* the extracted comparator lags the fast pass by up to about 45 mV at ss_cold, 0 C
let window_release = t_power_release + 20u
let window_high = fast_fall + 0.050
let window_low = fast_fall - 0.005
let window_bottom = window_low - 0.030
let window_rise_low = fast_rise - 0.050
let window_rise_high = fast_rise + 0.005
alterparam t_release=$&window_release
alterparam level_high=$&window_high
alterparam level_low=$&window_low
alterparam level_bottom=$&window_bottom
alterparam rise_low=$&window_rise_low
alterparam rise_high=$&window_rise_high
reset
* stop time from the source; no operating point is solved, because a false DC solution
* at zero supply carried over into the start of a uic transient
let stop_time = @vend[dc]
* 1 us steps (0.05 mV at the slow rate) across the windows
tran 1u $&stop_time uic
wrdata threshold.dat v(vdd) v(xdut.good) v(xdut.vtap) v(xdut.vref) v(xdut.vbp) v(xdut.xdivider.trim2_top) v(xdut.xdivider.hyst_top)
.endc
.end
