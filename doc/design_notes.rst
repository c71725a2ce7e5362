Design notes
============

Each note gives a failure met while the design was brought up, its cause and the fix. Figures come from schematic runs at the corner named.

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

A pfet_01v8_lvt pair of W = 8 um, L = 8 um gave 2.25 mV of offset sigma in the comparator, about twice the figure expected from a single-device mismatch run. The pair is now W = 16 um, L = 8 um, for 2.3 mV with the mirror included. Its larger gates load the tap, and the divider's filter capacitor counts them.

False operating point of the divider
------------------------------------

At ss_cold, 0 C, in the HSPICE-compatible mode that the sign-off runs use, the divider's tap jumped from 0.23 V to 620 V in one 1 us time step, at vdd = 0.7 V during the bias start-up kick, and ran on to 5.3 kV. The tap then fed current back into the supply. The res_xhigh_po model's voltage coefficient makes a unit's resistance negative above roughly 7 V per um of length, so a second solution exists at hundreds of volts, and a large Newton step can land on it. The monitor decks now set trtol = 1, which shortens the steps while the circuit moves fast, and every post script fails a run in which vtap, vref or vbp leaves the rails. The block benches run in the same compatibility mode as the sign-off runs, because the default mode did not show the fault.

Threshold bench rate check
--------------------------

The threshold bench refuses a trip point that does not lie on the slow part of its ramp. It first took the slope of the supply at the sample of the trip, and the step that the comparator's switching current makes across the 10 Ohm source resistor read as 2.6 V/ms. The slope is now taken over 10 us around the trip.

A glitch of good after the falling edge at ss_cold, 0 C, was also read as the rising edge of the fast pass. The rising edge is now searched from the bottom of the ramp, and both slow windows are placed on the side where the fast pass lags.
