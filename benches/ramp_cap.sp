Begonia-Ramp ramp array against one kit unit of the same size

varray array 0 dc 0 ac 1
xdut array 0 ramp_cap

vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72

.control
save i(varray) i(vunit)
set numdgt = 12
ac lin 1 1meg 1meg
let c_array = -imag(i(varray))/(2*pi*1meg)
let c_unit = -imag(i(vunit))/(2*pi*1meg)
let c_array_pf = 1e12*c_array
let c_unit_ff = 1e15*c_unit
let wiring_share_pct = 100*(c_array/(36*c_unit) - 1)
echo "c_array_pf = $&c_array_pf"
echo "c_unit_ff = $&c_unit_ff"
echo "wiring_share_pct = $&wiring_share_pct"
.endc

.end
