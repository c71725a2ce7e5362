* delay release, assertion and power-up hold
.include header.spice
.include ../../xschem/eritrip_delay.spice
.include ../../xschem/eritrip_divider.spice
.csparam supply={vdd}

* supply ramp from 0 V and current sense of the delay cell
vsupply supply_src 0 pwl(0 0 20u {vdd})
rsupply supply_src vdd 10
vsense vdd vdd_delay 0

* bias line from a 20 nA sink into two unit diodes
ibias vbp 0 20n
xdiode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xdiode2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* logic inputs follow the supply, 10k source resistance and 5 ns edges
vgood_ctl good_ctl 0 pwl(0 1 900u 1 900.005u 0 905u 0 905.005u 1)
vready_ctl ready_ctl 0 pwl(0 0 30u 0 30.005u 1)
bgood good_src 0 v = v(vdd) * v(good_ctl)
bbad bad_src 0 v = v(vdd) * (1 - v(good_ctl))
bready ready_src 0 v = v(vdd) * v(ready_ctl)
rgood good_src good 10k
rbad bad_src bad 10k
rready ready_src ready 10k

xdelay vdd_delay 0 vbp good bad ready rst_n rst clear eritrip_delay

* loads: reset nets of the laser driver and SerDes, divider hysteresis gate
cload rst_n 0 1p
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 vdd trim2 1k
xdivider vdd 0 trim0 trim1 trim2 rst vtap eritrip_divider
cinput vtap 0 0.1p

.control
let high = supply
let rise_level = 0.9 * high
let half_level = 0.5 * high
save v(vdd) v(rst_n) v(rst) v(xdelay.ramp) v(xdelay.delayed) i(vsense)

* run power-up, assertion and second release
echo "running power-up and reset sequence"
tran 1u 1.6m 0 1u

* check the first release
* The 1 us maximum step keeps the run short but smears the rst_n rising edge, so
* release times are good to about 1 us.
meas tran release_time when v(rst_n)=$&rise_level rise=1
let release_delay = release_time - 30.0025u
echo "release_delay = $&release_delay"

* check the hold while vdd rises from 1.0 V
meas tran valid_time when v(vdd)=1.0 rise=1
meas tran trip_time when v(xdelay.delayed)=$&half_level rise=1
let hold_end = trip_time - 1u
meas tran hold_max max v(rst_n) from=$&valid_time to=$&hold_end
echo "hold_max = $&hold_max"
meas tran ramp_trip find v(xdelay.ramp) at=$&hold_end
echo "ramp_trip = $&ramp_trip"

* check the assertion on good falling
meas tran assert_time when v(rst_n)=0.1 fall=1 from=900u
let assert_delay = assert_time - 900.0025u
echo "assert_delay = $&assert_delay"

* check the second release
meas tran rerelease_time when v(rst_n)=$&rise_level rise=1 from=905u
let rerelease_delay = rerelease_time - 905.0025u
echo "rerelease_delay = $&rerelease_delay"

* report the supply currents of the delay cell: held in reset, charging and settled
meas tran asserted_current avg i(vsense) from=25u to=29u
meas tran charging_current avg i(vsense) from=60u to=100u
meas tran settled_current avg i(vsense) from=880u to=895u
echo "asserted_current = $&asserted_current"
echo "charging_current = $&charging_current"
echo "settled_current = $&settled_current"
.endc
.end
