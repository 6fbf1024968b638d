Begonia-Ramp reset switch: 10 pF reset from 1.2 V to vstart with the code-127 current flowing

.param itrim = 2.23u
.param gate = 1
.param rhold = 1e12

vsupply VDD 0 dc {vdd}

* start level from its 100 ohm source
vvstart vstart_source 0 0.3
rvstart vstart_source vstart 100

* reset request at 50 ns with a 1 ns edge, through the kit buffer
vrst rst_source 0 pwl(0 0 50n 0 51n {gate*vdd})
rrst rst_source rst_pin 100
xbuf rst_pin 0 0 VDD VDD rst sky130_fd_sc_hd__buf_2

* ramp node: array, mirror current and a source that holds it for the leakage point
xramp ramp 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
iramp VDD ramp {itrim}
vhold hold 0 1.2
rhold hold ramp {rhold}

xdut ramp vstart rst 0 reset_switch

.ic v(ramp)=1.2

.control
save v(ramp) v(rst) v(VDD)
set numdgt = 12

* reset from 1.2 V, read 0.5 us after the gate crosses half the supply
tran 0.2n 2.6u
let half = 0.5*v(VDD)[0]
meas tran gate_time when v(rst)=$&half rise=1
let read_time = gate_time + 0.5u
meas tran level find v(ramp) at=$&read_time
let final = v(ramp)[length(v(ramp)) - 1]
let reset_level_mv = 1000*(level - 0.3)
echo "reset_level_mv = $&reset_level_mv"

* settling to 0.1 mV of the final level, for the log
let band = final + 0.1m
meas tran settled when v(ramp)=$&band fall=last
let settle_ns = 1e9*(settled - gate_time)
let settle_error_uv = 1e6*abs(level - final)
echo "settle_ns = $&settle_ns"
echo "settle_error_uv = $&settle_error_uv"

* off leakage from the ramp held at 1.2 V
alterparam gate = 0
alterparam itrim = 0
alterparam rhold = 1
reset
op
let leak_na = -1e9*i(vhold)
echo "leak_na = $&leak_na"
.endc

.end
