Begonia-Ramp whole macro with its trim logic: search, then one ramp with the trimmed code

vsupply VDD 0 dc {vdd}

* reference current from a source of 100 Mohm, scaled for the tolerance runs
.param iref_scale=1
iiref VDD iref {2u*iref_scale}
riref VDD iref 100meg

vvstart vstart_source 0 0.3
rvstart vstart_source vstart 100
vvref vref_source 0 1.2
rvref vref_source vref 1k

* 10 MHz clock, rising at 50 ns + k 100 ns
vclk clk_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_source clk 100
vrst_n rst_n_source 0 pwl(0 0 0.3u 0 0.3001u {vdd})
rrst_n rst_n_source rst_n 100
* one trim pulse once the logic's power-up wait is over, then one normal ramp once the search is done
vtrim trim_source 0 pwl(0 0 52.52u 0 52.5201u {vdd} 52.62u {vdd} 52.6201u 0)
rtrim trim_source trim 100
vramp_go ramp_go_source 0 pwl(0 0 92.32u 0 92.3201u {vdd} 92.42u {vdd} 92.4201u 0)
rramp_go ramp_go_source ramp_go 100
vfuse fuse_source 0 0
rfuse fuse_source fuse 100
rcheck fuse_source check 100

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
save v(VDD) v(ramp) v(vref) v(xdut.xcore.rst_int) v(strobe) v(done) v(range_error) i(vsupply)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 5n 98.1u 0 10n

let supply = v(VDD)[0]
let half = supply / 2

* search: strobes from trim to done
meas tran done_time when v(done)=$&half rise=1
let high = v(strobe) gt half
let points = length(high)
let rises = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let early = time[1,points - 1] lt done_time
let ramps = mean(rises * early) * (points - 1)
echo "ramps = $&ramps"

* the last search ramp keeps rising until its strobe falls
meas tran strobe_rise when v(strobe)=$&half rise=7
meas tran strobe_fall when v(strobe)=$&half fall=7
meas tran ramp_at_rise find v(ramp) at=$&strobe_rise
meas tran ramp_at_fall find v(ramp) at=$&strobe_fall
let strobe_rise_mv = 1000 * (ramp_at_fall - ramp_at_rise)
echo "strobe_rise_mv = $&strobe_rise_mv"

* untrimmed slope: the first search ramp runs at code 64, read before sense rises and its gate closes
* and carried on to the end of the window, signed against vref
meas tran first_release when v(xdut.xcore.rst_int)=$&half fall=1 td=52.3u
let early_time = first_release + 0.5u
let late_time = first_release + 4.75u
meas tran early_level find v(ramp) at=$&early_time
meas tran late_level find v(ramp) at=$&late_time
meas tran first_vref find v(vref) at=$&late_time
let untrimmed_end = late_level + (late_level - early_level) * 0.25u / 4.25u
let untrimmed_end_mv = 1000 * (untrimmed_end - first_vref)
echo "untrimmed_end_mv = $&untrimmed_end_mv"

* verification ramp, read 5.0 us after the buffered reset falls
meas tran release when v(xdut.xcore.rst_int)=$&half fall=1 td=92.3u
let finish = release + 5u
meas tran ramp_end find v(ramp) at=$&finish
meas tran vref_end find v(vref) at=$&finish
let end_error_mv = 1000 * abs(ramp_end - vref_end)
echo "end_error_mv = $&end_error_mv"

meas tran supply_current avg i(vsupply) from=$&release to=$&finish
let power_uw = -1e6 * supply * supply_current
echo "power_uw = $&power_uw"

let code = 0
let index = 0
while index lt 7
  let level = v(code$&index)[points - 1]
  if level gt half
    let code = code + 2^index
  end
  let index = index + 1
end
let range_margin_codes = code
if 127 - code lt code
  let range_margin_codes = 127 - code
end
let range_flag = v(range_error)[points - 1] gt half
echo "trimmed_code = $&code"
echo "range_error = $&range_flag"
echo "range_margin_codes = $&range_margin_codes"
.endc

.end
