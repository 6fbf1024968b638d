comparator decision, delay, kickback and ramp-node capacitance

.param supply={vdd}
.param iramp=1.8u
.param base=1.15389
.param shift=0
.param qstart=0
.csparam half={vdd/2}
.csparam full={vdd}

* supplies
vsupply vdd 0 {supply}
vprobesupply vddprobe 0 {supply}
vlogic vlogic 0 {supply}

* logic inputs through kit buffers
vsensein sensedrive 0 pwl(0 0 50n 0 50.1n {supply} 350n {supply} 350.1n 0)
vstrobein strobedrive 0 pwl(0 0 250n 0 250.1n {supply} 350n {supply} 350.1n 0)
rsensein sensedrive sensein 50
rstrobein strobedrive strobein 50
xsensebuf sensein 0 0 vlogic vlogic sense sky130_fd_sc_hd__buf_2
xstrobebuf strobein 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2

* reference through its source impedance
vrefsource vrefsource 0 1.2
rref vrefsource vref 1k

* ramp node
* the array and the columns behind their 2 kohm, as in the macro. A lumped 10 pF hid the kick,
* because the columns take almost none of it during the decision
xarray ramp 0 ramp_cap
xcolumns ramp 0 column_load
.include ip/ramp_cap.spice
.include benches/include/column_load.spice
iramp 0 ramp pwl(0 0 0.1n {iramp})
* the set-reset latch starts opposite to the expected decision, so that cmp moves and its delay
* can be read without a measure that may fail
.ic v(ramp)={base+shift*1m} v(xdut.q)={qstart} v(xdut.qb)={supply-qstart}

xdut ramp vref sense strobe cmp vdd 0 comparator
xload cmp 0 0 vlogic vlogic cmpload sky130_fd_sc_hd__buf_2

* second copy with sense low for the ramp-pin capacitance. Its pin is driven by a source, so it
* needs no ramp load
vprobe rampprobe 0 dc 0.35 ac 1
rrefprobe vrefsource vrefprobe 1k
xquietbuf 0 0 0 vlogic vlogic quiet sky130_fd_sc_hd__buf_2
xprobe rampprobe vrefprobe quiet quiet cmpprobe vddprobe 0 comparator

* tight tolerances because the figures are fractions of a millivolt on a 1.2 V node
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

.control
* measures print to /dev/null, so that only the figures below reach the log
set numdgt=8
save v(ramp) v(vref) v(xdut.vrefi) v(strobe) v(cmp) v(xdut.outp) v(xdut.outm) i(vsupply) i(vprobe)
let target = 0.18e6
let tread = 60n

* ramp-pin capacitance at both ends of the ramp
ac lin 1 1meg 1meg
let cap = imag(i(vprobe))/(2*pi*1e6)
set caplow = "$&cap"
alter vprobe dc = 1.15
ac lin 1 1meg 1meg
let cap = imag(i(vprobe))/(2*pi*1e6)
let capchange = (cap - $caplow)/1f
echo ramp_cap_change_ff = $&capchange

* calibration run for slope, overdrive and idle current
tran 0.1n 300n 0 1n
meas tran tstrobe when v(strobe)=$&half rise=1 > /dev/null
meas tran ramp1 find v(ramp) at=100n > /dev/null
meas tran ramp2 find v(ramp) at=240n > /dev/null
meas tran rampstrobe find v(ramp) at=$&tstrobe > /dev/null
meas tran vrefstrobe find v(vref) at=$&tstrobe > /dev/null
meas tran idle avg i(vsupply) from=10n to=45n > /dev/null
let slope = (ramp2 - ramp1)/140n
let overdrive = rampstrobe - vrefstrobe
let idlena = -idle/1n
echo idle_current_na = $&idlena
let shiftmv = 1 - overdrive/1m - (target - slope)*tstrobe/1m
set shiftplus = "$&shiftmv"
let current = 1.8u*target/slope
set current = "$&current"
let timing = tread
set tread = "$&timing"

* one decision at plus and minus 1 mV, with the slope set to 0.18 V/us
foreach side 1 -1
  if $side gt 0
    set name = plus
    alterparam shift = $shiftplus
    alterparam qstart = 0
  else
    set name = minus
    let shiftmv = $shiftplus - 2
    alterparam shift = $&shiftmv
    alterparam qstart = $&full
  end
  alterparam iramp = $current
  reset
  tran 0.1n 400n 0 1n
  meas tran tstrobe when v(strobe)=$&half rise=1 > /dev/null
  meas tran ramp1 find v(ramp) at=100n > /dev/null
  meas tran ramp2 find v(ramp) at=240n > /dev/null
  let slope = (ramp2 - ramp1)/140n
  meas tran rampstrobe find v(ramp) at=$&tstrobe > /dev/null
  meas tran vrefstrobe find v(vref) at=$&tstrobe > /dev/null
  let tend = tstrobe + $tread
  meas tran decision find v(cmp) at=$&tend > /dev/null
  meas tran held find v(cmp) at=395n > /dev/null
  let cmphigh = v(cmp) gt $&half
  meas tran hightime integ cmphigh from=$&tstrobe to=$&tend > /dev/null
  if $side gt 0
    let delay = $tread - hightime
  else
    let delay = hightime
  end
  let split = abs(v(xdut.outp) - v(xdut.outm)) gt $&half
  meas tran splittime integ split from=$&tstrobe to=$&tend > /dev/null
  let tdecide = tend - splittime
  meas tran rampdecide find v(ramp) at=$&tdecide > /dev/null
  * the reference side's kick is read on the decoupling behind the series resistor, which the latch sees
  meas tran vrefdecide find v(xdut.vrefi) at=$&tdecide > /dev/null
  meas tran vrefinner find v(xdut.vrefi) at=$&tstrobe > /dev/null
  let overdrive = (rampstrobe - vrefstrobe)/1m
  let kickramp = (rampdecide - rampstrobe - slope*(tdecide - tstrobe))/1m
  let kickvref = (vrefdecide - vrefinner)/1m
  let kickdiff = kickramp - kickvref
  let bit = decision gt $&half
  let heldbit = held gt $&half
  let delayns = delay/1n
  let slopevus = slope/1e6
  echo slope_{$name}_v_per_us = $&slopevus
  echo overdrive_{$name}_mv = $&overdrive
  echo cmp_{$name} = $&bit
  echo cmp_held_{$name} = $&heldbit
  echo delay_{$name}_ns = $&delayns
  echo kick_ramp_{$name}_mv = $&kickramp
  echo kick_vref_{$name}_mv = $&kickvref
  echo kick_diff_{$name}_mv = $&kickdiff
  let kickabs = abs(kickdiff)
  set kick{$name} = "$&kickabs"
  set delay{$name} = "$&delayns"
end
let kickworst = ($kickplus + $kickminus + abs($kickplus - $kickminus))/2
let delayworst = ($delayplus + $delayminus + abs($delayplus - $delayminus))/2
echo kick_diff_mv = $&kickworst
echo delay_ns = $&delayworst

* decision threshold by bisection over 10 mV either side
set low = -10
set high = 10
repeat 7
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let shiftmv = $shiftplus - 1 + $middle
  alterparam shift = $&shiftmv
  alterparam qstart = 0
  reset
  tran 0.1n 280n 0 1n
  meas tran tstrobe when v(strobe)=$&half rise=1 > /dev/null
  let tend = tstrobe + 20n
  meas tran decision find v(cmp) at=$&tend > /dev/null
  if decision gt $&half
    set high = $middle
  else
    set low = $middle
  end
end
let threshold = ($low + $high)/2
echo threshold_mv = $&threshold
.endc

.end
