* binary search of the trim code, one short ramp a bit, decided 5.0 us after the buffered release
* leaves the code on the pins, and the variables code, supply and half for the deck
* state is kept in variables because each tran starts a new plot
.control
save v(VDD)
op
let supply_value = v(VDD)
let half_value = supply_value / 2
set supply = "$&supply_value"
set half = "$&half_value"
save v(ramp) v(vref) v(xdut.xcore.rst_int)

set code = 0
foreach weight 64 32 16 8 4 2 1 0
  let trial = $code + $weight
  set pins = "$&trial"

  let rest = $pins
  foreach index 6 5 4 3 2 1 0
    if rest ge 2^$index
      alter vcode$index dc = $supply
      let rest = rest - 2^$index
    else
      alter vcode$index dc = 0
    end
  end

  if $weight gt 0
    tran 10n 5.52u 0 20n
    meas tran release when v(xdut.xcore.rst_int)=$half fall=1
    let finish = release + 5u
    meas tran ramp_end find v(ramp) at=$&finish
    meas tran vref_end find v(vref) at=$&finish
    if ramp_end lt vref_end
      set code = "$pins"
    end
    echo "search: code $pins ends at $&ramp_end V against $&vref_end V"
  end
end
echo "trimmed code $code"
.endc

* the ramps after the search are imaging ramps, with the sense gate open and no strobe
.control
alter @vsense[pwl] = [ 0 0 6u 0 ]
alter @vstrobe[pwl] = [ 0 0 6u 0 ]
.endc
