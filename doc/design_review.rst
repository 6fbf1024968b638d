Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second review of the plan added three cases later, a review of the first whole macro and of the layout and model plan added six more, and a review of the signed-off macro, which read its netlists, benches, waveforms, model and documents and reran two figures with more samples, added the ten at the end of the table. The last three of them, on the production check and the power-up wait, were built after the other seven. The ten at the very end are the other findings of that review and of the next one (the modes, the model's supply path and the skewed process corners). Five of them are met, the skewed corners' is built with one aim not met, and the others, on the model's supply path, are not built yet. Those not met stand in ``signoff/pending``. Each finding below was shown with a failing case. The table gives the fix that was made and the test or run that covers it in this project.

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
     - Row ``range_margin`` (at least 4 codes) at every corner, and ``macro`` at the crossing corners (slow MOS with low capacitance, fast MOS with high capacitance among them), recorded in the crossing-corner record.
   * - The comparator's input capacitance alone gave 0.15 to 0.30 mV of INL, while its offset needs a large input pair.
     - serious
     - Sense transmission gate, closed only for the last 2 clocks of the window, with the latch input held at ``vref`` before that.
     - The ``comparator`` bench prints the capacitance change that the ramp sees from 0.35 to 1.15 V. ``linearity`` runs the macro and a copy without the comparator side by side, and the row ``comparator_inl`` holds the difference in INL to 0.05 mV.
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
     - ``trim_dac``, ``ramp_mirror``, ``reset_switch`` and ``ramp_cap`` are drawn, each with a configuration of kind ``analog``. The whole-macro configuration simulates their extracted netlists.
     - ``drc``, ``lvs`` and the block row in each block configuration. Every specification bench runs on the extracted core. The planted fault ``ramp_cap_dummy_live`` must fail ``lvs``.
   * - A tester that holds ``trim`` high until ``done`` restarts the search and fuses a trial code.
     - serious
     - ``trim`` and ``ramp_go`` act on a rising edge, accepted only when idle. ``done`` and the code hold until the next accepted request or a reset.
     - The logic testbench holds ``trim`` and ``ramp_go`` high and checks that nothing restarts.
   * - The supply bench ran one ripple phase. The deviation depends on where in the 50 ns period the reset is released, and one phase can show half of the worst.
     - moderate
     - ``supply`` runs six phases of the square wave against the release, including a rising and a falling edge 1 ns before and after it, and prints the largest deviation.
     - ``supply`` at every corner. Its post log lists each phase.
   * - ``sense`` and ``strobe`` acted on every ramp. On an imaging ramp the sense gate stepped the ramp by about 0.2 mV at 1.164 V and bent its top 40 codes by 1.3 to 1.5 mV, and the strobe's kick dipped it 9 mV after the window. The INL row from 0.35 to 1.15 V could not see it.
     - serious
     - Imaging ramps (``ramp_go``) leave ``sense`` and ``strobe`` low. The end-of-window row is read on the imaging ramp.
     - ``linearity`` runs its fine ramp as an imaging ramp and prints ``full_inl_mv`` from 0.31 to 1.19 V, held by the row ``full_inl`` (at most 0.44 mV). With the gate closing as before, the same run at ``tt`` read 0.96 mV. The logic testbench fails if ``sense`` or ``strobe`` rises during an imaging ramp, and ``cosim`` counts their edges during one (row ``cosim_imaging_strobes``).
   * - The model was to be characterised on current alone, so the ramp node's capacitance and the start level at each corner came from no simulation, and a knee fitted up to 1.15 V missed code 127's end near 1.56 V.
     - serious
     - The ``model`` bench takes the capacitance and the start level at each corner from block simulations (an ``.ac`` of the ramp node and a release of the reset switch), and the current up to VDD − 0.1 V. A first fix took them from an imaging ramp, which the review below found could not fail.
     - ``model`` at every corner, with separate transistor and model imaging ramps at codes 8, 32, 64, 96, 120 and the trimmed code (row ``model_match``, at most 2.7 mV).
   * - The sense gate shares 0.25 pF held at ``vref`` with the ramp, which moves the end voltage by +6 to -10 mV away from the trimmed code. No model term carried it.
     - serious
     - Solved by the fix above, because imaging ramps leave the gate open. On a search ramp the sharing pulls the ramp toward ``vref`` and never across it.
     - ``macro`` reads the end error on an imaging ramp. ``model`` compares the model with the transistors on imaging ramps 16 codes either side of the trimmed code, and ``logic`` runs the search around the model over eleven cases with known codes (rows ``logic_bench`` and ``logic_reset``).
   * - CI time grows once extracted netlists replace schematics, since every extracted device is simulated, dummies included. A full dummy ring round the DAC adds about 110 devices to the 334 of the macro.
     - serious
     - Dummies only where the matching needs them. One extracted ``macro`` run timed as soon as ``trim_dac`` extracted.
     - The DAC has 17 dummy slots (51 devices) on its long sides and one row end. One ``macro`` run at ``tt`` on one core took 46 s on schematics and 71 s with the first extracted DAC. The README's time table and the run time that ``.ci/run`` prints.
   * - Two planned block rows could not fail. A MIM array has the same capacitance at 0.35 and 1.15 V, and a 1.6 kOhm switch settles 10 pF in 31 time constants.
     - moderate
     - ``ramp_cap`` prints its wiring share against 36 kit units in the same bench. ``reset_switch`` holds the reset level within 5 mV of ``vstart`` with the code-127 current flowing.
     - Rows ``wiring_share`` and ``reset_level`` in the block configurations. The planted live dummy raises the wiring share to 3.5 to 3.7 % and fails ``lvs``.
   * - The mirror's floorplan had an n-well and a VDD ring but no p-tap for its NMOS bias sink, so LVS would see an untied substrate. The DAC array fails the same way without its own ring.
     - moderate
     - A p-tap ring to VSS round the mirror's NMOS sink and round the DAC array.
     - ``lvs`` in the ``ramp_mirror`` and ``trim_dac`` configurations.
   * - The reset switch (w=3, l=0.5) was made long for a leakage that an off device at Vgs = −0.3 V does not have. Its channel charge stepped the ramp down at release by 0.46 mV (``ss_cold``) to 0.84 mV (``ff_hot``), up to one LSB, so the first column code was 0.75 LSB short.
     - serious
     - A minimum-length switch, w=1.1 l=0.15. Its bench loads it with the array and the column load.
     - Row ``release_step`` (at most 0.2 mV) in the ``reset_switch`` configuration at every corner, beside ``reset_level`` and ``reset_level_hot_low``. ``make crossings`` for the switch.
   * - The comparator bench put one 10 pF MIM on ``ramp``. During the 1 to 2 ns decision the ramp shows only the 8.5 pF array, because the columns sit behind 2 kOhm. With the real load the kick was 0.69 mV (``tt``), 1.06 mV (``ff_hot``) and 0.44 mV (``ss_cold``) against the 0.5 mV row, which read 0.20 mV.
     - serious
     - The comparator bench drives ``ramp_cap`` and the column load. The ``vref`` decoupling is 36 units of the array's own MIM unit, so it matches the array over the capacitance corners.
     - Row ``comparator_kick`` at every corner, in the whole-macro configuration and in the comparator's own on its extracted netlist, and the ``comparator`` bench at the crossing corners, fast and cold at 1.89 V among them, before and after drawing (crossing-corner record). The drawn comparator's ``vref`` decoupling sits behind 1 kOhm, which held the kick at the fast, hot, low-supply crossing to 0.19 mV (crossing-corner record, commit 98d0452).
   * - The comparator's offset row read 3.5 mV at 3 sigma from 10 samples at ``tt``. Over 30 samples at each corner sigma was 1.8, 1.7 and 2.0 mV, so 3 sigma was 6.3 mV at ``ff_hot``, over the 6 mV row.
     - serious
     - Latch NMOS doubled (w=8 l=0.5), input pair 18 um², slower tail, longer sense-gate NMOS and precharge devices, and two array units as each reservoir.
     - Row ``comparator_offset`` over 30 samples at each corner, in the whole-macro configuration and, since the comparator is drawn, in its own configuration on its extracted netlist, and a second seed run once before and once after drawing (failure log, datasheet).
   * - The supply bench started the square wave at its low level, so the rippled runs stepped the mean supply by 25 mV just before release, and the slow ``iref`` line turned the step into most of the 0.28 mV reported. A real supply step at the start of a conversion moves the ramp the same way, and no row covered it.
     - serious
     - The square wave starts from its mean, where the operating point is solved, so the clean and rippled runs differ by the ripple alone. The DAC is folded into a 2 × 32 slot array, its sinks drain into nodes held by cascodes, so no net beside the gate line follows VDD, and the VSS ring lies between the array and the switch row. The extracted coupling from VDD-following nets onto the gate line, the ``iref`` net and the level-shift resistor fell from 84.65 fF to 0.43 fF (``signoff extract`` of both drawings, in the work for commit d59ea4d). The mirror's bias sink, which runs near triode and coupled the step into the gate line through its 46 um² of gate, is now 2.8 um².
     - ``supply`` at every corner (row ``supply_ripple``). A copy whose wave started 10 us before release read the same figure within 0.002 mV at ``tt`` (failure log). Row ``vdd_step`` at every corner: a 50 mV step with 1 ns edges at release, down and up, from steady state, with the bench's 100 MOhm reference (0.358, 0.412 and 0.351 mV at ``tt``, ``ss_cold`` and ``ff_hot`` in the clean-clone CI run at 71fda2c, against 1.33 to 1.73 mV before). It is run once at every crossing (crossing record).
   * - The model took its capacitance and start level from an imaging ramp at code 64 and was judged on ramps within 16 codes of it. With every current scaled by 2 the fitted capacitance doubled, and the compared ends moved by 0.19 mV against 2.7 mV, so ``model_match`` could not fail on a wrong current scale.
     - serious
     - Every model parameter comes from a block simulation: the DC current path for the bit weights, the output conductance, the knee and the static supply term, an ``.ac`` against VDD for the supply coupling, an ``.ac`` of the ramp node for the capacitance, and one release of the reset switch for the start level and the release step. The comparison runs at codes 8, 32, 64, 96, 120 and the trimmed code.
     - ``model_match`` at every corner, and the planted fault ``fit_takes_dac_current`` (the fit takes the DAC's output current, four times the ramp current), which must fail it.
   * - No comparison tested the output resistance, the knee or the supply term. The knee was fitted beyond the swept data, the supply term was static (0.0016 mV of ripple against 0.28 mV on transistors), and a straight-line law made the 128-code sweep's DNL a property of the equation.
     - serious
     - One weight a bit in the law, the current swept to VDD − 0.1 V with the knee bounded inside the sweep, and a supply coupling term. The sweep is fitted with the bit weights at each temperature.
     - Rows ``model_inl_match`` (INL of the difference of the model's and the transistors' ramps, at most 0.05 mV) and ``model_ripple_match`` (within 0.1 mV) at every corner, and ``make sweep`` in the model record.
   * - The column's code density averaged the first code's width, set by the release step and the range end, into every other code, which tilted the INL by 0.75 LSB across the column, and its counter started at a fixed 0.5 us rather than at the ramp's release.
     - moderate
     - The counter starts at the ramp's own release, and the first and last codes are left out of the average width.
     - ``make column``, recorded in the model record with the first code's width.
   * - The tester procedure read the 10 pF internal ramp with a voltmeter 5.0 us after release, which neither samples one instant nor leaves the slope alone.
     - serious
     - A two-ramp check of the present code by the macro's own comparator (``check``, ``check_pass``). The tester procedure trims, burns the fuses, resets with ``fuse_valid`` high and checks.
     - The ``logic`` bench's check cases around the model (row ``logic_bench``), the Icarus testbench (``make logic-test``), and the datasheet's tester procedure.
   * - A check that repeats the decisions at c and c + 1 fails about 4 % of good parts on noise alone, because the crossing can lie anywhere within the 3.4 mV step and the noise is 125 uV rms.
     - serious
     - The check decides at c − 1 and c + 2, one step of guard on each side of the crossing, and restores c. It fails at codes 0, 126 and 127.
     - ``logic`` cases with known answers from the model: a trimmed code and codes one away pass, codes two away fail, and codes 0, 126 and 127 fail on models whose two decisions alone would pass. A check raised during a search is ignored.
   * - The gates on the ``iref`` line settle slowly after ``iref`` appears, so a search requested 3 clocks after reset release decides its top bit with the DAC nearly off, and an ``ff_hot`` part that needs code 29 ended at 64.
     - serious
     - Requests are dropped for a wait after reset release, which the datasheet states. The plan's 256 clocks proved short, because the DAC's bit-0 sink (24 devices of l=20 in series) holds the line back for tens of microseconds, and the wait is 512 clocks (51.2 us).
     - Rows ``powerup_code`` and ``powerup_first_ramp`` at every corner: the ``powerup`` bench starts the whole macro from VDD and ``iref`` at zero, raises ``trim`` inside the wait and at its end, and compares the code and the first ramp with a second search. The ``logic`` bench's ``power_up_wait`` case and the Icarus tests of the wait's last dropped and first accepted edge.
   * - ``gain`` applied at the next reset changes between the two ramps of a CDS pair, and a search at ×4 ends near 0.525 V and pins at code 127.
     - serious
     - The gain at acceptance holds to the end of the ramp or pair. Search and check always at ×1. While idle, with the ramp held in reset, the gain follows the synchronised ``gain_select``, so a gain set 2 us ahead has settled in the mirror by the release.
     - ``logic`` cases ``pair_gain_held`` (``gain_select`` moved inside a pair), ``search_at_x4`` and ``check_at_x4`` (the search finds the ×1 code), ``imaging_gain``, ``reset_in_pair`` and ``pair_in_search``, each judged on every ramp's gain, and the Icarus testbench's clock-by-clock pairs at every gain.
   * - The ×4 INL range (0.35 to 0.55 V) lay above a ramp that ends at 0.525 V.
     - serious
     - Range 0.3 V + (0.05 to 0.85 V)/gain.
     - Rows ``gain_inl_x2`` (0.325 to 0.725 V, 0.22 mV) and ``gain_inl_x4`` (0.3125 to 0.5125 V, 0.11 mV) at every corner, on trimmed ramps of the ``linearity`` bench.
   * - The model's supply coupling is one capacitance fitted at 20 MHz, where a direct capacitance and a lagging path cancel, so a model with no supply path meets ``model_ripple_match``.
     - serious
     - An admittance to VDD fitted over 10 kHz to 1 GHz, as a direct capacitance plus first-order paths.
     - Not built yet (``model_supply_path`` in ``signoff/pending``).
   * - A row on the ratio of peak deviations cannot tell a right model from a wrong one, and a model with one lumped capacitance including the columns makes each spike 10 to 15 % low.
     - serious
     - The rms of the difference of the two deviation waveforms, at most 30 % of the transistors' rms. The model holds the macro's own capacitance and its benches attach the column load.
     - Not built yet (``model_supply_path``).
   * - Fitting the ramp capacitance up to VDD − 0.1 V reaches the knee, and a cubic through the whole sweep gives a model INL of 0.38 to 1.25 mV.
     - serious
     - The capacitance is fitted from 0.35 to 1.15 V, and any triode term is zero below the knee.
     - ``model_inl_match`` (0.05 mV) at every corner, met in the CI run at a32f17b (0.006 mV at ``tt``).
   * - The admittance measured on the current path alone misses the other couplings of the ramp node to VDD, the sense gate's among them.
     - serious
     - The ``.ac`` drives VDD with the ramp node held and every block on it.
     - Not built yet (``model_supply_path``).
   * - Three fit codes cannot carry the code dependence of the supply coupling, because each bit's switch gates ride on buffered VDD.
     - moderate
     - The admittance fitted at codes 0, 2^k and 127.
     - Not built yet (``model_supply_path``).
   * - The field-retrim section asked for a histogram stimulus of 22 ppm and judged the INL at ×1 only.
     - moderate
     - Stimulus error identification with a shift added after the stimulus, and the decision taken once the gain rows measure the INL at every gain.
     - The gain INL rows put the INL at every gain far below a quarter of that gain's LSB (datasheet, Analog gain), so no field-retrim table is planned.
   * - The crossings crossed temperature, supply and passives but not the two transistor types. With fast NMOS and slow PMOS at 85 C and 1.71 V the imaging ramp bent above about 1.05 V.
     - serious
     - fs and sf crossings at −20 C and 85 C, each at 1.71 V and 1.89 V. The mirror was redrawn: segments at half the current density, weak-inversion standard-vt cascodes and a standard-vt bias diode that tracks them.
     - The crossing runs with the eight skewed corners (the crossing record): the code-127 current falls at most 0.157 % (``fs_hot_low``). ``full_inl`` read 0.194 mV there at 5c17e75 and 0.177 mV at d59ea4d, over the aim of 0.15 mV (0.252 mV before), and stands in ``signoff/pending`` as ``skewed_full_inl``. The mirror configuration's ``headroom_code127`` row at every gain and the whole macro's ``mirror_headroom`` row hold the three corners in CI.
   * - The VDD-step row counted only the slow path through the ``iref`` line, while the ramp current's static sensitivity to VDD alone moves a trimmed ramp by 0.6 to 0.73 mV at 1.15 V for a 50 mV step.
     - serious
     - The DAC's switches drain into a node held near 0.5 V by a low-vt cascode, the dump switches into a second one, and the fixed leg straight into the first, so no sink drain follows VDD. The cascodes' gates sit 0.29 V above the sinks' gate line, across a poly resistor carrying the ``iref`` current.
     - Row ``static_sensitivity`` at every corner, with an ideal reference, and the bench reference's figure printed beside it (0.098, 0.103 and 0.127 %/V at ``tt``, ``ss_cold`` and ``ff_hot``, and 0.60 to 0.63 %/V with the bench's reference, in the clean-clone CI run at 71fda2c, against 1.06 to 1.21 %/V before). It is run once at every crossing (crossing record).
