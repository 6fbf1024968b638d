* macro without its logic: one ramp cycle of the 56-clock sequence at 10 MHz

* reference current from a source of 100 Mohm
iiref VDD iref 2u
riref VDD iref 100meg

vvstart vstart_source 0 0.3
rvstart vstart_source vstart 100
vvref vref_source 0 1.2
rvref vref_source vref 1k

* reset released at 0.5 us, sense 2 clocks before the window ends at 5.5 us, strobe at its end
vrst rst_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rrst rst_source rst 100
vsense sense_source 0 pwl(0 0 5.3u 0 5.3001u {vdd})
rsense sense_source sense 100
vstrobe strobe_source 0 pwl(0 0 5.5u 0 5.5001u {vdd})
rstrobe strobe_source strobe 100

* code pins, set by the search
vcode0 code_source0 0 dc 0
vcode1 code_source1 0 dc 0
vcode2 code_source2 0 dc 0
vcode3 code_source3 0 dc 0
vcode4 code_source4 0 dc 0
vcode5 code_source5 0 dc 0
vcode6 code_source6 0 dc 0
rcode0 code_source0 code0 100
rcode1 code_source1 code1 100
rcode2 code_source2 code2 100
rcode3 code_source3 code3 100
rcode4 code_source4 code4 100
rcode5 code_source5 code5 100
rcode6 code_source6 code6 100

* gain pins at x1 unless a deck alters them
vgain0 gain_source0 0 pwl(0 0 10n 0 10.1n 0)
vgain1 gain_source1 0 pwl(0 0 10n 0 10.1n 0)
rgain0 gain_source0 gain0 100
rgain1 gain_source1 gain1 100

xdut VDD 0 iref vstart vref ramp rst sense strobe code0 code1 code2 code3 code4 code5 code6 cmp gain0 gain1
+ begonia_ramp
xcolumns ramp 0 column_load
* next stage on the decision output
ccmp cmp 0 5f

.include ip/begonia_ramp.spice
.include benches/include/column_load.spice
