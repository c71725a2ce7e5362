* Comparator gain and input noise at its trip
.include header.spice
.include cells.spice
.option sparse

* supply at the trip point, bias from the bias cell, inputs held at the trip so that
* the reference's own noise stays out of the input-referred figure
.param input=0.6 reference=0.6
vsupply vdd 0 1.5
xcore vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
vin inp 0 dc {input} ac 1
vreference inn 0 {reference}
xcomparator vdd 0 vbp inp inn good bad eritrip_comparator

.control
op
let out1_level = v(xcomparator.out1)
echo "out1_level = $&out1_level"
ac dec 10 1 100meg
wrdata comparator_ac.dat vr(xcomparator.out1) vi(xcomparator.out1)
noise v(xcomparator.out1) vin dec 10 1 100meg
setplot previous
wrdata comparator_noise.dat inoise_spectrum
.endc
.end
