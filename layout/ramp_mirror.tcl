source [file join [file dirname [file normalize [info script]]] draw.tcl]

cellname create ramp_mirror
load ramp_mirror

# the generators always draw at the origin, so each device is drawn there and moved aside
# by 500 um, clear of the next one, and the whole set is brought back once all are placed
proc place {generator size x y} {
    box 0 0 0 0
    $generator $size
    box -15um -15um 15um 15um
    select area
    box 0 0 0 0
    move to [expr {$x + 500}]um [expr {$y + 500}]um
    select clear
}

set pfet [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
set mirror [dict merge $pfet {w 11 l 10 nf 1 guard 0 topc 0 botc 1}]
set cascode [dict merge $pfet {w 16 l 2 nf 1 guard 0 topc 1 botc 0}]
set bias [dict merge $pfet {w 1 l 6 nf 1 guard 0 topc 1 botc 0}]
set sink [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 2.3 l 20 nf 1 guard 1 viagb 100 viagt 100}]

# columns D I I O I I D, output in the middle
set pitch 11.5
set roles {dummy input input output input input dummy}
set cascode_y 16.5

# track heights
set in_gate_y -5.64
set vdd_mirror_y 0
set input_drain_y 6.6
set output_drain_y 7.4
set vdd_cascode_y 12.5
set out_y 16.5
set in_y 20.5
set cascode_gate_y 24.64

# ring contact centres of the n-tap guard ring
set ring_left -7.5
set ring_right 81
set ring_bottom -7.2
set ring_top 26.2
set tap_y 7.0

# mirror and cascode rows
for {set column 0} {$column < 7} {incr column} {
    set x [expr {$column * $pitch}]
    place sky130::sky130_fd_pr__pfet_01v8_lvt_draw $mirror $x 0
    place sky130::sky130_fd_pr__pfet_01v8_lvt_draw $cascode $x $cascode_y
}

# bias device beside the cascodes, drain tied to its gate
set bias_x 76
place sky130::sky130_fd_pr__pfet_01v8_lvt_draw $bias $bias_x 24

# nmos bias sink in its own p-tap ring to VSS, outside the well
set sink_x 95
set sink_y $cascode_gate_y
place sky130::sky130_fd_pr__nfet_01v8_draw $sink $sink_x $sink_y

# devices back into place
box 400um 400um 700um 700um
select area
box 500um 500um 500um 500um
move to 0 0
select clear

# bias drain to its gate, sink source to its ring
# the sink ring is too short for side vias, so its source joins the ring on li
draw m1 [expr {$bias_x - 3.26}] 23.5 [expr {$bias_x - 2.9}] 24.755
draw li [expr {$sink_x + 10.06}] [expr {$sink_y - 0.5}] [expr {$sink_x + 10.8}] [expr {$sink_y + 0.5}]

# n-tap guard ring to VDD round the well
box [expr {($ring_left + $ring_right) / 2}]um [expr {($ring_bottom + $ring_top) / 2}]um \
    [expr {($ring_left + $ring_right) / 2}]um [expr {($ring_bottom + $ring_top) / 2}]um
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset $pfet {plus_diff_type nsd plus_contact_type nsc sub_type nwell \
        viagb 100 viagt 100 viagl 90 viagr 90}]

# n-tap across the well between the rows, since the lower ends of the cascodes lie more than
# 15 um from the ring (latch-up rule LU.3)
box [expr {($ring_left + $ring_right) / 2}]um ${tap_y}um [expr {($ring_left + $ring_right) / 2}]um ${tap_y}um
sky130::draw_contact [expr {$ring_right - $ring_left}] 0 0 0.08 0.17 nsd nsc li horz

# bias source to the ring
draw m1 [expr {$bias_x + 3.03}] 23.4 $ring_right 24.2

# strips: mirror drain on the left at x-5.145, cascode source on the right at x+1.145
for {set column 0} {$column < 7} {incr column} {
    set x [expr {$column * $pitch}]
    set role [lindex $roles $column]
    set mirror_drain [expr {$x - 5.145}]
    set mirror_source [expr {$x + 5.145}]
    set cascode_drain [expr {$x - 1.145}]
    set cascode_source [expr {$x + 1.145}]
    via1 $mirror_source $vdd_mirror_y
    switch $role {
        dummy {
            via1 $mirror_drain $vdd_mirror_y
            via1 $cascode_drain $vdd_cascode_y
            via1 $cascode_source $vdd_cascode_y
            # gates out to the ring
            draw m1 [expr {$x - 0.5}] [expr {$ring_bottom - 0.1}] [expr {$x + 0.5}] $in_gate_y
            draw m1 [expr {$x - 0.5}] $cascode_gate_y [expr {$x + 0.5}] [expr {$ring_top + 0.1}]
        }
        default {
            # input and output units differ only in their tracks
            set drain_track [expr {$role eq "input" ? $input_drain_y : $output_drain_y}]
            set cascode_track [expr {$role eq "input" ? $in_y : $out_y}]
            draw m1 [expr {$mirror_drain - 0.115}] 5.6 [expr {$mirror_drain + 0.115}] $drain_track
            draw m1 [expr {$cascode_source - 0.115}] $drain_track [expr {$cascode_source + 0.115}] 8.4
            via1 $mirror_drain $drain_track
            via1 $cascode_source $drain_track
            via1 $cascode_drain $cascode_track
            via1 $x $in_gate_y
            via1 $x $cascode_gate_y
        }
    }
}

# horizontal tracks on met2
set last [expr {5 * $pitch}]
set output_x [expr {3 * $pitch}]
draw m2 -6.45 [expr {$in_gate_y - 0.2}] [expr {$last + 0.2}] [expr {$in_gate_y + 0.2}]
draw m2 $ring_left [expr {$vdd_mirror_y - 0.2}] $ring_right [expr {$vdd_mirror_y + 0.2}]
draw m2 [expr {$pitch - 5.345}] [expr {$input_drain_y - 0.2}] [expr {$last + 1.345}] [expr {$input_drain_y + 0.2}]
draw m2 [expr {$output_x - 5.345}] [expr {$output_drain_y - 0.2}] [expr {$output_x + 1.345}] [expr {$output_drain_y + 0.2}]
draw m2 $ring_left [expr {$vdd_cascode_y - 0.2}] $ring_right [expr {$vdd_cascode_y + 0.2}]
draw m2 [expr {$output_x - 1.345}] [expr {$out_y - 0.2}] 83.5 [expr {$out_y + 0.2}]
draw m2 -9.5 [expr {$in_y - 0.2}] [expr {$last - 0.945}] [expr {$in_y + 0.2}]
draw m2 [expr {$pitch - 0.2}] [expr {$cascode_gate_y - 0.2}] [expr {$sink_x - 9.945}] [expr {$cascode_gate_y + 0.2}]
foreach y [list $vdd_mirror_y $vdd_cascode_y] {
    via1 $ring_left $y
    via1 $ring_right $y
}

# mirror gates up to the input track on the left
draw m1 -6.45 [expr {$in_gate_y - 0.2}] -6.15 [expr {$in_y + 0.2}]
via1 -6.3 $in_gate_y
via1 -6.3 $in_y

# bias gate, sink drain and sink gate
via1 [expr {$bias_x}] $cascode_gate_y
via1 [expr {$sink_x - 10.145}] $cascode_gate_y
via1 $sink_x [expr {$sink_y - 1.425}]
draw m2 [expr {$sink_x - 0.2}] [expr {$sink_y - 3.5}] [expr {$sink_x + 0.2}] [expr {$sink_y - 1.425}]

# ports in schematic order
pin in 1 m2 -9.5 [expr {$in_y - 0.2}] -9.0 [expr {$in_y + 0.2}]
pin out 2 m2 83.0 [expr {$out_y - 0.2}] 83.5 [expr {$out_y + 0.2}]
pin nbias 3 m2 [expr {$sink_x - 0.2}] [expr {$sink_y - 3.5}] [expr {$sink_x + 0.2}] [expr {$sink_y - 3.0}]
pin VDD 4 m1 [expr {$ring_right - 0.115}] 4 [expr {$ring_right + 0.115}] 5
pin VSS 5 m1 [expr {$sink_x + 4}] [expr {$sink_y + 1.82}] [expr {$sink_x + 5}] [expr {$sink_y + 2.05}]

# the guard ring procs leave a boundary of their own ring behind
property FIXED_BBOX {}

gds write build/layout/ramp_mirror.gds
quit -noprompt
