Begonia-Ramp reset switch: ramp node reset from 1.2 V to vstart with the code-127 current flowing, then released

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

* ramp node: array, column load, mirror current and a source that holds it for the leakage point
xarray ramp 0 ramp_cap
xcolumns ramp 0 column_load
iramp VDD ramp {itrim}
vhold hold 0 1.2
rhold hold ramp {rhold}

xdut ramp vstart rst 0 reset_switch

.ic v(ramp)=1.2 v(xcolumns.tap)=1.2

* tolerances far below the 0.2 mV release step
.options reltol=1e-6 vntol=1e-8

.include ip/ramp_cap.spice
.include benches/include/column_load.spice

.control
save v(ramp) v(rst) v(VDD)
set numdgt = 12

* reset from 1.2 V, read 0.5 us after the gate crosses half the supply
tran 0.2n 2.6u
let half = 0.5*v(VDD)[0]
set half_value = "$&half"
let supply_now = v(VDD)[0]
set vdd_value = "$&supply_now"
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

* release step with no current, so the ramp moves by the switch's charge alone
* the reset holds for 1 us to settle the start from 1.2 V, and the columns behind 2 kohm share the
* step within 300 ns of the release
alterparam itrim = 0
reset
alter @vrst[pwl] = [ 0 $vdd_value 1u $vdd_value 1.001u 0 ]
tran 0.1n 1.4u 0 1n
meas tran release when v(rst)=$half_value fall=1
let before_time = release - 2n
let after_time = release + 300n
meas tran held find v(ramp) at=$&before_time
meas tran released find v(ramp) at=$&after_time
let release_step_signed_mv = 1000*(released - held)
let release_step_mv = abs(release_step_signed_mv)
echo "release_step_signed_mv = $&release_step_signed_mv"
echo "release_step_mv = $&release_step_mv"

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
