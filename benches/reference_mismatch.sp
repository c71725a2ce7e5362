* Reference level after a power-up ramp

* supply ramp from 0 V in 20 us
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vdd 10

* cells under test, comparator gate on vref
xcore vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
cin vref 0 0.2p

* one unit copy into a diode through an ammeter
xcopy dc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy dc dn 0
xdiode dn dn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vref) i(vcopy)
tran 1u 400u 0 2u
meas tran vout find v(vref) at=400u
meas tran iunit find i(vcopy) at=400u
echo "vref = $&vout"
echo "iunit = $&iunit"
.endc
.end
