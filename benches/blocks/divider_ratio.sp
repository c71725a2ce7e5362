* divider ratio, trim and tap time constant
.include header.spice
.include ../../xschem/eritrip_divider.spice
.csparam supply={vdd}

* supply and current sense
vsupply supply_src 0 pwl(0 {vdd} 10u {vdd} 10.001u {vdd + 0.01})
rsupply supply_src supply_sense 10
vsense supply_sense vdd 0

* trim and hysteresis drive through 1k like the top-level testbenches
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 {vdd}
vhyst hyst_src 0 0
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rhyst hyst_src hyst 1k

xdivider vdd 0 trim0 trim1 trim2 hyst vtap eritrip_divider

* comparator input gate and top-level wire on vtap
cinput vtap 0 0.1p
cwire vtap 0 10f

.control
let high = supply
echo "supply = $&high"

* sweep trim codes with hysteresis low, then high
echo "sweeping trim codes"
let hysteresis = 0
while hysteresis < 2
  let level = hysteresis * high
  alter vhyst dc = $&level
  let code = 0
  while code < 8
    let bit2 = floor(code / 4)
    let bit1 = floor((code - 4 * bit2) / 2)
    let bit0 = code - 4 * bit2 - 2 * bit1
    let level = bit0 * high
    alter vtrim0 dc = $&level
    let level = bit1 * high
    alter vtrim1 dc = $&level
    let level = bit2 * high
    alter vtrim2 dc = $&level
    op
    let ratio = v(vtap) / v(vdd)
    let threshold = 0.6 / ratio
    let index = code
    if hysteresis = 0
      echo "ratio_fall_code$&index = $&ratio"
      echo "threshold_fall_code$&index = $&threshold"
    else
      echo "ratio_rise_code$&index = $&ratio"
      echo "threshold_rise_code$&index = $&threshold"
    end
    let code = code + 1
  end
  let hysteresis = hysteresis + 1
end

* report the tap at the nominal code as an operating-point check
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $&high
alter vhyst dc = 0
op
let tap_op = v(vtap)
let lower_op = v(xdivider.lower4)
echo "op_vtap = $&tap_op"
echo "op_lower4 = $&lower_op"

* measure supply current and tap time constant at the nominal code
echo "stepping vdd by 10 mV"
save v(vtap) v(vdd) i(vsense)
tran 10n 40u
meas tran supply_current avg i(vsense) from=5u to=9.9u
meas tran tap_before find v(vtap) at=9.9u
meas tran tap_after find v(vtap) at=39.9u
let target = tap_before + 0.632 * (tap_after - tap_before)
meas tran tap_crossing when v(vtap)=$&target rise=1 from=10u
let tap_tau = tap_crossing - 10.001u
echo "supply_current = $&supply_current"
echo "tap_tau = $&tap_tau"
.endc
.end
