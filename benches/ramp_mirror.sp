Begonia-Ramp ramp mirror: output current against the ramp voltage with the DAC current on the input

.param input_current = 7.2u

vsupply VDD 0 dc {vdd}

* dac output current drawn from the input by an nmos mirror, so the input can't be pulled below ground
* (an ideal source finds a false operating point with the input near -600 V)
iinput VDD sink_gate {input_current}
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsink input_sense sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78
vinput in input_sense 0

* reference current into a bench diode
* w=3.6 l=20 matches the gate voltage of the dac's 27-device diode at 2.0 uA within 4 mV at every corner
iiref VDD nbias 2u
riref VDD nbias 100meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78

xmirror in out nbias VDD 0 ramp_mirror
vout out 0 dc 0.75

.control
save i(vout) i(vinput)
set numdgt = 12

* sweep points 0.35, 0.75, 1.15 and 1.25 V
dc vout 0.35 1.3 0.05
let swept = i(vout)
let droop = (swept[0] - swept[16])/swept[8]
let droop_pct = 100*droop
let inl_mv = abs(droop)*0.8/8*1000
let headroom_pct = 100*(swept[18]/swept[8] - 1)
let input_ua = 1e6*i(vinput)[8]
let output_ua = 1e6*swept[8]
echo "input_ua = $&input_ua"
echo "output_ua = $&output_ua"
echo "droop_pct = $&droop_pct"
echo "headroom_pct = $&headroom_pct"
echo "inl_mv = $&inl_mv"

* the same at the code-127 current
alterparam input_current = 8.9u
reset
dc vout 0.35 1.3 0.05
let swept = i(vout)
let droop_code127_pct = 100*(swept[0] - swept[16])/swept[8]
let headroom_code127_pct = 100*(swept[18]/swept[8] - 1)
let input_code127_ua = 1e6*i(vinput)[8]
echo "input_code127_ua = $&input_code127_ua"
echo "droop_code127_pct = $&droop_code127_pct"
echo "headroom_code127_pct = $&headroom_code127_pct"
.endc

.end
