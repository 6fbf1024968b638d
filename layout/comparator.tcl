source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the generators always draw at the origin, so every device is its own cell placed with getcell,
# and the block is flattened into comparator at the end

proc device {name kind params} {
    cellname create $name
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
}

proc place {cell x y {turn ""}} {
    box 0 0 0 0
    if {$turn eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $turn child 0 0 parent [um $x] [um $y]
    }
}

# one cell for each size and gate side, placed as often as needed. A gate pad on the right or
# left turns the device so that its channel lies along x. Returns the metal of the terminals:
# strip one is the left or top strip, strip two the right or bottom one.
proc mos {kind w l pad x y} {
    global made
    set name ${kind}_[string map {. p} $w]_[string map {. p} $l]_$pad
    if {![info exists made($name)]} {
        set contacts [dict get {top {botc 0} bottom {topc 0} right {botc 0} left {topc 0}} $pad]
        device $name ${kind}_01v8 [concat [list w $w l $l nf 1 guard 0] $contacts]
        load comparator_parts
        set made($name) 1
    }
    place $name $x $y [expr {$pad in {right left} ? 90 : ""}]

    # the generator centres channel and gate contact together
    set pad_half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set shift [expr {$pad in {top right} ? -0.155 : 0.155}]
    set low [expr {-$w / 2.0 + $shift}]
    set high [expr {$w / 2.0 + $shift}]
    set near [expr {$l / 2.0 + 0.03}]
    set far [expr {$l / 2.0 + 0.26}]
    if {$pad in {top bottom}} {
        dict set shape one [list [expr {$x - $far}] [expr {$y + $low}] [expr {$x - $near}] [expr {$y + $high}]]
        dict set shape two [list [expr {$x + $near}] [expr {$y + $low}] [expr {$x + $far}] [expr {$y + $high}]]
        if {$pad eq "top"} {
            dict set shape gate [list [expr {$x - $pad_half}] [expr {$y + $high + 0.16}] \
                [expr {$x + $pad_half}] [expr {$y + $high + 0.39}]]
        } else {
            dict set shape gate [list [expr {$x - $pad_half}] [expr {$y + $low - 0.39}] \
                [expr {$x + $pad_half}] [expr {$y + $low - 0.16}]]
        }
    } else {
        dict set shape one [list [expr {$x + $low}] [expr {$y + $near}] [expr {$x + $high}] [expr {$y + $far}]]
        dict set shape two [list [expr {$x + $low}] [expr {$y - $far}] [expr {$x + $high}] [expr {$y - $near}]]
        if {$pad eq "right"} {
            dict set shape gate [list [expr {$x + $high + 0.16}] [expr {$y - $pad_half}] \
                [expr {$x + $high + 0.39}] [expr {$y + $pad_half}]]
        } else {
            dict set shape gate [list [expr {$x + $low - 0.39}] [expr {$y - $pad_half}] \
                [expr {$x + $low - 0.16}] [expr {$y + $pad_half}]]
        }
    }
    return $shape
}

proc centre_x {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc centre_y {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc ring {kind x1 y1 x2 y2 width} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# two met3 nets that swap tracks in the middle, so that each side sees the mirror image of the
# other's wiring: the first runs on track a from -left and on track b out to +right, the second
# on track b from -right, over a met4 bridge, and on track a out to +left
proc twisted {left right a b} {
    global twist bridge_end
    set middle [expr {($a + $b) / 2.0}]
    hwire m3 [expr {-$left - 0.3}] [expr {$twist + 0.2}] $a 0.2
    vwire m3 $twist $b $a 0.2
    hwire m3 [expr {$twist - 0.2}] [expr {$right + 0.3}] $b 0.2
    hwire m3 [expr {-$right - 0.3}] [expr {-$twist + 0.2}] $b 0.2
    via3 -$twist $b
    vwire m4 -$twist $b $middle 0.165
    hwire m4 [expr {-$twist - 0.165}] [expr {$bridge_end + 0.165}] $middle 0.165
    vwire m4 $bridge_end $middle $a 0.165
    via3 $bridge_end $a
    hwire m3 [expr {$bridge_end - 0.21}] [expr {$left + 0.3}] $a 0.2
}

# inverter with the nmos below the rings and the pmos in the band, gates joined on met2 and the
# drains on a met2 column beside them. The m side (side 1) is the mirror image.
proc inverter {side x n_y p_y vss_top {n_w 0.42} {p_w 0.84}} {
    global pring_bottom ring_width
    set n [mos nfet $n_w 0.15 top $x $n_y]
    set p [mos pfet $p_w 0.15 top $x $p_y]
    set drain [expr {$side < 0 ? "two" : "one"}]
    set source [expr {$side < 0 ? "one" : "two"}]

    # gate
    set y1 [centre_y [dict get $n gate]]
    set y2 [centre_y [dict get $p gate]]
    via1 $x $y1
    via1 $x $y2
    vwire m2 $x [expr {$y1 - 0.18}] [expr {$y2 + 0.18}] 0.14

    # drains
    set column [expr {$x - $side * 0.6}]
    foreach shape [list $n $p] {
        lassign [dict get $shape $drain] x1 y1 x2 y2
        set y [expr {$shape eq $n ? $y1 + 0.21 : $y2 - 0.21}]
        draw m1 $x1 [expr {$y - 0.15}] [expr {$column - $side * 0.18}] [expr {$y + 0.15}]
        via1 $column $y
        lappend drain_y $y
    }
    vwire m2 $column [expr {[lindex $drain_y 0] - 0.18}] [expr {[lindex $drain_y 1] + 0.18}] 0.14

    # sources
    lassign [dict get $n $source] x1 y1 x2 y2
    draw m1 $x1 $vss_top $x2 $y2
    lassign [dict get $p $source] x1 y1 x2 y2
    draw m1 $x1 [expr {$pring_bottom + $ring_width}] $x2 $y2
    return [list $column [lindex $drain_y 0]]
}

# nand: nmos stack and pmos pair, input b at x and input a one step right. Returns the output
# column, which reaches the pmos drains over a met3 stub.
proc nand {x n_y p_y vss_top stub_y} {
    global pring_bottom ring_width
    set n_b [mos nfet 0.84 0.15 top $x $n_y]
    set n_a [mos nfet 0.84 0.15 top [expr {$x + 1}] $n_y]
    set p_b [mos pfet 0.84 0.15 top $x $p_y]
    set p_a [mos pfet 0.84 0.15 top [expr {$x + 1}] $p_y]

    # stack node and shared pmos drain
    foreach {left right} [list $n_b $n_a $p_b $p_a] {
        lassign [dict get $left two] x1 y1 x2 y2
        draw m1 $x1 $y1 [lindex [dict get $right one] 2] $y2
    }

    # gates
    foreach column [list $x [expr {$x + 1}]] n [list $n_b $n_a] p [list $p_b $p_a] {
        set y1 [centre_y [dict get $n gate]]
        set y2 [centre_y [dict get $p gate]]
        via1 $column $y1
        via1 $column $y2
        vwire m2 $column [expr {$y1 - 0.18}] [expr {$y2 + 0.18}] 0.14
    }

    # supplies
    lassign [dict get $n_b one] x1 y1 x2 y2
    draw m1 $x1 $vss_top $x2 $y2
    foreach {shape strip} [list $p_b one $p_a two] {
        lassign [dict get $shape $strip] x1 y1 x2 y2
        draw m1 $x1 [expr {$pring_bottom + $ring_width}] $x2 $y2
    }

    # output
    set column [expr {$x + 1.7}]
    lassign [dict get $n_a two] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    draw m1 $x1 [expr {$y - 0.15}] [expr {$column + 0.18}] [expr {$y + 0.15}]
    via1 $column $y
    vwire m2 $column [expr {$y - 0.18}] [expr {$stub_y + 0.19}] 0.14
    via2 $column $stub_y
    set middle [expr {$x + 0.5}]
    set y [centre_y [dict get $p_b two]]
    via1 $middle $y
    vwire m2 $middle [expr {$y - 0.18}] [expr {$stub_y + 0.19}] 0.14
    via2 $middle $stub_y
    hwire m3 [expr {$middle - 0.19}] [expr {$column + 0.19}] $stub_y 0.2
    return $column
}

device mim_unit cap_mim_m3_1 {w 10.72 l 10.72 nx 1 ny 1 tconnect 0 bconnect 0 cap_surround 5.2}

cellname create comparator_parts
load comparator_parts

# mim array
# 8 x 5 units at the pitch of ramp_cap, below the devices. Each top plate is contacted in its
# middle and reached by a short met4 leaf, because Magic counts met4 over a mim as coupling to
# its met3 bottom plate. The reservoirs alternate inp and inm in the middle of the top row.
set pitch_x 13.78
set pitch_y 13.92
set columns 8
set rows 5
set contact_offset 0.73
set plate_half_x 6.29
set plate_half_y 5.56
set leaf_half 0.165
array set reservoir {2 inp 3 inm 4 inp 5 inm}
proc unit_x {column} {
    global pitch_x columns
    return [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
}
proc unit_y {row} {
    global pitch_y rows plate_half_y
    return [expr {-$plate_half_y - ($rows - 1 - $row) * $pitch_y}]
}
proc gap_y {row} {
    global pitch_y
    return [expr {[unit_y $row] + $pitch_y / 2.0}]
}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        place mim_unit [expr {[unit_x $column] + $contact_offset}] [unit_y $row]
    }
}
set block_left [expr {[unit_x 0] + $contact_offset - $plate_half_x}]
set block_right [expr {[unit_x 7] + $contact_offset + $plate_half_x}]

# bottom plates joined through the column gaps
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {[unit_x $column] + $contact_offset + $plate_half_x}]
    draw m3 $x [expr {[unit_y 0] - $plate_half_y}] [expr {$x + $pitch_x - 2 * $plate_half_x}] 0
}

# vrefi strips in the row gaps, rows 0 and 1 on one, rows 2 and 3 on the next, the outer units
# of row 4 on short pieces, all joined through the leaves of columns 0 and 7
set left [expr {[unit_x 0] - $leaf_half}]
set right [expr {[unit_x 7] + $leaf_half}]
hwire m4 $left $right [gap_y 0] $leaf_half
hwire m4 $left $right [gap_y 2] $leaf_half
hwire m4 $left [expr {[unit_x 1] + $leaf_half}] [gap_y 3] $leaf_half
hwire m4 [expr {[unit_x 6] - $leaf_half}] $right [gap_y 3] $leaf_half
for {set column 0} {$column < $columns} {incr column} {
    set x [unit_x $column]
    foreach row {0 1 2 3} target {0 0 2 2} {
        vwire m4 $x [unit_y $row] [gap_y $target] $leaf_half
    }
    if {![info exists reservoir($column)]} {
        vwire m4 $x [unit_y 4] [gap_y 3] $leaf_half
    }
}
foreach column {0 7} {
    vwire m4 [unit_x $column] [gap_y 0] [gap_y 3] $leaf_half
}

# reservoir leaves up to the input buses. The buses are met3 and stay 1.34 um clear of the
# top plates (capm.11).
set inp_y 1.45
set inm_y 2.25
foreach column {2 3 4 5} {
    set net $reservoir($column)
    set y [set ${net}_y]
    set x [unit_x $column]
    vwire m4 $x [unit_y 4] [expr {$y + 0.165}] $leaf_half
    via3 $x $y
    lappend bus_points($net) $x
}

# input quad
# turned, two rows: D A B D above D B A D, with A on inp and B on inm. The sources face each
# other between the rows, the drains lie outside and the gate pads meet in the middle.
set quad_x 6.5
set dummy_x 16.4
set row_low 5.0
set row_high 7.2
set a_high [mos nfet 9 1 right -$quad_x $row_high]
set b_high [mos nfet 9 1 left $quad_x $row_high]
set b_low [mos nfet 9 1 right -$quad_x $row_low]
set a_low [mos nfet 9 1 left $quad_x $row_low]
foreach y [list $row_low $row_high] {
    mos nfet 9 1 left -$dummy_x $y
    mos nfet 9 1 right $dummy_x $y
}

# tail node between the rows, with a bar across the middle clear of the gate pads
foreach {low high} [list $b_low $a_high $a_low $b_high] {
    lassign [dict get $high two] x1 y1 x2 y2
    draw m1 $x1 [lindex [dict get $low one] 1] $x2 $y2
}
set inner [lindex [dict get $a_high two] 2]
set tail_low [expr {[lindex [dict get $b_low gate] 3] + 0.22}]
set tail_high [expr {[lindex [dict get $a_high gate] 1] - 0.22}]
draw m1 $inner $tail_low [expr {-$inner}] $tail_high

# one met2 drop from a via1 at top down to the inp or inm bus
proc drop_to_bus {x top net} {
    global bus_points
    set bus [set ::${net}_y]
    via1 $x $top
    vwire m2 $x [expr {$bus - 0.19}] [expr {$top + 0.18}] 0.14
    via2 $x $bus
    lappend bus_points($net) $x
}

# gates down to the buses on met2, the lower row through a short jog inward
set jog_x 1.1
set jog_y [expr {$row_low - 0.25}]
foreach {shape net} [list $a_high inp $b_high inm] {
    drop_to_bus [centre_x [dict get $shape gate]] $row_high $net
}
foreach {shape net side} [list $b_low inm -1 $a_low inp 1] {
    set x [expr {$side * $jog_x}]
    set edge [lindex [dict get $shape gate] [expr {$side < 0 ? 2 : 0}]]
    draw m1 $edge [expr {$jog_y - 0.15}] [expr {$x + $side * 0.18}] [expr {$jog_y + 0.15}]
    drop_to_bus $x $jog_y $net
}

# drains: the lower row rises past the upper row to the bars, the upper row on to the latch
# sources. Each bar is high on its own latch's side.
set bar_high 10.4
set bar_low 9.6
set outer_riser 8.0
set inner_riser 5.0
set latch_y 11.6
set latch_source_y [expr {$latch_y - 0.395}]
set twist 0.4
set bridge_end 1.12
foreach side {1 -1} {
    set x [expr {$side * $outer_riser}]
    set y [centre_y [dict get $b_low two]]
    via1 $x $y
    vwire m2 $x [expr {$y - 0.18}] [expr {$bar_low + 0.19}] 0.14
    via2 $x $bar_low
    set x [expr {-$side * $inner_riser}]
    set y [centre_y [dict get $a_high one]]
    via1 $x $y
    vwire m2 $x [expr {$y - 0.18}] [expr {$latch_source_y + 0.18}] 0.14
    via2 $x $bar_high
    via1 $x $latch_source_y
}
twisted $inner_riser $outer_riser $bar_high $bar_low

# tail switch, turned with its gate on the left
set tail_y 8.7
mos nfet 1.2 0.15 left -0.155 $tail_y
draw m1 -0.3 $tail_low 0.3 [expr {$tail_y - 0.105}]

# latch
# turned, nmos below and pmos above, the gate pads of each side in one column. Each drain riser
# crosses to the other side's gate column on the same twist as the drain bars.
set latchp_y 15.3
set gate_column 2.38
set drain_riser 4.5
set cross_low 12.7
set cross_high 14.5
set latchn_p [mos nfet 8 0.5 right -6.5 $latch_y]
set latchn_m [mos nfet 8 0.5 left 6.5 $latch_y]
set latchp_p [mos pfet 4 0.5 right -4.5 $latchp_y]
set latchp_m [mos pfet 4 0.5 left 4.5 $latchp_y]
# one terminal of the nmos and pmos latch devices joined on met2, and taken up to its crossing track
proc latch_riser {x lower upper terminal cross} {
    set y1 [centre_y [dict get $lower $terminal]]
    set y2 [centre_y [dict get $upper $terminal]]
    via1 $x $y1
    via1 $x $y2
    vwire m2 $x [expr {$y1 - 0.18}] [expr {$y2 + 0.18}] 0.14
    via2 $x $cross
}

foreach {side lower upper} [list -1 $latchn_p $latchp_p 1 $latchn_m $latchp_m] {
    latch_riser [expr {$side * $drain_riser}] $lower $upper one $cross_low
    latch_riser [expr {$side * $gate_column}] $lower $upper gate $cross_high
}

# core p-tap ring, with the dummies tied to it at the row ends
set core_left -22.2
set core_right 22.2
set ring_width 0.5
set nring_bottom 3.0
set nring_top 13.3
ring p $core_left $nring_bottom $core_right $nring_top $ring_width
foreach side {-1 1} {
    draw m1 [expr {$side * 21.7}] [expr {$row_low - 0.76}] [expr {$side * 20.6}] [expr {$row_high + 0.76}]
}

# vss rail over the tail switch
set vss_y 9.35
hwire m1 $core_left $core_right $vss_y 0.15
draw m1 -0.6 [expr {$tail_y + 0.105}] 0.6 $vss_y

# pmos band across the block, one well in an n-tap ring
set band_left -52.0
set band_right 54.0
set pring_bottom 13.8
set pring_top 17.3
set well_margin 0.2
draw nwell [expr {$band_left - $well_margin}] [expr {$pring_bottom - $well_margin}] \
    [expr {$band_right + $well_margin}] [expr {$pring_top + $ring_width + $well_margin}]
ring n $band_left $pring_bottom $band_right [expr {$pring_top + $ring_width}] $ring_width
foreach shape [list $latchp_p $latchp_m] {
    lassign [dict get $shape two] x1 y1 x2 y2
    draw m1 $x1 [expr {$pring_bottom + $ring_width}] $x2 $y2
}

# precharge devices above the latch pmos, drains facing the latch drains
set precharge_y 16.5
set strobe_y 18.3
set strobe_points {}
foreach {side pad} {-1 left 1 right} {
    set out [mos pfet 0.84 0.15 $pad [expr {$side * 3.5}] $precharge_y]
    set source [mos pfet 0.84 0.3 $pad [expr {$side * 9.6}] $precharge_y]
    set latch [expr {$side < 0 ? $latchp_p : $latchp_m}]
    lassign [dict get $out two] x1 y1 x2 y2
    draw m1 $x1 [lindex [dict get $latch one] 1] $x2 $y2
    foreach shape [list $out $source] {
        lassign [dict get $shape one] x1 y1 x2 y2
        draw m1 $x1 $y1 $x2 $pring_top
        set x [expr {[centre_x [dict get $shape gate]] + $side * 0.11}]
        via1 $x $precharge_y
        vwire m2 $x [expr {$precharge_y - 0.18}] [expr {$strobe_y + 0.19}] 0.14
        via2 $x $strobe_y
        lappend strobe_points $x
    }
    set x [expr {$side * 9.6}]
    via1 $x $latch_source_y
    set y [centre_y [dict get $source two]]
    via1 $x $y
    vwire m2 $x [expr {$latch_source_y - 0.18}] [expr {$y + 0.18}] 0.14
}

# tail gate up to the strobe line. An open copy of the riser on the other side keeps the
# strobe's coupling to the two latch outputs equal, because 0.1 fF of difference there moved the
# threshold by 1 mV.
set strobe_x 1.6
draw m1 [expr {-$strobe_x - 0.2}] [expr {$tail_y - 0.145}] -0.76 [expr {$tail_y + 0.145}]
via1 -$strobe_x $tail_y
foreach x [list -$strobe_x $strobe_x] {
    vwire m2 $x [expr {$tail_y - 0.18}] [expr {$strobe_y + 0.19}] 0.14
    via2 $x $strobe_y
    lappend strobe_points $x
}

# output inverters, two a side
set inverter_n_y 11.6
set inverter_p_y 15.3
set first_x 12.0
set second_x 14.5
foreach side {-1 1} {
    set first [expr {$side * $first_x}]
    set second [expr {$side * $second_x}]
    set middle [lindex [inverter $side $first $inverter_n_y $inverter_p_y $vss_y] 0]
    set output($side) [lindex [inverter $side $second $inverter_n_y $inverter_p_y $vss_y] 0]
    via2 $first $cross_low
    via2 $middle $cross_high
    via2 $second $cross_high
    hwire m3 [expr {$middle - $side * 0.19}] [expr {$second + $side * 0.19}] $cross_high 0.2
}

# latch outputs
twisted [expr {$first_x - 0.11}] [expr {$gate_column - 0.11}] $cross_low $cross_high

# sense gates
# the pmos pair in a well of its own tied to vrefi, the nmos pair above in a p-tap ring, the
# hold switches in the pmos band. The vrefi side is the ramp side moved right by one step,
# wiring included.
set gate_step 13.4
set gate_x -44.0
set well_y 4.5
set switch_y 8.0
set hold_y 15.3
set senseb_y 6.3
set sense_y 16.5
set gate_ring_bottom 6.6
set gate_ring_top 9.6
set well_half 1.45
set vref_ring_left -51.4
set vref_ring_right -23.3
ring p $vref_ring_left $gate_ring_bottom $vref_ring_right $gate_ring_top $ring_width
draw nwell [expr {$vref_ring_left - $well_margin}] [expr {$well_y - $well_half - $well_margin}] \
    [expr {$vref_ring_right + $well_margin}] [expr {$well_y + $well_half + $well_margin}]
ring n $vref_ring_left [expr {$well_y - $well_half}] $vref_ring_right [expr {$well_y + $well_half}] $ring_width
set sense_points {}
set senseb_points {}
foreach net {inp inm} step {0 1} {
    set x [expr {$gate_x + $step * $gate_step}]
    set pmos [mos pfet 12 0.35 right $x $well_y]
    set nmos [mos nfet 0.42 0.6 right $x $switch_y]
    set hold [mos pfet 0.42 0.15 top [expr {$x - 1.0}] $hold_y]

    # ramp or vrefi between the pair
    set jumper [expr {$x - 0.2}]
    set y1 [centre_y [dict get $pmos one]]
    set y2 [centre_y [dict get $nmos two]]
    via1 $jumper $y1
    via1 $jumper $y2
    vwire m2 $jumper [expr {$y1 - 0.18}] [expr {$y2 + 0.18}] 0.14

    # input node down to its bus and up to the hold switch
    set riser [expr {$x - 1.3}]
    foreach shape [list $nmos $hold] {
        lassign [dict get $shape one] x1 y1 x2 y2
        draw m1 [expr {$riser - 0.18}] $y1 $x2 $y2
    }
    via1 $riser [centre_y [dict get $nmos one]]
    via1 $riser [centre_y [dict get $pmos two]]
    drop_to_bus $riser [centre_y [dict get $hold one]] $net

    # hold switch source down to the vrefi ring
    set drop [expr {$x - 0.78}]
    set y [centre_y [dict get $hold two]]
    set ring_y [expr {$well_y + 1.2}]
    via1 $drop $y
    via1 $drop $ring_y
    vwire m2 $drop [expr {$ring_y - 0.18}] [expr {$y + 0.18}] 0.14

    # gates: senseb on met3 below, sense on met3 above
    set pad [expr {[centre_x [dict get $pmos gate]] + 0.11}]
    via1 $pad $well_y
    vwire m2 $pad [expr {$well_y - 0.18}] [expr {$senseb_y + 0.19}] 0.14
    via2 $pad $senseb_y
    lappend senseb_points $pad
    set pad [expr {[centre_x [dict get $nmos gate]] + 0.11}]
    via1 $pad $switch_y
    vwire m2 $pad [expr {$switch_y - 0.18}] [expr {$sense_y + 0.19}] 0.14
    via2 $pad $sense_y
    lappend sense_points $pad
    lassign [dict get $hold gate] x1 y1 x2 y2
    set x [centre_x [dict get $hold gate]]
    draw m1 $x1 $y1 $x2 [expr {$sense_y - 0.3}]
    via1 $x [expr {$sense_y - 0.45}]
    vwire m2 $x [expr {$sense_y - 0.63}] [expr {$sense_y + 0.19}] 0.14
    via2 $x $sense_y
    lappend sense_points $x
}

# the vrefi pmos drain joins the ring above it
lassign [dict get $pmos one] x1 y1 x2 y2
draw m1 $x1 $y2 $x2 [expr {$well_y + 0.95}]

# sense inverter between the pairs
set x -37.5
lassign [inverter -1 $x $switch_y $hold_y [expr {$gate_ring_bottom + $ring_width}]] column drain
vwire m2 $column [expr {$senseb_y - 0.19}] $drain 0.14
via2 $column $senseb_y
lappend senseb_points $column
vwire m2 $x $hold_y [expr {$sense_y + 0.19}] 0.14
via2 $x $sense_y
lappend sense_points $x

# senseb over both pmos, the same length on each
set right [expr {[tcl::mathfunc::max {*}$senseb_points] + 0.19}]
hwire m3 [expr {$right - 2 * $gate_step}] $right $senseb_y 0.2

# ramp out to the left edge on met3, and a vrefi stub of the same shape on the other side
set ramp_x [expr {$gate_x - 0.2}]
set ramp_y [centre_y [dict get $nmos two]]
foreach x [list $ramp_x [expr {$ramp_x + $gate_step}]] {
    via2 $x $ramp_y
    hwire m3 [expr {$block_left + $x - $ramp_x}] [expr {$x + 0.19}] $ramp_y 0.2
}

# set-reset latch and output driver, nmos in their own p-tap ring
set logic_left 27.8
set logic_right 39.8
set logic_n_y 8.0
set set_x 30.0
set reset_x 34.0
set driver_x 38.0
set q_y 11.0
set qb_y 11.8
set cmp_y 12.6
set stub_y 16.4
set setb_y 19.0
set resetb_y 19.8
set vss_top [expr {$nring_bottom + $ring_width}]
ring p $logic_left $nring_bottom $logic_right $gate_ring_top $ring_width
set q_x [nand $set_x $logic_n_y $inverter_p_y $vss_top $stub_y]
set qb_x [nand $reset_x $logic_n_y $inverter_p_y $vss_top $stub_y]
set driver [inverter -1 $driver_x $logic_n_y [expr {$inverter_p_y + 0.25}] $vss_top 0.65 1.3]

# latch feedback, inputs from the second inverters, and the output
via2 $q_x $q_y
via2 $reset_x $q_y
hwire m3 [expr {$q_x - 0.19}] [expr {$reset_x + 0.19}] $q_y 0.2
foreach x [list $set_x $qb_x $driver_x] {
    via2 $x $qb_y
}
hwire m3 [expr {$set_x - 0.19}] [expr {$driver_x + 0.19}] $qb_y 0.2
foreach {from to y} [list $output(-1) [expr {$set_x + 1}] $setb_y $output(1) [expr {$reset_x + 1}] $resetb_y] {
    foreach x [list $from $to] {
        vwire m2 $x $inverter_p_y [expr {$y + 0.19}] 0.14
        via2 $x $y
    }
    hwire m3 [expr {$from - 0.19}] [expr {$to + 0.19}] $y 0.2
}
set x [lindex $driver 0]
via2 $x $cmp_y
hwire m3 [expr {$x - 0.19}] $block_right $cmp_y 0.2

# strobe up to the top edge from the middle of its line, sense out to the left edge
set block_top [expr {$resetb_y + 0.8}]
set x [expr {[tcl::mathfunc::max {*}$strobe_points] + 0.19}]
hwire m3 -$x $x $strobe_y 0.2
via3 0 $strobe_y
vwire m4 0 [expr {$strobe_y - 0.165}] $block_top 0.165
hwire m3 $block_left [expr {[tcl::mathfunc::max {*}$sense_points] + 0.19}] $sense_y 0.2

# inp and inm buses over one common span
set xs [concat $bus_points(inp) $bus_points(inm) $core_left $core_right]
foreach net {inp inm} {
    hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [set ${net}_y] 0.2
}

# vss: the rail joins the three p-tap rings, and the bottom plates rise through the column gap
# beside the logic ring
hwire m1 $vref_ring_right $logic_left $vss_y 0.15
set x [expr {[unit_x 5] + $contact_offset + $plate_half_x + 0.6}]
set y [expr {$nring_bottom + $ring_width / 2}]
draw m3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] [expr {$y + 0.2}]
via2 $x $y
via1 $x $y

# vrefi: the leaf of column 0 rises to the well ring of the sense gates
set x [unit_x 0]
set y [expr {$well_y - 1.2}]
vwire m4 $x [gap_y 3] [expr {$y + 0.165}] $leaf_half
draw m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
via3 $x $y
via2 $x $y
via1 $x $y

# vref series resistor
# turned along x between the left edge and the input buses. The pin end goes out to the edge on
# met3, and the inner end rises on met1 to the well ring.
set series_length 1
set series_half [expr {$series_length / 2.0 + 2.91}]
set series_x [expr {$block_left + $series_half + 0.1}]
set series_y $inp_y
device vref_series res_high_po_0p69 [list l $series_length]
load comparator_parts
place vref_series $series_x $series_y 90
set contact_near [expr {$series_length / 2.0 - 0.055}]
set contact_far [expr {$series_length / 2.0 + 2.05}]
draw m1 [expr {$series_x + $contact_near}] [expr {$series_y - 0.295}] \
    [expr {$series_x + $contact_far}] [expr {$well_y - 1.2}]
set x [expr {$series_x - $contact_far + 0.5}]
via1 $x $series_y
via2 $x $series_y
hwire m3 $block_left [expr {$x + 0.19}] $series_y 0.2

flatten comparator
load comparator

# ports in the schematic's order, and the inner nodes that the testbench probes
pin ramp 1 m3 $block_left [expr {$ramp_y - 0.2}] [expr {$block_left + 0.6}] [expr {$ramp_y + 0.2}]
pin vref 2 m3 $block_left [expr {$series_y - 0.2}] [expr {$block_left + 0.6}] [expr {$series_y + 0.2}]
pin sense 3 m3 $block_left [expr {$sense_y - 0.2}] [expr {$block_left + 0.6}] [expr {$sense_y + 0.2}]
pin strobe 4 m4 -0.165 [expr {$block_top - 0.6}] 0.165 $block_top
pin cmp 5 m3 [expr {$block_right - 0.6}] [expr {$cmp_y - 0.2}] $block_right [expr {$cmp_y + 0.2}]
pin VDD 6 m1 $band_left $pring_top [expr {$band_left + 1}] [expr {$pring_top + $ring_width}]
pin VSS 7 m1 [expr {$logic_right - 1.5}] $nring_bottom [expr {$logic_right - 0.5}] $vss_top
tag vrefi m4 [expr {[unit_x 0] - $leaf_half}] 2.6 [expr {[unit_x 0] + $leaf_half}] 3.2
tag outp m3 -6.0 [expr {$cross_low - 0.2}] -5.4 [expr {$cross_low + 0.2}]
tag outm m3 5.4 [expr {$cross_low - 0.2}] 6.0 [expr {$cross_low + 0.2}]
tag q m3 32.5 [expr {$q_y - 0.2}] 33.1 [expr {$q_y + 0.2}]
tag qb m3 36.5 [expr {$qb_y - 0.2}] 37.1 [expr {$qb_y + 0.2}]

gds write build/layout/comparator.gds
quit -noprompt
