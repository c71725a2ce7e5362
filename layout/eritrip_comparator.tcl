# Comparator layout

set top eritrip_comparator
file mkdir build/layout

# Geometry helpers, all in um

proc grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc wire_v {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc wire_h {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square metal1 $x $y 0.36
    square metal2 $x $y 0.36
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

proc m1 {x y1 y2} {wire_v metal1 $x $y1 $y2 0.23}
proc m1h {y x1 x2} {wire_h metal1 $y $x1 $x2 0.23}
proc m3 {x y1 y2} {wire_v metal3 $x $y1 $y2 0.3}

# Devices from the kit's generators
#
# Each device is drawn centred in a cell of its own and placed by its centre.

array set device {}

proc device {name kind params} {
    global device
    cellname create $name
    load $name
    set merged [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    sky130::sky130_fd_pr__${kind}_draw $merged
    select top cell
    lassign [box values] x1 y1 x2 y2
    set half_x [expr {($x2 - $x1) * 0.005 / 2.0}]
    set half_y [expr {($y2 - $y1) * 0.005 / 2.0}]
    set l [dict get $merged l]
    set w [dict get $merged w]
    set contact [expr {[string match pfet* $kind] ? 0.32 : 0.275}]
    set device($name) [dict create half_x $half_x half_y $half_y l $l w $w \
        nf [dict get $merged nf] contact $contact \
        pitch [expr {$w + 2 * ($contact + 0.165) + 0.21}]]
}

proc place {name x y} {
    global device top
    load ${top}_build
    box values 0 0 0 0
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
    dict set device($name) x $x
    dict set device($name) y $y
}

proc field {name key} {
    global device
    return [dict get $device($name) $key]
}

# x of diffusion k and of gate i
proc diff_x {name k} {
    expr {[field $name x] + ($k - [field $name nf] / 2.0) * ([field $name l] + 0.29)}
}
proc gate_x {name i} {
    expr {[field $name x] + ($i - ([field $name nf] - 1) / 2.0) * ([field $name l] + 0.29)}
}

# y of the gate contact, the end of a source or drain strip, and the guard ring
proc gate_y {name side} {
    expr {[field $name y] + $side * ([field $name w] / 2.0 + [field $name contact])}
}
proc strip_y {name side} {
    expr {[field $name y] + $side * [field $name w] / 2.0}
}
proc ring_y {name side} {
    expr {[field $name y] + $side * ([field $name half_y] - 0.265)}
}
proc left {name} {expr {[field $name x] - [field $name half_x]}}
proc right {name} {expr {[field $name x] + [field $name half_x]}}

# Routing channels
#
# Nets run on metal2 tracks. The NMOS row and the pair reach their channel on
# metal1, the PMOS row between the channels on metal3, so that risers from the
# two sides of channel B never meet.

array set track {}
array set span {}

proc channel {name y0 nets} {
    global track
    set y $y0
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + 0.6}]
    }
}

proc extend {channel net x} {
    global span
    set key $channel,$net
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# Run metal1 from a point to the net's track
proc tap_m1 {channel net x y} {
    global track
    set ty $track($channel,$net)
    m1 $x $y $ty
    via1 $x $ty
    extend $channel $net $x
}

# Run metal3 from a metal1 point to the net's track, with a metal2 jog to
# column cx where the point is too close to a neighbour
proc tap_m3 {channel net x y {cx ""}} {
    global track
    if {$cx eq ""} {set cx $x}
    set ty $track($channel,$net)
    via1 $x $y
    if {$cx != $x} {wire_h metal2 $y $x $cx 0.36}
    via2 $cx $y
    m3 $cx $y $ty
    via2 $cx $ty
    extend $channel $net $cx
}

proc draw_tracks {} {
    global track span
    foreach key [array names span] {
        lassign $span($key) x1 x2
        wire_h metal2 $track($key) [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] 0.3
    }
}

cellname create ${top}_build

# Draw the devices
puts "drawing the devices"

set ring_bottom {guard 1 viagate 50 viagb 100}
set ring_top {guard 1 viagate 50 viagt 100}

# M1 (A) and M2 (B) as common-centroid fingers between dummies: D A A B B B B A A D
device pair pfet_01v8_lvt [dict merge $ring_top {w 8 l 8 nf 10}]

# M3 (A) and M4 (B) as common-centroid rows D A B B A D. Half of 2.85 um is off the 5 nm grid, so each
# row is 1.43 um and M3 and M4 come out 0.35 % wider than in the schematic.
device mirror nfet_01v8 [dict merge $ring_bottom {w 1.43 l 19 nf 1 m 6}]

# M5 (four fingers) and M7 (two fingers) share one array on vbp, with
# diffusions vdd tail vdd tail vdd out2 vdd
device source pfet_01v8_lvt [dict merge $ring_top {w 10 l 8 nf 6}]

device m9 pfet_01v8_lvt [dict merge $ring_top {w 4 l 8}]
device m13 pfet_01v8_lvt [dict merge $ring_top {w 0.6 l 0.7}]
device m15 pfet_01v8_lvt [dict merge $ring_top {w 1 l 1}]
device m18 pfet_01v8_lvt [dict merge $ring_top {w 3 l 8}]
device m20 pfet_01v8_lvt [dict merge $ring_top {w 0.42 l 8}]
device m21 pfet_01v8_lvt [dict merge $ring_top {w 0.44 l 8}]

device m6 nfet_01v8 [dict merge $ring_bottom {w 1.2 l 8}]
device m8 nfet_01v8 [dict merge $ring_bottom {w 0.42 l 8}]
device m16 nfet_01v8 [dict merge $ring_bottom {w 0.42 l 8}]
device m10 nfet_01v8 [dict merge $ring_bottom {w 0.84 l 8}]
device m11 nfet_01v8 [dict merge $ring_bottom {w 0.42 l 8}]
device m17 nfet_01v8 [dict merge $ring_bottom {w 0.42 l 8}]
device m22 nfet_01v8 [dict merge $ring_bottom {w 0.42 l 8}]
device m19 nfet_01v8 [dict merge $ring_bottom {w 0.42 l 8}]
device m12 nfet_01v8 [dict merge $ring_bottom {w 0.42 l 1}]
device m14 nfet_01v8 [dict merge $ring_bottom {w 0.42 l 0.15}]

# Place the NMOS row on a common vss rail
puts "placing the rows"

set row_start 3.2
set x $row_start
set nmos_row {mirror m6 m8 m16 m10 m11 m17 m22 m19 m12 m14}
set nmos_height 0
foreach name $nmos_row {
    set half_x [field $name half_x]
    set half_y [field $name half_y]
    place $name [expr {$x + $half_x}] $half_y
    set x [expr {$x + 2 * $half_x + 0.4}]
    set nmos_height [expr {max($nmos_height, 2 * $half_y)}]
}
set nmos_end $x

# Lay out channel B above the NMOS row

set channel_b [expr {$nmos_height + 1.0}]
set nets_b {out1 mirror tail vss vdd stack sink clamp level hgate out2 vbp bad good}
channel b $channel_b $nets_b
set channel_b_top [expr {$channel_b + 0.6 * ([llength $nets_b] - 1)}]

# Place the PMOS row, tops aligned, vdd wells first

set pmos_top [expr {$channel_b_top + 1.0 + 2 * [field source half_y]}]
set x $row_start
foreach name {source m9 m13 m15 m18 m20 m21} {
    set half_x [field $name half_x]
    place $name [expr {$x + $half_x}] [expr {$pmos_top - [field $name half_y]}]
    set x [expr {$x + 2 * $half_x + 1.4}]
}
set pmos_end $x

# Lay out channel A and place the pair above it

set channel_a [expr {$pmos_top + 1.0}]
channel a $channel_a {tail out1 mirror inn inp}
set pair_bottom [expr {$channel_a + 0.6 * 4 + 1.0}]
place pair [expr {$row_start + [field pair half_x]}] [expr {$pair_bottom + [field pair half_y]}]

load ${top}_build

# Wire the pair
puts "wiring"

foreach k {0 1 3 5 7 9 10} {
    m1 [diff_x pair $k] [strip_y pair 1] [ring_y pair 1]
}
foreach i {0 9} {
    m1 [gate_x pair $i] [gate_y pair 1] [ring_y pair 1]
}
foreach {k net} {2 mirror 8 mirror 4 out1 6 out1} {
    tap_m1 a $net [diff_x pair $k] [strip_y pair -1]
}
foreach {i net} {1 inn 2 inn 7 inn 8 inn 3 inp 4 inp 5 inp 6 inp} {
    tap_m1 a $net [gate_x pair $i] [gate_y pair -1]
}
tap_m1 a tail [diff_x pair 0] [strip_y pair -1]

# Wire the mirror rows: dummies to vss, gates to mirror, M3 diode

set rows {}
for {set j 0} {$j < 6} {incr j} {
    lappend rows [expr {[field mirror y] + ($j - 2.5) * [field mirror pitch]}]
}
set drain [diff_x mirror 0]
set source [diff_x mirror 1]
set centre [field mirror x]
set half_w [expr {[field mirror w] / 2.0}]
set gate_offset [expr {$half_w + [field mirror contact]}]
set bypass [expr {[left mirror] - 0.3}]

m1 $source [ring_y mirror -1] $track(b,vss)
via1 $source $track(b,vss)
extend b vss $source
m1h [lindex $rows 0] $drain $source
m1h [lindex $rows 5] $drain $source
m1 $centre [expr {[lindex $rows 0] - $gate_offset}] [ring_y mirror -1]
m1h [expr {[lindex $rows 5] + $gate_offset}] $centre $source
m1 $centre [expr {[lindex $rows 1] - $gate_offset}] [expr {[lindex $rows 4] + $gate_offset}]
m1h [lindex $rows 1] $bypass $centre
m1h [lindex $rows 4] $bypass $centre
tap_m1 b mirror $bypass [lindex $rows 1]
m1 $drain [lindex $rows 2] [lindex $rows 3]
tap_m3 b out1 $drain [lindex $rows 3]

# Wire the single NMOS devices: up to channel B or down to the rail

proc nmos {name left gate right} {
    foreach {terminal net} [list 0 $left 1 $right] {
        set x [diff_x $name $terminal]
        if {$net eq "vss"} {
            m1 $x [strip_y $name -1] [ring_y $name -1]
        } else {
            tap_m1 b $net $x [strip_y $name 1]
        }
    }
    tap_m1 b $gate [gate_x $name 0] [gate_y $name 1]
}

nmos m6 out2 out1 vss
nmos m8 tail clamp out1
nmos m16 tail clamp mirror
nmos m10 clamp clamp stack
nmos m11 stack stack vss
nmos m17 vdd clamp level
nmos m22 hgate stack sink
nmos m19 sink stack vss
nmos m12 bad out2 vss

# M14 is too short for risers beside its gate contacts, so its drain and
# source leave sideways first
set x [diff_x m14 0]
set jog [expr {$x - 0.45}]
m1h [field m14 y] $jog $x
tap_m1 b good $jog [field m14 y]
set x [diff_x m14 1]
set jog [expr {$x + 0.45}]
m1h [field m14 y] $x $jog
m1 $jog [field m14 y] [ring_y m14 -1]
tap_m1 b bad [gate_x m14 0] [gate_y m14 1]

# Widen the unused lower gate contact of M14 to the minimum metal1 area
set y [gate_y m14 -1]
rect metal1 [expr {[field m14 x] - 0.3}] [expr {$y - 0.115}] [expr {[field m14 x] + 0.3}] [expr {$y + 0.115}]

# Join the NMOS rings on the vss rail
wire_h metal1 [ring_y mirror -1] [left mirror] $nmos_end 0.34

# Wire M5 and M7: sources to the vdd ring, tails up, out2 down, gates on vbp

foreach k {0 2 4 6} {
    m1 [diff_x source $k] [strip_y source 1] [ring_y source 1]
}
foreach k {1 3} {
    tap_m3 a tail [diff_x source $k] [expr {[strip_y source 1] - 0.18}]
}
tap_m3 b out2 [diff_x source 5] [expr {[strip_y source -1] + 0.18}]
m1h [gate_y source -1] [gate_x source 0] [gate_x source 5]
tap_m3 b vbp [gate_x source 0] [gate_y source -1]

# Wire the small PMOS devices

proc pmos_source {name terminal} {
    m1 [diff_x $name $terminal] [strip_y $name 1] [ring_y $name 1]
}

pmos_source m9 1
tap_m3 b clamp [diff_x m9 0] [expr {[strip_y m9 -1] + 0.18}]
tap_m3 b vbp [gate_x m9 0] [gate_y m9 -1]

pmos_source m13 1
tap_m3 b bad [diff_x m13 0] [expr {[strip_y m13 -1] + 0.18}] [expr {[diff_x m13 0] - 0.4}]
tap_m3 b out2 [gate_x m13 0] [gate_y m13 -1]

pmos_source m15 1
tap_m3 b good [diff_x m15 0] [expr {[strip_y m15 -1] + 0.18}] [expr {[diff_x m15 0] - 0.4}]
tap_m3 b bad [gate_x m15 0] [gate_y m15 -1]

# M18 is diode connected, with its well on level
pmos_source m18 1
m1h [gate_y m18 -1] [diff_x m18 0] [gate_x m18 0]
m1 [diff_x m18 0] [gate_y m18 -1] [strip_y m18 -1]
tap_m3 b hgate [diff_x m18 0] [expr {[strip_y m18 -1] + 0.18}]
tap_m3 b level [diff_x m18 1] [expr {[strip_y m18 -1] + 0.18}]

# M20 and M21 sit in wells on their sources
foreach {name well} {m20 out1 m21 mirror} {
    pmos_source $name 1
    tap_m3 b vss [diff_x $name 0] [field $name y]
    tap_m3 b $well [diff_x $name 1] [field $name y]
    tap_m3 b hgate [gate_x $name 0] [gate_y $name -1]
}

# Join the vdd rings on a rail, and take vdd down to channel B
set vdd_rail [ring_y source 1]
set vdd_drop [expr {$row_start - 0.6}]
wire_h metal1 $vdd_rail $vdd_drop [right m15] 0.34
tap_m3 b vdd $vdd_drop $vdd_rail

# Link the channels on metal3 left of the rows
foreach {net x} {tail 0.5 out1 1.2 mirror 1.9} {
    via2 $x $track(a,$net)
    m3 $x $track(a,$net) $track(b,$net)
    via2 $x $track(b,$net)
    extend a $net $x
    extend b $net $x
}

# Draw the Miller capacitor: a 1 um by 1 um capm box on an out2 plate, and
# its top plate on metal4 through a via to an out1 column

set cap_x [expr {$pmos_end + 1.5}]
set cap_y [expr {$track(b,good) + 3.0}]
square metal3 $cap_x $cap_y 1.4
square mimcap $cap_x $cap_y 1.0
square mimcc $cap_x $cap_y 0.6
square metal4 $cap_x $cap_y 0.61
m3 $cap_x [expr {$cap_y - 0.7}] $track(b,out2)
via2 $cap_x $track(b,out2)
extend b out2 $cap_x
set top_plate [expr {$cap_x + 2.2}]
wire_h metal4 $cap_y $cap_x $top_plate 0.61
square metal4 $top_plate $cap_y 0.65
square metal3 $top_plate $cap_y 0.65
square via3 $top_plate $cap_y 0.32
m3 $top_plate $cap_y $track(b,out1)
via2 $top_plate $track(b,out1)
extend b out1 $top_plate

draw_tracks

# Flatten, label the ports and write the views
puts "writing build/layout/$top.mag and .gds"

flatten $top
load $top

set ports [list \
    vdd metal1 [expr {[right source] + 0.7}] $vdd_rail \
    vss metal1 [expr {[right mirror] + 0.2}] [ring_y mirror -1] \
    vbp metal2 [expr {[lindex $span(b,vbp) 0] - 0.25}] $track(b,vbp) \
    inp metal2 [expr {[lindex $span(a,inp) 0] - 0.25}] $track(a,inp) \
    inn metal2 [expr {[lindex $span(a,inn) 0] - 0.25}] $track(a,inn) \
    good metal2 [expr {[lindex $span(b,good) 1] + 0.25}] $track(b,good) \
    bad metal2 [expr {[lindex $span(b,bad) 1] + 0.25}] $track(b,bad)]
set index 1
foreach {name layer x y} $ports {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
    incr index
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "%s: %.2f um by %.2f um" $top [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]

# write from the build folder, so that the cell keeps its bare name
cd build/layout
save $top
gds write $top.gds
quit -noprompt
