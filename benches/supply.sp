Begonia-Ramp supply ripple: trimmed ramp with a 50 mV p-p 20 MHz square wave on VDD

vsupply VDD 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 24n 50n)
.include benches/include/ramp_sources.spice
.include benches/include/search.ctl

.control
tran 1n 5.52u 0 2n
wrdata ramp_clean.txt v(ramp)

* a rising VDD edge this long after the 0.5 us release; 49 ns is an edge 1 ns before it,
* 24 ns and 26 ns put the falling edge 1 ns after and before it
let low = $supply - 0.025
let high = $supply + 0.025
set low = "$&low"
set high = "$&high"
foreach delay 1n 12.5n 24n 26n 37.5n 49n
  alter @vsupply[pulse] = [ $low $high $delay 1n 1n 24n 50n ]
  tran 1n 5.52u 0 2n
  wrdata ramp_ripple_$delay v(ramp)
end
echo "trimmed_code = $code"
.endc

.end
