* Reference near the trip point
.include header.spice
.include cells.spice
.option sparse

* supply with a unit small-signal part for the rejection run
vsupply vdd 0 dc 1.5 ac 1

* reference, loaded by the comparator's inverting input
xcore vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
xcomparator vdd 0 vbp vtap vref good bad eritrip_comparator
vtap vtap 0 0.5

.control
* level against supply about 1.50 V
dc vsupply 1.45 1.55 0.05
let vref_low = v(vref)[0]
let vref0 = v(vref)[1]
let vref_high = v(vref)[2]
let s = (vref_high - vref_low) / 0.1
let ready_low = v(ready)[0]
echo "vref0 = $&vref0"
echo "s = $&s"
echo "ready_low = $&ready_low"

* supply transfer to vref
op
let vbp_op = v(vbp)
echo "vbp_op = $&vbp_op"
ac dec 10 1 100meg
wrdata reference_ac.dat vr(vref) vi(vref)

* output noise density of vref
noise v(vref) vsupply dec 10 1 100meg
setplot previous
wrdata reference_noise.dat onoise_spectrum
.endc
.end
