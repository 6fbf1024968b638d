Begonia-Ramp linearity: trimmed imaging ramp at the ramp pin, with and without the comparator

vsupply VDD 0 dc {vdd}
.include benches/include/ramp_sources.spice

* the macro without its comparator, on the same code pins, reset and start level
iiref_bare VDD iref_bare 2u
riref_bare VDD iref_bare 100meg
rvstart_bare vstart_source vstart_bare 100
xbare VDD 0 iref_bare vstart_bare ramp_bare rst code0 code1 code2 code3 code4 code5 code6 ramp_core
xcolumns_bare ramp_bare 0 column_load

.include benches/include/search.ctl

.control
* fine ramp with the trimmed code
save v(ramp) v(ramp_bare)
tran 1n 5.52u 0 2n
wrdata ramp_fine.txt v(ramp)
wrdata ramp_bare.txt v(ramp_bare)
echo "trimmed_code = $code"
.endc

.end
