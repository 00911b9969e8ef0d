set cell licq_delay_line
set source [file normalize [file join [file dirname [info script]] .. cells $cell.spice]]

# PITCHES
set finger_max 4.0          ;# widest single finger, um
set slot_pitch 1.5          ;# transistors sit on slots; spines run on the slot edges
set strip_height 0.8        ;# substrate or well tap under each row
set track_pitch 0.7         ;# metal3, 0.4 wide for the via2 enclosure
set track_end_gap 0.4
set group_gap 0.5
set channel_margin 0.6
set spine_pitch 0.7         ;# metal4 spines
set item_gap 1.5
set unit_space_x 1.24       ;# between bottom plates, 1.2 um (capm.2b) on the grid
set unit_space_y 1.2
set plate_clearance 1.4     ;# bottom plate to other metal3 (capm.2b_a)
set plate_track_pitch 0.4
set bar_pitch 1.2

# Nets routed first, onto the nearest tracks and spines
set near_nets {node_a node_b xstage_a/plate0 xstage_a/plate1 xstage_a/plate2 xstage_a/plate3
    xstage_a/plate4 xstage_b/plate0 xstage_b/plate1 xstage_b/plate2 xstage_b/plate3
    xstage_b/plate4 xstage_a/tail xstage_b/tail detect_a detect_b load_a load_b drive_a drive_b}

# PLACEMENT PATTERN
# Rows of transistors from the capacitors downwards. A row names its devices in order, and
# "@" moves on to the left edge of a capacitor, so each stage sits under its own array.
# Pairs of shared rows take the remaining devices group by group, each group starting level
# in both rows.
set row_plan {
    {pfet {@array:xstage_a xstage_a/xreset xdetect_ap xload_ap1 xload_ap2 xdrive_ap xpbp1 xpbp2
           xpp @array:xstage_b xdrive_bp xload_bp2 xload_bp1 xdetect_bp xstage_b/xreset}}
    {nfet {@array:xstage_a xstage_a/xplate4 xstage_a/xplate3 xstage_a/xplate2 xstage_a/xplate1
           xstage_a/xplate0 xstage_a/xswitch xdetect_an xload_an1 xload_an2
           xdrive_an xpbn1 xpbn2 xpn @array:xstage_b xdrive_bn xload_bn2 xload_bn1
           xdetect_bn xstage_b/xswitch xstage_b/xplate0 xstage_b/xplate1
           xstage_b/xplate2 xstage_b/xplate3 xstage_b/xplate4}}
}
set shared_pairs 2

# Trim array of each stage, top row first. Each place names the bank whose top plate it
# carries (f is a fixed load with its top plate on vss, d a dummy) and how that plate leaves. A bare
# name joins the lane over its column, which starts at the bottom row and leaves by metal5
# over the dummy ring. "<" and ">" take the metal4 lane in the gap to the left or right of
# the column, and "^" goes up into the dummy above.
set array_pattern {
    {4 3 4 d^ 2> 4 3 4}
    {4 3 4 1< 2> 4 3 4}
    {4 3 4 2  1< 4 3 4}
    {4 3 4 2  0  4 3 4}
}
set passive_plan {xunit_a1 xunit_a2 xunit_b1 xunit_b2 xhold xbias_cap xfilter array:xstage_a
    array:xstage_b}
set bar_side {xstage_a left xstage_b right}

# HELPERS
# With drawing off, the drawing procedures only report where their terminals fall.
set drawing 1
proc um {value} { return [expr {int(round($value * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# NETLIST
proc read_netlist {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        regsub {\$.*} $line "" line
        set line [string trim [string tolower $line]]
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    close $handle
    set subckts [dict create]
    set section ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set section ""
                dict set subckts $name ports [lrange $words 2 end]
                dict set subckts $name elements {}
            }
            .ends { set name "" }
            \\** {
                if {[llength $words] <= 4 && [string length $line] < 40} { set section [string trim [string range $line 1 end]] }
            }
            x* {
                set params [dict create]
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} { dict set params $key $value } else { lappend nodes $word }
                }
                dict with subckts $name { lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params $section] }
            }
            default { error "element the layout cannot draw: $line" }
        }
    }
    return $subckts
}

proc flatten {subckts name prefix netmap} {
    set devices {}
    set part 0
    foreach element [dict get $subckts $name elements] {
        lassign $element instance nodes model params section
        set nets {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} { lappend nets [dict get $netmap $node] } else { lappend nets $prefix$node }
        }
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets { dict set inner $port $net }
            lappend devices {*}[flatten $subckts $model $prefix$instance/ $inner]
            incr part
        } else {
            # devices listed after a subcircuit start a new group, so the flops sit next to
            # the count that clocks them
            set group [expr {$prefix eq "" ? "$section $part" : [lindex [split $prefix /] 0]}]
            lappend devices [list $prefix$instance $model $nets $params $group]
        }
    }
    return $devices
}

# Cells left by an earlier run would be read back in place of new ones.
file delete {*}[glob -nocomplain $cell.mag sky130_fd_pr__*.mag]

set subckts [read_netlist $source]
set ports [dict get $subckts $cell ports]
set top_map [dict create]
foreach port $ports { dict set top_map $port $port }
set devices [flatten $subckts $cell "" $top_map]

# DEVICE CELLS
# Each generated cell is written once and read back, so the script knows where its
# contacts are.
set shapes [dict create]
proc cell_shapes {def} {
    global shapes
    if {[dict exists $shapes $def]} { return [dict get $shapes $def] }
    writeall force $def
    set handle [open $def.mag]
    set layer ""
    set found [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend found $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $handle
    set all {}
    dict for {layer rects} $found { lappend all {*}$rects }
    dict set found bbox [bounds $all]
    dict set shapes $def $found
    return $found
}

proc place {def name x y} {
    if {!$::drawing} return
    box values 0 0 0 0
    getcell $def
    identify $name
    select cell $name
    lassign [box values] px1 py1
    move [expr {[um $x] - $px1}] [expr {[um $y] - $py1}]
    select clear
}
proc width_of {def} {
    lassign [dict get [cell_shapes $def] bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# A transistor takes enough slots to keep 0.35 um to the slot edge for its implant, and its
# risers 0.45 um from the edge for a spine.
proc core_of {def} {
    set rects {}
    dict for {layer found} [cell_shapes $def] {
        if {$layer ni {nwell bbox}} { lappend rects {*}$found }
    }
    return [bounds $rects]
}
proc slots_of {def} {
    global slot_pitch
    lassign [core_of $def] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2}]
    set half [expr {($x2 - $x1) / 2}]
    set reach 0.0
    foreach c [dict get [cell_shapes $def] viali] {
        set reach [expr {max($reach, abs(([lindex $c 0] + [lindex $c 2]) / 2 - $centre))}]
    }
    set count 1
    while {$half + 0.35 > $count * $slot_pitch / 2 || $reach + 0.45 > $count * $slot_pitch / 2} { incr count }
    return $count
}
proc item_x {def slot} {
    global slot_pitch
    lassign [core_of $def] x1 y1 x2 y2
    lassign [dict get [cell_shapes $def] bbox] bx1
    return [expr {($slot + [slots_of $def] / 2.0) * $slot_pitch - ($x1 + $x2) / 2 + $bx1}]
}

# UNITS
set mos_units {}
set array_units [dict create]
set singles [dict create]
foreach device $devices {
    lassign $device name model nets params group
    switch -glob -- $model {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
            set type [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
            set w [dict get $params w]
            set fingers [expr {int(ceil($w / $finger_max - 1e-6))}]
            set copies [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            set width [format %.3f [expr {$w / $fingers}]]
            set def [magic::gencell_makecell sky130::$model w $width l [dict get $params l] nf 1 \
                topc 1 botc 0 guard 0]
            for {set index 0} {$index < $copies * $fingers} {incr index} {
                lappend mos_units [list $name ${name}_$index $type $def $nets $group]
            }
        }
        sky130_fd_pr__cap_mim_m3_1 {
            if {[regexp {^(xstage_[ab])/} $name -> stage]} {
                dict lappend array_units $stage $nets
                if {![dict exists $array_units $stage:size]} {
                    dict set array_units $stage:size [list [dict get $params w] [dict get $params l]]
                }
            } else {
                dict set singles $name [list mim $nets $params]
            }
        }
        sky130_fd_pr__res_high_po {
            dict set singles $name [list res $nets $params]
        }
        default { error "no drawing for $model ($name)" }
    }
}

# Terminals of a transistor at origin (x, y): both diffusions leave downwards from a via1 at
# the foot of their contact, the gate upwards from its top contact. The body is the row tap.
proc mos_terminals {unit x y} {
    lassign $unit name instance type def nets
    lassign $nets drain gate sourcenet body
    set expected [expr {$type eq "nfet" ? "vss" : "vdd"}]
    if {$body ne $expected} { error "$name has its body on $body, but its row tap is $expected" }
    set shape [cell_shapes $def]
    set inner [lsort -real -index 1 [dict get $shape viali]]
    set gate_contact [lindex $inner end]
    set columns [lsort -real -index 0 [lrange $inner 0 end-1]]
    if {[llength $columns] != 2} { error "unexpected contacts in $def" }
    set terminals {}
    foreach column $columns net [list $drain $sourcenet] {
        lassign $column cx1 cy1 cx2
        lappend terminals [list $net [expr {$x + ($cx1 + $cx2) / 2}] [expr {$y + $cy1}] down]
    }
    lassign $gate_contact gx1 gy1 gx2
    lappend terminals [list $gate [expr {$x + ($gx1 + $gx2) / 2}] [expr {$y + $gy1 - 0.03}] up]
    return $terminals
}

# CAPACITOR ARRAY
# Unit (c, r) of the ring-inclusive grid sits at x0 + c px, y0 + r py. Every active unit has
# its bottom plate on the stage output and its top plate on a bank plate, so a bank that is
# switched off carries only the top plates and their upper-metal lanes. Bottom plates drop by
# via2 to metal2 tracks under their row and then to one metal3 bar for each net. Dummies have
# their top shorted to their bottom and both on vss.
proc array_geometry {stage} {
    global array_units array_pattern unit_space_x unit_space_y bar_pitch bar_side plate_clearance
    set units [dict get $array_units $stage]
    set rows [llength $array_pattern]
    set columns [llength [lindex $array_pattern 0]]
    set output ""
    set wanted [dict create]
    foreach unit $units {
        lassign $unit top bottom
        if {$output eq ""} { set output $bottom }
        if {$bottom ne $output} { error "array units of $stage do not share a bottom plate" }
        dict incr wanted $top
    }
    # pattern keys count rows from the bottom
    set pattern [dict create]
    set tops [dict create]
    set placed [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set line [lindex $array_pattern [expr {$rows - 1 - $r}]]
        if {[llength $line] != $columns} { error "array pattern rows differ in length" }
        for {set c 0} {$c < $columns} {incr c} {
            set entry [lindex $line $c]
            if {![regexp {^([0-9fd])([<>^]?)$} $entry -> bank way]} { error "array pattern entry $entry" }
            set net [expr {$bank in {f d} ? "vss" : "$stage/plate$bank"}]
            dict set pattern "$r $c" [expr {$bank eq "d" ? "vss" : $output}]
            if {$bank eq "d"} { set net dummy }
            dict set tops "$r $c" [list $net $way]
            dict incr placed $net
        }
    }
    dict for {net count} $wanted {
        if {![dict exists $placed $net] || [dict get $placed $net] != $count} { error "array pattern of $stage does not hold its $count units on $net" }
    }
    dict unset placed dummy
    if {[dict size $placed] != [dict size $wanted]} { error "array pattern of $stage names a bank the cell does not have" }
    set bottoms [list vss $output]
    lassign [dict get $array_units $stage:size] w l
    set shape [cell_shapes [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]]
    lassign [bounds [dict get $shape metal3]] p1 q1 p2 q2
    set px [expr {$p2 - $p1 + $unit_space_x}]
    set py [expr {$q2 - $q1 + $unit_space_y}]
    lassign [bounds [dict get $shape metal4]] band1 - band2
    lassign [bounds [dict get $shape mimcapcontact]] c1 d1 c2 d2
    lassign [bounds [dict get $shape mimcap]] - - m2
    lassign [bounds [dict get $shape via3]] v1
    set contact_x [expr {($c1 + $c2) / 2}]
    set tap_x [expr {($m2 + $v1) / 2}]
    set gap_x [expr {round(($band2 + $px + $c1 - 0.005) * 50) / 100.0}]
    set width [expr {($columns + 1) * $px + $p2 - $p1}]
    set bars [llength $bottoms]
    set side [dict get $bar_side $stage]
    set margin [expr {$plate_clearance + ($bars - 1) * $bar_pitch + 0.9 + 0.5}]
    if {$side eq "left"} { set x0 [expr {$margin - $p1}] } else { set x0 [expr {-$p1}] }
    set y0 [expr {3.3 - $q1}]
    return [dict create rows $rows columns $columns pattern $pattern tops $tops bottoms $bottoms output $output \
        x0 $x0 y0 $y0 px $px py $py side $side width [expr {$width + $margin}] \
        height [expr {3.3 + ($rows + 1) * $py + $q2 - $q1 + 0.3}] \
        p1 $p1 q1 $q1 p2 $p2 q2 $q2 band1 $band1 band2 $band2 contact_x $contact_x tap_x $tap_x \
        gap_x $gap_x top_x1 [expr {$c1 - 0.005}]]
}

# metal3 to metal2 at the foot of a lane, with via3 at (x, y)
proc lane_foot {net x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 1.0}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.95}] [expr {$x + 0.14}] [expr {$y - 0.67}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.995}] [expr {$x + 0.14}] [expr {$y - 0.625}]
    return [list $net $x [expr {$y - 0.625}] down]
}

proc draw_array {stage ax ay def} {
    global plate_track_pitch bar_pitch plate_clearance
    set g [array_geometry $stage]
    dict with g {}
    set x0 [expr {$ax + $x0}]
    set y0 [expr {$ay + $y0}]
    set left [expr {$x0 + $p1}]
    set right [expr {$x0 + ($columns + 1) * $px + $p2}]
    set bottom [expr {$y0 + $q1}]
    lassign [dict get [cell_shapes $def] bbox] ux1 uy1
    set track_y [dict create]
    set reach [dict create]
    # The dummy ring is joined in metal3 and reaches vss through its corner next to the bars
    # alone, so no vss track runs under the banks.
    set corner [expr {$side eq "left" ? 0 : $columns + 1}]
    for {set r 0} {$r < $rows + 2} {incr r} {
        set row_nets {}
        for {set c 0} {$c < $columns + 2} {incr c} {
            set key "[expr {$r - 1}] [expr {$c - 1}]"
            set net [expr {[dict exists $pattern $key] ? [dict get $pattern $key] : "vss"}]
            set ring [expr {$r == 0 || $r == $rows + 1 || $c == 0 || $c == $columns + 1}]
            dict set grid $r,$c $net
            dict set tapped $r,$c [expr {!$ring || ($r == 0 && $c == $corner)}]
            if {[dict get $tapped $r,$c] && $net ni $row_nets} { lappend row_nets $net }
        }
        set row_nets [lmap net $bottoms {expr {$net in $row_nets ? $net : [continue]}}]
        set count [llength $row_nets]
        if {($count - 1) / 2.0 * $plate_track_pitch + 0.165 > min($q2, -$q1)} { error "too many bottom plate nets in a row of $stage" }
        set index 0
        foreach net $row_nets {
            dict set track_y $r,$net [expr {$y0 + $r * $py + ($index - ($count - 1) / 2.0) * $plate_track_pitch}]
            incr index
        }
    }
    # units
    for {set r 0} {$r < $rows + 2} {incr r} {
        for {set c 0} {$c < $columns + 2} {incr c} {
            set ux [expr {$x0 + $c * $px}]
            set uy [expr {$y0 + $r * $py}]
            place $def ${stage}_unit_${r}_$c [expr {$ux + $ux1}] [expr {$uy + $uy1}]
            set net [dict get $grid $r,$c]
            set active [expr {[dict exists $pattern "[expr {$r - 1}] [expr {$c - 1}]"]}]
            if {!$active} {
                rect metal4 [expr {$ux + $band1}] [expr {$uy - 0.3}] [expr {$ux + $band2}] [expr {$uy + 0.3}]
            }
            if {$r == 0 || $r == $rows + 1} {
                if {$c < $columns + 1} { rect metal3 [expr {$ux + $p2 - 0.03}] [expr {$uy - 0.3}] [expr {$ux + $px + $p1 + 0.03}] [expr {$uy + 0.3}] }
            }
            if {($c == 0 || $c == $columns + 1) && $r < $rows + 1} {
                rect metal3 [expr {$ux - 0.3}] [expr {$uy + $q2 - 0.1}] [expr {$ux + 0.3}] [expr {$uy + $py + $q1 + 0.1}]
            }
            if {![dict get $tapped $r,$c]} continue
            set ty [dict get $track_y $r,$net]
            set tx [expr {$ux + $tap_x}]
            rect via2 [expr {$tx - 0.14}] [expr {$ty - 0.14}] [expr {$tx + 0.14}] [expr {$ty + 0.14}]
            rect metal2 [expr {$tx - 0.185}] [expr {$ty - 0.14}] [expr {$tx + 0.185}] [expr {$ty + 0.14}]
            if {![dict exists $reach $r,$net] || ($side eq "left" && $ux > [dict get $reach $r,$net]) ||
                ($side eq "right" && $ux < [dict get $reach $r,$net])} {
                dict set reach $r,$net $ux
            }
        }
    }
    set drops {}

    # TOP PLATES
    # Metal4 lanes over a column run where the bottom plates shield them from the substrate.
    # Lanes and gap lanes end below the dummy ring on their own metal3 feet, and the channel
    # below joins the feet of each bank.
    set exit_y [expr {$y0 + $q1 - 0.9}]
    set foot_y [expr {$exit_y - 1.0}]
    set gap_nets [dict create]
    for {set c 1} {$c <= $columns} {incr c} {
        set ux [expr {$x0 + $c * $px}]
        set lane [expr {$ux + $contact_x}]
        set lane_net ""
        set lane_top 0
        for {set r 1} {$r <= $rows} {incr r} {
            set uy [expr {$y0 + $r * $py}]
            lassign [dict get $tops "[expr {$r - 1}] [expr {$c - 1}]"] net way
            switch -- $way {
                "" {
                    if {$lane_net eq ""} {
                        if {$r != 1} { error "lane of column $c of $stage does not start at the bottom row" }
                        set lane_net $net
                    } elseif {$net ne $lane_net || $lane_top != $r - 1} {
                        error "lane of column $c of $stage is broken"
                    }
                    set lane_top $r
                }
                "<" - ">" {
                    # up into the row gap, then across to the gap lane
                    if {$way eq "<"} {
                        set gap [expr {$c - 1}]
                        set gx [expr {$ux - $px + $gap_x}]
                    } else {
                        set gap $c
                        set gx [expr {$ux + $gap_x}]
                    }
                    set band [expr {$uy + $py / 2}]
                    rect metal4 [expr {$lane - 0.2}] $uy [expr {$lane + 0.2}] [expr {$band + 0.2}]
                    rect metal4 [expr {min($lane, $gx) - 0.2}] [expr {$band - 0.2}] [expr {max($lane, $gx) + 0.2}] [expr {$band + 0.2}]
                    set high $band
                    if {[dict exists $gap_nets $gap] && [lindex [dict get $gap_nets $gap] 0] ne $net} {
                        error "gap $gap of $stage carries two nets"
                    }
                    set old [expr {[dict exists $gap_nets $gap] ? [lindex [dict get $gap_nets $gap] 2] : -1e9}]
                    dict set gap_nets $gap [list $net $gx [expr {max($old, $high)}]]
                }
                "^" {
                    if {$r != $rows || $net ni {vss dummy}} { error "only a vss plate in the top row of $stage goes up" }
                    rect metal4 [expr {$lane - 0.2}] $uy [expr {$lane + 0.2}] [expr {$uy + $py}]
                }
            }
        }
        if {$lane_net eq ""} continue
        set first_y [expr {$y0 + $py}]
        if {$lane_top > 1} {
            rect metal4 [expr {$lane - 0.2}] [expr {$first_y - 0.2}] [expr {$lane + 0.2}] [expr {$y0 + $lane_top * $py + 0.2}]
        }
        # Metal5 passes over the dummy below, which a metal4 lane would short. Its via lands in
        # the row gap, because via4 over the MIM contact breaks it up.
        set entry_y [expr {$y0 + $py / 2}]
        rect metal4 [expr {$lane - 0.59}] [expr {$entry_y - 0.59}] [expr {$lane + 0.59}] $first_y
        rect via4 [expr {$lane - 0.59}] [expr {$entry_y - 0.59}] [expr {$lane + 0.59}] [expr {$entry_y + 0.59}]
        rect metal5 [expr {$lane - 0.8}] [expr {$exit_y - 0.8}] [expr {$lane + 0.8}] [expr {$entry_y + 0.8}]
        rect via4 [expr {$lane - 0.59}] [expr {$exit_y - 0.59}] [expr {$lane + 0.59}] [expr {$exit_y + 0.59}]
        rect metal4 [expr {$lane - 0.6}] [expr {$foot_y - 0.3}] [expr {$lane + 0.6}] [expr {$exit_y + 0.6}]
        lappend drops [lane_foot $lane_net $lane $foot_y]
    }
    for {set c 0} {$c <= $columns} {incr c} {
        if {![dict exists $gap_nets $c]} continue
        lassign [dict get $gap_nets $c] net gx high
        rect metal4 [expr {$gx - 0.2}] [expr {$foot_y - 0.3}] [expr {$gx + 0.2}] [expr {$high + 0.2}]
        lappend drops [lane_foot $net $gx $foot_y]
    }

    # BOTTOM PLATE BARS
    set bar_bottom [expr {$bottom - 1.5}]
    set index -1
    foreach net $bottoms {
        incr index
        if {$side eq "left"} { set bx [expr {$left - $plate_clearance - $index * $bar_pitch}] } else { set bx [expr {$right + $plate_clearance + $index * $bar_pitch}] }
        set top_y $bar_bottom
        dict for {key ty} $track_y {
            lassign [split $key ,] r n
            if {$n ne $net} continue
            set top_y [expr {max($top_y, $ty + 0.2)}]
            set far [dict get $reach $r,$net]
            if {$side eq "left"} {
                rect metal2 [expr {$bx - 0.2}] [expr {$ty - 0.07}] [expr {$far + $tap_x + 0.2}] [expr {$ty + 0.07}]
            } else {
                rect metal2 [expr {$far + $tap_x - 0.2}] [expr {$ty - 0.07}] [expr {$bx + 0.2}] [expr {$ty + 0.07}]
            }
            rect via2 [expr {$bx - 0.14}] [expr {$ty - 0.14}] [expr {$bx + 0.14}] [expr {$ty + 0.14}]
            rect metal2 [expr {$bx - 0.185}] [expr {$ty - 0.14}] [expr {$bx + 0.185}] [expr {$ty + 0.14}]
        }
        rect metal3 [expr {$bx - 0.2}] $bar_bottom [expr {$bx + 0.2}] $top_y
        rect via2 [expr {$bx - 0.14}] [expr {$bar_bottom + 0.05}] [expr {$bx + 0.14}] [expr {$bar_bottom + 0.33}]
        rect metal2 [expr {$bx - 0.14}] [expr {$bar_bottom + 0.005}] [expr {$bx + 0.14}] [expr {$bar_bottom + 0.375}]
        lappend drops [list $net $bx [expr {$bar_bottom + 0.375}] down]
    }
    return $drops
}

# SINGLE CAPACITORS AND THE FILTER RESISTOR
proc single_def {name} {
    global singles
    lassign [dict get $singles $name] kind nets params
    if {$kind eq "mim"} {
        return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [dict get $params w] l [dict get $params l]]
    }
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w [dict get $params w] l [dict get $params l] guard 0]
}

proc single_size {name} {
    global singles
    lassign [dict get $singles $name] kind
    lassign [dict get [cell_shapes [single_def $name]] bbox] x1 y1 x2 y2
    if {$kind eq "mim"} { return [list [expr {$x2 - $x1}] [expr {$y2 - $y1 + 2.7}]] }
    return [list [expr {$x2 - $x1 + 1.5}] [expr {$y2 - $y1}]]
}

proc draw_single {name ix iy} {
    global singles
    lassign [dict get $singles $name] kind nets
    set def [single_def $name]
    set shape [cell_shapes $def]
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    if {$kind eq "mim"} {
        set x [expr {$ix - $bx1}]
        set y [expr {$iy + 2.7 - $by1}]
        place $def $name $ix [expr {$iy + 2.7}]
        lassign $nets top bottomnet
        lassign [lindex [dict get $shape mimcapcontact] 0] cx1 cy1 cx2
        lassign [bounds [dict get $shape mimcap]] mx1 my1 mx2
        lassign [bounds [dict get $shape via3]] vx1
        set plate_y [expr {$y + $by1}]
        set tx [expr {$x + ($cx1 + $cx2) / 2}]
        rect metal4 [expr {$tx - 0.2}] [expr {$plate_y - 1.7}] [expr {$tx + 0.2}] [expr {$y + $cy1 + 0.1}]
        rect metal3 [expr {$tx - 0.25}] [expr {$plate_y - 2.6}] [expr {$tx + 0.25}] [expr {$plate_y - 1.3}]
        rect via3 [expr {$tx - 0.16}] [expr {$plate_y - 1.68}] [expr {$tx + 0.16}] [expr {$plate_y - 1.36}]
        rect via2 [expr {$tx - 0.14}] [expr {$plate_y - 2.55}] [expr {$tx + 0.14}] [expr {$plate_y - 2.27}]
        rect metal2 [expr {$tx - 0.14}] [expr {$plate_y - 2.595}] [expr {$tx + 0.14}] [expr {$plate_y - 2.225}]
        set bx [expr {$x + ($mx2 + $vx1) / 2}]
        rect via2 [expr {$bx - 0.14}] [expr {$plate_y + 0.05}] [expr {$bx + 0.14}] [expr {$plate_y + 0.33}]
        rect metal2 [expr {$bx - 0.14}] [expr {$plate_y + 0.005}] [expr {$bx + 0.14}] [expr {$plate_y + 0.375}]
        return [list [list $top $tx [expr {$plate_y - 2.225}] down] [list $bottomnet $bx [expr {$plate_y + 0.375}] down]]
    }
    set x [expr {$ix - $bx1}]
    set y [expr {$iy - $by1}]
    place $def $name $ix $iy
    lassign $nets upper lower
    set pads [lsort -real -index 1 [dict get $shape viali]]
    lassign [lindex $pads 0] ax1 ay1 ax2
    lassign [lindex $pads end] cx1 cy1 cx2 cy2
    set rx [expr {$x + ($ax1 + $ax2) / 2}]
    rect via1 [expr {$rx - 0.13}] [expr {$y + $ay1}] [expr {$rx + 0.13}] [expr {$y + $ay1 + 0.26}]
    rect metal2 [expr {$rx - 0.13}] [expr {$y + $ay1 - 0.03}] [expr {$rx + 0.13}] [expr {$y + $ay1 + 0.29}]
    set vy [expr {$y + $cy2 - 0.26}]
    rect via1 [expr {$rx - 0.13}] $vy [expr {$rx + 0.13}] [expr {$vy + 0.26}]
    rect metal2 [expr {$rx - 0.16}] $vy [expr {$rx + 1.13}] [expr {$vy + 0.26}]
    return [list [list $lower $rx [expr {$y + $ay1 + 0.29}] down] [list $upper [expr {$rx + 1.0}] [expr {$vy + 0.26}] down]]
}

# PASSIVE ROW
set passive_items {}
set x 0.0
foreach name $passive_plan {
    if {[string match array:* $name]} {
        set stage [string range $name 6 end]
        set g [array_geometry $stage]
        set unit_def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w [lindex [dict get $array_units $stage:size] 0] l [lindex [dict get $array_units $stage:size] 1]]
        lappend passive_items [list array $stage $x $unit_def]
        set x [expr {$x + [dict get $g width] + $item_gap}]
    } else {
        lassign [single_size $name] w h
        lappend passive_items [list single $name $x]
        set x [expr {$x + $w + $item_gap}]
    }
}
set passive_width [expr {$x - $item_gap}]

proc passive_drops {base} {
    global passive_items
    set drops {}
    foreach item $passive_items {
        lassign $item kind name x unit_def
        if {$kind eq "array"} {
            lappend drops {*}[draw_array $name $x $base $unit_def]
        } else {
            lappend drops {*}[draw_single $name $x $base]
        }
    }
    return $drops
}

# ROW CONTENTS
set named {}
foreach row $row_plan {
    foreach pattern [lindex $row 1] { if {[string index $pattern 0] ne "@"} { lappend named $pattern } }
}
set rows {}
foreach row $row_plan {
    lassign $row type patterns
    set items {}
    set cursor 0
    foreach pattern $patterns {
        if {[string index $pattern 0] eq "@"} {
            set at ""
            foreach item $passive_items {
                if {"[lindex $item 0]:[lindex $item 1]" eq [string range $pattern 1 end] || [lindex $item 1] eq [string range $pattern 1 end]} {
                    set at [expr {int(ceil([lindex $item 2] / $slot_pitch))}]
                }
            }
            if {$at eq ""} { error "no capacitor $pattern to align to" }
            if {$at < $cursor} { error "row of $type runs past $pattern" }
            set cursor $at
            continue
        }
        set hits 0
        foreach unit $mos_units {
            if {[lindex $unit 0] eq $pattern} {
                if {[lindex $unit 2] ne $type} { error "[lindex $unit 0] is not a $type" }
                lappend items [list $unit [item_x [lindex $unit 3] $cursor]]
                incr cursor [slots_of [lindex $unit 3]]
                incr hits
            }
        }
        if {!$hits} { error "no device $pattern in the cell" }
    }
    lappend rows [list $type $items]
}

# shared pairs, filled group by group
set group_order {}
set group_units [dict create]
foreach unit $mos_units {
    if {[lindex $unit 0] in $named} continue
    set group [lindex $unit 5]
    if {$group ni $group_order} { lappend group_order $group }
    dict lappend group_units $group $unit
}
set total 0
foreach group $group_order {
    set widths {pfet 0 nfet 0}
    foreach unit [dict get $group_units $group] {
        dict set widths [lindex $unit 2] [expr {[dict get $widths [lindex $unit 2]] + [slots_of [lindex $unit 3]]}]
    }
    dict set group_width $group [expr {max([dict get $widths pfet], [dict get $widths nfet])}]
    set total [expr {$total + [dict get $group_width $group]}]
}
set share [expr {double($total) / $shared_pairs}]
set pair 0
set cursor 0
set pair_items [lrepeat $shared_pairs {pfet {} nfet {}}]
foreach group $group_order {
    if {$cursor > 0 && $cursor + [dict get $group_width $group] / 2.0 > $share && $pair < $shared_pairs - 1} {
        incr pair
        set cursor 0
    }
    set at [dict create pfet $cursor nfet $cursor]
    foreach unit [dict get $group_units $group] {
        set type [lindex $unit 2]
        set entry [lindex $pair_items $pair]
        dict lappend entry $type [list $unit [item_x [lindex $unit 3] [dict get $at $type]]]
        lset pair_items $pair $entry
        dict set at $type [expr {[dict get $at $type] + [slots_of [lindex $unit 3]]}]
    }
    set cursor [expr {max([dict get $at pfet], [dict get $at nfet])}]
}
# a pair that holds only one type of device leaves its other row out
foreach entry $pair_items {
    foreach type {pfet nfet} {
        if {[llength [dict get $entry $type]]} { lappend rows [list $type [dict get $entry $type]] }
    }
}
set placed_units 0
foreach row $rows { incr placed_units [llength [lindex $row 1]] }
if {$placed_units != [llength $mos_units]} { error "rows place $placed_units of [llength $mos_units] transistor units" }

# Each row stands on a tap strip that runs its whole length, tapped at its left end.
proc row_strip {items} {
    set x1 1e9
    set x2 -1e9
    foreach item $items {
        lassign $item unit x
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x + [width_of [lindex $unit 3]])}]
    }
    return [list [expr {$x1 - 0.9}] [expr {$x2 + 0.3}]]
}
proc draw_strip {type items base} {
    lassign [row_strip $items] x1 x2
    set diff [expr {$type eq "nfet" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$type eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x1 [expr {$base + 0.08}] $x2 [expr {$base + 0.5}]
    rect $cont [expr {$x1 + 0.13}] [expr {$base + 0.205}] [expr {$x2 - 0.13}] [expr {$base + 0.375}]
    rect locali [expr {$x1 + 0.05}] [expr {$base + 0.125}] [expr {$x2 - 0.05}] [expr {$base + 0.455}]
    rect viali [expr {$x1 + 0.13}] [expr {$base + 0.205}] [expr {$x2 - 0.13}] [expr {$base + 0.375}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$base + 0.175}] [expr {$x2 - 0.07}] [expr {$base + 0.405}]
    return [list $x1 [expr {$base + 0.08}] $x2 [expr {$base + 0.5}]]
}

# Rows from the bottom up; row k sits on channel k, and channel n lies under the capacitors.
set rows [lreverse $rows]
set row_count [llength $rows]
set row_terms {}
set row_heights {}
foreach row $rows {
    lassign $row type items
    set terms {}
    set height 0.0
    foreach item $items {
        lassign $item unit x
        lassign [dict get [cell_shapes [lindex $unit 3]] bbox] x1 y1 x2 y2
        lappend terms {*}[mos_terminals $unit [expr {$x - $x1}] [expr {$strip_height - $y1}]]
        set height [expr {max($height, $y2 - $y1 + $strip_height)}]
    }
    lassign [row_strip $items] strip_x1 strip_x2
    lappend terms [list [expr {$type eq "nfet" ? "vss" : "vdd"}] [expr {$strip_x1 + 0.3}] 0.16 down]
    lappend row_terms $terms
    lappend row_heights $height
}
set drawing 0
lappend row_terms [passive_drops 0.0]
set drawing 1

# ROUTES
# Each channel has a lower group of metal3 tracks for the gates of the row below and an upper
# group for the diffusions and taps of the row above. Metal2 risers meet their track, and a
# metal4 spine joins the tracks of a net that appears in more than one group. Tracks are
# packed first, then each spine is put where all of its tracks can reach it.
set group_terms [dict create]
for {set k 0} {$k <= $row_count} {incr k} {
    foreach t [lindex $row_terms $k] {
        lassign $t net tx ty dir
        if {$dir eq "down"} { set id $k,upper,$net } else { set id [expr {$k + 1}],lower,$net }
        dict lappend group_terms $id $tx
        dict lappend net_groups $net $id
    }
}

# tracks packed from the edge next to their row, the nets routed first taking the nearest
set track_of [dict create]
set group_tracks [dict create]
set slot_spans [dict create]
dict for {id xs} $group_terms {
    lassign [split $id ,] k group
    dict lappend group_members $k,$group $id
}
dict for {key ids} $group_members {
    set spans {}
    foreach id $ids {
        set net [join [lrange [split $id ,] 2 end] ,]
        set xs [dict get $group_terms $id]
        set rank [lsearch $near_nets $net]
        if {$rank < 0} { set rank 1000 }
        lappend spans [list $id [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $rank]
    }
    set spans [lsort -integer -index 3 [lsort -real -index 1 $spans]]
    set ends {}
    foreach span $spans {
        lassign $span id lo hi
        set slot -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            set free 1
            foreach used [lindex $ends $t] {
                if {$lo < [lindex $used 1] + $track_end_gap && $hi > [lindex $used 0] - $track_end_gap} { set free 0; break }
            }
            if {$free} { set slot $t; break }
        }
        if {$slot < 0} { lappend ends {}; set slot [expr {[llength $ends] - 1}] }
        lset ends $slot [concat [lindex $ends $slot] [list [list $lo $hi]]]
        dict set track_of $id [list $slot $lo $hi]
    }
    dict set slot_spans $key $ends
    dict set group_tracks $key [llength $ends]
}

# spines, each inside the room that its tracks leave on their slots
set spines [dict create]
set spine_list {}
set nets_by_priority {}
foreach net $near_nets { if {[dict exists $net_groups $net]} { lappend nets_by_priority $net } }
foreach net [lsort [dict keys $net_groups]] { if {$net ni $nets_by_priority} { lappend nets_by_priority $net } }
foreach net $nets_by_priority {
    set ids [lsort -unique [dict get $net_groups $net]]
    if {[llength $ids] < 2} continue
    set channels [lmap id $ids {lindex [split $id ,] 0}]
    set kmin [tcl::mathfunc::min {*}$channels]
    set kmax [tcl::mathfunc::max {*}$channels]
    set rooms [dict create]
    set xs {}
    foreach id $ids {
        lassign [split $id ,] k group
        lassign [dict get $track_of $id] slot lo hi
        set room_low -1e9
        set room_high 1e9
        foreach used [lindex [dict get $slot_spans $k,$group] $slot] {
            lassign $used ulo uhi
            if {$uhi <= $lo} { set room_low [expr {max($room_low, $uhi + $track_end_gap + 0.3)}] }
            if {$ulo >= $hi} { set room_high [expr {min($room_high, $ulo - $track_end_gap - 0.3)}] }
        }
        dict set rooms $id [list $room_low $room_high]
        lappend xs {*}[dict get $group_terms $id]
    }
    set neighbours {}
    foreach spine $spine_list {
        lassign $spine sx a b
        if {$a <= $kmax && $b >= $kmin} { lappend neighbours $sx }
    }
    set mean [expr {round([tcl::mathop::+ {*}$xs] / [llength $xs] * 20) / 20.0}]
    # the place that most tracks reach, then the one that lengthens them least
    set spans {}
    dict for {id room} $rooms { lappend spans [lrange [dict get $track_of $id] 1 2] }
    set reach_low [expr {[tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]] - 5.0}]
    set reach_high [expr {[tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]] + 5.0}]
    set best ""
    set best_cost {}
    for {set candidate [expr {max(-1.0, $reach_low)}]} {$candidate <= min($passive_width + 1.0, $reach_high)} {set candidate [expr {$candidate + 0.05}]} {
        set clear 1
        foreach near $neighbours {
            if {abs($near - $candidate) < $spine_pitch} { set clear 0; break }
        }
        if {!$clear} continue
        set moves 0
        set growth 0.0
        dict for {id room} $rooms {
            if {$candidate < [lindex $room 0] || $candidate > [lindex $room 1]} { incr moves }
            lassign [dict get $track_of $id] slot lo hi
            set growth [expr {$growth + max(0.0, $lo + 0.3 - $candidate) + max(0.0, $candidate - $hi + 0.3)}]
        }
        set cost [list $moves [expr {$growth + 0.01 * abs($candidate - $mean)}]]
        if {$best eq "" || [lindex $cost 0] < [lindex $best_cost 0] ||
            ([lindex $cost 0] == [lindex $best_cost 0] && [lindex $cost 1] < [lindex $best_cost 1])} {
            set best $candidate
            set best_cost $cost
        }
    }
    if {$best eq ""} { error "no room for the spine of $net" }
    # a track that cannot reach the spine moves to a slot of its own beyond the others
    dict for {id room} $rooms {
        if {$best >= [lindex $room 0] && $best <= [lindex $room 1]} continue
        lassign [split $id ,] k group
        lassign [dict get $track_of $id] slot lo hi
        set ends [dict get $slot_spans $k,$group]
        set old [lindex $ends $slot]
        lset ends $slot [lsearch -all -inline -not -exact $old [list $lo $hi]]
        set slot [llength $ends]
        lappend ends [list [list $lo $hi]]
        dict set slot_spans $k,$group $ends
        dict set group_tracks $k,$group [llength $ends]
        dict set track_of $id [list $slot $lo $hi]
    }
    set best [expr {round($best * 200) / 200.0}]
    dict set spines $net $best
    lappend spine_list [list $best $kmin $kmax]
    foreach id $ids {
        lassign [split $id ,] k group
        lassign [dict get $track_of $id] slot lo hi
        set wider [list [expr {min($lo, $best - 0.3)}] [expr {max($hi, $best + 0.3)}]]
        set ends [dict get $slot_spans $k,$group]
        set old [lindex $ends $slot]
        lset ends $slot [concat [lsearch -all -inline -not -exact $old [list $lo $hi]] [list $wider]]
        dict set slot_spans $k,$group $ends
        dict set track_of $id [concat $slot $wider]
    }
}
proc tracks_in {key} {
    global group_tracks
    return [expr {[dict exists $group_tracks $key] ? [dict get $group_tracks $key] : 0}]
}

# channel and row heights, from the bottom
set y 0.0
set row_base {}
set channel_lower {}
set channel_upper {}
for {set k 0} {$k <= $row_count} {incr k} {
    set lower [tracks_in $k,lower]
    set upper [tracks_in $k,upper]
    set start [expr {$y + $channel_margin}]
    set upper_start [expr {$start + $lower * $track_pitch + ($lower > 0 ? $group_gap : 0)}]
    set top [expr {$upper_start + max($upper - 1, 0) * $track_pitch + $channel_margin + 0.3}]
    lappend channel_lower $start
    lappend channel_upper [expr {$upper_start + max($upper - 1, 0) * $track_pitch}]
    lappend row_base $top
    if {$k < $row_count} { set y [expr {$top + [lindex $row_heights $k]}] }
}
proc track_y {id} {
    global track_of channel_lower channel_upper track_pitch
    lassign [split $id ,] k group
    set slot [lindex [dict get $track_of $id] 0]
    if {$group eq "lower"} { return [expr {[lindex $channel_lower $k] + $slot * $track_pitch}] }
    return [expr {[lindex $channel_upper $k] - $slot * $track_pitch}]
}

# PLACEMENT
load $cell
box values 0 0 0 0
array set wells {}
for {set k 0} {$k < $row_count} {incr k} {
    lassign [lindex $rows $k] type items
    set base [lindex $row_base $k]
    foreach item $items {
        lassign $item unit x
        set def [lindex $unit 3]
        set shape [cell_shapes $def]
        lassign [dict get $shape bbox] x1 y1
        set y [expr {$base + $strip_height}]
        place $def [string map {/ _} [lindex $unit 1]] $x $y
        if {[dict exists $shape nwell]} {
            foreach r [dict get $shape nwell] {
                lassign $r a b c d
                lappend wells($k) [list [expr {$a + $x - $x1}] [expr {$b + $y - $y1}] [expr {$c + $x - $x1}] [expr {$d + $y - $y1}]]
            }
        }
    }
    lassign [draw_strip $type $items $base] sx1 sy1 sx2 sy2
    if {$type eq "pfet"} { lappend wells($k) [list [expr {$sx1 - 0.2}] [expr {$sy1 - 0.2}] [expr {$sx2 + 0.2}] [expr {$sy2 + 0.2}]] }
}
foreach k [array names wells] { rect nwell {*}[bounds $wells($k)] }
set passive_terms [passive_drops [lindex $row_base $row_count]]

# risers and the vias at their terminals
for {set k 0} {$k <= $row_count} {incr k} {
    if {$k < $row_count} {
        set base [lindex $row_base $k]
        set terms [lindex $row_terms $k]
    } else {
        set base 0.0
        set terms $passive_terms
    }
    foreach t $terms {
        lassign $t net tx ty dir
        set ty [expr {$ty + $base}]
        if {$dir eq "down"} {
            set track [track_y $k,upper,$net]
            if {$k < $row_count} {
                rect via1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$ty + 0.26}]
                rect metal1 [expr {$tx - 0.13}] [expr {$ty - 0.03}] [expr {$tx + 0.13}] [expr {$ty + 0.29}]
                rect metal2 [expr {$tx - 0.13}] [expr {$ty - 0.03}] [expr {$tx + 0.13}] [expr {$ty + 0.29}]
                set ty [expr {$ty + 0.29}]
            }
            rect metal2 [expr {$tx - 0.07}] $track [expr {$tx + 0.07}] $ty
        } else {
            set track [track_y [expr {$k + 1}],lower,$net]
            rect via1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$ty + 0.26}]
            rect metal1 [expr {$tx - 0.16}] $ty [expr {$tx + 0.16}] [expr {$ty + 0.26}]
            rect metal2 [expr {$tx - 0.13}] [expr {$ty - 0.03}] [expr {$tx + 0.13}] [expr {$ty + 0.29}]
            rect metal2 [expr {$tx - 0.07}] $ty [expr {$tx + 0.07}] $track
        }
        rect metal2 [expr {$tx - 0.185}] [expr {$track - 0.185}] [expr {$tx + 0.185}] [expr {$track + 0.185}]
        rect via2 [expr {$tx - 0.14}] [expr {$track - 0.14}] [expr {$tx + 0.14}] [expr {$track + 0.14}]
    }
}

# tracks and spines
set spine_span [dict create]
dict for {id placement} $track_of {
    lassign $placement slot lo hi
    set net [join [lrange [split $id ,] 2 end] ,]
    set y [track_y $id]
    rect metal3 $lo [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
    if {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        rect via3 [expr {$sx - 0.16}] [expr {$y - 0.16}] [expr {$sx + 0.16}] [expr {$y + 0.16}]
        dict lappend spine_span $net $y
    }
    dict lappend net_tracks $net [list $lo $y]
}
dict for {net ys} $spine_span {
    set sx [dict get $spines $net]
    rect metal4 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# PINS
set order 0
foreach port $ports {
    incr order
    if {![dict exists $net_tracks $port]} { error "port $port has no track" }
    lassign [lindex [dict get $net_tracks $port] 0] lx ly
    box values [um [expr {$lx + 0.05}]] [um [expr {$ly - 0.2}]] [um [expr {$lx + 0.25}]] [um [expr {$ly + 0.2}]]
    label $port c metal3
    port make $order
}

# OUTPUT
select top cell
writeall force
gds write $cell.gds
quit -noprompt
