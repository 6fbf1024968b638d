Begonia-Ramp datasheet
======================

Description
-----------

Begonia-Ramp is a trimmed ramp generator hard macro on SKY130 for the column-parallel single-slope ADCs of a CMOS
image sensor. It drives one ramp from 0.3 V to 1.2 V in a 5.0 us window into every column comparator at once,
linear to half an LSB of 10 bits. A constant current charges the ramp node: a 7-bit binary-weighted NMOS DAC scales
the reference current, and a 4:1 wide-swing cascode PMOS mirror drives an 8.5 pF MIM array and the columns. The
slope is trimmed in place. The trim logic runs one ramp a step, a StrongARM comparator checks the ramp against
``vref`` at the end of the window, and a successive-approximation search sets the code in 7 ramps. The code is left
on pins for the chip's fuses, and a fused code is loaded at every reset. The slope can be halved or quartered for
the columns' analog gain, and a reset-phase ramp can precede the full ramp for digital correlated double sampling.

The trim law is I(code) = 1.80 uA × (0.76 + 0.48·code/128). One code is 0.375 % of the current, 3.4 mV at the end
of the window, and the range covers 0.76 to 1.236 times the nominal current.

::

  iref ──► trim_dac ──► ramp_mirror ──┬──────────────────── ramp ──► 2 kOhm ──► 1.5 pF (columns)
             ▲ code[6:0]   4:1 (VDD)  ├── ramp_cap 8.5 pF ── VSS
             │                        ├── reset_switch ◄── vstart, rst
             │                        └── comparator: sense gate ► StrongARM ◄ vref (decoupled)
             │                                     ▲ sense, strobe           └──► cmp
             └──────────── trim_search (clk 10 MHz) ◄──────────────────────────────┘

Pins
----

================  =========  ===================  ========================================================
Pin               Direction  Level                Function
================  =========  ===================  ========================================================
``VDD``, ``VSS``  supply     1.71 to 1.89 V       Analog blocks and interface buffers
``iref``          input      2.0 uA into the pin  Reference current
``vstart``        input      0.3 V                Start level, through the reset switch
``vref``          input      1.2 V                Comparator reference, decoupled inside the macro
``ramp``          output     0.3 to 1.2 V         Ramp to the columns
``rst``           input      logic                High holds the ramp at ``vstart``
``sense``         input      logic                High connects the ramp to the comparator
``strobe``        input      logic                Rising edge makes the decision
``code[6:0]``     input      logic                Trim code
``gain[1:0]``     input      logic                Analog gain: 0 is ×1, 1 is ×2, 2 and 3 are ×4
``cmp``           output     logic                High when the ramp was above ``vref`` at the last strobe
================  =========  ===================  ========================================================

The trim logic (``trim_search``) drives ``rst``, ``sense``, ``strobe``, ``code`` and ``gain`` and reads ``cmp``.

==================================  =========  =================================================================================================================================
Logic port                          Direction  Function
==================================  =========  =================================================================================================================================
``clk``                             input      10 MHz
``rst_n``                           input      Asynchronous reset, low. The ramp is held in reset
``trim``                            input      Rising edge starts a search, accepted only when idle and after the power-up wait
``ramp_go``                         input      Rising edge starts one imaging ramp with the present code, accepted only when idle and after the power-up wait
``check``                           input      Rising edge starts the two-ramp check of the present code, accepted only when idle and after the power-up wait
``cmp``                             input      Comparator decision, from the macro's ``cmp``
``fuse_code[6:0]``, ``fuse_valid``  input      When ``fuse_valid`` is high at reset release the code is ``fuse_code``, otherwise 64
``ramp_rst``                        output     To the macro's ``rst``. High for the 5 reset clocks of every ramp cycle and while idle
``sense``, ``strobe``               output     To the macro. Raised on search and check ramps only, ``sense`` 2 clocks before the window ends and ``strobe`` at its end
``code[6:0]``                       output     Present code, to the macro and to the fuses
``done``                            output     Search or check finished, held until the next accepted ``trim`` or ``check`` or a reset. An imaging ramp leaves it high
``range_error``                     output     The search ended at code 0 or 127, which a search reaches only when every decision was the same. Cleared by an accepted ``check``
``check_pass``                      output     Rises with ``done`` at the end of a check when the code passed. Cleared by an accepted ``trim`` or ``check``
``gain_select[1:0]``                input      Gain request. Synchronised, and followed by ``gain`` while idle
``gain[1:0]``                       output     To the macro's ``gain``. Follows ``gain_select`` while idle, 0 from an accepted ``trim`` or ``check`` to its end, and frozen from an accepted ``ramp_go`` or ``cds_go`` to the end of that ramp or pair
``cds_go``                          input      Rising edge starts a CDS pair (a reset-phase ramp and a full ramp), accepted only when idle and after the power-up wait
``window``                          output     High during the counting window of every imaging ramp and of both ramps of a CDS pair: it rises with the release and lasts 50 clocks, or 8 on a reset-phase ramp. Low on search and check ramps
==================================  =========  =================================================================================================================================

Operating conditions
--------------------

==============  ===================================  ========================================
Parameter       Value                                Note
==============  ===================================  ========================================
Supply ``VDD``  1.71 to 1.89 V                       One supply for analog blocks and buffers
Temperature     −20 to 85 C
``iref``        2.0 uA ± 5 %, source of 100 MOhm     Drawn from VDD into the pin, at 1.08 to 1.17 V
``vstart``      0.3 V, source of 100 Ohm
``vref``        1.2 V, source of 1 kOhm              8.5 pF behind 1 kOhm inside the macro
Ramp load       1.5 pF of MIM behind 2 kOhm of poly  The columns, 10 pF with the array
``clk``         10 MHz
==============  ===================================  ========================================

Ramp cycle and search timing
----------------------------

A ramp cycle is 56 clocks (5.6 us). ``ramp_rst`` is high for 5 clocks (0.5 us), and the window is the following 50
clocks (5.0 us). On a search ramp ``sense`` rises 2 clocks before the window ends, when a trimmed ramp is near
1.164 V, and ``strobe`` rises at the clock edge that ends the window. One clock later both fall, the decision is
sampled and ``ramp_rst`` rises, so the ramp is never reset while the latch decides. The code for the next ramp is
written one clock into the reset. Imaging ramps (``ramp_go``) leave ``sense`` and ``strobe`` low, so the sense gate
never bends the top of a column's ramp.

A request passes a two-stage synchroniser, so a search starts 3 clocks after the rising edge of ``trim``. The search
tries code 64 first and settles one bit a ramp, most significant first, so a search is 7 ramps (392 clocks). In the
Icarus testbench (``make logic-test``) ``done`` is high within 398 clocks (39.8 us) of the request. At reset release the
code is 64, or ``fuse_code`` when ``fuse_valid`` is high, 3 clocks after ``rst_n`` rises.

Power-up wait
-------------

After reset release the logic drops every ``trim``, ``ramp_go`` and ``check`` edge for 512 clocks (51.2 us). A dropped
request is not queued and must be raised again. The wait covers the settling of the ``iref`` gate line after power-up.
The line carries the gates of the whole DAC and of the mirror's bias sink, and the DAC's bit-0 sink is 24 devices of
l=20 in series, whose channel charge settles over tens of microseconds and holds the line back. With VDD and ``iref``
rising together from zero in 1 us, the current at code 64 was still 1.4 to 1.5 % low 30 us later, and within 0.12 %
only after 50 us (one transient of the current path alone with the ramp held at 0.75 V, extracted blocks, at the
three corners, run once outside CI). The ``powerup`` bench starts the whole macro from VDD and ``iref`` at zero,
raises ``trim`` inside the wait and once it is over, and compares that search with a second one 40 us later. In the
CI run both reached the same code at every corner, and the first ramp of the early search ended within 0.375 mV of
the settled one. With a wait of 256 clocks it ended 10.4 mV low at ``ss_cold``, three steps (one ``signoff sim`` of the
``powerup`` bench while the logic still waited 256 clocks, in the work before commit 1d89d77).

Supply steps
------------

The DAC's sinks drain into two nodes, ``bus`` for the selected ones and ``dump`` for the rest, each held near 0.5 V
by a low-vt NMOS cascode. The cascodes' gates sit 0.29 V above the sinks' gate line, across a 145 kOhm poly
resistor that carries the ``iref`` current, so the ``iref`` pin sits at 1.08 to 1.17 V over the corners (1.13 V at
``tt``, operating points of the current path in the work for commit d59ea4d), and an integrator's reference must supply 2.0 uA there. No sink drain follows VDD, so the ramp current
changes by at most 0.127 %/V with VDD with an ideal reference (0.3 %/V, row ``static_sensitivity``, the worst of
codes 0, 64 and 127 at ramp levels of 0.35, 0.75 and 1.15 V, at ``ff_hot`` in the clean-clone CI run at 71fda2c, and
at most 0.246 %/V at the crossings). The bench's 100 MOhm reference adds about 0.5 %/V,
so the same bench reads 0.60 to 0.63 %/V with it.

A supply step, such as the column counters' load at the start of a conversion, moves the ramp through that static
term, through the charge it couples into the gate line (about 20 pF, settling with a time constant near 1.8 us) and
through the ramp node's own coupling to VDD. With a 50 mV step with 1 ns edges at release, down or up, from steady
state, the trimmed ramp stays within 0.412 mV of a clean one from 0.35 to 1.15 V (0.5 mV, row ``vdd_step``,
with the bench's reference, at ``ss_cold`` in the same run, and at most 0.442 mV at the crossings). Of that, about 0.09 mV appears at the edge, and the rest grows through the window
(the waveforms of one ``vdd_step`` run at ``tt``, in the work for commit d59ea4d).

Production check
----------------

A rising edge on ``check`` runs two search ramps, with ``sense`` and ``strobe``, at codes c − 1 and c + 2 around the
present code c, and then restores c. The code for each ramp is written while the ramp is held in reset. A search leaves
the largest code whose ramp ends below ``vref``, so the crossing lies within the step from c to c + 1, and a correct
code reads ``cmp`` low at c − 1 and high at c + 2. Each decision lies at least one step (3.4 mV) from the crossing,
against 125 uV rms of ramp noise (the ``noise`` estimate), while decisions at c and c + 1 would fail about 4 % of good
parts on noise alone, by an estimate from the step and that noise. ``check_pass`` rises with ``done`` when both decisions are
right and c is neither 0, 126 nor 127. A fuse error of one code passes, and an error of two codes or more fails. At
codes 0, 126 and 127 the check fails, and its trial codes stop at 0 and 127, so it still runs two ramps. The check
takes 113 clocks from its acceptance to ``done``.

Analog gain
-----------

A column's analog gain is the ramp's slope. ``gain`` selects ×1 (1.80 uA, 0.9 V in the window), ×2 (0.90 uA,
0.45 V) or ×4 (0.45 uA, 0.225 V), and code 3 is ×4 as well. The mirror's output is four equal segments, each with its
own cascode, and its input side is sixteen segments of the same size, so the 4:1 ratio is built from one unit and
the DAC carries the same current at every gain. At ×2 and ×4 two or three output segments are steered into a dump
cascode to VSS by their cascode gates, so no switch stands in the current path and no mirror device leaves
saturation. The code trimmed at ×1 serves every gain, and the gain's accuracy is the matching of the segments.
Searches and checks always run at ×1, because at ×4 a search ramp would end near 0.525 V.

While the logic is idle the ramp is held in reset and ``gain`` follows ``gain_select``. From an accepted ``ramp_go``
or ``cds_go`` it is frozen to the end of that ramp or pair, so both ramps of a pair share one gain, and from an
accepted ``trim`` or ``check`` it is ×1 until the search or check ends. A gain change kicks the mirror's cascode bias
and settles in about 2 us (the ×4 current is 0.6 to 0.9 % high 0.5 us after the switch, within 0.06 % after
1 us and within 0.001 % after 2 us, transients of the mirror alone on its schematic, in the work before commit
5c17e75). ``gain_select`` must therefore be stable 2 us (20 clocks) before ``ramp_go`` or
``cds_go``, and an imaging ramp at ×2 or ×4 must be requested at least 2 us after the ``done`` of a search or check.

The table gives the worst figure of each gain over the three corners, from the clean-clone CI run at commit 71fda2c
(extracted blocks), except where a row says otherwise. The slope errors are the mean plus and minus 3 sigma of the
slope against half or a quarter of the ×1 slope at the same code over 30 mismatch samples, read from DC currents with
the ramp held at 0.75 V. The INL is taken over 0.3 V + (0.05 to 0.85 V)/gain on a trimmed imaging ramp, and the
ripple deviation over the same range.

=====  =======  ==========  =======  ===========  ===========  =========  =================  ================
Gain   Current  Slope       Swing    LSB, 10 bit  Slope error  INL        Noise, ``ff_hot``  Ripple deviation
=====  =======  ==========  =======  ===========  ===========  =========  =================  ================
×1     1.80 uA  0.180 V/us  0.9 V    0.88 mV                   0.079 mV   118 uV             0.141 mV
×2     0.90 uA  0.090 V/us  0.45 V   0.44 mV      1.01 %       0.015 mV   72 uV              not run
×4     0.45 uA  0.045 V/us  0.225 V  0.22 mV      1.72 %       0.0035 mV  49 uV              0.104 mV
=====  =======  ==========  =======  ===========  ===========  =========  =================  ================

The noise at ×2 comes from one ``signoff sim signoff/begonia_ramp.toml noise --at gain=0,1,2`` at the three corners
before commit 5c17e75, with the mirror's cascodes still w=10, and no row holds it. The ripple at ×2 was not run. The
INL is at most 0.09 of an LSB at ×1, 0.034 at ×2 and 0.015 at ×4, far below the quarter of an LSB at which a
lookup-table correction in the field would be worth its blocks, so none is planned. The gain's limit lies in the
matching of the four output segments. At ×4 the slope error is 1.72 % at ``ss_cold`` against the 1.5 % of the row, which
is not met. It read 1.36 % at commit 5c17e75, whose other DAC netlist drew other samples from the same
seed, and 1.6 to 1.9 % on other seeds before and after the DAC was folded, so one output segment of the present size cannot hold it (failure log).

Reset-phase ramp for digital CDS
--------------------------------

A pixel is converted twice, its reset level on a short ramp and its signal on the full ramp, and the column
subtracts the two counts. A rising edge on ``cds_go`` (accepted when idle, after the power-up wait) runs a reset of
5 clocks, a reset-phase ramp of 8 clocks (0.8 us, 0.144 V at ×1), a second reset of 5 clocks and the full 50-clock
ramp, with ``sense`` and ``strobe`` low, so a pair takes 69 clocks from its acceptance to the last reset. Counted
from acceptance, ``ramp_rst`` falls at edge 5, rises at 13, falls at 18 and rises at 69. ``window`` rises with each
release and falls 8 clocks later on the reset-phase ramp and 50 clocks later on the full ramp, so the column counters
need no timing of their own. ``window`` also marks every imaging ramp, and stays low on search and check ramps.

Both ramps of a pair follow one reset switch and one current, so in simulation they agree closely: the reset-phase
ramp's start level, a line through 0.1 and 0.7 us after each release carried back to the release, lies within
0.001 mV of the full ramp's, and its slope within 0.0008 % of the full ramp's over its first 0.8 us, at ×1 and ×4
(the ``cds`` bench in the CI run at 71fda2c, code 64, gain set well before the pair). What a simulation does not
show is the reset's kT/C: each reset leaves 22 uV rms on 10 pF at 85 C, and the difference between two independent
resets is about 31 uV rms, which is the floor of the pair's offset from pixel to pixel.

Tester procedure
----------------

Power-up and reset
   Apply VDD, ``iref``, ``vstart`` and ``vref`` at their levels and run ``clk``. Hold ``rst_n`` low for at least
   2 clocks with ``fuse_valid`` low, then release it. ``code`` reads 64 and ``done`` is low. Wait 520 clocks (52 us)
   before the first request.

Trim
   Raise ``trim`` for at least one clock. Wait 400 clocks (40 us), then read ``done``, ``range_error`` and
   ``code[6:0]``.

Burn the fuses
   Burn ``code[6:0]`` into ``fuse_code`` and set ``fuse_valid``.

Check after reset
   Pulse ``rst_n`` low again, now with ``fuse_valid`` high. Three clocks after release ``code`` must equal the fused
   code while ``done`` stays low. Wait 520 clocks, raise ``check`` for at least one clock, wait 120 clocks and read
   ``done`` and ``check_pass``.

The part passes when ``done`` is high 400 clocks after the trim request, ``range_error`` is low, the code lies between
4 and 123 (4 codes from either end of the range, the margin of the ``range_margin`` row), the code after the second
reset equals the fused code, and ``done`` and ``check_pass`` are high after the check. Any other result fails the part.
A code near an end of the range points at ``iref``, ``vref`` or the ramp load outside their conditions: the search ends
at 127 when ``iref`` is absent. The tester never reads the ramp itself, because an instant of a 10 pF internal node
cannot be read with a voltmeter without moving it.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run (``.ci/run``) at commit 71fda2c on 2026-12-21, in which every
configuration but the whole macro's ended SIGNOFF PASS. The whole macro's ended SIGNOFF OPEN, because the slope at ×4
(1.72 % against 1.5 %) is not met and stands in ``signoff/pending``. It ran at the three corners of the specification: ``tt`` (1.8 V, 27 C), ``ss_cold``
(slow, 1.71 V, −20 C, high R and C) and ``ff_hot`` (fast, 1.89 V, 85 C, low R and C). "Extracted blocks" means the
extracted netlists of ``trim_dac``, ``ramp_mirror``, ``reset_switch``, ``ramp_cap`` and ``comparator`` with the
schematics of the interface buffers, the gain decode and the top level, whose nets between blocks carry estimated
wire loads. signoff labels these rows "met on the schematic", because the buffers and the top level are still
schematics. The ``end_error`` and ``range_margin`` rows hold 10 fixed-seed mismatch samples at each corner, and the
comparator's threshold and the gain rows hold their mean plus and minus 3 sigma of 30 samples at each corner.
signoff's table lists the larger of the upper bounds, and the rows below give the worst distance from zero.

=====================================================  ===============  ==========  =====================  ==============================
Parameter                                              Limit            Worst       Where                  Source
=====================================================  ===============  ==========  =====================  ==============================
End-of-window error after trim, with offset, mismatch  at most 18 mV    2.99 mV     ``tt`` sample 9        extracted blocks, logic
End-of-window error after trim, nominal                at most 18 mV    1.38 mV     ``tt``                 extracted blocks, logic
Ramps until the search settles                         at most 8        7           every corner           extracted blocks, logic
Trimmed code from either end of the range, mismatch    at least 4       20 codes    ``ss_cold`` sample 5   extracted blocks, logic
Rise of the last search ramp during the strobe         at least 5 mV    6.37 mV     ``ff_hot``             extracted blocks, logic
Code after a power-up search against a settled one     0                0           every corner           extracted blocks, logic
First power-up search ramp against a settled one       at most 1.7 mV   0.861 mV    ``ff_hot``             extracted blocks, logic
Ramp INL, endpoint fit, 0.35 to 1.15 V                 at most 0.44 mV  0.079 mV    ``ss_cold``            extracted blocks
Ramp INL, endpoint fit, 0.31 to 1.19 V                 at most 0.44 mV  0.098 mV    ``ss_cold``            extracted blocks
Ramp INL added by the comparator                       at most 0.05 mV  0.018 mV    ``ff_hot``             extracted blocks
Deviation with 50 mV p-p 20 MHz on VDD                 at most 0.5 mV   0.141 mV    ``ss_cold``            extracted blocks
Ramp noise at the end of the window (estimate)         at most 300 uV   118 uV      ``ff_hot``             extracted blocks
Power while ramping                                    at most 60 uW    25.2 uW     ``tt``                 extracted blocks
Slope drift, −20 to 85 C, code trimmed at 27 C         at most 0.5 %    0.117 %     ``ss_cold``            extracted blocks (stretch)
DAC DNL at the seven major transitions                 at most 0.5      0.078 step  ``ss_cold``            extracted blocks
Mirror INL from its output conductance, code 127       at most 0.15 mV  0.042 mV    ``ss_cold``            extracted blocks
Code-127 current fall from a 0.7 V to a 1.25 V ramp    at most 0.2 %    0.039 %     ``ss_cold``            extracted blocks
Ramp current change with VDD, ideal reference          at most 0.3 %/V  0.127 %/V   ``ff_hot``             extracted blocks
Deviation after a 50 mV VDD step at release            at most 0.5 mV   0.412 mV    ``ss_cold``            extracted blocks
Comparator threshold, mean ± 3 sigma of 30 samples     at most 6 mV     5.27 mV     ``ss_cold``            extracted comparator and array
Comparator kickback, differential                      at most 0.5 mV   0.283 mV    ``ff_hot``             extracted comparator and array
Comparator decision time, 1 mV overdrive               at most 20 ns    2.22 ns     ``ss_cold``            extracted comparator and array
Model against transistors, end-of-window voltage       at most 2.7 mV   1.85 mV     ``ff_hot``             model and extracted blocks
Model INL at the trimmed code                          at most 0.15 mV  0.085 mV    ``ss_cold``            model
INL of the model's ramp less the transistors'          at most 0.05 mV  0.007 mV    ``ss_cold``            model and extracted blocks
Model's ripple deviation against the transistors'      at most 0.1 mV   0.042 mV    ``ss_cold``            model and extracted blocks
Slope at ×2 against half of ×1, mean ± 3 sigma, 30     at most 1.5 %    1.01 %      ``ss_cold``            extracted blocks
Slope at ×4 against a quarter of ×1, mean ± 3 sigma    at most 1.5 %    1.72 %      ``ss_cold``            extracted blocks
Slope at gain code 3 against ×4                        at most 0.01 %   0           every corner           extracted blocks
Ramp INL at ×2, endpoint fit, 0.325 to 0.725 V         at most 0.22 mV  0.015 mV    ``ss_cold``            extracted blocks
Ramp INL at ×4, endpoint fit, 0.3125 to 0.5125 V       at most 0.11 mV  0.0035 mV   ``ss_cold``            extracted blocks
Ramp noise at ×4 at the end of the window (estimate)   at most 110 uV   49 uV       ``ff_hot``             extracted blocks
Deviation at ×4 with the ripple, 0.3125 to 0.5125 V    at most 125 uV   104 uV      ``ff_hot``             extracted blocks
CDS pair, reset-phase ramp's start level against full  at most 0.05 mV  0.001 mV    ``tt``                 extracted blocks
CDS pair, reset-phase ramp's slope against full        at most 0.05 %   0.0008 %    ``ff_hot``, ×4         extracted blocks
Logic bench failures around the model                  0                0           30 cases               logic and model
Unknown outputs after reset (Icarus)                   0                0                                  logic
Setup slack, slow and fast, 5 % derate                 at least 0 ns    77.33 ns    slow                   routed logic
Hold slack, slow and fast, 5 % derate                  at least 0 ns    0.185 ns    fast                   routed logic
Routing and DRC violations                             0                0                                  routed logic
=====================================================  ===============  ==========  =====================  ==============================

The noise figure is an estimate from ``.noise`` of the current path at code 64 with flicker, weighted by the 5.0 us
window, plus reset kT/C, because ngspice's devices are silent in a transient. The ripple runs in steady state: the
square wave starts from its mean, where the operating point is solved. The drift bench holds the reference current
constant over temperature, so the drift of ``iref`` itself adds to its figure. The comparator rows drive the
extracted comparator from a bench current into the extracted array and the column load, its real load during the
decision. The model's ripple deviation is below the transistors' (0.071 mV against 0.106 mV at ``ff_hot``), since
its supply coupling is one capacitance fitted at 20 MHz, and the model record says why. The segmented mirror raised
the transistors' ripple deviation at ×1 from 0.118 to 0.160 mV (CI run at 5c17e75), because its four output cascodes
couple VDD into the ramp through their drains and gate overlap (see the failure log). With the folded DAC it reads
0.141 mV.

The drawn blocks hold their own rows on their extracted netlists (``signoff run signoff/BLOCK.toml``, in the same
CI run):

================  =================================================================  ===============  ==========  ===================
Block             Row                                                                Limit            Worst       Where
================  =================================================================  ===============  ==========  ===================
``trim_dac``      DNL at the seven major transitions, output on the mirror's input   at most 0.5      0.234 step  ``ss_cold`` sample 9
``ramp_mirror``   Ramp INL implied by the output conductance at the code-64 current  at most 0.15 mV  0.027 mV    ``ss_cold``
``ramp_mirror``   The same at ×2, over 0.325 to 0.725 V                              at most 75 uV    5.6 uV      ``ss_cold``
``ramp_mirror``   The same at ×4, over 0.3125 to 0.5125 V                            at most 37.5 uV  1.3 uV      ``ss_cold``
``ramp_mirror``   Code-127 current change from 0.7 to 1.25 V, worst gain             at most 0.2 %    0.041 %     ``ss_cold``
``reset_switch``  Reset level above ``vstart`` with the code-127 current flowing     at most 5 mV     2.63 mV     ``ss_cold``
``reset_switch``  The same at 85 C and 1.71 V                                        at most 5 mV     3.48 mV     slow devices
``reset_switch``  Step of the ramp at release, with the array and the column load    at most 0.2 mV   0.132 mV    ``ff_hot``
``ramp_cap``      Array capacitance above 36 kit units, wiring included              at most 1 %      0.87 %      ``ff_hot``
``comparator``    Decision threshold, mean ± 3 sigma of 30 samples                   at most 6 mV     4.71 mV     ``ff_hot``
``comparator``    Differential kickback, with the array and the column load          at most 0.5 mV   0.227 mV    ``ff_hot``
``comparator``    Decision time at 1 mV overdrive                                    at most 20 ns    2.23 ns     ``ss_cold``
================  =================================================================  ===============  ==========  ===================

The comparator is drawn in a block of 109.04 × 87.40 um. Its 40 MIM units of the array's own size fill an 8 × 5
array, 36 of them on ``vref`` behind the series resistor and the four kickback reservoirs in the middle of the top
row, two on each input. The devices sit in one strip above it, mirrored about the centre: the input pair as a 2 × 2
common-centroid quad of halves with dummies on VSS, the latch, precharge and sense-gate pairs side by side, and the
lines of ``dp``, ``dm``, ``outp`` and ``outm`` swapping tracks in the middle so that each side sees the same wiring.
The sense gates sit in an n-well tied to the inner ``vref``, and p-tap and n-tap rings surround the devices.
Drawing raised the threshold's spread: 3 sigma over 30 samples reads 4.91 to 4.94 mV over the three corners in the CI
run, against 3.93 to 4.04 mV with the comparator's schematic in the CI run at 74e7db7, and 4.05 to 4.29 mV on a
second seed (``--seed 7``, the comparator's own configuration, one ``signoff sim`` after the CI run) against 3.37 to
3.49 mV on the schematic. Which part of the wiring causes it was not separated.

End-of-window error budget
--------------------------

The search leaves the largest code whose ramp ends below ``vref``, so the trimmed ramp ends within one step below
it, and the comparator's offset and the DAC's step error at the decisive transition add to that. The budget below
uses the figures of the same CI run.

==========================================  ====  ===============================================
Term                                        mV    From
==========================================  ====  ===============================================
Search quantization, at most one step       3.4   trim law (0.375 % of the current)
DAC DNL at the decisive transition          0.27  ``dac_dnl``, 0.078 step
Comparator offset, mean and 3 sigma         5.27  ``comparator_offset``, 30 samples, ``ss_cold``
Kickback, charge sharing at the sense gate  0.28  ``comparator_kick``
Sum                                         9.22
Margin to 18 mV                             8.8
==========================================  ====  ===============================================

The offset term is the threshold's largest distance from zero over the three corners, its mean included. The largest
end error measured over the 33 ``macro`` runs is 2.99 mV (``tt`` sample 9, code 68), inside that sum. The run at
5c17e75 read 6.60 mV (``ff_hot`` sample 9) and earlier runs 3.31 mV. Each change of the netlists draws other
mismatch from the fixed seed, so these figures move between runs by more than the design does.

Reference current tolerance
---------------------------

The search keeps its 4-code margin to the ends of the range with ``iref`` up to 5 % low or 5 % high. One ``macro``
run at ``iref`` − 5 % at ``ss_cold`` (``signoff sim ... macro --corner ss_cold --at iref_scale=0.95``) trimmed to
code 118, 9 codes from the top, with an end error of 0.30 mV, and one at ``iref`` + 5 % at ``ff_hot`` trimmed to
code 21, with an end error of 0.89 mV (extracted core, logic, no mismatch, commit 9d7f30e). Over mismatch at
``ss_cold`` the codes reach 105, and 5 % less ``iref`` moved the nominal code by 16, which would leave about 6 codes
(not run over mismatch).

Trim logic
----------

The stock OpenROAD flow places and routes ``trim_search`` on ``sky130hd`` at 10 MHz (``flow/config.mk``,
``flow/constraint.sdc``), with its timing repaired and judged at the slow (``ss_100C_1v60``) and fast
(``ff_n40C_1v95``) Liberty corners, a 5 % derate and a 0.1 ns hold margin. In the CI run above it placed 424
cells (72 flip-flops) without taps and fill, 4408 um² of design area at 93 % utilisation of the 80 × 80 um die's
core, with setup slack 77.33 ns (slow) and 79.10 ns (fast), hold slack 0.625 ns (slow) and 0.185 ns (fast), and no
routing, DRC, antenna, slew, capacitance or fanout violation. The gain and CDS logic (the gain register and its
synchroniser, the ``cds_go`` synchroniser, the reset-phase ramp and ``window``) took the block from 381 cells and
61 flip-flops to these figures, and the die has little room left. These are the flow's own OpenROAD figures.

Slope spread before and after trim
----------------------------------

The first ramp of every search runs at code 64, the untrimmed code. The ``macro`` bench reads it before ``sense``
rises and carries its slope to the end of the window (``untrimmed_end_mv``), then reads the trimmed imaging
ramp's end error against ``vref`` (``end_error_mv``). Both come from the same 33 ``macro`` runs of the CI run
above (the nominal run and 10 mismatch samples at each corner), extracted blocks with the logic in d_cosim.

===========  ==============================  ===============  ===============================  =============
Corner       Code 64 end against vref (mV)   Slope error (%)  Trimmed end error, largest (mV)  Trimmed codes
===========  ==============================  ===============  ===============================  =============
``tt``       −19.9 to −12.6 (mean −15.6)     −2.2 to −1.4     2.99                             67 to 70
``ss_cold``  −124.5 to −116.7 (mean −120.0)  −13.8 to −13.0   2.96                             103 to 107
``ff_hot``   +106.0 to +113.0 (mean +110.0)  +11.8 to +12.6   2.06                             34 to 36
===========  ==============================  ===============  ===============================  =============

Across process, supply, temperature and mismatch, the untrimmed slope spreads over 26 % (238 mV at the end of the
window). After trim every run ends within 3.0 mV of ``vref``, inside one step (3.4 mV) plus the comparator's offset
and the DAC's DNL at the decisive transition.

Curves
------

The curves are made by ``make plots`` from runs of their own on the same netlists (``signoff sim`` of the
``linearity`` and ``noise`` benches, ``make sweep`` and ``make column``), so they repeat the runs above rather than
reading them. The INL and noise curves were made again at 5c17e75, by the ``linearity`` and ``noise`` steps of that
target, and the layout picture at d59ea4d by its layout step alone; the code sweep and the column density are from the model before
the mirror was segmented, whose ×1 current path they describe.

.. image:: ramp_inl.png

Deviation of the trimmed imaging ramp from its endpoint line from 0.35 to 1.15 V, at the three corners (extracted
core). The bow comes from the mirror's output conductance. The curve was made by ``make plots`` at commit 5c17e75,
before the DAC was folded.

.. image:: column.png

Code-density DNL and INL of one 10-bit column on the model's ramp and the transistors' ramp at ``tt`` (code 65),
with the counter started at the ramp's own release and the first and last codes left out of the mean width. The
first code is 1.04 LSB wide on the transistors and 0.98 LSB on the model, and the column lies within 0.09 LSB of
INL from 0.35 to 1.15 V on both. See the model record for the figures.

.. image:: code_sweep.png

End-of-window voltage and DNL of all 128 codes on the model fitted at −20, 27 and 85 C (``tt``, 1.8 V).

.. image:: noise.png

Output current noise density at code 64 with the output at 1.2 V, ``ff_hot``, with the shares of the mirror, the DAC
and the bench's code buffers (extracted core, made by ``make plots`` at commit 5c17e75, before the DAC was folded). Of
the current noise integrated over the window in the CI run at 5c17e75, the mirror carries 48 % and the DAC 52 %.

.. image:: core_layout.png

The five drawn blocks side by side (the DAC, the mirror, the reset switch, the array and the comparator), drawn at
commit d59ea4d.
