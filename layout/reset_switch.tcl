cellname create reset_switch
load reset_switch
box 0 0 0 0

# switch in its p-tap ring, ring metal on the bottom side only
set width 1.1
set half [expr {$width / 2.0}]
set switch [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] [list w $width l 0.15 nf 1 viagb 100 botc 0]]
sky130::sky130_fd_pr__nfet_01v8_draw $switch

# the gate contact's metal of a 0.15 um gate is under the minimum metal area, so it is grown upward
box -0.115um [expr {$half + 0.175}]um 0.115um [expr {$half + 0.6}]um
paint met1

# ports on the generator's metal
box 0.28um -${half}um 0.51um ${half}um
label ramp c met1
port make 1
box -0.51um -${half}um -0.28um ${half}um
label vstart c met1
port make 2
box -0.23um [expr {$half + 0.16}]um 0.23um [expr {$half + 0.39}]um
label rst c met1
port make 3
box -0.94um [expr {-$half - 0.9}]um 0.94um [expr {-$half - 0.67}]um
label VSS c met1
port make 4

# the generator's abutment box stops inside the tap ring
select top cell
property FIXED_BBOX [box values]

gds write build/layout/reset_switch.gds
quit -noprompt
