Begonia-Ramp trim DAC alone, its output on the mirror's input

.param code = 0
.func bit(c, weight) {vdd*(floor(c/weight) - 2*floor(c/(2*weight)))}

vsupply VDD 0 dc {vdd}

* reference current from a source of 100 Mohm
iiref VDD iref 2u
riref VDD iref 100meg

* code pins through kit buffers
vcode0 code_source0 0 dc {bit(code,1)}
vcode1 code_source1 0 dc {bit(code,2)}
vcode2 code_source2 0 dc {bit(code,4)}
vcode3 code_source3 0 dc {bit(code,8)}
vcode4 code_source4 0 dc {bit(code,16)}
vcode5 code_source5 0 dc {bit(code,32)}
vcode6 code_source6 0 dc {bit(code,64)}
rcode0 code_source0 code_pin0 100
rcode1 code_source1 code_pin1 100
rcode2 code_source2 code_pin2 100
rcode3 code_source3 code_pin3 100
rcode4 code_source4 code_pin4 100
rcode5 code_source5 code_pin5 100
rcode6 code_source6 code_pin6 100
xbuf0 code_pin0 0 0 VDD VDD code0 sky130_fd_sc_hd__buf_2
xbuf1 code_pin1 0 0 VDD VDD code1 sky130_fd_sc_hd__buf_2
xbuf2 code_pin2 0 0 VDD VDD code2 sky130_fd_sc_hd__buf_2
xbuf3 code_pin3 0 0 VDD VDD code3 sky130_fd_sc_hd__buf_2
xbuf4 code_pin4 0 0 VDD VDD code4 sky130_fd_sc_hd__buf_2
xbuf5 code_pin5 0 0 VDD VDD code5 sky130_fd_sc_hd__buf_2
xbuf6 code_pin6 0 0 VDD VDD code6 sky130_fd_sc_hd__buf_2

xdac iref out nbias code0 code1 code2 code3 code4 code5 code6 VDD 0 trim_dac

* the mirror's input sets the output level, and its output is held mid-ramp
vout out mirror_in dc 0
xmirror mirror_in ramp nbias VDD 0 VDD 0 VDD 0 ramp_mirror
vramp ramp 0 dc 0.75

.include ip/ramp_mirror.spice

.control
save i(vout) v(out)
set numdgt = 12

* end codes set the step
alterparam code = 0
reset
op
let current = -i(vout)
set current0 = $&current
alterparam code = 127
reset
op
let current = -i(vout)
set current127 = $&current

let current0 = $current0
let current127 = $current127
let step = (current127 - current0)/127
set step = $&step
let out_level = v(out)
echo "out_level_v = $&out_level"
let i_code0_ua = current0*1e6
let i_code127_ua = current127*1e6
let step_na = step*1e9
echo "i_code0_ua = $&i_code0_ua"
echo "i_code127_ua = $&i_code127_ua"
echo "step_na = $&step_na"

* each bit alone, against the sum of the bits below it
set worst = 0
set lower = 0
foreach value 1 2 4 8 16 32 64
  alterparam code = $value
  reset
  op
  let weight = (-i(vout) - $current0)/$step
  let transition = weight - $lower - 1
  echo "code $value weighs $&weight steps, dnl at the transition $&transition steps"
  let worst = max($worst, abs(transition))
  let lower = $lower + weight
  set worst = $&worst
  set lower = $&lower
end
echo "dnl_major_steps = $worst"
.endc

.end
