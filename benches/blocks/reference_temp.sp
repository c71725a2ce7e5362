* reference over temperature
.include header.spice
.include ../../xschem/eritrip_biasref.spice

* supply ramp from 0 V in 20 us
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vdd 10

* cells under test with ten more units on vbp
xcore vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
xl1 0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

.control
save v(vref) v(xcore.emit) v(xcore.vbn) @m.xl1.msky130_fd_pr__pfet_01v8_lvt[id]
foreach t 0 27 70
  option temp=$t
  tran 1u 400u 0 2u
  meas tran vref find v(vref) at=400u
  meas tran vbe find v(xcore.emit) at=400u
  meas tran iunit find @m.xl1.msky130_fd_pr__pfet_01v8_lvt[id] at=400u
  let iunit = iunit / 10
  echo "vref_$t = $&vref"
  echo "vbe_$t = $&vbe"
  echo "iunit_$t = $&iunit"
end
.endc
.end
