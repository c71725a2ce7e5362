# Eritrip

Eritrip is a microwatt brown-out and power-on-reset monitor for the 1.8 V analog domain of an optical-link transceiver, on SKY130. It holds the laser driver and SerDes in reset (rst_n low) while the supply is below 1.50 V and for a release delay after it rises above, and it draws about 0.4 uA. A res_xhigh_po divider scales the supply by 0.4. A weak-inversion two-stage Miller comparator compares the tap with a 0.6 V reference made from one pnp_05v5 and two PTAT currents, without an amplifier. A self-biased beta multiplier feeds every block through one PMOS gate line. The comparator's decision starts a current-starved release delay, and reset asserts at once on a falling supply, bypassing the delay. While reset is asserted, the divider is held in its rising ratio, which gives the hysteresis.

```
 vdd ─┬───────────────┬──────────────────┬──────────────────────┐
      │               │                  │                      │
 ┌────┴─────┐  vtap ┌─┴──────────┐ good ┌┴────────────────────┐ │
 │ divider  ├──────►│+ comparator├─────►│ delay               ├─┼──► rst_n
 │ trim[2:0]│       │            ├─bad─►│ starved charge,     │ │
 │ hyst  ◄──┼──┐    │            │      │ ramp trigger,       │ │
 └──────────┘  │ ┌─►│-           │      │ good AND ready AND  │ │
               │ │  └─────▲──────┘      │ delayed             │ │
               └─┼────────┼─────── rst ─┤                     │ │
            vref │        │ vbp         └───▲────────▲────────┘ │
         ┌───────┴───┐  ┌─┴──────────────────┴──┐     │ ready    │
         │ reference ◄──┤ bias: beta multiplier, ├─────┘          │
         │ pnp, R1 R2│vbp│ start-up, ready      ├────────────────┘
         └───────────┘  └────────────────────────┘
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), from the whole sign-off run `signoff run signoff/eritrip.toml`, the last step of `make test`, in the CI run (`.ci/run` on a clean clone) of the commit that added this table. Threshold figures cover 0, 27 and 70 C at each corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| falling_threshold | 1.45 to 1.55 V | 1.5038 to 1.5084 V | 1.4936 to 1.4976 V | 1.5141 to 1.5226 V | met, and the 25 mV stretch row too |
| threshold_sigma | at most 10 mV, 30 seeded samples, tt | 10.22 mV | | | missed, on the pending list after three recorded attempts |
| hysteresis | 20 to 60 mV | 45.1 to 45.5 mV | 47.1 to 48.7 mV | 44.5 to 44.6 mV | met |
| quiescent_current | at most 2.0 uA, tt | 0.428 uA | | | met, and the 1.0 uA stretch row too |
| assert_time | at most 10 us | 3.88 us | 4.88 us | 3.07 us | met |
| por_hold, 20 us and 1 ms ramps | at most 0.1 V | 0.36 uV | 0.38 uV | 0.40 uV | met |
| ripple_immunity | at least 1.2 V | 1.6510 V | 1.6511 V | 1.6508 V | met |
| function_typical, function | 0 errors | 0 | 0 | 0 | met |
| bias_startup, 20 us ramp | 0.9 to 1.1 | 1.095 | 1.092 | 1.068 | met, with little margin |
| bias_startup, 1 ms ramp | 0.9 to 1.1 | 1.001 | 1.002 | 1.001 | met |
| startup_off, settled start-up current | at most 1 nA | 0.86 pA | 5.5 fA | 0.147 nA | met |
| por_stall_hold (held at 1.40 V) | at most 0.1 V | 0.28 uV | 0.33 uV | 0.29 uV | met |
| por_stall_between (held at 1.52 V), tt | at most 0.1 V | 0.30 uV | | | met |
| dip_hold | at most 0.1 V | 0.85 nV | 0.89 nV | 1.04 nV | met |
| model_agreement | at most 8 mV | | | | not built |

The function testbench also prints the reset timing. At tt, reset is released 266 us after the start of the power-up ramp, asserts 3.9 us after the start of the 1.35 V dip, and is released 213 us after the supply returns. The release delay after the dip is 120 us at ff_hot and 338 us at ss_cold. The least vref - vtap while the supply is below threshold is 37 mV at tt, 32 mV at ss_cold and 43 mV at ff_hot.

The startup_off row (the start-up branch's current 1 ms after the ramp), the por_stall rows and dip_hold are the project's own rows, from the design review.

## Set-up

You need ngspice, xschem, the sky130A PDK under `$PDK_ROOT` and the `signoff` command on the machine. On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, netlists the cells and runs the whole monitor at typical (the function testbench), printing its reset timing |
| `make test` | installs the Python packages, netlists the cells, runs the measurement tests with pytest, then `signoff run signoff/eritrip.toml`, whole |

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | monitored 1.8 V analog supply, which also powers the monitor |
| vss | ground | analog ground |
| trim0, trim1, trim2 | input, static | threshold trim, each step raises the threshold by about 16 mV, and the nominal code 3'b100 gives 1.50 V at typical |
| rst_n | output | active-low reset, valid from vdd = 1.0 V |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the five leaf cells as xschem schematics; their first versions were typed out by short scripts that were not kept, and the .sch files are now the sources, edited directly |
| `spice/eritrip.spice` | the top level, hand-written SPICE |
| `benches/` | one ngspice deck for each testbench of the sign-off configuration |
| `benches/blocks/` | block testbenches, run with `make block DECK=benches/blocks/NAME.sp CORNER=tt` |
| `measure/` | the measurements, run as each testbench's post script on the waveforms its deck writes |
| `tests/` | pytest tests of the measurements on synthetic waveforms in `tests/cases/`, made by `tests/cases/make_cases.py` |
| `tests/faults/` | planted faults, each a patch applied to a copy of the project |
| `signoff/` | the sign-off configuration, the project copy of the locked limits and the pending list |
| `doc/` | design review table and design notes |

## Testbenches

| Testbench | Stimulus | Figures | Rows |
|---|---|---|---|
| threshold | power-up, then a fast pass at 2 V/ms locates each edge, and a second run crosses a 30 mV window around each edge at 0.05 V/ms, measured on good | vth_fall, vth_rise, hysteresis | falling_threshold, threshold_sigma, hysteresis |
| quiescent | power-up, settle past the release delay, average of the supply current over the last 20 us of 1 ms | iq | quiescent_current |
| dip | settled at 1.8 V, step to 1.35 V with a 1 us edge | assert_time, hold_peak | assert_time, dip_hold |
| por | ramp from 0 V to vdd in {ramp_time} | rst_peak from vdd = 1.0 V to the later of vdd = 1.47 V and the last rise of good before the final rise of rst_n | por_hold |
| por_stall | 20 us ramp from 0 V to {stall_level}, held for 1.2 ms | rst_peak from vdd = 1.0 V to the end | por_stall_hold, por_stall_between |
| ripple | settled at 1.70 V, then 100 mVpp at 10 MHz for 50 us | rst_min over the ripple | ripple_immunity |
| function | power-up, 1.35 V dip and recovery, slow fall to 1.0 V held for 300 us, slow rise | errors (wrong states at 17 check times, and any rst_n above 0.1 V from 10 us after the supply falls below 1.45 V until it returns above 1.47 V), vref_margin, and the reset timing | function_typical, function |
| startup | the bias cell on its own ammeter, loaded by the reference, comparator, delay and divider cells, ramp from 0 V in {ramp_time} | ibias_ratio, the bias cell's current 50 us after the ramp over its value 1 ms later, each averaged over 5 us, and 0 below 5 nA settled; isu_settled, the start-up branch's current 1 ms after the ramp | bias_startup, startup_off |

The por_stall, dip_hold and function whole-waveform rows come from the design review and are the project's own rows. The model bench (model_agreement) is not built yet.

Each testbench drives the supply through 10 Ohm, drives the trim pins through 1 kOhm and loads rst_n with 1 pF. Reset counts as asserted below 0.1 V and as released above 90 % of vdd. The dip and ripple testbenches start from the settled operating point, and their post scripts fail the run unless reset is released at the start. Every post script also fails a run in which vtap, vref or vbp leaves the rails, which is how a false operating point of the resistor model shows.

The decks set trtol = 1, gear integration and reltol = 1e-4 (the ripple deck keeps the default reltol). With the defaults, the divider's res_xhigh_po model can jump to a false solution at hundreds of volts during the start-up kick (see the design notes). The power-up decks start from all nodes at 0 V.

The halving check of the threshold testbench's slow rate runs outside CI with `make rate-check` (ss_cold at 0, 27 and 70 C, at 0.05 and 0.025 V/ms). Its last run, with the testbench as committed, moved vth_fall by 0.9, 0.6 and 0.4 mV and vth_rise by 1.0, 1.1 and 1.0 mV.

## Run times

Each deck's time with `signoff sim signoff/eritrip.toml BENCH --corner CORNER -j 1` (one ngspice run at a time, post script included), on this project's 8-core development machine, with nothing else running. Pinned to one core with taskset, the threshold deck's ngspice run alone took 33 s, so one core is all that a run uses.

| Testbench | Condition | Time | Target |
|---|---|---|---|
| threshold | ss_cold, 0 C | 34 s | 20 s, missed (on the pending list) |
| quiescent | tt | 16 s | 60 s |
| dip | tt | 16 s | 60 s |
| por | tt, 20 us and 1 ms ramps | 18 s and 20 s | 60 s |
| por_stall | tt, 1.40 V | 14 s | 60 s |
| ripple | tt | 35 s | 60 s |
| function | tt | 44 s | 60 s |
| startup | tt, 20 us and 1 ms ramps | 16 s and 18 s | 60 s |

The whole CI run (`.ci/run` on a clean clone, with an empty HOME, pinned to 2 cores with taskset) took 932 s, against 30 minutes. It is the run that the results table quotes.

