set cell licq_delay_line
set source [file normalize [file join [file dirname [info script]] .. cells $cell.spice]]

# PITCHES
set finger_max 4.0          ;# widest single finger, um
set device_gap 0.4
set track_pitch 0.42
set group_gap 0.42
set channel_margin 0.6
set spine_margin 1.0
set spine_pitch 0.5
set item_gap 1.5
set unit_pitch_x 5.1        ;# 1.2 um between bottom plates (capm.2b)
set unit_pitch_y 3.6
set plate_clearance 1.4     ;# bottom plate to other metal3, capm.2b_a
set plate_track_pitch 0.4
set bar_pitch 0.8
set array_columns 10

# Spines nearest the core, in this order
set near_nets {xstage_a/output xstage_b/output node_a node_b xstage_a/plate0 xstage_a/plate1
    xstage_a/plate2 xstage_a/plate3 xstage_a/plate4 xstage_b/plate0 xstage_b/plate1
    xstage_b/plate2 xstage_b/plate3 xstage_b/plate4 detect_a detect_b drive_a drive_b}

# PLACEMENT PATTERN
# Rows of transistors from the capacitors downwards. A row names its devices in order, and
# a row of "*" takes the devices of its type that no row names, split evenly in netlist order.
set row_plan {
    {pfet {xstage_a/xreset xload_ap1 xload_ap2 xdetect_ap xdrive_ap xpbp1 xpbp2 xpp
           xdrive_bp xdetect_bp xload_bp2 xload_bp1 xstage_b/xreset}}
    {nfet {xstage_a/xplate4 xstage_a/xplate3 xstage_a/xplate2 xstage_a/xplate1 xstage_a/xplate0
           xstage_a/xswitch xstage_a/xstarve xload_an1 xload_an2 xdetect_an xdrive_an
           xpbn1 xpbn2 xpn xdrive_bn xdetect_bn xload_bn2 xload_bn1 xstage_b/xstarve
           xstage_b/xswitch xstage_b/xplate0 xstage_b/xplate1 xstage_b/xplate2 xstage_b/xplate3
           xstage_b/xplate4}}
    {pfet *}
    {nfet *}
    {pfet *}
    {nfet *}
}
set passive_plan {array:xstage_a xunit_a1 xunit_a2 xunit_b1 xunit_b2 xhold xbias_cap xfilter
    array:xstage_b}
set bar_side {xstage_a left xstage_b right}

# HELPERS
proc um {value} { return [expr {int(round($value * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# NETLIST
proc read_netlist {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        regsub {\$.*} $line "" line
        set line [string trim [string tolower $line]]
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    close $handle
    set subckts [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt { set name [lindex $words 1]; dict set subckts $name ports [lrange $words 2 end]; dict set subckts $name elements {} }
            .ends { set name "" }
            x* {
                set params [dict create]
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} { dict set params $key $value } else { lappend nodes $word }
                }
                dict with subckts $name { lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params] }
            }
            default { error "element the layout cannot draw: $line" }
        }
    }
    return $subckts
}

proc flatten {subckts name prefix netmap} {
    set devices {}
    foreach element [dict get $subckts $name elements] {
        lassign $element instance nodes model params
        set nets {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} { lappend nets [dict get $netmap $node] } else { lappend nets $prefix$node }
        }
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets { dict set inner $port $net }
            lappend devices {*}[flatten $subckts $model $prefix$instance/ $inner]
        } else {
            lappend devices [list $prefix$instance $model $nets $params]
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
proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc place {def name x y} {
    set shape [cell_shapes $def]
    lassign [dict get $shape bbox] bx1 by1
    box values 0 0 0 0
    getcell $def
    identify $name
    select cell $name
    lassign [box values] px1 py1
    move [expr {[um $x] - $px1}] [expr {[um $y] - $py1}]
    select clear
}

# UNITS
set mos_units {}
set array_units [dict create]
set singles [dict create]
foreach device $devices {
    lassign $device name model nets params
    switch -glob -- $model {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
            set type [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
            set w [dict get $params w]
            set fingers [expr {int(ceil($w / $finger_max - 1e-6))}]
            set copies [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            set width [format %.3f [expr {$w / $fingers}]]
            set def [magic::gencell_makecell sky130::$model w $width l [dict get $params l] nf 1 \
                topc 1 botc 0 guard 1 viagl 100]
            for {set index 0} {$index < $copies * $fingers} {incr index} {
                lappend mos_units [list $name ${name}_$index $type $def $nets]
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

proc mos_terminals {unit x y} {
    lassign $unit name instance type def nets
    lassign $nets drain gate sourcenet body
    set shape [cell_shapes $def]
    set contacts [lsort -real -index 0 [dict get $shape viali]]
    set ring_x [lindex $contacts 0 0]
    set ring {}
    set inner {}
    foreach c $contacts {
        if {[lindex $c 0] == $ring_x} { lappend ring $c } else { lappend inner $c }
    }
    set inner [lsort -real -index 1 $inner]
    set gate_contact [lindex $inner end]
    set columns [lsort -real -index 0 [lrange $inner 0 end-1]]
    if {[llength $columns] != 2} { error "unexpected contacts in $def" }
    set terminals {}
    lassign [bounds $ring] rx1 ry1 rx2
    lappend terminals [list $body [expr {$x + ($rx1 + $rx2) / 2}] [expr {$y + $ry1}] down]
    foreach column $columns net [list $drain $sourcenet] {
        lassign $column cx1 cy1 cx2
        lappend terminals [list $net [expr {$x + ($cx1 + $cx2) / 2}] [expr {$y + $cy1}] down]
    }
    lassign $gate_contact gx1 gy1 gx2
    lappend terminals [list $gate [expr {$x + ($gx1 + $gx2) / 2}] [expr {$y + $gy1 - 0.03}] up]
    return $terminals
}

# Binary common-centroid pattern: mirror pairs about the array centre are handed out from
# the middle outwards, smallest bank first, and an odd bank leaves its spare half to the next.
proc centroid_pattern {nets rows columns} {
    set counts [dict create]
    foreach pair $nets { dict incr counts [lindex $pair 1] }
    set order {}
    dict for {net count} $counts { lappend order [list $net $count] }
    set order [lsort -integer -index 1 [lsort -index 0 $order]]
    set cy [expr {($rows - 1) / 2.0}]
    set cx [expr {($columns - 1) / 2.0}]
    set places {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set d [expr {hypot(($r - $cy) * 0.66, $c - $cx)}]
            lappend places [list $r $c [format %.4f $d] [format %.4f [expr {atan2($r - $cy, $c - $cx)}]]]
        }
    }
    set places [lsort -real -index 3 $places]
    set places [lsort -real -index 2 $places]
    set used [dict create]
    set pairs {}
    foreach p $places {
        lassign $p r c
        if {[dict exists $used $r,$c]} continue
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$columns - 1 - $c}]
        dict set used $r,$c 1
        dict set used $mr,$mc 1
        if {$mr == $r && $mc == $c} { lappend pairs [list "$r $c"] } else { lappend pairs [list "$r $c" "$mr $mc"] }
    }
    set pattern [dict create]
    set spare {}
    foreach entry $order {
        lassign $entry net count
        if {$spare ne "" && $count % 2} { dict set pattern $spare $net; set spare ""; incr count -1 }
        while {$count > 0} {
            set pair [lindex $pairs 0]
            set pairs [lrange $pairs 1 end]
            dict set pattern [lindex $pair 0] $net
            incr count -1
            if {[llength $pair] == 2} {
                if {$count > 0} { dict set pattern [lindex $pair 1] $net; incr count -1 } else { set spare [lindex $pair 1] }
            }
        }
    }
    return $pattern
}

# CAPACITOR ARRAY
# Unit (c, r) of the ring-inclusive grid sits at x0 + c px, y0 + r py. Active top plates join
# metal4 lanes left of their column and a bus under the array; bottom plates drop by via2 to
# metal2 tracks under their row and then to one metal3 bar for each net. Dummies have their
# top shorted to their bottom and both on vss.
proc array_geometry {stage} {
    global array_units array_columns unit_pitch_x unit_pitch_y bar_pitch bar_side plate_clearance
    set units [dict get $array_units $stage]
    set total [llength $units]
    set columns $array_columns
    set rows [expr {int(ceil(double($total) / $columns))}]
    set tops {}
    set netlist {}
    foreach unit $units { lappend tops [lindex $unit 0]; lappend netlist [list [lindex $unit 0] [lindex $unit 1]] }
    set output [lindex $tops 0]
    foreach top $tops { if {$top ne $output} { error "array units of $stage do not share a top plate" } }
    set pattern [centroid_pattern $netlist $rows $columns]
    set bottoms [lsort -unique [dict values $pattern]]
    set bottoms [concat vss [lsort [lsearch -all -inline -not $bottoms vss]]]
    set px $unit_pitch_x
    set py $unit_pitch_y
    set width [expr {($columns + 1) * $px + 3.86}]
    set bars [llength $bottoms]
    set side [dict get $bar_side $stage]
    set margin [expr {$plate_clearance + ($bars - 1) * $bar_pitch + 0.9 + 0.5}]
    if {$side eq "left"} { set x0 [expr {$margin + 1.93}] } else { set x0 1.93 }
    set y0 [expr {2.8 + 1.2}]
    return [dict create rows $rows columns $columns pattern $pattern bottoms $bottoms output $output \
        x0 $x0 y0 $y0 side $side width [expr {$width + $margin}] \
        height [expr {2.8 + ($rows + 1) * $py + 2.4 + 0.3}]]
}

proc draw_array {stage ax ay def} {
    global unit_pitch_x unit_pitch_y plate_track_pitch bar_pitch plate_clearance
    set g [array_geometry $stage]
    dict with g {}
    set px $unit_pitch_x
    set py $unit_pitch_y
    set lane_offset [expr {-1.535 - ($px - 3.445) / 2}]
    set x0 [expr {$ax + $x0}]
    set y0 [expr {$ay + $y0}]
    set left [expr {$x0 - 1.93}]
    set right [expr {$x0 + ($columns + 1) * $px + 1.93}]
    set bottom [expr {$y0 - 1.2}]
    lassign [dict get [cell_shapes $def] bbox] ux1 uy1
    set track_y [dict create]
    set reach [dict create]
    for {set r 0} {$r < $rows + 2} {incr r} {
        set row_nets {}
        for {set c 0} {$c < $columns + 2} {incr c} {
            set key "[expr {$r - 1}] [expr {$c - 1}]"
            set net [expr {[dict exists $pattern $key] ? [dict get $pattern $key] : "vss"}]
            dict set grid $r,$c $net
            if {$net ni $row_nets} { lappend row_nets $net }
        }
        set row_nets [lmap net $bottoms {expr {$net in $row_nets ? $net : [continue]}}]
        set count [llength $row_nets]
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
            if {$active} {
                rect metal4 [expr {$ux + $lane_offset - 0.2}] [expr {$uy - 0.2}] [expr {$ux - 1.52}] [expr {$uy + 0.2}]
            } else {
                rect metal4 [expr {$ux - 1.535}] [expr {$uy - 0.3}] [expr {$ux + 1.91}] [expr {$uy + 0.3}]
            }
            set ty [dict get $track_y $r,$net]
            rect via2 [expr {$ux + 0.71}] [expr {$ty - 0.14}] [expr {$ux + 0.99}] [expr {$ty + 0.14}]
            rect metal2 [expr {$ux + 0.665}] [expr {$ty - 0.14}] [expr {$ux + 1.035}] [expr {$ty + 0.14}]
            if {![dict exists $reach $r,$net] || ($side eq "left" && $ux > [dict get $reach $r,$net]) ||
                ($side eq "right" && $ux < [dict get $reach $r,$net])} {
                dict set reach $r,$net $ux
            }
        }
    }
    # top plate lanes and bus
    set bus_y [expr {$bottom - 1.7}]
    for {set c 1} {$c <= $columns} {incr c} {
        set lane [expr {$x0 + $c * $px + $lane_offset}]
        rect metal4 [expr {$lane - 0.2}] [expr {$bus_y - 0.2}] [expr {$lane + 0.2}] [expr {$y0 + $rows * $py + 0.2}]
    }
    set first_lane [expr {$x0 + $px + $lane_offset}]
    set last_lane [expr {$x0 + $columns * $px + $lane_offset}]
    # bottom plate bars
    set drops {}
    set bar_bottom [expr {$bus_y - 0.85}]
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
                rect metal2 [expr {$bx - 0.2}] [expr {$ty - 0.07}] [expr {$far + 1.05}] [expr {$ty + 0.07}]
            } else {
                rect metal2 [expr {$far + 0.65}] [expr {$ty - 0.07}] [expr {$bx + 0.2}] [expr {$ty + 0.07}]
            }
            rect via2 [expr {$bx - 0.14}] [expr {$ty - 0.14}] [expr {$bx + 0.14}] [expr {$ty + 0.14}]
            rect metal2 [expr {$bx - 0.185}] [expr {$ty - 0.14}] [expr {$bx + 0.185}] [expr {$ty + 0.14}]
        }
        rect metal3 [expr {$bx - 0.2}] $bar_bottom [expr {$bx + 0.2}] $top_y
        rect via2 [expr {$bx - 0.14}] [expr {$bar_bottom + 0.05}] [expr {$bx + 0.14}] [expr {$bar_bottom + 0.33}]
        rect metal2 [expr {$bx - 0.14}] [expr {$bar_bottom + 0.005}] [expr {$bx + 0.14}] [expr {$bar_bottom + 0.375}]
        lappend drops [list $net $bx [expr {$bar_bottom + 0.375}] down]
        set outer $bx
    }
    # output drop beyond the outermost bar
    if {$side eq "left"} {
        set ox [expr {$outer - 0.9}]
        rect metal4 [expr {$ox - 0.2}] [expr {$bus_y - 0.2}] [expr {$last_lane + 0.2}] [expr {$bus_y + 0.2}]
    } else {
        set ox [expr {$outer + 0.9}]
        rect metal4 [expr {$first_lane - 0.2}] [expr {$bus_y - 0.2}] [expr {$ox + 0.2}] [expr {$bus_y + 0.2}]
    }
    rect metal3 [expr {$ox - 0.25}] [expr {$bus_y - 1.0}] [expr {$ox + 0.25}] [expr {$bus_y + 0.25}]
    rect via3 [expr {$ox - 0.16}] [expr {$bus_y - 0.16}] [expr {$ox + 0.16}] [expr {$bus_y + 0.16}]
    rect via2 [expr {$ox - 0.14}] [expr {$bus_y - 0.95}] [expr {$ox + 0.14}] [expr {$bus_y - 0.67}]
    rect metal2 [expr {$ox - 0.14}] [expr {$bus_y - 0.995}] [expr {$ox + 0.14}] [expr {$bus_y - 0.625}]
    lappend drops [list $output $ox [expr {$bus_y - 0.625}] down]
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
    set vy [expr {$y + $cy2 - 0.26}]
    rect via1 [expr {$rx - 0.13}] $vy [expr {$rx + 0.13}] [expr {$vy + 0.26}]
    rect metal2 [expr {$rx - 0.16}] $vy [expr {$rx + 1.13}] [expr {$vy + 0.26}]
    return [list [list $lower $rx [expr {$y + $ay1 + 0.29}] down] [list $upper [expr {$rx + 1.0}] [expr {$vy + 0.26}] down]]
}

# ROW CONTENTS
set named {}
foreach row $row_plan {
    foreach pattern [lindex $row 1] { if {$pattern ne "*"} { lappend named $pattern } }
}
set rows {}
foreach row $row_plan {
    lassign $row type patterns
    set members {}
    if {$patterns eq "*"} {
        foreach unit $mos_units {
            if {[lindex $unit 2] eq $type && [lindex $unit 0] ni $named} { lappend members $unit }
        }
    } else {
        foreach pattern $patterns {
            foreach unit $mos_units {
                if {[lindex $unit 0] eq $pattern} {
                    if {[lindex $unit 2] ne $type} { error "[lindex $unit 0] is not a $type" }
                    lappend members $unit
                }
            }
        }
    }
    lappend rows [list $type $patterns $members]
}
# split the shared rows evenly
foreach type {pfet nfet} {
    set slots {}
    set pool {}
    set index 0
    foreach row $rows {
        if {[lindex $row 0] eq $type && [lindex $row 1] eq "*"} { lappend slots $index; set pool [lindex $row 2] }
        incr index
    }
    if {[llength $slots] == 0} continue
    set total 0.0
    foreach unit $pool { set total [expr {$total + [lindex [dict get [cell_shapes [lindex $unit 3]] bbox] 2] - [lindex [dict get [cell_shapes [lindex $unit 3]] bbox] 0]}] }
    set share [expr {$total / [llength $slots]}]
    set slot 0
    set sum 0.0
    set parts [lrepeat [llength $slots] {}]
    foreach unit $pool {
        lassign [dict get [cell_shapes [lindex $unit 3]] bbox] x1 y1 x2 y2
        if {$sum >= $share * ($slot + 1) && $slot < [llength $slots] - 1} { incr slot }
        lset parts $slot [concat [lindex $parts $slot] [list $unit]]
        set sum [expr {$sum + $x2 - $x1}]
    }
    foreach slot_row $slots part $parts { lset rows $slot_row 2 $part }
}
set placed_units 0
foreach row $rows { incr placed_units [llength [lindex $row 2]] }
if {$placed_units != [llength $mos_units]} { error "rows place $placed_units of [llength $mos_units] transistor units" }

# PLACEMENT
load $cell
box values 0 0 0 0

# row contents in x, heights for the stack
set row_items {}
foreach row $rows {
    lassign $row type patterns members
    set x 0.0
    set items {}
    set height 0.0
    foreach unit $members {
        lassign [dict get [cell_shapes [lindex $unit 3]] bbox] x1 y1 x2 y2
        lappend items [list $unit $x]
        set x [expr {$x + $x2 - $x1 + $device_gap}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    lappend row_items [list $type $items $height $x]
}
set passive_items {}
set x 0.0
set passive_height 0.0
foreach name $passive_plan {
    if {[string match array:* $name]} {
        set stage [string range $name 6 end]
        set g [array_geometry $stage]
        lappend passive_items [list array $stage $x]
        set x [expr {$x + [dict get $g width] + $item_gap}]
        set passive_height [expr {max($passive_height, [dict get $g height])}]
    } else {
        lassign [single_size $name] w h
        lappend passive_items [list single $name $x]
        set x [expr {$x + $w + $item_gap}]
        set passive_height [expr {max($passive_height, $h)}]
    }
}
set passive_width $x

# nets each row brings down and up
proc row_nets {terms dir} {
    set nets {}
    foreach t $terms { if {[lindex $t 3] eq $dir && [lindex $t 0] ni $nets} { lappend nets [lindex $t 0] } }
    return $nets
}
proc mos_row_terms {items y} {
    set terms {}
    foreach item $items {
        lassign $item unit x
        lassign [dict get [cell_shapes [lindex $unit 3]] bbox] x1 y1
        lappend terms {*}[mos_terminals $unit [expr {$x - $x1}] [expr {$y - $y1}]]
    }
    return $terms
}

# stack from the bottom: channel, row, channel, row, ..., capacitors
set row_count [llength $row_items]
set y 0.0
set channels {}
set bases [lrepeat $row_count 0]
set below_up {}
for {set index [expr {$row_count - 1}]} {$index >= 0} {incr index -1} {
    lassign [lindex $row_items $index] type items height
    set down [row_nets [mos_row_terms $items 0] down]
    set start [expr {$y + $channel_margin}]
    set lower [expr {[llength $below_up]}]
    set upper_start [expr {$start + $lower * $track_pitch + ($lower > 0 ? $group_gap : 0)}]
    set top [expr {$upper_start + ([llength $down] - 1) * $track_pitch + $channel_margin + 0.3}]
    lappend channels [list $start $below_up $upper_start $down]
    lset bases $index $top
    set y [expr {$top + $height}]
    set below_up [row_nets [mos_row_terms $items 0] up]
}
set start [expr {$y + $channel_margin}]
set lower [llength $below_up]
set upper_start [expr {$start + $lower * $track_pitch + $group_gap}]
# the capacitor drops are known only once drawn, so their group is sized from the nets
set passive_down {}
foreach item $passive_items {
    lassign $item kind name
    if {$kind eq "array"} {
        set g [array_geometry $name]
        foreach net [concat [dict get $g output] [dict get $g bottoms]] { if {$net ni $passive_down} { lappend passive_down $net } }
    } else {
        foreach net [lrange [lindex [dict get $singles $name] 1] 0 1] { if {$net ni $passive_down} { lappend passive_down $net } }
    }
}
set passive_base [expr {$upper_start + ([llength $passive_down] - 1) * $track_pitch + $channel_margin + 0.3}]
lappend channels [list $start $below_up $upper_start $passive_down]

# draw the transistors
set terminals {}
array set wells {}
foreach row $row_items base $bases {
    lassign $row type items
    foreach item $items {
        lassign $item unit x
        lassign $unit name instance utype def
        set shape [cell_shapes $def]
        lassign [dict get $shape bbox] x1 y1
        place $def [string map {/ _} $instance] $x $base
        set ox [expr {$x - $x1}]
        set oy [expr {$base - $y1}]
        if {[dict exists $shape nwell]} {
            foreach r [dict get $shape nwell] {
                lassign $r a b c d
                lappend wells($base) [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
            }
        }
        set unit_terms [mos_terminals $unit $ox $oy]
        foreach t $unit_terms {
            lassign $t net tx ty dir
            if {$dir eq "down"} {
                rect via1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$ty + 0.26}]
                rect metal1 [expr {$tx - 0.13}] [expr {$ty - 0.03}] [expr {$tx + 0.13}] [expr {$ty + 0.29}]
                lappend terminals [list $net $tx [expr {$ty + 0.29}] down $base]
            } else {
                rect via1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$ty + 0.26}]
                rect metal1 [expr {$tx - 0.16}] $ty [expr {$tx + 0.16}] [expr {$ty + 0.26}]
                lappend terminals [list $net $tx [expr {$ty - 0.03}] up $base]
            }
        }
    }
}
foreach base [array names wells] { rect nwell {*}[bounds $wells($base)] }

# draw the capacitors and the resistor
foreach item $passive_items {
    lassign $item kind name x
    if {$kind eq "array"} {
        set unit_def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w [lindex [dict get $array_units $name:size] 0] l [lindex [dict get $array_units $name:size] 1]]
        set drops [draw_array $name $x $passive_base $unit_def]
    } else {
        set drops [draw_single $name $x $passive_base]
    }
    foreach drop $drops { lappend terminals [concat $drop passive] }
}

# ROUTES
# Every channel holds one metal1 track for each net in each of its two groups: the lower
# group takes the gates of the row below, the upper group the drains, sources and rings of
# the row above. Metal2 risers meet their track, and metal2 spines at either side join the
# tracks of a net.
set tracks {}
set index 0
set keys_above [concat [lreverse $bases] passive]
foreach channel $channels {
    lassign $channel start lower_nets upper_start upper_nets
    set above [lindex $keys_above $index]
    set below [expr {$index > 0 ? [lindex $keys_above [expr {$index - 1}]] : "none"}]
    set position 0
    foreach net $lower_nets {
        dict set tracks $below,up,$net [expr {$start + $position * $track_pitch}]
        incr position
    }
    set position 0
    foreach net $upper_nets {
        dict set tracks $above,down,$net [expr {$upper_start + $position * $track_pitch}]
        incr position
    }
    incr index
}

set extent [dict create]
set x_min 1e9
set x_max -1e9
foreach t $terminals {
    lassign $t net tx ty dir key
    set x_min [expr {min($x_min, $tx)}]
    set x_max [expr {max($x_max, $tx)}]
}
foreach row $row_items { set x_max [expr {max($x_max, [lindex $row 3])}] }
set x_min [expr {min($x_min, 0.0)}]
set x_max [expr {max($x_max, $passive_width)}]

# risers
foreach t $terminals {
    lassign $t net tx ty dir key
    set track [dict get $tracks $key,$dir,$net]
    if {$dir eq "down"} {
        rect metal2 [expr {$tx - 0.13}] [expr {$track - 0.16}] [expr {$tx + 0.13}] $ty
    } else {
        rect metal2 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$track + 0.16}]
    }
    rect via1 [expr {$tx - 0.13}] [expr {$track - 0.13}] [expr {$tx + 0.13}] [expr {$track + 0.13}]
    dict lappend extent $key,$dir,$net $tx
}

# spines
set net_tracks [dict create]
dict for {id y} $tracks {
    set net [join [lrange [split $id ,] 2 end] ,]
    dict lappend net_tracks $net $id
}
set spine_nets {}
dict for {net ids} $net_tracks {
    if {[llength $ids] > 1} { lappend spine_nets $net }
}
set ordered {}
foreach net $near_nets { if {$net in $spine_nets} { lappend ordered $net } }
foreach net [lsort $spine_nets] { if {$net ni $ordered} { lappend ordered $net } }
set middle [expr {($x_min + $x_max) / 2}]
set left_count 0
set right_count 0
set spine_x [dict create]
foreach net $ordered {
    set xs {}
    foreach id [dict get $net_tracks $net] { if {[dict exists $extent $id]} { lappend xs {*}[dict get $extent $id] } }
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    if {$mean < $middle} {
        dict set spine_x $net [expr {$x_min - $spine_margin - $left_count * $spine_pitch}]
        incr left_count
    } else {
        dict set spine_x $net [expr {$x_max + $spine_margin + $right_count * $spine_pitch}]
        incr right_count
    }
}

# tracks
dict for {id y} $tracks {
    if {![dict exists $extent $id]} continue
    set net [join [lrange [split $id ,] 2 end] ,]
    set xs [dict get $extent $id]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        lappend xs $sx
        rect via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] [expr {$sx + 0.13}] [expr {$y + 0.13}]
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect metal1 $low [expr {$y - 0.13}] $high [expr {$y + 0.13}]
    dict set track_span $id [list $low $y]
}
dict for {net sx} $spine_x {
    set ys {}
    foreach id [dict get $net_tracks $net] { if {[dict exists $extent $id]} { lappend ys [dict get $tracks $id] } }
    rect metal2 [expr {$sx - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$sx + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
}

# PINS
set order 0
foreach port $ports {
    incr order
    set found ""
    foreach id [dict get $net_tracks $port] { if {[dict exists $track_span $id]} { set found $id; break } }
    if {$found eq ""} { error "port $port has no track" }
    lassign [dict get $track_span $found] lx ly
    box values [um [expr {$lx + 0.05}]] [um [expr {$ly - 0.13}]] [um [expr {$lx + 0.25}]] [um [expr {$ly + 0.13}]]
    label $port c metal1
    port make $order
}

# OUTPUT
select top cell
writeall force
gds write $cell.gds
quit -noprompt
