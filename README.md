# Eritrip

Eritrip is a microwatt brown-out and power-on-reset monitor for the 1.8 V analog domain of an optical-link transceiver, on SKY130. It holds the laser driver and SerDes in reset (rst_n low) while the supply is below 1.50 V and for a release delay after it rises above, and it draws about 0.85 uA at the typical corner. A res_xhigh_po divider scales the supply by 0.4. A weak-inversion two-stage Miller comparator compares the tap with a 0.6 V reference made from a pnp_05v5 pair and two PTAT currents, without an amplifier. The reference reaches the comparator through a 100 us low-pass filter, which is bypassed while reset is asserted. A self-biased beta multiplier feeds every block through one PMOS gate line. The comparator's decision starts a current-starved release delay that ends in a starved Schmitt trigger, and reset asserts at once on a falling supply, bypassing the delay. While reset is asserted, the divider is held in its rising ratio, which gives the hysteresis. A collapse detector in the delay cell, which needs no bias, empties the release delay and the bias cell's ready flag when the supply collapses faster than the comparator can decide, so that a short power loss restarts the bias and the whole release delay.

```
 vdd ─┬───────────────┬──────────────────┬──────────────────────┐
      │               │                  │                      │
 ┌────┴─────┐  vtap ┌─┴──────────┐ good ┌┴────────────────────┐ │
 │ divider  ├──────►│+ comparator├─────►│ delay               ├─┼──► rst_n
 │ trim[2:0]│       │            ├─bad─►│ starved charge,     │ │
 │ hyst  ◄──┼──┐    │            │      │ Schmitt trigger,    │ │
 └──────────┘  │ ┌─►│-           │      │ good AND ready AND  │ │
               │ │  └─────▲──────┘      │ delayed, collapse   │ │
               │ │ vref_f │ vbp         │ detector            │ │
               │ └───────┐└──────┐      └─┬──▲────────▲────┬──┘ │
               │ ┌───────┴─────┐ │        │  │        │    │    │
               ├►│ vref filter │ │   rst  │  │        │    │    │
               │ └───────▲─────┘ │        │  │        │    │    │
               └─────────┼───────┼────────┘  │ vbp    │    │    │
                    vref │       │           │  ready │    │    │
         ┌───────────────┴───────┴───────────┴──┐     │    │    │
         │ bias core and reference (one cell):  ├─────┘    │    │
         │ beta multiplier, start-up, ready,    │◄─ clear ─┘    │
         │ pnp pair, R1 R2                      ├───────────────┘
         └──────────────────────────────────────┘
```

The comparator and the bias core with the reference are drawn in Magic and simulated from their extracted layouts. The divider, the delay and the reference filter stay schematics.

The datasheet is `doc/datasheet.md` (made by `make datasheet` from the committed tables of `make datasheet-runs`). The threshold and false-trip model is described in `doc/model.rst`, the trim procedure in `doc/trim.rst`, the comparator's derivation in `doc/porting_note.rst`, the review findings in `doc/design_review.rst` and the design's failures and fixes in `doc/design_notes.rst`.

## Results

The extracted figures come from the sign-off run of the CI job of commit e5a1a9b (`.ci/run` on a clean clone with an empty HOME, 8 cores), in which the comparator and eritrip_biasref are simulated from their extracted layouts and the divider, the delay and the vref filter from their schematics. The schematic column comes from `signoff sim signoff/eritrip.toml threshold quiescent --corner tt --schematic` on the same commit, for the two rows that the specification sets on the schematic. Threshold figures cover 0, 27 and 70 C at each corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| Row | Limit | Extracted tt | Extracted ss_cold | Extracted ff_hot | Schematic tt | Status |
|---|---|---|---|---|---|---|
| falling_threshold | 1.45 to 1.55 V | 1.4995 to 1.5032 V | 1.4894 to 1.4933 V | 1.5101 to 1.5144 V | 1.4967 to 1.5001 V | met, and the 25 mV stretch row too |
| threshold_sigma | at most 10 mV, 30 seeded samples, tt | 8.52 mV | | | 6.46 mV | met |
| hysteresis | 20 to 60 mV | 44.67 to 44.70 mV | 44.91 to 45.01 mV | 44.47 to 44.59 mV | 44.17 to 44.25 mV | met |
| quiescent_current | at most 2.0 uA, tt | 0.847 uA | | | 0.848 uA | met, and the 1.0 uA stretch row too |
| assert_time, 1.8 to 1.35 V | at most 10 us | 3.46 us | 4.28 us | 2.82 us | | met |
| assert_time_top, 1.98 to 1.35 V | at most 10 us | 4.12 us | 5.13 us | 3.32 us | | met |
| assert_time_near, 1.98 to 1.42 V | at most 10 us | 4.92 us | 6.24 us | 3.91 us | | met |
| assert_time_code000, 1.98 to 1.35 V at 3'b000 | at most 10 us | 5.09 us | 6.43 us | 4.04 us | | met |
| por_hold, 20 us and 1 ms ramps | at most 0.1 V | 0.36 uV | 0.39 uV | 0.35 uV | | met |
| por_recycle, 0 V and 0.3 V for 2 and 20 us | at most 0.1 V | 0.36 uV | 0.39 uV | 0.37 uV | | met |
| ripple_immunity | at least 1.2 V | 1.6507 V | 1.6510 V | 1.6506 V | | met |
| function_typical, function | 0 errors | 0 | 0 | 0 | | met |
| bias_startup, 20 us ramp | 0.9 to 1.1 | 1.039 | 1.030 | 1.031 | | met, and the review's 1.07 too |
| bias_startup, 1 ms ramp | 0.9 to 1.1 | 1.001 | 1.001 | 1.000 | | met |
| startup_off | at most 1 nA | 0.28 pA | 3.3 fA | 0.045 nA | | met |
| por_stall_hold (held at 1.40 V) | at most 0.1 V | 0.28 uV | 0.33 uV | 0.25 uV | | met |
| por_stall_between (held at 1.52 V), tt | at most 0.1 V | 0.30 uV | | | | met |
| dip_hold | at most 0.1 V | 0.95 nV | 1.2 nV | 1.1 nV | | met |
| porting_cm_headroom, 1.45 V | at least 0.1 V | | 0.312 V | | | met |
| porting_swing, 1.45 V | at least 0.05 V | | 0.136 V | | | met |
| porting_slew_time, 1.45 V | at most 0.5 us | | 0.390 us | | | met |
| porting_reset_hold, 1.0 V | at most 0.1 V | | 12 nV | | | met |
| model_agreement | at most 8 mV | 0.09 mV | 0.11 mV | 0.04 mV | | met |
| trimmed_threshold | 1.49 to 1.51 V | 1.5032 V (3'b100) | 1.5060 V (3'b101) | 1.4979 V (3'b011) | | met |
| trimmed_threshold_mismatch, 3 samples, tt | 1.49 to 1.51 V | 1.5029, 1.5066 and 1.5007 V (3'b011, 3'b100, 3'b100) | | | | met |
| vref_sigma, 30 samples, tt | at most 2.6 mV | 2.48 mV | | | | met |
| comparator_offset_sigma, 30 samples, tt | at most 1.0 mV | 1.47 mV | | | | missed, on the pending list with three recorded attempts |

The assert_time_top, assert_time_near, assert_time_code000, por_recycle, startup_off, por_stall, dip_hold, porting, trimmed_threshold and block sigma rows are the project's own, from the design review, the porting note, the trim procedure and the threshold budget.

threshold_sigma reads 8.52 mV at the configuration's seed, against 5.40 mV on the design of release 0.3. The new cells change the order in which the samples are drawn, and vref_sigma moved from 2.02 to 2.48 mV in the same run although the reference's circuit is unchanged. With that vref figure, the block sigmas give 7.3 mV at vdd (reference 6.2 mV, comparator 3.7 mV, divider 1.3 mV), and the 30-sample estimate scatters by about 13 %.

The function testbench also prints the reset timing. At tt, reset is released 225 us after the start of the power-up ramp, asserts 3.5 us after the start of the 1.35 V dip, and is released 264 us after the supply returns. The release after the dip takes 440 us at ss_cold and 137 us at ff_hot. The least vref - vtap while the supply is below threshold is 36.0 mV at tt, 30.5 mV at ss_cold and 40.0 mV at ff_hot. After a short power loss (por_recycle) reset is released 297 to 306 us after the supply passes 1.60 V at tt, 400 to 524 us at ss_cold and 130 to 169 us at ff_hot (por testbench, same CI run).

At the first power-up on the 20 us ramp, reset is released 91 us after the supply passes 1.55 V at ff_hot (107 us after the start of the ramp), less than the plan's release delay of 100 us, and 208 us at tt and 382 us at ss_cold (por testbench, same CI run). The bias start-up drives the delay's charging current above its settled value, and the vref filter's capacitance, which is in circuit through the bypass while reset is asserted, slowed vref's overshoot, which had pulled good low and restarted the delay before (310 us at tt, where vref reached 0.82 V and good was low from 24 to 50 us in the por testbench without the filter, design notes). vref is within 0.5 mV of its final level at the release at tt and ss_cold, and 7 mV above it at ff_hot, which raises the threshold, so the release does not come early for the threshold. The figure stands on the pending list.

The drawn cells' own configurations end in SIGNOFF PASS in the same run: eritrip_comparator (5,987 um2, decision after a 20 mV step at most 5 us) and eritrip_biasref (79,684 um2, vref from 0.57 to 0.63 V), each with zero DRC errors in KLayout and Magic and an LVS match.

### Release run

`signoff run signoff/eritrip.toml --release` was run once outside CI, started on commit c65c8eb (the design of release 0.3, not rerun on this release's design), on 6 of the machine's 8 cores, in 25.7 minutes. Its verdict is SIGNOFF FAIL: the release bars allow nothing open, and comparator_offset_sigma (1.47 mV against the threshold budget's 1.0 mV) stands on the pending list. The other 22 rows of the whole monitor were met, and all three planted faults were caught.

## Set-up

You need ngspice, xschem, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT` and the `signoff` command on the machine. On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, netlists the cells, draws the core and runs the whole monitor at typical (the function testbench), printing its reset timing |
| `make test` | installs the Python packages, netlists the cells, draws the core, runs the measurement tests with pytest, then `signoff run` whole on each configuration in `signoff/` |

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | monitored 1.8 V analog supply, which also powers the monitor |
| vss | ground | analog ground |
| trim0, trim1, trim2 | input, static | threshold trim, each step raises the threshold by about 16 mV, and the nominal code 3'b100 gives 1.50 V at typical |
| rst_n | output | active-low reset, valid from vdd = 1.0 V |

## Drawn core

Two cells are drawn by short Magic Tcl scripts with the kit's device generators and hand-placed wires (`make layout`, into `build/layout/`):

| Cell | Script | Size | Matching |
|---|---|---|---|
| eritrip_comparator | `layout/eritrip_comparator.tcl` | 113.7 um by 52.7 um | input pair M1 M2 as fingers D A A B B B B A A D in an n-well of its own, tied to the common source; mirror M3 M4 as D A B B A D; the Miller capacitor a plain 1 um by 1 um capm box, because the kit's MIM generator stops at 2 um |
| eritrip_biasref | `layout/eritrip_biasref.tcl` | 249.4 um by 319.1 um | the vbp mirror one common-centroid array of units with the PTAT copies I1 and I2 inside it and dummies around it; the K pair common-centroid; Rb, R1 and R2 interleaved units of one resistor row with dummies at both ends; the two pnps side by side |

The bias core and the reference are one cell, so that the PTAT mirror and its copies share one array. The cell keeps a supply port of its own for the beta multiplier (vddb) and two for the start-up branch (start_source, start_sink), which the top level joins to vdd and vss, so that the startup testbench reads those currents through ammeters. Its last port, clear, comes from the delay cell's collapse detector and empties the ready flag through MNCLD, and the testbenches of the cell without the delay tie it to vss. Benches probe nets and port currents only, because the extracted netlists are flat and renumbered.

Each drawn cell has a configuration of kind analog (`signoff/eritrip_comparator.toml`, `signoff/eritrip_biasref.toml`) with the three corners and one row on that cell alone, which runs DRC (KLayout and Magic), LVS and extraction. In `signoff/eritrip.toml` both cells carry their layout, extracted with capacitance only, so that every locked row runs on the extracted core. Pictures of the two layouts are in `doc/eritrip_comparator.png` and `doc/eritrip_biasref.png`.

## Mismatch

The block mismatch runs (`make block-mismatch`, 30 fixed seeds at tt) give each block's sigma at the comparator's input. The reference and the comparator run through the sign-off configuration, so their drawn cells are extracted, and the sign-off run judges the same two testbenches as the project rows vref_sigma and comparator_offset_sigma. The divider stays a schematic and runs as a block testbench. The table is written to `model/block_mismatch.csv`, which the model reads. The reference and comparator figures below come from those two rows in the CI run of commit e5a1a9b, and the divider's from `make block-mismatch` on the design of release 0.3, which was not rerun (the table in `model/block_mismatch.csv` still holds 2.02 mV for the reference from that run).

| Block | Sigma at the comparator input | At vdd | Budget at vdd |
|---|---|---|---|
| reference (vref) | 2.48 mV | 6.19 mV | 6.5 mV, met |
| comparator offset | 1.47 mV | 3.67 mV | 2.5 mV, missed (pending list, three attempts in the design notes) |
| divider ratio | relative 8.7e-4 | 1.30 mV | 1.5 mV, met |
| root sum of squares | | 7.3 mV | about 7 mV |

On the whole monitor, threshold_sigma reads 8.52 mV at the configuration's seed (extracted, CI run of commit e5a1a9b) and 6.46 mV on the schematic, against at most 10 mV. An estimate from 30 samples scatters by about 13 % (one sigma) around the true value, and a change of the netlist draws other samples.

The kit's res_xhigh_po model has a second branch at hundreds of volts, because its body factor turns negative above about 276 V across one 46.43 um unit, and a Newton step can land there as a fast edge cuts the time step (design notes). Such a false state is a fault of the simulation, not of the circuit, and every post script fails a run whose divider nodes, vtap, vref or vbp leave the rails. The threshold testbench also checks the divider's nodes after its first pass and stops with an error that names the node, because its second pass rests on the first pass's edges. Sample 80013 of seed 8, which gave no figure on the design of release 0.3, was such a state: hyst_top jumped to 178 V at the release of reset, vtap sat at 5.9 V through the first pass, and good never fell. With the divider's drawn-unit loads the same sample ran clean (1.4997 V), and on this release's design it reads 1.5010 V (make false-states).

`make false-states` runs the threshold testbench at tt and the function and startup (20 us ramp) testbenches at ss_cold with 30 samples at seeds 2, 3, 7 and 8, outside CI:

| Testbench | Seed 2 | Seed 3 | Seed 7 | Seed 8 |
|---|---|---|---|---|
| threshold, tt | 30 of 30 clean, sigma 7.01 mV | 30 of 30 clean, sigma 7.26 mV | 30 of 30 clean, sigma 7.02 mV | 30 of 30 clean, sigma 6.94 mV |
| function, ss_cold | 30 of 30 clean, 0 errors, vref_margin 24.4 mV at least | 30 of 30 clean, 0 errors, vref_margin 24.5 mV at least | 30 of 30 clean, 0 errors, vref_margin 26.4 mV at least | 30 of 30 clean, 0 errors, vref_margin 26.9 mV at least |
| startup, ss_cold, 20 us ramp | 30 of 30 clean, ibias_ratio 1.028 to 1.032 | 30 of 30 clean, ibias_ratio 1.027 to 1.032 | 30 of 30 clean, ibias_ratio 1.028 to 1.033 | 30 of 30 clean, ibias_ratio 1.028 to 1.032 |

`.option vntol=1e-7`, which cleared the two known samples of release 0.3, was tried on a branch of the decks before these runs. Seed 2 ran clean with it, but sample 30022 of seed 3 ended on a false state in the threshold testbench's second pass (trim2_top at -0.777 V) that the same sample without the option does not reach, so the option is not in the decks (design notes).

`make mismatch` runs the startup and function testbenches with 30 samples of seed 7 at ss_cold and ff_hot. It was last run on the design of release 0.2 (commit 13ad0f4), where sample 70001 at ss_cold ended on a false state, and it was not rerun on this release's design, whose ss_cold runs of seed 7 are in the table above.

## Crossings

`make crossings` runs the threshold, dip and startup testbenches at the crossings of the corners (slow and hot, fast and cold, fast and hot at 1.62 V, sf, fs, and the passives against the transistors), the threshold and dip testbenches at trim codes 3'b000 and 3'b111 at tt, ss_cold and ff_hot, and the threshold at all eight codes at tt. It writes `doc/crossings.rst`, failures included. Its last run, started on commit df13453 (the design of the results table), met every limit but one: the dip testbench at ss with low resistors (ss, 1.62 V, 0 C) stopped on a false operating point with vref at 2.87 V. The dip testbench now also holds vref at 0.6 V while it solves its operating point (commit 61c7b45), and that case then asserted reset in 3.47 us (`signoff sim crossings/eritrip_crossings.toml dip --corner ss_res_low`), while the assert times at tt, ss_cold and ff_hot with codes 3'b000, 3'b100 and 3'b111 moved by 0.01 us at most. The crossings report itself was not regenerated after that change. The slowest assertion in the report was 7.72 us, at ss_cold with code 3'b000. The eight codes step by 14.6 to 18.0 mV and span 113.9 mV (+/-57.0 mV) at tt, against steps of about 16 mV and a span of +/-56 mV.

The crossings were not rerun on this release's design, with the vref filter, the collapse detector and the divider's drawn-unit loads. Of its cases only the dip testbench at ss with low resistors was run again (`signoff sim crossings/eritrip_crossings.toml dip --corner ss_res_low`, before the collapse detector and the loads were merged): its four assert-time rows read 2.90 to 4.37 us.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf cells as xschem schematics (eritrip_biasref, eritrip_comparator, eritrip_divider, eritrip_delay, eritrip_vref_filter); their first versions, and the merge of the first release's bias and reference cells into eritrip_biasref, were typed out by short scripts that were not kept, and the .sch files are the sources, edited directly |
| `spice/eritrip.spice` | the top level, hand-written SPICE |
| `layout/` | the Magic Tcl scripts of the drawn cells, the script that extracts one divider unit of each size (`make divider-loads`), and `png.py`, which draws the pictures in `doc/` |
| `benches/` | one ngspice deck for each testbench of the sign-off configuration, and the model's and the trim search's command benches |
| `benches/cells/` | the testbenches of the drawn cells' own configurations |
| `benches/blocks/` | block testbenches, run with `make block DECK=benches/blocks/NAME.sp CORNER=tt` |
| `measure/` | the measurements, run as each testbench's post script on the waveforms its deck writes |
| `tests/` | pytest tests of the measurements on synthetic waveforms in `tests/cases/`, made by `tests/cases/make_cases.py` |
| `tests/faults/` | planted faults, each a patch applied to a copy of the project |
| `signoff/` | the sign-off configurations, the project copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, which adds corners to the sign-off configuration and stays outside `signoff/`, because CI runs every configuration there |
| `model/` | the threshold and false-trip model (`eritrip_model.py`), the ngspice runner of its block decks (`spice.py`), and the block mismatch table that `make block-mismatch` writes (`block_mismatch.csv`, generated) |
| `scripts/` | the block testbench runner, the block mismatch runs, the crossings report, and the datasheet's runs and renderer |
| `doc/` | datasheet, model, trim procedure, design review table, design notes, porting note, crossings report and layout pictures; `doc/data/` holds the tables of the runs that the datasheet is made from |

## Testbenches

| Testbench | Stimulus | Figures | Rows |
|---|---|---|---|
| threshold | power-up, then a fast pass at 2 V/ms locates each edge, and a second run crosses a 55 mV window around each edge at 0.05 V/ms, measured on good; trim code by trim_code | vth_fall, vth_rise, hysteresis | falling_threshold, threshold_sigma, hysteresis |
| quiescent | power-up, settle past the release delay, average of the supply current over the last 20 us of 1 ms | iq | quiescent_current |
| dip | settled at {start_level} (1.8 V), step to {dip_level} (1.35 V) with a 1 us edge; trim code by trim_code | assert_time, hold_peak | assert_time, dip_hold, assert_time_top, assert_time_near, assert_time_code000 |
| por | ramp from 0 V to vdd in {ramp_time}, and with {drop_hold} above 0 a supply loss at 800 us: a 1 us fall to {drop_level}, held for {drop_hold}, and a ramp back in {return_time} (20 us) | rst_peak from vdd = 1.0 V to the later of vdd = 1.47 V and the last rise of good before the release (before the loss, if any); after a loss, recycle_peak from vdd = 1.0 V on the return until 100 us after vdd passes 1.60 V, and recycle_release, the release time after that crossing | por_hold, por_recycle |
| por_stall | 20 us ramp from 0 V to {stall_level}, held for 1.2 ms | rst_peak from vdd = 1.0 V to the end | por_stall_hold, por_stall_between |
| ripple | settled at 1.70 V, then 100 mVpp at 10 MHz for 50 us | rst_min over the ripple | ripple_immunity |
| function | power-up, 1.35 V dip and recovery, slow fall to 1.0 V held for 300 us, slow rise | errors (wrong states at 17 check times, and any rst_n above 0.1 V from 10 us after the supply falls below 1.45 V until it returns above 1.47 V), vref_margin, and the reset timing | function_typical, function |
| startup | eritrip_biasref with ammeters in vddb and in its two start-up ports, loaded by the comparator, delay and divider cells, ramp from 0 V in {ramp_time} | ibias_ratio, the bias core's current 50 us after the ramp over its value 1 ms later, each averaged over 5 us, and 0 below 5 nA settled; isu_settled, the start-up branch's current 1 ms after the ramp | bias_startup, startup_off |
| porting | the comparator biased from eritrip_biasref at ss, 0 C, with inputs through 1 MOhm, at vdd = 1.45 V and 1.0 V | the porting note's figures, each beside its equation's value | porting_cm_headroom, porting_swing, porting_slew_time, porting_reset_hold |
| reference_mismatch | eritrip_biasref with a comparator gate on vref, 20 us ramp from 0 V, vref after 400 us; 30 seeded samples at tt | vref | vref_sigma |
| comparator_offset | eritrip_comparator biased by two vbp units at 20 nA, inn at 0.6 V, inp ramped across it at 40 V/s; 30 seeded samples at tt | offset | comparator_offset_sigma |
| model | command bench (`benches/model.py`): block runs of the reference, the divider and the comparator at the corner (decks in `benches/model/`), then the threshold testbench on the whole monitor | vth_error, the model's thresholds, parameters, spread, noise and false-trip figures (`doc/model.rst`) | model_agreement |
| trim | command bench (`benches/trim_search.py`): the threshold testbench at 3'b100 and 3'b101, the code chosen from the measured step, and the threshold testbench again at that code (`doc/trim.rst`) | vth_nominal, step, code, vth_trimmed, error | trimmed_threshold, trimmed_threshold_mismatch |

The por_stall, dip_hold, startup_off, whole-waveform function, porting and trimmed_threshold rows are the project's own rows, from the design review, the porting note (`doc/porting_note.rst`) and the trim procedure (`doc/trim.rst`). The por_recycle row is the project's own as well, from the short supply loss in the design notes. The ripple testbench also prints the peak-to-peak ripple of vtap - vref (input_ripple), which the model document compares with the model's.

Each testbench drives the supply through 10 Ohm, drives the trim pins through 1 kOhm and loads rst_n with 1 pF. Reset counts as asserted below 0.1 V and as released above 90 % of vdd. The dip and ripple testbenches start from the settled operating point, and their post scripts fail the run unless reset is released at the start. Every post script also fails a run in which vtap, vref or vbp or a trim-segment node leaves the rails, which is how a false operating point of the resistor model shows. The threshold measurement also refuses a trip that lies less than 5 mV into its slow window, because the comparator was then already overdriven when the window began. The threshold deck checks vtap, trim2_top and hyst_top after its first pass and stops with an error that names the node, because its second pass rests on the first pass's edges.

The decks set trtol = 1, gear integration and reltol = 1e-4 (the ripple deck keeps the default reltol). With the defaults, the divider's res_xhigh_po model can jump to a false solution at hundreds of volts during the start-up kick (see the design notes). The power-up decks start from all nodes at 0 V.

The halving check of the threshold testbench's slow rate runs outside CI with `make rate-check` (ss_cold at 0, 27 and 70 C, at 0.05 and 0.025 V/ms). On the extracted core of the design of release 0.3 (commit cadad1a, the same commands as the target with -j 2, not rerun on this release's design), halving the rate moved vth_fall by 0.57, 0.56 and 0.53 mV and vth_rise by -0.68, -0.66 and -0.66 mV at 0, 27 and 70 C, all under 1 mV.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/hyst_on_rst_n.patch` | the top level drives the divider's hysteresis switch from rst_n instead of rst | por_stall_between |
| `tests/faults/msu_drain_on_vbn.patch` | the layout script wires the start-up sink's drain to vbn instead of vbp | startup_off, on the extracted core |
| `tests/faults/trim_bus_reversed.patch` | the top level connects the trim bus to the divider in reverse bit order, so 3'b100 selects the smallest segment; the model's divider runs drive the divider's own pins and do not see it | model_agreement |

## Run times

Each run's wall time in the 8-core CI run of commit e5a1a9b, from its run folder (post script included):

| Testbench | Runs | Time |
|---|---|---|
| threshold | 9 corner and temperature runs, 30 mismatch samples at tt | 89 to 111 s, and 70 to 105 s |
| quiescent | 1 | 29 s |
| dip | 12 | 25 to 44 s |
| por | 6 power-ups and 12 supply losses | 27 to 89 s |
| por_stall | 4 | 30 to 37 s |
| ripple | 3 | 72 to 152 s |
| function | 3 | 93 to 111 s |
| startup | 6 | 32 to 68 s |
| porting | 2 | 28 to 32 s |
| reference_mismatch, comparator_offset | 30 samples each at tt | 1 to 4 s |
| model | 3 | 143 to 162 s |
| trim | 3 corners and 3 mismatch samples at tt | 161 to 259 s |

The run count, not the deck times, is what the plan budgets. The runs of the sign-off configuration of the whole monitor add up to 127.5 CPU-minutes, and its three planted faults took 290 s of wall time. The whole CI run (`.ci/run` on a clean clone, with an empty HOME, rc 0) took 1409 s (23.5 minutes) on this project's 8-core machine and 8380 s of CPU (139.7 CPU-minutes, user and system time of the whole run), against the 30 minutes that CI aims at on 8 cores and the plan's 180 CPU-minutes. One single-threaded ngspice run outside CI shared the machine for about 2 minutes of it. Pinned to 2 cores with taskset, while other runs used the machine's other six cores, the CI run of the same commit took 4567 s (76.1 minutes, 145.9 CPU-minutes, rc 0, the same verdicts), against CI's hard limit of 120 minutes. The same CI on commit 11abcaf, after the bias cell's layout script moved three geometry procedures into a shared file (the drawn cell is unchanged), was run pinned to 6 cores while the 2-core run held the other two: rc 0, 1730 s, 145.2 CPU-minutes, with every figure of the sign-off table the same as in the run of commit e5a1a9b.
