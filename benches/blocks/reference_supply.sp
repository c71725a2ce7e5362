* reference against supply
.include header.spice
.include ../../xschem/eritrip_biasref.spice

* ramp to 1.98 V and hold each level for 150 us, then return to 1.98 V and step to 1.42 V in 1 us
vsup sup 0 pwl(0 0 20u 1.98 400u 1.98 401u 1.8 550u 1.8 551u 1.62 700u 1.62 701u 1.45 850u 1.45 851u 1.2 1000u 1.2 1001u 1.0 1150u 1.0
+ 1151u 1.98 1600u 1.98 1601u 1.42 1900u 1.42)
rsup sup vdd 10

* cells under test, comparator gate on vref
xcore vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
cin vref 0 0.2p

* one unit copy into a diode through an ammeter
xcopy dc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy dc dn 0
xdiode dn dn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vdd) v(vref) v(vbp) v(ready) i(vcopy) v(xcore.md) v(xcore.kd) v(xcore.nsrc) v(xcore.c2)
tran 1u 1900u 0 1u

* sample the end of each level
let level = 0
foreach t 399u 549u 699u 849u 999u 1149u
  meas tran vsupply find v(vdd) at=$t
  meas tran vout find v(vref) at=$t
  meas tran iunit find i(vcopy) at=$t
  meas tran vmd find v(xcore.md) at=$t
  meas tran vkd find v(xcore.kd) at=$t
  meas tran vnsrc find v(xcore.nsrc) at=$t
  meas tran vc2 find v(xcore.c2) at=$t
  meas tran vready find v(ready) at=$t
  let vsd_mirror = vsupply - vmd
  let vds_k = vkd - vnsrc
  let vsd_i2 = vsupply - vc2
  echo "level $&level: vdd = $&vsupply vref = $&vout iunit = $&iunit vsd_mirror = $&vsd_mirror vds_k = $&vds_k vsd_i2 = $&vsd_i2 ready = $&vready"
  if level = 0
    let vref_top = vout
  end
  if level = 3
    let vref_145 = vout
  end
  let vref_bottom = vout
  let level = level + 1
end

* shift from 1.98 V
let shift_145 = vref_145 - vref_top
let shift_100 = vref_bottom - vref_top
echo "vref_shift_1v45 = $&shift_145"
echo "vref_shift_1v0 = $&shift_100"

* dip after the step and recovery to within 1 mV of the final level
meas tran vref_before find v(vref) at=1599u
meas tran vref_low min v(vref) from=1600u to=1900u
meas tran vref_final find v(vref) at=1899u
let step_dip = vref_before - vref_low
let deviation = abs(v(vref) - vref_final)
let t_settled = 1600u
meas tran t_settled when deviation=1m cross=last from=1600u to=1899u
let recovery = t_settled - 1600u
echo "vref_step_dip = $&step_dip"
echo "vref_step_recovery = $&recovery"
.endc
.end
