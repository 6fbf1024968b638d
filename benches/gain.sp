Begonia-Ramp analog gain: output current of the macro at each gain setting, ramp held mid-range

vsupply VDD 0 dc {vdd}
.include benches/include/ramp_sources.spice
vhold ramp 0 dc 0.75

* reset open, code 64, ramp held at 0.75 V, its current read as the slope
* state is kept in variables, since each op starts a new plot
.control
set numdgt = 12
save i(vhold) v(VDD)
op
let supply = v(VDD)
set supply = "$&supply"
alter @vrst[pwl] = [ 0 0 ]
alter vcode6 dc = $supply

* settings: x1, x2, x4, and gain code 3
foreach setting 1 2 4 3
  if $setting eq 1
    alter @vgain0[pwl] = [ 0 0 ]
    alter @vgain1[pwl] = [ 0 0 ]
  end
  if $setting eq 2
    alter @vgain0[pwl] = [ 0 $supply ]
  end
  if $setting eq 4
    alter @vgain0[pwl] = [ 0 0 ]
    alter @vgain1[pwl] = [ 0 $supply ]
  end
  if $setting eq 3
    alter @vgain0[pwl] = [ 0 $supply ]
  end
  op
  let current = i(vhold)
  set current_$setting = "$&current"
end

let x1_ua = 1e6 * abs($current_1)
let x2_error_pct = 100 * (2 * $current_2 / $current_1 - 1)
let x4_error_pct = 100 * (4 * $current_4 / $current_1 - 1)
let code3_pct = 100 * abs($current_3 / $current_4 - 1)
echo "x1_ua = $&x1_ua"
echo "x2_error_pct = $&x2_error_pct"
echo "x4_error_pct = $&x4_error_pct"
echo "code3_pct = $&code3_pct"
.endc

.end
