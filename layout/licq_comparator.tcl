set cell licq_comparator
set netlist [file normalize [file join [file dirname [info script]] .. cells $cell.spice]]

# UNITS
# Magic runs on its internal grid of 5 nm. Every coordinate below is in um.
proc grid {value} {return [expr {round($value * 200.0)}]}

proc area {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A via on a vertical strip is drawn tall, elsewhere wide, for the 0.085 um end enclosure.
proc via12 {x y {shape tall}} {
    set dx [expr {$shape eq "tall" ? 0.13 : 0.16}]
    set dy [expr {$shape eq "tall" ? 0.16 : 0.13}]
    area metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    area metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    area metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    area metal3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    area via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Ties a metal2 bar to the local interconnect of a guard ring.
proc ring_tie {x y} {
    area viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via12 $x $y
}

# SIZES FROM THE SCHEMATIC
proc read_devices {path} {
    set devices [dict create]
    set text [string map {"\n+" " "} [read [open $path]]]
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {![regexp {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set sizes [dict create m 1 nf 1]
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                dict set sizes $key $value
            } elseif {[string match sky130_* $word]} {
                dict set sizes model $word
            } else {
                lappend nets $word
            }
        }
        dict set sizes nets $nets
        dict set devices $name $sizes
    }
    return $devices
}

# Each generated cell is written out once and read back, so that the contacts of its
# terminals can be found without repeating the generator's arithmetic.
proc contacts {cellname} {
    writeall force $cellname
    set layers [dict create]
    set layer ""
    foreach line [split [read [open $cellname.mag]] "\n"] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return $layers
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generates a device, places the lower left corner of its ring at (x, y), or centres the
# ring on x, or hangs it from y, and returns its terminals in top-cell um: strips, gate
# contacts, ring and resistor heads.
proc place {name generator parameters x y {orient 0} {anchor left} {hang 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    set cellname [instance list celldef]
    delete
    set layers [contacts $cellname]
    lassign [extent [dict get $layers [expr {[dict exists $layers psubdiffcont] || [dict exists $layers nsubdiffcont] ? "locali" : "metal1"}]]] a b c d
    if {$anchor eq "center"} {
        set x [expr {$x - ($orient == 90 ? $d - $b : $c - $a) / 2.0}]
    }
    if {$hang} {
        set y [expr {$y - ($d - $b)}]
    }
    if {$orient == 90} {
        # A quarter turn puts child (u, v) at (v, -u), and the generated cells are symmetric.
        set ring [list $x $y [expr {$x + $d - $b}] [expr {$y + $c - $a}]]
        set origin_x [expr {$x - $b}]
        set origin_y [expr {$y + $c}]
    } else {
        set ring [list $x $y [expr {$x + $c - $a}] [expr {$y + $d - $b}]]
        set origin_x [expr {$x - $a}]
        set origin_y [expr {$y - $b}]
    }
    getcell $cellname $orient child 0 0 parent [grid $origin_x] [grid $origin_y]
    set strips {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $layers $layer]} {
            foreach r [lsort -real -index 0 [dict get $layers $layer]] {
                lassign $r a b c d
                lappend strips [list [expr {$origin_x + ($a + $c) / 2}] [expr {$origin_y + $b}] [expr {$origin_y + $d}]]
            }
        }
    }
    set gates {}
    if {[dict exists $layers polycont]} {
        foreach r [dict get $layers polycont] {
            lassign $r a b c d
            lappend gates [list [expr {$origin_x + $a}] [expr {$origin_y + $b}] [expr {$origin_x + $c}] [expr {$origin_y + $d}]]
        }
    }
    set heads {}
    if {[dict exists $layers xpolycontact]} {
        foreach r [dict get $layers xpolycontact] {
            lassign $r a b c d
            if {$orient == 90} {
                lappend heads [list [expr {$origin_x + ($b + $d) / 2}] $origin_y]
            } else {
                lappend heads [list $origin_x [expr {$origin_y + ($b + $d) / 2}]]
            }
        }
    }
    return [dict create strips $strips gates $gates heads $heads ring $ring]
}

set devices [read_devices $netlist]
# Start from an empty cell, never from the last run's layout in the build folder.
file delete -force $cell.mag
load $cell
snap internal
box values 0 0 0 0

# PITCHES
set gap 1.9                             ;# ring to ring, so that two stubs fit between devices
set stub_offset 0.5                     ;# stub outside its device's ring
set stub_clear 0.8                      ;# stub to stub of another net
set unit_pitch 1.0                      ;# input pair fingers
set segment_pitch 3.2                   ;# preamplifier load segments
set bar 0.15                            ;# half width of a metal2 bar
set stub 0.15                           ;# half width of a metal3 stub
set track 0.1                           ;# half width of a track, narrow to keep the lines apart
set track_pitch 0.8
set shield_lines {0.35 1.55 2.75}       ;# vss metal2 beside the input leads
set lead_y [dict create cmpn 0.95 cmpp 2.15]
set rail_bottom 3.3
set rail_top 3.6
set ring_lift 0.05                      ;# ring bottom above its rail's bottom edge
set pfet_lift 0.9                       ;# pfet ring bottom above the rail
set pair_bottom 3.3
set tail_height 3.4                     ;# ring height of a tail with its gate stub
set tail_pitch 0.79                     ;# finger pitch of a tail
set strip_cover 60                      ;# percent of a strip under metal1, which still takes the vias at 0.3 and 0.7 of its length
set hang_margin 1.7                     ;# lower row top above the pair diffusion, for the tallest device

set stubs {}
set track_y [dict create]
set placed [dict create]
set drains [dict create]
proc stub {net x y} {
    global stubs
    via23 $x $y
    lappend stubs [list $net $x $y]
}

proc generator {sizes} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f [dict get $sizes w]]]
}

# A transistor with metal2 bars over its strips: source left, drain right, gate stub in
# the middle. A source on the body net is tied to the ring instead of a stub of its own.
proc transistor {name sizes x rail {anchor left} {hang ""}} {
    global ring_lift pfet_lift bar stub stub_offset gap placed drains flipped strip_cover
    lassign [dict get $sizes nets] drain gate source body
    set fingers [expr {[dict get $sizes nf] * [dict get $sizes m]}]
    set width [expr {[dict get $sizes w] / [dict get $sizes nf]}]
    set model [dict get $sizes model]
    set lift [expr {[string match *pfet* $model] ? $pfet_lift : $ring_lift}]
    set parameters [list w $width l [dict get $sizes l] nf $fingers guard 1 topc 1 botc 0 viagb 100 viasrc $strip_cover viadrn $strip_cover]
    if {$hang eq ""} {
        set terminals [place $name $model $parameters $x [expr {$rail + $lift}] 0 $anchor]
    } else {
        set terminals [place $name $model $parameters $x $hang 0 $anchor 1]
    }
    lassign [dict get $terminals ring] left bottom right top
    if {$bottom < $rail + $lift - 0.01} {error "$name does not fit under its row top"}
    # A hung nfet reaches its rail through a metal1 strap from the contacted side of its ring.
    if {$hang ne "" && ![string match *pfet* $model] && $bottom > $rail + $lift + 0.01} {
        set middle [expr {($left + $right) / 2}]
        area metal1 [expr {$middle - 0.2}] $rail [expr {$middle + 0.2}] [expr {$bottom + 0.2}]
    }
    dict set placed $name [dict get $terminals ring]
    set strips [dict get $terminals strips]
    lassign [lindex $strips 0] - low high
    if {$fingers == 1} {
        set source_y [expr {($low + $high) / 2}]
        set drain_y $source_y
    } else {
        set source_y [expr {$low + 0.3 * ($high - $low)}]
        set drain_y [expr {$high - 0.3 * ($high - $low)}]
    }
    # A flipped device has its drain stub on the left. With one finger its strips swap too.
    set flip [expr {[lsearch $flipped $name] >= 0}]
    set parity [expr {$flip && [llength $strips] % 2 == 0}]
    set source_x [expr {$flip ? $right + $stub_offset : $left - $stub_offset}]
    set drain_x [expr {$flip ? $left - $stub_offset : $right + $stub_offset}]
    dict set drains $name $drain_x
    set source_span [list $source_x]
    set drain_span [list $drain_x]
    set index 0
    foreach strip $strips {
        set strip_x [lindex $strip 0]
        if {($index + $parity) % 2 == 0} {
            via12 $strip_x $source_y
            lappend source_span $strip_x
        } else {
            via12 $strip_x $drain_y
            lappend drain_span $strip_x
        }
        incr index
    }
    area metal2 [tcl::mathfunc::min {*}$source_span] [expr {$source_y - $bar}] [tcl::mathfunc::max {*}$source_span] [expr {$source_y + $bar}]
    area metal2 [tcl::mathfunc::min {*}$drain_span] [expr {$drain_y - $bar}] [tcl::mathfunc::max {*}$drain_span] [expr {$drain_y + $bar}]
    if {$source eq $body} {
        ring_tie [expr {$flip ? $right - 0.085 : $left + 0.085}] $source_y
    }
    if {$source ne $body || $body eq "vdd"} {
        stub $source $source_x $source_y
    }
    stub $drain $drain_x $drain_y

    # GATE BARS
    set middle [expr {($low + $high) / 2}]
    set center [expr {($left + $right) / 2}]
    set upper {}
    set lower {}
    foreach g [dict get $terminals gates] {
        if {[lindex $g 1] > $middle} {lappend upper $g} else {lappend lower $g}
    }
    set gate_y {}
    foreach group [list $upper $lower] {
        if {[llength $group] == 0} continue
        lassign [extent $group] a b c d
        area metal1 [expr {min($a - 0.06, $center - 0.16)}] [expr {$b - 0.03}] [expr {max($c + 0.06, $center + 0.16)}] [expr {$d + 0.03}]
        via12 $center [expr {($b + $d) / 2}] wide
        lappend gate_y [expr {($b + $d) / 2}]
    }
    # The stub lands above the upper contact, clear of the bars below it.
    set gate_high [expr {[tcl::mathfunc::max {*}$gate_y] + 0.35}]
    area metal2 [expr {$center - 0.2}] [expr {[tcl::mathfunc::max {*}$gate_y] - 0.13}] [expr {$center + 0.2}] $gate_high
    if {[llength $gate_y] > 1} {
        # Alternate fingers have their contacts below, joined to the upper ones on metal3.
        set gate_low [tcl::mathfunc::min {*}$gate_y]
        via23 $center $gate_high
        via23 $center $gate_low
        area metal3 [expr {$center - $stub}] $gate_low [expr {$center + $stub}] $gate_high
        stub $gate $center $gate_low
    } else {
        stub $gate $center $gate_high
    }
    return [expr {$right + $gap}]
}

# A standing resistor, centred on x: its lower head goes to the channel, an upper head on
# vdd to the vdd line above the row, any other upper head down on the left of the ring.
set vdd_heads {}
proc standing_resistor {name sizes x rail} {
    global ring_lift gap stub_offset vdd_heads placed
    set terminals [place $name [generator $sizes] [list w [dict get $sizes w] l [dict get $sizes l] guard 1 viagb 100] $x [expr {$rail + $ring_lift}] 0 center]
    lassign [dict get $terminals ring] left bottom right top
    dict set placed $name [dict get $terminals ring]
    lassign [dict get $sizes nets] first second
    if {$first eq "vdd"} {lassign [list $second $first] first second}
    lassign [lsort -real -index 1 [dict get $terminals heads]] lower upper
    lassign $lower head_x head_y
    via12 $head_x $head_y
    stub $first $head_x $head_y
    lassign $upper head_x head_y
    via12 $head_x $head_y
    if {$second eq "vdd"} {
        lappend vdd_heads [list $head_x $head_y]
    } else {
        set side_x [expr {$left - $stub_offset}]
        area metal2 $head_x [expr {$head_y - 0.15}] $side_x [expr {$head_y + 0.15}]
        stub $second $side_x $head_y
    }
    return [expr {$right + $gap}]
}

# A lying resistor, turned a quarter turn, with a stub at each head. A vdd head drops
# onto the vdd line instead.
set vdd_drops {}
proc lying_resistor {name sizes x rail} {
    global ring_lift gap placed vdd_drops
    set terminals [place $name [generator $sizes] [list w [dict get $sizes w] l [dict get $sizes l] guard 1 viagr 100] $x [expr {$rail + $ring_lift}] 90]
    dict set placed $name [dict get $terminals ring]
    lassign [dict get $sizes nets] first second
    set heads [lsort -real -index 0 [dict get $terminals heads]]
    foreach net [list $first $second] head $heads {
        lassign $head head_x head_y
        via12 $head_x $head_y wide
        if {$net eq "vdd"} {
            lappend vdd_drops $head
        } else {
            stub $net $head_x $head_y
        }
    }
    return [expr {[lindex [dict get $terminals ring] 2] + $gap}]
}

proc row {names x rail {hang ""}} {
    global devices
    foreach name $names {
        set sizes [dict get $devices $name]
        if {[string match *res_high_po* [dict get $sizes model]]} {
            set x [standing_resistor $name $sizes $x $rail]
        } else {
            set x [transistor $name $sizes $x $rail left $hang]
        }
    }
    return $x
}

proc top_of {names} {
    global placed
    set y -1e9
    foreach name $names {set y [expr {max($y, [lindex [dict get $placed $name] 3])}]}
    return $y
}

# PLACEMENT PATTERN
# Lower row: the input pair at the left edge, then one half of each later stage in signal
# order (xmid_p, xfin_n, xse_a) and then the other half (xmid_n, xfin_p, xse_b), so that
# every load node runs from its drain to the gate beside it. In the decision stage a
# flipped device turns its drain towards the drain before it, so that sense, dec and out
# each start in one gap. The mirror diode goes to the end, because its node has a low
# impedance. The tails stand in a row of their own below, the first one beside the
# shield, so that no tail lies between a drain and the gate it drives.
# Upper row, across the channel: each stage's load resistors over the stage, then the
# trip reference, the bias and the hold devices. The two long bias resistors lie on
# top, over a second channel for the slow nets.
set pair_pattern {dummy xin_p xin_n xin_n xin_p dummy}
set lower_devices {xmid_p xfin_n xse_a xmid_n xfin_p xse_b xmir_o xdec_p xdec_n xdec_en xdec_up
    xout_p xout_n xmir_d}
set flipped {xmir_o xdec_n xdec_en xdec_up xout_n}
set stage_tails {xtail1 {} xtail2 {xmid_p xmid_n} xtail3 {xfin_p xfin_n} xtail4 {xse_a xse_b}}
set bias_devices {xtrip_p xtrip_n xtrip_en xen_p xen_n xok_p xok_n xhold_pa xhold_pb xhold_pc
    xhold_na xhold_nb xhold_nc xref_sw xref_d xref_off xdet_n xkick_pa xkick_pb xkick_na xkick_nb xkick}

# INPUT PAIR
# Common centroid ABBA of two-finger units, with a dummy at each end. A unit shares its
# drain between its fingers, so that each side has the drain area of the schematic.
# Units abutted on a shared source failed LVS with a drain extracted on vss, so they
# stand apart. At this length the kit's generator puts the gate contact of every other
# finger at the top, so a poly bridge under the drain joins that finger to the bottom
# contact, and every gate drops straight onto its lead.
set pair_left 1.5
set pair [dict get $devices xin_p]
set unit_fingers 2
set unit_width [expr {[dict get $pair w] / [dict get $pair nf]}]
set pair_length [dict get $pair l]
set unit_x $pair_left
set index 0
set bars [dict create]
foreach unit $pair_pattern {
    set fingers [expr {$unit eq "dummy" ? 1 : $unit_fingers}]
    set terminals [place ${unit}_$index sky130_fd_pr__nfet_01v8 [list w $unit_width l $pair_length nf $fingers guard 0 topc 0 botc 1 viasrc $strip_cover viadrn $strip_cover] $unit_x $pair_bottom]
    set strips [dict get $terminals strips]
    lassign [lindex $strips 0] first_x low high
    set last_x [lindex $strips end 0]
    lassign [lindex [lsort -real -index 1 [dict get $terminals gates]] 0] a b c d
    set gate_x [expr {($a + $c) / 2}]
    if {$unit eq "dummy"} {
        area metal1 [expr {$first_x - 0.115}] [lindex $shield_lines 2] [expr {$last_x + 0.115}] [expr {$low + 0.3 * ($high - $low)}]
        via12 $gate_x [lindex $shield_lines 2]
        set unit_x [expr {$unit_x + $unit_pitch}]
    } else {
        # poly bridge to the bottom contact
        foreach g [dict get $terminals gates] {
            lassign $g - top_b - -
            if {$top_b < $b + 0.01} continue
            set finger_x [expr {([lindex $g 0] + [lindex $g 2]) / 2}]
            area poly [expr {$finger_x - $pair_length / 2}] [expr {$b - 0.08}] [expr {$finger_x + $pair_length / 2}] [expr {$low - 0.13}]
            area poly [expr {$c + 0.05}] [expr {$b - 0.08}] [expr {$finger_x + $pair_length / 2}] [expr {$b + 0.07}]
            # The generator leaves the top contact with less than the minimum metal1 area.
            set contact_y [expr {([lindex $g 1] + [lindex $g 3]) / 2}]
            area metal1 [expr {$finger_x - 0.26}] [expr {$contact_y - 0.085}] [expr {$finger_x + 0.26}] [expr {$contact_y + 0.085}]
        }
        lassign [dict get [dict get $devices $unit] nets] drain_net gate_net tail_net
        set lead [dict get $lead_y $gate_net]
        area metal1 [expr {$gate_x - 0.115}] [expr {$lead - 0.1}] [expr {$gate_x + 0.115}] [expr {$b + 0.05}]
        via12 $gate_x $lead
        set length [expr {$high - $low}]
        # The tail bar runs between the two drain bars.
        set tail_y [expr {$low + 0.5 * $length}]
        set drain_y [expr {$low + ($drain_net eq "pre_n" ? 0.25 : 0.75) * $length}]
        set strip_index 0
        foreach strip $strips {
            set strip_x [lindex $strip 0]
            via12 $strip_x [expr {$strip_index % 2 == 0 ? $tail_y : $drain_y}]
            incr strip_index
        }
        dict set bars $tail_net $tail_y
        dict set bars $drain_net $drain_y
        if {![info exists first_unit]} {set first_unit $first_x}
        set unit_x [expr {$unit_x + ($last_x - $first_x) + $unit_pitch}]
    }
    lassign [dict get $terminals ring] - - unit_right unit_top
    incr index
}
dict set placed pair [list $pair_left $pair_bottom $unit_right $unit_top]
set pair_top [expr {$high + $hang_margin}]
set pair_right $unit_right
set shield_right [expr {$pair_right + 0.4}]
set stub_x [expr {$pair_right + 0.6}]
set pair_stubs_x [dict create]
# The tail stub comes last, because it goes down past the shield plate.
foreach net {pre_n pre_p tail1} {
    dict set pair_stubs_x $net $stub_x
    set bar_y [dict get $bars $net]
    area metal2 $first_unit [expr {$bar_y - $bar}] $stub_x [expr {$bar_y + $bar}]
    stub $net $stub_x $bar_y
    set stub_x [expr {$stub_x + $stub_clear}]
}
# Every device of the lower row hangs from the top of the pair, so that its terminals
# sit close under the channel.
set x [row $lower_devices [expr {$stub_x + 0.8}] $rail_bottom $pair_top]
set right_edge [expr {$x - $gap + 2.0}]

# TAIL ROW
# Below the lower rail, under a channel for the tails, the bias and the supply, so that
# the channel above the lower row holds the signal nets alone.
set bottom_rows {
    {nbias}
    {tail1 vss}
    {tail2}
    {tail3}
    {tail4}
    {vdd}
    {en}
}
set tail_rail [expr {$rail_bottom - 0.6 - [llength $bottom_rows] * $track_pitch - $tail_height}]
set x 0
foreach {tail pair} $stage_tails {
    set sizes [dict get $devices $tail]
    set half [expr {$tail_pitch * [dict get $sizes m] / 2 + 0.65}]
    if {[llength $pair] == 0} {
        set center [expr {$shield_right + 1.5 + $half}]
    } else {
        lassign [dict get $placed [lindex $pair 0]] left
        lassign [dict get $placed [lindex $pair 1]] - - right
        set center [expr {($left + $right) / 2}]
    }
    set x [transistor $tail $sizes [expr {max($center, $x + $half)}] $tail_rail center]
}
set tail_names [dict keys $stage_tails]
set tail_left [lindex [dict get $placed [lindex $tail_names 0]] 0]
set bottom [expr {[top_of $tail_names] + 0.8}]
foreach names $bottom_rows {
    foreach net $names {dict set track_y $net $bottom}
    set bottom [expr {$bottom + $track_pitch}]
}
if {$bottom - $track_pitch > $rail_bottom - 0.5} {error "tail row too high by [expr {$bottom - $track_pitch - $rail_bottom + 0.5}]"}

# CHANNELS
# One metal2 track row for each line below, from the bottom. Nets on a row do not overlap.
# The fast nets take the channel between the two device rows, and the halves of a stage
# are kept a row apart, with the mirror between. dec, whose stubs all come from below,
# takes the lowest row. The slow nets of the bias and hold devices run in a channel of
# their own above the upper row.
set track_rows {
    {pre_p mid_n fin_p dec}
    {mirror}
    {pre_n mid_p fin_n sense dec_foot out}
}
set slow_rows {
    {trip hold_mid1}
    {trip_foot en_n}
    {ready}
    {ref_top}
    {hold}
    {detect}
    {hold_mid2}
    {bias_ok}
    {kick_n}
    {kick_mid}
}
set channel [expr {[top_of [concat pair $lower_devices]] + 1.0}]
foreach names $track_rows {
    foreach net $names {dict set track_y $net $channel}
    set channel [expr {$channel + $track_pitch}]
}
set upper_rail [expr {$channel + 0.4}]

# UPPER ROW
# Each load resistor stands with its lower head right over a drain stub of its own net.
# The preamplifier loads stand over the pair as segments in the order ABBA, so that the
# second stage and its loads can follow the pair stubs closely. Each outer head goes to
# the channel or, on vdd, straight up to the vdd line, and the inner heads of a side are
# joined above the segments.
set x [expr {($pair_left + $pair_right) / 2 - 1.5 * $segment_pitch}]
set upper_heads [dict create]
foreach name {xpre_rp2 xpre_rn2 xpre_rn1 xpre_rp1} {
    set sizes [dict get $devices $name]
    set terminals [place $name [generator $sizes] [list w [dict get $sizes w] l [dict get $sizes l] guard 1 viagb 100] $x [expr {$upper_rail + $ring_lift}] 0 center]
    dict set placed $name [dict get $terminals ring]
    lassign [lsort -real -index 1 [dict get $terminals heads]] lower upper
    foreach net [lrange [dict get $sizes nets] 0 1] {
        if {[string match *_half $net]} {set half $net} else {set outer $net}
    }
    via12 {*}$lower
    if {$outer eq "vdd"} {
        lappend vdd_drops $lower
    } else {
        stub $outer {*}$lower
    }
    via12 {*}$upper
    dict lappend upper_heads $half $upper
    set x [expr {$x + $segment_pitch}]
}
lassign [dict get $upper_heads pre_n_half] first second
area metal2 [lindex $first 0] [expr {[lindex $first 1] - $bar}] [lindex $second 0] [expr {[lindex $second 1] + $bar}]
lassign [dict get $upper_heads pre_p_half] first second
set jumper_y [expr {[lindex $first 1] + 0.8}]
foreach head [list $first $second] {
    area metal2 [expr {[lindex $head 0] - $bar}] [lindex $head 1] [expr {[lindex $head 0] + $bar}] [expr {$jumper_y + $bar}]
}
area metal2 [lindex $first 0] [expr {$jumper_y - $bar}] [lindex $second 0] [expr {$jumper_y + $bar}]
foreach {resistor transistor} {xmid_rp xmid_n xmid_rn xmid_p xfin_rp xfin_n xfin_rn xfin_p} {
    standing_resistor $resistor [dict get $devices $resistor] [dict get $drains $transistor] $upper_rail
}
set x [standing_resistor xse_r [dict get $devices xse_r] [dict get $drains xse_b] $upper_rail]
# The bias devices start past the end of the lower row, so that their stubs down to the
# channel never meet the stubs of the decision stage coming up.
set lower_end [lindex [dict get $placed [lindex $lower_devices end]] 2]
set x [row $bias_devices [expr {max($x, $lower_end + $gap)}] $upper_rail]
set upper_right [expr {$x - $gap}]
set upper_names [concat {xpre_rp1 xpre_rp2 xpre_rn1 xpre_rn2 xmid_rp xmid_rn xfin_rp xfin_rn xse_r} $bias_devices]
set vdd_y [expr {[top_of $upper_names] + 1.0}]
set slow [expr {$vdd_y + $track_pitch}]
foreach names $slow_rows {
    foreach net $names {dict set track_y $net $slow}
    set slow [expr {$slow + $track_pitch}]
}
set all_rows [concat $bottom_rows $track_rows $slow_rows]

# The long resistors end past the right end of the upper row, so that the nbias head of
# xref_r reaches the lower channel beside the row rather than through it.
set lying_rail [expr {$slow + 0.4}]
set sizes [dict get $devices xdet_r]
lying_resistor xdet_r $sizes [expr {$upper_right - [dict get $sizes l] + 0.4}] $lying_rail
set second_rail [expr {[top_of xdet_r] + 0.6}]
set sizes [dict get $devices xref_r]
lying_resistor xref_r $sizes [expr {$upper_right - [dict get $sizes l] + 2.7}] $second_rail
set right_edge [expr {max($right_edge, [lindex [dict get $placed xref_r] 2] + 2.0, $upper_right + 2.0)}]

# VDD LINE
# The vdd heads of the resistors meet on metal2 just above the upper row, which reaches
# its track below the lower row through one stub past the right end of the rows.
set vdd_left 1e9
set vdd_right -1e9
foreach head $vdd_heads {
    lassign $head head_x head_y
    area metal2 [expr {$head_x - 0.15}] $head_y [expr {$head_x + 0.15}] $vdd_y
    set vdd_left [expr {min($vdd_left, $head_x)}]
    set vdd_right [expr {max($vdd_right, $head_x)}]
}
foreach head $vdd_drops {
    lassign $head head_x head_y
    via23 $head_x $head_y
    area metal3 [expr {$head_x - $stub}] [expr {min($vdd_y, $head_y)}] [expr {$head_x + $stub}] [expr {max($vdd_y, $head_y)}]
    via23 $head_x $vdd_y
    set vdd_left [expr {min($vdd_left, $head_x)}]
}
set vdd_right [expr {$right_edge - 1.3}]
area metal2 [expr {$vdd_left - 0.2}] [expr {$vdd_y - 0.2}] $vdd_right [expr {$vdd_y + 0.2}]
stub vdd $vdd_right $vdd_y

# SHIELD AND RAILS
# The leads run to the left edge between vss lines, under a vss metal3 plate, so nothing
# from the output side reaches cmpp or cmpn. The lower rail is cut under the pair, where
# the gate contacts drop onto the leads. A strap at the left edge joins the other rails.
foreach y $shield_lines {
    area metal2 0 [expr {$y - $bar}] $shield_right [expr {$y + $bar}]
}
foreach net {cmpp cmpn} {
    set y [dict get $lead_y $net]
    area metal2 0 [expr {$y - $bar}] [expr {$pair_right - 0.6}] [expr {$y + $bar}]
}
area metal3 0 0.15 $shield_right 2.95
set strap_x [expr {$pair_right + 0.15}]
area metal1 [expr {$strap_x - 0.15}] [expr {[lindex $shield_lines 0] - 0.15}] [expr {$strap_x + 0.15}] $rail_top
foreach y $shield_lines {
    via12 $strap_x $y
    via23 $strap_x $y
}
area metal1 [expr {$pair_right + 0.3}] $rail_bottom $right_edge $rail_top
set tail_right [lindex [dict get $placed [lindex $tail_names end]] 2]
area metal1 [expr {$tail_left - 0.9}] $tail_rail [expr {$tail_right + 0.5}] [expr {$tail_rail + 0.3}]
area metal1 [expr {$tail_left - 0.9}] $tail_rail [expr {$tail_left - 0.6}] $rail_top
foreach rail [list $upper_rail $lying_rail $second_rail] {
    area metal1 0.2 $rail $right_edge [expr {$rail + 0.3}]
}
area metal1 0.2 $upper_rail 0.5 [expr {$second_rail + 0.3}]
set rail_x [expr {$right_edge - 0.3}]
via12 $rail_x [expr {($rail_bottom + $rail_top) / 2}] wide
area metal2 [expr {$rail_x - 0.2}] [expr {($rail_bottom + $rail_top) / 2}] [expr {$rail_x + 0.2}] [expr {$rail_top + 0.4}]
stub vss $rail_x [expr {$rail_top + 0.4}]
via12 $rail_x [expr {$upper_rail + 0.15}] wide
stub vss $rail_x [expr {$upper_rail + 0.15}]

# ROUTES
# A metal3 stub from each terminal to its net's track, which runs between its outer stubs.
# out ends at the output inverter, which is the right end of the lower row.
set ports {vdd vss en ready hold}
set spans [dict create]
foreach s $stubs {
    lassign $s net stub_x stub_y
    if {![dict exists $track_y $net]} {error "net $net has no track"}
    set y [dict get $track_y $net]
    area metal3 [expr {$stub_x - $stub}] $stub_y [expr {$stub_x + $stub}] $y
    # Two stubs of one net closer than a via pitch share the first one's via.
    set shared ""
    foreach other [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}] {
        if {abs($other - $stub_x) < $stub_clear} {set shared $other}
    }
    if {$shared eq ""} {
        via23 $stub_x $y
    } else {
        area metal3 [expr {min($shared, $stub_x) - 0.23}] [expr {$y - 0.23}] [expr {max($shared, $stub_x) + 0.23}] [expr {$y + 0.23}]
    }
    dict lappend spans $net $stub_x
}
dict for {net xs} $spans {
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    if {[lsearch $ports $net] >= 0} {set b $right_edge}
    dict set spans $net [list $a $b]
    set y [dict get $track_y $net]
    area metal2 [expr {$a - 0.2}] [expr {$y - $track}] [expr {$b + 0.2}] [expr {$y + $track}]
}

# Nets that share a row must not overlap, and stubs of different nets must not meet.
foreach names $all_rows {
    foreach first $names {
        foreach second $names {
            if {$first eq $second} continue
            lassign [dict get $spans $first] a b
            lassign [dict get $spans $second] c d
            if {$c < $b + 1.0 && $a < $d + 1.0} {error "tracks $first and $second overlap"}
        }
    }
}
foreach first $stubs {
    lassign $first net_a xa ya
    set ta [dict get $track_y $net_a]
    foreach second $stubs {
        lassign $second net_b xb yb
        if {$net_a eq $net_b || abs($xa - $xb) >= $stub_clear} continue
        set tb [dict get $track_y $net_b]
        if {min(max($ya, $ta), max($yb, $tb)) + 0.8 > max(min($ya, $ta), min($yb, $tb))} {
            error "stubs of $net_a and $net_b meet at x $xa"
        }
    }
}
# A vdd drop of a lying resistor is a metal3 stub to the vdd line, with the same clearance.
foreach drop $vdd_drops {
    lassign $drop xa ya
    foreach second $stubs {
        lassign $second net_b xb yb
        if {$net_b eq "vdd" || abs($xa - $xb) >= $stub_clear} continue
        set tb [dict get $track_y $net_b]
        if {min(max($ya, $vdd_y), max($yb, $tb)) + 0.8 > max(min($ya, $vdd_y), min($yb, $tb))} {
            error "the vdd drop at x $xa meets a stub of $net_b"
        }
    }
}

# PINS
foreach net $ports {
    set y [dict get $track_y $net]
    box [grid [expr {$right_edge - 0.4}]] [grid [expr {$y - 0.15}]] [grid [expr {$right_edge + 0.15}]] [grid [expr {$y + 0.15}]]
    label $net c metal2
    port make
}
lassign [dict get $spans out] - out_end
set y [dict get $track_y out]
box [grid [expr {$out_end - 0.4}]] [grid [expr {$y - 0.15}]] [grid [expr {$out_end + 0.15}]] [grid [expr {$y + 0.15}]]
label out c metal2
port make
foreach net {cmpp cmpn} {
    set y [dict get $lead_y $net]
    box 0 [grid [expr {$y - 0.15}]] [grid 0.4] [grid [expr {$y + 0.15}]]
    label $net c metal2
    port make
}

select top cell
writeall force
gds write $cell.gds
quit -noprompt
