* release trigger thresholds and supply current
.include header.spice
.include ../../xschem/eritrip_delay.spice
.include ../../xschem/eritrip_divider.spice
.csparam supply={vdd}

* input ramp timing, rate in V/s
.param rate=1k
.param rise_start=100u rise_end={rise_start+vdd/rate}
.param fall_start={rise_end+100u} fall_end={fall_start+vdd/rate}
.param tstop={fall_end+100u}
.csparam rise_start={rise_start} fall_end={fall_end} tstop={tstop}

* supply through 10 Ohm, current of the delay cell through vsense
vsupply supply_src 0 {vdd}
rsupply supply_src vdd 10
vsense vdd vdd_delay 0

* bias line from a 20 nA sink into two unit diodes
ibias vbp 0 20n
xdiode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xdiode2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* good and ready held high, bad low, through 10k
rgood vdd good 10k
rready vdd ready 10k
rbad bad 0 10k

xdelay vdd_delay 0 vbp good bad ready rst_n rst clear eritrip_delay

* rst drives the divider's hysteresis switch as in the monitor
* rst_n is left unloaded, because the charge of its 1 pF load at each edge would
* hide the trigger's own current
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 vdd trim2 1k
xdivider vdd 0 trim0 trim1 trim2 rst vtap eritrip_divider
cinput vtap 0 0.1p

* drive the trigger input up and down at 1 V/ms
* The source reaches the cell's internal ramp node by its flattened name through 1k,
* which leaves the cell unchanged. The charge stack still feeds that node with about
* 3 nA, and the source absorbs it.
vramp ramp_src 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0 {tstop} 0)
rramp ramp_src xdelay.ramp 1k

.control
let half = supply / 2
save v(xdelay.ramp) v(xdelay.delayed) i(vsense)

* run both ramps
echo "running the trigger ramps"
tran 0.1u $&tstop 0 0.1u

* find both switching thresholds on the trigger output
meas tran vth_high find v(xdelay.ramp) when v(xdelay.delayed)=$&half rise=1
meas tran vth_low find v(xdelay.ramp) when v(xdelay.delayed)=$&half fall=1
echo "vth_high = $&vth_high"
echo "vth_low = $&vth_low"

* take the peak of the supply current averaged over 10 us, 100 linearized steps
* The window is 10 mV of input, so the figure is the current while the input crosses
* the thresholds, not the charge that the output edges draw within a few nanoseconds.
linearize i(vsense)
let window = 100
let charge = integ(i(vsense))
let last = length(charge) - 1
let average = (charge[window, last] - charge[0, last - window]) / (time[window, last] - time[0, last - window])
let inside = (time[0, last - window] ge rise_start) * (time[window, last] le fall_end)
let ipeak = vecmax(average * inside) * 1e9
echo "ipeak = $&ipeak"
.endc
.end
