Design failures
===============

Each failure met while building the macro, with its cause and the fix. All were seen on the schematic at ``tt`` unless a corner is named. The figures of the DAC and mirror come from the ``current`` bench, those of the comparator from the ``comparator`` bench, each run with ``signoff sim`` and no mismatch. The layout failures were met with ``make layout`` and ``signoff run`` on each block's own configuration.

Trim DAC and mirror
-------------------

Long sinks would not load
   Devices of l=40 gave "could not find a valid modelname", because the kit's models stop at l=20. The DAC unit is three l=20 devices in series.

Reference diode below its overdrive floor
   Single w=1 l=20 units left the diode at 0.20 V of overdrive against 0.25 V. The unit of three devices in series (l=60) gives 0.30 V at ``tt`` and 0.265 V at ``ss_cold``.

DAC output node too low
   With standard PMOS in the mirror the DAC output sat at 0.55 V at ``tt`` and near 0.3 V at ``ss_cold``, because they need 1.25 V of gate drive at 1.8 uA. The mirror uses low-Vt PMOS, sized to 110 um² for their larger mismatch coefficient.

Mirror output out of saturation at ``ss_cold``
   A w=1 l=4 cascode bias diode left 0.185 V across the output device, which needs 0.22 V, and l=8 starved the cascode instead. l=6 balances the two at a 1.25 V ramp with the code-127 current.

Systematic DNL of 0.29 step at 63/64
   A series stack of n units carries 3 to 6.5 % less than 1/n of a unit. Bits 0 to 2 are widened to compensate, which leaves 0.11 step at the worst corner.

Fingered bits failed at the corners
   Bit 6 drawn as one device with eight fingers gave ±0.35 step of DNL at ``ss_cold`` and ``ff_hot``, because the kit scales its corner threshold shift by the total width and not the finger width. Every bit is now built from separate unit instances.

Analog gain and the segmented mirror
------------------------------------

These were met while the mirror was split into 16 + 4 segments for the gain modes. The gain figures come from the ``gain`` bench (DC currents, 30 mismatch samples), the headroom from the mirror alone with a 7.2 uA bench current, and the settling from transients of the mirror alone, each by ``signoff sim`` on the schematic unless the layout is named.

Gain error at ×4 too large with one l=20 device a segment
   Segments of one device of l=20 (w=4 to 5, 80 to 100 um²) gave a ×4 error of 0.52 % sigma at ``ss_cold``, 1.56 % at 3 sigma. At a fixed length a wider device lowers its overdrive as fast as it gains area, so the sigma stays put, and the kit's models stop at l=20. Each segment is two w=6 l=12 devices in series (l=24 in effect), which gives 0.42 % sigma and 1.27 % at 3 sigma on another seed. The mirror gate now carries about five times the gate area, and a 32-code step of the DAC current leaves 0.57 of a step of charge error in the following ramp at ``ff_hot`` (0.004 before), which can move a search decision only when the crossing lies within that fraction of a step of the trial.

Low-vt cascodes leaked when off
   With their gates pulled to VDD, low-vt cascodes still carried 6 % (``ff_hot``) and 17 % (``fs_hot_low``) of the ×4 current in the disabled segments. The cascodes and their bias diode are standard-vt devices, which also keeps the bias tracking the devices it biases.

Output out of saturation at the skewed corners
   At ``fs_hot_low`` a low-vt output device with the plan's current density needs 0.31 V, and the w=16 l=2 cascode ran in strong inversion and kept only 0.07 V, so the code-127 current fell 0.52 % from 0.7 to 1.25 V. The segments run at half that density, the cascodes (w=10 l=1 a segment) in weak inversion, and the bias diode (w=1.3 l=6) leaves the output devices their share. The worst fall over every corner and crossing is now 0.14 % on the mirror alone.

Gain switched by cutting a segment's cascode settled in microseconds
   A segment cut off at its cascode kept driving its own drain up to VDD, the channel charge of its two devices moved the mirror gate, and the ×4 current was still 2.6 % off 0.5 us after the switch (``tt``, 3.6 % at ``ff_hot``). A switched segment is now steered into a dump cascode to VSS, so its devices never leave saturation, and the error is 0.6 to 0.9 % at 0.5 us, from the kick of the switched cascode gates on the shared bias.

Gain applied at acceptance bent the first ramp
   Even with steering, a gain switched 0.5 us before the release leaves the first ramp about 0.1 % steep over its first 0.8 us, twice the CDS slope limit. The logic now follows ``gain_select`` (synchronised) while idle, where the ramp is held in reset, and freezes it from acceptance to the end of the ramp or pair, so a gain set 2 us ahead has settled. The datasheet states that setup time.

Trapezoidal ringing in a source current
   A source current read after a gain switch drifted for 10 us with the default integration, while every node had settled, and looked like a slow error. Gear integration with a 5 ns maximum step showed the settled current. Node voltages, which the benches read, were not affected.

Ripple coupling of the four output cascodes
   Four output cascodes of w=10 l=1 couple 19.8 fF of VDD into the held ramp at 20 MHz (an ``.ac`` of the mirror alone), against 6.8 fF for the single cascode before, half through their drain junctions in the VDD well and half through their gate overlap, since the bias follows VDD. The first drawing added 20 fF more, with the ``out`` track beside VDD along the 352 um row, and the ×4 ripple deviation read 0.247 mV at ``ff_hot`` against 0.125 mV (``supply`` bench, extracted mirror). Narrower or shorter cascodes cut the coupling to 10 to 15 fF but let the code-127 current fall 0.17 to 0.25 % at the hot low-supply corners. A separate cascode well fed from VDD through 100 kOhm cut the capacitive part to 13.6 fF but turned the rest into current ripple through the body effect. The ``out`` track now runs between VSS tracks over a VSS plate, the output cascodes' drains are contacted on their top 1.2 um only, and every cascode is w=8 l=1, which costs 0.02 % of headroom. The drawn mirror then adds 1.4 fF to the schematic's 16.3 fF, and the ×4 deviation read 0.097 mV at ``tt`` and 0.105 mV at ``ff_hot`` (``supply`` bench, extracted mirror, in the work before commit 5c17e75).

Gain ×4 row met on one draw only
   The clean-clone CI run at f5f5411, the first after the DAC was folded, read the ×4 slope error at 1.72 % at ``ss_cold`` (mean ± 3 sigma of 30 samples, limit 1.5 %), against 1.36 % at eeaec9a. The change of the DAC's device list changed every later device's draw, and the mean stayed within 0.01 %. Run again with other seeds (``gain`` bench at ``ss_cold``, ``signoff sim ... --seed N``), the eeaec9a design read 1.71 and 1.89 % and the present one 1.64 and 1.93 %, and the mirror's schematic read 1.99 % on both, with the old and the new bias sink alike. So the row was met at eeaec9a by a lucky draw. The ×4 ratio is one output segment against all four and is set by that segment's area, and w=9 in place of w=6 read 2.06 against 2.09 % on the same draw (schematic), because the overdrive falls as the area grows. Not mended: a longer segment needs the mirror redrawn. The row stands in ``signoff/pending``.

Bow of the ramp at ``fs_hot_low``
   With the segmented mirror the ramp from 0.31 to 1.19 V reads 0.194 mV of INL at fast NMOS, slow PMOS, 85 C and 1.71 V, over the aim of 0.15 mV at every crossing (0.252 mV before). The macro without its comparator reads 0.141 mV from 0.35 to 1.15 V, and the ``current`` bench puts 0.137 mV on the output conductance of the DAC and the mirror, so the bow comes from the current path. Narrowing the cascodes from w=10 to w=8 raised the mirror's own share there from 0.069 to 0.082 mV (mirror configuration, extracted). Not mended (crossing runs at 5c17e75). With the smaller mirror bias sink of d59ea4d it reads 0.177 mV.

Supply sensitivity and the folded DAC
-------------------------------------

These were met while the DAC was folded and its current made independent of VDD. The sensitivity figures come from the ``sensitivity`` bench (DC currents of the DAC and the mirror at 1.71 and 1.89 V with an ideal reference, worst of codes 0, 64 and 127 at ramp levels 0.35, 0.75 and 1.15 V), the step figures from the ``vdd_step`` bench, each by ``signoff sim`` without mismatch in the work for commit d59ea4d, on the schematic of the block being changed and the extracted netlists of the others.

Sink nodes followed VDD
   The ramp current moved 1.10, 1.21 and 1.06 %/V at ``tt``, ``ss_cold`` and ``ff_hot`` (extracted DAC of commit eeaec9a). The steering switches, with their gates on VDD, ran as source followers into the sinks' drains, and the DAC's output follows VDD at the mirror's input. The switches now drain into a node ``bus`` held by one low-vt cascode, and the dump switches into ``dump`` behind a second one, so no sink drain follows VDD.

Cascode gates on the gate line left the sinks in triode
   With the cascodes' gates on the sinks' own gate line, ``bus`` sat at 0.27 V, below the 0.3 V that the l=60 sinks need, and the current still moved 0.57 to 0.67 %/V. The ``iref`` pin now sits 0.29 V above the gate line across a 145 kOhm poly resistor and biases the cascodes, which puts ``bus`` near 0.5 V. The mirror's bias sink moved to the gate line, which the DAC brings out as ``nbias``, because on the raised pin it carried four times its current.

Fixed leg's switch
   The always-on switch of the fixed leg carries 5.5 uA with its gate on VDD, so its drop, and with it the fixed leg's drain, moved with VDD. The DAC alone moved 0.05 %/V at ``tt`` and 0.12 %/V at ``fs_hot_low`` with its output held at 1.0 V. A longer output cascode (w=16 l=1) changed nothing. The fixed leg now drains straight into ``bus``, and the DAC alone moves under 0.001 %/V.

VDD step through the mirror's bias sink
   A 50 mV step at release moved the trimmed ramp 0.66 mV at ``ss_cold`` (limit 0.5 mV), and about 0.53 mV with an ideal reference. The gate line jumped 0.2 mV at the edge and decayed over about 1.8 us. The mirror's bias sink (w=2.3 l=20, 46 um² of gate) runs near triode with its drain on the cascode bias, which follows VDD (0.26 V at ``ss_cold``), so most of its gate capacitance couples the step into the gate line. A sink of the same ratio at w=0.65 l=4.35 (2.8 um²) read 0.42 mV (schematic mirror), and it also lifts the cascode bias a little, which lowered the code-127 current's fall at ``fs_hot_low`` from 0.157 to 0.144 %.

Series-chain slot out of place
   The first folded floorplan swapped one fixed-leg slot and one bit-0 slot. The centroids that the drawing script prints showed bit 0 an eighth of a column off centre. The script now stops when a series chain lists a slot of another group.

Comparator
----------

Decision followed the stored result
   The set-reset latch loaded the StrongARM outputs directly, and that load changes with the stored state, so +1 mV read low after a low decision and -1 mV read high after a high one. Two inverters on each side now isolate the latch nodes.

Kick at the strobe became differential
   The negative input was tied straight to ``vref`` while the positive one sat behind the sense gate, so the strobe's kick hit the two inputs differently and +1 mV read low. The negative input now has an exact copy of the sense gate and hold switch on the same sense lines.

Offset of about 7 mV sigma from the sense gate
   The latch inputs dip by 0.15 to 0.4 V at the strobe, and the threshold mismatch of the two gate PMOS turned that dip into offset. Each latch input now carries 0.25 pF of MIM, so the kick is drawn locally.

Input lagged the ramp at ``ss_cold``
   With its well on VDD, the sense PMOS had little overdrive near 1.2 V when slow and cold, and the positive input lagged the ramp by 1.1 mV. The gate's well is tied to ``vref``, which brings the lag to 0.16 mV.

A larger latch slowed the decision
   A w=8 l=1 latch took 3.8 to 7 ns to decide, and ``vref`` recovered through its 1 kOhm meanwhile, so the differential kick rose to 1.2 to 2.2 mV. The latch is back at w=4 l=0.5, and the offset margin comes from a 16 um² input pair.

Kick read on a wrong load
   The comparator bench put one 10 pF MIM on ``ramp``, while during the 1 to 2 ns decision the ramp shows only the 8.5 pF array, because the columns sit behind 2 kOhm. With the array and the column load the differential kick was 0.69 mV at ``tt``, 0.44 mV at ``ss_cold`` and 1.06 mV at ``ff_hot``, against 0.5 mV. The bench now drives ``ramp_cap`` and the column load, and the ``vref`` decoupling is 36 units of the array's MIM unit in place of 9.9 pF, which gives 0.08 to 0.20 mV at the three corners.

Offset read on 10 samples
   Ten samples at ``tt`` gave 3.5 mV at 3 sigma, and 30 samples at each corner gave 6.3 mV at ``ff_hot``, over 6 mV. At ``ff_hot`` a 1 sigma shift of each device moved the threshold by 1.19 mV (input pair), 1.04 mV (latch NMOS), 0.41 mV (sense-gate NMOS, which conducts there), 0.35 mV (``dp`` and ``dm`` precharge, at the strobe edge) and 0.22 mV (sense-gate PMOS). The latch NMOS is w=8 l=0.5, the sense-gate NMOS and its copy l=0.6, the inner precharge devices l=0.3, and each reservoir two array units (0.47 pF), which halves the input dip that the gate mismatch turns into offset. The row now reads 3.9 to 4.0 mV over 30 samples at each corner, and 3.4 to 3.5 mV on seed 7 (``signoff sim ... comparator --samples 30``, schematic comparator on the extracted array).

A larger latch brought the kick back
   A w=16 l=0.5 latch NMOS slowed the decision to 2.0 to 3.4 ns and raised the kick to 0.52 to 0.74 mV (``comparator`` bench by ``signoff sim`` at the three corners, no mismatch), because ``vref`` recovers through its 1 kOhm source faster than the ramp recovers through the columns' 2 kOhm. The latch NMOS stays at w=8, and a faster tail (w=3) raised the latch's share of the offset instead.

A larger input pair ate the strobe rise
   The input pair's channel charge is drawn off the ramp at the strobe. With 24 um² the rise of the last search ramp during the strobe (``strobe_rise_mv``) fell to 5.85 mV at ``tt``, and 20 um² gave 5.59 mV at ``ff_hot``, against at least 5 mV (``macro`` by ``signoff sim``, no mismatch). The pair is 18 um² with a slower tail (w=1.2), whose longer integration cuts the latch's share of the offset instead.

Layout and extraction
---------------------

Every device drawn at the origin
   The kit's generators reset the box to the origin before they draw, so devices placed by moving the box piled up on each other, and LVS saw one merged device. The DAC draws each device as a cell of its own and places it with ``getcell``. The mirror draws each device at the origin and moves it aside. The MIM array is one generator call with ``nx`` and ``ny`` of 8.

Widths rounded by the generator
   The generator centres the diffusion on the device, so a width that is an odd number of 5 nm steps is drawn 5 nm wider (1.435 became 1.44). Every DAC width is a whole number of 10 nm, and bit 2 is 1.43.

Contacts meeting at guard-ring corners
   With vias on every side of a guard ring, the side and end contact strips met at the corners (``ct.2``, ``mcon.2``, ``m1.1``), and in the DAC the local-interconnect strips of two sides stood 0.135 um apart (``li.3``). The mirror's ring has its side vias at 90 %, the short ring of its NMOS sink has none and joins the source on local interconnect, and each side of the DAC's ring runs the full outer extent.

Latch-up distance in the folded DAC
   The folded array is about 77 um tall, and its middle rows lay more than 15 um from the p-tap ring (``LU.2``, 132 errors). Three full-width p-tap rows cross the array after every eighth slot row, symmetric about its centre.

Latch-up distance in the mirror well
   The lower ends of the 16 um cascodes lay 16.4 um from the n-tap ring, over the 15 um of rule ``LU.3``. An n-tap strip now crosses the well between the two rows.

Metal spacing and area in the DAC
   The via ears on the reference gate line came 0.125 um from the gate strip of the next slot (``m1.2``), so the line is 0.36 um wide. The unused gate pads of the 29 switch row devices were under the minimum metal area (``m1.6``) and are grown to 0.36 by 0.26 um.

Abutment box of one device
   Magic kept the last generator's outline as the cell's abutment box, so the block's boundary covered one device. The scripts set the box to the whole cell.

MIM array wiring share of 6.3 %
   The kit's Magic technology extracts ``met4`` over a MIM capacitor as coupling to its ``met3`` bottom plate, because ``capm`` shields nothing there. A unit as the generator draws it, with its full contact strip, then carries 10.8 fF that is already in the device model, and the array read 6.3 % (7.2 % at ``ff_hot``) above 36 units. Each top plate now has one contact in its middle and a short ``met4`` leaf to a strip in every other row gap, the rows are 2.8 um apart, and the ``met3`` joins of the bottom plates stop under the strips. The share is 0.87 % at ``ff_hot``, and part of it is still this extraction effect, which was not separated from the real wiring.

Mirror bench at a false operating point
   An ideal 7.2 uA source on the mirror input, with 100 MOhm across it, converged with the input near -606 V and gave 0.2 uA at the output. The bench draws its input current through a 1:1 NMOS mirror, which cannot pull the node below ground.

Mirror bench diode off its overdrive
   A single w=4.32 l=20 device (the W/L of the DAC's reference diode) sat 30 mV below the DAC's stack of w=1.44 devices, from the narrow-width effect. The bench diode is w=3.6 l=20, within 4 mV of the DAC's at every corner.

Reset level near its limit, slow and hot at the low supply
   At the crossing corner of slow devices, 85 C and 1.71 V, the w=2 reset switch left the ramp 4.83 mV above ``vstart`` with the code-127 current flowing, against 5 mV. The switch is w=3, which gives 3.22 mV there, and the row ``reset_level_hot_low`` holds the case at 85 C and 1.71 V at every corner.

Reset switch stepping the ramp at release
   The w=3 l=0.5 switch was made long for an off leakage that a device at Vgs = −0.3 V does not have, and its channel charge stepped the ramp down at release by 0.46 mV (``ss_cold``) to 0.84 mV (``ff_hot``), up to one LSB, so the first column code was 0.75 LSB short. The switch is now minimum length. At the same W/L (w=0.9 l=0.15) it left the ramp 4.37 mV above ``vstart`` at slow devices, 85 C and 1.71 V, because a short device carries more threshold. It is w=1.1 l=0.15, which gives 3.48 mV there and a release step of 0.08 to 0.13 mV at the three corners (``signoff sim signoff/reset_switch.toml reset_switch`` at ``tt``, ``ss_cold`` and ``ff_hot``). The row ``release_step`` (at most 0.2 mV) holds it at every corner.

Gate contact under the minimum metal area
   At l=0.15 the generator's gate contacts carry less metal than rule ``m1.6`` allows (0.083 um²), at both ends of the gate. The reset switch is drawn with its top gate contact alone, and its metal is grown upward.

Extracted comparator deciding 3 mV off
   The first extracted comparator decided at −3.05 mV with no mismatch, so the −1 mV decision read high and the delay row read 60 ns (``signoff sim signoff/comparator.toml comparator`` at ``tt``). Symmetrising the extracted capacitors one pair at a time found two causes of about 2 mV each: the tail's strobe riser ran beside ``outm``'s gate column alone, and the ``dp`` and ``dm`` bars lay at two heights. An open copy of the riser on the other side and bars that swap tracks in the middle over a ``met4`` bridge left −1.95 mV.

Latch outputs at two heights
   The remaining −1.95 mV came from the crossing lines of ``outp`` and ``outm``, where one ran 1 um nearer the precharge gates and took 0.09 fF more of ``strobe``, about 10 mV a femtofarad on those nodes. The two lines now swap tracks as ``dp`` and ``dm`` do, with the strobe risers clear of both bridges, and the threshold is −0.23 mV at ``tt`` with a 2.0 ns decision.

Comparator rules met on the way
   Magic's DRC found the ``met3`` buses 1.24 um from the reservoir top plates (rule ``capm.11``), two ``via1`` pads of the hold switch 0.08 um apart, and the output driver's PMOS too near its n-tap. The buses moved out to 1.45 and 2.25 um, the hold switch and its riser moved, and the driver went 0.25 um higher. The first LVS failed on the output driver, drawn at the inverter's default widths rather than 0.65 and 1.3 um.

Comparator kick at the fast, hot, low-supply crossing
   The drawn comparator's differential kick read 0.73 mV at ``ff_hot_low`` against 0.5 mV (``comparator`` bench at the crossing corners). Its ``vref`` decoupling refilled straight from the 1 kOhm source during the decision, while the ramp only shares into the columns behind their 2 kOhm, and with ``vref`` isolated the kick changed sign (+0.59 mV on the schematic). A ``res_high_po`` of w=0.69 l=1, about 0.9 to 1 kOhm, now sits between the ``vref`` pin and the decoupling, and the worst kick over the three corners and six crossings is 0.25 mV, with threshold and delay unchanged.

Logic and cosimulation
----------------------

A power-up wait of 256 clocks was too short
   With VDD and ``iref`` rising from zero, a search requested as soon as a 256-clock wait ended decided its top bit with the ramp current 1.0 to 1.4 % low (the first search ramp ended 10.4 mV below a settled one at ``ss_cold``, ``powerup`` bench by ``signoff sim``). The DAC's bit-0 sink is 24 devices of l=20 in series, and its channel charge settles over tens of microseconds and holds the ``iref`` line back (every node of the current path saved at ``tt`` on schematics). The wait is 512 clocks, and the row ``powerup_first_ramp`` holds the first ramp within half a step of a settled one.

PWL times merged past 100 us
   Once the wait moved the logic bench's cases past 100 us, ngspice refused the request sources with "non-increasing PWL time points": times written with six significant digits merged the two points of each 100 ps edge (``logic`` bench by ``signoff sim`` at ``tt``). The bench writes its times with nine digits.

Icarus took a packed test as unknown
   Icarus 13's ``$isunknown`` returned 1 for a concatenation of known bits, so the reset test failed on good outputs. The testbench packs the outputs into one 12-bit argument before the test.

Reset from a declaration made no edge
   Setting ``rst_n`` to 0 in its declaration gave no falling edge, so the asynchronous reset waited for the first clock. The testbench drives ``rst_n`` from unknown to 0 at 5 ns, as at power-up.

Testbench request shorter than a clock
   A 17 ns low gap on ``trim`` fell between two clock edges and was never seen, so a later search did not start. The testbench holds requests low for 5 clocks.

Benches
-------

Event-domain clock stopped by Icarus
   The logic's clock as an analog pulse source cuts ngspice's time step at each of its four corners a period, and with the 51.2 us power-up wait one ``macro`` run took 37,726 time points. A clock made in the event domain (XSPICE ``d_osc``) fed to the logic directly took 11,235 and a third of the time at ``tt``, with the same figures within 0.002 mV, but a ``powerup`` run at ``ss_cold`` stopped with "time reversal in Icarus Shim VPI", because ngspice took back a step after Icarus had passed a clock edge. The benches keep the analog clock, whose breakpoints hold the steps short at every edge.


Comparisons read as redirection
   The ngspice control language takes ``>`` and ``<`` in an expression as redirection of the output, and a test deck left files named after the right-hand side in the work tree. The decks use ``gt``, ``lt``, ``ge`` and ``le``.

Search state lost between ramps
   Vectors made with ``let`` belong to the plot that is current, and every ``tran`` or ``linearize`` makes a new one, so the search's code and supply vanished after the first ramp. The state is kept in ``set`` variables.

Supply level missing from the search
   A ``save`` list given before the operating point left out ``VDD``, so the supply level that sets the code pins could not be read. The search saves ``VDD`` for the operating point alone and the ramp nodes for the transients.

File names from a counter
   ``wrdata ramp_ripple_$&phase.txt`` made ngspice look for a variable named ``phase.txt``. Each rippled run is named after its delay.

End error taken for a wrong unit
   With the w=3 reset switch the trimmed end error at ``tt`` came to 0.374 mV, and signoff took a figure so far under its 18 mV limit for one printed without its unit prefix, which failed ``function_typical`` and left both planted faults nothing to catch. The figure is right, since the search lands anywhere within a 3.4 mV step of ``vref``, so the ``macro`` bench lists ``end_error_mv`` under ``as_printed``.

Crossing runs in one folder
   Several ``signoff sim`` runs of one configuration at once refused to share its output folder. ``make crossings`` runs each bench once with every crossing corner and a folder of its own.

No noise per device
   A ``save`` list stopped ``.noise`` from keeping data, and without its last argument it kept no spectrum per device. The noise deck saves nothing and passes 1 as the last argument of ``.noise``.

Ripple read from a start-up step
   The square wave on VDD started at its low level, so the operating point sat 25 mV below the mean supply and the rippled runs stepped it up just before release. The ``iref`` gate line (about 20 pF, τ ≈ 1.8 us) turned the step into a drift through the window, and ``supply`` read 0.273 mV at ``tt``, against 0.107 mV for the ripple alone. The wave now starts from its mean, which is where the operating point is solved. A copy of the bench whose wave started 10 us before a release at 10.5 us read 0.1055 mV at the same phase, against 0.1067 mV (both ``signoff sim`` at ``tt``, extracted core).

DAC bench on an ideal output level
   The ``trim_dac`` bench held the DAC output at 0.8 V, the level that the mirror's input takes only at ``ss_cold``. With the mirror's input as its load the output sits at 1.03 V at ``tt``, 0.81 V at ``ss_cold`` and 1.26 V at ``ff_hot``, and the bench now reads the current through that load (``signoff sim`` of the ``trim_dac`` bench at the three corners, no mismatch).

Comparator share of the INL from two magnitudes
   ``comparator_inl`` took the difference of two INL magnitudes, the macro's and that of a copy without the comparator, so bows of opposite sign cancelled. It is now the endpoint INL of the difference curve of the two ramps.

Model, logic bench and flow
---------------------------

Code pins never set in the characterisation deck
   A first deck read the supply with ``let`` before any analysis and built the code levels in the control language, which failed quietly, so every code ran at 0. The model bench writes every supply and code level into the deck as a number.

File names cut short
   ``wrdata current_${code}_$step.txt`` and ``current.$code.$step.txt`` gave files named ``current_$code_`` and ``current.``. File names are made in Tcl, or in ngspice as ``"current_{$code}_{$step}.txt"`` in a ``set``.

Three corners in one folder
   Three hand runs of the characterisation deck at once wrote the same file names into one folder, so each code read another run's current. Every run has a folder of its own.

Gmin stepping at every point
   Under signoff's start-up file (``ngbehavior=hsa``), a dc sweep of the held ramp at codes 0 and 127 needed gmin stepping at every point, and in the first ``signoff sim`` of the model bench at ``tt`` the first sweep of nine took 2 min 40 s. A sweep at code 64, or any sweep outside that start-up file, needed none. ``itl2`` and ``rshunt`` did not help. The current-path deck now gives nodesets for ``iref`` and the DAC output, which avoid the gmin stepping at every corner and change no current.

Column load counted twice
   The first model deck put the 2 kOhm and 1.5 pF column load beside the model, whose ``c_ramp`` already holds the columns. The model deck has no column load, and ``c_ramp`` comes from an ``.ac`` of the ramp node with the column load on it.

Start level raised by the sweep's shared source
   All 128 model instances of the code sweep reset through one 100 Ohm source, whose drop raised every start level by 25 mV and moved the code at ``vref`` from 102.6 to 94.8 (the first code sweep on the ``ss_cold`` fit of a ``signoff sim`` of the model bench). The sweep's start source has no resistance, since the fitted start level already holds the switch's drop.

Knee inside the conductance fit
   In a tcltest case with the code-127 knee at 1.40 V and 30 mV wide, the fall-off below 1.15 V bent the fitted lambda of that code. The knees of the drawn mirror lie at 1.64 V and above, about 50 mV wide, so at 1.15 V the knee takes less than 0.01 % of the current. The test keeps its knees at 1.5 V and above.

A planted bias fault that stopped the bench
   The mirror's bias input on ``dac_out`` cut the output current at codes 64 and 127 to 40 pA, and the knee fit stopped with an error instead of moving a figure. The planted fault ties the bias input to VDD, which keeps the mirror working but pulls the cascode gates low: the fitted output resistance falls from 0.73 to 1.87 GOhm to 0.17 to 0.23 GOhm and the model's INL rises from 0.03 to 0.05 mV to 0.27 to 0.35 mV, above its 0.15 mV row (the model bench by ``signoff sim`` at the three corners in a patched copy, and the faults check of ``signoff run``).

Supply gain read twice too high
   The fit divided the current's change across VDD ± 50 mV by 50 mV instead of the 100 mV span, which gave 3.09 %/V instead of 1.54 %/V at ``tt`` (``signoff sim`` of the ``model`` bench). The fit takes the span.

Ripple of the model read high by its time step
   Rippled model ramps written at 5 or 10 ns steps read the deviation 0.01 mV high in the ``model`` bench at ``tt``, and reading it only at the clean run's points missed the spikes at the supply's edges. The rippled runs are written at 2 ns and the deviation is read at their own points. Clean ramps stay at 10 ns, within 0.002 mV of 1 ns.

A planted fit fault that stopped the bench
   With every fitted current four times too large, the trimmed code fell to 0, whose transistor ramp never reaches 1.15 V, and the INL stopped the bench, so signoff saw no figure. The bench now leaves out only the figures that need that range and still prints ``end_delta_mv``.

Knee tail missed
   A knee fitted over falls of 0.1 to 50 % of the current left the model 0.17 % high at 1.53 V (``model`` bench by ``signoff sim`` at ``ff_hot``, code 127). The knee is fitted over falls of 0.01 to 5 %, and the straight line is fitted again with the knee divided out, since the knee's tail had bent the output conductance by about a tenth.

Logic bench values printed to six digits
   ngspice ``echo`` prints six significant digits, too few for edge times. The logic bench prints with ``print`` at ``numdgt=12`` into a results file.

A failed ``let`` left its old value
   A ``let`` that fails keeps the old vector, writes its error to stderr and exits 0. The logic bench unsets every vector before it is computed again, counts every edge list, and fails on any stderr line other than a note.

Missing cosimulation image passed
   With the d_cosim image missing, ngspice printed "Unable to open input file" and exited 0. The logic bench fails on it.

An unreset output read as low
   An output with no reset sits at half the supply in the cosimulation, which the bridges read as low, so every case passed. The logic bench counts outputs at half the supply at every sample, and the Icarus reset test counts unknown bits.

Synthesis period read from the constraints
   The stock flow takes the synthesis clock period from the constraints file by text, which would have read the name of a Tcl variable, and wants picoseconds where the constraints are in nanoseconds. ``flow/config.mk`` sets ``ABC_CLOCK_PERIOD_IN_PS`` to 100000.

Slack of one corner only
   The stock reports give the worst slack over both corners. A hook after the final report (``flow/corner_slack.tcl``) writes each corner's setup and hold slack, and the flow bench checks them against the flow's own worst figures.

No fanout limit
   The kit's Liberty sets no fanout limit, so the fanout count was always zero. The constraints set a limit of 10, the flow bench fails on a limit of zero, and the repair added buffers (210 to 225 cells).

Core area off the site grid
   The floorplan snapped a core area that was off the site grid (IFP-0028). The core area lies on the grid.
