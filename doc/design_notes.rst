Design notes
============

Each note gives a failure met while the design was brought up, its cause and the fix. Figures come from schematic runs at the corner named, unless a note names the extracted core.

Delay trigger drew microamps
----------------------------

A six-transistor Schmitt trigger on the delay capacitor drew microamps of crossover current while the ramp crept through its input range for about 100 us, far above the 10 nA charging budget. The trigger was replaced by a latching ramp detector. One nfet senses the ramp against a 10 nA copy from vbp. Once it trips, the pull-up is cut and the ramp is pulled to vdd, so no device sits in its transition region after the trip.

Logic leakage at ff_hot
-----------------------

The delay cell's pfet_01v8 gates at L = 0.15 um leaked about 30 nA per um of width at ff, 70 C, and the first cut of the cell settled at 163 nA. The comparator's output inverter pfet leaked 270 nA at ff_hot at L = 0.35 um while good was low. The delay cell's logic pfets now use L = 0.35 um and the comparator's output pfets L = 1 um.

False ready from supply coupling
--------------------------------

The bias cell's level detector runs at a few nanoamperes. The supply ramp coupled into its output through drain capacitance and gave a false ready. A 50 fF capacitor on the detector node holds it down during the ramp.

ready ahead of the core
-----------------------

With only the level detector, ready rose while the NMOS gate line of the core still lagged behind, because that line carries about 18 device gates. The start-up branch then turned off with the core near 2 nA, and at ff_hot the core sat near 1 nA with ready high. A lag check compares a PMOS and an NMOS copy of the core current, and the start-up stays on until both agree.

Input pair mismatch twice the estimate
--------------------------------------

A pfet_01v8_lvt pair of W = 8 um, L = 8 um gave 2.25 mV of offset sigma in the comparator, about twice the figure expected from a single-device mismatch run. The pair was widened to W = 16 um, L = 8 um, for 2.3 mV with the mirror included. Runs of 200 single devices later showed that the kit's mismatch scales as 1/sqrt(W L) for both device types, including series-parallel groups (10.9 mV um for pfet_01v8_lvt, 3.36 mV um for nfet_01v8, with about 1.55 times more at W = 0.42 um), so the mirror, not the pair, was the larger term (next note).

False operating point of the divider
------------------------------------

At ss_cold, 0 C, in the HSPICE-compatible mode that the sign-off runs use, the divider's tap jumped from 0.23 V to 620 V in one 1 us time step, at vdd = 0.7 V during the bias start-up kick, and ran on to 5.3 kV. The tap then fed current back into the supply. The res_xhigh_po model's voltage coefficient makes a unit's resistance negative above roughly 7 V per um of length, so a second solution exists at hundreds of volts, and a large Newton step can land on it. Other runs landed in smaller false states at the comparator's decision. At tt the bottom of the string sat at 2.29 V and the node below it at -0.57 V with a 1.5 V supply, and at ff_hot a node inside the lower string jumped from 0.55 V to 3.5 V within one 2 ns step and ran away.

trtol = 1 alone cleared the first case, and trtol = 1 with gear integration cleared the second but not the third. Adding reltol = 1e-4 cleared all three. A 1 TOhm shunt on every node (rshunt) also cleared them, but at ss_cold, 27 C, it gave a false initial operating point with vtap at -0.52 V and vdd at 0 V, so it is not used. The decks now set trtol = 1, method = gear and reltol = 1e-4. One run still stopped with "timestep too small" at ff_hot, 0 C, at the internal source node that the contact resistance (nrs) adds to a trim switch. The contact resistance of the four divider switches is now left out (nrd = nrs = 0). It is a few ohms against 33 kOhm segment units, and the run then completed. The settings only make false convergence less likely, so every post script also fails a run in which vtap, vref, vbp or either end of the trim segments leaves the rails by more than 0.3 V. The block benches run in the same compatibility mode and with the same options as the sign-off runs, because the default mode did not show the fault.

Threshold bench rate check
--------------------------

The threshold bench refuses a trip point that does not lie on the slow part of its ramp. It first took the slope of the supply at the sample of the trip, and the step that the comparator's switching current makes across the 10 Ohm source resistor read as 2.6 V/ms. The slope is now taken over 10 us around the trip.

A glitch of good after the falling edge at ss_cold, 0 C, was also read as the rising edge of the fast pass. The rising edge is now searched from the bottom of the ramp, and both slow windows are placed on the side where the fast pass lags.

Rising decision late on a slow ramp
-----------------------------------

On the threshold bench's 0.2 V/ms ramp, the first comparator decided 11 us after vtap crossed vref on the falling edge and 20 us after on the rising edge. The rising trip read 19 mV high, and the hysteresis 75 to 85 mV against 20 to 60 mV. The first-stage output swung unclamped from 0.95 V down to M6's turn-on, across about 0.27 pF that was mostly M6's gate, and the Miller capacitor added its Miller charge. A high-side clamp now holds out1 about 100 mV above M6's turn-on while good is low. M3, M4 and M6 were cut to W = 1.2 um at L = 8 um, which keeps the offset rule. The pair was widened to W = 32 um to hold the offset sigma at 2.3 mV. Cc is the smallest MIM capacitor (1 um by 1 um), because Miller compensation must stay while its charge sets the decision time. In the comparator's ramp bench, halving the ramp rate now moves each trip by 0.30 to 0.33 mV at the input (0.8 mV at vdd) at tt, ss_cold and ff_hot.

Reference moved with the supply
-------------------------------

vref fell from 0.6037 V at vdd = 1.8 V to 0.5915 V at 1.48 V, about 38 mV/V, which put the falling threshold 30 mV low and added 14 mV to the hysteresis. Channel-length modulation in the K array and in the PMOS mirror partner and PTAT copies was the cause, because their drain voltages follow vdd while the diodes' do not. The mirror partner, the K side and the I1 and I2 copies are now cascoded, with the cascode gates taken from the existing bias lines. vref moves 1.1 to 1.4 mV from 1.98 V to 1.45 V at tt, ss_cold and ff_hot in the reference's supply bench.

Reference mismatch
------------------

The seeded vref sigma was 10.1 mV (25 mV at vdd) with the vbp diode, its partner and the PTAT copies built of single W = 4 um, L = 8 um units. Each unit of those devices is now a 3 by 3 series-parallel group of the same device, at the same W/L, for nine times the area. The sigma over 30 seeds is 3.1 mV in the reference's mismatch bench. The larger gates slow the bias loop, and the start-up current 50 us after a 20 us ramp now sits 7 to 9 % above its settled value (the limit is 10 %). A resistor between vbp and the copies' gate line keeps those gates out of the fast part of the start-up.

Start-up current rang in the testbench
--------------------------------------

The start-up bench took the bias cell's supply current at single time points. With trapezoidal integration and a fixed 0.5 us step the current alternated from point to point by up to 2.7 uA, and the figure depended on which phase a sample met. The bench now uses gear integration, and the measurement averages the current over 5 us around each time.

Chatter at the rising trip
--------------------------

At ff_hot, 70 C, good rose, fell once and rose again at the rising trip on the slow ramp. The measurement took the second falling edge as the falling trip and read 1.4 mV of hysteresis. The input pair's kickback into the 2.2 MOhm tap is the likely cause. While reset is asserted a rise of good only restarts the release delay, so rst_n is not affected. The measurement now takes the first falling edge on the slow part of the ramp and the first rising edge after it.

High-current state of the bias core
-----------------------------------

With the start-up branch cut (the planted fault), the bias core settled at 3.4 uA instead of 56 nA. The core therefore has a high-current state besides the zero-current one. It was not seen with the start-up branch in place, in any run here.

False solution at the release of reset
--------------------------------------

At ss_cold, in the function testbench, vtap jumped to 5536 V at 421.5 us, as reset was released and the hysteresis switch turned off. The node between the hysteresis segment and the rest of the string (hyst_top), like the top of the trim segments (trim2_top), is a high-impedance node with only a few femtofarads. The switch's gate edge kicked it by an estimated few hundred millivolts in one step, and the resistor model left for its false solution. A 0.2 pF MIM capacitor to vss on each of the two nodes (CKICK1, CKICK2) holds the kick to tens of millivolts by the same estimate, and the function run at ss_cold then completed with 0 errors (full sign-off run after the change). The nodes see 0.2 to 0.5 MOhm, so the capacitors settle within a tenth of a microsecond.

The power-up testbenches (threshold, quiescent, por, por_stall, function, startup) start their transients from all nodes at 0 V (uic) instead of from a DC solution at zero supply, because the resistor model admits false DC solutions too (one, with the node shunt, is described above). The threshold, por and startup decks first solved an operating point only to read their stop time from a source. In one mismatch sample at tt (seed 2), that operating point stopped with a numeric overflow in a trim unit's voltage coefficient. In the same sample the first pass's falling edge read 10 mV lower than with no operating point solved, which points to the uic transient starting from the solution left behind. The decks now read the stop time from the source's value (@vend[dc]) and solve no operating point. With that change, the 30 samples of seed 1 and those of seeds 2 and 3 all ran without a false solution.

Threshold mismatch at the limit
-------------------------------

The falling-threshold sigma over the 30 seeded samples at tt was 22.8 mV in the first cut, where the reference's mismatch alone gave 25 mV at vdd (see the reference's mismatch above). With the bias and reference mirrors built of 3 by 3 groups it was 9.99996 mV. After the comparator's first stage was clamped and its load shrunk it read 10.0006 mV, and with the two kick capacitors and the uic start 10.22 mV, against at most 10 mV. These are the three recorded attempts, and the row stays on the pending list. The estimate from 30 samples is itself uncertain by about 13 %: the same netlist gave 8.3 mV with seed 2 and 10.85 mV with seed 3 (signoff sim --seed, outside CI), while the row uses the fixed seed of the configuration. The vref sigma (3.1 mV, 7.8 mV at vdd) and the comparator offset (2.3 mV, 5.8 mV at vdd) account for most of it. The comparator's offset did not fall when its pair was doubled from W = 8 um to 16 um, so its NMOS mirror (M3, M4 at W = 1.2 um, L = 8 um) is the likely larger term there; a longer mirror, or larger PTAT copies within the start-up budget, are the next steps, and neither has been tried.

Deck run times
--------------

The ripple testbench took 95 s at tt with reltol = 1e-4, which rejected 7017 of 21315 time points on the 10 MHz sine. It starts from the settled operating point and holds no comparator decision, and with the default reltol = 1e-3 it took 29 s with 9 rejected points (35 s through signoff sim with its post script), while rst_min moved by 0.5 mV. The threshold testbench takes 34 s at ss_cold, 0 C, on one thread. Steps of up to 5 us in its first pass, which only locates the edges, brought it to 30 s. In the next full CI run, though, two of the 30 mismatch samples at tt reached false solutions at the rising decision of the second pass (vtap at 154 V, and trim2_top at -1.1 V), although the edges of the first pass had moved by only 9 uV. The 5 us steps were dropped. Steps of up to 5 us in both passes, reltol = 1e-3, or 1 TOhm node shunts with the 5 us first pass all let the divider reach false solutions in some runs (vtap at -5429 V at ff_hot, 0 C; vtap at 6.1 V at ss_cold, 27 C; trim2_top at -0.95 V at ss_cold, 0 C, as reset was released). About three quarters of the deck's time goes into device evaluation of some 190 MOSFETs and 93 resistor units at 1 us steps, and the deck stays above its 20 s target.

Divider false states under mismatch
-----------------------------------

Two seeded samples of the first release ended with hyst_top and trim2_top held between -0.4 and -1 V (threshold at tt, seed 8, sample 80004, and start-up at ss_cold, seed 7, sample 70016). Both reproduce only in the HSPICE-compatible mode of the sign-off runs, and in the default mode of ngspice they ran clean. In the start-up sample the release of reset turned the hysteresis switch off, and in the next time step the node between the first two hysteresis units went to -16.8 V and then to -44 V, with 1.9 mA circulating through the switch and the 10.4 um units. No such state solves the circuit: the node sits 44 V below a grounded junction. The gate edge's kick on hyst_top started a Newton step onto the far branch of the body resistor's voltage coefficient, which the short units reach at the lowest voltage. The divider was then built of res_xhigh_po_1p41 units (W = 1.41 um, L = 121.70 um and 11.07 um), and both samples, rerun with only the divider changed, held every divider node within 11 mV of the rails. That change only moved the samples off the branch: with the grown design, the threshold run at tt, seed 7, sample 70001 put trim2_top at -1.11 V, again in the time step in which reset was released. The trigger is the nanosecond edge of rst on the hysteresis switch's gate. A 2 MOhm res_xhigh_po unit and a 50 fF MIM capacitor (RGATE, CGATE) now slow that gate to about 0.1 us, which costs nothing, because the ratio only has to follow reset within the release delay. The same sample then ran clean, and so did the 120 threshold samples of seeds 2, 3, 7 and 8. The next CI run, though, ended one of its 30 threshold samples (sample 27 of the configuration's seed) with hyst_top at -0.79 V, again as reset was released, and the crossings run found the operating point of the dip testbench at ff_hot with trim code 3'b111 (every switch on) at trim2_top = -0.74 V. Both false states lie in the short units of the segments that the switches short. Those units are now res_xhigh_po_5p73 (L = 46.43 um, the same resistance), whose voltage coefficient needs about 3.5 times the voltage to reach the far branch, and both cases then ran clean. The slowed gate stays. The last crossings run still found one false operating point, in the dip testbench at tt with trim code 3'b111 (vtap at 5238 V, trim2_top at -0.99 V, and vdd 38 mV above the source). It is the transient's initial operating point. An op analysis of the same netlist finds the true state, and so does the transient when the deck saves every node, so the solver's path decides which state it reaches. Neither .option noopiter nor a .nodeset on vtap, trim2_top and hyst_top changed the result. The dip testbench now holds those three nodes near their true levels (0.4, 0.04 and 0.02 times vdd) with .ic while the operating point is solved and releases them at the first time step, and they settle within about 1 us, well before the dip at 20 us. At tt, ss_cold and ff_hot with codes 3'b000, 3'b100 and 3'b111 every run then stayed within the rails, and assert_time moved by 0.02 us at most. The next crossings run found the same testbench's operating point false at ss with low resistors, 0 C, this time inside the reference, with vref at 2.87 V and reset asserted. vref is now held at 0.6 V with the divider's nodes, and that case asserted reset in 3.47 us, while the nominal-code assert times at the three corners stayed within 0.01 us. After the start-up was resized (commit 61121c1), make mismatch found another false state, in the function testbench at ss_cold, sample 70011 of seed 7, at 1898 us on the slow fall near the threshold. Within one 1.2 ns time step the shorted trim2 segment swung to -445 V at its inner nodes while trim2_top went to +26 V, so 470 V lay across one 46.43 um unit, beyond the 7 V per um at which the model's resistance turns negative, and a current circulated through the segment and its switch. The sample reproduced in ngspice on its own. With vntol = 1e-7 and abstol = 1e-13 added to the function deck it ran clean, and so did all 30 samples of seed 7 at ss_cold, but that was on the design before the doubled bias core, and the option is not in the decks, because one clean set of samples does not show that it cures the fault rather than moving it. On the present design, the schematic sign-off run stopped twice in the threshold testbench with 'timestep too small' at the trim switch MSTRIM2 (ss_cold, 0 C, and sample 28 at tt), both in the second pass. The extracted runs of the same rows completed. In make mismatch on the present design (seed 7), function at ss_cold sample 70001 ended on a false state again, vtap at 2937 V at 3287 us on the final slow rise while reset was still asserted, and the other 59 function samples at ss_cold and ff_hot ran clean. The false states are numerical, and these changes make them less likely rather than impossible, so every post script still fails a run whose divider nodes leave the rails.

Tap slowed by the wider divider
-------------------------------

At the same 9 MOhm, the 1.41 um units have 4.4 times the body area of the 0.69 um units, and their capacitance to substrate slowed the tap. The dip testbench at ss_cold with trim code 3'b000 (the lowest threshold, so the least overdrive) took 12.6 us to assert reset, against at most 10 us, and 7.5 us at the nominal code. Halving the string to 4.5 MOhm (400 nA) brings the tap's time constant back to that of the first release, and the same run asserted in 6.3 us. The ratio mismatch of the string, from the kit's mismatch coefficient, is then about 1.3 mV at vdd, inside its 1.5 mV budget. The wide segment units of the next note added capacitance at the bottom of the string, and the extracted run at ss_cold with code 3'b000 took 10.6 us again. The string's own capacitance to substrate now does most of the filtering, so the tap capacitor is cut from 0.2 pF to 32 fF (4 um by 4 um), which gives 9.0 us there and 5.0 us at the nominal code, and the ripple testbench still reads rst_min of 1.6506 V or more.

Bias loop settling after the start-up
-------------------------------------

With its loads on vbp (about 14 pF, of which the reference's copies are half), the bias loop settles with a time constant near 30 us, and the start-up left the core well away from its settled state. On a 20 us ramp the core current 50 us after the ramp was 9 % above its settled value at tt and ss_cold. Sweeps of the start-up strength showed a narrow optimum: a stronger sink from vbp (MSU at L = 4 um) gave 1.06, 1.01 and 1.06 at tt, ss_cold and ff_hot, and weaker or stronger variants 1.10 to 1.16. Doubling every matched width (for the reference's mismatch, below) without more current would have doubled the time constant. The core therefore doubles its current at the same density (Rb, R1 and R2 halved), which keeps the loop's speed, and the push of MSP on vbn is weaker (W = 0.42 um, L = 8 um), because its overdrive at 1.2 V supply left vbn 130 mV high when ready rose. On the extracted core the ratio is 1.038, 0.995 and 1.029 at tt, ss_cold and ff_hot.

Reference temperature coefficient after the resize
--------------------------------------------------

The first resize doubled the core and I2 and halved R1 and R2, but left I1 and the pnp as they were. R1 then took twice the share of the emitter current, and the pnp's current swung from 6 to 29 nA over temperature. vref moved 9.5 mV from 0 to 70 C at tt, against 1.7 mV before, and the threshold 24 mV. I1, its cascode and the pnp now double as well (two pnps in parallel), and vref moves 1.4 mV (0.6015, 0.6029, 0.6028 V at 0, 27 and 70 C).

Rising trip read on the window edge
-----------------------------------

The extracted comparator lags the fast pass of the threshold testbench by up to about 45 mV on the rising edge at ss_cold, 0 C. The slow window started 25 mV below the fast trip, above the true trip point, so the comparator was already overdriven when the window began, answered 20 us later, and the rising trip read 14 mV high (hysteresis 61.8 mV against at most 60 mV). The windows now start 50 mV past the fast trip, and the measurement refuses a trip less than 5 mV into its slow window, which a synthetic case tests.

Comparator offset over its budget
---------------------------------

Growing M3 and M4 to W = 2.85 um, L = 19 um brought the offset sigma from 2.3 to 1.53 mV over 30 seeds at tt, against the budget of 1.0 mV. One-sigma threshold shifts, device by device, give 0.96 mV from the input pair, 0.77 mV from the mirror, 0.50 mV from the clamp's M8 and M16 and 0.29 mV from M20 and M21. Reaching 1.0 mV would take about 2.5 times the pair's area, which the tap's filter and the assert time would have to carry. The porting testbench also shows that the clamp devices still conduct at the trip point, so the first stage's gain is about 6 rather than 150, and the threshold difference between M4 at L = 19 um and M6 at L = 8 um appears as 2.2 mV of systematic offset at the input (5.4 mV at vdd, inside the 8 mV budget).

Three further attempts followed, each with 30 fixed seeds (make block-mismatch) and the assert time of the dip testbench at ss_cold with code 3'b000 on the extracted core, because the pair's gates load the tap and that case decides with the least overdrive. First, M3 and M4 were each built as four strings of two W = 1.2 um, L = 16 um units in series (the W/L of M6, so the offset rule holds), drawn D A A B B B B A A D: 1.36 mV (1.25 mV over 100 seeds), assert 7.89 us. Second, the same with the pair at W = 48 um: 1.22 mV (1.13 mV over 100 seeds), but assert 9.90 us against at most 10 us, so it was dropped. Third, the pair at W = 40 um: 1.28 mV (1.18 mV over 100 seeds), assert 8.89 us. The narrow mirror units also moved the mean offset from -1.17 mV to about -0.2 mV. This third version was merged and then withdrawn. Together with the doubled bias core (next note but one), both drawn and extracted, the power-up of every testbench from 0 V crawled: Newton needed about 26 iterations a time point while vdd was below about 0.4 V, and one threshold run at ss_cold, 27 C took 488 s, against 84 s with the earlier comparator and the doubled core, 67 s with this comparator and the earlier core, and 71 s with this comparator left schematic. The CI run could not carry that within its 30 minutes, and the cause was not found (over the first 5 us of one such run, trtol = 7 cut the time by about 40 %, and a larger or smaller gmin, rshunt, maxord = 2 and itl4 = 100 did not cut it). The comparator therefore keeps M3 and M4 at W = 2.85 um, L = 19 um and the pair at W = 32 um, with the 1.53 mV of the first resize. The remaining terms of the third version were the pair (about 0.8 mV), the clamp's M8 and M16 (0.49 mV, which conduct at the trip point) and M20 and M21 (0.30 mV). Larger clamp devices cut the sigma but cost about 0.5 us of assert time, because their gates load the 10 nA clamp node, and a regular-threshold pair leaves no common-mode headroom (VSG of 0.92 to 0.99 V). The budget of 1.0 mV therefore stays missed, on the pending list with these three attempts. threshold_sigma, which the budget serves, is met.

Lag check balanced at fs
------------------------

The first crossings run put the bias cell at 560 nA instead of 100 nA at fs (fast NMOS, slow PMOS, 1.8 V, 27 C). The lag check compares a PMOS copy of the core current (MPL) with an NMOS copy twice as large (MNL), and at fs the two currents met, so its output sat at 0.7 V and the following inverter drew 0.5 uA. The same run also stopped the dip testbench with a numeric overflow. MNL now has twice the width, four times MPL's current when settled, and both fs runs passed (bias current 102 nA). The stronger copy releases the start-up earlier, though. On the 20 us ramp at ss_cold the bias current 50 us after the ramp now reads 0.918 of its settled value (0.995 before), and 30 seeded samples at ss_cold (make mismatch, seed 7) read 0.897 to 0.942, one of them under the limit of 0.9. MNL is now 3 um wide, three times MPL's current when settled, and the start-up sink MSU is shorter (L = 6 um), so that it brings the core nearer its settled current before it hands over. The fs runs of the startup and dip testbenches pass (bias current 102 nA, bias_startup 1.040). On the 20 us ramp bias_startup reads 1.022, 0.963 and 1.027 on the schematic and 1.060, 1.011 and 1.055 on the extracted core at tt, ss_cold and ff_hot. With 30 seeded samples on the extracted core (signoff sim startup, seed 7) it reads 1.0006 to 1.0165 at ss_cold and 1.0566 to 1.0648 at tt.

Reference mismatch over its budget
----------------------------------

After the first resize the reference's sigma was 2.79 mV at the tap over 30 seeds (make block-mismatch), against its budget of 2.6 mV. Shifting the threshold of one device group at a time by the kit's mismatch coefficient (and each resistor group by its own) on the schematic showed where it came from: 2.66 mV from the vbp diode MPD, 1.12 mV from I2, 0.79 mV from MPM, 0.75 mV from Rb, 0.45 mV from MN0, 0.43 mV from R2, 0.33 mV from the K array and 0.27 mV from I1 (3.18 mV summed in quadrature). The diode dominates because I1, I2 and MPM all match against it, and vref moves 8.3 V per volt of its threshold. The core now runs at twice its current with every device at the same current density: MPD and MPM are four 3 by 3 groups each, MN0 two groups, the K array 32 units, Rb two parallel strings of six units, and the cascodes MPC and MNC twice as wide. vbp and vbn, and so the start-up's copies, keep their levels, and I1, I2, R1 and R2 are unchanged. The reference's sigma is 2.07 mV over the same 30 seeds (a netlist of the same circuit with its devices in another order gave 2.42 mV, which shows the uncertainty of 30 samples). On the extracted core bias_startup reads 1.040, 1.030 and 1.031 at tt, ss_cold and ff_hot, the bias cell draws 186 nA at tt (99.5 nA before), iq is 0.847 uA, and the threshold sigma is 5.40 mV at the configuration's seed. vref keeps its temperature behaviour (0.6014, 0.6029 and 0.6028 V at 0, 27 and 70 C) and its supply rejection. The larger bias also speeds the comparator: assert_time at ss_cold with code 3'b000 fell from 9.03 to 7.71 us.

Short supply loss without reset
-------------------------------

With the monitor powered and released, the supply was dropped in 1 us to 0 V or 0.3 V, held for 2 or 20 us and ramped back in 20 us. At tt, after 20 us at 0.3 V, rst_n followed vdd all the way up to 1.8 V, and at ss_cold every such drop released reset early. The 1 us fall is faster than the comparator's decision, so good never fell, and good, ready and the Schmitt trigger's output simply followed vdd down. No node was discharged. The ramp fell only from 1.41 to 0.52 V, clamped by junctions to vdd, and the ready flag's det node kept its charge, so kick stayed low, the start-up branch did not fire again and ready read high at once on the return, before the bias was established. On the return vtap (0.38 V) stood above the unsettled vref (0.31 V) at vdd = 1.0 V, so rst_n rose with vdd. A comparator powered from the falling supply cannot catch such a collapse.

The delay cell now contains a collapse detector that needs no bias. The memory node mem (a 0.3 pF MIM capacitor, CMEM) is charged from vdd through the diode-connected MPMEM, whose n-well is on mem, so that mem keeps the supply's recent level when vdd collapses. An n-well on vdd would clamp mem one junction drop above vdd. The fire stage, MPFIRE (source and n-well on mem, gate on vdd) against the long MNFIRE (gate on vdd), drives clear towards mem once vdd has fallen to about half of mem, and holds clear at vss while vdd is up. clear drives MNCLR, which empties the ramp, and MNCLD in the bias cell, which empties det. On the return det is low, so kick is high, ready stays low and holds the delay and rst_n, and the start-up branch fires again as at a first power-up. The release delay then runs in full from an empty ramp. Once settled, mem sits within a few millivolts of vdd and MPFIRE's gate is at its source, so the detector draws only MPFIRE's leakage, about 13 pA at tt and at ff_hot (settled_current of the delay's block testbench 0.300 nA at tt, against 0.287 nA without the detector). iq reads 0.847 uA at tt, as before. At a first power-up mem starts at 0 V and clear never rises.

The static trip (clear above half of mem, with mem at its settled level) lies at vdd = 0.80 V at tt, 0.64 V at ss_cold and 1.00 V at ff_hot. In a run with 1 us steps from the corner's supply to 1.62 V and to 1.35 V, clear stayed below 0.6 mV at tt and ff_hot, reset stayed released through the step to 1.62 V, and after the step to 1.35 V, where the comparator asserts, reset was released 264 us (tt) and 137 us (ff_hot) after the supply returned. The figures below come from the por testbench in the sign-off run of the CI job of commit e5a1a9b, with the vref filter and the divider's drawn-unit loads in place, the bias cell and the comparator extracted and the other cells as schematics. The release time is counted from the supply's return through 1.60 V. The further losses in the paragraph after the table were run on the design before the filter and the loads were merged.

.. list-table::
   :header-rows: 1

   * - Loss
     - recycle_peak, tt
     - ss_cold
     - ff_hot
     - Release after the return, tt
     - ss_cold
     - ff_hot
   * - 0 V, 2 us
     - 0.36 uV
     - 0.39 uV
     - 0.35 uV
     - 297 us
     - 520 us
     - 160 us
   * - 0 V, 20 us
     - 0.36 uV
     - 0.39 uV
     - 0.35 uV
     - 297 us
     - 400 us
     - 169 us
   * - 0.3 V, 2 us
     - 0.30 uV
     - 0.31 uV
     - 0.30 uV
     - 306 us
     - 524 us
     - 158 us
   * - 0.3 V, 20 us
     - 0.30 uV
     - 0.31 uV
     - 0.37 uV
     - 299 us
     - 517 us
     - 130 us

Three further losses were run once at the three corners on copies of the testbench, and each held reset low from vdd = 1.0 V on the return until 100 us past the return (0.4 uV at most) and released after a full delay. A loss of 200 us at 0 V released after 294, 411 and 160 us at tt, ss_cold and ff_hot, with mem still at 1.17 V at the end of the loss at tt. A loss to 0.6 V does not fire the detector, because mem sags to about 1.5 V during the fall, as MPFIRE starts to conduct against MNFIRE and into clear's wiring, and the trip follows mem down. The comparator still asserts at 0.6 V, though, and reset was released after 265, 458 and 138 us (20 us held) and 264, 442 and 137 us (2 us held), close to the delays after the 1.35 V dip. A loss 50 us after good's last rise at power-up, in the middle of the release delay, released after 289 to 294 us at tt, 485 to 495 us at ss_cold and 150 to 160 us at ff_hot for the four drops of the row. por_hold, bias_startup, startup_off and function read as before (0.39 uV at most, 1.030 to 1.040 on the 20 us ramp, 0.045 nA at most, 0 errors at tt and ss_cold), and eritrip_biasref with MNCLD and its clear port passes its own DRC, LVS and reference row (79,684 um2).

Reference recovery after a supply step
--------------------------------------

A fast supply step pulled vref 20 to 41 mV low, and vref took about 100 us to come back. At ss_cold, with a 1 us edge, a step from 1.8 V to 1.47 V asserted reset only after 45.8 us, and two steps from 1.98 V asserted after 25.96 us (to 1.42 V, 70 mV below the threshold) and 24.52 us (to 1.35 V at trim code 3'b000), against at most 10 us. The edge takes about 10 mV of gate drive from vbp and a few mV from vbn and vbg through device capacitances. The bias loop, with about 14 pF on vbp, restores them with a time constant near 30 us, and the reference has no amplifier to hold vref meanwhile. The tap settles within 7 us, and with an ideal 0.5975 V on inn the 1.47 V step asserted in 7.35 us, so neither the tap nor the comparator was the cause. In the reference's supply testbench (schematic), a step from 1.98 V to 1.42 V pulls vref down by 15.8, 18.4 and 13.6 mV at tt, ss_cold and ff_hot, and vref needs 67, 80 and 56 us to come within 1 mV of its final level. In the whole monitor, on the extracted core, the steps from 1.98 V pull vref down by 28 to 35 mV before reset asserts.

The cure is the cell eritrip_vref_filter between vref and the comparator's inn (vref_f). A string of 16 res_xhigh_po units (W = 0.35 um, L = 175 um, 20.5 MOhm) and four 25 um by 25 um MIM capacitors to vss (5 pF) form a low-pass filter with a time constant of about 100 us at tt, 131 us at ss_cold and 77 us at ff_hot with the corners' resistors and capacitors. A transmission gate of pfet_01v8_lvt and nfet_01v8_lvt devices, with its inverter inside the cell, bypasses the string while uv_hold is high. The top level drives uv_hold from rst, so power-up, the rising threshold and the hysteresis see the live vref, and the filter acts only while reset is released. The gate passes 0.6 V from vdd = 1.0 V (136 kOhm at ss_cold, 0 C, mostly through the pfet). The cell draws no static current beyond the leakage of its inverter (about 7 pA at 1.98 V, ff, 70 C).

A cure in the reference was not taken. 10 pF on the bias lines did not help, and a faster bias loop or an amplifier on vref would cost current and a change to the drawn bias cell, while the filter costs no current and about 3500 um2 of resistor and capacitor area.

The dip testbench held vref at 0.6 V while it solved its operating point. With the filter in place, that left vref_f a few mV from vref when the dip began, because the filter follows in 100 us. With vref released but vref_f free, the operating point at tt put the inner nodes of the filter string at up to -10.9 kV and vref_f at 3.3 V, a false solution of the resistor model. The testbench now only starts vref and vref_f at 0.6 V (.nodeset), and at every corner vref_f then sits within 0.022 mV of vref at the dip. The case at ss with low resistors, for which vref was held, runs clean with that change (assert_time 2.90 us, `signoff sim crossings/eritrip_crossings.toml dip --corner ss_res_low`).

The assert times below come from `signoff sim signoff/eritrip.toml dip --corner tt,ss_cold,ff_hot -j 2`, with the comparator and eritrip_biasref extracted and the other cells schematic. Until reset asserted, vref_f fell by at most 10.2 mV, against 35.4 mV for vref. Most of that is the input pair's capacitance coupling the supply edge into inn.

.. list-table::
   :header-rows: 1

   * - Row (step, 1 us edge)
     - Before, tt / ss_cold / ff_hot
     - With the filter, tt / ss_cold / ff_hot
     - With the filter and the divider's drawn-unit loads, CI run of commit e5a1a9b
   * - assert_time (1.8 V to 1.35 V)
     - 3.79 / 4.81 / 3.03 us
     - 3.21 / 3.99 / 2.60 us
     - 3.46 / 4.28 / 2.82 us
   * - assert_time_top (1.98 V to 1.35 V)
     - 4.78 / 6.23 / 3.74 us
     - 3.89 / 4.86 / 3.11 us
     - 4.12 / 5.13 / 3.32 us
   * - assert_time_near (1.98 V to 1.42 V)
     - 7.98 / 25.96 / 5.13 us
     - 4.65 / 5.93 / 3.68 us
     - 4.92 / 6.24 / 3.91 us
   * - assert_time_code000 (1.98 V to 1.35 V, 3'b000)
     - 7.70 / 24.52 / 5.21 us
     - 4.82 / 6.13 / 3.80 us
     - 5.09 / 6.43 / 4.04 us

The filter's own testbench (`make block DECK=benches/blocks/vref_filter.sp CORNER=ff_hot`, schematic) releases uv_hold with a 2 ns edge after power-up. The switch's charge steps vref_f by -0.13, -0.09 and -0.16 mV at tt, ss_cold and ff_hot (-0.4 mV at vdd at most), and the step decays with the filter's time constant. Settled, vref_f sits 0.012, 0.010 and 0.011 mV above vref, which is leakage through 20 MOhm and moves the threshold by 0.03 mV. In the threshold testbench (sign-off run of the CI job of commit e5a1a9b, extracted core, 0, 27 and 70 C) vth_fall reads 1.4995 to 1.5032 V at tt, 1.4894 to 1.4933 V at ss_cold and 1.5101 to 1.5144 V at ff_hot, about 0.5 mV below the results table's figures before the filter, and the hysteresis 44.47 to 45.01 mV, 0.7 to 0.8 mV more. Leakage and charge injection account for less than a tenth of that shift. The likely cause is the comparator's kick on inn during its slow decision, which the filter now holds for 100 us, and it has not been traced further. The model's falling threshold now lies within 0.09, 0.11 and 0.04 mV of the transistors' at tt, ss_cold and ff_hot (model_agreement, against 0.64, 0.71 and 0.52 mV before), and the trim procedure gives 1.5032 V (3'b100), 1.5060 V (3'b101) and 1.4979 V (3'b011), in the same CI run.

The ripple testbench now takes its input ripple between vtap and vref_f, the comparator's real inputs. It reads 2.11, 2.25 and 1.91 mVpp at tt, ss_cold and ff_hot (`signoff sim signoff/eritrip.toml ripple --corner tt,ss_cold,ff_hot -j 2`), against 1.36, 1.65 and 2.08 mVpp between vtap and vref before the filter, and rst_min stays at 1.6506 V or more.

Steps inside the supply range must not assert reset, and none did in a copy of the dip testbench: 1.98 V to 1.62 V at tt, ss_cold and ff_hot, 1.62 V to 1.98 V at the same corners and 1.8 V to 1.55 V at tt (rst_n stayed at vdd). Neither did a 100 us drift from 1.8 V to 1.52 V at tt or to 1.51 V at ss_cold. A drift from 1.8 V to 1.48 V over 100 us at tt asserted reset 6.8 us after the supply crossed the static threshold (1.503 V), and the 1.8 V to 1.47 V step at ss_cold now asserts in 7.9 us.

Divider loads from a drawn unit
-------------------------------

The divider stays a schematic, and its wire loads were an estimate of 2 fF a node. The kit's res_xhigh_po model already carries part of the body's capacitance to substrate. It puts the area term alone (0.106 fF/um2 over the effective width and L + 2.08 um) at the two ends, half at each, and scales it with the capacitor corner. An AC run of one unit (`make divider-loads`, the block testbench divider_unit_cap) reads 17.8 fF for a 1.41 um unit of L = 121.70 um and 29.2 fF for a 5.73 um unit of L = 46.43 um at tt (21.1 and 34.7 fF at ss_cold, 14.4 and 23.6 fF at ff_hot), and no capacitance along the body. The model has no fringe term.

The same target draws one unit of each size with Magic's generator (guard ring off), the m1 pads and a 2.5 um m1 lead at each end (half of the jumper to the next unit), and extracts it with capacitance. Magic leaves the resistor body out of its extraction, so the script extracts a copy with the body painted as plain poly and subtracts the ends. The missing capacitance is the drawn total less the model's share, split evenly between the two ends:

========================  ===============  ===============
Per unit, tt              1.41 um unit     5.73 um unit
========================  ===============  ===============
Body, area and fringe     31.6 fF          33.3 fF
Each end, pads and lead   1.3 fF           3.1 fF
Drawn total               34.3 fF          39.5 fF
Carried by the model      17.8 fF          29.2 fF
Missing, each end         8.2 fF           5.2 fF
========================  ===============  ===============

The schematic's CW loads are now 16.5 fF on a node between two 1.41 um units (upper1 to upper14, lower1 to lower8, and vtap, which had none), 13.4 fF on trim2_top and 10.3 fF on the nodes between 5.73 um units. They are nominal values and do not follow the capacitor corners. The figures below are from `signoff sim signoff/eritrip.toml BENCH`, with the comparator and the bias cell extracted and the divider and the delay from their schematics, before and after the change, on the design before the vref filter and the collapse detector were merged:

==========================================  ======================  ======================
Run                                         2 fF loads              Drawn-unit loads
==========================================  ======================  ======================
dip, 3'b000, tt, ss_cold, ff_hot            5.38, 7.71, 4.09 us     5.84, 8.52, 4.42 us
dip, 3'b100, tt, ss_cold, ff_hot            3.79, 4.81, 3.03 us     4.09, 5.18, 3.28 us
ripple rst_min, ss_cold, ff_hot             1.6510, 1.6506 V        1.6510, 1.6506 V
ripple input_ripple, ss_cold, ff_hot        1.65, 2.08 mV           1.90, 2.42 mV
threshold vth_fall, tt, 0, 27 and 70 C      1.5001, 1.5037, 1.5032  1.5001, 1.5037, 1.5031
threshold hysteresis, tt, 0, 27 and 70 C    43.82, 43.90, 43.93 mV  43.84, 43.92, 43.95 mV
==========================================  ======================  ======================

The slowest assertion rises from 7.71 to 8.52 us at ss_cold with code 3'b000, inside the limit of 10 us. The ripple at the comparator's input grows although vtap itself ripples less, because its lag behind vref's own ripple grows. Once the divider is drawn, its extracted loads replace these estimates.

Slow assertion after a dip from 1.98 V
--------------------------------------

The dip testbench steps the supply from 1.8 V. Started from 1.98 V instead (copies of the testbench's runs with the source and the .ic levels scaled, run with plain ngspice), the assert time at ss_cold with code 3'b000 is 24.5 us against at most 10 us, with the 2 fF loads and with the drawn-unit loads alike. The other cases are met:

=======================  ===============  ================
From 1.98 V              2 fF loads       Drawn-unit loads
=======================  ===============  ================
3'b000, tt               7.70 us          8.67 us
3'b000, ss_cold          24.52 us         24.50 us
3'b000, ff_hot           5.21 us          5.68 us
3'b100, tt               4.78 us          5.10 us
3'b100, ss_cold          6.23 us          6.63 us
3'b100, ff_hot           3.74 us          4.01 us
=======================  ===============  ================

The cause is the reference, not the divider. The 0.63 V step pulls vref down from 598.5 to 557.5 mV (from 1.8 V it falls to 568.8 mV), and vref recovers over tens of microseconds. The tap settles at 563.5 mV, so the comparator only decides once vref climbs back past it, 18 us after the edge. The vref filter covers this case (the note on the reference's recovery above), and the dip testbench now also starts from 1.98 V: assert_time_code000 reads 5.09, 6.43 and 4.04 us at tt, ss_cold and ff_hot in the CI run of commit e5a1a9b, with the drawn-unit loads and the filter.

False states in the threshold testbench's first pass
----------------------------------------------------

The threshold testbench places its slow windows from measures of its first pass, and a failed measure voids the run before the post script can check the rails. A false state of the divider in the first pass therefore showed only as a lost edge (sample 80013 of seed 8 at tt). The deck now checks vtap, trim2_top and hyst_top over the first pass against the rails with the post scripts' margin of 0.3 V, prints an error for each node outside them with its extreme and time, and quits with exit code 1 before the second pass, so that no figure is printed.

On the divider with the 2 fF loads, sample 80013 (its run copied from `signoff sim signoff/eritrip.toml threshold --corner tt --samples 30 --seed 8` and run with plain ngspice) now stops after the first pass with these errors, and exits with code 1:

=========  ========  =========
Node       Extreme   Time
=========  ========  =========
hyst_top   178.1 V   315.7 us
trim2_top  12.04 V   310.0 us
vtap       5.92 V    1065.7 us
=========  ========  =========

The jump starts at the release of reset (310 us) in the shorted segments, as in the earlier false states. With the drawn-unit loads the same sample runs clean (vth_fall 1.4997 V, hysteresis 43.71 mV), and all 30 samples of seed 8 give figures, with a threshold sigma of 7.11 mV (7.21 mV over 29 samples before). The loads move this sample off the false branch, and they cure nothing, so the check stays.

vntol = 1e-7 cleared the two known false samples, and it costs time. The same run of the threshold testbench at tt, 27 C (run folders of `signoff sim signoff/eritrip.toml threshold --corner tt --samples 0`, rerun with plain ngspice, two at once) took 77.5 s with `.option vntol=1e-7` and 69.6 s without, 11 % more, with 14732 against 14400 Newton iterations in the second pass and the same number of time points. Through the sign-off tool, on a machine shared with other runs, the three temperatures took 164, 88 and 78 s with the option and 143, 69 and 161 s without, which is too noisy to compare. The option is not in the decks, because clean 30-sample runs at several seeds must show that it cures the false states rather than moving them.

vntol did not clear the false states
------------------------------------

Every testbench was given vntol = 1e-7 on a branch of the decks, and the runs of `make false-states` were started on it (30 samples a seed: threshold at tt, function and startup with the 20 us ramp at ss_cold). Seed 2 ran clean in all three testbenches (threshold_sigma 7.01 mV, function 0 errors with vref_margin at least 24.4 mV, bias_startup 1.028 to 1.032). In seed 3, sample 30022 of the threshold testbench ended its second pass with trim2_top at -0.777 V, and the post script failed the run on the rail check. The same sample without vntol ran clean (vth_fall 1.5062 V, plain ngspice on the run's own deck). vntol therefore moves the false states to other samples rather than curing them, so it is not set in the decks, and the rest of its runs were stopped. The rail checks of every post script and the threshold testbench's check after its first pass stay the guard. Without vntol, on this release's final design (commit 11abcaf), `make false-states` ran all twelve sets of 30 samples without a false state, sample 30022 and the earlier 80013 and 70001 included (README).

Fast return after a power loss
------------------------------

The por testbench's supply losses return in 20 us. A return in 1 us after 20 us at 0 V was run once at tt (`signoff sim signoff/eritrip.toml por --corner tt --at drop_level=0 --at drop_hold=2e-5 --at return_time=1e-6`). Without the collapse detector, rst_n stood at 0.51 V for a few tens of nanoseconds as vdd passed 1.0 V, because the 1 pF load kept about 0.43 V through the loss, clamped one junction drop above the collapsed supply, and the output stage had not yet turned. With the detector, ready is low from the start of the return, and recycle_peak read 1.1 mV, with reset released 206 us after vdd passed 1.60 V.

Release delay at the first power-up
-----------------------------------

With the vref filter in place, reset is released at the first power-up on the 20 us ramp 225 us after the ramp starts at tt, against 310 us before, and at ff_hot 107 us after the start, 91 us after the supply passes 1.55 V, which is under the plan's release delay of 100 us. Before the filter, vref overshot to 0.82 V at tt during the bias start-up, above vtap, so good was low from 24 to 50 us and the delay started again after it (por testbench at tt on the design without the filter). The filter's capacitor, which hangs on vref through the bypass while reset is asserted, slows vref, which now peaks at 0.634 V, below vtap, so the delay runs from the first rise of good and ready at about 17 us. The start-up also drives the delay's charging current above its settled value, which shortens the first delay against the 137 us after a dip at ff_hot. At the release vref is within 0.5 mV of its final level at tt and ss_cold and 7 mV above it at ff_hot, so the threshold errs high and reset is not released early for the threshold's sake. The figure stays on the pending list. A charge that starts only once the bias has settled, or a longer delay, would restore the margin.

