Crossing corners
================

CI holds every row at ``tt``, ``ss_cold`` (slow, 1.71 V, -20 C, high R and C) and ``ff_hot`` (fast, 1.89 V, 85 C, low R and C). The specification's ranges allow other combinations, and these were run once, outside CI, before the corners were counted as closed. The figures below come from the drawn core, extracted, with the comparator and the top level on schematics, as in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
   * - ``ss_cold_high``
     - slow
     - 1.89 V
     - -20 C
     - high
   * - ``ss_hot_low``
     - slow
     - 1.71 V
     - 85 C
     - high
   * - ``ff_hot_low``
     - fast
     - 1.71 V
     - 85 C
     - low
   * - ``ss_low_rc``
     - slow
     - 1.71 V
     - -20 C
     - low
   * - ``ff_high_rc``
     - fast
     - 1.89 V
     - 85 C
     - high
   * - ``ff_cold_high``
     - fast
     - 1.89 V
     - -20 C
     - low
   * - ``fs_cold_low``
     - fast NMOS, slow PMOS
     - 1.71 V
     - -20 C
     - high
   * - ``fs_cold_high``
     - fast NMOS, slow PMOS
     - 1.89 V
     - -20 C
     - low
   * - ``fs_hot_low``
     - fast NMOS, slow PMOS
     - 1.71 V
     - 85 C
     - high
   * - ``fs_hot_high``
     - fast NMOS, slow PMOS
     - 1.89 V
     - 85 C
     - low
   * - ``sf_cold_low``
     - slow NMOS, fast PMOS
     - 1.71 V
     - -20 C
     - high
   * - ``sf_cold_high``
     - slow NMOS, fast PMOS
     - 1.89 V
     - -20 C
     - low
   * - ``sf_hot_low``
     - slow NMOS, fast PMOS
     - 1.71 V
     - 85 C
     - high
   * - ``sf_hot_high``
     - slow NMOS, fast PMOS
     - 1.89 V
     - 85 C
     - low

The corners are in ``benches/crossing_corners.toml``. ``make crossings`` appends them to a copy of each configuration under ``build/crossings/`` and runs, for each pair of configuration and bench, one ``signoff sim build/crossings/CONFIG.toml BENCH --corner ss_cold_high,ss_hot_low,ff_hot_low,ss_low_rc,ff_high_rc`` with no mismatch, except the DAC's row, which keeps its 10 samples a corner. The runs recorded here were made on 2026-12-20 with ``make crossings CROSSING_CORES=7``. ``supply`` joined the list after that run and was run once by the same command line. ``drift`` was not run, because it sets its own temperatures.

Results of the first run
------------------------

Every row was met at every crossing corner. The reset switch was mended on the way (below). This run predates the
minimum-length reset switch, the comparator resized for its offset and the bench loads of the comparator and the
DAC, so the rows of those blocks were run again (next section). ``ff_cold_high`` was not part of it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Where
     - Range over the five corners
   * - ``function``, end error of the macro with its logic
     - at most 18 mV
     - 1.655 mV
     - ``ff_hot_low``
     - 0.245 to 1.655 mV
   * - ``settle``
     - at most 8 ramps
     - 7
     - every corner
     - 7
   * - ``range_margin``
     - at least 4 codes
     - 25 codes
     - ``ss_cold_high`` and ``ss_hot_low``
     - 25 to 34 codes
   * - ``strobe_hold``
     - at least 5 mV
     - 8.06 mV
     - ``ff_hot_low``
     - 8.06 to 11.08 mV
   * - ``power``
     - at most 60 uW
     - 27.2 uW
     - ``ff_high_rc``
     - 23.5 to 27.2 uW
   * - ``inl``
     - at most 0.44 mV
     - 0.107 mV
     - ``ff_hot_low``
     - 0.065 to 0.107 mV
   * - ``full_inl``
     - at most 0.44 mV
     - 0.182 mV
     - ``ff_hot_low``
     - 0.080 to 0.182 mV
   * - ``comparator_inl``
     - at most 0.05 mV
     - 0.019 mV
     - ``ss_low_rc``
     - 0.014 to 0.019 mV
   * - ``supply_ripple``
     - at most 0.5 mV
     - 0.305 mV
     - ``ss_low_rc``
     - 0.258 to 0.305 mV
   * - ``noise`` (estimate from ``.noise``)
     - at most 300 uV
     - 124.3 uV
     - ``ff_hot_low``
     - 93.0 to 124.3 uV
   * - ``dac_dnl``, through the mirror
     - at most 0.5 step
     - 0.099 step
     - ``ss_low_rc``
     - 0.063 to 0.099 step
   * - ``mirror_conductance_inl``, code 127
     - at most 0.15 mV
     - 0.106 mV
     - ``ff_hot_low``
     - 0.051 to 0.106 mV
   * - ``comparator_kick``
     - at most 0.5 mV
     - 0.431 mV
     - ``ff_hot_low``
     - 0.074 to 0.431 mV
   * - ``comparator_delay``
     - at most 20 ns
     - 1.72 ns
     - ``ss_hot_low``
     - 1.03 to 1.72 ns
   * - ``major_dnl``, DAC alone, 10 samples a corner
     - at most 0.5 step
     - 0.304 step
     - ``ff_high_rc`` sample 6
     - 0.069 to 0.304 step
   * - ``conductance_inl``, mirror alone
     - at most 0.15 mV
     - 0.068 mV
     - ``ff_hot_low``
     - 0.031 to 0.068 mV
   * - ``reset_level``
     - at most 5 mV
     - 3.22 mV
     - ``ss_hot_low``
     - 1.85 to 3.22 mV
   * - ``wiring_share``
     - at most 1 %
     - 0.87 %
     - low capacitance
     - 0.67 to 0.87 %

The hot corners at the low supply are the hardest for the current path. At ``ff_hot_low`` the output current at code 127 falls 0.41 % from 0.7 to 1.25 V (``current``, ``headroom_pct``), and 0.26 % at ``ss_hot_low``, against less than 0.08 % at the cold corners. At ``ff_hot_low`` the comparator's differential kick also reaches 0.43 mV of its 0.5 mV. The trimmed code stays 25 codes or more from either end of the range at every crossing, slow devices with low capacitance and fast devices with high capacitance included.

Mended
------

The first run, with a reset switch of w=2, left the ramp 4.83 mV above ``vstart`` at ``ss_hot_low`` with the code-127 current flowing, against 5 mV. The switch is now w=3 (3.22 mV there), and the case stays in CI as the row ``reset_level_hot_low`` of the ``reset_switch`` configuration, at 85 C and 1.71 V at each of its corners. The figures above come from the run made after that change. In the first run every other row was met as well.

Runs after the review's repairs
-------------------------------

The reset switch (now w=1.1 l=0.15), the comparator (latch and input pair resized, ``vref`` decoupling of 36 array
units, its bench loaded with the array and the column load) and the DAC's bench (its output on the mirror's input)
changed after the first run, so their benches were run again at every crossing corner, ``ff_cold_high`` included.
The DAC and reset switch runs are ``make crossings CROSSING_RUNS=...`` for those two configurations at commit
9d7f30e, the DAC with 10 samples a corner. The comparator runs are ``signoff sim`` of the ``comparator`` bench on a
copy of the configuration with the crossing corners appended, with the sizes of commit 9d7f30e and no mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Where
     - Range over the six corners
   * - ``reset_level``
     - at most 5 mV
     - 3.48 mV
     - ``ss_hot_low``
     - 1.70 to 3.48 mV
   * - ``release_step``
     - at most 0.2 mV
     - 0.129 mV
     - ``ff_cold_high``
     - 0.080 to 0.129 mV
   * - ``major_dnl``, DAC alone on the mirror's input, 10 samples a corner
     - at most 0.5 step
     - 0.298 step
     - ``ff_high_rc`` sample 6
     - 0.067 to 0.298 step

.. list-table::
   :header-rows: 1

   * - Corner
     - ``comparator_kick`` (mV)
     - ``comparator_delay`` (ns)
     - Threshold (mV)
     - Ramp capacitance change, 0.35 to 1.15 V (fF)
   * - ``ss_cold_high``
     - 0.118
     - 1.67
     - 0.23
     - −1.69
   * - ``ss_hot_low``
     - 0.264
     - 2.30
     - 0.08
     - −1.92
   * - ``ff_hot_low``
     - 0.408
     - 1.77
     - 0.08
     - −1.69
   * - ``ss_low_rc``
     - 0.163
     - 2.01
     - 0.23
     - −1.70
   * - ``ff_high_rc``
     - 0.095
     - 1.33
     - 0.08
     - −1.68
   * - ``ff_cold_high``
     - 0.107
     - 1.31
     - 0.08
     - −1.49

Every row holds at every crossing. The kick leaves the least margin at ``ff_hot_low``, 0.41 mV against 0.5 mV. The
threshold is found by a bisection of 7 steps and so reads to 0.16 mV.

The reference current's tolerance was run once at the two corners that press the trim range: ``macro`` at
``ss_cold`` with ``iref`` 5 % low trimmed to code 118 (9 codes from the top) with an end error of 0.30 mV, and at
``ff_hot`` with ``iref`` 5 % high to code 21 (21 codes from the bottom) with an end error of 0.89 mV. Both are
``signoff sim signoff/begonia_ramp.toml macro --samples 0 --at iref_scale=...`` at commit 9d7f30e. The other
benches of the macro were not run again at the crossings after the repairs.


The drawn comparator
--------------------

Once the comparator was drawn, its own configuration's ``comparator`` bench was run at every crossing corner on its
extracted netlist (``signoff sim`` on ``build/crossings/comparator.toml``, the comparator's configuration with the
crossing corners appended, no mismatch, the array on the ramp from its schematic). The first drawn comparator read a
differential kick of 0.73 mV at ``ff_hot_low``, over the 0.5 mV row (0.47 mV on its schematic in the same bench).
Its ``vref`` decoupling refilled straight from the 1 kOhm source during the decision, while the ramp only shares into
the columns behind their 2 kOhm. A resistor of about 1 kOhm (``res_high_po`` w=0.69 l=1) now sits between the
``vref`` pin and the decoupling, and the bench reads the reference side's kick on the decoupling behind it. The runs
below are of that comparator, as committed at 98d0452.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``comparator_kick`` (mV)
     - ``comparator_delay`` (ns)
     - Threshold (mV)
   * - ``ss_cold_high``
     - 0.200
     - 1.73
     - −0.08
   * - ``ss_hot_low``
     - 0.078
     - 2.66
     - −0.23
   * - ``ff_hot_low``
     - 0.186
     - 2.13
     - −0.23
   * - ``ss_low_rc``
     - 0.146
     - 2.21
     - −0.23
   * - ``ff_high_rc``
     - 0.190
     - 1.65
     - −0.23
   * - ``ff_cold_high``
     - 0.251
     - 1.52
     - −0.23

Every comparator row holds at every crossing. At the cold crossings the kick now comes out with the opposite sign,
so the resistor slightly overcompensates there. The power-up bench and the other benches of the macro were not run
at the crossings with the drawn comparator.

The segmented mirror and the skewed corners
-------------------------------------------

The current path mixes NMOS (the DAC and the cascode bias sink) and PMOS (the mirror), so the skewed processes joined
the crossing corners with the modes (commit 5c17e75): fs and sf at -20 C and 85 C, each at 1.71 V with high R and C
and at 1.89 V with low R and C. With fast NMOS and slow PMOS at 85 C and 1.71 V the mirror before this change lost
0.52 % of the code-127 current from a 0.7 V to a 1.25 V ramp, and the imaging ramp bent above about 1.05 V, giving
0.252 mV of INL from 0.31 to 1.19 V (the review's run at cd4be02). The mirror's own configuration was run at every
crossing on its extracted netlist at commit 5c17e75 (``signoff sim`` on the mirror's configuration with the crossing
corners appended, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``conductance_inl`` (mV)
     - ×2 (uV)
     - ×4 (uV)
     - ``headroom_code127``, worst gain (%)
   * - ``tt``
     - 0.024
     - 5.0
     - 1.2
     - 0.036
   * - ``ss_cold``
     - 0.023
     - 4.7
     - 1.1
     - 0.034
   * - ``ff_hot``
     - 0.035
     - 7.4
     - 1.8
     - 0.054
   * - ``ss_cold_high``
     - 0.019
     - 4.1
     - 1.0
     - 0.024
   * - ``ss_hot_low``
     - 0.023
     - 4.0
     - 1.0
     - 0.065
   * - ``ff_hot_low``
     - 0.045
     - 8.4
     - 2.0
     - 0.111
   * - ``ss_low_rc``
     - 0.023
     - 4.7
     - 1.1
     - 0.034
   * - ``ff_high_rc``
     - 0.035
     - 7.4
     - 1.8
     - 0.054
   * - ``ff_cold_high``
     - 0.032
     - 7.0
     - 1.7
     - 0.043
   * - ``fs_cold_low``
     - 0.046
     - 9.3
     - 2.2
     - 0.073
   * - ``fs_cold_high``
     - 0.038
     - 8.4
     - 2.0
     - 0.053
   * - ``fs_hot_low``
     - 0.082
     - 15.4
     - 3.6
     - 0.163
   * - ``fs_hot_high``
     - 0.065
     - 13.7
     - 3.3
     - 0.097
   * - ``sf_cold_low``
     - 0.022
     - 4.4
     - 1.1
     - 0.031
   * - ``sf_cold_high``
     - 0.017
     - 3.8
     - 0.9
     - 0.021
   * - ``sf_hot_low``
     - 0.021
     - 3.7
     - 0.9
     - 0.056
   * - ``sf_hot_high``
     - 0.015
     - 3.2
     - 0.8
     - 0.021

Every mirror row holds at every crossing at every gain. The worst is ``fs_hot_low``, where the code-127 current falls
0.163 % (0.2 %), against 0.52 % before.

The whole macro's ``current`` and ``linearity`` benches were run at every crossing at commit 5c17e75 (``signoff sim``
on ``build/crossings/begonia_ramp.toml``, the whole-macro configuration with the crossing corners appended, no
mismatch, extracted blocks):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code-127 fall, 0.7 to 1.25 V (%)
     - ``mirror_conductance_inl`` (mV)
     - ``inl`` (mV)
     - ``full_inl`` (mV)
     - INL at ×2 (mV)
     - INL at ×4 (mV)
     - Trimmed code
   * - ``ss_cold_high``
     - 0.023
     - 0.028
     - 0.061
     - 0.074
     - 0.0124
     - 0.0028
     - 103
   * - ``ss_hot_low``
     - 0.066
     - 0.035
     - 0.088
     - 0.119
     - 0.0137
     - 0.0031
     - 103
   * - ``ff_hot_low``
     - 0.116
     - 0.090
     - 0.100
     - 0.131
     - 0.0166
     - 0.0038
     - 34
   * - ``ss_low_rc``
     - 0.033
     - 0.035
     - 0.076
     - 0.095
     - 0.0138
     - 0.0032
     - 35
   * - ``ff_high_rc``
     - 0.060
     - 0.071
     - 0.093
     - 0.114
     - 0.0188
     - 0.0044
     - 101
   * - ``ff_cold_high``
     - 0.050
     - 0.062
     - 0.071
     - 0.086
     - 0.0146
     - 0.0035
     - 33
   * - ``fs_cold_low``
     - 0.071
     - 0.077
     - 0.101
     - 0.125
     - 0.0194
     - 0.0045
     - 103
   * - ``fs_cold_high``
     - 0.052
     - 0.064
     - 0.070
     - 0.085
     - 0.0141
     - 0.0034
     - 34
   * - ``fs_hot_low``
     - 0.157
     - 0.137
     - 0.155
     - 0.194
     - 0.0283
     - 0.0065
     - 103
   * - ``fs_hot_high``
     - 0.091
     - 0.109
     - 0.090
     - 0.109
     - 0.0178
     - 0.0042
     - 34
   * - ``sf_cold_low``
     - 0.034
     - 0.036
     - 0.076
     - 0.095
     - 0.0145
     - 0.0034
     - 102
   * - ``sf_cold_high``
     - 0.023
     - 0.029
     - 0.065
     - 0.080
     - 0.0132
     - 0.0030
     - 33
   * - ``sf_hot_low``
     - 0.057
     - 0.036
     - 0.088
     - 0.117
     - 0.0143
     - 0.0033
     - 102
   * - ``sf_hot_high``
     - 0.022
     - 0.026
     - 0.070
     - 0.085
     - 0.0133
     - 0.0030
     - 33

Every row of these benches holds at every crossing. The code-127 current falls at most 0.157 % (``fs_hot_low``),
within the mirror's 0.2 %, against 0.52 % before. The issue's aim of ``full_inl`` at most 0.15 mV at every crossing is
not met at ``fs_hot_low``: 0.194 mV (0.252 mV before), with 0.155 mV from 0.35 to 1.15 V (0.140 mV before) and
0.141 mV on the macro without its comparator, so the bow comes from the current path. The ``current`` bench puts
0.137 mV of it on the output conductance of the DAC and the mirror at that corner. Every other crossing reads
0.131 mV or less. It stands in ``signoff/pending`` as ``skewed_full_inl``. At every crossing the ``gain`` bench reads
gain code 3 equal to ×4 and the nominal ×4 slope within 0.003 % of a quarter of ×1, and the ``cds`` bench keeps the two
ramps of a pair within 0.001 mV in start level and 0.0025 % in slope at ×1 and ×4 (the mismatch rows of the gain run
only in CI). The noise estimate is at most 120 uV at ×1 and 50 uV at ×4 (``sf_hot_high``). ``macro`` and ``supply``
were not run at the crossings with the segmented mirror.

The folded DAC and the supply step
----------------------------------

The DAC was folded into a compact array, its sinks now drain into nodes held by cascodes, and the mirror's bias sink
was made smaller (commit d59ea4d). The benches of the current path and the new supply rows were run at every crossing
on that commit: ``sensitivity``, ``vdd_step`` and ``current`` on ``build/crossings/begonia_ramp.toml`` (no mismatch,
extracted blocks), the DAC's own bench with its 10 samples a corner and the mirror's bench on their configurations with
the crossing corners appended, each by ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sensitivity, ideal reference (%/V)
     - With the bench's reference (%/V)
     - VDD step (mV)
     - Code-127 fall (%)
     - Conductance INL (mV)
     - DAC DNL, 10 samples (step)
     - DAC output, lowest (V)
   * - ``ss_cold_high``
     - 0.103
     - 0.603
     - 0.339
     - 0.027
     - 0.033
     - 0.227
     - 0.972
   * - ``ss_hot_low``
     - 0.096
     - 0.597
     - 0.411
     - 0.066
     - 0.034
     - 0.136
     - 0.920
   * - ``ff_hot_low``
     - 0.127
     - 0.625
     - 0.438
     - 0.104
     - 0.052
     - 0.163
     - 1.058
   * - ``ss_low_rc``
     - 0.105
     - 0.604
     - 0.435
     - 0.038
     - 0.042
     - 0.235
     - 0.793
   * - ``ff_high_rc``
     - 0.127
     - 0.625
     - 0.315
     - 0.032
     - 0.038
     - 0.167
     - 1.238
   * - ``ff_cold_high``
     - 0.118
     - 0.616
     - 0.365
     - 0.035
     - 0.043
     - 0.207
     - 1.112
   * - ``fs_cold_low``
     - 0.172
     - 0.672
     - 0.407
     - 0.078
     - 0.085
     - 0.237
     - 0.977
   * - ``fs_cold_high``
     - 0.172
     - 0.671
     - 0.372
     - 0.056
     - 0.070
     - 0.227
     - 1.157
   * - ``fs_hot_low``
     - 0.243
     - 0.743
     - 0.420
     - 0.144
     - 0.116
     - 0.142
     - 1.100
   * - ``fs_hot_high``
     - 0.246
     - 0.745
     - 0.362
     - 0.075
     - 0.089
     - 0.140
     - 1.280
   * - ``sf_cold_low``
     - 0.082
     - 0.583
     - 0.442
     - 0.028
     - 0.030
     - 0.208
     - 0.746
   * - ``sf_cold_high``
     - 0.084
     - 0.583
     - 0.377
     - 0.018
     - 0.022
     - 0.210
     - 0.926
   * - ``sf_hot_low``
     - 0.078
     - 0.575
     - 0.429
     - 0.061
     - 0.025
     - 0.160
     - 0.875
   * - ``sf_hot_high``
     - 0.080
     - 0.579
     - 0.365
     - 0.014
     - 0.017
     - 0.156
     - 1.055

The sensitivity is the worst of codes 0, 64 and 127 at ramp levels of 0.35, 0.75 and 1.15 V between 1.71 and 1.89 V.
The VDD step is the larger of a 50 mV step down and up at release, with the bench's 100 MOhm reference. The code-127
fall and the conductance INL are the ``current`` bench's. The mirror's own configuration reads a fall of at most
0.149 % and a conductance INL of at most 0.069 mV, both at ``fs_hot_low``. The DAC output is its lowest level over the
10 samples with the output on the mirror's input at the corner's own supply, against about 0.5 V on ``bus``.

Every row holds at every crossing. The static sensitivity is largest at the fast-NMOS, slow-PMOS hot corners, where
the mirror's output at 1.15 V and 1.71 V is closest to its headroom, and the VDD step leaves the least margin at
``sf_cold_low`` (0.442 mV of 0.5 mV). At ``fs_hot_low`` the ``linearity`` bench reads ``full_inl`` 0.177 mV and
``inl`` 0.139 mV (0.194 and 0.155 mV at 5c17e75), because the smaller bias sink lifts the cascode bias a little, so
``skewed_full_inl`` stays in ``signoff/pending``. ``macro``, ``supply``, ``gain``, ``cds`` and ``noise`` were not run
at the crossings on this commit.
