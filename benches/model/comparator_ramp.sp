* Comparator trip on a slow ramp
.include header.spice
.include cells.spice
.option trtol=1 method=gear reltol=1e-4

* input held at start, then ramped at the tap's rate in the threshold testbench
.param start=0.62 stop=0.58 rate=20 hold=50u step=1u
.param t_stop={hold + abs(stop - start) / rate}
vsupply vdd 0 1.5
xcore vdd vdd 0 vbp ready vref vdd 0 0 eritrip_biasref
vin inp 0 pwl(0 {start} {hold} {start} {t_stop} {stop})
xcomparator vdd 0 vbp inp vref good bad eritrip_comparator
vend end_time 0 {t_stop}
vstep step_time 0 {step}
vdirection direction 0 {sgn(stop - start)}

.control
let stop_time = @vend[dc]
let step_time = @vstep[dc]
tran $&step_time $&stop_time 0 $&step_time
let difference = v(inp) - v(vref)
let half = 0.75
if v(direction)[0] < 0
  meas tran t_trip when v(good)=half fall=1
else
  meas tran t_trip when v(good)=half rise=1
end
meas tran trip_difference find difference at=t_trip
echo "trip_difference = $&trip_difference"
.endc
.end
