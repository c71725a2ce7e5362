Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan followed. Each finding below is a failing case found from the plan's figures, before any simulation. The table gives the fix that the design carries and the bench or run that shows it, with its present status. Status figures come from schematic runs of ``signoff sim`` at the named corner, unless a row says otherwise.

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
     - por_hold on the 1 ms ramp and function (slow fall to 1.0 V held for 300 us, with vref_margin) at every corner. Met at tt, ss_cold and ff_hot: rst_n peak 0.4 uV or less, 0 function errors, vref_margin at least 32 mV. The quasi-static sweep at the crossings has not been run.
   * - R2
     - fatal
     - The input pair's gate-to-well capacitance couples the supply step and the 10 MHz ripple into vtap and vref when the well sits at vdd.
     - The pair's n-well is on its common source. The tap filter counts the input gates and the divider's substrate capacitance.
     - assert_time and ripple_immunity at every corner. Met at tt, ss_cold and ff_hot: assert_time 4.88 us at worst, rst_min 1.6508 V at worst. The AC run from vdd to vtap and vref at the crossings has not been run.
   * - R3
     - fatal
     - With I7 = 2 I5 the offset rule makes M6 four times M4, and the slow tail charges its gate from 1 mV to 0.4 V too slowly for the 10 us assert time.
     - Tail of 100 nA, I7 = I5/2 so that (W/L)6 = (W/L)4, and a clamp that holds the first-stage output about 100 mV below M6's turn-on.
     - assert_time at every corner. Met at tt, ss_cold and ff_hot (3.07 to 4.88 us). The dip bench at trim codes 3'b000 and 3'b001 at the crossings has not been run.
   * - R4
     - serious
     - About 5 pF on vbp makes the bias loop settle with a 25 to 50 us time constant, too slow for a 20 us ramp. A bench with one mirror leg as load hides this.
     - A start-up branch injects at least 0.5 uA until a replica leg shows the core near its design current, then is fully off. The start-up bench loads the bias with the reference, comparator, delay and divider cells.
     - bias_startup on 20 us and 1 ms ramps at every corner, and the planted fault that cuts the start-up branch. Met at tt, ss_cold and ff_hot on both ramps (1.068 to 1.095 on the 20 us ramp, with little margin). The planted fault is caught by bias_startup (0.29 and 0.47 at tt).
   * - R5
     - serious
     - The mismatch budget left out the resistors, which add 8.6 mV at 0.35 um width.
     - Rb, R1, R2 and the divider are res_xhigh_po_0p69 or wider.
     - threshold_sigma with 30 seeded samples at tt. Missed: 10.22 mV over 30 samples against at most 10 mV, after three recorded attempts (see the design notes), and on the pending list. The per-block sigma runs belong to the model bench, which is not built yet.
   * - R6
     - serious
     - Nothing in the bias or the PTAT copies is cascoded, so vref rises with the supply, and a model that takes vref at the corner's vdd predicts the threshold too high.
     - The model takes its block parameters at vdd = 1.50 V and carries the supply sensitivity of vref as a term.
     - model_agreement at every corner. Not built yet. The reference is now cascoded, and vref moves 1.1 to 1.4 mV from 1.98 V to 1.45 V in the reference's supply bench.
   * - R7
     - minor
     - The threshold bench's ramp error grows as the square root of the rate, and a uniform ramp slow enough for 1 mV costs 35 ms of transient a run.
     - Two-pass threshold deck: fast ramps at 2 V/ms locate each edge, then a 30 mV window is crossed at 0.05 V/ms, measured on good.
     - The threshold bench at the rate and at half the rate. At ss_cold (0, 27 and 70 C), halving the slow rate to 0.025 V/ms moved vth_fall by 0.4 to 0.9 mV and vth_rise by 1.0 to 1.1 mV (make rate-check, last run with the testbench as committed). The crossings have not been run.
   * - R8
     - minor
     - The CPU budget did not add up.
     - Per-deck limits and a run count.
     - Deck times and the time of a whole CI run, recorded in the README. The threshold deck takes 34 s at ss_cold, 0 C, against its 20 s target, and is on the pending list; every other deck is within 60 s at tt (44 s at most). The whole CI run on 2 cores took 932 s, against 30 minutes.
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
     - por_stall_hold (ramp to 1.40 V, held 1.2 ms) at every corner. Met at tt, ss_cold and ff_hot (0.33 uV at worst). The release delay is 120 us at ff_hot in the function bench.
   * - S2
     - serious
     - The PTAT mirror masters sit in eritrip_bias and the copies I1 and I2 in eritrip_reference. Drawn as two cells, they cannot be common-centroid, and Rb cannot be interleaved with R1 and R2, so a gradient across the die moves the trip point by about 21 mV.
     - The drawn core must place bias and reference as one layout cell, with I1 and I2 inside the mirror's common-centroid array and Rb of the same unit resistors interleaved with R1 and R2.
     - Not built yet (the drawn core is pending).
   * - S3
     - serious
     - A start-up that turns off at 90 % of the design current stays on at 0 C with high resistors, because the PTAT core settles near 91 %.
     - The level detector turns the start-up off at about 40 % of the design current, set by a resistor ratio and ln 2 / ln K, so it follows the resistor corner and temperature.
     - startup_off: the startup bench prints the start-up branch's current 1 ms after the ramp, at most 1 nA, at every corner on both ramps. Met: 0.86 pA at tt, 5.5 fA at ss_cold and 0.147 nA at ff_hot, against the bias cell's settled supply current of 44 to 80 nA. Mismatch is not run on this bench.
   * - S4
     - serious
     - A power-up that stops between the two thresholds releases reset, because the comparator starts at good and the divider never leaves its falling ratio.
     - The divider's rising ratio is selected by rst, which is high whenever reset is asserted, not by bad alone.
     - por_stall_between (ramp to 1.52 V, held) at tt. Met at tt (0.30 uV), and also at ss_cold and ff_hot where the run was made.
   * - S5
     - serious
     - A false release during the 1.0 V hold, between two check times, passes every row.
     - function also counts any rst_n above 0.1 V from 10 us after each fall below 1.45 V until the supply returns above 1.47 V, over the whole waveform. dip prints the highest rst_n after assertion.
     - function at every corner, with a synthetic false release as a test case. dip_hold at every corner. Met at tt, ss_cold and ff_hot. The synthetic false release of 30 us during the 1.0 V hold is counted as an error in the measurement tests.
