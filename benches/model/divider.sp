* Divider ratios, tap filter and tap noise
.include header.spice
.include cells.spice
.option sparse

* supply with a unit small-signal part for the tap filter
vsupply vdd 0 dc 1.5 ac 1

* trim and hysteresis pins through 1k, as the top level drives them
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 1.5
vhyst hyst_source 0 0
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rhyst hyst_source hyst 1k
vsense vdd divider_supply 0
xdivider divider_supply 0 trim0 trim1 trim2 hyst vtap eritrip_divider

* tap loaded by the comparator, biased by the bias cell
xcore vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
xcomparator vdd 0 vbp vtap vref good bad eritrip_comparator

.control
* ratio at each code, falling (hysteresis off) and rising (on)
let supply = 1.5
let hysteresis = 0
while hysteresis < 2
  let level = hysteresis * supply
  alter vhyst dc = $&level
  let code = 0
  while code < 8
    let bit2 = floor(code / 4)
    let bit1 = floor((code - 4 * bit2) / 2)
    let bit0 = code - 4 * bit2 - 2 * bit1
    let level = bit0 * supply
    alter vtrim0 dc = $&level
    let level = bit1 * supply
    alter vtrim1 dc = $&level
    let level = bit2 * supply
    alter vtrim2 dc = $&level
    op
    let ratio = v(vtap) / v(vdd)
    let top = v(xdivider.trim2_top)
    let index = code
    if hysteresis = 0
      echo "k_fall_$&index = $&ratio"
    else
      echo "k_rise_$&index = $&ratio"
    end
    echo "trim2_top_$&hysteresis$&index = $&top"
    let code = code + 1
  end
  let hysteresis = hysteresis + 1
end

* nominal code, falling ratio, for the filter and the noise
alter vhyst dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 1.5
op
let string_resistance = v(vdd) / i(vsense)
echo "string_resistance = $&string_resistance"
ac dec 10 1 100meg
wrdata tap_ac.dat vr(vtap) vi(vtap)
noise v(vtap) vsupply dec 10 1 100meg
setplot previous
wrdata tap_noise.dat onoise_spectrum
.endc
.end
