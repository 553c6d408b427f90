# ----------------------------------------------------------------------
# core.tcl  Magic drawing of the bunta_core analog block
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Device sizes, equal to spice/bunta_core.spice
# ----------------------------------------------------------------------
# Widths are totals over the fingers, as in the netlist. Resistor lengths
# are the body length of one segment.

set m1_width      300.0
set m1_length     0.25
set m1_fingers    60
set m2_width      216.0
set m2_length     0.35
set m2_fingers    24
set m7_width      240.0
set m7_length     0.5
set m7_fingers    24
set rf_width      2.85
set rf_length     14.6
set rd_width      5.73
set rd_length     3.1
set rl_width      2.85
set rl_length     8.8

# ----------------------------------------------------------------------
# Current paths
# ----------------------------------------------------------------------
# Worst trimmed currents at 125 C, raised to the top of the tail
# allowance, in mA. The limits are a third of the technology LEF's
# averages at 90 C, in mA a cut and mA a um of width.

set current_tail    4.17
set current_branch  2.09
set current_vdd     5.16
set current_stage2  0.99
set current_output  0.50

set limit_mcon   [expr {0.36 / 3.0}]
set limit_via1   [expr {0.29 / 3.0}]
set limit_via2   [expr {0.48 / 3.0}]
set limit_metal1 [expr {2.8 / 3.0}]
set limit_metal2 [expr {2.8 / 3.0}]
set limit_via3   [expr {0.48 / 3.0}]
set limit_metal3 [expr {6.8 / 3.0}]
set limit_metal4 [expr {6.8 / 3.0}]

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# x = 0 is the core's axis, and each p-side net is the mirror image of
# its n-side net about it. The input pair's rows meet at y = 0.

set pair_pitch      1.8
set m2_unit_count   2
set resistor_gap    1.0
set resistor_base   11.0
set feedback_track  10.0
set bar_height      3.0
set well_margin     2.0
set supply_width    4.5
set supply_gap      1.5

# Rows above the resistor row follow its height. A segment is its body
# plus the kit's two 2.08 um contact heads.
set row_height     [expr {max($rf_length, $rd_length) + 4.16}]
set vdd_bar_bottom [expr {$resistor_base + $row_height + 1.14}]
set vdd_bar_top    [expr {$vdd_bar_bottom + $bar_height}]
set stage2_base    [expr {$vdd_bar_top + 2.5}]
set load_base      [expr {$stage2_base + 13.5}]
set ptail_track    [expr {$load_base + $rl_length + 4.8}]

set root   [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds bunta_core.gds]

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Single via cut patches sized for the kit's one-side enclosure rules.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Magic fills a via area with cuts at the kit's pitch, keeping a border
# of 0.055 um for via1, 0.04 um for via2 and 0.06 um for via3.
proc cut_count {kind width height} {
    lassign [dict get {via1 {0.06 0.32} via2 {0.12 0.4} via3 {0.08 0.4}} $kind] extra pitch
    set across [expr {int(floor(($width + $extra) / $pitch + 1e-6))}]
    set along  [expr {int(floor(($height + $extra) / $pitch + 1e-6))}]
    return [expr {$across * $along}]
}

# Via array over a rectangle, with both metals 0.06 um beyond it.
proc via_array {kind x1 y1 x2 y2} {
    foreach layer [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $kind] {
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $kind $x1 $y1 $x2 $y2
    return [cut_count $kind [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
}

# Stacked via1 and via2 arrays from metal1 to metal3.
proc via_stack {x1 y1 x2 y2} {
    set lower [via_array via1 $x1 $y1 $x2 $y2]
    set upper [via_array via2 $x1 $y1 $x2 $y2]
    return [list $lower $upper]
}

# Horizontal wire of the given centre line and width.
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Two tracks that trade places at x = centre, 0 unless given. The first
# net runs on track_a on the left and track_b on the right, and jogs
# between them on metal2. The second does the opposite and jumps over
# the jog on metal3, through square via2 arrays of the given size. Each
# list gives a net's left and right ends.
proc track_pair {first second track_a track_b width size {centre 0}} {
    set jog   [expr {$width / 2.0}]
    set reach [expr {$size / 2.0 + $jog + 0.2}]
    set left  [expr {$centre - $reach}]
    set right [expr {$centre + $reach}]

    hwire metal2 [lindex $first 0] [expr {$centre + $jog}] $track_a $width
    hwire metal2 [expr {$centre - $jog}] [lindex $first 1] $track_b $width
    vwire metal2 $centre $track_a $track_b $width

    hwire metal2 [lindex $second 0] [expr {$left + $size / 2.0}] $track_b $width
    hwire metal2 [expr {$right - $size / 2.0}] [lindex $second 1] $track_a $width
    set half [expr {$size / 2.0 - 0.06}]
    set cuts [via_array via2 [expr {$left - $half}] [expr {$track_b - $half}] [expr {$left + $half}] [expr {$track_b + $half}]]
    via_array via2 [expr {$right - $half}] [expr {$track_a - $half}] [expr {$right + $half}] [expr {$track_a + $half}]
    vwire metal3 $left $track_a $track_b $size
    hwire metal3 $left $right $track_a $size
    return $cuts
}

# Tap strip 0.6 um across, contacted up to metal1.
proc tap_strip {kind x1 y1 x2 y2} {
    set diffusion [dict get {p psubstratepdiff n nsubstratendiff} $kind]
    set contact   [dict get {p psubstratepcontact n nsubstratencontact} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali  [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect mcon    [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1  $x1 $y1 $x2 $y2
}

proc tap_ring {kind x1 y1 x2 y2} {
    set inner_x1 [expr {$x1 + 0.6}]
    set inner_x2 [expr {$x2 - 0.6}]
    tap_strip $kind $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap_strip $kind $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap_strip $kind $x1 $y1 $inner_x1 $y2
    tap_strip $kind $inner_x2 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# One kit device in a cell of its own, origin at the device's origin.
proc device_cell {cell generator parameters} {
    load $cell -force
    box 0 0 0 0
    set defaults [sky130::${generator}_defaults]
    magic::gencell sky130::$generator ${cell}_device {*}[dict merge $defaults $parameters]
}

proc place {cell x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
}

# ----------------------------------------------------------------------
# Current checks
# ----------------------------------------------------------------------
# Every via array and wire of a current path is checked here against
# the limits above, and the drawing stops on a shortfall.

set current_table {}

# mcon cuts that the kit's generators draw, counted in their cells
set mcon_m1_stripe  14
set mcon_m2_stripe  25
set mcon_m7_stripe  27
set mcon_rd_head    96
set mcon_rf_head    48

proc need_cuts {path kind count current} {
    global current_table
    set limit [set ::limit_$kind]
    set needed [expr {int(ceil($current / $limit - 1e-9))}]
    if {$count < $needed} {
        error "$path: $count $kind cuts carry $current mA, $needed are needed"
    }
    lappend current_table [format "%-34s %-7s %4d cuts, %4d needed" $path $kind $count $needed]
}

proc need_width {path layer width current} {
    global current_table
    set limit [set ::limit_$layer]
    set needed [expr {$current / $limit}]
    if {$width < $needed - 1e-9} {
        error "$path: [format %.2f $width] um of $layer carries $current mA, [format %.2f $needed] um is needed"
    }
    lappend current_table [format "%-34s %-7s %4.2f um, %4.2f needed" $path $layer $width $needed]
}

proc need_stack {path counts current} {
    need_cuts $path via1 [lindex $counts 0] $current
    need_cuts $path via2 [lindex $counts 1] $current
}

# ----------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------

set m1_finger  [expr {$m1_width / $m1_fingers}]
set m2_finger  [expr {$m2_width / $m2_fingers}]
set m7_finger  [expr {$m7_width / $m7_fingers}]
set m2_unit_nf [expr {$m2_fingers / $m2_unit_count}]
set m7_half_nf [expr {$m7_fingers / 2}]
set pair_units [expr {$m1_fingers / 2}]

# The generator puts the two gate contacts of a short-channel pair at
# opposite ends, so a poly bridge joins the first gate to the top contact.
device_cell pair_unit sky130_fd_pr__nfet_01v8 \
    [list w $m1_finger l $m1_length nf 2 guard 0]
set m1_pitch [expr {$m1_length + 0.29}]
rect poly 0.29 [expr {$m1_finger + 0.55}] [expr {0.29 + $m1_pitch + 0.01}] [expr {$m1_finger + 0.88}]

# The unused bottom contact is too small for metal1 on its own.
rect metal1 0.27 -0.05 0.56 0.28

device_cell m2_unit sky130_fd_pr__pfet_01v8_lvt \
    [list w $m2_finger l $m2_length nf $m2_unit_nf guard 0 botc 0]

device_cell m2_dummy sky130_fd_pr__pfet_01v8_lvt \
    [list w $m2_finger l $m2_length nf 2 guard 0 botc 0]

device_cell m7_half sky130_fd_pr__pfet_01v8_lvt \
    [list w $m7_finger l $m7_length nf $m7_half_nf guard 1 botc 0 viagt 100 viagb 100]

foreach {cell width length} [list rf_segment $rf_width $rf_length \
                                  rd_segment $rd_width $rd_length \
                                  rl_segment $rl_width $rl_length] {
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    device_cell $cell $generator [list l $length guard 0]
}

load bunta_core -force

# ----------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------
# Row 1 above the axis runs A B A B, row 2 below it B A B A and is drawn
# upside down, so the axis maps every A finger pair onto a B pair. Each
# row has a dummy unit at both ends. The buses follow the same mirror,
# with inp and inn trading places across the axis.

set unit_width  [expr {2 * $m1_pitch + 0.29}]
set unit_count  [expr {$pair_units + 2}]
set pair_left   [expr {-(($unit_count - 1) * $pair_pitch + $unit_width) / 2.0}]
set pair_right  [expr {-$pair_left}]
set row_offset  0.3

# bus centre lines, row 1 (row 2 is the mirror)
set diff_bottom [expr {$row_offset + 0.44}]
set body_step   [expr {$m1_finger / 3.0}]
set tail_y      [expr {$diff_bottom + 0.5 * $body_step}]
set inner_y     [expr {$diff_bottom + 1.5 * $body_step}]
set outer_y     [expr {$diff_bottom + 2.5 * $body_step}]
set body_bus    [expr {$body_step - 0.4}]
set gate_top    [expr {$row_offset + $m1_finger + 0.83}]
set gate_near   [expr {$gate_top + 0.6}]
set gate_far    [expr {$gate_top + 1.5}]

# row 1 bus nets, then row 2 with the sides traded
array set row_net {
    1,inner d1n  1,outer d1p  1,near inn  1,far inp
    2,inner d1p  2,outer d1n  2,near inp  2,far inn
}

proc unit_x {index} {
    global pair_left pair_pitch
    return [expr {$pair_left + $index * $pair_pitch}]
}

for {set row 1} {$row <= 2} {incr row} {
    set sign [expr {$row == 1 ? 1 : -1}]
    for {set index 0} {$index < $unit_count} {incr index} {
        set x [unit_x $index]
        if {$row == 1} {
            place pair_unit $x $row_offset
        } else {
            place pair_unit $x [expr {-$row_offset}] v
        }

        # dummy units shorted to vss on one plate
        if {$index == 0 || $index == $unit_count - 1} {
            set y1 [expr {$sign * ($row_offset + 0.05)}]
            set y2 [expr {$sign * ($row_offset + $m1_finger + 0.83)}]
            rect metal1 $x $y1 [expr {$x + $unit_width}] $y2
            continue
        }

        set is_a [expr {($index % 2 == 1) == ($row == 1)}]
        set drain_net [expr {$is_a ? "d1p" : "d1n"}]
        set gate_net  [expr {$is_a ? "inp" : "inn"}]

        # sources and drain
        foreach stripe {0 2} {
            via1 [expr {$x + 0.145 + $stripe * $m1_pitch}] [expr {$sign * $tail_y}]
        }
        set drain_y [expr {$row_net($row,inner) eq $drain_net ? $inner_y : $outer_y}]
        via1 [expr {$x + 0.145 + $m1_pitch}] [expr {$sign * $drain_y}]

        # gate riser from the top contact to its bus
        set gate_y [expr {$row_net($row,near) eq $gate_net ? $gate_near : $gate_far}]
        set pad_x  [expr {$x + 0.29 + $m1_pitch + $m1_length / 2.0}]
        set riser1 [expr {$sign * ($row_offset + $m1_finger + 0.6)}]
        set riser2 [expr {$sign * ($gate_y + 0.16)}]
        rect metal1 [expr {$pad_x - 0.145}] $riser1 [expr {$pad_x + 0.145}] $riser2
        via1 $pad_x [expr {$sign * $gate_y}]
    }
}

# Drain and tail buses end at the last active unit. Each gate bus runs on
# to its own strap, inp to the left and inn to the right.
set active_left  [expr {[unit_x 1] - 0.1}]
set active_right [expr {-$active_left}]
set strap_gate   [expr {$pair_right + 1.5}]

foreach row {1 2} {
    set sign [expr {$row == 1 ? 1 : -1}]
    foreach level {inner outer} {
        hwire metal2 $active_left $active_right [expr {$sign * [set ${level}_y]}] $body_bus
    }
    foreach level {near far} {
        set y [expr {$sign * [set gate_$level]}]
        if {$row_net($row,$level) eq "inp"} {
            hwire metal2 [expr {-$strap_gate - 0.3}] $active_right $y 0.5
            via2 [expr {-$strap_gate}] $y
        } else {
            hwire metal2 $active_left [expr {$strap_gate + 0.3}] $y 0.5
            via2 $strap_gate $y
        }
    }
}

# gate straps, equal in length on both sides
set strap_end [expr {$gate_far + 0.3}]
foreach side {-1 1} {
    vwire metal3 [expr {$side * $strap_gate}] [expr {-$strap_end}] $strap_end 0.6
}

# tail1 plate across both rows
set tail_edge [expr {$tail_y + $body_bus / 2.0}]
rect metal2 $active_left [expr {-$tail_edge}] $active_right $tail_edge
need_cuts "tail1, source stripes" via1 [expr {4 * $pair_units}] $current_tail
need_cuts "tail1, source stripes" mcon [expr {4 * $pair_units * $mcon_m1_stripe}] $current_tail
need_width "tail1, plate either side of x = 0" metal2 [expr {2 * $tail_edge}] [expr {$current_tail / 2.0}]

# substrate ring, with the dummies tied to it
set ring_half_width  [expr {$strap_gate + 1.4}]
set ring_half_height [expr {$gate_top + 2.9}]
tap_ring p [expr {-$ring_half_width}] [expr {-$ring_half_height}] $ring_half_width $ring_half_height
set ring_inner [expr {$ring_half_width - 0.6}]
foreach side {-1 1} {
    foreach row_sign {-1 1} {
        set y [expr {$row_sign * ($row_offset + $m1_finger / 2.0)}]
        rect metal1 [expr {$side * $ring_inner}] [expr {$y - 0.2}] [expr {$side * ($pair_right - 0.5)}] [expr {$y + 0.2}]
    }
}

# ----------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------
# The drain loads sit on x = 0 inside the feedback row, which keeps its
# A B B A order around them. The A segments are the outer pair: RFa2
# with fbp on the left and RFa1 with d1p on the right. The B segments
# are the inner pair: RFb1 with d1n on the left and RFb2 with fbn on the
# right. Each feedback end thus lies on its own side of x = 0 and leaves
# to its own edge. Every segment points the same way, the drain or
# feedback end at the bottom and the midpoint at the top.

proc segment_height {length} { return [expr {$length + 4.16}] }

set rf_pitch [expr {$rf_width + $resistor_gap}]
set rd_pitch [expr {$rd_width + $resistor_gap}]
set rl_pitch [expr {$rl_width + $resistor_gap}]
set rd_left  [expr {-(3 * $rd_pitch + $rd_width) / 2.0}]
set rf_left  [expr {$rd_left - $resistor_gap - 2 * $rf_pitch - $rf_width}]
set rf_inner [expr {-$rd_left + $resistor_gap}]
set rl_left  [expr {-(3 * $rl_pitch + $rl_width) / 2.0}]

set groups [list \
    rf_segment $rf_width $rf_length $rf_left  $rf_pitch $resistor_base {dummy RFa2 RFb1} \
    rd_segment $rd_width $rd_length $rd_left  $rd_pitch $resistor_base {dummy RDa RDb dummy} \
    rf_segment $rf_width $rf_length $rf_inner $rf_pitch $resistor_base {RFb2 RFa1 dummy} \
    rl_segment $rl_width $rl_length $rl_left  $rl_pitch $load_base     {dummy RLa RLb dummy}]

set dummy_ties {}
foreach {cell width length left pitch base members} $groups {
    set height [segment_height $length]
    set index 0
    foreach member $members {
        set x [expr {$left + $index * $pitch}]
        set centre [expr {$x + $width / 2.0}]
        place $cell $x $base
        set bottom_y($member) [expr {$base + 1.0}]
        set top_y($member)    [expr {$base + $height - 1.0}]
        set centre_x($member) $centre
        set half_x($member)   [expr {$width / 2.0}]
        if {$member eq "dummy"} {
            rect metal1 $x [expr {$base + 0.06}] [expr {$x + $width}] [expr {$base + $height - 0.06}]
            lappend dummy_ties $cell $centre $base $height
        }
        incr index
    }
}

# head via stacks, 0.2 um inside the head's metal1
proc head_stack {member end} {
    global centre_x half_x bottom_y top_y
    set y [expr {$end eq "bottom" ? $bottom_y($member) : $top_y($member)}]
    set x $centre_x($member)
    set half [expr {$half_x($member) - 0.25}]
    return [via_stack [expr {$x - $half}] [expr {$y - 0.8}] [expr {$x + $half}] [expr {$y + 0.8}]]
}

# Feedback midpoints. rfa and rfb share two metal2 tracks over the top
# heads and trade places at a quarter and three quarters of the row, so
# each runs half its length on each track and each jogs once and jumps
# once. rfa takes the low track over its own outer heads, the order that
# left the smaller difference to vdd and vss in extraction.
set midpoint_end  [expr {$centre_x(RFa1) + 0.3}]
set midpoint_high [expr {$top_y(RFa1) + 0.6}]
set midpoint_low  [expr {$top_y(RFa1) - 0.6}]
set crossing_x    [expr {$midpoint_end / 2.0}]
set left_part     [list [expr {-$midpoint_end}] 0]
set right_part    [list 0 $midpoint_end]
track_pair $left_part $left_part $midpoint_high $midpoint_low 0.6 0.6 [expr {-$crossing_x}]
track_pair $right_part $right_part $midpoint_high $midpoint_low 0.6 0.6 $crossing_x
foreach {member y} [list RFa2 $midpoint_low RFa1 $midpoint_low RFb1 $midpoint_high RFb2 $midpoint_high] {
    via1 $centre_x($member) $y
}
foreach {net y} [list rfa $midpoint_high rfb $midpoint_low] {
    net_label $net metal2 -0.3 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------
# Drains
# ----------------------------------------------------------------------
# Each drain rises on metal3 from the bottom edge through both pair rows
# to its drain load, picking up its two buses on the way. d1p rises at
# RDa on the left, d1n at RDb on the right. Each feedback segment's
# drain end drops to the nearest bus of its drain in row 1.

set drain_width 2.0
set drain_narrow 0.6
set drain_low [expr {-$outer_y - $body_bus / 2.0 - 0.2}]

foreach {net load segment} {d1p RDa RFa1 d1n RDb RFb1} {
    set x $centre_x($load)

    vwire metal3 $x $drain_low [expr {$bottom_y($load) + 0.8}] $drain_width
    need_width "$net, load to pair" metal3 $drain_width $current_branch

    # bus taps, each carrying one row's half of the branch
    for {set row 1} {$row <= 2} {incr row} {
        set sign [expr {$row == 1 ? 1 : -1}]
        set y [expr {$sign * ($row_net($row,inner) eq $net ? $inner_y : $outer_y)}]
        set half [expr {($drain_width - 0.2) / 2.0}]
        set bus_half [expr {$body_bus / 2.0 - 0.1}]
        set count [via_array via2 [expr {$x - $half}] [expr {$y - $bus_half}] [expr {$x + $half}] [expr {$y + $bus_half}]]
        need_cuts "$net, row $row bus to riser" via2 $count [expr {$current_branch / 2.0}]
    }
    need_cuts "$net, drain stripes" via1 $pair_units $current_branch
    need_cuts "$net, drain stripes" mcon [expr {$pair_units * $mcon_m1_stripe}] $current_branch
    need_width "$net, drain stripe" metal1 0.23 [expr {$current_branch / $pair_units}]
    need_width "$net, row bus at the riser" metal2 $body_bus [expr {$current_branch / 2.0}]
    need_cuts "$net, drain load bottom head" mcon $mcon_rd_head $current_branch

    need_stack "$net, drain load bottom head" [head_stack $load bottom] $current_branch

    # feedback segment's drain end
    set fx $centre_x($segment)
    set bus_y [expr {$row_net(1,outer) eq $net ? $outer_y : $inner_y}]
    head_stack $segment bottom
    vwire metal3 $fx [expr {$bus_y - 0.3}] [expr {$bottom_y($segment) + 0.8}] 0.6
    via2 $fx $bus_y
}

# drain loads to the vdd bar
foreach load {RDa RDb} {
    set x $centre_x($load)
    need_stack "vdd, drain load top head" [head_stack $load top] $current_branch
    need_cuts "vdd, drain load top head" mcon $mcon_rd_head $current_branch
    vwire metal3 $x [expr {$top_y($load) - 0.8}] [expr {$vdd_bar_bottom + 0.1}] $drain_width
    need_width "vdd, drain load to bar" metal3 $drain_width $current_branch
}

# ----------------------------------------------------------------------
# Feedback ends
# ----------------------------------------------------------------------
# Each end drops to a metal2 track under the row and runs to its own
# edge. fbp's track reaches right under the d1n riser of RFb1, so that it
# has the length of fbn's track and also passes under the other side's
# drain, as fbn does under RFa1.

foreach {net segment} {fbp RFa2 fbn RFb2} {
    set x $centre_x($segment)
    rect metal1 [expr {$x - 0.3}] [expr {$feedback_track - 0.16}] [expr {$x + 0.3}] [expr {$bottom_y($segment) - 0.3}]
    via1 $x $feedback_track
}
set feedback_span [expr {$centre_x(RFa1) - $centre_x(RFb2)}]
set fbp_inner [expr {$centre_x(RFa2) + $feedback_span}]

# ----------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------
# tail1 leaves the plate on the axis, between the two drain risers, and
# runs down to the bottom edge over row 2.

set tail_width 3.0
set tail_half  [expr {($tail_width - 0.2) / 2.0}]
set count [via_array via2 [expr {-$tail_half}] [expr {-$tail_y + 0.45}] $tail_half [expr {$tail_y - 0.45}]]
need_cuts "tail1, plate to riser" via2 $count $current_tail
need_width "tail1, riser" metal3 $tail_width $current_tail

# ----------------------------------------------------------------------
# Stage 2 pair
# ----------------------------------------------------------------------
# M2a and M2b share one well on s2, A B B A between two dummies, with
# the well edge 2 um from the dummies. Three tracks run over the units,
# s2 at the bottom and the two outputs above it, and two gate tracks run
# above the gate contacts. Each pair of tracks trades places at x = 0, so
# that every net spends half its length on each track.

set m2_pitch     [expr {$m2_length + 0.29}]
set m2_unit_w    [expr {$m2_unit_nf * $m2_pitch + 0.65}]
set m2_dummy_w   [expr {2 * $m2_pitch + 0.65}]
set m2_half      [expr {2 * $m2_unit_w + $m2_dummy_w}]
set track_end    [expr {2 * $m2_unit_w + 0.3}]

set body_low     [expr {$stage2_base + 0.31}]
set s2_y         [expr {$body_low + 0.2 * $m2_finger}]
set low_y        [expr {$body_low + 0.5 * $m2_finger}]
set high_y       [expr {$body_low + 0.8 * $m2_finger}]
set track_width  [expr {0.2 * $m2_finger}]
set pad_y        [expr {$stage2_base + $m2_finger + 0.515}]
set g2_near      [expr {$pad_y + 0.85}]
set g2_far       [expr {$pad_y + 1.75}]

# nets of the tracks in the left and right halves
array set track_net {
    left,low  outn  left,high  outp  left,near  g2p  left,far  g2n
    right,low outp  right,high outn  right,near g2n  right,far g2p
}

# units, left to right
set x [expr {-$m2_half}]
set m2_dummies [list $x]
place m2_dummy $x $stage2_base
set x [expr {$x + $m2_dummy_w}]
set unit 0
foreach side {a b b a} {
    place m2_unit $x $stage2_base
    set half [expr {$unit < 2 ? "left" : "right"}]
    set out_net  [expr {$side eq "a" ? "outn" : "outp"}]
    set gate_net [expr {$side eq "a" ? "g2p" : "g2n"}]
    set out_y  [expr {$track_net($half,low) eq $out_net ? $low_y : $high_y}]
    set gate_y [expr {$track_net($half,near) eq $gate_net ? $g2_near : $g2_far}]
    for {set stripe 0} {$stripe <= $m2_unit_nf} {incr stripe} {
        set stripe_x [expr {$x + 0.325 + $stripe * $m2_pitch}]
        via1 $stripe_x [expr {$stripe % 2 == 0 ? $s2_y : $out_y}]
    }
    rect metal1 [expr {$x + 0.49}] $pad_y [expr {$x + 0.49 + ($m2_unit_nf - 1) * $m2_pitch + 0.31}] [expr {$pad_y + 0.23}]
    set riser_x [expr {$x + 0.645 + ($m2_unit_nf / 2) * $m2_pitch}]
    rect metal1 [expr {$riser_x - 0.155}] $pad_y [expr {$riser_x + 0.155}] [expr {$gate_y + 0.16}]
    via1 $riser_x $gate_y
    set x [expr {$x + $m2_unit_w}]
    incr unit
}
lappend m2_dummies $x
place m2_dummy $x $stage2_base
need_cuts "outp or outn, drain stripes of a unit" via1 [expr {$m2_unit_nf / 2}] [expr {$current_output / 2.0}]
need_cuts "outp or outn, drain stripes of a unit" mcon [expr {$m2_unit_nf / 2 * $mcon_m2_stripe}] [expr {$current_output / 2.0}]
need_width "outp or outn, output track" metal2 $track_width $current_output
need_cuts "s2, M2 source stripes" via1 [expr {4 * ($m2_unit_nf / 2 + 1)}] $current_stage2

# dummies shorted on one plate and tied to s2
foreach x $m2_dummies {
    rect metal1 [expr {$x + 0.21}] $body_low [expr {$x + $m2_dummy_w - 0.21}] [expr {$pad_y + 0.23}]
    via1 [expr {$x + $m2_dummy_w / 2.0}] $s2_y
}

# s2 track, the well, and its tap along the bottom
set s2_end [expr {$m2_half + 1.0}]
set well_x [expr {$m2_half - 0.18 + $well_margin}]
set tap_y  [expr {$stage2_base - 1.6}]
hwire metal2 [expr {-$s2_end - 0.3}] [expr {$s2_end + 0.3}] $s2_y $track_width
need_width "s2, track" metal2 $track_width $current_stage2
net_label s2 metal2 -0.5 [expr {$s2_y - 0.5}] 0.5 [expr {$s2_y + 0.5}]
rect nwell [expr {-$well_x}] [expr {$stage2_base - $well_margin}] $well_x [expr {$pad_y + 2.05}]
tap_strip n [expr {-$s2_end - 0.3}] $tap_y [expr {$s2_end + 0.3}] [expr {$tap_y + 0.6}]
foreach side {-1 1} {
    set x [expr {$side * $s2_end}]
    vwire metal2 $x $tap_y $s2_y 0.6
    via1 $x [expr {$tap_y + 0.3}]
}

# output tracks
set span [list [expr {-$track_end}] $track_end]
set count [track_pair $span $span $high_y $low_y 1.0 1.0]
need_cuts "outn, jump at x = 0" via2 $count [expr {$current_output / 2.0}]
need_width "outp, jog at x = 0" metal2 1.0 [expr {$current_output / 2.0}]

# ----------------------------------------------------------------------
# Supply ring
# ----------------------------------------------------------------------
# vss on metal1 over a substrate tap, vdd on metal3 right above it, all
# round the core, and a vdd bar across the core between the resistor row
# and stage 2. The metal2 track between the two rings is left empty,
# because a wire there picks up about 1 fF per um from both supplies, so
# the signals cross the ring on metal4.

set supply_inner_x [expr {$ring_half_width + $supply_gap}]
set supply_outer_x [expr {$supply_inner_x + $supply_width}]
set supply_inner_y [expr {-$ring_half_height - $supply_gap}]
set supply_outer_y [expr {$supply_inner_y - $supply_width}]
set supply_top_y   [expr {$ptail_track + 1.5}]
set supply_edge_y  [expr {$supply_top_y + $supply_width}]

proc ring_rect {layer x1 y1 x2 y2 width} {
    rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    rect $layer [expr {$x1 - $width}] $y1 $x1 $y2
    rect $layer $x2 $y1 [expr {$x2 + $width}] $y2
}

set tap_inset [expr {$supply_width / 2.0 - 0.3}]
tap_ring p [expr {-$supply_outer_x + $tap_inset}] [expr {$supply_outer_y + $tap_inset}] \
           [expr {$supply_outer_x - $tap_inset}] [expr {$supply_edge_y - $tap_inset}]
foreach layer {metal1 metal3} {
    ring_rect $layer [expr {-$supply_inner_x}] $supply_inner_y $supply_inner_x $supply_top_y $supply_width
}
rect metal3 [expr {-$supply_inner_x}] $vdd_bar_bottom $supply_inner_x $vdd_bar_top
need_width "vss, ring" metal1 $supply_width $current_stage2
need_width "vdd, ring" metal3 $supply_width $current_vdd
need_width "vdd, bar" metal3 $bar_height $current_vdd

# pair's substrate ring to the supply ring
foreach side {-1 1} {
    foreach y {-2.5 2.5} {
        rect metal1 [expr {$side * ($ring_half_width - 0.3)}] [expr {$y - 0.5}] [expr {$side * $supply_inner_x}] [expr {$y + 0.5}]
    }
}

# resistor dummies to the nearest vss
foreach {cell centre base height} $dummy_ties {
    if {$cell eq "rl_segment"} {
        rect metal1 [expr {$centre - 0.5}] [expr {$base + $height - 0.3}] [expr {$centre + 0.5}] [expr {$supply_top_y + 0.1}]
    } else {
        rect metal1 [expr {$centre - 0.5}] [expr {$ring_half_height - 0.3}] [expr {$centre + 0.5}] [expr {$base + 0.1}]
    }
}

# ----------------------------------------------------------------------
# Loads and stage-2 tail
# ----------------------------------------------------------------------
# The output loads sit on x = 0 above the pair, and M7 is drawn as two
# halves in vdd wells of their own at either side. Each load drops to
# its output's low track, outside the jump at x = 0, and returns to the
# vss ring at the top.

set m7_pitch   [expr {$m7_length + 0.29}]
set m7_cell_w  [expr {$m7_half_nf * $m7_pitch + 1.14}]
set m7_right   [expr {-$rl_left + 2.1 + 0.265}]
set m7_left    [expr {-$m7_right - $m7_cell_w}]
set m7_s2_y    [expr {$load_base + 0.475 + 0.25 * $m7_finger}]
set m7_vdd_y   [expr {$load_base + 0.475 + 0.75 * $m7_finger}]
set m7_pad_y   [expr {$load_base + $m7_finger + 0.68}]
set m7_bus     1.8

foreach {member net side} {RLa outn -1 RLb outp 1} {
    set x [expr {$centre_x($member) + $side * 0.9}]
    set counts [via_stack [expr {$x - 0.4}] [expr {$bottom_y($member) - 0.8}] [expr {$x + 0.4}] [expr {$bottom_y($member) + 0.8}]]
    need_stack "$net, load bottom head" $counts $current_output
    need_cuts "$net, load heads" mcon $mcon_rf_head $current_output
    vwire metal3 $x [expr {$low_y - 0.6}] [expr {$bottom_y($member) + 0.8}] 0.8
    need_width "$net, load to low track" metal3 0.8 $current_output
    set count [via_array via2 [expr {$x - 0.34}] [expr {$low_y - 0.54}] [expr {$x + 0.34}] [expr {$low_y + 0.54}]]
    need_cuts "$net, low track to load" via2 $count $current_output

    set tie_x1 [expr {$centre_x($member) - 0.5}]
    rect metal1 $tie_x1 [expr {$top_y($member) - 0.3}] [expr {$tie_x1 + 1.0}] [expr {$supply_top_y + 0.1}]
    need_width "vss, load return" metal1 1.0 $current_output
}

# M7 halves, with the guard ring tied to the source stripes
foreach origin [list $m7_left $m7_right] side {-1 1} {
    place m7_half $origin $load_base
    set first_x [expr {$origin + 0.57}]
    set last_x  [expr {$first_x + $m7_half_nf * $m7_pitch}]
    for {set stripe 0} {$stripe <= $m7_half_nf} {incr stripe} {
        set x [expr {$first_x + $stripe * $m7_pitch}]
        set bus_y [expr {$stripe % 2 ? $m7_s2_y : $m7_vdd_y}]
        via1 $x [expr {$bus_y - 0.4}]
        via1 $x [expr {$bus_y + 0.4}]
        if {$stripe % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] [expr {$load_base - 0.1}] [expr {$x + 0.115}] [expr {$load_base + 0.6}]
        }
    }
    hwire metal2 [expr {$first_x - 0.3}] [expr {$last_x + 0.3}] $m7_s2_y $m7_bus

    # vdd bus out to the ring, up to metal3 just inside it
    set outer [expr {$side * ($supply_inner_x - 0.4)}]
    set inner [expr {$side < 0 ? $last_x + 0.3 : $first_x - 0.3}]
    hwire metal2 $outer $inner $m7_vdd_y $m7_bus
    set count [via_array via2 [expr {$side * ($supply_inner_x - 2.4)}] [expr {$m7_vdd_y - 0.8}] $outer [expr {$m7_vdd_y + 0.8}]]
    rect metal3 [expr {$side * ($supply_inner_x - 2.46)}] [expr {$m7_vdd_y - 0.86}] [expr {$side * $supply_inner_x}] [expr {$m7_vdd_y + 0.86}]
    need_cuts "vdd, M7 half to ring" via2 $count [expr {$current_stage2 / 2.0}]

    # s2 down to the stage-2 pair's track
    set x [expr {$side * $s2_end}]
    set counts {}
    foreach y [list $m7_s2_y $s2_y] {
        lappend counts [via_array via2 [expr {$x - 0.44}] [expr {$y - 0.74}] [expr {$x + 0.44}] [expr {$y + 0.74}]]
    }
    vwire metal3 $x [expr {$s2_y - 0.8}] [expr {$m7_s2_y + 0.8}] 1.0
    need_cuts "s2, M7 half to riser" via2 [lindex $counts 0] [expr {$current_stage2 / 2.0}]
    need_cuts "s2, riser to track" via2 [lindex $counts 1] [expr {$current_stage2 / 2.0}]

    # gate contacts, and a riser on the inner end to the ptail track
    set x1 [expr {$origin + 0.735}]
    set x2 [expr {$origin + 0.735 + ($m7_half_nf - 1) * $m7_pitch + 0.46}]
    rect metal1 $x1 $m7_pad_y $x2 [expr {$m7_pad_y + 0.23}]
    set riser_x [expr {$side < 0 ? $x2 - 0.23 : $x1 + 0.23}]
    via1 $riser_x [expr {$m7_pad_y + 0.115}]
    vwire metal2 $riser_x [expr {$m7_pad_y - 0.015}] [expr {$ptail_track + 0.25}] 0.32
}
need_cuts "s2, M7 drain stripes of a half" via1 [expr {2 * ($m7_half_nf / 2)}] [expr {$current_stage2 / 2.0}]
need_cuts "s2, M7 drain stripes of a half" mcon [expr {$m7_half_nf / 2 * $mcon_m7_stripe}] [expr {$current_stage2 / 2.0}]
need_cuts "vdd, M7 source stripes of a half" via1 [expr {2 * ($m7_half_nf / 2 + 1)}] [expr {$current_stage2 / 2.0}]
need_width "s2 and vdd, M7 buses" metal2 $m7_bus [expr {$current_stage2 / 2.0}]
set ptail_end [expr {$m7_right + 0.735 + 0.23}]
hwire metal2 [expr {-$ptail_end - 0.16}] [expr {$ptail_end + 0.16}] $ptail_track 0.5

# ----------------------------------------------------------------------
# Gate tracks of stage 2
# ----------------------------------------------------------------------
# g2p leaves on the near track to the left edge and g2n on the near
# track to the right edge. Each far track ends over the last unit.

set g2_end [expr {$supply_inner_x - 0.7}]
track_pair [list [expr {-$track_end}] $g2_end] \
           [list [expr {-$g2_end}] $track_end] $g2_far $g2_near 0.5 0.5

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
# Every pin reaches the cell's edge. fbp and fbn leave beside inp and inn,
# and the top level draws the links between them.

set left   [expr {-$supply_outer_x}]
set right  $supply_outer_x
set bottom $supply_outer_y
set top    $supply_edge_y
set land_x [expr {$supply_inner_x - 0.7}]
set land_y [expr {$supply_inner_y + 0.7}]
set land_top [expr {$supply_top_y - 0.7}]

# Pin that arrives on its own layer at (x, y), just inside the ring, and
# leaves on metal4 in the given direction to the edge.
proc edge_pin {name layer x y direction width} {
    global left right bottom top
    set half [expr {$width / 2.0 - 0.06}]
    set kinds [dict get {metal2 {via2 via3} metal3 {via3}} $layer]
    foreach kind $kinds {
        via_array $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set w [expr {$width / 2.0}]
    switch $direction {
        left  { rect metal4 $left [expr {$y - $w}] $x [expr {$y + $w}]
                pin $name metal4 $left [expr {$y - $w}] [expr {$left + 1.0}] [expr {$y + $w}] }
        right { rect metal4 $x [expr {$y - $w}] $right [expr {$y + $w}]
                pin $name metal4 [expr {$right - 1.0}] [expr {$y - $w}] $right [expr {$y + $w}] }
        down  { rect metal4 [expr {$x - $w}] $bottom [expr {$x + $w}] $y
                pin $name metal4 [expr {$x - $w}] $bottom [expr {$x + $w}] [expr {$bottom + 1.0}] }
        up    { rect metal4 [expr {$x - $w}] $y [expr {$x + $w}] $top
                pin $name metal4 [expr {$x - $w}] [expr {$top - 1.0}] [expr {$x + $w}] $top }
    }
}

# inputs and feedback ends
foreach {input feedback side direction} {inp fbp -1 left inn fbn 1 right} {
    set x [expr {$side * $land_x}]
    hwire metal3 [expr {$side * $strap_gate}] $x $gate_far 0.6
    edge_pin $input metal3 $x $gate_far $direction 0.6
    edge_pin $feedback metal2 $x $feedback_track $direction 0.6
}
hwire metal2 [expr {-$land_x}] $fbp_inner $feedback_track 0.5
hwire metal2 [expr {$centre_x(RFb2) - 0.25}] $land_x $feedback_track 0.5

# drains and tail at the bottom
foreach {net load} {d1p RDa d1n RDb} {
    set x $centre_x($load)
    vwire metal3 $x $land_y $drain_low $drain_narrow
    edge_pin $net metal3 $x $land_y down 0.6
}
set tail_top    [expr {-$ring_half_height + 1.2}]
set tail_bottom [expr {$supply_inner_y + 0.52}]
vwire metal3 0 $tail_bottom [expr {$tail_y - 0.45}] $tail_width
set count [via_array via3 [expr {-$tail_half}] $tail_bottom $tail_half $tail_top]
need_cuts "tail1, riser to pin" via3 $count $current_tail
need_width "tail1, pin" metal4 $tail_width $current_tail
rect metal4 [expr {-$tail_width / 2.0}] $bottom [expr {$tail_width / 2.0}] $tail_top
pin tail1 metal4 [expr {-$tail_width / 2.0}] $bottom [expr {$tail_width / 2.0}] [expr {$bottom + 1.0}]

# stage 2
foreach {net side direction} {g2p -1 left g2n 1 right} {
    edge_pin $net metal2 [expr {$side * $land_x}] $g2_near $direction 0.6
}
foreach {net side} {outn -1 outp 1} {
    set x [expr {$side * (-$rl_left + 1.05)}]
    via2 $x $low_y
    vwire metal3 $x [expr {$low_y - 0.3}] $land_top 0.6
    edge_pin $net metal3 $x $land_top up 0.6
}
vwire metal2 0 [expr {$ptail_track - 0.25}] $land_top 0.5
edge_pin ptail metal2 0 $land_top up 0.6

# supplies
pin vdd metal3 $left [expr {$top - 1.0}] [expr {$left + $supply_width}] $top
pin vss metal1 [expr {-$supply_inner_x + 4.0}] $bottom [expr {-$supply_inner_x + 10.0}] [expr {$bottom + 1.0}]

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

file mkdir [file dirname $output]
set channel [open [file join [file dirname $output] current_paths.txt] w]
puts $channel [join $current_table \n]
close $channel

select top cell
gds write $output
puts "wrote $output"
quit -noprompt
