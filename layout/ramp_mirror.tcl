source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the generators always draw at the origin, so every device is its own cell placed with getcell,
# and the block is flattened into ramp_mirror at the end

proc device {name kind params} {
    cellname create $name
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc lowest {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc highest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# devices at the schematic's sizes
# long gates get vias on half their pad, so that a strip can pass beside the pad on metal 1
device mirror_lower pfet_01v8_lvt {w 6 l 12 nf 1 guard 0 topc 1 botc 0 viagate 50}
device mirror_upper pfet_01v8_lvt {w 6 l 12 nf 1 guard 0 topc 0 botc 1 viagate 50}
device cascode pfet_01v8 {w 8 l 1 nf 1 guard 0 topc 0 botc 1}
device cascode_out pfet_01v8 {w 8 l 1 nf 1 guard 0 topc 0 botc 1 viadrn -10}
device pass_p pfet_01v8_lvt {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}
device pull_up pfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}
device pass_n nfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}
device bias pfet_01v8 {w 1.3 l 6 nf 1 guard 0 topc 0 botc 1 viagate 50}
device sink nfet_01v8 {w 0.65 l 4.35 nf 1 guard 0 topc 1 botc 0 viagate 50}

# output cascode drains contacted on their top 1.2 um only, because contacts and metal along the
# whole drain couple about 1 fF each into out from the n-well (VDD) and the cascode gate. The bare
# diffusion adds a few kOhm in series with the drain, which the cascode's output resistance swamps.
load cascode_out
box [um -0.76] [um -3.9] [um -0.53] [um 3.0]
erase pdiffc
erase li
box [um -0.76] [um -3.82] [um -0.53] [um 3.0]
paint pdiff

cellname create ramp_mirror_parts
load ramp_mirror_parts

# columns D 1..20 D. Output segments 0 and 1 straddle the centre, 2 and 3 lie five columns out,
# so x1, x2 and the input side share the row's centroid and x4 sits half a column from it.
set pitch 13.2
set columns 22
array set segment {10 0 11 1 5 2 16 3}
array set segment_gate {0 cascode 1 cascode1 2 cascode23 3 cascode23}
array set dump_gate {1 dump1 2 dump23 3 dump23}

# strip centres from the device centre
set mirror_strip 6.145
set cascode_strip 0.645
set dump_offset 3.0
set switch_strip 0.395

# row heights: lower and upper mirror devices, cascode
set lower_y 0
set upper_y 7.2
set cascode_y 22.8
set cascode_half 4.0

# met2 tracks
set gate_y 3.6
set tap_y 11.6
array set track_y {cascode 12.6 cascode1 13.4 cascode23 14.2 dump1 15.0 dump23 15.8 in 27.8 shield 28.6 out 29.4 VSS 30.2}
array set enable_y {en23b 6.2 en23 5.4 en1b 4.6 en1 3.8}
set nbias_y 22.4
set in_riser_x -7.3

# switches and bias beside the row, nmos in their own ring
set switch_y 8.0
set bias_x 290.0
set sink_x 330.0
set sink_y 20.0

# tap ring centres
set ring_left -8.4
set ring_right 316.0
set ring_bottom -4.3
set ring_top 31.3
set nring_left 318.0
set nring_right 342.0
set nring_bottom 2.8
set nring_top 23.6
set block_left -9.2
set block_right 343.0
set block_top 31.8

# VSS plate on metal 1 under the top tracks, notched round the in risers up to the in track and
# round the out risers up to the out track. It stays under 3 um tall, because the wide-metal
# spacing of 0.28 um would not fit the notches.
set plate_left [expr {$ring_left + 0.8}]
set plate_right [expr {$ring_right - 0.8}]
set plate_bottom 27.5
set plate_step 28.3
set notch_top 29.9
set plate_top 30.45
set lower_left [expr {$in_riser_x + 0.5}]
set middle_left $plate_left
for {set column 1} {$column < $columns - 1} {incr column} {
    set riser_x [expr {$column * $pitch - $cascode_strip}]
    draw m1 $lower_left $plate_bottom [expr {$riser_x - 0.35}] $plate_step
    set lower_left [expr {$riser_x + 0.35}]
    if {[info exists segment($column)]} {
        draw m1 $middle_left $plate_step [expr {$riser_x - 0.35}] $notch_top
        set middle_left [expr {$riser_x + 0.35}]
    }
}
draw m1 $lower_left $plate_bottom $plate_right $plate_step
draw m1 $middle_left $plate_step $plate_right $notch_top
draw m1 $plate_left $notch_top $plate_right $plate_top
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {($column + 0.5) * $pitch}]
    via1 $x $track_y(shield)
    via1 $x $track_y(VSS)
}
lappend points(VSS) $plate_left

# mirror and cascode rows
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    place mirror_lower $x $lower_y
    place mirror_upper $x $upper_y
    if {[info exists segment($column)]} {
        place cascode_out $x $cascode_y
    } else {
        place cascode $x $cascode_y
    }

    # source down to the ring, middle node up, upper drain over to the cascode source
    draw m1 [expr {$x + $mirror_strip - 0.115}] $ring_bottom [expr {$x + $mirror_strip + 0.115}] [expr {$lower_y - 3.1}]
    draw m1 [expr {$x - $mirror_strip - 0.115}] [expr {$lower_y + 2.8}] [expr {$x - $mirror_strip + 0.115}] [expr {$upper_y - 2.8}]
    draw m1 [expr {$x + $mirror_strip - 0.115}] [expr {$upper_y + 3.1}] [expr {$x + $mirror_strip + 0.115}] [expr {$cascode_y - $cascode_half + 0.48}]
    draw m1 [expr {$x + $cascode_strip - 0.115}] [expr {$cascode_y - $cascode_half + 0.18}] [expr {$x + $mirror_strip + 0.115}] [expr {$cascode_y - $cascode_half + 0.48}]

    # dummies: gate pads joined to the strips, so every terminal is on VDD
    if {$column == 0 || $column == $columns - 1} {
        draw m1 [expr {$x - 6.26}] [expr {$lower_y + 2.7}] [expr {$x + 6.26}] [expr {$lower_y + 3.255}]
        draw m1 [expr {$x - 6.26}] [expr {$upper_y - 3.255}] [expr {$x + 6.26}] [expr {$upper_y - 2.7}]
        draw m1 [expr {$x - 0.76}] [expr {$cascode_y - $cascode_half - 0.255}] [expr {$x + 0.76}] [expr {$cascode_y - $cascode_half + 0.3}]
        continue
    }

    if {[info exists segment($column)]} {
        set gate $segment_gate($segment($column))
        set drain out
    } else {
        set gate cascode
        set drain in
    }

    # mirror gates to the in gate track
    draw m1 [expr {$x - 0.3}] [expr {$lower_y + 3.025}] [expr {$x + 0.3}] [expr {$upper_y - 3.025}]
    via1 $x $gate_y
    lappend points(gate) $x

    # cascode gate down to its track, drain up to in or out
    draw m1 [expr {$x - 0.18}] [expr {$track_y($gate) - 0.2}] [expr {$x + 0.18}] [expr {$cascode_y - $cascode_half - 0.1}]
    via1 $x $track_y($gate)
    lappend points($gate) $x
    set drain_x [expr {$x - $cascode_strip}]
    draw m1 [expr {$drain_x - 0.115}] [expr {$cascode_y + $cascode_half}] [expr {$drain_x + 0.115}] [expr {$track_y($drain) + 0.2}]
    via1 $drain_x $track_y($drain)
    lappend points($drain) $drain_x

    # dump cascode of a switched segment beside its cascode: source over on met2, drain up to VSS
    if {[info exists segment($column)] && $segment($column) > 0} {
        set dump_x [expr {$x - $dump_offset}]
        set net $dump_gate($segment($column))
        place cascode $dump_x $cascode_y
        draw m1 [expr {$dump_x - 0.18}] [expr {$track_y($net) - 0.2}] [expr {$dump_x + 0.18}] [expr {$cascode_y - $cascode_half - 0.1}]
        via1 $dump_x $track_y($net)
        lappend points($net) $dump_x
        set source_x [expr {$dump_x + $cascode_strip}]
        via1 $source_x $cascode_y
        via1 [expr {$x + $cascode_strip}] $cascode_y
        draw m2 [expr {$source_x - 0.13}] [expr {$cascode_y - 0.2}] [expr {$x + $cascode_strip + 0.13}] [expr {$cascode_y + 0.2}]
        set vss_x [expr {$dump_x - $cascode_strip}]
        draw m1 [expr {$vss_x - 0.115}] [expr {$cascode_y + $cascode_half}] [expr {$vss_x + 0.115}] [expr {$track_y(VSS) + 0.2}]
        via1 $vss_x $track_y(VSS)
        lappend points(VSS) $vss_x
    }
}

# in: drain track down to the gate track at the left end
draw m1 [expr {$in_riser_x - 0.15}] [expr {$gate_y - 0.2}] [expr {$in_riser_x + 0.15}] [expr {$track_y(in) + 0.2}]
via1 $in_riser_x $gate_y
via1 $in_riser_x $track_y(in)
lappend points(gate) $in_riser_x
lappend points(in) [expr {$block_left + 0.2}]

# cascode bias diode, gate pad to its drain strip
place bias $bias_x $switch_y
draw m1 [expr {$bias_x - 3.26}] [expr {$switch_y - 0.905}] [expr {$bias_x - 1.0}] [expr {$switch_y - 0.3}]
set diode_strip 3.145
lappend risers [expr {$bias_x - $diode_strip}] cascode [expr {$bias_x + $diode_strip}] VDD

# gate switches: a transmission gate from cascode and a pull-up to VDD on each cascode and dump
# gate line, the dump's with the enables swapped
set pass_x 296.5
set nmos_x 322.0
foreach {group enable} {23 en23 1 en1} {
    foreach {net on off} [list cascode$group ${enable}b $enable dump$group $enable ${enable}b] {
        set pull_x [expr {$pass_x + 2.5}]
        place pass_p $pass_x $switch_y
        place pull_up $pull_x $switch_y
        place pass_n $nmos_x $switch_y
        draw m1 [expr {$pass_x + 0.28}] [expr {$switch_y + 0.05}] [expr {$pull_x - 0.28}] [expr {$switch_y + 0.35}]
        lappend risers [expr {$pass_x - $switch_strip}] cascode [expr {$pass_x + $switch_strip}] $net \
            [expr {$pull_x + $switch_strip}] VDD \
            [expr {$nmos_x - $switch_strip}] cascode [expr {$nmos_x + $switch_strip}] $net
        lappend gates $pass_x $on $pull_x $off $nmos_x $off
        set pass_x [expr {$pass_x + 5.0}]
        set nmos_x [expr {$nmos_x + 3.0}]
    }
}

# strips up to their tracks, VDD strips onto the tap row
foreach {x net} $risers {
    set top [expr {$net eq "VDD" ? $tap_y : $track_y($net)}]
    draw m1 [expr {$x - 0.115}] $switch_y [expr {$x + 0.115}] [expr {$top + 0.2}]
    if {$net eq "VDD"} {
        draw mcon [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
        continue
    }
    via1 $x $top
    lappend points($net) $x
}

# gates down to the enable tracks
foreach {x net} $gates {
    draw m1 [expr {$x - 0.18}] [expr {$enable_y($net) - 0.2}] [expr {$x + 0.18}] [expr {$switch_y - 0.6}]
    via1 $x $enable_y($net)
    lappend points($net) $x $block_right
}

# bias sink: drain down to the cascode track, source up through the p-tap ring to VSS, gate up to nbias
place sink $sink_x $sink_y
set x [expr {$sink_x - 2.32}]
draw m1 [expr {$x - 0.115}] [expr {$track_y(cascode) - 0.2}] [expr {$x + 0.115}] [expr {$sink_y - 0.3}]
via1 $x $track_y(cascode)
lappend points(cascode) $x
set x [expr {$sink_x + 2.32}]
draw m1 [expr {$x - 0.115}] [expr {$sink_y}] [expr {$x + 0.115}] [expr {$track_y(VSS) + 0.2}]
via1 $x $track_y(VSS)
lappend points(VSS) $x
draw m1 [expr {$sink_x - 0.18}] [expr {$sink_y + 0.4}] [expr {$sink_x + 0.18}] [expr {$nbias_y + 0.2}]
via1 $sink_x $nbias_y

# horizontal tracks on met2
draw m2 [expr {[lowest $points(gate)] - 0.2}] [expr {$gate_y - 0.2}] [expr {[highest $points(gate)] + 0.2}] [expr {$gate_y + 0.2}]
foreach net {cascode cascode1 cascode23 dump1 dump23 in out VSS} {
    draw m2 [expr {[lowest $points($net)] - 0.2}] [expr {$track_y($net) - 0.2}] \
        [expr {[highest $points($net)] + 0.2}] [expr {$track_y($net) + 0.2}]
}
foreach net {en23b en23 en1b en1} {
    draw m2 [expr {[lowest $points($net)] - 0.2}] [expr {$enable_y($net) - 0.2}] \
        [highest $points($net)] [expr {$enable_y($net) + 0.2}]
}
draw m2 [expr {$sink_x - 0.2}] [expr {$nbias_y - 0.2}] $block_right [expr {$nbias_y + 0.2}]

# VSS shield track between in and out, so that out has VSS on both sides
draw m2 $plate_left [expr {$track_y(shield) - 0.2}] $plate_right [expr {$track_y(shield) + 0.2}]

# in hops over each out riser on met3, with a VSS piece of the shield between them
foreach column [array names segment] {
    set riser_x [expr {$column * $pitch - $cascode_strip}]
    box [um [expr {$riser_x - 0.45}]] [um [expr {$track_y(in) - 0.2}]] [um [expr {$riser_x + 0.45}]] [um [expr {$track_y(in) + 0.2}]]
    erase m2
    draw m2 [expr {$riser_x - 0.31}] [expr {$track_y(in) - 0.2}] [expr {$riser_x + 0.31}] $track_y(shield)
    via2 [expr {$riser_x - 0.8}] $track_y(in)
    via2 [expr {$riser_x + 0.8}] $track_y(in)
    draw m3 [expr {$riser_x - 1.0}] [expr {$track_y(in) - 0.2}] [expr {$riser_x + 1.0}] [expr {$track_y(in) + 0.2}]
}

# out rises from the middle of its track to the top edge on met3
set out_x [expr {($columns - 1) * $pitch / 2.0}]
via2 $out_x $track_y(out)
draw m3 [expr {$out_x - 0.3}] [expr {$track_y(out) - 0.2}] [expr {$out_x + 0.3}] $block_top

# n-tap ring to VDD round the well, and a tap row between the mirror rows and the cascodes, because
# without it the upper mirror row and the cascodes lie about 14.5 um from the ring (latch-up rule LU.3, 15 um)
box [um [expr {($ring_left + $ring_right) / 2}]] [um [expr {($ring_bottom + $ring_top) / 2}]] \
    [um [expr {($ring_left + $ring_right) / 2}]] [um [expr {($ring_bottom + $ring_top) / 2}]]
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset [sky130::sky130_fd_pr__pfet_01v8_defaults] {plus_diff_type nsd \
        plus_contact_type nsc sub_type nwell viagb 100 viagt 100 viagl 90 viagr 90}]
box [um [expr {($ring_left + $ring_right) / 2}]] [um $tap_y] [um [expr {($ring_left + $ring_right) / 2}]] [um $tap_y]
sky130::draw_contact [expr {$ring_right - $ring_left}] 0 0 0.08 0.17 nsd nsc li horz

# p-tap ring to VSS round the nmos
box [um [expr {($nring_left + $nring_right) / 2}]] [um [expr {($nring_bottom + $nring_top) / 2}]] \
    [um [expr {($nring_left + $nring_right) / 2}]] [um [expr {($nring_bottom + $nring_top) / 2}]]
sky130::guard_ring [expr {$nring_right - $nring_left}] [expr {$nring_top - $nring_bottom}] \
    [dict merge $sky130::ruleset [sky130::sky130_fd_pr__nfet_01v8_defaults] {plus_diff_type psd \
        plus_contact_type psc sub_type psub viagb 100 viagt 100 viagl 90 viagr 90}]

# the guard ring procs leave a boundary of their own ring behind
property FIXED_BBOX {}

flatten ramp_mirror
load ramp_mirror

# ports in the schematic's order
pin in 1 m2 $block_left [expr {$track_y(in) - 0.2}] [expr {$block_left + 0.5}] [expr {$track_y(in) + 0.2}]
pin out 2 m3 [expr {$out_x - 0.3}] [expr {$block_top - 0.5}] [expr {$out_x + 0.3}] $block_top
pin nbias 3 m2 [expr {$block_right - 0.5}] [expr {$nbias_y - 0.2}] $block_right [expr {$nbias_y + 0.2}]
set index 4
foreach net {en1 en1b en23 en23b} {
    pin $net $index m2 [expr {$block_right - 0.5}] [expr {$enable_y($net) - 0.2}] $block_right [expr {$enable_y($net) + 0.2}]
    incr index
}
pin VDD 8 m1 [expr {$ring_left - 0.115}] 4 [expr {$ring_left + 0.115}] 5
pin VSS 9 m1 [expr {$nring_right - 0.115}] 10 [expr {$nring_right + 0.115}] 11

gds write build/layout/ramp_mirror.gds
quit -noprompt
