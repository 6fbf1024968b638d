Begonia-Ramp power-up: a search as early as the logic allows after VDD and iref rise from zero, against a settled one

* supply and reference current rise together from zero in 1 us
vsupply VDD 0 pwl(0 0 1u {vdd})
iiref VDD iref pwl(0 0 1u 2u)
riref VDD iref 100meg

vvstart vstart_source 0 0.3
rvstart vstart_source vstart 100
vvref vref_source 0 1.2
rvref vref_source vref 1k

* 10 MHz clock, rising at 50 ns + k 100 ns
vclk clk_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_source clk 100
vrst_n rst_n_source 0 pwl(0 0 1.3u 0 1.3001u {vdd})
rrst_n rst_n_source rst_n 100

* trim 3 and 262 clocks after reset release, inside the wait, where a 256-clock wait would take the
* second, then once the wait is over, and again 40 us later for the settled code
vtrim trim_source 0 pwl(0 0 1.62u 0 1.6201u {vdd} 1.72u {vdd} 1.7201u 0
+ 27.52u 0 27.5201u {vdd} 27.62u {vdd} 27.6201u 0 53.52u 0 53.5201u {vdd} 53.62u {vdd} 53.6201u 0
+ 93.52u 0 93.5201u {vdd} 93.62u {vdd} 93.6201u 0)
rtrim trim_source trim 100
vlow low_source 0 0
rramp_go low_source ramp_go 100
rcheck low_source check 100
rfuse low_source fuse 100

xlogic clk rst_n trim ramp_go check cmp fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ logic_rst logic_sense logic_strobe logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6
+ done range_error check_pass gain0 gain1 window VDD 0 trim_logic

* logic outputs reach the macro pins through 100 ohm
rrst logic_rst rst 100
rsense logic_sense sense 100
rstrobe logic_strobe strobe 100
rcode0 logic_code0 code0 100
rcode1 logic_code1 code1 100
rcode2 logic_code2 code2 100
rcode3 logic_code3 code3 100
rcode4 logic_code4 code4 100
rcode5 logic_code5 code5 100
rcode6 logic_code6 code6 100

xdut VDD 0 iref vstart vref ramp rst sense strobe code0 code1 code2 code3 code4 code5 code6 cmp gain0 gain1
+ begonia_ramp
xcolumns ramp 0 column_load
ccmp cmp 0 5f

.include ip/begonia_ramp.spice
.include benches/include/column_load.spice
.include benches/include/trim_logic.spice

.control
save v(VDD) v(ramp) v(vref) v(xdut.xcore.rst_int) v(strobe) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 5n 133.3u 0 10n

let points = length(time)
let supply = v(VDD)[points - 1]
let half = supply / 2

* searches: done rises once for each, and the first must not start before the wait is over
meas tran first_done when v(done)=$&half rise=1
meas tran first_search when v(xdut.xcore.rst_int)=$&half fall=1
let high = v(strobe) gt half
let rises = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let early = time[1,points - 1] lt first_done
let ramps = mean(rises * early) * (points - 1)
let first_search_us = first_search / 1u
echo "first_search_us = $&first_search_us"
echo "ramps = $&ramps"

* codes at the end of each search
let cold = 0
let settled = 0
let index = 0
while index lt 7
  meas tran cold_bit find v(code$&index) at=93.4u
  meas tran settled_bit find v(code$&index) at=133.2u
  let cold = cold + 2^index * (cold_bit gt half)
  let settled = settled + 2^index * (settled_bit gt half)
  let index = index + 1
end
let code_difference = abs(cold - settled)
echo "code_cold = $&cold"
echo "code_settled = $&settled"
echo "code_difference = $&code_difference"

* the first ramp of each search runs at code 64 and makes the top-bit decision
meas tran cold_release when v(xdut.xcore.rst_int)=$&half fall=1 td=53u
meas tran settled_release when v(xdut.xcore.rst_int)=$&half fall=1 td=93u
let cold_time = cold_release + 4.75u
let settled_time = settled_release + 4.75u
meas tran cold_level find v(ramp) at=$&cold_time
meas tran settled_level find v(ramp) at=$&settled_time
let first_ramp_delta_mv = 1000 * (cold_level - settled_level)
let first_ramp_error_mv = abs(first_ramp_delta_mv)
echo "first_ramp_delta_mv = $&first_ramp_delta_mv"
echo "first_ramp_error_mv = $&first_ramp_error_mv"
.endc

.end
