Begonia-Ramp supply ripple: trimmed ramp with a 50 mV p-p 20 MHz square wave on VDD

* the square wave starts from its mean, so the operating point and the clean run share one supply
* level. A wave that starts at its low level steps the mean by 25 mV, and the slow iref line then
* drifts through the window
vsupply VDD 0 dc {vdd} pwl(0 {vdd} 0.5n {vdd} 24.5n {vdd} 25.5n {vdd} 49.5n {vdd} 50.5n {vdd} r=0.5n td=0)
.include benches/include/ramp_sources.spice
.include benches/include/search.ctl

.control
tran 1n 5.52u 0 2n
wrdata ramp_clean.txt v(ramp)

* the wave crosses its mean rising at delay + k 50 ns. 49.5n puts a rising edge 0.5 ns before the
* 0.5 us release, 24.5n and 25.5n a falling edge just after and before it
let low = $supply - 0.025
let high = $supply + 0.025
set low = "$&low"
set high = "$&high"
alter @vsupply[pwl] = [ 0 $supply 0.5n $high 24.5n $high 25.5n $low 49.5n $low 50.5n $high ]
foreach delay 0.5n 12.5n 24.5n 25.5n 37.5n 49.5n
  alter @vsupply[td] = $delay
  tran 1n 5.52u 0 2n
  wrdata ramp_ripple_$delay v(ramp)
end

* the same at x4, the gain set well before the ramp
alter @vsupply[pwl] = [ 0 $supply 0.5n $supply 24.5n $supply 25.5n $supply 49.5n $supply 50.5n $supply ]
alter @vsupply[td] = 0
alter @vgain1[pwl] = [ 0 $supply ]
tran 1n 5.52u 0 2n
wrdata ramp_x4_clean.txt v(ramp)
alter @vsupply[pwl] = [ 0 $supply 0.5n $high 24.5n $high 25.5n $low 49.5n $low 50.5n $high ]
foreach delay 0.5n 12.5n 24.5n 25.5n 37.5n 49.5n
  alter @vsupply[td] = $delay
  tran 1n 5.52u 0 2n
  wrdata ramp_x4_ripple_$delay v(ramp)
end
echo "trimmed_code = $code"
.endc

.end
