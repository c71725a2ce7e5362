Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan followed. The first release was then reviewed from its netlists and runs, and the plan for the next two releases once more. Releases 0.2 and 0.3 were reviewed from their netlists, layouts and runs, with supply shapes that no testbench ran, and the plan after release 0.3 once more. Each finding below is a failing case, with the fix that the design carries and the bench or run that shows it, and its present status. Status figures come from the extracted core (the comparator and the bias core with the reference drawn and extracted, the divider, the delay and the vref filter as schematics), from the sign-off run of the CI job that the README's results table quotes, unless a row names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - fatal
     - A diode-connected pfet_01v8 needs VSG = 0.94 V at 20 nA, so the bias and vref fall out of regulation below about 1.35 V, vref drops under vtap and reset releases during a brown-out held at 1.25 V.
     - Every PMOS on a bias line, in the reference and in the comparator is pfet_01v8_lvt. ready holds the delay and rst_n until the bias is established.
     - por_hold on the 1 ms ramp and function (slow fall to 1.0 V held for 300 us, with vref_margin) at every corner. Met at tt, ss_cold and ff_hot: rst_n peak 0.39 uV or less, 0 function errors, vref_margin at least 30.5 mV. The crossings (make crossings, doc/crossings.rst) cover the threshold, dip and start-up testbenches. The quasi-static sweep from 1.0 to 1.62 V and back has not been run as such; the function testbench's slow fall and rise stand in for it.
   * - R2
     - fatal
     - The input pair's gate-to-well capacitance couples the supply step and the 10 MHz ripple into vtap and vref when the well sits at vdd.
     - The pair's n-well is on its common source. The tap filter counts the input gates and the divider's substrate capacitance.
     - assert_time and ripple_immunity at every corner. Met at tt, ss_cold and ff_hot: assert_time 4.28 us at worst (6.43 us over the rows that start from 1.98 V), rst_min 1.6506 V at worst. The AC run from vdd to vtap and vref has not been run.
   * - R3
     - fatal
     - With I7 = 2 I5 the offset rule makes M6 four times M4, and the slow tail charges its gate from 1 mV to 0.4 V too slowly for the 10 us assert time.
     - Tail of 100 nA, I7 = I5/2 so that (W/L)6 = (W/L)4, and a clamp that holds the first-stage output about 100 mV below M6's turn-on.
     - assert_time at every corner, and the dip testbench at trim codes 3'b000 and 3'b111 at tt, ss_cold and ff_hot (make crossings). Met at the three corners (4.28 us at worst), and from 1.98 V at code 3'b000 (assert_time_code000, 6.43 us at worst). The crossings report of release 0.2 gives 7.72 us at worst over the codes (ss_cold, 3'b000), and its false operating point at tt with 3'b111 was cleared by the testbench's initial conditions (design notes). The porting testbench shows that the clamp holds out1 only 59 mV below M6's turn-on at ss, 0 C, 1.45 V, so M6 still carries about 29 % of I7 while good is high (design notes).
   * - R4
     - serious
     - About 5 pF on vbp makes the bias loop settle with a 25 to 50 us time constant, too slow for a 20 us ramp. A bench with one mirror leg as load hides this.
     - A start-up branch injects at least 0.5 uA until a replica leg shows the core near its design current, then is fully off. The start-up bench loads the bias with the reference, comparator, delay and divider cells.
     - bias_startup on 20 us and 1 ms ramps at every corner, and the planted layout fault on the start-up branch. Met on the extracted core: 1.030 to 1.039 on the 20 us ramp (T2 below). The fault msu_drain_on_vbn is caught by startup_off.
   * - R5
     - serious
     - The mismatch budget left out the resistors, which add 8.6 mV at 0.35 um width.
     - Rb, R1, R2 and the divider are res_xhigh_po_0p69 or wider.
     - threshold_sigma with 30 seeded samples at tt, and block mismatch runs of the reference and the comparator (make block-mismatch). Met: 8.52 mV at the configuration's seed (T1 below).
   * - R6
     - serious
     - Nothing in the bias or the PTAT copies is cascoded, so vref rises with the supply, and a model that takes vref at the corner's vdd predicts the threshold too high.
     - The model takes its block parameters at vdd = 1.50 V and carries the supply sensitivity of vref as a term.
     - model_agreement at every corner, in the model bench of the sign-off run: 0.09, 0.11 and 0.04 mV at tt, ss_cold and ff_hot (CI run of commit e5a1a9b), and 0.64, 0.71 and 0.52 mV before the vref filter (model bench run on commit 8016cdf; the model document gives the terms). The model takes s from the reference run at 1.45 to 1.55 V (1.6 to 2.3 mV/V) and solves the threshold at the trip point. Met.
   * - R7
     - minor
     - The threshold bench's ramp error grows as the square root of the rate, and a uniform ramp slow enough for 1 mV costs 35 ms of transient a run.
     - Two-pass threshold deck: fast ramps at 2 V/ms locate each edge, then a 30 mV window is crossed at 0.05 V/ms, measured on good.
     - The threshold testbench at the rate and at half the rate (make rate-check). On the extracted core of the final design (commit cadad1a) it moved vth_fall by 0.53 to 0.57 mV and vth_rise by 0.66 to 0.68 mV at ss_cold, 0 to 70 C. Met. The slow windows are now 55 mV wide, because the extracted comparator lags the fast pass by up to 45 mV (design notes).
   * - R8
     - minor
     - The CPU budget did not add up.
     - Per-deck limits and a run count.
     - The time of a whole CI run on 8 cores and pinned to 2 cores, recorded in the README. Deck times are recorded as information, not as limits (T4).
   * - R9
     - minor
     - Small errors of the plan's figures.
     - Restated in the plan.
     - None needed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - S1
     - fatal
     - A 20 us power-up that stops at 1.40 V, below the threshold, can release reset before vref has settled, because the release delay was only sure to be 25 us.
     - The release delay is at least 100 us at every corner (152 us at ff_hot in the delay cell's own bench), longer than the bias and vref settling after ready rises.
     - por_stall_hold (ramp to 1.40 V, held 1.2 ms) at every corner. Met at tt, ss_cold and ff_hot (0.33 uV at worst). The release delay after the dip is 137 us at ff_hot in the function testbench. At the first power-up on the 20 us ramp at ff_hot, reset is released 91 us after the supply passes 1.55 V, under the plan's 100 us, with vref 7 mV above its final level, so the threshold errs high (pending list, README).
   * - S2
     - serious
     - The PTAT mirror masters sit in eritrip_bias and the copies I1 and I2 in eritrip_reference. Drawn as two cells, they cannot be common-centroid, and Rb cannot be interleaved with R1 and R2, so a gradient across the die moves the trip point by about 21 mV.
     - The drawn core must place bias and reference as one layout cell, with I1 and I2 inside the mirror's common-centroid array and Rb of the same unit resistors interleaved with R1 and R2.
     - Built. eritrip_biasref is one leaf cell and one layout cell. The vbp mirror is one common-centroid array with I1 and I2 inside it, the K pair is common-centroid, and Rb, R1 and R2 are interleaved units of one resistor row with dummies (doc/eritrip_biasref.png). DRC and LVS pass in its own configuration, and every locked row runs on its extracted netlist.
   * - S3
     - serious
     - A start-up that turns off at 90 % of the design current stays on at 0 C with high resistors, because the PTAT core settles near 91 %.
     - The level detector turns the start-up off at about 40 % of the design current, set by a resistor ratio and ln 2 / ln K, so it follows the resistor corner and temperature.
     - startup_off at every corner on both ramps, on the extracted core through the cell's own start-up ports. Met: at most 0.045 nA. Mismatch on this testbench: make mismatch (README).
   * - S4
     - serious
     - A power-up that stops between the two thresholds releases reset, because the comparator starts at good and the divider never leaves its falling ratio.
     - The divider's rising ratio is selected by rst, which is high whenever reset is asserted, not by bad alone.
     - por_stall_between (ramp to 1.52 V, held) at tt. Met (0.30 uV). The planted fault hyst_on_rst_n, which drives the hysteresis switch from rst_n, is caught by this row.
   * - S5
     - serious
     - A false release during the 1.0 V hold, between two check times, passes every row.
     - function also counts any rst_n above 0.1 V from 10 us after each fall below 1.45 V until the supply returns above 1.47 V, over the whole waveform. dip prints the highest rst_n after assertion.
     - function at every corner, with a synthetic false release as a test case. dip_hold at every corner. Met at tt, ss_cold and ff_hot.

Review of the first release
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - T1
     - binding
     - threshold_sigma read 10.22 mV at the configuration's seed and 8.0 to 10.9 mV over four seeds, so the design sat on its limit. The comparator's offset came mostly from its NMOS mirror at W = 1.2 um, L = 8 um, and vref gave 3.1 mV at the tap.
     - M3 M4 grown to W = 2.85 um, L = 19 um at the same W/L. The PTAT core, its mirror and the copies doubled in width with the core current doubled at the same density, and then the bias core doubled again at the same densities, with Rb as two parallel strings, for the reference's budget (design notes). The divider on 1.41 um main units with 5.73 um segment units.
     - The block mismatch rows in the CI run of commit e5a1a9b (30 seeds at tt, drawn cells extracted): vref_sigma 2.48 mV at the tap against its budget of 2.6 mV (met, 2.02 mV on the design of release 0.3, whose netlist drew other samples), comparator_offset_sigma 1.47 mV against 1.0 mV (missed, pending with three recorded attempts), and the divider ratio from make block-mismatch, relative 8.7e-4, 1.30 mV at vdd against 1.5 mV (met). threshold_sigma: 8.52 mV at the configuration's seed (extracted, met), 6.46 mV over 30 samples on the schematic, and outside CI (make false-states) 7.01 mV, 7.26 mV, 7.02 mV and 6.94 mV over 30 samples at seeds 2, 3, 7 and 8 at seeds 2, 3, 7 and 8. Seed 8's sample 80013, which gave no figure on the design of release 0.3, was a false state of the resistor model (V4).
   * - T2
     - serious
     - bias_startup read 1.095 at tt on the 20 us ramp, and 30 mismatch samples at ss_cold reached 1.1004, over the locked 1.1.
     - The core current doubled at the same density, so the loop keeps its speed with the grown devices, and the start-up's push on vbn is weaker. The lag check's NMOS copy is three times the PMOS copy and the start-up sink is L = 6 um, so the start-up hands over near the settled current (design notes).
     - bias_startup on the extracted core: 1.039, 1.030 and 1.031 on the 20 us ramp at tt, ss_cold and ff_hot (CI run of commit e5a1a9b), and 1.027, 1.021 and 1.020 on the schematic. Under mismatch on the extracted core (make mismatch, 30 samples, seed 7): 1.026 to 1.033 at ss_cold and 1.030 to 1.032 at ff_hot. Met.
   * - T3
     - serious
     - The release delay ended in a latching ramp detector, where the specification names a Schmitt output.
     - A Schmitt trigger with two thresholds and positive feedback, starved from vbp, replaces the detector.
     - benches/blocks/delay_schmitt.sp (make block): thresholds 0.660 and 0.320 V at tt, 0.782 and 0.376 V at ss_cold, 0.495 and 0.246 V at ff_hot, with the cell's supply current at most 37, 30 and 73 nA averaged over 10 us of the slow ramps. function at every corner: 0 errors, release delay after the dip 137 to 440 us.
   * - T4
     - minor
     - The threshold deck's 20 s target was a limit in seconds, which machines do not share.
     - The pending row is dropped. Deck times are information in the README, and CI's 30 minutes is the one time budget.
     - The whole CI on a clean clone, timed on 8 cores and on 2, in the README.
   * - T5
     - serious
     - Threshold at tt, seed 8, sample 80004, and start-up at ss_cold, seed 7, sample 70016, ended with hyst_top and trim2_top held at -0.4 to -1 V.
     - Both samples reproduced in the sign-off runs' compatibility mode. The release of reset kicked hyst_top, and Newton stepped onto a far branch of the short hysteresis units' voltage coefficient (design notes). The divider now uses 1.41 um units.
     - Both samples rerun with only the divider changed: every divider node within 11 mV of the rails. The wider divider only moved the branch, and later runs met it again at the release of reset and in one operating point. The hysteresis switch's gate is now slowed to about 0.1 us and the segment units are 5.73 um wide, and the dip testbench holds the divider's nodes near their levels while it solves its operating point, which cleared every case found until then (design notes). The false states are numerical, so the rail checks of every post script stay, the threshold testbench checks the divider after its first pass (V4), and a CI run that meets one fails. On the design of release 0.2, make mismatch at ss_cold found one false state in 30 function samples twice (samples 70011 and 70001), and the schematic sign-off run stopped twice with 'timestep too small' at the trim switch. On this release's design (make false-states, without vntol): 12 of the 12 sets of 30 samples ran, with no false state (README).
   * - T6
     - minor
     - startup_off printed femtoamperes in nA at ss_cold, which signoff reads as a missing unit prefix.
     - The startup testbench lists isu_settled in as_printed.
     - startup at ss_cold alone through signoff sim: the row is judged (3.0e-6 nA).

Review of the plan for releases 0.2 and 0.3
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - U1
     - fatal
     - Once the bias core is drawn, the start-up bench's device-current probes and its ammeter on the bias cell no longer work, and the start-up fault patched a schematic that no longer reaches the simulation.
     - eritrip_biasref has its own supply port for the beta multiplier (vddb) and two for the start-up branch (start_source, start_sink), joined at the top level. Benches probe nets and port currents. The circuit fault sits in the top level and the start-up fault in the layout script.
     - bias_startup and startup_off on the extracted core at every corner: met. Faults: hyst_on_rst_n caught by por_stall_between, msu_drain_on_vbn caught by startup_off, in the sign-off run.
   * - U2
     - serious
     - Halving vref's variance by area alone would double the gate area on vbp and push bias_startup to about 1.15 to 1.3. The divider at 0.69 um gives about 1.9 mV, not 1.5 mV.
     - The budget was re-split, and the loop's speed bought back with core current (T1, T2).
     - threshold_sigma, the block mismatch runs and bias_startup, as in T1 and T2.
   * - U3
     - serious
     - A slip inside a block moves both sides of model_agreement, so a model fault planted there would not be caught.
     - The model fault goes where the block runs do not see it, or is caught by a row on an absolute figure of the model.
     - The planted fault trim_bus_reversed reverses the trim bus at the top level. The model's divider runs drive the divider's own pins and do not see it, while the whole monitor's threshold falls by about three steps, so model_agreement fails under it. Its result is in the sign-off run of the CI job.
   * - U4
     - serious
     - The kit's MIM generator stops at 2 um by 2 um, so a generated Miller capacitor would triple Cc.
     - Cc is drawn as a plain capm box of 1 um by 1 um with its via.
     - LVS of the comparator matches (its own configuration, SIGNOFF PASS in the CI run). The rate check on the extracted core of the final design (make rate-check, commit cadad1a) moved vth_fall by at most 0.57 mV and vth_rise by at most 0.68 mV at ss_cold.

Review of releases 0.2 and 0.3
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - V1
     - serious
     - A 1 us supply step pulls vref 20 to 41 mV low through the device capacitances of the bias lines, and vref needs about 100 us to recover, because the bias loop restores vbp with a time constant near 30 us and the reference has no amplifier. At ss_cold, 1.98 to 1.42 V asserted reset after 25.9 us and 1.98 to 1.35 V at code 3'b000 after 24.5 us.
     - eritrip_vref_filter, a leaf cell between vref and the comparator's inn (vref_f): 16 res_xhigh_po units (20.5 MOhm) and 5 pF of MIM capacitance, a time constant of about 100 us, bypassed by an lvt transmission gate while rst is high, so that power-up, the rising threshold and the hysteresis see the live vref. A cure in the reference itself was not taken, because it would cost current or an amplifier in the drawn bias cell (design notes).
     - assert_time_top (1.98 to 1.35 V), assert_time_near (1.98 to 1.42 V) and assert_time_code000 (1.98 to 1.35 V at code 3'b000) at every corner, at most 10 us: met, 4.12, 5.13 and 3.32 us, 4.92, 6.24 and 3.91 us, and 5.09, 6.43 and 4.04 us at tt, ss_cold and ff_hot, against 25.96 us (near) and 24.52 us (code 3'b000) at ss_cold before the filter. The reference's block testbench (benches/blocks/reference_supply.sp, schematic) prints vref's dip after a 1 us step from 1.98 to 1.42 V, 15.8, 18.4 and 13.6 mV, and its recovery to within 1 mV, 67, 80 and 56 us, at tt, ss_cold and ff_hot. The filter's block testbench (benches/blocks/vref_filter.sp, schematic) gives a charge injection of -0.09 to -0.16 mV at the release of reset and a settled leakage offset of 0.010 to 0.012 mV at ff_hot, both at the comparator's input. Steps of 1 us inside the supply range (1.98 to 1.62 V, 1.62 to 1.98 V, 1.8 to 1.55 V) did not assert reset. The datasheet's assert-time curve starts from 1.62, 1.8 and 1.98 V.
   * - V2
     - serious
     - comparator_offset_sigma reads 1.47 mV against its budget of 1.0 mV after three attempts at the same operating points. The pair gives about 0.96 mV, the mirror 0.65 mV (M3 M4 in weak inversion, so gm3/gm1 is near 1), and the clamps M8 M16 and M20 M21 0.50 and 0.29 mV, because they still conduct at the trip point.
     - A new approach for release 0.5: the mirror at a gm/ID near 10 /V as long, narrow series units, both clamp levels about 4 n UT further from M6's trip level, the pair about 1.4 times larger, about 0.86 mV expected.
     - Planned for release 0.5 (comparator_offset_sigma, a per-group mismatch run). The row stays on the pending list.
   * - V3
     - fatal
     - A short power loss does not reset the monitor. Released, then vdd to 0 V or 0.3 V in 1 us, held 2 or 20 us and ramped back in 20 us: at tt after 20 us at 0.3 V rst_n followed vdd up to 1.8 V, and at ss_cold every such drop released reset early. The fall beats the comparator's decision, good never falls, and the ramp, ready's det node and vref keep their charge through the loss.
     - A collapse detector in the delay cell that needs no bias. A memory node on 0.3 pF is charged through a diode-connected pfet whose n-well is on the node, so it keeps the supply's recent level, and a fire stage drives clear once vdd has fallen to about half of that level. clear empties the release delay's capacitor and, through a new input of the drawn eritrip_biasref (MNCLD), the ready flag's det node, so the start-up fires again and the whole release delay runs after the return. The detector draws only leakage when settled.
     - por_recycle on the por testbench at every corner, drops to 0 V and 0.3 V held 2 us and 20 us (12 runs): met, rst_n at most 0.39 uV, and reset released 130 to 524 us after the supply passes 1.60 V. Outside CI, on the testbench with other settings (design notes): 200 us at 0 V, a loss during the release delay, and a return in 1 us after 20 us at 0 V (rst_n at most 1.1 mV at tt) held reset. A drop to 0.6 V does not fire the detector, and the comparator asserts reset there instead, with a full release delay after the return.
   * - V4
     - serious
     - The two unexplained mismatch samples (threshold at tt, sample 80013 of seed 8, and function at ss_cold, sample 70001 of seed 7) are false states of the res_xhigh_po model, whose body factor turns negative above about 276 V across one 46.43 um unit. The threshold deck's alterparam voided the run before any rail check, so the false state showed only as a lost edge.
     - The threshold testbench checks vtap, trim2_top and hyst_top after its first pass and stops with an error that names the node, its extreme and its time, so a false state fails the run. vntol = 1e-7 was tried as a cure and is not adopted, because it moved a false state to another sample (design notes).
     - The check, shown on sample 80013 with the divider's earlier 2 fF loads: the run stops after its first pass with hyst_top at 178.1 V (315.7 us), trim2_top at 12.04 V and vtap at 5.92 V, and prints no figure. With vntol = 1e-7 (make false-states on a branch of the decks), seed 2 ran clean in the threshold, function and startup testbenches, and sample 30022 of seed 3 ended on a false state (trim2_top at -0.777 V), which the same sample without vntol does not reach. Without vntol, on this release's design: 12 of the 12 sets of 30 samples ran, with no false state (README).
   * - V5
     - serious
     - model_agreement's 8 mV is twelve times the 0.52 to 0.71 mV achieved, so dropping or flipping vos and vlag, or dropping s, passes. The model reads 0.5 to 0.76 mV low at every code for a reason not traced, and the divider's ratio and the threshold bench's rate are typed in.
     - A project row holds the model within 2 mV at codes 3'b000 and 3'b111 at tt, and every parameter that a block run can give comes from one.
     - Planned for release 0.5 (model_agreement_codes, a test for each term of the threshold equation).
   * - V6
     - serious
     - The false-trip figure underflows at a margin of about 500 sigma, Rice's rate depends on where the noise integral stops, and the model's ripple at the comparator's inputs is 0.56 to 0.78 of the ripple testbench's, so it is no upper bound.
     - The margin in units of the noise sigma and the ripple amplitude at which the monitor trips, compared with transistors.
     - Planned for release 0.5 (a make target that runs the ripple testbench on 1.55 V at rising amplitudes, 10 MHz and 100 kHz, at tt).
   * - V7
     - serious
     - The drawn comparator's out1 carries 53 fF, 16.7 fF of it to the mirror, and its decision time is 3.0 to 3.4 us extracted against 1.7 to 1.9 us on the schematic. The diode jumpers cover 9 % of each M3 gate and 1.2 % of each M4 gate.
     - The comparator is redrawn with Cc, M20 and M21 beside the pair and the mirror, a vss track between out1 and the mirror, out2 away from bad and the diode connection outside the channel.
     - Planned for release 0.5 (the decision time of the cell's own configuration, schematic and extracted side by side).
   * - V8
     - minor
     - eritrip_biasref's resistor field takes 35,017 um2 around 11,425 um2 of resistor bodies, with no substrate tap within 27 to 169 um of the bodies.
     - The resistor row is folded next to its pads with a substrate tap ring.
     - Planned for release 0.7 (DRC, LVS, vref_sigma of the redrawn cell).
   * - V9
     - minor
     - The divider schematic estimated 2 fF a node, about ten times less than drawn resistors of its size carry, and its substrate capacitance is the tap's filter, so the slowest assertion is at risk once it is drawn.
     - A short Magic script (make divider-loads) draws and extracts one unit of each size. The kit's model carries the body's area capacitance at the unit's ends and no fringe, so the schematic now carries the rest, 16.5 fF on a node between two 1.41 um units (and on vtap), 13.4 fF on trim2_top and 10.3 fF between 5.73 um units (design notes).
     - assert_time_code000 at every corner: met with the drawn-unit loads and the vref filter, 5.09, 6.43 and 4.04 us at tt, ss_cold and ff_hot. Before the vref filter, the loads moved the dip from 1.8 V at code 3'b000 at ss_cold from 7.71 to 8.52 us and left ripple_immunity and the thresholds unchanged (design notes).
   * - V10
     - minor
     - The datasheet lacks the supply current while reset is held, the release delay's spread, the power-up release time, the lowest valid supply, the trimmed accuracy over temperature, the rst_n drive and the area, and figures disagree between documents.
     - The missing figures, each from a named run, and one value for each figure in every document.
     - Planned for release 0.5 (iq_reset_held and the datasheet's runs). The assert-time curve from 1.62, 1.8 and 1.98 V is redone in release 0.4 (V1).
   * - V11
     - minor
     - Some measurement tests pass at half or twice their known answer, garbled inputs reach only one branch, there are three parsers of "name = value" lines, and the report generators make up about half of the Python.
     - Tighter tests, one parser, smaller generators.
     - Planned for release 0.5 (pytest).

Review of the plan after release 0.3
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - W1
     - serious
     - A UV hysteresis made by shorting a segment at the bottom of the string lowers the OV threshold's ratio by 4.6 % while reset is held, so a power-up or a dip recovery to 2.15 V in the window mode releases reset into an overvoltage.
     - Each hysteresis becomes a choice between two taps of a string whose path never changes, made by pass gates.
     - Planned for release 0.6 (window_por and window_recovery at tt and ss_cold).
   * - W2
     - serious
     - Trim segments at the bottom of the string move the OV threshold 1.7 times as far as the UV threshold, from 1.961 V at 3'b000 to 2.224 V at 3'b111.
     - The trim segments move to the top of the string, above every tap, on pfet_01v8_lvt switches driven by the trim pins, so every code scales every ratio alike.
     - Planned for release 0.6 (OV threshold rows at codes 3'b000 and 3'b111, trimmed_ov_threshold, the eight codes in make crossings).
   * - W3
     - serious
     - The OV rows would cost about 100 CPU-minutes on top of 137, about 118 minutes on 2 cores against CI's limit of 120.
     - The threshold deck measures the OV edges in the same run, the model takes its codes in one run a corner, and the ripple boundary search is a make target.
     - Planned for release 0.6 (the CI time on 8 cores and pinned to 2 cores, with its CPU-minutes). The CPU-minutes of this release's CI run are in the README.
   * - W4
     - minor
     - With only the OV tail switched off, the clamp legs still draw 15 to 27 nA, so the brown-out-only mode reads about 0.862 uA against 0.85 uA, and the window mode about 0.951 uA against 0.95 uA.
     - ov_en switches off the OV comparator's tail, M7 and clamp legs, and the divider goes to at most 0.30 uA.
     - Planned for release 0.6 (iq_window and iq_uv_only at tt).
