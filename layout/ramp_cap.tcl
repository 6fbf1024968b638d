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
            box ${x}um ${bottom}um [expr {$x + $pitch_x - 2 * $unit_half_x}]um [expr {$y + $unit_half_y}]um
            paint met3
            set bottom [expr {$y + $pitch_y - $unit_half_y}]
        }
    }
    box ${x}um ${bottom}um [expr {$x + $pitch_x - 2 * $unit_half_x}]um ${edge_y}um
    paint met3
}

# units
# Magic extracts met4 over a MIM as coupling to its met3 bottom plate, because capm shields nothing in
# the kit's tech file. Each top plate therefore gets one contact in its middle (cap_surround 5.2) and a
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
            box [expr {$x - $wire_half}]um ${bottom}um [expr {$x + $wire_half}]um ${top}um
            paint met4
        } else {
            # dummy top plate tied to its own bottom plate contact
            box [expr {$x - $wire_half}]um [expr {$y - $wire_half}]um [expr {$x - $contact_x + $stub_left + 0.05}]um [expr {$y + $wire_half}]um
            paint met4
        }
    }
}

# strips across the live columns, each shared by the two rows beside it
set strip_left [expr {(1 - $middle) * $pitch_x + $contact_x - $wire_half}]
set strip_right [expr {($size - 2 - $middle) * $pitch_x + $contact_x + $wire_half}]
foreach row $strip_rows {
    set y [expr {($row + 0.5 - $middle) * $pitch_y}]
    box ${strip_left}um [expr {$y - $wire_half}]um ${strip_right}um [expr {$y + $wire_half}]um
    paint met4
}

# ports
set y [expr {(1.5 - $middle) * $pitch_y}]
box ${strip_left}um [expr {$y - $wire_half}]um [expr {$strip_left + 0.33}]um [expr {$y + $wire_half}]um
label top c met4
port make 1
set x [expr {(0 - $middle) * $pitch_x + $unit_half_x}]
box ${x}um -${edge_y}um [expr {$x + 1}]um [expr {1 - $edge_y}]um
label VSS c met3
port make 2

# the generator leaves its last device's outline as the abutment box
select top cell
property FIXED_BBOX [box values]

gds write build/layout/ramp_cap.gds
quit -noprompt
