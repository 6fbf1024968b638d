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
on pins for the chip's fuses, and a fused code is loaded at every reset.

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
``cmp``           output     logic                High when the ramp was above ``vref`` at the last strobe
================  =========  ===================  ========================================================

The trim logic (``trim_search``) drives ``rst``, ``sense``, ``strobe`` and ``code`` and reads ``cmp``.

==================================  =========  ===============================================================================================
Logic port                          Direction  Function
==================================  =========  ===============================================================================================
``clk``                             input      10 MHz
``rst_n``                           input      Asynchronous reset, low. The ramp is held in reset
``trim``                            input      Rising edge starts a search, accepted only when idle
``ramp_go``                         input      Rising edge starts one imaging ramp with the present code, accepted only when idle
``fuse_code[6:0]``, ``fuse_valid``  input      When ``fuse_valid`` is high at reset release the code is ``fuse_code``, otherwise 64
``code[6:0]``                       output     Present code, to the macro and to the fuses
``done``                            output     Search finished, held until the next accepted request or a reset
``range_error``                     output     The search ended at code 0 or 127, which a search reaches only when every decision was the same
==================================  =========  ===============================================================================================

Operating conditions
--------------------

==============  ===================================  ========================================
Parameter       Value                                Note
==============  ===================================  ========================================
Supply ``VDD``  1.71 to 1.89 V                       One supply for analog blocks and buffers
Temperature     −20 to 85 C
``iref``        2.0 uA, source of 100 MOhm or more   Drawn from VDD into the pin
``vstart``      0.3 V, source of 100 Ohm
``vref``        1.2 V, source of 1 kOhm              Decoupled by 9.9 pF inside the macro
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
Icarus testbench (``make logic-test``) ``done`` is high within 398 clocks (39.8 us) of the request. At reset release the code is 64, or ``fuse_code`` when
``fuse_valid`` is high, 3 clocks after ``rst_n`` rises.

Tester procedure
----------------

Power-up and reset
   Apply VDD, ``iref``, ``vstart`` and ``vref`` at their levels and run ``clk``. Hold ``rst_n`` low for at least
   2 clocks with ``fuse_valid`` low, then release it. ``code`` reads 64 and ``done`` is low.

Trim
   Raise ``trim`` for at least one clock. Wait 400 clocks (40 us), then read ``done``, ``range_error`` and
   ``code[6:0]``.

Burn the fuses
   Burn ``code[6:0]`` into ``fuse_code`` and set ``fuse_valid``.

Check after reset
   Pulse ``rst_n`` low again, now with ``fuse_valid`` high. Three clocks after release ``code`` must equal the
   fused code while ``done`` stays low. Raise ``ramp_go`` and read ``ramp`` 5.0 us after the falling edge of
   ``rst`` (``ramp_rst``) with the tester's voltmeter.

The part passes when ``done`` is high 400 clocks after the trim request, ``range_error`` is low, the code lies
between 4 and 123 (4 codes from either end of the range, the margin of the ``range_margin`` row), the code after
the check's reset equals the fused code, and the imaging ramp ends within 18 mV of ``vref``. Any other result fails
the part. A code near an end of the range points at ``iref``, ``vref`` or the ramp load outside their conditions:
the search ends at 127 when ``iref`` is absent.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/begonia_ramp.toml`` on 2026-12-21 in the work tree of this
landing (verdict SIGNOFF PASS), at the three corners of the specification: ``tt`` (1.8 V, 27 C), ``ss_cold`` (slow,
1.71 V, −20 C, high R and C) and ``ff_hot`` (fast, 1.89 V, 85 C, low R and C). "Extracted core" means the extracted
netlists of ``trim_dac``, ``ramp_mirror``, ``reset_switch`` and ``ramp_cap`` with the schematics of the comparator,
the interface buffers and the top level, whose nets between blocks carry estimated wire loads. Mismatch runs use
10 fixed-seed samples a corner.

=====================================================  ===============  ==========  ===================  ========================
Parameter                                              Limit            Worst       Where                Source
=====================================================  ===============  ==========  ===================  ========================
End-of-window error after trim, with offset, mismatch  at most 18 mV    4.49 mV     ``ff_hot`` sample 4  extracted core, logic
End-of-window error after trim, nominal                at most 18 mV    1.39 mV     ``ss_cold``          extracted core, logic
Ramps until the search settles                         at most 8        7           every corner         extracted core, logic
Trimmed code from either end of the range              at least 4       25 codes    ``ss_cold``          extracted core, logic
Ramp INL, endpoint fit, 0.35 to 1.15 V                 at most 0.44 mV  0.078 mV    ``ss_cold``          extracted core
Ramp INL, endpoint fit, 0.31 to 1.19 V                 at most 0.44 mV  0.098 mV    ``ss_cold``          extracted core
Ramp INL added by the comparator                       at most 0.05 mV  0.019 mV    ``ff_hot``           extracted core
Deviation with 50 mV p-p 20 MHz on VDD                 at most 0.5 mV   0.29 mV     ``ss_cold``          extracted core
Ramp noise at the end of the window (estimate)         at most 300 uV   125 uV      ``ff_hot``           extracted core
Power while ramping                                    at most 60 uW    25.1 uW     ``tt``               extracted core
Slope drift, −20 to 85 C, code trimmed at 27 C         at most 0.5 %    0.078 %     ``ss_cold``          extracted core (stretch)
DAC DNL at the seven major transitions                 at most 0.5      0.099 step  ``ss_cold``          extracted core
Comparator threshold, 3 sigma                          at most 6 mV     3.55 mV     ``tt``               schematic
Comparator kickback, differential                      at most 0.5 mV   0.20 mV     ``ff_hot``           schematic
Comparator decision time, 1 mV overdrive               at most 20 ns    1.51 ns     ``ss_cold``          schematic
Model against transistors, end-of-window voltage       at most 2.7 mV   0.92 mV     ``ff_hot``           model and extracted core
Model INL at the trimmed code                          at most 0.15 mV  0.055 mV    ``ss_cold``          model
Logic bench failures around the model                  0                0           eleven cases         logic and model
Unknown outputs after reset (Icarus)                   0                0                                logic
Setup slack, slow and fast, 5 % derate                 at least 0 ns    77.57 ns    slow                 routed logic
Hold slack, slow and fast, 5 % derate                  at least 0 ns    0.206 ns    fast                 routed logic
Routing and DRC violations                             0                0                                routed logic
=====================================================  ===============  ==========  ===================  ========================

The noise figure is an estimate from ``.noise`` of the current path at code 64 with flicker, weighted by the 5.0 us
window, plus reset kT/C, because ngspice's devices are silent in a transient. The drift bench holds the reference
current constant over temperature, so the drift of ``iref`` itself adds to its figure. The comparator is a schematic.

The drawn blocks hold their own rows on their extracted netlists (``signoff run signoff/BLOCK.toml``): the DAC's DNL
at its major transitions over 10 samples a corner, 0.304 step against 0.5; the mirror's conductance INL, 0.048 mV
against 0.15 mV; the reset level with the code-127 current, 2.47 mV above ``vstart`` against 5 mV (3.22 mV at 85 C
and 1.71 V); and the array's wiring share, 0.87 % against 1 %.

Trim logic
----------

The stock OpenROAD flow places and routes ``trim_search`` on ``sky130hd`` at 10 MHz (``flow/config.mk``,
``flow/constraint.sdc``), with its timing repaired and judged at the slow (``ss_100C_1v60``) and fast
(``ff_n40C_1v95``) Liberty corners, a 5 % derate and a 0.1 ns hold margin. In the same run it gave 225 cells
(38 flip-flops, without taps and fill) in 2327 um² of cell area on an 80 × 80 um die, setup slack 77.57 ns (slow)
and 79.19 ns (fast), hold slack 0.655 ns (slow) and 0.206 ns (fast), and no routing, DRC, antenna, slew,
capacitance or fanout violation. These are the flow's own OpenROAD figures.

Slope spread before and after trim
----------------------------------

The first ramp of every search runs at code 64, the untrimmed code. The ``macro`` bench reads it before ``sense``
rises and carries its slope to the end of the window (``untrimmed_end_mv``), then reads the trimmed imaging
ramp's end error against ``vref`` (``end_error_mv``). Both come from the same 33 ``macro`` runs of the signoff run
above (the nominal run and 10 mismatch samples at each corner), extracted core with the logic in d_cosim.

===========  ==============================  ===============  ===============================
Corner       Code 64 end against vref (mV)   Slope error (%)  Trimmed end error, largest (mV)
===========  ==============================  ===============  ===============================
``tt``       −13.9 to +3.0 (mean −7.2)       −1.5 to +0.3     3.95
``ss_cold``  −121.5 to −103.3 (mean −114.3)  −13.5 to −11.5   3.62
``ff_hot``   +115.3 to +131.4 (mean +121.7)  +12.8 to +14.6   4.49
===========  ==============================  ===============  ===============================

Across process, supply, temperature and mismatch, the untrimmed slope spreads over 28 % (253 mV at the end of the
window). After trim every run ends within 4.5 mV of ``vref``, inside one step (3.4 mV) plus the comparator's offset
and the DAC's DNL at the decisive transition. The trimmed codes run from 29 (``ff_hot``) to 106 (``ss_cold``).

Curves
------

The curves are made by ``make plots`` from runs of their own on the same netlists (``signoff sim`` of the
``linearity`` and ``noise`` benches, ``make sweep`` and ``make column``), so they repeat the runs above rather than
reading them.

.. image:: ramp_inl.png

Deviation of the trimmed imaging ramp from its endpoint line from 0.35 to 1.15 V, at the three corners (extracted
core). The bow comes from the mirror's output conductance.

.. image:: column.png

Code-density DNL and INL of one 10-bit column on the model's ramp and the transistors' ramp at ``tt`` (code 65).
The transistors' first code is 0.75 LSB short, from the reset switch's charge at release, and the rest of the
column lies within 0.08 LSB of INL from 0.35 to 1.15 V. See the model record for the figures.

.. image:: code_sweep.png

End-of-window voltage and DNL of all 128 codes on the model fitted at −20, 27 and 85 C (``tt``, 1.8 V).

.. image:: noise.png

Output current noise density at code 64 with the output at 1.2 V, ``ff_hot``, with the shares of the mirror, the DAC
and the bench's code buffers (extracted core). Of the current noise integrated over the window in the signoff run,
the mirror carries 53 % (its output device 42 %) and the DAC 47 %.

.. image:: core_layout.png

The four drawn blocks side by side (DAC below, then the mirror, the reset switch and the array).
