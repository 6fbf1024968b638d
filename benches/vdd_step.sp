Begonia-Ramp supply step: trimmed ramp with a 50 mV VDD step at release, against a clean ramp

* the supply sits at its corner value through the operating point and the search, and steps by
* 50 mV with 1 ns edges at the 0.5 us release, down (the counters' load) and up
vsupply VDD 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.501u {vdd})
.include benches/include/ramp_sources.spice
.include benches/include/search.ctl

.control
tran 1n 5.52u 0 2n
wrdata ramp_clean.txt v(ramp)

let down = $supply - 0.05
let up = $supply + 0.05
set down = "$&down"
set up = "$&up"
alter @vsupply[pwl] = [ 0 $supply 0.5u $supply 0.501u $down ]
tran 1n 5.52u 0 2n
wrdata ramp_step_down.txt v(ramp)
alter @vsupply[pwl] = [ 0 $supply 0.5u $supply 0.501u $up ]
tran 1n 5.52u 0 2n
wrdata ramp_step_up.txt v(ramp)
echo "trimmed_code = $code"
.endc

.end
