Begonia-Ramp logic cosimulation: trim search against a bench ramp

.include benches/include/trim_logic.spice

vsupply supply 0 {vdd}

* clock and controls
vclk clk_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 320n 0 320.1n {vdd})
rrst rst_source rst_n 100
* trim after the power-up wait, which drops every request acted on before 51.65 us
vtrim trim_source 0 pwl(0 0 52.13u 0 52.1301u {vdd} 52.53u {vdd} 52.5301u 0)
rtrim trim_source trim 100
* one imaging ramp once the search is done
vgo go_source 0 pwl(0 0 93.13u 0 93.1301u {vdd} 93.53u {vdd} 93.5301u 0)
rgo go_source ramp_go 100
vlow low_source 0 0
rcheck low_source check 100
rfuse_valid low_source fuse_valid 100
rfuse0 low_source fuse_code0 100
rfuse1 low_source fuse_code1 100
rfuse2 low_source fuse_code2 100
rfuse3 low_source fuse_code3 100
rfuse4 low_source fuse_code4 100
rfuse5 low_source fuse_code5 100
rfuse6 low_source fuse_code6 100

xlogic clk rst_n trim ramp_go check cmp fuse_valid fuse_code0 fuse_code1 fuse_code2 fuse_code3
+ fuse_code4 fuse_code5 fuse_code6 low_source low_source low_source ramp_rst sense strobe code0 code1 code2 code3
+ code4 code5 code6 done range_error check_pass gain0 gain1 window supply 0 trim_logic supply={vdd}

* bench ramp
* the current makes code 90.5 meet vref exactly 5.0 us after reset falls, so the search must end at 90
.param ramp_current = {10p * 0.9 / 5u / (0.76 + 0.48 * 90.5 / 128)}
bcode code_value 0 v = (v(code0) > {vdd/2}) + 2 * (v(code1) > {vdd/2}) + 4 * (v(code2) > {vdd/2})
+ + 8 * (v(code3) > {vdd/2}) + 16 * (v(code4) > {vdd/2}) + 32 * (v(code5) > {vdd/2})
+ + 64 * (v(code6) > {vdd/2})
cramp ramp 0 10p
bcharge 0 ramp i = {ramp_current} * (0.76 + 0.48 * v(code_value) / 128) * (1 - v(ramp_rst) / {vdd})
* a 1 Tohm floor gives the ramp a dc path for the operating point, while ramp_rst is still low
breset ramp 0 i = (v(ramp) - 0.3) * (v(ramp_rst) / {vdd} / 1k + 1e-12)
vref vref 0 1.2

* bench comparator, latched at the strobe
.model level_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model strobe_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model decision_latch d_dff rise_delay=20n fall_delay=20n clk_delay=10p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f
.model decision_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
aabove [%vd(ramp vref)] [above] level_in
astrobe [strobe] [strobe_d] strobe_in
alatch above strobe_d null null cmp_d null decision_latch
acmp [cmp_d] [cmp_source] decision_out
rcmp cmp_source cmp 100
ccmp cmp 0 5f

.control
save v(supply) v(strobe) v(sense) v(ramp_rst) v(done) v(range_error) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6)
tran 1n 100.1u 0 10n

linearize v(supply) v(strobe) v(sense) v(ramp_rst) v(done) v(range_error) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
let last = length(time) - 1
let half = v(supply)[0] / 2
let trim_time = 52.13u

* strobe pulses from trim to done
let strobe_now = v(strobe)[1,last]
let strobe_before = v(strobe)[0,last-1]
let waiting = (time[1,last] gt trim_time) * (v(done)[1,last] lt half)
let ramps = mean((strobe_now gt half) * (strobe_before le half) * waiting) * last

* strobe still high 5 ns after ramp_rst rises
let reset_now = v(ramp_rst)[1,last-5]
let reset_before = v(ramp_rst)[0,last-6]
let strobe_after = v(strobe)[6,last]
let reset_in_strobe = mean((reset_now ge half) * (reset_before lt half) * (strobe_after gt half)) * (last - 5)

* imaging ramp: one release, and neither sense nor strobe rises
let go_time = 93.13u
let after_go = time[1,last] gt go_time
let releases = v(ramp_rst)[1,last] lt half
let releases_before = v(ramp_rst)[0,last-1] ge half
let imaging_ramps = mean(releases * releases_before * after_go) * last
let sense_before = v(sense)[0,last-1]
let sense_rises = (v(sense)[1,last] gt half) * (sense_before le half)
let imaging_strobes = mean(((strobe_now gt half) * (strobe_before le half) + sense_rises) * after_go) * last

let code = 0
let index = 0
while index < 7
  let bit = v(code$&index)[last] gt half
  let code = code + bit * 2^index
  let index = index + 1
end
let code_error = abs(code - 90)
let done = v(done)[last] gt half
let range_error = v(range_error)[last] gt half

echo "code = $&code"
echo "code_error = $&code_error"
echo "imaging_ramps = $&imaging_ramps"
echo "imaging_strobes = $&imaging_strobes"
echo "ramps = $&ramps"
echo "done = $&done"
echo "range_error = $&range_error"
echo "reset_in_strobe = $&reset_in_strobe"
.endc

.end
