Model and its long records
==========================

Model
-----

``model/ramp_source.va`` is the current path as equations, built with OpenVAF by ``make model``. The current
into the ramp is

    I = i0 · (a + Σ b_k·bit_k / 128) · (1 + g·(VDD − vdd_nominal)) · (1 − λ·(V − v_mid)) / (1 + exp((V − knee)/w) / 99) + C_s · dVDD/dt

with v_mid = 0.75 V. Each bit of the code has its own weight b_k, so the model carries the DAC's step errors. The
output conductance λ, the knee, its width w, the static supply gain g and the coupling capacitance C_s are each a
line in code/128 (for example λ = lambda0 + lambda1·code/128). The knee is the ramp voltage at which the current
has fallen 1 % below its straight line.

The ramp node holds the charge c_ramp·u + c_slope·u²/2 + c_curve·u³/3 with u = V − v_mid. While ``rst`` is high
the ramp is tied to ``vstart`` through ``reset_resistance``, so the held level rises with the code's current as on
the transistors. When ``rst`` falls, the model takes the charge ``release_step``·C off the ramp, 0.3 V below the
switching level of its gate, where the switch no longer conducts. The ``decision`` pin goes to VDD when the ramp is
above ``vref`` plus ``threshold``, with a soft edge, and a testbench latches it at the strobe. The code pins are read
with a soft edge of 20 mV. The model is continuous in time and uses no ``cross``, ``timer``, ``transition``,
``idtmod`` or ``absdelay``.

Characterisation
----------------

The ``model`` bench (``benches/model.tcl``) takes every parameter at its own corner from block simulations
through the netlists that signoff supplies, and none from the ramps that it is judged on. The fit is in
``model/fit.tcl``, with its tests in ``tests/measure/model_fit.test``.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block simulation
     - Fit
   * - ``i0``, ``a``, ``b0`` to ``b6``
     - ``ramp_core`` with the ramp held at 0.75 V and the reset switch open, operating points at codes 0, 2^k
       and 127
     - ``a`` and each weight from code 0 and the code of its bit alone. ``i0`` scales the law so that the weights
       add up to the nominal 0.48·127/128, and code 127 checks that the bits add up (``superposition_pa``)
   * - ``lambda0``, ``lambda1``, ``knee0``, ``knee1``, ``knee_width0``, ``knee_width1``
     - The same, swept from 0.35 to 1.15 V in 50 mV steps and on to VDD − 0.1 V in 20 mV steps, at codes 0, 64
       and 127
     - λ from the line through 0.35 to 1.15 V. Knee and width from the logit of the points that lie 0.01 % to
       5 % below that line, then the line again with the knee divided out. The fit stops with an error if no
       point falls 1 % below the line or the knee lies outside the sweep or above VDD
   * - ``supply_gain0``, ``supply_gain1``
     - The same at 0.75 V, codes 0, 64 and 127, at VDD ± 50 mV
     - Relative change of the current per volt
   * - ``supply_coupling0``, ``supply_coupling1``
     - ``.ac`` of the held ramp's current against VDD at 20 MHz, 0.75 V, codes 0, 64 and 127
     - Imaginary part over 2πf
   * - ``c_ramp``, ``c_slope``, ``c_curve``
     - ``.ac`` of the ramp node at 100 kHz, whole macro (reset switch open, sense gate open, no strobe) with the
       column load, code 64, at 0.35, 0.75 and 1.15 V
     - Quadratic through the three
   * - ``reset_resistance``, ``release_step``
     - ``reset_switch``, ``ramp_cap`` and the column load with the code-64 current of the fitted law, gate from a
       kit buffer, one release at 0.5 us
     - Resistance from the level held above ``vstart`` 50 ns before the release. Step from the line through
       the ramp 50 to 450 ns after it, met at the release

Under signoff's start-up file (``ngbehavior=hsa``) the held ramp at codes 0 and 127 needs gmin stepping at every
operating point, about 0.5 s each. The current-path deck gives nodesets for ``iref`` (0.85 V) and the DAC output
(VDD − 0.8 V), which avoids it at every corner. They only guide the solver and change no current.

Comparison
----------

All 128 codes run on the model in one transient, and the trimmed code is the largest code whose model ramp ends
below ``vref``. The bench then runs separate imaging ramps of the macro without logic (sense and strobe low, column
load) and of the model at codes 8, 32, 64, 96, 120 and the trimmed code, and reads each end voltage 5.0 us after
its own release. At the trimmed code it also runs both with the specification's ripple on VDD: a 50 mV p-p, 20 MHz
square wave with 1 ns edges whose operating point is the supply's mean, with every release in the middle of a low
level. The deviation is the largest distance of the rippled ramp from the clean one from 0.35 to 1.15 V, read at
the rippled run's own time points.

The clean transistor ramps use time steps of at most 10 ns, which move the end voltage and the INL by less than
0.002 mV against 1 ns steps. The rippled ramp needs 2 ns between the edges, because 5 and 10 ns read its deviation
0.01 mV high.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Planted fault that it catches
   * - ``model_match``
     - ``end_delta_mv``, the largest difference in end voltage
     - 2.7 mV (the specification's)
     - ``fit_takes_dac_current``
   * - ``model_inl``
     - ``model_inl_mv``, endpoint INL of the model's ramp from 0.35 to 1.15 V at the trimmed code
     - 0.15 mV
     - ``mirror_bias_on_supply``
   * - ``model_inl_match``
     - ``inl_delta_mv``, endpoint INL of the difference between the model's and the transistors' ramps from 0.35
       to 1.15 V at the trimmed code
     - 0.05 mV
     -
   * - ``model_ripple_match``
     - ``ripple_delta_mv``, the model's ripple deviation less the transistors', in size
     - 0.1 mV
     -

A trimmed ramp that does not span 0.35 to 1.15 V leaves the three figures of that range out, and their rows fail,
while the end voltages are still printed.

Results
-------

The ``tt``, ``ss_cold`` and ``ff_hot`` columns come from the ``model`` runs of the clean-clone CI run at commit
74e7db7, and the −20 and 85 C columns from ``make sweep`` (``tt``, 1.8 V) at commit 9d7f30e, whose circuits and
model are the same. All are on the extracted core with the comparator and the top level on schematics. The ``tt``
run of ``make sweep`` gave the same figures as the CI run.

======================================  =========  =========  =========  =========  =========
Figure                                  tt −20 C   tt 27 C    tt 85 C    ss_cold    ff_hot
======================================  =========  =========  =========  =========  =========
``law_i0_ua``                           1.8017     1.8024     1.8030     1.7936     1.8096
``law_a``                               0.76171    0.76185    0.76206    0.76244    0.76169
``law_b0``                              0.48503    0.47985    0.47435    0.48682    0.47223
``law_b3``                              3.8416     3.8433     3.8444     3.8417     3.8432
``law_b6``                              30.702     30.715     30.728     30.701     30.727
``superposition_pa``                    −15.7      9.3        65.2       −121.2     280.3
``lambda_ppm`` (trimmed code)           593.5      477.3      382.8      646.9      326.8
``output_resistance_gohm``              0.930      1.156      1.441      0.753      1.927
``knee_v`` (1 % point)                  1.5039     1.4727     1.4360     1.4153     1.5264
``knee_width_mv``                       49.8       52.9       57.2       48.3       58.3
``supply_gain_pct`` (per volt)          1.701      1.544      1.418      1.726      1.416
``supply_coupling_ff``                  0.487      0.630      1.246      −2.117     3.696
``c_ramp_pf``                           10.115     10.115     10.115     11.445     8.872
``c_change_ff`` (0.35 to 1.15 V)        3.011      3.483      4.795      3.738      3.355
``reset_resistance_ohm``                826.8      961.5      1128.2     1077.1     898.1
``start_mv`` (code 64)                  301.67     301.92     302.22     302.12     301.81
``release_step_mv``                     0.0192     0.0185     0.0173     −0.0126    0.0560
trimmed code                            65         65         65         102        31
``ripple_transistor_mv``                0.0650     0.0743     0.0821     0.0641     0.0956
``ripple_model_mv``                     0.0024     0.0027     0.0047     0.0074     0.0165
``ripple_delta_mv``                     0.0626     0.0715     0.0774     0.0567     0.0791
``inl_delta_mv``                        0.0040     0.0060     0.0133     0.0054     0.0057
``model_inl_mv``                        0.0776     0.0735     0.0810     0.0857     0.0648
``end_delta_mv``                        0.0565     0.1716     0.4959     0.0440     1.6649
======================================  =========  =========  =========  =========  =========

Every row is met at every corner. In the same CI run the planted fault ``fit_takes_dac_current`` moved
``end_delta_mv`` to 908 to 922 mV at the three corners, and ``mirror_bias_on_supply`` moved ``model_inl_mv`` to
2.46 to 3.64 mV. One ``model`` run took 159 s at ``tt`` on one core at commit 9d7f30e, run side by side with other
benches (README). The fitted ``release_step_mv`` is the step of the line through the ramp 50 to 450 ns after the
release against the held level, so it holds the lead of the ramp pin over the columns behind their 2 kOhm as well
as the switch's charge. The ``reset_switch`` configuration reads the charge alone, with no current flowing.

The model has two known limits:

- The ramp node's capacitance rises by about 1.5 % between 1.15 and 1.55 V, as the output cascode approaches the
  edge of saturation, while the model's capacitance is fitted from 0.35 to 1.15 V. At ``ff_hot`` the model's
  ramp at code 120 (1.534 V) therefore ends 1.66 mV high in the CI run, which is the worst ``end_delta_mv``. In a
  run before the reset switch and comparator were resized, every end below 1.3 V agreed within 0.2 mV. Above about 1.45 V at ``ff_hot`` the comparator's sense gate, whose well is tied to
  ``vref``, also starts to conduct into ``vref`` (7 nA at 1.52 V).
- The current path's admittance to VDD passes through a resonance near 20 MHz, so the coupling taken at 20 MHz is
  small and changes sign with the code (5.1, 1.8 and −4.6 fF at codes 0, 64 and 127 at ``tt``). The transistors'
  deviation under the ripple comes mostly from the 1 ns edges, through about 15 fF at 100 MHz. The model's
  deviation is therefore a few percent of the transistors', and ``model_ripple_match`` holds only because the
  transistors' own deviation is at most 0.10 mV.

Code sweep over temperature (``make sweep``)
--------------------------------------------

``make sweep`` (at commit 9d7f30e) runs the ``model`` bench at ``tt`` and 1.8 V at −20, 27 and 85 C (``benches/sweep_corners.toml``),
which fits the bit weights at each temperature, and ``measure/code_sweep.tcl`` reads the end voltages of all 128
codes on that model (``model_ends.txt`` of each run). Every figure below comes from the model.

===========  ===============  ==================  ==========  ==============  =============
Temperature  Mean step (mV)   Worst DNL (steps)   Monotonic   End range (V)   Code at vref
===========  ===============  ==================  ==========  ==============  =============
−20 C        3.3437           −0.0786 (code 64)   yes         0.980 to 1.404  65.88
27 C         3.3450           +0.0197 (code 8)    yes         0.980 to 1.405  65.65
85 C         3.3444           +0.0788 (code 8)    yes         0.981 to 1.406  65.42
===========  ===============  ==================  ==========  ==============  =============

The DNL is the DAC's, from the fitted bit weights. The three series bits (0 to 2) move with temperature against
the parallel ones, so at −20 C the codes where bit 3 and above take over step short and at 85 C long. The worst
is 0.08 step. The trimmed code moves by half a code from −20 to 85 C.

.. image:: code_sweep.png

Code density of one column (``make column``)
--------------------------------------------

One 10-bit column counts 1024 counts across the 5.0 us window and stops at the first count after the ramp passes
the pixel level (``measure/column.tcl``, 256 levels a code). The counter starts at the ramp's own release, where its
reset line falls through half the supply (``rst`` of the model, the buffered ``rst`` of the transistors). Codes 0 and
1023 hold the levels beyond the ramp's ends, and the first and last codes (1 and 1022) are left out of the mean
width and the endpoint fit, as in the usual histogram test, and printed alone. The column is fed by the model's
and the transistors' imaging ramps at the trimmed code (65) from one ``make column`` run at ``tt`` at commit 9d7f30e (``signoff sim``
of the ``model`` bench, extracted core).

==========================  ===========  ===========  ==============  ================  ========
Ramp                        First code   DNL (LSB)    INL, codes      INL, 0.35 to      Missing
                            (LSB)                     2 to 1021       1.15 V
==========================  ===========  ===========  ==============  ================  ========
model                       0.977        −0.003       0.108           0.086             0
transistors (extracted)     1.036        +0.016       0.111           0.078             0
==========================  ===========  ===========  ==============  ================  ========

Both first codes are within 0.04 LSB of a whole code, since the minimum-length reset switch steps the ramp by
about 0.1 mV at release. With the earlier w=3 l=0.5 switch the model's first code was 0.33 LSB, short by its
0.59 mV release step. The transistors' largest DNL (code 2) is the end of the start transient. The INL of both
ramps is the bow of the mirror's output conductance.

.. image:: column.png
