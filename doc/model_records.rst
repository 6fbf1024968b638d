Model and its long records
==========================

Model
-----

``model/ramp_source.va`` is the current path as equations, built with OpenVAF by ``make model``.
The output current is

    I = i0 · (a + b·code/128) · (1 + supply_gain·(VDD − vdd_nominal)) · (1 − lambda·(V − v_mid)) / (1 + exp((V − knee)/knee_width))

with i0 = 1.8 uA, v_mid = 0.75 V, lambda = lambda0 + lambda1·code/128 and knee = knee0 + knee1·code/128.
The ramp node is one capacitance (``c_ramp``), held at ``vstart`` plus ``start_offset`` while ``rst`` is high.
The ``decision`` pin goes to VDD when the ramp is above ``vref`` plus ``threshold``, with a soft edge, and a
testbench latches it at the strobe. The code pins are read with a soft edge of 20 mV. The model is continuous in
time and uses no ``cross``, ``timer``, ``transition``, ``idtmod`` or ``absdelay``.

The ``model`` bench (``benches/model.tcl``) fits every parameter at its own corner from three simulations of the
extracted core, through the netlists that signoff supplies:

#. The current into the ramp held by a source from 0.35 to 1.55 V, at codes 0, 64 and 127, in 20 mV steps at the
   corner's supply and in 100 mV steps at 50 mV above and below it (``ramp_core`` with the reset switch open).
   The trim law comes from the current at 0.75 V, lambda from a line through 0.35 to 1.15 V, and the knee from
   the points that fall more than 0.1 % below that line. The supply gain is the mean over the three codes.
#. One imaging ramp of the macro without logic at code 64 (sense gate open, no strobe), with the column load.
   The line through the ramp from 0.35 to 1.15 V gives ``c_ramp`` (the code-64 current of the law over its slope)
   and the start level (the line's value at the buffered release).
#. Imaging ramps of the transistors and of the model, in separate runs, at the code that the fitted law trims
   and 16 codes either side. The bench prints the largest difference in end voltage 5.0 us after release
   (``end_delta_mv``, row ``model_match``) and the endpoint INL of the model's ramp at the trimmed code from 0.35
   to 1.15 V (``model_inl_mv``, row ``model_inl``, at most 0.15 mV, the mirror's share of the INL budget).

The fit is in ``model/fit.tcl``, with its tests in ``tests/measure/model_fit.test``.

The codes 0 and 127 need gmin stepping at every point of a dc sweep under signoff's start-up file
(``ngbehavior=hsa``), about 0.15 s a point, so the supply's ends are swept in 100 mV steps. A whole model run
takes about 47 s at ``tt`` on one core.

Fitted parameters
~~~~~~~~~~~~~~~~~

The three ``tt`` columns come from ``make sweep`` on 2026-12-21 (``signoff sim`` of the ``model`` bench on the
extracted core, typical process at 1.8 V). The ``ss_cold`` and ``ff_hot`` columns come from the ``model`` bench in
``signoff run signoff/begonia_ramp.toml`` on the same day, which gave the same ``tt`` figures.

======================  =========  =========  =========  =========  =========
Parameter               tt −20 C   tt 27 C    tt 85 C    ss_cold    ff_hot
======================  =========  =========  =========  =========  =========
a                       0.76236    0.76286    0.76335    0.75969    0.76577
b                       0.48043    0.48063    0.48079    0.47829    0.48256
lambda at trim (ppm/V)  607.6      493.3      420.0      666.1      336.5
output resistance (GΩ)  0.905      1.118      1.313      0.731      1.870
knee at trim (V)        1.731      1.727      1.716      1.643      1.809
knee width (mV)         49.9       55.5       60.8       50.5       60.1
supply gain (%/V)       1.704      1.557      1.434      1.726      1.430
c_ramp (pF)             10.117     10.117     10.117     11.447     8.873
start level (mV)        301.02     301.31     301.71     301.39     301.26
trimmed code            66         65         65         102        31
model INL (mV)          0.0489     0.0404     0.0365     0.0548     0.0275
end_delta_mv            0.190      0.256      0.337      0.148      0.922
======================  =========  =========  =========  =========  =========

The kit's MIM model has no temperature coefficient, so ``c_ramp`` is the same at the three temperatures.

Code sweep over temperature (``make sweep``)
--------------------------------------------

The ``model`` bench is run at ``tt`` and 1.8 V at −20, 27 and 85 C (``benches/sweep_corners.toml``), and all 128
codes are then run on the model fitted at each temperature, one imaging ramp each in one transient
(``model/sweep.tcl``). ``measure/code_sweep.tcl`` reads the end voltages.

===========  ===============  ==================  ==========  ==============  =============
Temperature  Mean step (mV)   Worst DNL (steps)   Monotonic   End range (V)   Code at vref
===========  ===============  ==================  ==========  ==============  =============
−20 C        3.3371           −0.0024 (code 126)  yes         0.979 to 1.403  66.13
27 C         3.3374           −0.0052 (code 127)  yes         0.980 to 1.404  65.87
85 C         3.3360           −0.0105 (code 127)  yes         0.981 to 1.405  65.60
===========  ===============  ==================  ==========  ==============  =============

The model's law is linear in the code, so its DNL shows only the knee, at the top codes where the ramp ends
above 1.4 V. The DAC's own DNL at the major transitions is held by the ``dac_dnl`` row and the ``trim_dac``
configuration on transistors. The trimmed code moves by half a code from −20 to 85 C, which is 0.2 % of slope.

.. image:: code_sweep.png

Code density of one column (``make column``)
--------------------------------------------

One 10-bit column counts 1024 counts across the 5.0 us window from the release of ``rst`` and stops at the first
count after the ramp passes the pixel level (``measure/column.tcl``, 256 levels a code). It is fed by the model's
imaging ramp and by the transistors' imaging ramp at the trimmed code (65) at ``tt``, both from the same ``model``
run.

==========================  ===========  ==============  ================  ==============  ========
Ramp                        DNL (LSB)    INL, all codes  INL, 0.35–1.15 V  Worst code      Missing
==========================  ===========  ==============  ================  ==============  ========
model                       −0.007       0.057           0.049             560             0
transistors (extracted)     −0.749       0.749           0.077             1 (DNL), 2      0
==========================  ===========  ==============  ================  ==============  ========

The transistors' first code is 0.75 LSB short. When the reset switch opens, its channel charge pulls the ramp
down by about 0.6 mV within 1 ns, so the ramp crosses the first levels late. Every later code lies within
0.04 LSB of its width, and inside the specification's range (codes 57 to 967) the INL is 0.077 LSB (0.068 mV),
in line with the ``inl`` row. The endpoint fit over all codes carries the first code's offset across the whole
column, so the all-codes figure is that offset. The model has no term for the pedestal, which is why its first
code is whole.

.. image:: column.png
