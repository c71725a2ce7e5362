# Eritrip bias core and reference layout

# matched unit sizes
set unit_w 8.0
set unit_l 8.0
set res_l 100.0

# array pitches
set unit_pitch_x [expr {$unit_l + 2.0}]
set unit_pitch_y [expr {$unit_w + 1.6}]
set res_pitch 1.5

# wiring
set lead_w 0.3
set band_pitch 0.55
set trunk_w 0.4
set trunk_pitch 1.0

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

source [file join $root layout geometry.tcl]

# Extend the m1 pad of a via1 past the cut along the m1 wire that it lands
# on (v for a vertical wire, h for a horizontal one), because the rule asks
# for the wider enclosure on two opposite sides.
proc via1 {x y {along v}} {
    if {$along eq "v"} {set ex 0.13; set ey 0.165} else {set ex 0.165; set ey 0.13}
    rect m1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    rect m2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
proc via3 {x y} {rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# draw a vertical m1 stub with a via1 at its far end
proc stub {x y_from y_to} {
    set ext [expr {$y_to > $y_from ? 0.2 : -0.2}]
    rect m1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y_to + $ext}]
    via1 $x $y_to
}

proc bbox_of {rects {skip {checkpaint comment}}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer in $skip} {continue}
        foreach r $list {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Draw one device with the kit's generator into its own cell and return its
# channel, contact columns and gate contacts in the cell's coordinates.
proc make_fet {name device params} {
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    save $name
    set rects [read_rects $name.mag]
    set channels {}
    foreach layer {pmoslvt pmos nmos nmoslvt} {
        if {[dict exists $rects $layer]} {set channels [dict get $rects $layer]}
    }
    set channels [lsort -real -index 0 $channels]
    set ch_y1 [lindex $channels 0 1]
    set ch_y2 [lindex $channels 0 3]
    set columns {}
    set gates {}
    foreach r [dict get $rects viali] {
        lassign $r x1 y1 x2 y2
        set cy [expr {($y1 + $y2) / 2.0}]
        if {$cy > $ch_y2 || $cy < $ch_y1} {
            lappend gates [list [expr {($x1 + $x2) / 2.0}] $cy $x1 $x2]
        } else {
            lappend columns [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        }
    }
    puts "drew $name: [llength $channels] fingers"
    return [dict create name $name channels $channels ch_y1 $ch_y1 ch_y2 $ch_y2 \
        columns [lsort -real -index 0 $columns] gates [lsort -real -index 0 $gates] \
        bbox [bbox_of $rects]]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Leads run in m2 to the trunk of their net in the routing channel.
set left_leads {}
set right_leads {}
proc lead {net y x} {
    global left_leads
    lappend left_leads [list $net $y $x]
}

# generate the device cells
puts "generating devices"
set p_top [make_fet biasref_pu_top sky130_fd_pr__pfet_01v8_lvt \
    [list w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]]
set p_bot [make_fet biasref_pu_bot sky130_fd_pr__pfet_01v8_lvt \
    [list w $unit_w l $unit_l nf 1 guard 0 topc 0 botc 1]]
set n_top [make_fet biasref_nu_top sky130_fd_pr__nfet_01v8 \
    [list w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]]

set pmos_misc {
    {XMC1 sky130_fd_pr__pfet_01v8_lvt 5 0.5 8 {c1 emit} vbg}
    {XMC2 sky130_fd_pr__pfet_01v8_lvt 5 0.5 8 {c2 vref} vbg}
    {MPC sky130_fd_pr__pfet_01v8_lvt 5 0.5 16 {md vbn} vbp}
    {MPR sky130_fd_pr__pfet_01v8_lvt 4 8 1 {vddb det} vbp}
    {MPL sky130_fd_pr__pfet_01v8_lvt 2 8 1 {vddb lag} vbp}
    {MPI1 sky130_fd_pr__pfet_01v8_lvt 0.42 1 1 {vddb lagb} lag}
    {MPA1 sky130_fd_pr__pfet_01v8_lvt 0.42 1 1 {vddb kick} det}
    {MPA2 sky130_fd_pr__pfet_01v8_lvt 0.42 1 1 {vddb kick} lagb}
    {MPI2 sky130_fd_pr__pfet_01v8_lvt 0.42 1 1 {vddb ready} kick}
    {MSP sky130_fd_pr__pfet_01v8_lvt 0.42 8 1 {start_source vbn} ready}
}
set nmos_misc {
    {MNC sky130_fd_pr__nfet_01v8_lvt 5 0.5 32 {kd vbp} vbn}
    {MNS1 sky130_fd_pr__nfet_01v8 4 8 1 {ssrc det} vbn}
    {MNCLD sky130_fd_pr__nfet_01v8 0.42 0.5 1 {vss det} clear}
    {MNL sky130_fd_pr__nfet_01v8 3 8 1 {vss lag} vbn}
    {MNI1 sky130_fd_pr__nfet_01v8 0.42 1 1 {vss lagb} lag}
    {MNA2 sky130_fd_pr__nfet_01v8 0.42 1 1 {vss nand} lagb}
    {MNA1 sky130_fd_pr__nfet_01v8 0.42 1 1 {nand kick} det}
    {MNI2 sky130_fd_pr__nfet_01v8 1 0.5 1 {vss ready} kick}
    {MSU sky130_fd_pr__nfet_01v8 0.42 6 1 {start_sink vbp} kick}
}
set misc_geometry [dict create]
foreach spec [concat $pmos_misc $nmos_misc] {
    lassign $spec name device w l nf
    dict set misc_geometry $name [make_fet biasref_[string tolower $name] $device \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
}

file delete -force biasref_runit.mag
load biasref_runit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_xhigh_po_0p69_draw \
    [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p69_defaults] [list l $res_l guard 0]]
save biasref_runit
set pads [lsort -real -index 1 [dict get [read_rects biasref_runit.mag] viali]]
set res_pad_bottom [expr {[lindex $pads 0 1] - 0.06}]
set res_pad_top [expr {[lindex $pads 1 3] + 0.06}]
puts "drew the unit resistor, pads at $res_pad_bottom and $res_pad_top"

proc make_mim {name w l} {
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    save $name
    set rects [read_rects $name.mag]
    puts "drew $name"
    return [dict create name $name plate [bbox_of $rects {checkpaint comment metal4 via3 mimcap mimcapcontact}] \
        cap [bbox_of [dict create a [dict get $rects mimcap]]] \
        top [bbox_of [dict create a [dict get $rects mimcapcontact]]] \
        via [bbox_of [dict create a [dict get $rects via3]]]]
}
set cf [make_mim biasref_cf 19.5 19.5]
set cd [make_mim biasref_cd 5 5]

load biasref_tree -silent

# Place one matched unit with its channel centred at x y.
proc unit {geo x y} {
    set ch [lindex [dict get $geo channels] 0]
    set cx [expr {([lindex $ch 0] + [lindex $ch 2]) / 2.0}]
    set cy [expr {([lindex $ch 1] + [lindex $ch 3]) / 2.0}]
    set dx [expr {$x - $cx}]
    set dy [expr {$y - $cy}]
    place [dict get $geo name] $dx $dy
    set columns {}
    foreach c [dict get $geo columns] {
        lappend columns [expr {[lindex $c 0] + $dx}]
    }
    set c0 [lindex [dict get $geo columns] 0]
    set g [lindex [dict get $geo gates] 0]
    return [dict create left [lindex $columns 0] right [lindex $columns 1] \
        col_y1 [expr {[lindex $c0 1] + $dy}] col_y2 [expr {[lindex $c0 2] + $dy}] \
        gate_x [expr {[lindex $g 0] + $dx}] gate_y [expr {[lindex $g 1] + $dy}]]
}

# Tie a dummy's gate to its left contact column.
proc tie_gate {u} {
    set x [dict get $u left]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $u col_y2] - 0.3}] \
        [expr {$x + 0.6}] [expr {[dict get $u gate_y] + 0.115}]
}

# m1 bridge between the right column of one unit and the left column of the next
proc bridge {u v y} {
    rect m1 [expr {[dict get $u right] - 0.115}] [expr {$y - 0.25}] \
        [expr {[dict get $v left] + 0.115}] [expr {$y + 0.25}]
}

# Vertical well or substrate tap in diffusion and li, tied up to m2 only at
# the given heights, so that m1 bridges may cross it elsewhere.
# Tap columns at both sides of an array and between every two of its
# columns, tied to the rail's leads that cross the array.
proc tap_array {kind rail left right slots bottom top} {
    global left_leads px0 unit_pitch_x
    set ties {}
    foreach entry $left_leads {
        lassign $entry net y
        if {$net eq $rail && $y > $bottom && $y < $top} {lappend ties $y}
    }
    set xs [list $left $right]
    for {set s 0} {$s < $slots - 1} {incr s} {
        lappend xs [expr {$px0 + ($s + 0.5) * $unit_pitch_x}]
    }
    foreach x $xs {tap_column $kind $x $bottom $top $ties}
}

proc tap_column {kind x y1 y2 ties} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    foreach y $ties {
        mcon $x $y
        via1 $x $y
    }
}

# PMOS array
#
# Each tile holds three unit slots, and the tiles are point-symmetric about
# the centre tile. D and M are the diode and output stacks of the vbp mirror,
# P2 a stack of the copy I2, P1 one unit of the copy I1 between two dummies,
# and X three dummies.
puts "placing the PMOS array"
set ptiles {
    {X  P2 X}
    {D  M  P2}
    {M  P2 D}
    {P2 D  M}
    {D  M  P2}
    {M  P2 D}
    {P1 D  M}
    {P2 P2 P2}
    {M  D  P1}
    {D  P2 M}
    {P2 M  D}
    {M  D  P2}
    {D  P2 M}
    {P2 M  D}
    {X  P2 X}
}
set ptrack_nets {vdd c1 vddb vbp md c2}
set ptile_rows [llength $ptiles]
set pslots 11
set prows [expr {$ptile_rows + 2}]
set px0 0.0
set py0 0.0
set pdiff_half [expr {$unit_l / 2.0 + 0.29}]
set p_left_tap [expr {$px0 - $pdiff_half - 1.5}]
set p_right_tap [expr {$px0 + ($pslots - 1) * $unit_pitch_x + $pdiff_half + 1.5}]
set lead_start [expr {$p_left_tap - 0.5}]

# Spread a row's nets over the height of its units, or put the rail of a
# dummy row on its centre line, and lead each track to the channel.
proc row_tracks {real nets rail y ybot} {
    global unit_w lead_start
    set track_y [dict create]
    if {$real} {
        set n [llength $nets]
        for {set k 0} {$k < $n} {incr k} {
            dict set track_y [lindex $nets $k] [expr {$ybot + $unit_w * ($k + 0.5) / $n}]
        }
    } else {
        dict set track_y $rail $y
    }
    dict for {net track} $track_y {lead $net $track $lead_start}
    return $track_y
}

for {set q 0} {$q < $prows} {incr q} {
    set y [expr {$py0 + $q * $unit_pitch_y}]
    set ybot [expr {$y - $unit_w / 2.0}]
    set real [expr {$q > 0 && $q < $prows - 1}]

    # assign the row tracks
    set track_y [row_tracks $real $ptrack_nets vddb $y $ybot]

    # give every slot its tile letter and its place in the tile
    set kinds {}
    for {set s 0} {$s < $pslots} {incr s} {
        if {!$real || $s == 0 || $s == $pslots - 1} {
            lappend kinds [list X 0]
        } else {
            set tile [lindex $ptiles [expr {$q - 1}] [expr {($s - 1) / 3}]]
            lappend kinds [list $tile [expr {($s - 1) % 3}]]
        }
    }

    set units {}
    for {set s 0} {$s < $pslots} {incr s} {
        set x [expr {$px0 + $s * $unit_pitch_x}]
        lassign [lindex $kinds $s] tile slot
        if {$tile eq "P2" || ($tile eq "P1" && $slot == 1)} {
            set u [unit $p_bot $x $y]
        } else {
            set u [unit $p_top $x $y]
        }
        lappend units $u
    }

    # stacks run from supply to output, left to right in the upper half and
    # right to left in the lower half, so that each tile mirrors its partner
    set forward [expr {$q > $prows / 2 || ($q == $prows / 2)}]
    for {set s 0} {$s < $pslots} {incr s} {
        set u [lindex $units $s]
        lassign [lindex $kinds $s] tile slot
        set is_dummy [expr {$tile eq "X" || ($tile eq "P1" && $slot != 1)}]
        if {$is_dummy} {
            tie_gate $u
            foreach side {left right} {
                via1 [dict get $u $side] [dict get $track_y vddb]
            }
            continue
        }
        switch $tile {
            D  {set supply vddb; set output vbp; set gate vbp}
            M  {set supply vddb; set output md; set gate vbp}
            P2 {set supply vdd; set output c2; set gate vbg}
            P1 {set supply vdd; set output c1; set gate vbg}
        }
        if {$gate eq "vbp"} {
            lappend vbp_gates($q) [dict get $u gate_x]
            set vbp_line($q) [dict get $u gate_y]
        } else {
            lappend vbg_gates($q) [dict get $u gate_x]
            set vbg_line($q) [dict get $u gate_y]
        }
        if {$forward} {set left_net $supply; set right_net $output} else {set left_net $output; set right_net $supply}
        if {$tile ne "P1" && $slot < 2} {bridge $u [lindex $units [expr {$s + 1}]] $y}
        if {$tile eq "P1" || $slot == 0} {via1 [dict get $u left] [dict get $track_y $left_net]}
        if {$tile eq "P1" || $slot == 2} {via1 [dict get $u right] [dict get $track_y $right_net]}
    }
}

# tie the gate lines, vbp above each row and vbg below
for {set q 1} {$q < $prows - 1} {incr q} {
    if {[info exists vbp_gates($q)]} {
        foreach x $vbp_gates($q) {via1 $x $vbp_line($q) h}
        lead vbp $vbp_line($q) $lead_start
    }
    if {[info exists vbg_gates($q)]} {
        foreach x $vbg_gates($q) {via1 $x $vbg_line($q) h}
        lead vbg $vbg_line($q) $lead_start
    }
}

set p_top_edge [expr {$py0 + ($prows - 1) * $unit_pitch_y + $unit_w / 2.0 + 0.6}]
set p_bottom_edge [expr {$py0 - $unit_w / 2.0 - 0.6}]

# tap the n-well between every two columns and at both sides
tap_array n vddb $p_left_tap $p_right_tap $pslots $p_bottom_edge $p_top_edge
puts "PMOS array done"

# Row of assorted devices with a gate band above and a contact band below.
# Every contact column gets an m1 stub down to the track of its net, every
# gate an m1 stub up to the track of its net.
proc misc_row {specs geometry x0 top tap supply} {
    global band_pitch lead_start
    set gate_nets {}
    set column_nets {}
    set wmax 0
    foreach spec $specs {
        lassign $spec name device w l nf nets gate
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net $nets {if {$net ni $column_nets} {lappend column_nets $net}}
        set wmax [expr {max($wmax, $w)}]
    }

    # gate band from the top down, then the devices, then the contact band
    set gate_y [dict create]
    set y [expr {$top - 0.5}]
    foreach net $gate_nets {
        dict set gate_y $net $y
        set y [expr {$y - $band_pitch}]
    }
    set channel_bottom [expr {$y - 1.0 - $wmax - 0.6}]
    set y [expr {$channel_bottom - 1.2}]
    set column_y [dict create]
    foreach net $column_nets {
        dict set column_y $net $y
        set y [expr {$y - $band_pitch}]
    }
    set bottom $y

    set x $x0
    set xmin [dict create]
    foreach spec $specs {
        lassign $spec name device w l nf nets gate
        set geo [dict get $geometry $name]
        lassign [dict get $geo bbox] bx1 by1 bx2 by2
        set dx [expr {$x - $bx1}]
        set dy [expr {$channel_bottom - [dict get $geo ch_y1]}]
        place [dict get $geo name] $dx $dy
        set index 0
        foreach c [dict get $geo columns] {
            lassign $c cx cy1 cy2
            set net [lindex $nets [expr {$index % 2}]]
            set sx [expr {$cx + $dx}]
            stub $sx [expr {$cy1 + $dy + 0.1}] [dict get $column_y $net]
            if {![dict exists $xmin $net]} {dict set xmin $net $sx}
            incr index
        }
        set gates [dict get $geo gates]
        set gy [expr {[lindex $gates 0 1] + $dy}]
        set gx1 [expr {[lindex $gates 0 2] + $dx}]
        set gx2 [expr {[lindex $gates end 3] + $dx}]
        if {[llength $gates] > 1} {
            rect m1 $gx1 [expr {$gy - 0.115}] $gx2 [expr {$gy + 0.115}]
        }
        set sx [expr {($gx1 + $gx2) / 2.0}]
        stub $sx [expr {$gy - 0.1}] [dict get $gate_y $gate]
        if {![dict exists $xmin $gate/g]} {dict set xmin $gate/g $sx}
        set x [expr {$x + $bx2 - $bx1 + 1.5}]

        # tap in the gap after each device
        set tx [expr {$x - 0.75}]
        set ty [expr {$channel_bottom + 0.5}]
        tap_column $tap $tx $channel_bottom [expr {$channel_bottom + 1.0}] {}
        mcon $tx $ty
        rect m1 [expr {$tx - 0.13}] [expr {$ty + 0.145}] [expr {$tx + 0.13}] [expr {$ty - 0.2}]
        stub $tx [expr {$ty - 0.1}] [dict get $column_y $supply]
    }
    dict for {net y} $gate_y {lead $net $y $lead_start}
    dict for {net y} $column_y {lead $net $y $lead_start}
    return [list $channel_bottom [expr {$channel_bottom + $wmax}] $bottom $x]
}

puts "placing the assorted PMOS devices"
set top [expr {$p_bottom_edge - 0.4}]
lassign [misc_row $pmos_misc $misc_geometry $px0 $top n vddb] pm_ch_bottom pm_ch_top pm_bottom pm_right

set nwell_box [list [expr {$p_left_tap - 1.0}] [expr {$pm_ch_bottom - 1.2}] \
    [expr {max($p_right_tap, $pm_right) + 1.0}] [expr {$p_top_edge + 1.0}]]
rect nwell {*}$nwell_box

puts "placing the assorted NMOS devices"
set top [expr {min([lindex $nwell_box 1] - 2.0, $pm_bottom - 1.0)}]
lassign [misc_row $nmos_misc $misc_geometry $px0 $top p vss] nm_ch_bottom nm_ch_top nm_bottom nm_right

# NMOS array
#
# The K pair is drawn as the MN0 stacks of three units (S) and the 32 units
# of MNK (K), point-symmetric about the centre of the array, with X a dummy.
puts "placing the NMOS array"
set nrows_pattern {
    {K S S S K K K K X}
    {K K K S S S K K K}
    {X K K K K S S S K}
    {K S S S K K K K X}
    {K K K S S S K K K}
    {X K K K K S S S K}
}
set ntrack_nets {vss vbn kd nsrc}
set nslots 11
set nrows [expr {[llength $nrows_pattern] + 2}]
set ny0 [expr {$nm_bottom - 1.5 - ($nrows - 1) * $unit_pitch_y - $unit_w / 2.0}]
set n_left_tap $p_left_tap
set n_right_tap $p_right_tap
for {set q 0} {$q < $nrows} {incr q} {
    set y [expr {$ny0 + $q * $unit_pitch_y}]
    set ybot [expr {$y - $unit_w / 2.0}]
    set real [expr {$q > 0 && $q < $nrows - 1}]
    set track_y [row_tracks $real $ntrack_nets vss $y $ybot]
    if {$real} {
        set pattern [lindex $nrows_pattern [expr {$q - 1}]]
    }
    set units {}
    set kinds {}
    for {set s 0} {$s < $nslots} {incr s} {
        lappend units [unit $n_top [expr {$px0 + $s * $unit_pitch_x}] $y]
        if {!$real || $s == 0 || $s == $nslots - 1} {
            lappend kinds X
        } else {
            lappend kinds [lindex $pattern [expr {$s - 1}]]
        }
    }
    set stack_slot 0
    for {set s 0} {$s < $nslots} {incr s} {
        set u [lindex $units $s]
        set kind [lindex $kinds $s]
        if {$kind eq "X"} {
            tie_gate $u
            foreach side {left right} {via1 [dict get $u $side] [dict get $track_y vss]}
            continue
        }
        lappend gates($q) [dict get $u gate_x]
        set gate_line($q) [dict get $u gate_y]
        set forward [expr {2 * $q < $nrows - 1 || (2 * $q == $nrows - 1 && $s < $nslots / 2)}]
        if {$kind eq "K"} {
            if {$forward} {set a nsrc; set b kd} else {set a kd; set b nsrc}
            via1 [dict get $u left] [dict get $track_y $a]
            via1 [dict get $u right] [dict get $track_y $b]
            continue
        }
        if {$stack_slot < 2} {bridge $u [lindex $units [expr {$s + 1}]] $y}

        # a stack keeps the direction of its first unit
        if {$stack_slot == 0} {set stack_forward $forward}
        if {$stack_forward} {set a vss; set b vbn} else {set a vbn; set b vss}
        if {$stack_slot == 0} {via1 [dict get $u left] [dict get $track_y $a]}
        if {$stack_slot == 2} {via1 [dict get $u right] [dict get $track_y $b]}
        set stack_slot [expr {($stack_slot + 1) % 3}]
    }
}
for {set q 1} {$q < $nrows - 1} {incr q} {
    foreach x $gates($q) {via1 $x $gate_line($q) h}
    lead vbn $gate_line($q) $lead_start
}
set n_top_edge [expr {$ny0 + ($nrows - 1) * $unit_pitch_y + $unit_w / 2.0 + 0.6}]
set n_bottom_edge [expr {$ny0 - $unit_w / 2.0 - 0.6}]
tap_array p vss $n_left_tap $n_right_tap $nslots $n_bottom_edge $n_top_edge
puts "NMOS array done"

# place the pnp pair and the filter capacitors
puts "placing the pnp pair and the capacitors"
set base_y [expr {$n_bottom_edge - 24.0}]
set pnp_pitch 5.0
foreach qx [list $px0 [expr {$px0 + $pnp_pitch}]] {
    set qy $base_y
    box values [um $qx] [um $qy] [um $qx] [um $qy]
    sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68_draw [sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68_defaults]

    # tie base and collector to vss through the left sides of their rings
    mcon [expr {$qx + 0.385}] [expr {$qy + 2.0}]
    mcon [expr {$qx + 1.125}] [expr {$qy + 2.0}]
    rect m1 [expr {$qx + 0.24}] [expr {$qy + 1.855}] [expr {$qx + 1.27}] [expr {$qy + 2.145}]
    rect m1 [expr {$qx + 0.24}] [expr {$qy + 0.45}] [expr {$qx + 0.53}] [expr {$qy + 2.145}]
    via1 [expr {$qx + 0.385}] [expr {$qy + 0.6}]
    lead vss [expr {$qy + 0.6}] [expr {$qx + 0.1}]
    via1 [expr {$qx + 1.99}] [expr {$qy + 2.2}]
    lead emit [expr {$qy + 2.2}] [expr {$qx + 1.7}]
}

# Place a MIM capacitor, tap its bottom plate beside its contact strip and
# bring its top plate out on m4 to the left and down to m2.
proc mim {geo x y bottom_net top_net bottom_lead top_lead} {
    lassign [dict get $geo plate] mx1 my1 mx2 my2
    lassign [dict get $geo cap] cx1 cy1 cx2 cy2
    lassign [dict get $geo via] vx1 vy1 vx2 vy2
    set dx [expr {$x - $mx1}]
    set dy [expr {$y - $my1}]
    place [dict get $geo name] $dx $dy
    set bx [expr {($cx2 + $vx1) / 2.0 + $dx}]
    via2 $bx $bottom_lead
    lead $bottom_net $bottom_lead [expr {$bx - 0.3}]
    set left [expr {$mx1 + $dx}]
    rect m4 [expr {$left - 2.0}] [expr {$top_lead - 0.5}] [expr {$cx1 + $dx + 2.0}] [expr {$top_lead + 0.5}]
    via3 [expr {$left - 1.5}] $top_lead
    rect m3 [expr {$left - 2.9}] [expr {$top_lead - 0.3}] [expr {$left - 1.2}] [expr {$top_lead + 0.3}]
    via2 [expr {$left - 2.6}] $top_lead
    lead $top_net $top_lead [expr {$left - 2.9}]
    return [expr {$mx2 + $dx}]
}
set right [mim $cd [expr {$px0 + 10.0}] [expr {$base_y + 6.0}] vss det [expr {$base_y + 8.0}] [expr {$base_y + 10.0}]]
set right [mim $cf [expr {$right + 6.0}] $base_y vss vref [expr {$base_y + 15.0}] [expr {$base_y + 18.0}]]

set left_top [expr {$p_top_edge + 1.0}]
set left_bottom [expr {$base_y - 0.5}]

# set out the routing channel, one m3 trunk for each net
puts "routing"
set right_edge [expr {max($pm_right, $nm_right, $p_right_tap + 1.0, $right + 1.0)}]
set trunk_nets {vdd vddb vss vbp vbg vbn md kd nsrc c1 c2 emit vref det ssrc lag lagb kick nand ready start_source start_sink clear}
set channel_x [expr {$right_edge + 2.0}]
set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$channel_x + $index * $trunk_pitch}]
    incr index
}
set channel_right [expr {$channel_x + ($index - 1) * $trunk_pitch + 1.5}]

# Unit resistors stand in one row, with dummies at both ends, the gate-line
# resistor and half of RS next to them, and R1, R2 and the two strings of Rb
# (RB and RC) interleaved in the middle, mirrored about the centre unit of R2.
puts "placing the resistor array"
set outward {R1 R2 RB R1 R2 RC R1 R2 RB R1 R2 RC R1 R2 RB R1 R2 RC R1 R2 R1 R2}
set core [concat [lreverse $outward] R2 $outward]
set rs_half [lrepeat 10 RS]
set columns [concat {X X RG RG} $rs_half $core $rs_half {X X X X}]
set rx0 [expr {$channel_right + 2.0}]
set res_centre [expr {($left_top + $left_bottom) / 2.0}]
set pad_top [expr {$res_centre + $res_pad_top}]
set pad_bottom [expr {$res_centre + $res_pad_bottom}]
set top_band [expr {max($pad_top + 1.0, $left_top + 1.5)}]
set bottom_band [expr {min($pad_bottom - 1.0, $left_bottom - 1.5)}]
set top_nets {RB RC RS R1 R2 RG vss}
set bottom_nets {RB RC RS R1 R2 vss nsrc ssrc emit vref vbp vbg}
foreach net $top_nets {
    dict set top_y $net $top_band
    set top_band [expr {$top_band + $band_pitch}]
}
foreach net $bottom_nets {
    dict set bottom_y $net $bottom_band
    set bottom_band [expr {$bottom_band - $band_pitch}]
}

# connect both ends of every column
set count [dict create]
foreach kind $columns {dict incr count $kind}
set position [dict create]
set column_x {}
set jump_top [dict create]
set jump_bottom [dict create]
set ext_top [dict create]
set ext_bottom [dict create]
set index 0
foreach kind $columns {
    set x [expr {$rx0 + $index * $res_pitch}]
    lappend column_x $x
    place biasref_runit $x $res_centre
    set pad_top_in [expr {$pad_top - 0.3}]
    set pad_bottom_in [expr {$pad_bottom + 0.3}]
    if {$kind eq "X"} {
        stub $x $pad_top_in [dict get $top_y vss]
        stub $x $pad_bottom_in [dict get $bottom_y vss]
        dict lappend ext_top vss $x
        dict lappend ext_bottom vss $x
        incr index
        continue
    }
    dict incr position $kind
    set k [dict get $position $kind]
    set n [dict get $count $kind]

    # unit k starts at the bottom when k is odd and ends on the other side
    if {$k % 2} {set start bottom; set end top} else {set start top; set end bottom}
    foreach side [list $start $end] is_start {1 0} {
        set pad [expr {$side eq "top" ? $pad_top_in : $pad_bottom_in}]
        set external ""
        if {$is_start && $k == 1} {
            set external [dict get {R1 emit R2 vref RB nsrc RC nsrc RS ssrc RG vbp} $kind]
        } elseif {!$is_start && $k == $n} {
            set external [dict get {R1 vref R2 vss RB vss RC vss RS vss RG vbg} $kind]
        }
        if {$external ne ""} {
            if {$side eq "top"} {
                stub $x $pad [dict get $top_y $external]
                dict lappend ext_top $external $x
            } else {
                stub $x $pad [dict get $bottom_y $external]
                dict lappend ext_bottom $external $x
            }
        } elseif {$side eq "top"} {
            stub $x $pad [dict get $top_y $kind]
            dict lappend jump_top $kind $x
        } else {
            stub $x $pad [dict get $bottom_y $kind]
            dict lappend jump_bottom $kind $x
        }
    }
    incr index
}

# join the chains in pairs along each track
foreach {jumps ys} [list $jump_top $top_y $jump_bottom $bottom_y] {
    dict for {kind xs} $jumps {
        set y [dict get $ys $kind]
        foreach {xa xb} [lsort -real $xs] {
            rect m2 [expr {$xa - 0.2}] [expr {$y - $lead_w / 2.0}] [expr {$xb + 0.2}] [expr {$y + $lead_w / 2.0}]
        }
    }
}
foreach {ext ys} [list $ext_top $top_y $ext_bottom $bottom_y] {
    dict for {net xs} $ext {
        lappend right_leads [list $net [dict get $ys $net] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
}

# draw the leads, vias and trunks
set span [dict create]
foreach entry $left_leads {
    lassign $entry net y x
    set tx [dict get $trunk_x $net]
    rect m2 $x [expr {$y - $lead_w / 2.0}] [expr {$tx + 0.2}] [expr {$y + $lead_w / 2.0}]
    via2 $tx $y
    dict lappend span $net $y
}
foreach entry $right_leads {
    lassign $entry net y x
    set tx [dict get $trunk_x $net]
    rect m2 [expr {$tx - 0.2}] [expr {$y - $lead_w / 2.0}] $x [expr {$y + $lead_w / 2.0}]
    via2 $tx $y
    dict lappend span $net $y
}
set ports {vdd vddb vss vbp ready vref start_source start_sink clear}
set label_y [expr {[dict get $top_y vss] + 2.0}]
dict for {net ys} $span {
    set tx [dict get $trunk_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $ports} {set y2 [expr {max($y2, $label_y + 0.5)}]}
    rect m3 [expr {$tx - $trunk_w / 2.0}] $y1 [expr {$tx + $trunk_w / 2.0}] $y2
}

# Flatten, label the ports and write the cell
puts "flattening"
select top cell
flatten -nolabels eritrip_biasref
load eritrip_biasref
foreach net $ports {
    set tx [dict get $trunk_x $net]
    box values [um [expr {$tx - 0.15}]] [um $label_y] [um [expr {$tx + 0.15}]] [um [expr {$label_y + 0.3}]]
    label $net c metal3
    port make
}
select top cell
set bb [box values]
puts "cell size [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] um by [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}] um"
save eritrip_biasref
gds write eritrip_biasref
puts "wrote [file join $out eritrip_biasref.mag] and .gds"
quit -noprompt
