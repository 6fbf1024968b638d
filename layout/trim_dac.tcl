source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the generators always draw at the origin, so every device is its own cell, the slots and the
# array are placed from those cells, and the whole block is flattened into trim_dac at the end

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

# slot geometry as the generator draws it with topc only, diffusion from -w/2-0.155 to w/2-0.155
set device_pitch 20.29
set contact_inner 30.32
set contact_outer 30.55
set contact_x {-30.435 -10.145 10.145 30.435}
set row_pitch 2.4
set rows 32

# p-tap rows across the array after rows 7, 15 and 23 keep every diffusion within 15 um of a
# tap (LU.2), each in 1.2 um of extra pitch, placed symmetrically about the centre
set tap_rows {7 15 23}
set tap_gap 1.2
proc row_y {row} {
    global row_pitch tap_rows tap_gap
    set y [expr {$row * $row_pitch}]
    foreach tap_row $tap_rows {
        if {$row > $tap_row} {
            set y [expr {$y + $tap_gap}]
        }
    }
    return $y
}

# slot cells: three l=20 devices in series on one diffusion, gate contacts on top joined in metal 1.
# dummies get metal on every contact so that straps can tie them to VSS.
proc slot {name width dummy} {
    global device_pitch
    set unit [list w $width l 20 nf 1 guard 0 topc 1 botc 0]
    set end [expr {$dummy ? 100 : 0}]
    device ${name}_left nfet_01v8 [concat $unit [list viadrn 100 viasrc $end]]
    device ${name}_middle nfet_01v8 [concat $unit [list viadrn $end viasrc $end]]
    device ${name}_right nfet_01v8 [concat $unit [list viadrn $end viasrc 100]]
    cellname create $name
    load $name
    place ${name}_left -$device_pitch 0
    place ${name}_middle 0 0
    place ${name}_right $device_pitch 0
    set strip [expr {$width / 2 - 0.155}]
    set reach [expr {$dummy ? 30.55 : 30.27}]
    draw m1 -$reach [expr {$strip + 0.16}] $reach [expr {$strip + 0.39}]
}

# drawn widths, exactly those of the schematic
array set width {D 1.44 F 1.42 6 1.40 5 1.40 4 1.40 3 1.40 2 1.43 1 1.45 0 1.46 X 1.40}
foreach group {D F 6 5 4 3 2 1 0} {
    slot slot_$group $width($group) 0
}
slot slot_dummy 1.40 1

# floorplan, two columns of slots, row 31 first: D diode, F fixed leg, 6 to 0 bits, X dummy.
# every group is point-symmetric about the array centre except the four lone slots around it:
# the diode's and the fixed leg's odd slots, bit 3 and the dummy, each half a slot out in x and y
set floorplan {
    {F F} {6 D} {F 0} {5 0} {D F} {1 6} {1 F} {F 5}
    {6 F} {0 D} {0 4} {2 F} {F 6} {D F} {F F} {D X}
    {3 F} {F F} {F D} {6 F} {F 2} {4 0} {D 0} {F 6}
    {5 F} {F 1} {6 1} {F D} {0 5} {0 F} {D 6} {F F}
}

# chains of the series bits from the VSS end, and the side where the last drain comes out. Each
# slot takes its source from the side where the one before left its drain, so the links stay short.
set chains {
    0 inner {{1 29} {1 28} {0 22} {0 21} {1 10} {1 9} {0 3} {0 2}}
    1 inner {{0 26} {0 25} {1 6} {1 5}}
    2 outer {{0 20} {1 11}}
}

# slot list and group centroids in slot pitches from the array centre
set slots {}
set row $rows
foreach line $floorplan {
    incr row -1
    foreach group $line column {0 1} {
        lappend slots [list $column $row $group]
        lappend members($group) [list $column $row]
    }
}
foreach group {D F 6 5 4 3 2 1 0} {
    set sum_x 0.0
    set sum_y 0.0
    foreach member $members($group) {
        lassign $member column row
        set sum_x [expr {$sum_x + $column - 0.5}]
        set sum_y [expr {$sum_y + $row - ($rows - 1) / 2.0}]
    }
    set count [llength $members($group)]
    puts [format "centroid %s: %2d slots, x %+.3f y %+.3f slots" $group $count \
        [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# slot ends: inner faces the channel between the columns, outer faces the ring
array set drain_net {D nbias F fixed 6 sink6 5 sink5 4 sink4 3 sink3}
foreach slot $slots {
    lassign $slot column row group
    if {[info exists drain_net($group)]} {
        set ends($column,$row) [list outer VSS inner $drain_net($group)]
    }
}
foreach {bit last_side chain} $chains {
    set count [llength $chain]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $chain $k] column row
        if {[lindex $floorplan [expr {$rows - 1 - $row}] $column] ne $bit} {
            error "chain of bit $bit leaves its slots at $column,$row"
        }
        set source [expr {$k == 0 ? "VSS" : "bit${bit}_$k"}]
        set drain [expr {$k == $count - 1 ? "sink$bit" : "bit${bit}_[expr {$k + 1}]"}]
        set other [expr {$last_side eq "inner" ? "outer" : "inner"}]
        set drain_side [expr {($count - 1 - $k) % 2 ? $other : $last_side}]
        set source_side [expr {$drain_side eq "inner" ? "outer" : "inner"}]
        set ends($column,$row) [list $source_side $source $drain_side $drain]
    }
}

# terminals by region: channel, left (outer of column 0) and right (outer of column 1).
# VSS in the channel goes to the nearer ring.
set terminals {}
foreach key [array names ends] {
    lassign [split $key ,] column row
    foreach {side net} $ends($key) {
        if {$side eq "inner"} {
            set region channel
            if {$net eq "VSS"} {
                set net [expr {$row >= $rows / 2 ? "VSS_top" : "VSS_bottom"}]
            }
        } else {
            set region [expr {$column ? "right" : "left"}]
            if {$net eq "VSS"} continue
        }
        lappend terminals [list $region $net $column $row]
    }
}

# nets leaving downwards, gate line join, ring
set leaving {fixed sink0 sink1 sink2 sink3 sink4 sink5 sink6 VSS_bottom}
set join_y [expr {([row_y 22] + [row_y 23]) / 2}]
set ring_bottom -4.0
set ring_top [expr {[row_y $rows] + 1.6}]
set ring_width 0.6
set exit_y [expr {$ring_bottom - $ring_width - 0.8}]

# metal 2 tracks, one per net and region, shared by nets whose spans do not overlap
foreach terminal $terminals {
    lassign $terminal region net column row
    lappend span($region,$net) [row_y $row]
}
lappend span(channel,nbias) $join_y
foreach key [array names span] {
    lassign [split $key ,] region net
    set low [expr {[lowest $span($key)] - 0.8}]
    set high [expr {[highest $span($key)] + 0.8}]
    if {$net in $leaving} {
        set low -1000
    }
    if {$net eq "VSS_top"} {
        set high 1000
    }
    lappend intervals($region) [list $low $high $net]
}
foreach region {channel left right} {
    set ends_at {}
    set tracks($region) 0
    if {![info exists intervals($region)]} continue
    foreach interval [lsort -real -index 0 $intervals($region)] {
        lassign $interval low high net
        set index 0
        while {$index < [llength $ends_at] && [lindex $ends_at $index] >= $low} {
            incr index
        }
        if {$index == [llength $ends_at]} {
            lappend ends_at $high
        } else {
            lset ends_at $index $high
        }
        set track($region,$net) $index
    }
    set tracks($region) [llength $ends_at]
}
puts "tracks: channel $tracks(channel), left $tracks(left), right $tracks(right)"

# column centres and track positions
set track_pitch 0.6
set column_x(0) 0.0
set column_x(1) [expr {2 * $contact_outer + 1.0 + $track_pitch * ($tracks(channel) - 1)}]
proc track_x {region index} {
    global column_x contact_outer track_pitch
    switch $region {
        channel {return [expr {$column_x(0) + $contact_outer + 0.5 + $track_pitch * $index}]}
        left {return [expr {$column_x(0) - $contact_outer - 2.05 - $track_pitch * $index}]}
        right {return [expr {$column_x(1) + $contact_outer + 2.05 + $track_pitch * $index}]}
    }
}

# ring outside the row-end dummies and the outer tracks
set ring_left [expr {$column_x(0) - $contact_outer - 2.0 - $track_pitch * $tracks(left)}]
set ring_right [expr {$column_x(1) + $contact_outer + 2.0 + $track_pitch * $tracks(right)}]
set outer_left [expr {$ring_left - $ring_width}]
set outer_right [expr {$ring_right + $ring_width}]
set outer_bottom [expr {$ring_bottom - $ring_width}]
set outer_top [expr {$ring_top + $ring_width}]

cellname create trim_dac_parts
load trim_dac_parts

# slots, the dummy rows above and below, and the row-end dummies: one tall device on each side
# that spans every row, its source and drain on local interconnect only so that the stubs cross it
foreach slot $slots {
    lassign $slot column row group
    set cell [expr {$group eq "X" ? "slot_dummy" : "slot_$group"}]
    place $cell $column_x($column) [row_y $row]
}
foreach column {0 1} {
    place slot_dummy $column_x($column) [expr {-$row_pitch}]
    place slot_dummy $column_x($column) [row_y $rows]
}
set end_bottom [expr {-$row_pitch - 0.855}]
set end_top [expr {[row_y $rows] + 0.545}]
set end_width [expr {$end_top - $end_bottom}]
set end_y [expr {($end_top + $end_bottom) / 2 + 0.155}]
# short gate, since only the dummy's edge faces the slots
device row_end nfet_01v8 [list w $end_width l 0.5 nf 1 guard 0 topc 1 botc 0 viadrn 0 viasrc 0]
load trim_dac_parts
set end_x(0) [expr {$column_x(0) - $contact_outer - 0.87}]
set end_x(1) [expr {$column_x(1) + $contact_outer + 0.87}]
foreach column {0 1} {
    set x $end_x($column)
    place row_end $x $end_y
    vwire m1 $x [expr {$end_top + 0.16}] [expr {$ring_top + 0.3}] 0.115
    foreach side {-0.395 0.395} {
        set strip [expr {$x + $side}]
        draw mcon [expr {$strip - 0.085}] [expr {$end_bottom + 0.1}] [expr {$strip + 0.085}] [expr {$end_bottom + 0.27}]
        vwire m1 $strip [expr {$ring_bottom - 0.3}] [expr {$end_bottom + 0.33}] 0.115
    }
}

# dummy row straps to the ring on every contact
foreach column {0 1} {
    foreach contact $contact_x {
        set x [expr {$column_x($column) + $contact}]
        vwire m1 $x [expr {$ring_bottom - 0.3}] [expr {-$row_pitch + 0.935}] 0.115
        vwire m1 $x [expr {[row_y $rows] - 0.855}] [expr {$ring_top + 0.3}] 0.115
    }
}

# the array's own dummy sits in the middle, so it ties its contacts to its gate strip and that
# to VSS at its outer end
foreach slot $slots {
    lassign $slot column row group
    if {$group ne "X"} continue
    set y [row_y $row]
    foreach contact $contact_x {
        vwire m1 [expr {$column_x($column) + $contact}] [expr {$y + 0.4}] [expr {$y + 0.8}] 0.115
    }
    set ends($column,$row) {outer VSS}
}

# p-tap ring to VSS, each side across the full outer extent so the corners overlap
tap p $outer_left $outer_bottom $outer_right $ring_bottom
tap p $outer_left $ring_top $outer_right $outer_top
tap p $outer_left $outer_bottom $ring_left $outer_top
tap p $ring_right $outer_bottom $outer_right $outer_top

# tap rows between the row-end dummies, their metal over the dummies to the ring
foreach tap_row $tap_rows {
    set y [expr {[row_y $tap_row] + 1.5}]
    tap p [expr {$column_x(0) - $contact_outer - 0.05}] $y [expr {$column_x(1) + $contact_outer + 0.05}] [expr {$y + 0.6}]
    draw m1 $ring_left $y $ring_right [expr {$y + 0.6}]
}

# gate lines on metal 2 down the middle of each column
foreach column {0 1} {
    set x $column_x($column)
    vwire m2 $x [expr {0.7 - 0.2}] [expr {[row_y [expr {$rows - 1}]] + 0.9}] 0.16
    via2 $x $join_y
}
foreach slot $slots {
    lassign $slot column row group
    if {$group eq "X"} continue
    via1 $column_x($column) [expr {[row_y $row] + $width($group) / 2 - 0.155 + 0.275}]
}

# stubs on metal 1 from the slot ends. In the channel the left column's stubs sit on the upper
# half of the contact and the right column's on the lower half, so both can pass each other.
foreach key [array names ends] {
    lassign [split $key ,] column row
    set y [row_y $row]
    set sign [expr {$column ? 1 : -1}]
    foreach {side net} $ends($key) {
        set outward [expr {$side eq "outer" ? $sign : -$sign}]
        set edge [expr {$column_x($column) + $outward * $contact_inner}]
        if {$side eq "outer" && $net eq "VSS"} {
            set x [expr {$column ? $ring_right : $ring_left}]
            draw m1 $edge [expr {$y - 0.7}] $x [expr {$y + 0.4}]
            continue
        }
        if {$side eq "inner"} {
            set region channel
            if {$net eq "VSS"} {
                set net [expr {$row >= $rows / 2 ? "VSS_top" : "VSS_bottom"}]
            }
            set stub_y [expr {$column ? $y - 0.55 : $y + 0.25}]
        } else {
            set region [expr {$column ? "right" : "left"}]
            set stub_y [expr {$y - 0.15}]
        }
        set x [track_x $region $track($region,$net)]
        hwire m1 $edge [expr {$x + $outward * 0.2}] $stub_y 0.15
        via1 $x $stub_y
        lappend track_points($region,$net) $stub_y
    }
}

# tracks on metal 2; the leaving ones run down to the fan-out below the ring
lappend track_points(channel,nbias) $join_y
foreach key [array names track_points] {
    lassign [split $key ,] region net
    set x [track_x $region $track($region,$net)]
    set low [expr {[lowest $track_points($key)] - 0.2}]
    set high [expr {[highest $track_points($key)] + 0.2}]
    switch $net {
        VSS_top {
            set high [expr {$ring_top + 0.5}]
            via1 $x [expr {$ring_top + 0.3}]
        }
        VSS_bottom {
            set low [expr {$ring_bottom - 0.5}]
            via1 $x [expr {$ring_bottom - 0.3}]
        }
        default {
            if {$net in $leaving} {
                set low [expr {$exit_y - 0.2}]
                set exit_x($net) $x
            }
        }
    }
    vwire m2 $x $low $high 0.16
}

# shift resistor: five bars left of the ring, joined alternately at the top and the bottom,
# iref at the bottom of the outer bar and nbias at the top of the inner one
set bar_pitch 1.0
set bar_head 15.0
set bar_y [expr {$join_y - $bar_head}]
device shift_bar res_high_po_0p35 {l 28 guard 0}
load trim_dac_parts
for {set k 0} {$k < 5} {incr k} {
    set bar_x($k) [expr {$outer_left - 1.6 - (4 - $k) * $bar_pitch}]
    place shift_bar $bar_x($k) $bar_y
}
foreach {from to end} {0 1 1 1 2 -1 2 3 1 3 4 -1} {
    set y1 [expr {$bar_y + $end * 15.55}]
    set y2 [expr {$bar_y + $end * 16.05}]
    draw m1 [expr {$bar_x($from) - 0.125}] $y1 [expr {$bar_x($to) + 0.125}] $y2
    set label_x [expr {($bar_x($from) + $bar_x($to)) / 2}]
    tag shift$to m1 [expr {$label_x - 0.1}] [lowest [list $y1 $y2]] [expr {$label_x + 0.1}] [highest [list $y1 $y2]]
}
set nbias_y [expr {$bar_y + $bar_head}]
set iref_y [expr {$bar_y - $bar_head}]
via1 $bar_x(4) $nbias_y
via2 $bar_x(4) $nbias_y
via1 $bar_x(0) $iref_y
via2 $bar_x(0) $iref_y

# switch row below the fan-out, under the right column: per bit the steering switch, the dump
# switch beside it and the inverter below. NMOS rings carry metal on the top side to the VSS
# line, the PMOS ring on the bottom to VDD.
set jog_pitch 0.8
set dump_y [expr {$exit_y - $jog_pitch * [llength [array names exit_x]] - 0.4}]
set bus_y [expr {$dump_y - 0.8}]
set switch_y [expr {$bus_y - 2.2}]
set inverter_y [expr {$switch_y - 3.0}]
set pmos_y [expr {$inverter_y - 3.0}]
set vdd_y [expr {$pmos_y - 1.04}]
set bottom_y [expr {$pmos_y - 2.2}]
set fixed_x [expr {$column_x(1) - 25}]
for {set bit 0} {$bit < 7} {incr bit} {
    set bit_x($bit) [expr {$fixed_x + 4.5 + 7.0 * $bit}]
    set drop(sink$bit) [expr {$bit_x($bit) + 1.5}]
}
set drop(fixed) [expr {$fixed_x - 1.5}]

# fan-out: each leaving track jogs on metal 3 to its drop
set order {}
foreach net [array names exit_x] {
    lappend order [list $exit_x($net) $net]
}
set index 0
foreach entry [lsort -real -index 0 $order] {
    set net [lindex $entry 1]
    set y [expr {$exit_y - $jog_pitch * $index}]
    vwire m2 $exit_x($net) [expr {$y - 0.2}] $exit_y 0.16
    via2 $exit_x($net) $y
    via2 $drop($net) $y
    hwire m3 [expr {min($exit_x($net), $drop($net)) - 0.3}] [expr {max($exit_x($net), $drop($net)) + 0.3}] $y 0.2
    vwire m2 $drop($net) [expr {$switch_y - 0.2}] [expr {$y + 0.2}] 0.16
    incr index
}

# switch and inverter sizes as in the schematic
device switch nfet_01v8 {w 0.5 l 0.15 nf 1 viagt 100}
device inverter_n nfet_01v8 {w 0.42 l 0.15 nf 1}
device inverter_p pfet_01v8 {w 0.42 l 0.15 nf 1 viagb 100}
load trim_dac_parts

for {set bit 0} {$bit < 7} {incr bit} {
    set x $bit_x($bit)
    set dump_x [expr {$x + 3.0}]
    place switch $x $switch_y
    place switch $dump_x $switch_y
    place inverter_n $x $inverter_y
    place inverter_p $x $pmos_y

    # sink between the two switches, bus and dump up to their lines
    draw m1 [expr {$x + 0.105}] [expr {$switch_y - 0.15}] [expr {$dump_x - 0.105}] [expr {$switch_y + 0.15}]
    via1 $drop(sink$bit) $switch_y
    draw m1 [expr {$x - 0.105}] [expr {$switch_y - 0.15}] [expr {$x - 1.7}] [expr {$switch_y + 0.15}]
    via1 [expr {$x - 1.5}] $switch_y
    vwire m2 [expr {$x - 1.5}] [expr {$switch_y - 0.2}] [expr {$bus_y + 0.2}] 0.16
    via2 [expr {$x - 1.5}] $bus_y
    lappend bus_points [expr {$x - 1.5}]
    draw m1 [expr {$dump_x + 0.105}] [expr {$switch_y - 0.15}] [expr {$x + 4.7}] [expr {$switch_y + 0.15}]
    via1 [expr {$x + 4.5}] $switch_y
    vwire m2 [expr {$x + 4.5}] [expr {$switch_y - 0.2}] [expr {$dump_y + 0.2}] 0.16
    via2 [expr {$x + 4.5}] $dump_y
    lappend dump_points [expr {$x + 4.5}]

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
    tag code_bar$bit m2 [expr {$dump_x - 0.16}] [expr {$inverter_y + 0.6}] [expr {$dump_x + 0.16}] [expr {$inverter_y + 1.0}]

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

# fixed leg straight onto bus
draw m1 [expr {$fixed_x - 1.7}] [expr {$switch_y - 0.15}] [expr {$fixed_x + 1.7}] [expr {$switch_y + 0.15}]
via1 $drop(fixed) $switch_y
via1 [expr {$fixed_x + 1.5}] $switch_y
vwire m2 [expr {$fixed_x + 1.5}] [expr {$switch_y - 0.2}] [expr {$bus_y + 0.2}] 0.16
via2 [expr {$fixed_x + 1.5}] $bus_y
lappend bus_points [expr {$fixed_x + 1.5}]

# switch row VSS line, joined to the ring at both ends
set row_left [expr {$fixed_x - 2.5}]
set row_right [expr {$bit_x(6) + 5.5}]
draw m1 $row_left [expr {$switch_y + 0.92}] $row_right [expr {$switch_y + 1.15}]
foreach x [list $row_left $row_right] {
    draw m1 [expr {$x - 0.3}] [expr {$switch_y + 0.92}] [expr {$x + 0.3}] [expr {$ring_bottom - 0.3}]
}

# cascodes below the resistor, gates joined on top and fed by iref from the resistor.
# the output cascode's drain is on its left, towards the out pin.
set cascode_x $bar_x(0)
set cascode_y [expr {$bus_y - 2.0}]
set dump_cascode_x [expr {$cascode_x + 2.5}]
set dump_cascode_y [expr {$cascode_y + 3.0}]
# cascode sizes as in the schematic
device cascode nfet_01v8_lvt {w 8 l 0.5 nf 1 guard 0 topc 1 botc 0}
device dump_cascode nfet_01v8_lvt {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
load trim_dac_parts
place cascode $cascode_x $cascode_y
place dump_cascode $dump_cascode_x $dump_cascode_y
set gate_y [expr {$cascode_y + 3.845 + 0.275}]
hwire m1 [expr {$cascode_x - 0.23}] [expr {$dump_cascode_x + 0.23}] $gate_y 0.115
via1 $cascode_x $gate_y
vwire m2 $cascode_x [expr {$gate_y - 0.2}] [expr {$iref_y + 0.2}] 0.16

# output cascode: out to the left edge, bus from the switches to its source
set out_y $cascode_y
set x [expr {$cascode_x - 0.395}]
via1 $x $out_y
via2 $x $out_y
set x [expr {$cascode_x + 0.395}]
via1 $x $bus_y
via2 $x $bus_y
lappend bus_points $x
hwire m3 [expr {[lowest $bus_points] - 0.3}] [expr {[highest $bus_points] + 0.3}] $bus_y 0.2

# dump cascode: dump to its source, VDD up to its drain
set x [expr {$dump_cascode_x + 0.395}]
via1 $x $dump_y
via2 $x $dump_y
lappend dump_points $x
hwire m3 [expr {[lowest $dump_points] - 0.3}] [expr {[highest $dump_points] + 0.3}] $dump_y 0.2
set x [expr {$dump_cascode_x - 0.395}]
set y [expr {$dump_cascode_y - 0.8}]
via1 $x $y
vwire m2 $x [expr {$vdd_y - 0.2}] [expr {$y + 0.2}] 0.16
via1 $x $vdd_y

# p-tap beside the cascodes, joined to the ring
set tap_x [expr {$cascode_x - 1.3}]
tap p [expr {$tap_x - 0.2}] [expr {$cascode_y - 4.5}] [expr {$tap_x + 0.2}] $outer_bottom
draw m1 [expr {$tap_x - 0.2}] $outer_bottom $outer_left $ring_bottom

# block edges
set block_left [expr {min($tap_x - 0.2, $bar_x(0) - 0.635) - 1.0}]
set block_right $outer_right
set block_bottom $bottom_y
set block_top $outer_top

# nbias, iref and out out to the left edge, towards the mirror
hwire m3 $block_left [expr {$column_x(1) + 0.3}] $join_y 0.2
via2 [track_x channel $track(channel,nbias)] $join_y
hwire m3 $block_left [expr {$bar_x(0) + 0.2}] $iref_y 0.2
hwire m3 $block_left [expr {$cascode_x - 0.2}] $out_y 0.2

# VDD line under the inverters, out to the dump cascode
draw m1 [expr {$dump_cascode_x - 0.6}] [expr {$vdd_y - 0.16}] $row_right [expr {$vdd_y + 0.16}]

flatten trim_dac
load trim_dac

# ports in the schematic's order
pin iref 1 m3 $block_left [expr {$iref_y - 0.2}] [expr {$block_left + 0.6}] [expr {$iref_y + 0.2}]
pin out 2 m3 $block_left [expr {$out_y - 0.2}] [expr {$block_left + 0.6}] [expr {$out_y + 0.2}]
pin nbias 3 m3 $block_left [expr {$nbias_y - 0.2}] [expr {$block_left + 0.6}] [expr {$nbias_y + 0.2}]
for {set bit 0} {$bit < 7} {incr bit} {
    set x $bit_x($bit)
    pin code$bit [expr {$bit + 4}] m2 [expr {$x - 0.16}] $bottom_y [expr {$x + 0.16}] [expr {$bottom_y + 0.5}]
}
pin VDD 11 m1 [expr {$row_right - 1.0}] [expr {$vdd_y - 0.16}] $row_right [expr {$vdd_y + 0.16}]
pin VSS 12 m1 [expr {$outer_right - 1.0}] $outer_bottom $outer_right $ring_bottom

set width_um [expr {$block_right - $block_left}]
set height_um [expr {$block_top - $block_bottom}]
puts [format "block %.2f x %.2f um, aspect %.2f" $width_um $height_um [expr {$width_um / $height_um}]]

gds write build/layout/trim_dac.gds
quit -noprompt
