* reference filter and supply coupling
.include header.spice
.include ../../xschem/eritrip_reference.spice

vsup vdd 0 {vdd} ac 0
vbias vdd vdda 0

* vbp from an ideal 20 nA sink into two units
ib vbp 0 20n
xd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xref vdda 0 vbp vref eritrip_reference
itest 0 vref dc 0 ac 0

.control
op
print v(vref) v(xref.emit) i(vbias)

* impedance at vref, 1 A of test current
alter itest acmag = 1
ac dec 20 1k 100meg
let zmag = mag(v(vref))
let z0 = zmag[0]
meas ac f3db when zmag=$&z0/sqrt(2) fall=1
let tau = 1 / (2 * pi * f3db)
echo "rout = $&z0"
echo "tau = $&tau"

* supply to vref, an estimate of C(vref, vdd) / C(vref, vss) at 10 MHz
alter itest acmag = 0
alter vsup acmag = 1
ac dec 20 1k 100meg
let gain = mag(v(vref))
meas ac gain_10meg find gain at=10meg
let cratio = gain_10meg / (1 - gain_10meg)
echo "supply_gain_10meg = $&gain_10meg"
echo "cratio = $&cratio"
.endc
.end
