Begonia-Ramp slope drift: code trimmed at 27 C, ramps at -20 C and 85 C

vsupply VDD 0 dc {vdd}
.include benches/include/ramp_sources.spice

.control
option temp=27
.endc

.include benches/include/search.ctl

.control
set worst = 0
foreach temperature 27 -20 85
  option temp=$temperature
  tran 2n 5.52u 0 4n
  meas tran low_crossing when v(ramp)=0.35 rise=1
  meas tran high_crossing when v(ramp)=1.15 rise=1
  let slope = 0.8 / (high_crossing - low_crossing)
  echo "slope at $temperature C: $&slope V/s"
  if $temperature eq 27
    set reference = "$&slope"
  end
  let drift = 100 * abs(slope / $reference - 1)
  if drift gt $worst
    set worst = "$&drift"
  end
end
echo "slope_drift_pct = $worst"
echo "trimmed_code = $code"
.endc

.end
