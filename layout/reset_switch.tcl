cellname create reset_switch
load reset_switch
box 0 0 0 0

# switch in its p-tap ring, ring metal on the bottom side only
set switch [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 2 l 0.5 nf 1 viagb 100}]
sky130::sky130_fd_pr__nfet_01v8_draw $switch

# ports on the generator's metal
box 0.28um -1um 0.51um 1um
label ramp c met1
port make 1
box -0.51um -1um -0.28um 1um
label vstart c met1
port make 2
box -0.23um 1.16um 0.23um 1.39um
label rst c met1
port make 3
box -0.94um -1.9um 0.94um -1.67um
label VSS c met1
port make 4

# the generator's abutment box stops inside the tap ring
select top cell
property FIXED_BBOX [box values]

gds write build/layout/reset_switch.gds
quit -noprompt
