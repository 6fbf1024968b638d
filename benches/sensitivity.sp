Begonia-Ramp static supply sensitivity: current path at the supply's ends, output held by a source

.param code = 64
.param level = 0.75
.param rref = 1e15
.func bit(c, weight) {vdd*(floor(c/weight) - 2*floor(c/(2*weight)))}

vsupply VDD 0 dc {vdd}

* reference current, ideal until the second set
iiref VDD iref 2u
riref VDD iref {rref}

* code pins through kit buffers, on the supply under test
vcode0 code_source0 0 dc {bit(code,1)}
vcode1 code_source1 0 dc {bit(code,2)}
vcode2 code_source2 0 dc {bit(code,4)}
vcode3 code_source3 0 dc {bit(code,8)}
vcode4 code_source4 0 dc {bit(code,16)}
vcode5 code_source5 0 dc {bit(code,32)}
vcode6 code_source6 0 dc {bit(code,64)}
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

xdac iref dac_pin nbias code0 code1 code2 code3 code4 code5 code6 VDD 0 trim_dac
* the dac current is read in vdac
vdac dac_out dac_pin dc 0
* gain x1: every output segment on
xmirror dac_out ramp nbias VDD 0 VDD 0 VDD 0 ramp_mirror
vramp ramp 0 dc {level}

.control
save i(vramp) i(vdac) v(dac_out) v(iref) v(nbias)
set numdgt = 12

* percent per volt of the ramp current from 1.71 to 1.89 V at codes 0, 64 and 127 and ramp levels
* 0.35, 0.75 and 1.15 V, worst magnitude printed. The second set puts back the bench's 100 Mohm source
foreach bench_reference 0 1
  if $bench_reference eq 1
    alterparam rref = 100meg
  end
  set worst = 0
  foreach value 0 64 127
    foreach level 0.35 0.75 1.15
      alterparam level = $level
      alterparam code = $value
      alterparam vdd = 1.71
      reset
      op
      let low = i(vramp)
      set low = $&low
      let low_dac = i(vdac)
      set low_dac = $&low_dac
      alterparam vdd = 1.89
      reset
      op
      let high = i(vramp)
      let level_dac = v(dac_out)
      let level_gate = v(nbias)
      let level_pin = v(iref)
      let pct = 100*(high - $low)/((high + $low)/2)/0.18
      let high_dac = i(vdac)
      let pct_dac = 100*(high_dac - $low_dac)/((high_dac + $low_dac)/2)/0.18
      echo "bench reference $bench_reference, code $value at $level V: $&pct %/V (dac $&pct_dac %/V), dac output $&level_dac V, gate $&level_gate V, pin $&level_pin V at 1.89 V"
      if abs(pct) gt abs($worst)
        set worst = $&pct
      end
    end
  end
  let magnitude = abs($worst)
  if $bench_reference eq 0
    echo "sensitivity_pct_per_v = $&magnitude"
  else
    echo "sensitivity_bench_ref_pct_per_v = $&magnitude"
  end
end
.endc

.end
