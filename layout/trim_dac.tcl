source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the generators always draw at the origin, so every device is its own cell, the slots and the
# array are placed from those cells, and the whole block is flattened into trim_dac at the end

proc nfet {name params} {
    cellname create $name
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $params]
}

proc pfet {name params} {
    cellname create $name
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] $params]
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

# slot geometry as the generator draws it with topc only, diffusion from -w/2-0.155 to w/2-0.155
set device_pitch 20.29
set contact_inner 30.32
set contact_outer 30.55
set contact_x {-30.435 -10.145 10.145 30.435}
set row_pitch 2.4

# slot cells: three l=20 devices in series on one diffusion, gate contacts on top joined in metal 1.
# dummies get metal on every contact so that straps can tie them to VSS.
proc slot {name width dummy} {
    global device_pitch
    set unit [list w $width l 20 nf 1 guard 0 topc 1 botc 0]
    set end [expr {$dummy ? 100 : 0}]
    nfet ${name}_left [concat $unit [list viadrn 100 viasrc $end]]
    nfet ${name}_middle [concat $unit [list viadrn $end viasrc $end]]
    nfet ${name}_right [concat $unit [list viadrn $end viasrc 100]]
    cellname create $name
    load $name
    place ${name}_left -$device_pitch 0
    place ${name}_middle 0 0
    place ${name}_right $device_pitch 0
    set strip [expr {$width / 2 - 0.155}]
    set reach [expr {$dummy ? 30.55 : 30.27}]
    draw m1 -$reach [expr {$strip + 0.16}] $reach [expr {$strip + 0.39}]
}

set widths {D 1.44 F 1.42 6 1.40 5 1.40 4 1.40 3 1.40 2 1.43 1 1.45 0 1.46}
foreach {group width} $widths {
    slot slot_$group $width 0
}
slot slot_dummy 1.40 1

# floorplan, top row first: D diode, F fixed leg, 6 to 0 bits, X dummy.
# bits 6, 5, 4, 2, 1 and 0 are point-symmetric about the centre. The odd groups are not: the
# centroids of the diode's 9 slots and the fixed leg's 25 lie 0.08 and 0.20 slot from the centre,
# and the single bit 3 lies half a slot from it in both axes.
set floorplan {
    {X F 6 F D 0 F D}
    {F 0 F 5 F 1 6 F}
    {6 F D 4 2 F 0 D}
    {F 5 F 1 D 6 0 F}
    {F 0 6 3 1 F 5 F}
    {D 0 F 2 4 D F 6}
    {F 6 1 F 5 F 0 F}
    {D F 0 D F 6 F F}
}

# slot terminals: the series bits chain in floorplan order
set slots {}
foreach line $floorplan row {7 6 5 4 3 2 1 0} {
    foreach group $line column {0 1 2 3 4 5 6 7} {
        lappend slots [list $column $row $group]
        if {$group eq "X"} {
            set dummy_column $column
        }
        if {[string is digit $group] && $group <= 2} {
            lappend order($group) [list $column $row]
        }
    }
}
array set drain_net {D iref F fixed 6 sink6 5 sink5 4 sink4 3 sink3}
foreach bit {0 1 2} {
    set count [llength $order($bit)]
    for {set k 0} {$k < $count} {incr k} {
        set key [join [lindex $order($bit) $k] ,]
        set source($key) [expr {$k == 0 ? "VSS" : "bit${bit}_$k"}]
        set drain($key) [expr {$k == $count - 1 ? "sink$bit" : "bit${bit}_[expr {$k + 1}]"}]
    }
}
foreach slot $slots {
    lassign $slot column row group
    set key $column,$row
    if {[info exists drain_net($group)]} {
        set source($key) VSS
        set drain($key) $drain_net($group)
    }
}

# channels between columns: even columns have the source on the left, odd ones on the right,
# so drain channels (odd) and source channels (even) alternate
set terminals {}
foreach slot $slots {
    lassign $slot column row group
    if {$group eq "X"} continue
    set key $column,$row
    set drain_channel [expr {$column | 1}]
    set source_channel [expr {$column % 2 ? $column + 1 : $column}]
    set drain_side [expr {$drain_channel == $column ? "right" : "left"}]
    set source_side [expr {$source_channel == $column ? "right" : "left"}]
    lappend terminals [list $drain($key) $drain_channel $drain_side $column $row]
    lappend terminals [list $source($key) $source_channel $source_side $column $row]
}

# one metal 2 track per net in a drain channel, one per net and side in a source channel
set drain_tracks 0
set source_tracks 0
foreach terminal $terminals {
    lassign $terminal net channel side column row
    if {$net eq "VSS"} continue
    set slot_key [expr {$channel % 2 ? "$channel" : "$channel,$side"}]
    if {![info exists track($slot_key,$net)]} {
        set track($slot_key,$net) [llength [array names track $slot_key,*]]
        if {$channel % 2} {
            set drain_tracks [expr {max($drain_tracks, $track($slot_key,$net) + 1)}]
        } else {
            set source_tracks [expr {max($source_tracks, $track($slot_key,$net) + 1)}]
        }
    }
}
set track_pitch 0.6
set drain_gap [expr {1.0 + $track_pitch * ($drain_tracks - 1)}]
set source_gap [expr {1.9 + $track_pitch * 2 * $source_tracks}]
set outer_gap [expr {1.2 + $track_pitch * $source_tracks}]

# column centres, and track and rail positions measured from the channel's left contact edge
set x 0
for {set column 0} {$column < 8} {incr column} {
    set centre($column) $x
    set x [expr {$x + 2 * $contact_outer + ($column % 2 ? $source_gap : $drain_gap)}]
}
proc track_x {channel side index} {
    global centre contact_outer track_pitch source_tracks outer_gap
    if {$channel == 0} {
        return [expr {$centre(0) - $contact_outer - 0.5 - $track_pitch * $index}]
    }
    set edge [expr {$centre([expr {$channel - 1}]) + $contact_outer}]
    if {$channel % 2 || $side eq "left"} {
        return [expr {$edge + 0.5 + $track_pitch * $index}]
    }
    return [expr {$edge + 0.5 + $track_pitch * $source_tracks + 1.1 + $track_pitch * $index}]
}
proc rail_x {channel} {
    global centre contact_outer track_pitch source_tracks
    set edge [expr {$centre([expr {$channel - 1}]) + $contact_outer}]
    return [expr {$edge + 0.5 + $track_pitch * $source_tracks + 0.3}]
}

# ring clear of the end dummies in rows -1 and 8
set ring_left [expr {$centre(0) - $contact_outer - $outer_gap}]
set ring_right [expr {$centre(7) + $contact_outer + $outer_gap}]
set ring_bottom -4.0
set ring_top [expr {8 * $row_pitch + 1.6}]
set ring_width 0.6

# switch row below the ring, under column 3
set switch_y [expr {$ring_bottom - $ring_width - 3.0}]
set fixed_x [expr {$centre(3) - 25}]
set inverter_y [expr {$switch_y - 3.0}]
set pmos_y [expr {$inverter_y - 3.0}]
set vdd_y [expr {$pmos_y - 1.04}]
set bottom_y [expr {$pmos_y - 2.2}]
set out_y [expr {$switch_y + 2.2}]
for {set bit 0} {$bit < 7} {incr bit} {
    set bit_x($bit) [expr {$fixed_x + 4.5 + 7.0 * $bit}]
    set drop(sink$bit) [expr {$bit_x($bit) + 1.5}]
}
set drop(fixed) [expr {$fixed_x - 1.5}]
set drop(iref) [expr {$fixed_x - 4.0}]

# buses on metal 3 across the array, iref in the middle of the gate lines
set buses {sink0 sink1 sink2 sink3 sink4 sink5 sink6 fixed bit2_1 iref}
foreach bit {1 0} {
    for {set k 1} {$k < [llength $order($bit)]} {incr k} {
        lappend buses bit${bit}_$k
    }
}
set index 0
foreach net $buses {
    set bus_y($net) [expr {1.2 + 0.8 * $index}]
    incr index
}

cellname create trim_dac_parts
load trim_dac_parts

# slots and dummies
foreach slot $slots {
    lassign $slot column row group
    set cell [expr {$group eq "X" ? "slot_dummy" : "slot_$group"}]
    place $cell $centre($column) [expr {$row * $row_pitch}]
}
for {set column 0} {$column < 8} {incr column} {
    place slot_dummy $centre($column) [expr {-$row_pitch}]
    place slot_dummy $centre($column) [expr {8 * $row_pitch}]
}

# dummy straps to the ring on every contact. The array's own dummy tops its column,
# so its straps run through the end dummy above it.
for {set column 0} {$column < 8} {incr column} {
    set top_dummy [expr {$column == $dummy_column ? 7 : 8}]
    foreach contact $contact_x {
        set x [expr {$centre($column) + $contact}]
        draw m1 [expr {$x - 0.115}] [expr {$ring_bottom - 0.3}] [expr {$x + 0.115}] [expr {-$row_pitch + 0.935}]
        draw m1 [expr {$x - 0.115}] [expr {$top_dummy * $row_pitch - 0.855}] [expr {$x + 0.115}] [expr {$ring_top + 0.3}]
    }
}

# p-tap ring to VSS, each side across the full outer extent so the corners overlap
set outer_left [expr {$ring_left - $ring_width}]
set outer_right [expr {$ring_right + $ring_width}]
set outer_bottom [expr {$ring_bottom - $ring_width}]
set outer_top [expr {$ring_top + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        $outer_left $outer_bottom $outer_right $ring_bottom \
        $outer_left $ring_top $outer_right $outer_top \
        $outer_left $outer_bottom $ring_left $outer_top \
        $ring_right $outer_bottom $outer_right $outer_top] {
    draw psd $x1 $y1 $x2 $y2
    draw m1 $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    if {$x2 - $x1 > $y2 - $y1} {
        draw psc [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        draw li $x1 [expr {$cy - 0.165}] $x2 [expr {$cy + 0.165}]
        draw mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    } else {
        draw psc [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        draw li [expr {$cx - 0.165}] $y1 [expr {$cx + 0.165}] $y2
        draw mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
    }
}

# VSS rails in the inner source channels
foreach channel {2 4 6} {
    set x [rail_x $channel]
    draw m1 [expr {$x - 0.3}] [expr {$ring_bottom - 0.3}] [expr {$x + 0.3}] [expr {$ring_top + 0.3}]
}

# gate lines down the middle of each column, from the lowest to the highest live slot
for {set column 0} {$column < 8} {incr column} {
    set top_row [expr {$column == $dummy_column ? 6 : 7}]
    draw m1 [expr {$centre($column) - 0.18}] 0.7 [expr {$centre($column) + 0.18}] [expr {$top_row * $row_pitch + 0.95}]
    via1 $centre($column) $bus_y(iref)
    via2 $centre($column) $bus_y(iref)
    lappend bus_points(iref) $centre($column)
}

# terminal stubs on metal 1, drains of the left column on the upper half of the contact
foreach terminal $terminals {
    lassign $terminal net channel side column row
    set y [expr {$row * $row_pitch}]
    set edge [expr {$side eq "left" ? $centre($column) + $contact_inner : $centre($column) - $contact_inner}]
    if {$net eq "VSS"} {
        set x [expr {$channel == 0 ? $ring_left : ($channel == 8 ? $ring_right : [rail_x $channel])}]
        draw m1 $edge [expr {$y - 0.7}] $x [expr {$y + 0.4}]
        continue
    }
    if {$channel % 2} {
        set index $track($channel,$net)
        set stub_y [expr {$side eq "left" ? $y + 0.25 : $y - 0.55}]
    } else {
        set index $track($channel,$side,$net)
        set stub_y [expr {$y - 0.15}]
    }
    set x [track_x $channel $side $index]
    set end [expr {$side eq "left" ? $x + 0.2 : $x - 0.2}]
    draw m1 $edge [expr {$stub_y - 0.15}] $end [expr {$stub_y + 0.15}]
    via1 $x $stub_y
    lappend track_points($channel,$side,$net) $stub_y
}

# tracks on metal 2 from their stubs to the net's bus
foreach key [array names track_points] {
    lassign [split $key ,] channel side net
    set index [expr {$channel % 2 ? $track($channel,$net) : $track($channel,$side,$net)}]
    set x [track_x $channel $side $index]
    set ys [concat $track_points($key) $bus_y($net)]
    draw m2 [expr {$x - 0.16}] [expr {[lowest $ys] - 0.2}] [expr {$x + 0.16}] [expr {[highest $ys] + 0.2}]
    if {![info exists via_done($x,$net)]} {
        via2 $x $bus_y($net)
        set via_done($x,$net) 1
        lappend bus_points($net) $x
    }
}

# drops from the buses to the switch row and the iref pin
foreach net {sink0 sink1 sink2 sink3 sink4 sink5 sink6 fixed iref} {
    set x $drop($net)
    set end [expr {$net eq "iref" ? $bottom_y : $switch_y}]
    draw m2 [expr {$x - 0.16}] [expr {$end - 0.2}] [expr {$x + 0.16}] [expr {$bus_y($net) + 0.2}]
    via2 $x $bus_y($net)
    lappend bus_points($net) $x
}
foreach net $buses {
    set xs $bus_points($net)
    draw m3 [expr {[lowest $xs] - 0.3}] [expr {$bus_y($net) - 0.2}] \
        [expr {[highest $xs] + 0.3}] [expr {$bus_y($net) + 0.2}]
}

# switch row: per bit the steering switch, the dump switch beside it and the inverter below.
# NMOS rings carry metal on the top side to the VSS line, the PMOS ring on the bottom to VDD.
nfet switch {w 0.5 l 0.15 nf 1 viagt 100}
nfet inverter_n {w 0.42 l 0.15 nf 1}
pfet inverter_p {w 0.42 l 0.15 nf 1 viagb 100}
load trim_dac_parts

for {set bit 0} {$bit < 7} {incr bit} {
    set x $bit_x($bit)
    set dump_x [expr {$x + 3.0}]
    place switch $x $switch_y
    place switch $dump_x $switch_y
    place inverter_n $x $inverter_y
    place inverter_p $x $pmos_y

    # sink between the two switches, out up to the bus, VDD down to the supply line
    draw m1 [expr {$x + 0.105}] [expr {$switch_y - 0.15}] [expr {$dump_x - 0.105}] [expr {$switch_y + 0.15}]
    via1 $drop(sink$bit) $switch_y
    draw m1 [expr {$x - 0.105}] [expr {$switch_y - 0.15}] [expr {$x - 1.7}] [expr {$switch_y + 0.15}]
    via1 [expr {$x - 1.5}] $switch_y
    draw m2 [expr {$x - 1.66}] [expr {$switch_y - 0.2}] [expr {$x - 1.34}] [expr {$out_y + 0.2}]
    via2 [expr {$x - 1.5}] $out_y
    lappend out_points [expr {$x - 1.5}]
    draw m1 [expr {$dump_x + 0.105}] [expr {$switch_y - 0.15}] [expr {$x + 4.7}] [expr {$switch_y + 0.15}]
    via1 [expr {$x + 4.5}] $switch_y
    draw m2 [expr {$x + 4.34}] [expr {$vdd_y - 0.2}] [expr {$x + 4.66}] [expr {$switch_y + 0.2}]
    via1 [expr {$x + 4.5}] $vdd_y

    # code from the pin to the three gates
    draw m2 [expr {$x - 0.16}] $bottom_y [expr {$x + 0.16}] [expr {$switch_y - 0.325}]
    via1 $x [expr {$switch_y - 0.525}]
    via1 $x [expr {$inverter_y - 0.485}]
    via1 $x [expr {$pmos_y + 0.53}]

    # inverted code from both drains to the dump gate
    draw m1 [expr {$x + 0.105}] [expr {$inverter_y - 0.15}] [expr {$dump_x + 0.2}] [expr {$inverter_y + 0.15}]
    via1 $dump_x $inverter_y
    draw m1 [expr {$x + 0.105}] [expr {$pmos_y - 0.15}] [expr {$dump_x + 0.2}] [expr {$pmos_y + 0.15}]
    via1 $dump_x $pmos_y
    via1 $dump_x [expr {$switch_y - 0.525}]
    draw m2 [expr {$dump_x - 0.16}] [expr {$pmos_y - 0.2}] [expr {$dump_x + 0.16}] [expr {$switch_y - 0.325}]

    # unused gate pads grown to the metal 1 minimum area
    draw m1 [expr {$x - 0.18}] [expr {$switch_y + 0.395}] [expr {$x + 0.18}] [expr {$switch_y + 0.655}]
    draw m1 [expr {$dump_x - 0.18}] [expr {$switch_y + 0.395}] [expr {$dump_x + 0.18}] [expr {$switch_y + 0.655}]
    draw m1 [expr {$x - 0.18}] [expr {$inverter_y + 0.355}] [expr {$x + 0.18}] [expr {$inverter_y + 0.615}]
    draw m1 [expr {$x - 0.18}] [expr {$pmos_y - 0.66}] [expr {$x + 0.18}] [expr {$pmos_y - 0.4}]

    # sources tied to their rings in li, inverter ring to the switch ring
    draw li [expr {$x - 0.875}] [expr {$inverter_y - 0.1}] [expr {$x - 0.135}] [expr {$inverter_y + 0.1}]
    draw li [expr {$x - 0.875}] [expr {$pmos_y - 0.1}] [expr {$x - 0.135}] [expr {$pmos_y + 0.1}]
    draw li [expr {$x - 0.875}] [expr {$inverter_y + 0.91}] [expr {$x - 0.705}] [expr {$switch_y - 0.95}]
}

# fixed-leg switch, gate on VDD
place switch $fixed_x $switch_y
draw m1 [expr {$fixed_x - 0.105}] [expr {$switch_y - 0.15}] [expr {$fixed_x - 1.7}] [expr {$switch_y + 0.15}]
via1 $drop(fixed) $switch_y
draw m1 [expr {$fixed_x + 0.105}] [expr {$switch_y - 0.15}] [expr {$fixed_x + 1.7}] [expr {$switch_y + 0.15}]
via1 [expr {$fixed_x + 1.5}] $switch_y
draw m2 [expr {$fixed_x + 1.34}] [expr {$switch_y - 0.2}] [expr {$fixed_x + 1.66}] [expr {$out_y + 0.2}]
via2 [expr {$fixed_x + 1.5}] $out_y
lappend out_points [expr {$fixed_x + 1.5}]
via1 $fixed_x [expr {$switch_y - 0.525}]
draw m1 [expr {$fixed_x - 0.18}] [expr {$switch_y + 0.395}] [expr {$fixed_x + 0.18}] [expr {$switch_y + 0.655}]
draw m2 [expr {$fixed_x - 0.16}] [expr {$vdd_y - 0.2}] [expr {$fixed_x + 0.16}] [expr {$switch_y - 0.325}]
via1 $fixed_x $vdd_y

# switch row supplies and the output bus
set row_left [expr {$fixed_x - 2.5}]
set row_right [expr {$bit_x(6) + 5.5}]
draw m1 $row_left [expr {$switch_y + 0.92}] $row_right [expr {$switch_y + 1.15}]
foreach x [list $row_left $row_right] {
    draw m1 [expr {$x - 0.3}] [expr {$switch_y + 0.92}] [expr {$x + 0.3}] [expr {$ring_bottom - 0.3}]
}
draw m3 [expr {[lowest $out_points] - 0.3}] [expr {$out_y - 0.2}] \
    [expr {[highest $out_points] + 0.3}] [expr {$out_y + 0.2}]

flatten trim_dac
load trim_dac

# ports in the schematic's order
pin iref 1 m2 [expr {$drop(iref) - 0.16}] $bottom_y [expr {$drop(iref) + 0.16}] [expr {$bottom_y + 0.5}]
set out_left [expr {[lowest $out_points] - 0.3}]
pin out 2 m3 $out_left [expr {$out_y - 0.2}] [expr {$out_left + 0.6}] [expr {$out_y + 0.2}]
for {set bit 0} {$bit < 7} {incr bit} {
    set x $bit_x($bit)
    pin code$bit [expr {$bit + 3}] m2 [expr {$x - 0.16}] $bottom_y [expr {$x + 0.16}] [expr {$bottom_y + 0.5}]
}
pin VDD 10 m1 $row_left [expr {$vdd_y - 0.16}] $row_right [expr {$vdd_y + 0.16}]
pin VSS 11 m1 [expr {$ring_left - $ring_width}] [expr {$ring_bottom - $ring_width}] \
    [expr {$ring_right + $ring_width}] $ring_bottom

gds write build/layout/trim_dac.gds
quit -noprompt
