source [file join [file dirname [file normalize [info script]]] draw.tcl]

cellname create ramp_cap
load ramp_cap
box 0 0 0 0

# 8 x 8 units centred on the origin, the outer ring dummies
set size 8
set pitch_x 13.78
set pitch_y 13.92
set middle [expr {($size - 1) / 2.0}]

# offsets from a unit's origin, as the generator draws them
set contact_x -0.73
set stub_left 5.79
set unit_half_x 6.29
set unit_half_y 5.56
set wire_half 0.165

# bottom plates joined through the column gaps, broken where a top plate strip crosses
set edge_y [expr {$middle * $pitch_y + $unit_half_y}]
set strip_rows {1 3 5}
for {set col 0} {$col < $size - 1} {incr col} {
    set x [expr {($col - $middle) * $pitch_x + $unit_half_x}]
    set bottom -$edge_y
    if {$col > 0 && $col < $size - 2} {
        foreach row $strip_rows {
            set y [expr {($row - $middle) * $pitch_y}]
            draw met3 $x $bottom [expr {$x + $pitch_x - 2 * $unit_half_x}] [expr {$y + $unit_half_y}]
            set bottom [expr {$y + $pitch_y - $unit_half_y}]
        }
    }
    draw met3 $x $bottom [expr {$x + $pitch_x - 2 * $unit_half_x}] $edge_y
}

# units
# met4 over a MIM extracts in Magic as coupling to its met3 bottom plate, because capm shields nothing in
# the kit's tech file, so each top plate gets one contact in its middle (cap_surround 5.2) and a
# short met4 leaf to its strip. cap_spacing 2.8 gives the 13.92 um row pitch, which keeps the strips
# clear of the met3 plate edges.
set units [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w 10.72 l 10.72 \
    nx $size ny $size tconnect 0 bconnect 0 cap_surround 5.2 cap_spacing 2.8]]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $units

# top plate leaves, one column carried through to join the strips
set join_column 1
for {set col 0} {$col < $size} {incr col} {
    for {set row 0} {$row < $size} {incr row} {
        set x [expr {($col - $middle) * $pitch_x + $contact_x}]
        set y [expr {($row - $middle) * $pitch_y}]
        set live [expr {$col > 0 && $col < $size - 1 && $row > 0 && $row < $size - 1}]
        if {$live} {
            set through [expr {$col == $join_column && $row > 1 && $row < $size - 2}]
            set bottom [expr {$y - $wire_half}]
            set top [expr {$y + $wire_half}]
            if {$row % 2 || $through} {
                set top [expr {$y + $pitch_y / 2 + $wire_half}]
            }
            if {!($row % 2) || $through} {
                set bottom [expr {$y - $pitch_y / 2 - $wire_half}]
            }
            draw met4 [expr {$x - $wire_half}] $bottom [expr {$x + $wire_half}] $top
        } else {
            # dummy top plate tied to its own bottom plate contact
            draw met4 [expr {$x - $wire_half}] [expr {$y - $wire_half}] [expr {$x - $contact_x + $stub_left + 0.05}] [expr {$y + $wire_half}]
        }
    }
}

# strips across the live columns, each shared by the two rows beside it
set strip_left [expr {(1 - $middle) * $pitch_x + $contact_x - $wire_half}]
set strip_right [expr {($size - 2 - $middle) * $pitch_x + $contact_x + $wire_half}]
foreach row $strip_rows {
    set y [expr {($row + 0.5 - $middle) * $pitch_y}]
    draw met4 $strip_left [expr {$y - $wire_half}] $strip_right [expr {$y + $wire_half}]
}

# ports
set y [expr {(1.5 - $middle) * $pitch_y}]
pin top 1 met4 $strip_left [expr {$y - $wire_half}] [expr {$strip_left + 0.33}] [expr {$y + $wire_half}]
set x [expr {(0 - $middle) * $pitch_x + $unit_half_x}]
pin VSS 2 met3 $x -$edge_y [expr {$x + 1}] [expr {1 - $edge_y}]

# the generator leaves its last device's outline as the abutment box
select top cell
property FIXED_BBOX [box values]

gds write build/layout/ramp_cap.gds
quit -noprompt
