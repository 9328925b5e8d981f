=========================
wavrail corner crossings
=========================

This file is written by scripts/crossings_doc.py from the runs of ``make crossings`` and is not edited by hand. Every figure comes from the regulator with wr_core drawn and extracted by Magic (capacitance only) and the other blocks as schematics.


1 Crossings
===========

The sign-off corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat, and ff_1v32_m40 pairs fast cold transistors with the most resistance and the least capacitance. The specification's ranges also allow the crossings below, at which each block's shortest bench runs once, outside CI. Each is a corner of crossings/wavrail.toml, which carries the limits of the rows that these benches judge.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v08_85
     - ss
     - 1.08 V
     - 85 C
     - typical
   * - ss_1v32_m40
     - ss
     - 1.32 V
     - -40 C
     - typical
   * - ff_1v08_85
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ff_1v32_m40
     - ff
     - 1.32 V
     - -40 C
     - typical
   * - ss_1v08_m40_bcs
     - ss
     - 1.08 V
     - -40 C
     - resistors bcs, capacitors bcs
   * - ff_1v32_85_wcs
     - ff
     - 1.32 V
     - 85 C
     - resistors wcs, capacitors wcs
   * - ss_1v08_85_rwcb
     - ss
     - 1.08 V
     - 85 C
     - resistors wcs, capacitors bcs
   * - ss_1v08_85_rbcw
     - ss
     - 1.08 V
     - 85 C
     - resistors bcs, capacitors wcs
   * - ss_1v32_m40_rwcb
     - ss
     - 1.32 V
     - -40 C
     - resistors wcs, capacitors bcs
   * - ss_1v32_m40_rbcw
     - ss
     - 1.32 V
     - -40 C
     - resistors bcs, capacitors wcs
   * - ff_1v08_85_rwcb
     - ff
     - 1.08 V
     - 85 C
     - resistors wcs, capacitors bcs
   * - ff_1v08_85_rbcw
     - ff
     - 1.08 V
     - 85 C
     - resistors bcs, capacitors wcs
   * - ff_1v32_m40_rbcw
     - ff
     - 1.32 V
     - -40 C
     - resistors bcs, capacitors wcs


2 Worst figures
===============

The table gives the worst figure of each row over the crossings and where it falls.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Crossing
     - Limit
     - Status
   * - load_regulation
     - 0.131 mV
     - ss_1v08_85_rwcb
     - at most 8 mV
     - met
   * - accuracy
     - 0.644 %
     - ff_1v08_85_rwcb
     - at most 3 %
     - met
   * - psrr_dc
     - 60.2 dB
     - ss_1v08_m40_bcs
     - at least 45 dB
     - met
   * - psrr_100k
     - 35.4 dB
     - ss_1v08_85_rbcw
     - at least 24 dB
     - met
   * - psrr_1m
     - 16.4 dB
     - ss_1v08_85_rbcw
     - at least 15 dB
     - met (stretch)
   * - heavy_current
     - 3.57 mA
     - ss_1v32_m40_rbcw
     - at most 4 mA
     - met
   * - pm_light_noload
     - 72.5 deg
     - ff_1v32_m40
     - at least 45 deg
     - met
   * - pm_light_full
     - 69.9 deg
     - ff_1v32_m40
     - at least 45 deg
     - met
   * - pm_heavy_min
     - 64.5 deg
     - ss_1v08_m40_bcs
     - at least 45 deg
     - met
   * - pm_heavy_full
     - 61.3 deg
     - ss_1v32_m40_rwcb
     - at least 45 deg
     - met
   * - pm_light_sweep
     - 57.6 deg
     - ff_1v32_m40
     - at least 45 deg
     - met
   * - pm_heavy_sweep
     - 61.3 deg
     - ss_1v32_m40_rwcb
     - at least 45 deg
     - met
   * - startup
     - 112 us
     - ss_1v08_85_rbcw
     - at most 2000 us
     - met


3 Phase margin at each crossing
===============================

The stability bench sweeps each range's loads (light 0, 10 uA, 30 uA, 100 uA, 300 uA, 1 mA and 2.5 mA, heavy 2.5, 5, 10 and 20 mA) at 400 and 600 mV. The table gives the lowest margin of each range's sweep at each crossing, beside two of the rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Light sweep minimum (deg)
     - Heavy sweep minimum (deg)
     - Light, no load (deg)
     - Heavy, 20 mA (deg)
   * - ss_1v08_85
     - 73.4
     - 75.2
     - 83.0
     - 76.1
   * - ss_1v32_m40
     - 68.3
     - 68.4
     - 78.6
     - 68.4
   * - ff_1v08_85
     - 69.1
     - 73.5
     - 81.4
     - 73.5
   * - ff_1v32_m40
     - 57.6
     - 64.2
     - 72.5
     - 64.2
   * - ss_1v08_m40_bcs
     - 72.4
     - 64.5
     - 79.9
     - 72.0
   * - ff_1v32_85_wcs
     - 66.0
     - 73.9
     - 80.8
     - 73.9
   * - ss_1v08_85_rwcb
     - 71.5
     - 72.5
     - 82.2
     - 73.6
   * - ss_1v08_85_rbcw
     - 75.1
     - 76.9
     - 83.6
     - 77.5
   * - ss_1v32_m40_rwcb
     - 65.9
     - 61.3
     - 77.4
     - 61.3
   * - ss_1v32_m40_rbcw
     - 70.4
     - 74.0
     - 79.8
     - 74.0
   * - ff_1v08_85_rwcb
     - 66.7
     - 70.3
     - 80.5
     - 70.3
   * - ff_1v08_85_rbcw
     - 71.2
     - 75.4
     - 82.2
     - 75.4
   * - ff_1v32_m40_rbcw
     - 60.4
     - 70.8
     - 74.3
     - 70.8


4 Amplifier and divider
=======================

The amplifier's block bench gives its DC gain and its input-referred supply sensitivity (1 - VG/VDD) in each range, and the divider's bench the worst error of its five tap ratios and its current at 600 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, heavy (dB)
     - Supply, heavy (dB)
     - Gain, light (dB)
     - Supply, light (dB)
     - Worst tap error (%)
     - Divider current (uA)
   * - ss_1v08_85
     - 71.6
     - -79.1
     - 63.0
     - -72.7
     - 0.0058
     - 41.5
   * - ss_1v32_m40
     - 73.9
     - -74.3
     - 65.2
     - -79.7
     - 0.0064
     - 42.3
   * - ff_1v08_85
     - 71.6
     - -101
     - 63.3
     - -68.1
     - 0.0054
     - 41.5
   * - ff_1v32_m40
     - 74.1
     - -77.9
     - 69.5
     - -97.8
     - 0.0068
     - 42.3
   * - ss_1v08_m40_bcs
     - 71.8
     - -69.3
     - 65.2
     - -75.1
     - 0.0167
     - 46.9
   * - ff_1v32_85_wcs
     - 73.5
     - -125
     - 63.9
     - -66.6
     - 0.0123
     - 37.8
   * - ss_1v08_85_rwcb
     - 71.6
     - -79.1
     - 63.8
     - -72.7
     - 0.0132
     - 37.8
   * - ss_1v08_85_rbcw
     - 71.6
     - -79.1
     - 62.2
     - -72.7
     - 0.0033
     - 46.1
   * - ss_1v32_m40_rwcb
     - 73.9
     - -74.3
     - 66.1
     - -79.7
     - 0.0024
     - 38.5
   * - ss_1v32_m40_rbcw
     - 73.9
     - -74.3
     - 64.4
     - -79.7
     - 0.0167
     - 46.9
   * - ff_1v08_85_rwcb
     - 71.6
     - -101
     - 63.8
     - -68.1
     - 0.0129
     - 37.8
   * - ff_1v08_85_rbcw
     - 71.6
     - -101
     - 62.9
     - -68.1
     - 0.0036
     - 46.1
   * - ff_1v32_m40_rbcw
     - 74.1
     - -77.9
     - 68.8
     - -97.8
     - 0.0172
     - 46.9


5 Run time
==========

The table gives the wall time of each run in seconds, from the writing of its deck to the last line of its log, with several runs at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_1v08_85
     - ss_1v32_m40
     - ff_1v08_85
     - ff_1v32_m40
     - ss_1v08_m40_bcs
     - ff_1v32_85_wcs
     - ss_1v08_85_rwcb
     - ss_1v08_85_rbcw
     - ss_1v32_m40_rwcb
     - ss_1v32_m40_rbcw
     - ff_1v08_85_rwcb
     - ff_1v08_85_rbcw
     - ff_1v32_m40_rbcw
   * - ota
     - 11
     - 12
     - 10
     - 9
     - 10
     - 10
     - 10
     - 9
     - 10
     - 11
     - 8
     - 8
     - 8
   * - divider
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - loadreg
     - 6
     - 5
     - 5
     - 5
     - 6
     - 5
     - 5
     - 5
     - 6
     - 5
     - 5
     - 5
     - 7
   * - accuracy
     - 47
     - 56
     - 45
     - 52
     - 63
     - 43
     - 40
     - 46
     - 56
     - 60
     - 48
     - 51
     - 63
   * - psrr
     - 8
     - 7
     - 11
     - 7
     - 8
     - 6
     - 6
     - 7
     - 7
     - 8
     - 9
     - 8
     - 7
   * - heavyiq
     - 6
     - 6
     - 6
     - 6
     - 6
     - 5
     - 6
     - 5
     - 7
     - 6
     - 5
     - 6
     - 6
   * - stability
     - 136
     - 182
     - 123
     - 159
     - 184
     - 152
     - 137
     - 146
     - 191
     - 193
     - 174
     - 147
     - 178
   * - startup
     - 33
     - 36
     - 30
     - 34
     - 34
     - 26
     - 30
     - 28
     - 38
     - 35
     - 30
     - 31
     - 34
