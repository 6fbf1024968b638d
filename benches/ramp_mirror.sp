Begonia-Ramp ramp mirror: output current against the ramp voltage with the DAC current on the input, at x1, x2 and x4

.param input_current = 7.2u
.param on1 = 1
.param on23 = 1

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

* segment enables: on1 = 0 gives x2, both at 0 give x4
ven1 en1 0 dc {vdd*on1}
ven1b en1b 0 dc {vdd*(1-on1)}
ven23 en23 0 dc {vdd*on23}
ven23b en23b 0 dc {vdd*(1-on23)}

xmirror in out nbias en1 en1b en23 en23b VDD 0 ramp_mirror
vout out 0 dc 0.75

.control
save i(vout) i(vinput)
set numdgt = 12

* sweep points every 12.5 mV from 0.3 V
* x1: 0.35, 0.75 and 1.15 V at 4, 36 and 68
* x2: 0.325, 0.525 and 0.725 V at 2, 18 and 34
* x4: 0.3125, 0.4125 and 0.5125 V at 1, 9 and 17
* headroom: 0.7 V at 32, 1.25 V at 76

* code 64, x1
dc vout 0.3 1.3 0.0125
let swept = i(vout)
let droop = (swept[4] - swept[68])/swept[36]
let droop_pct = 100*droop
let inl_mv = abs(droop)*0.8/8*1000
let headroom_pct = 100*(swept[76]/swept[36] - 1)
let input_ua = 1e6*i(vinput)[36]
let output_ua = 1e6*swept[36]
echo "input_ua = $&input_ua"
echo "output_ua = $&output_ua"
echo "droop_pct = $&droop_pct"
echo "headroom_pct = $&headroom_pct"
echo "inl_mv = $&inl_mv"

* code 64, x2
alterparam on23 = 0
reset
dc vout 0.3 1.3 0.0125
let swept = i(vout)
let droop_x2 = (swept[2] - swept[34])/swept[18]
let droop_x2_pct = 100*droop_x2
let inl_x2_mv = abs(droop_x2)*0.4/8*1000
let headroom_x2_pct = 100*(swept[76]/swept[36] - 1)
let output_x2_ua = 1e6*swept[36]
echo "output_x2_ua = $&output_x2_ua"
echo "droop_x2_pct = $&droop_x2_pct"
echo "headroom_x2_pct = $&headroom_x2_pct"
echo "inl_x2_mv = $&inl_x2_mv"

* code 64, x4
alterparam on1 = 0
reset
dc vout 0.3 1.3 0.0125
let swept = i(vout)
let droop_x4 = (swept[1] - swept[17])/swept[9]
let droop_x4_pct = 100*droop_x4
let inl_x4_mv = abs(droop_x4)*0.2/8*1000
let headroom_x4_pct = 100*(swept[76]/swept[36] - 1)
let output_x4_ua = 1e6*swept[36]
echo "output_x4_ua = $&output_x4_ua"
echo "droop_x4_pct = $&droop_x4_pct"
echo "headroom_x4_pct = $&headroom_x4_pct"
echo "inl_x4_mv = $&inl_x4_mv"

* code 127, x4
alterparam input_current = 8.9u
reset
dc vout 0.3 1.3 0.0125
let swept = i(vout)
let droop_code127_x4_pct = 100*(swept[1] - swept[17])/swept[9]
let headroom_code127_x4_pct = 100*(swept[76]/swept[32] - 1)
let fall = abs(headroom_code127_x4_pct)
set fall_x4 = $&fall
echo "droop_code127_x4_pct = $&droop_code127_x4_pct"
echo "headroom_code127_x4_pct = $&headroom_code127_x4_pct"

* code 127, x2
alterparam on1 = 1
reset
dc vout 0.3 1.3 0.0125
let swept = i(vout)
let droop_code127_x2_pct = 100*(swept[2] - swept[34])/swept[18]
let headroom_code127_x2_pct = 100*(swept[76]/swept[32] - 1)
let fall = abs(headroom_code127_x2_pct)
set fall_x2 = $&fall
echo "droop_code127_x2_pct = $&droop_code127_x2_pct"
echo "headroom_code127_x2_pct = $&headroom_code127_x2_pct"

* code 127, x1
alterparam on23 = 1
reset
dc vout 0.3 1.3 0.0125
let swept = i(vout)
let droop_code127_pct = 100*(swept[4] - swept[68])/swept[36]
let headroom_code127_pct = 100*(swept[76]/swept[36] - 1)
let input_code127_ua = 1e6*i(vinput)[36]
let fall = abs(100*(swept[76]/swept[32] - 1))
set fall_x1 = $&fall
echo "input_code127_ua = $&input_code127_ua"
echo "droop_code127_pct = $&droop_code127_pct"
echo "headroom_code127_pct = $&headroom_code127_pct"

* worst change of the code-127 current from 0.7 to 1.25 V over the three gains
compose falls values $fall_x1 $fall_x2 $fall_x4
let headroom_fall_pct = vecmax(falls)
echo "headroom_fall_pct = $&headroom_fall_pct"
.endc

.end
