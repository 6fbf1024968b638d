Begonia-Ramp noise: output branch current of the current path at code 64

* KLU gives wrong .noise results here, so the Sparse solver is selected
.options sparse
vsupply VDD 0 dc {vdd}

* gain 0 is x1, 1 is x2, 2 and 3 are x4; the output is held at the window's end level
.param gain = 0
.param gain_factor = {gain == 0 ? 1 : (gain == 1 ? 2 : 4)}
vgain1 en1 0 dc {gain < 2 ? vdd : 0}
vgain1b en1b 0 dc {gain < 2 ? 0 : vdd}
vgain23 en23 0 dc {gain == 0 ? vdd : 0}
vgain23b en23b 0 dc {gain == 0 ? 0 : vdd}

* reference current from a source of 100 Mohm
iiref VDD iref dc 2u ac 1
riref VDD iref 100meg

* code 64 through the interface buffers
vhigh code_high 0 dc {vdd}
xbuf0 0 0 0 VDD VDD code0 sky130_fd_sc_hd__buf_2
xbuf1 0 0 0 VDD VDD code1 sky130_fd_sc_hd__buf_2
xbuf2 0 0 0 VDD VDD code2 sky130_fd_sc_hd__buf_2
xbuf3 0 0 0 VDD VDD code3 sky130_fd_sc_hd__buf_2
xbuf4 0 0 0 VDD VDD code4 sky130_fd_sc_hd__buf_2
xbuf5 0 0 0 VDD VDD code5 sky130_fd_sc_hd__buf_2
xbuf6 code_high 0 0 VDD VDD code6 sky130_fd_sc_hd__buf_2

xdac iref dac_out nbias code0 code1 code2 code3 code4 code5 code6 VDD 0 trim_dac
xmirror dac_out ramp nbias en1 en1b en23 en23b VDD 0 ramp_mirror

* output held at the end of the window, 1.2 V at x1, its branch current read as 1 V/A
vramp ramp 0 dc {0.3 + 0.9/gain_factor}
hsense sense 0 vramp 1

* load capacitance: one array and the column load (2 kohm of poly, 1.5 pF of MIM), probed mid-ramp
vprobe load 0 dc 0.75 ac 1
xarray load 0 ramp_cap
xcolumns load 0 column_load
.include benches/include/column_load.spice

.control
* load capacitance at a low frequency, where the 2 kohm is invisible
ac lin 1 1k 1k
let capacitance = abs(imag(i(vprobe)))/(2*pi*1k)
let temperature = @riref[temp]
echo "temperature_c $&temperature" > noise_spectrum.txt
echo "capacitance_f $&capacitance" >> noise_spectrum.txt

* one summary point per frequency keeps every device's own spectrum in noise1
set sqrnoise
noise v(sense) iiref dec 20 1 1g 1
setplot noise1
set wr_vecnames
set wr_singlescale
set appendwrite
set numdgt = 8
wrdata noise_spectrum.txt all
.endc

.end
