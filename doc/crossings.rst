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

The corners are in ``benches/crossing_corners.toml``. ``make crossings`` appends them to a copy of each configuration under ``build/crossings/`` and runs, for each pair of configuration and bench, one ``signoff sim build/crossings/CONFIG.toml BENCH --corner ss_cold_high,ss_hot_low,ff_hot_low,ss_low_rc,ff_high_rc`` with no mismatch, except the DAC's row, which keeps its 10 samples a corner. The runs recorded here were made on 2026-12-20 with ``make crossings CROSSING_CORES=7``. ``supply`` joined the list after that run and was run once by the same command line. ``drift`` was not run, because it sets its own temperatures.

Results
-------

Every row was met at every crossing corner. The reset switch was mended on the way (below).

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
