Begonia-Ramp reset-phase ramp: the short and the full ramp of a CDS pair against each other

vsupply VDD 0 dc {vdd}
.include benches/include/ramp_sources.spice

* code 64, and the pair's sequence: reset 5 clocks, ramp 8 clocks, reset 5 clocks, full ramp
.control
set numdgt = 12
save v(VDD)
op
let supply = v(VDD)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
save v(ramp) v(xdut.xcore.rst_int)
alter vcode6 dc = $supply
alter @vsense[pwl] = [ 0 0 ]
alter @vstrobe[pwl] = [ 0 0 ]
alter @vrst[pwl] = [ 0 $supply 0.5u $supply 0.5001u 0 1.3u 0 1.3001u $supply 1.8u $supply 1.8001u 0 ]

* each ramp's line through 0.1 and 0.7 us after its release, carried back to the release
* gain 1 is x1 and 4 is x4, set well before the pair
foreach gain 1 4
  if $gain eq 4
    alter @vgain1[pwl] = [ 0 $supply ]
  end
  tran 1n 2.7u 0 2n
  foreach index 1 2
    meas tran release when v(xdut.xcore.rst_int)=$half fall=$index
    let early = release + 0.1u
    let late = release + 0.7u
    meas tran level_early find v(ramp) at=$&early
    meas tran level_late find v(ramp) at=$&late
    let slope = (level_late - level_early) / 0.6u
    let start = level_early - slope * 0.1u
    set slope_$index = "$&slope"
    set start_$index = "$&start"
  end
  let start_mv = 1e3 * abs($start_1 - $start_2)
  let slope_pct = 100 * abs($slope_1 / $slope_2 - 1)
  let slope_vus = 1e-6 * $slope_2
  echo "start_x{$gain}_mv = $&start_mv"
  echo "slope_x{$gain}_pct = $&slope_pct"
  echo "slope_x{$gain}_v_per_us = $&slope_vus"
end
.endc

.end
