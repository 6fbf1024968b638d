Begonia-Ramp current path: trim DAC into the ramp mirror, output held by a source

.param code = 64
.param final = 64
.func bit(c, weight) {vdd*(floor(c/weight) - 2*floor(c/(2*weight)))}

vsupply VDD 0 dc {vdd}

* reference current from a source of 100 Mohm
iiref VDD iref 2u
riref VDD iref 100meg

* code pins, stepped from code to final at 100 ns
vcode0 code_source0 0 pwl(0 {bit(code,1)} 100n {bit(code,1)} 100.1n {bit(final,1)})
vcode1 code_source1 0 pwl(0 {bit(code,2)} 100n {bit(code,2)} 100.1n {bit(final,2)})
vcode2 code_source2 0 pwl(0 {bit(code,4)} 100n {bit(code,4)} 100.1n {bit(final,4)})
vcode3 code_source3 0 pwl(0 {bit(code,8)} 100n {bit(code,8)} 100.1n {bit(final,8)})
vcode4 code_source4 0 pwl(0 {bit(code,16)} 100n {bit(code,16)} 100.1n {bit(final,16)})
vcode5 code_source5 0 pwl(0 {bit(code,32)} 100n {bit(code,32)} 100.1n {bit(final,32)})
vcode6 code_source6 0 pwl(0 {bit(code,64)} 100n {bit(code,64)} 100.1n {bit(final,64)})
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

xdac iref dac_out nbias code0 code1 code2 code3 code4 code5 code6 VDD 0 trim_dac
* gain x1: every output segment on
xmirror dac_out ramp nbias VDD 0 VDD 0 VDD 0 ramp_mirror
vramp ramp 0 dc 1.2

.control
save i(vramp) i(vsupply)
set numdgt = 12

* landmark codes at 1.2 V
alterparam code = 0
alterparam final = 0
reset
op
let current = i(vramp)
set current0 = $&current
alterparam code = 63
alterparam final = 63
reset
op
let current = i(vramp)
set current63 = $&current
alterparam code = 127
alterparam final = 127
reset
op
let current = i(vramp)
set current127 = $&current
alterparam code = 64
alterparam final = 64
reset
op
let current = i(vramp)
set current64 = $&current
let power = -i(vsupply)*{vdd}
set power = $&power

let current0 = $current0
let current63 = $current63
let current64 = $current64
let current127 = $current127
let step = (current127 - current0)/127
set step = $&step
let dnl = (current64 - current63)/step - 1
let i_code0_ua = current0*1e6
let i_code63_ua = current63*1e6
let i_code64_ua = current64*1e6
let i_code127_ua = current127*1e6
let power_uw = $power*1e6
echo "i_code0_ua = $&i_code0_ua"
echo "i_code63_ua = $&i_code63_ua"
echo "i_code64_ua = $&i_code64_ua"
echo "i_code127_ua = $&i_code127_ua"
echo "dnl_63_64_steps = $&dnl"
echo "power_uw = $&power_uw"

* major transitions from the single-bit currents, worst one in steps
set worst = 0
set lower = 0
foreach value 1 2 4 8 16 32 64
  alterparam code = $value
  alterparam final = $value
  reset
  op
  let weight = (i(vramp) - $current0)/$step
  echo "code $value weighs $&weight steps"
  let transition = abs(weight - $lower - 1)
  let worst = max($worst, transition)
  let lower = $lower + weight
  set worst = $&worst
  set lower = $&lower
end
echo "dnl_major_steps = $worst"

* output conductance and headroom at code 127, sweep points 0.35, 0.7, 0.75, 1.15 and 1.25 V
alterparam code = 127
alterparam final = 127
reset
dc vramp 0.3 1.3 0.05
let swept = i(vramp)
let droop_pct = 100*(swept[1] - swept[17])/swept[9]
let inl_mv = abs(droop_pct)/100*0.8/8*1000
let headroom_pct = 100*(swept[19]/swept[8] - 1)
echo "droop_pct = $&droop_pct"
echo "inl_mv = $&inl_mv"
let headroom_fall_pct = -headroom_pct
echo "headroom_pct = $&headroom_pct"
echo "headroom_fall_pct = $&headroom_fall_pct"

* settling after the widest code change, 63 to 64, read 0.5 us after the edge
alterparam code = 63
alterparam final = 64
reset
tran 1n 0.6u
let settled = i(vramp)[length(i(vramp)) - 1]
let settle_steps = (settled - $current64)/$step
echo "settle_steps = $&settle_steps"

.endc

.end
