* Eritrip monitor top level

.subckt eritrip vdd vss trim0 trim1 trim2 rst_n

* blocks
* bias core and reference in one cell, its core supply and start-up
* ports joined here, and clear from the delay's collapse detector, which
* empties the ready flag
xbiasref vdd vdd vss vbp ready vref vdd vss clear eritrip_biasref
xcomparator vdd vss vbp vtap vref_f good bad eritrip_comparator
xdelay vdd vss vbp good bad ready rst_n rst clear eritrip_delay

* rst selects the rising ratio whenever reset is asserted, so a supply that
* stops between the two thresholds at power-up keeps reset asserted
xdivider vdd vss trim0 trim1 trim2 rst vtap eritrip_divider

* vref reaches the comparator through a 100 us low-pass, which rides out the
* bias loop's slow recovery after a supply step. rst bypasses it, so power-up
* and the rising threshold see the live vref
xfilter vdd vss vref rst vref_f eritrip_vref_filter

* wire-load estimates between blocks
cwire_vbp vbp vss 20f
cwire_vref vref vss 10f
cwire_vref_f vref_f vss 10f
cwire_vtap vtap vss 10f
cwire_good good vss 5f
cwire_bad bad vss 5f
cwire_ready ready vss 5f
cwire_rst rst vss 10f
cwire_clear clear vss 10f

.ends eritrip
