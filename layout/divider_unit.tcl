# Divider unit loads

# string units
set units {
    {wide sky130_fd_pr__res_xhigh_po_1p41 121.70}
    {narrow sky130_fd_pr__res_xhigh_po_5p73 46.43}
}

# half of the m1 jumper between neighbouring units, at each end
set lead_w 0.3
set lead_l 2.5

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build divider_loads]
file mkdir $out
cd $out

source [file join $root layout geometry.tcl]

# Node capacitance to substrate in fF, from the .ext file's node lines and
# its capacitance scale.
proc node_caps {path} {
    set caps [dict create]
    set cscale 1.0
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^scale \S+ (\S+) } $line -> scale]} {set cscale $scale}
        if {[regexp {^node "([^"]+)" \S+ (\S+) } $line -> name cap]} {
            dict set caps $name [expr {$cap * $cscale * 1e-3}]
        }
    }
    close $file
    return $caps
}

# Draw one unit with the kit's generator, guard ring off, then m1 pads and a
# lead at each end, labelled r0 at the bottom and r1 at the top.
proc draw_unit {name device length} {
    global lead_w lead_l
    file delete -force $name.mag $name.ext
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] [list l $length guard 0]]
    save $name
    set rects [read_rects $name.mag]
    set pads [lsort -real -index 1 [dict get $rects viali]]
    foreach pad $pads terminal {r0 r1} {
        lassign $pad x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect m1 $x2 [expr {$y - $lead_w / 2.0}] [expr {$x2 + $lead_l}] [expr {$y + $lead_w / 2.0}]
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $terminal c metal1
    }
    save $name
    return [lindex [dict get $rects xpolyres] 0]
}

# Extract a saved cell with capacitance and return its node capacitances.
proc extract_caps {name} {
    load $name -silent
    extract no all
    extract do capacitance
    extract all
    return [node_caps $name.ext]
}

foreach unit $units {
    lassign $unit tag device length
    puts "drawing the $tag unit ($device, L = $length um)"

    # extract the unit as drawn
    set body [draw_unit ${tag}_unit $device $length]
    set caps [extract_caps ${tag}_unit]
    set r0 [dict get $caps r0]
    set r1 [dict get $caps r1]

    # The extraction skips the resistor body, so extract a copy with the body
    # painted as plain poly, which joins both ends into one node, and take the
    # ends' share off its total.
    draw_unit ${tag}_poly $device $length
    load ${tag}_poly -silent
    lassign $body x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase xpolyres
    paint poly
    save ${tag}_poly
    set whole [dict get [extract_caps ${tag}_poly] r0]
    set body_cap [expr {$whole - $r0 - $r1}]

    puts [format "%s: body %.2f um by %.2f um" $tag [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    puts [format "%s: r0 pad and lead %.3f fF, r1 pad and lead %.3f fF, body %.3f fF" \
        $tag $r0 $r1 $body_cap]
}
quit -noprompt
