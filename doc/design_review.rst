Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan followed. The first release was then reviewed from its netlists and runs, and the plan for the next two releases once more. Each finding below is a failing case, with the fix that the design carries and the bench or run that shows it, and its present status. Status figures come from the extracted core (the comparator and the bias core with the reference drawn and extracted, the divider and the delay as schematics), from the sign-off run of the CI job that the README's results table quotes, unless a row names another run.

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
     - por_hold on the 1 ms ramp and function (slow fall to 1.0 V held for 300 us, with vref_margin) at every corner. Met at tt, ss_cold and ff_hot: rst_n peak 0.4 uV or less, 0 function errors, vref_margin at least 31.6 mV. The crossings (make crossings, doc/crossings.rst) cover the threshold, dip and start-up testbenches. The quasi-static sweep from 1.0 to 1.62 V and back has not been run as such; the function testbench's slow fall and rise stand in for it.
   * - R2
     - fatal
     - The input pair's gate-to-well capacitance couples the supply step and the 10 MHz ripple into vtap and vref when the well sits at vdd.
     - The pair's n-well is on its common source. The tap filter counts the input gates and the divider's substrate capacitance.
     - assert_time and ripple_immunity at every corner. Met at tt, ss_cold and ff_hot: assert_time 5.03 us at worst, rst_min 1.6506 V at worst. The AC run from vdd to vtap and vref has not been run.
   * - R3
     - fatal
     - With I7 = 2 I5 the offset rule makes M6 four times M4, and the slow tail charges its gate from 1 mV to 0.4 V too slowly for the 10 us assert time.
     - Tail of 100 nA, I7 = I5/2 so that (W/L)6 = (W/L)4, and a clamp that holds the first-stage output about 100 mV below M6's turn-on.
     - assert_time at every corner, and the dip testbench at trim codes 3'b000 and 3'b111 at tt, ss_cold and ff_hot (make crossings). Met at the three corners (5.03 us at worst). At the codes, 9.03 us at worst (ss_cold, 3'b000), and the run at tt with 3'b111 ended in a false operating point of the divider (on the pending list). The porting testbench shows that the clamp holds out1 only 59 mV below M6's turn-on at ss, 0 C, 1.45 V, so M6 still carries about 29 % of I7 while good is high (design notes).
   * - R4
     - serious
     - About 5 pF on vbp makes the bias loop settle with a 25 to 50 us time constant, too slow for a 20 us ramp. A bench with one mirror leg as load hides this.
     - A start-up branch injects at least 0.5 uA until a replica leg shows the core near its design current, then is fully off. The start-up bench loads the bias with the reference, comparator, delay and divider cells.
     - bias_startup on 20 us and 1 ms ramps at every corner, and the planted layout fault on the start-up branch. Met on the extracted core: 1.011 to 1.060 on the 20 us ramp (T2 below). The fault msu_drain_on_vbn is caught by startup_off.
   * - R5
     - serious
     - The mismatch budget left out the resistors, which add 8.6 mV at 0.35 um width.
     - Rb, R1, R2 and the divider are res_xhigh_po_0p69 or wider.
     - threshold_sigma with 30 seeded samples at tt, and block mismatch runs of the reference and the comparator (make block-mismatch). Met: 6.87 mV at the configuration's seed (T1 below).
   * - R6
     - serious
     - Nothing in the bias or the PTAT copies is cascoded, so vref rises with the supply, and a model that takes vref at the corner's vdd predicts the threshold too high.
     - The model takes its block parameters at vdd = 1.50 V and carries the supply sensitivity of vref as a term.
     - model_agreement at every corner, in the model bench of the sign-off run: 0.64, 0.71 and 0.52 mV at tt, ss_cold and ff_hot (model bench run on commit 8016cdf; the model document gives the terms). The model takes s from the reference run at 1.45 to 1.55 V (1.6 to 2.3 mV/V) and solves the threshold at the trip point. Met.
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
     - por_stall_hold (ramp to 1.40 V, held 1.2 ms) at every corner. Met at tt, ss_cold and ff_hot (0.33 uV at worst). The release delay after the dip is 137 us at ff_hot in the function testbench.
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
     - Block mismatch runs (make block-mismatch, 30 seeds at tt, drawn cells extracted): vref 2.02 mV at the tap against its budget of 2.6 mV (met, row vref_sigma), comparator offset 1.47 mV against 1.0 mV (missed, row comparator_offset_sigma, pending with three recorded attempts), divider ratio relative 8.7e-4, 1.30 mV at vdd against 1.5 mV (met). threshold_sigma: 5.40 mV at the configuration's seed (extracted, met), 5.64 mV on the schematic over 29 samples, and outside CI 5.62, 6.91 and 4.86 mV at seeds 2, 3 and 7, and 7.21 mV over 29 samples at seed 8. Seed 8's sample 80013 gave no figure, because good did not fall on the first pass's fast ramp to 1.27 V. It is open and not investigated.
   * - T2
     - serious
     - bias_startup read 1.095 at tt on the 20 us ramp, and 30 mismatch samples at ss_cold reached 1.1004, over the locked 1.1.
     - The core current doubled at the same density, so the loop keeps its speed with the grown devices, and the start-up's push on vbn is weaker. The lag check's NMOS copy is three times the PMOS copy and the start-up sink is L = 6 um, so the start-up hands over near the settled current (design notes).
     - bias_startup on the extracted core: 1.040, 1.030 and 1.031 on the 20 us ramp at tt, ss_cold and ff_hot (sign-off run, commit 414ce67), and 1.027, 1.021 and 1.020 on the schematic. Under mismatch on the extracted core (make mismatch, 30 samples, seed 7): 1.026 to 1.033 at ss_cold and 1.030 to 1.032 at ff_hot. Met.
   * - T3
     - serious
     - The release delay ended in a latching ramp detector, where the specification names a Schmitt output.
     - A Schmitt trigger with two thresholds and positive feedback, starved from vbp, replaces the detector.
     - benches/blocks/delay_schmitt.sp (make block): thresholds 0.660 and 0.320 V at tt, 0.782 and 0.376 V at ss_cold, 0.495 and 0.246 V at ff_hot, with the cell's supply current at most 37, 30 and 73 nA averaged over 10 us of the slow ramps. function at every corner: 0 errors, release delay after the dip 137 to 441 us.
   * - T4
     - minor
     - The threshold deck's 20 s target was a limit in seconds, which machines do not share.
     - The pending row is dropped. Deck times are information in the README, and CI's 30 minutes is the one time budget.
     - The whole CI on a clean clone, timed on 8 cores and on 2, in the README.
   * - T5
     - serious
     - Threshold at tt, seed 8, sample 80004, and start-up at ss_cold, seed 7, sample 70016, ended with hyst_top and trim2_top held at -0.4 to -1 V.
     - Both samples reproduced in the sign-off runs' compatibility mode. The release of reset kicked hyst_top, and Newton stepped onto a far branch of the short hysteresis units' voltage coefficient (design notes). The divider now uses 1.41 um units.
     - Both samples rerun with only the divider changed: every divider node within 11 mV of the rails. The wider divider only moved the branch, and later runs met it again at the release of reset and in one operating point. The hysteresis switch's gate is now slowed to about 0.1 us and the segment units are 5.73 um wide, and the dip testbench holds the divider's nodes near their levels while it solves its operating point, which cleared every case found until then (design notes). Still open, as numerical misses outside CI: make mismatch at ss_cold found one false state in 30 function samples twice, on two designs (samples 70011 and 70001), and the schematic sign-off run stopped twice with 'timestep too small' at the trim switch. The extracted sign-off runs (commit 414ce67, and the 2-core CI run of commit 582dbe7) ran clean. The false states are numerical, so the rail checks of every post script stay, and a CI run that meets one fails.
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
