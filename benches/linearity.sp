Begonia-Ramp linearity: trimmed imaging ramp at the ramp pin, with and without the comparator

vsupply VDD 0 dc {vdd}
.include benches/include/ramp_sources.spice

* the macro without its comparator, on the same code pins, reset and start level
iiref_bare VDD iref_bare 2u
riref_bare VDD iref_bare 100meg
rvstart_bare vstart_source vstart_bare 100
xbare VDD 0 iref_bare vstart_bare ramp_bare rst code0 code1 code2 code3 code4 code5 code6 gain0 gain1 ramp_core
xcolumns_bare ramp_bare 0 column_load

.include benches/include/search.ctl

.control
* fine ramp with the trimmed code
save v(ramp) v(ramp_bare)
tran 1n 5.52u 0 2n
wrdata ramp_fine.txt v(ramp)
wrdata ramp_bare.txt v(ramp_bare)

* the same code at x2 and x4, the gain set well before the ramp, as the datasheet asks
alter @vgain0[pwl] = [ 0 $supply ]
tran 1n 5.52u 0 2n
wrdata ramp_x2.txt v(ramp)
alter @vgain0[pwl] = [ 0 0 ]
alter @vgain1[pwl] = [ 0 $supply ]
tran 1n 5.52u 0 2n
wrdata ramp_x4.txt v(ramp)
echo "trimmed_code = $code"
.endc

.end
