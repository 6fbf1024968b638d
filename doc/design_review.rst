Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second review of the plan added three cases later. Each finding below was shown with a failing case. The table gives the fix that was made and the test or run that covers it in this project, or the pending row that stands until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Reset rose on the strobe edge of a 55-clock cycle. The reset switch pulls the ramp down by 16 mV/ns or more while the latch integrates, so a ramp 10 to 20 mV above ``vref`` reads low and the search settles high.
     - serious
     - 56-clock cycle. ``ramp_rst`` rises one clock after ``strobe``, and ``sense`` and ``strobe`` fall on that edge.
     - ``macro`` prints ``strobe_rise_mv``, the rise of the last search ramp from the strobe's rising edge to its falling edge, held by the row ``strobe_hold``. The logic testbench (``make logic-test``) fails if ``ramp_rst`` rises while ``strobe`` is high.
   * - The noise was taken as reset kT/C alone. One device carrying 1.8 uA gives 120 uV over the window in weak inversion, and a 1:1 mirror with small devices reaches 316 uV.
     - serious
     - Noise budget, 4:1 mirror, 2.0 uA reference, minimum overdrive and area for the output device, the fixed leg and the reference diode.
     - ``noise`` at every corner, with the DAC and the reference diode in the bench and each device's share in its log.
   * - The top of the trim range had 0.1 % to 1.5 % of margin at the high capacitance corner, so the search could pin at code 127 while the end error still passed.
     - serious
     - Trim law 0.76 + 0.48·code/128, unit sides of 10 um or more, ``range_error`` output.
     - Row ``range_margin`` (at least 4 codes) at every corner. The crossing corners (slow MOS with low capacitance, fast MOS with high capacitance) are still to be run and stand in the pending list.
   * - The comparator's input capacitance alone gave 0.15 to 0.30 mV of INL, while its offset needs a large input pair.
     - serious
     - Sense transmission gate, closed only for the last 2 clocks of the window, with the latch input held at ``vref`` before that.
     - The ``comparator`` bench prints the capacitance change that the ramp sees from 0.35 to 1.15 V. The ``linearity`` run without the comparator stands in the pending list.
   * - Kickback on an undecoupled ``vref`` behind 1 kOhm dips it by 8 to 20 mV, and the search lands that much low.
     - serious
     - MIM capacitor on ``vref`` inside the macro, ``vref`` driven through its source impedance in every bench.
     - ``comparator`` prints the kick on each input. ``macro`` holds the end error at every corner and over mismatch (row ``end_error``).
   * - CI time was undercounted at 70 core-minutes for what came to 150 to 250.
     - serious
     - ``macro`` ends at the verification strobe, planted faults aim at rows that run once, and each bench's run time is measured.
     - The README's table of bench run times. ``.ci/run`` prints its own run time.
   * - A field reset after the fuses were loaded returned the code to 64, so the ramp ran untrimmed until software loaded the fuses again.
     - moderate
     - ``fuse_valid`` is a level. At reset release the code is ``fuse_code`` when it is high.
     - The logic testbench resets with ``fuse_valid`` high and then runs one ramp with the fused code.
   * - Rows that the specification sets on extracted transistors (INL, supply ripple, model agreement) are judged on schematics, and a DRC or LVS error in a drawn block would pass every row.
     - serious
     - A configuration of kind ``analog`` for the drawn blocks, with DRC, LVS and the extracted benches.
     - Not built yet. The layout stands in the pending list, and every row is marked as met on the schematic until then.
   * - A tester that holds ``trim`` high until ``done`` restarts the search and fuses a trial code.
     - serious
     - ``trim`` and ``ramp_go`` act on a rising edge, accepted only when idle. ``done`` and the code hold until the next accepted request or a reset.
     - The logic testbench holds ``trim`` and ``ramp_go`` high and checks that nothing restarts.
   * - The supply bench ran one ripple phase. The deviation depends on where in the 50 ns period the reset is released, and one phase can show half of the worst.
     - moderate
     - ``supply`` runs six phases of the square wave against the release, including a rising and a falling edge 1 ns before and after it, and prints the largest deviation.
     - ``supply`` at every corner. Its post log lists each phase.
