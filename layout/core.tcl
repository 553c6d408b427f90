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
set rf_length     12.7
set rd_width      5.73
set rd_length     3.1
set rl_width      2.85
set rl_length     8.8

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Pair units hold two fingers. The pair's axis is y = 0 between its rows,
# and x = 0 is the centre of the core.

set pair_pitch        1.8
set m2_unit_count     2
set resistor_gap      1.0
set resistor_base     12.0
set stage2_gap        3.6
set m7_left           -33.0
set m2_left           -8.0
set supply_ring_width 4.5

set root   [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds bunta_core.gds]

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via cut patches sized for the kit's one-side enclosure rules.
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

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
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
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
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
# Device cells
# ----------------------------------------------------------------------

set m1_finger  [expr {$m1_width / $m1_fingers}]
set m2_finger  [expr {$m2_width / $m2_fingers}]
set m7_finger  [expr {$m7_width / $m7_fingers}]
set m2_unit_nf [expr {$m2_fingers / $m2_unit_count}]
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

device_cell m7_tail sky130_fd_pr__pfet_01v8_lvt \
    [list w $m7_finger l $m7_length nf $m7_fingers guard 1 botc 0 viagt 100 viagb 100]

foreach {cell width length} [list rf_segment $rf_width $rf_length \
                                  rd_segment $rd_width $rd_length \
                                  rl_segment $rl_width $rl_length] {
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    device_cell $cell $generator [list l $length guard 0]
}

load bunta_core -force

# ----------------------------------------------------------------------
# Resistor groups
# ----------------------------------------------------------------------
# A segment is its body plus the kit's two 2.08 um contact heads.

proc segment_height {length} { return [expr {$length + 4.16}] }

set rf_pitch [expr {$rf_width + $resistor_gap}]
set rd_pitch [expr {$rd_width + $resistor_gap}]
set rl_pitch [expr {$rl_width + $resistor_gap}]
set rd_left  [expr {-(3 * $rd_pitch + $rd_width) / 2.0}]
set rf_left  [expr {$rd_left - $resistor_gap - 2 * $rf_pitch - $rf_width}]
set rf_inner [expr {-$rd_left + $resistor_gap}]
set rl_left  [expr {-$rf_left + 2.0}]
set row_right [expr {$rl_left + 3 * $rl_pitch + $rl_width}]
set row_height 0.0
foreach length [list $rf_length $rd_length $rl_length] {
    set row_height [expr {max($row_height, [segment_height $length])}]
}
set stage2_base [expr {$resistor_base + $row_height + $stage2_gap}]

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
            rect metal1 $x [expr {min($y1, $y2)}] [expr {$x + $unit_width}] [expr {max($y1, $y2)}]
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
        rect metal1 [expr {$pad_x - 0.145}] [expr {min($riser1, $riser2)}] \
                    [expr {$pad_x + 0.145}] [expr {max($riser1, $riser2)}]
        via1 $pad_x [expr {$sign * $gate_y}]
    }
}

# tail1 plate across both rows
set tail_edge [expr {$tail_y + $body_bus / 2.0}]
rect metal2 [expr {$pair_left - 1.5}] [expr {-$tail_edge}] $pair_right $tail_edge

# end straps, p side on the left and n side on the right
set strap_gate  [expr {$pair_right + 3.7}]
set strap_drain [expr {$pair_right + 5.4}]
set drain_rail  [expr {$resistor_base - 0.65}]

foreach {net side} {p -1 n 1} {
    set gate  in$net
    set drain d1$net
    set gate_x  [expr {$side * $strap_gate}]
    set drain_x [expr {$side * $strap_drain}]
    set far_x   [expr {-$side * $pair_right}]

    set gate_ys {}
    set drain_ys {}
    for {set row 1} {$row <= 2} {incr row} {
        set sign [expr {$row == 1 ? 1 : -1}]
        set gate_y  [expr {$sign * ($row_net($row,near) eq $gate ? $gate_near : $gate_far)}]
        set drain_y [expr {$sign * ($row_net($row,inner) eq $drain ? $inner_y : $outer_y)}]
        hwire metal2 [expr {min($far_x, $gate_x)}] [expr {max($far_x, $gate_x)}] $gate_y 0.5
        hwire metal2 [expr {min($far_x, $drain_x)}] [expr {max($far_x, $drain_x)}] $drain_y $body_bus
        via2 $gate_x $gate_y
        via2 $drain_x $drain_y
        lappend gate_ys $gate_y
        lappend drain_ys $drain_y
    }
    set gate_ys [lsort -real $gate_ys]
    vwire metal3 $gate_x [expr {[lindex $gate_ys 0] - 0.3}] [expr {[lindex $gate_ys 1] + 0.3}] 0.6
    set drain_ys [lsort -real $drain_ys]
    vwire metal3 $drain_x [expr {[lindex $drain_ys 0] - 0.3}] [expr {$drain_rail + 0.35}] 0.6
    via2 $drain_x $drain_rail
}

# substrate ring, with the dummies tied to it
set ring_half_width [expr {max(-$rf_left, $row_right, $strap_drain + 0.3) + 1.2}]
set ring_half_height [expr {$gate_top + 2.9}]
tap_ring p [expr {-$ring_half_width}] [expr {-$ring_half_height}] $ring_half_width $ring_half_height
set ring_inner [expr {$ring_half_width - 0.6}]
foreach side {-1 1} {
    foreach row_sign {-1 1} {
        set y [expr {$row_sign * ($row_offset + $m1_finger / 2.0)}]
        set x1 [expr {$side * $ring_inner}]
        set x2 [expr {$side * ($pair_right - 0.5)}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.2}]
    }
}

# ----------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------
# The drain loads sit on x = 0 inside the feedback row, which keeps its
# A B B A order around them, and the output loads follow on the right.
# RFa1 and RFb1 are the segments on d1p and d1n, so each drain reaches
# one drain load and one feedback segment on its own side of x = 0.
# Every segment points the same way, bottom terminal first.

set groups [list \
    rf_segment $rf_width $rf_length $rf_left  $rf_pitch {dummy RFa1 RFb2} \
    rd_segment $rd_width $rd_length $rd_left  $rd_pitch {dummy RDa RDb dummy} \
    rf_segment $rf_width $rf_length $rf_inner $rf_pitch {RFb1 RFa2 dummy} \
    rl_segment $rl_width $rl_length $rl_left  $rl_pitch {dummy RLa RLb dummy}]

set ring_top $ring_half_height
foreach {cell width length left pitch members} $groups {
    set height [segment_height $length]
    set index 0
    foreach member $members {
        set x [expr {$left + $index * $pitch}]
        set centre [expr {$x + $width / 2.0}]
        place $cell $x $resistor_base
        set bottom_y($member) [expr {$resistor_base + 1.0}]
        set top_y($member)    [expr {$resistor_base + $height - 1.0}]
        set centre_x($member) $centre
        if {$member eq "dummy"} {
            rect metal1 $x [expr {$resistor_base + 0.06}] [expr {$x + $width}] [expr {$resistor_base + $height - 0.06}]
            if {$cell ne "rl_segment"} {
                rect metal1 [expr {$centre - 0.5}] [expr {$ring_top - 0.3}] [expr {$centre + 0.5}] [expr {$resistor_base + 0.1}]
            }
        }
        incr index
    }
}

# drain rails
# The two rails are mirror images in the gap under the row, from the
# drain loads out to the straps, so neither passes over a contact head.
foreach {side loads} {-1 {RDa RFa1} 1 {RDb RFb1}} {
    set x1 [expr {$side * ($strap_drain + 0.3)}]
    set x2 [expr {$side * (abs($centre_x([lindex $loads 0])) - 0.2)}]
    hwire metal2 [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $drain_rail 0.7
    foreach member $loads {
        set x $centre_x($member)
        via1 $x $drain_rail
        rect metal1 [expr {$x - 0.3}] [expr {$drain_rail - 0.16}] [expr {$x + 0.3}] $bottom_y($member)
    }
}

# feedback midpoints
set rfa_y [expr {$top_y(RFa1) - 0.3}]
hwire metal2 [expr {$centre_x(RFa1) - 0.2}] [expr {$centre_x(RFa2) + 0.2}] $rfa_y 0.7
via1 $centre_x(RFa1) $rfa_y
via1 $centre_x(RFa2) $rfa_y
rect metal1 [expr {$centre_x(RFb2) + 1.0}] [expr {$top_y(RFb2) - 0.8}] \
            [expr {$centre_x(RFb1) - 1.0}] [expr {$top_y(RFb2) + 0.8}]

# output loads to the substrate ring
# A bar joins the group's bottom heads, and only the members beyond the
# d1n strap drop to the ring, so no tie crosses the d1n rail alone.
hwire metal1 $rl_left $row_right $bottom_y(RLa) 0.8
foreach x [list $centre_x(RLb) [expr {$row_right - $rl_width / 2.0}]] {
    rect metal1 [expr {$x - 0.5}] [expr {$ring_top - 0.3}] [expr {$x + 0.5}] [expr {$resistor_base + 0.1}]
}

# ----------------------------------------------------------------------
# Stage 2
# ----------------------------------------------------------------------
# M7 sits in its own vdd well on the left. M2a and M2b share one well on
# s2, A B B A, tapped along its bottom edge.

set m2_pitch     [expr {$m2_length + 0.29}]
set m7_pitch     [expr {$m7_length + 0.29}]
set m2_unit_w    [expr {$m2_unit_nf * $m2_pitch + 0.65}]
set m2_right     [expr {$m2_left + 2 * $m2_unit_count * $m2_unit_w}]
set m7_right     [expr {$m7_left + $m7_fingers * $m7_pitch + 1.14}]
set m7_origin_y  [expr {$stage2_base + 0.31 - 0.475}]

# body buses, sharing their rows between the two wells
set body_low     [expr {$stage2_base + 0.31}]
set s2_y         [expr {$body_low + 0.2 * $m2_finger}]
set outn_y       [expr {$body_low + 0.5 * $m2_finger}]
set outp_y       [expr {$body_low + 0.8 * $m2_finger}]
set vdd_body_y   $outp_y
set s2_bus       [expr {0.2 * $m2_finger}]

# tail
place m7_tail $m7_left $m7_origin_y
for {set stripe 0} {$stripe <= $m7_fingers} {incr stripe} {
    set x [expr {$m7_left + 0.57 + $stripe * $m7_pitch}]
    via1 $x [expr {$stripe % 2 ? $s2_y : $vdd_body_y}]
}
set m7_gate_y [expr {$m7_origin_y + $m7_finger + 0.68}]
set m7_ring_y [expr {$m7_origin_y + $m7_finger + 1.195}]
set vdd_top_y [expr {$m7_ring_y + 0.4}]
pin ptail metal1 [expr {$m7_left + 0.735}] $m7_gate_y [expr {$m7_right - 0.735 - 0.29}] [expr {$m7_gate_y + 0.23}]
hwire metal2 [expr {$m7_left - 0.3}] [expr {$m7_right + 0.1}] $vdd_top_y 0.9
hwire metal2 [expr {$m7_left - 0.3}] [expr {$m7_right + 0.1}] $vdd_body_y $s2_bus
for {set x [expr {$m7_left + 1.0}]} {$x < $m7_right - 1.0} {set x [expr {$x + 2.0}]} {
    rect metal1 [expr {$x - 0.13}] $m7_ring_y [expr {$x + 0.13}] [expr {$m7_ring_y + 0.6}]
    rect via1   [expr {$x - 0.13}] [expr {$vdd_top_y - 0.13}] [expr {$x + 0.13}] [expr {$vdd_top_y + 0.13}]
}

# pair
set m2_order {a b b a}
for {set unit 0} {$unit < 2 * $m2_unit_count} {incr unit} {
    set x [expr {$m2_left + $unit * $m2_unit_w}]
    set side [lindex $m2_order [expr {$unit % 4}]]
    place m2_unit $x $stage2_base
    for {set stripe 0} {$stripe <= $m2_unit_nf} {incr stripe} {
        set stripe_x [expr {$x + 0.325 + $stripe * $m2_pitch}]
        if {$stripe % 2 == 0} {
            via1 $stripe_x $s2_y
        } else {
            via1 $stripe_x [expr {$side eq "a" ? $outn_y : $outp_y}]
        }
    }
    set pad_y [expr {$stage2_base + $m2_finger + 0.515}]
    rect metal1 [expr {$x + 0.49}] $pad_y [expr {$x + 0.49 + ($m2_unit_nf - 1) * $m2_pitch + 0.31}] [expr {$pad_y + 0.23}]
    set gate_y [expr {$pad_y + ($side eq "a" ? 0.85 : 1.75)}]
    set riser_x [expr {$x + 0.645 + ($m2_unit_nf / 2) * $m2_pitch}]
    rect metal1 [expr {$riser_x - 0.155}] $pad_y [expr {$riser_x + 0.155}] [expr {$gate_y + 0.16}]
    via1 $riser_x $gate_y
}
set pad_y [expr {$stage2_base + $m2_finger + 0.515}]
set m2_gate_end [expr {$m2_right + 3.0}]
hwire metal2 $m2_left $m2_gate_end [expr {$pad_y + 0.85}] 0.5
hwire metal2 $m2_left $m2_gate_end [expr {$pad_y + 1.75}] 0.5
pin g2p metal2 [expr {$m2_gate_end - 1.0}] [expr {$pad_y + 0.6}] $m2_gate_end [expr {$pad_y + 1.1}]
pin g2n metal2 [expr {$m2_gate_end - 1.0}] [expr {$pad_y + 1.5}] $m2_gate_end [expr {$pad_y + 2.0}]

# buses over the pair, and s2 across both wells
set tap_x2 [expr {$m2_right + 1.5}]
hwire metal2 [expr {$m7_left - 0.3}] $tap_x2 $s2_y $s2_bus
set out_end [expr {max($m2_right, $centre_x(RLb) + 0.5)}]
hwire metal2 $m2_left $out_end $outn_y $s2_bus
hwire metal2 $m2_left $out_end $outp_y $s2_bus

# well and its s2 tap
set well_y1 [expr {$stage2_base - 2.0}]
rect nwell $m2_left $well_y1 [expr {$tap_x2 + 0.5}] [expr {$stage2_base + $m2_finger + 0.81}]
set tap_y1 [expr {$stage2_base - 1.6}]
tap_strip n [expr {$m2_left + 0.5}] $tap_y1 $tap_x2 [expr {$tap_y1 + 0.6}]
rect metal2 [expr {$tap_x2 - 1.0}] $tap_y1 $tap_x2 [expr {$s2_y + $s2_bus / 2.0}]
via1 [expr {$tap_x2 - 0.5}] [expr {$tap_y1 + 0.3}]

# ----------------------------------------------------------------------
# Verticals between the resistor row and stage 2
# ----------------------------------------------------------------------

# drain loads to vdd, up to the ring
foreach member {RDa RDb} {
    via12 $centre_x($member) $top_y($member)
}

# output loads to the pair drains
foreach {member net} {RLa outn RLb outp} {
    set x $centre_x($member)
    set y [set ${net}_y]
    via12 $x $top_y($member)
    vwire metal3 $x [expr {$top_y($member) - 0.3}] [expr {$y + 0.3}] 0.6
    via2 $x $y
}

# ----------------------------------------------------------------------
# Supply ring
# ----------------------------------------------------------------------
# vss on metal1 over a substrate tap, vdd on metal3 right above it. The
# metal2 track between them is left empty, because a wire there picks up
# about 1 fF per um from both supplies.

set supply_left   [expr {-$ring_half_width - 1.3}]
set supply_right  [expr {$ring_half_width + 1.3}]
set supply_bottom [expr {-$ring_half_height - 1.5}]
set supply_top    [expr {$vdd_top_y + 1.5}]

proc ring_rect {layer x1 y1 x2 y2 width} {
    rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] $x2 $y1
    rect $layer [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 $y2
    rect $layer $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] $y2
}

set ring_centre [expr {$supply_ring_width / 2.0}]
tap_ring p [expr {$supply_left - $ring_centre - 0.3}] [expr {$supply_bottom - $ring_centre - 0.3}] \
           [expr {$supply_right + $ring_centre + 0.3}] [expr {$supply_top + $ring_centre + 0.3}]
ring_rect metal1 $supply_left $supply_bottom $supply_right $supply_top $supply_ring_width
ring_rect metal3 $supply_left $supply_bottom $supply_right $supply_top $supply_ring_width

# vss to the pair's ring, vdd down the drain-load verticals and the tail
foreach side {-1 1} {
    set x1 [expr {$side * ($ring_half_width - 0.3)}]
    set x2 [expr {$side * $supply_right}]
    rect metal1 [expr {min($x1, $x2)}] 2.0 [expr {max($x1, $x2)}] 3.0
    rect metal1 [expr {min($x1, $x2)}] -3.0 [expr {max($x1, $x2)}] -2.0
}
foreach member {RDa RDb} {
    vwire metal3 $centre_x($member) [expr {$top_y($member) - 0.3}] [expr {$supply_top + 0.5}] 0.6
}
foreach x [list [expr {$m7_left + 4.0}] [expr {$m7_right - 4.0}]] {
    via2 $x $vdd_body_y
    via2 $x $vdd_top_y
    vwire metal3 $x [expr {$vdd_body_y - 0.3}] [expr {$supply_top + 0.5}] 0.6
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

pin inp  metal3 [expr {-$strap_gate - 0.3}] -1.0 [expr {-$strap_gate + 0.3}] 1.0
pin inn  metal3 [expr {$strap_gate - 0.3}] -1.0 [expr {$strap_gate + 0.3}] 1.0
pin d1p  metal3 [expr {-$strap_drain - 0.3}] 8.0 [expr {-$strap_drain + 0.3}] 10.0
pin d1n  metal3 [expr {$strap_drain - 0.3}] 8.0 [expr {$strap_drain + 0.3}] 10.0
pin tail1 metal2 [expr {$pair_left - 1.5}] -0.5 [expr {$pair_left - 0.5}] 0.5
pin fbp  metal1 [expr {$centre_x(RFa2) - 0.8}] [expr {$bottom_y(RFa2) - 0.4}] [expr {$centre_x(RFa2) + 0.8}] [expr {$bottom_y(RFa2) + 0.4}]
pin fbn  metal1 [expr {$centre_x(RFb2) - 0.8}] [expr {$bottom_y(RFb2) - 0.4}] [expr {$centre_x(RFb2) + 0.8}] [expr {$bottom_y(RFb2) + 0.4}]
pin outn metal2 [expr {$m2_right - 1.5}] [expr {$outn_y - 0.3}] [expr {$m2_right - 0.5}] [expr {$outn_y + 0.3}]
pin outp metal2 [expr {$m2_right - 1.5}] [expr {$outp_y - 0.3}] [expr {$m2_right - 0.5}] [expr {$outp_y + 0.3}]
pin vdd  metal2 [expr {$m7_left - 0.3}] [expr {$vdd_top_y - 0.4}] [expr {$m7_left + 1.0}] [expr {$vdd_top_y + 0.4}]
pin vss  metal1 -2.0 [expr {-$ring_half_height}] 2.0 [expr {-$ring_half_height + 0.6}]

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
