source [file join [file dirname [file normalize [info script]]] draw.tcl]

cellname create reset_switch
load reset_switch
box 0 0 0 0

# switch in its p-tap ring, ring metal on the bottom side only
set width 1.1
set half [expr {$width / 2.0}]
set switch [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] [list w $width l 0.15 nf 1 viagb 100 botc 0]]
sky130::sky130_fd_pr__nfet_01v8_draw $switch

# the gate contact's metal of a 0.15 um gate is under the minimum metal area, so it is grown upward
draw met1 -0.115 [expr {$half + 0.175}] 0.115 [expr {$half + 0.6}]

# ports on the generator's metal
pin ramp 1 met1 0.105 -$half 0.335 [expr {$half - 0.155}]
pin vstart 2 met1 -0.335 -$half -0.105 [expr {$half - 0.155}]
pin rst 3 met1 -0.145 [expr {$half + 0.005}] 0.145 [expr {$half + 0.235}]
pin VSS 4 met1 -0.765 [expr {-$half - 0.745}] 0.765 [expr {-$half - 0.515}]

# the generator's abutment box stops inside the tap ring
select top cell
property FIXED_BBOX [box values]

gds write build/layout/reset_switch.gds
quit -noprompt
