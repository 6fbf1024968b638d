Design failures
===============

Each failure met while building the macro, with its cause and the fix. All were seen on the schematic at ``tt`` unless a corner is named. The figures of the DAC and mirror come from the ``current`` bench, those of the comparator from the ``comparator`` bench, each run with ``signoff sim`` and no mismatch.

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

Logic and cosimulation
----------------------

Icarus took a packed test as unknown
   Icarus 13's ``$isunknown`` returned 1 for a concatenation of known bits, so the reset test failed on good outputs. The testbench packs the outputs into one 12-bit argument before the test.

Reset from a declaration made no edge
   Setting ``rst_n`` to 0 in its declaration gave no falling edge, so the asynchronous reset waited for the first clock. The testbench drives ``rst_n`` from unknown to 0 at 5 ns, as at power-up.

Testbench request shorter than a clock
   A 17 ns low gap on ``trim`` fell between two clock edges and was never seen, so a later search did not start. The testbench holds requests low for 5 clocks.

Benches
-------

Comparisons read as redirection
   The ngspice control language takes ``>`` and ``<`` in an expression as redirection of the output, and a test deck left files named after the right-hand side in the work tree. The decks use ``gt``, ``lt``, ``ge`` and ``le``.

Search state lost between ramps
   Vectors made with ``let`` belong to the plot that is current, and every ``tran`` or ``linearize`` makes a new one, so the search's code and supply vanished after the first ramp. The state is kept in ``set`` variables.

Supply level missing from the search
   A ``save`` list given before the operating point left out ``VDD``, so the supply level that sets the code pins could not be read. The search saves ``VDD`` for the operating point alone and the ramp nodes for the transients.

File names from a counter
   ``wrdata ramp_ripple_$&phase.txt`` made ngspice look for a variable named ``phase.txt``. Each rippled run is named after its delay.

No noise per device
   A ``save`` list stopped ``.noise`` from keeping data, and without its last argument it kept no spectrum per device. The noise deck saves nothing and passes 1 as the last argument of ``.noise``.
