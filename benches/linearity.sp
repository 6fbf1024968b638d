Begonia-Ramp linearity: trimmed ramp at the ramp pin

vsupply VDD 0 dc {vdd}
.include benches/include/ramp_sources.spice
.include benches/include/search.ctl

.control
* fine ramp with the trimmed code
tran 1n 5.52u 0 2n
wrdata ramp_fine.txt v(ramp)
echo "trimmed_code = $code"
.endc

.end
