* vref filter at the release of reset
.include header.spice
.include ../../xschem/eritrip_biasref.spice
.include ../../xschem/eritrip_comparator.spice
.include ../../xschem/eritrip_vref_filter.spice

* ramp to vdd with uv_hold following it, then release at 400 us with a 2 ns edge
vsup sup 0 pwl(0 0 20u {vdd} 1500u {vdd})
rsup sup vdd 10
vhold uv_hold 0 pwl(0 0 20u {vdd} 400u {vdd} 400.002u 0 1500u 0)

* reference, filter and the comparator that it feeds, inp at 0.4 vdd
xcore vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
xfilter vdd 0 vref uv_hold vref_f eritrip_vref_filter
etap vtap 0 vdd 0 0.4
xcomparator vdd 0 vbp vtap vref_f good bad eritrip_comparator
cwire_vref vref 0 10f
cwire_vref_f vref_f 0 10f

.control
save v(vdd) v(vref) v(vref_f) v(uv_hold)
* start every node at 0 V, as the power-up testbenches do
tran 0.1u 1500u 0 2u uic

* tracking while held, the step at release and the settled offset
meas tran vref_held find v(vref) at=399.9u
meas tran filter_held find v(vref_f) at=399.9u
meas tran filter_released find v(vref_f) at=400.5u
meas tran vref_released find v(vref) at=400.5u
meas tran vref_end find v(vref) at=1499u
meas tran filter_end find v(vref_f) at=1499u
let held_offset = (filter_held - vref_held) * 1e3
let injection = (filter_released - filter_held) * 1e3
let injection_vref = (vref_released - vref_held) * 1e3
let settled_offset = (filter_end - vref_end) * 1e3
echo "held_offset_mv = $&held_offset"
echo "injection_mv = $&injection"
echo "injection_vref_mv = $&injection_vref"
echo "settled_offset_mv = $&settled_offset"
.endc
.end
