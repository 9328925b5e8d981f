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
     - 0.129 mV
     - ss_1v08_85_rwcb
     - at most 8 mV
     - met
   * - accuracy
     - 0.267 %
     - ff_1v08_85_rwcb
     - at most 3 %
     - met
   * - offset_light
     - 0.370 mV
     - ff_1v08_85_rbcw
     - at most 0.5 mV
     - met
   * - offset_heavy
     - 0.324 mV
     - ff_1v08_85_rbcw
     - at most 0.5 mV
     - met
   * - psrr_dc
     - 63.6 dB
     - ss_1v08_m40_bcs
     - at least 45 dB
     - met
   * - psrr_100k
     - 35.3 dB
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
     - 64.4 deg
     - ss_1v08_m40_bcs
     - at least 45 deg
     - met
   * - pm_heavy_full
     - 60.9 deg
     - ss_1v32_m40_rwcb
     - at least 45 deg
     - met
   * - pm_light_sweep
     - 56.8 deg
     - ff_1v32_m40
     - at least 45 deg
     - met
   * - pm_heavy_sweep
     - 60.9 deg
     - ss_1v32_m40_rwcb
     - at least 45 deg
     - met
   * - startup
     - 115 us
     - ss_1v08_85_rbcw
     - at most 2000 us
     - met


3 Phase margin at each crossing
===============================

The stability bench sweeps each range's loads (light 0, 10 uA, 30 uA, 100 uA, 170 uA, 300 uA, 1 mA and 2.5 mA, heavy 2.5, 5, 10 and 20 mA) at 400 and 600 mV. The table gives the lowest margin of each range's sweep at each crossing, beside two of the rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Light sweep minimum (deg)
     - Heavy sweep minimum (deg)
     - Light, no load (deg)
     - Heavy, 20 mA (deg)
   * - ss_1v08_85
     - 73.3
     - 75.0
     - 83.0
     - 75.9
   * - ss_1v32_m40
     - 67.9
     - 68.1
     - 78.6
     - 68.1
   * - ff_1v08_85
     - 69.2
     - 73.3
     - 81.5
     - 73.3
   * - ff_1v32_m40
     - 56.8
     - 63.9
     - 72.5
     - 63.9
   * - ss_1v08_m40_bcs
     - 72.1
     - 64.4
     - 79.9
     - 71.7
   * - ff_1v32_85_wcs
     - 66.1
     - 73.6
     - 80.8
     - 73.6
   * - ss_1v08_85_rwcb
     - 71.4
     - 72.3
     - 82.2
     - 73.3
   * - ss_1v08_85_rbcw
     - 75.1
     - 76.7
     - 83.7
     - 77.3
   * - ss_1v32_m40_rwcb
     - 65.4
     - 60.9
     - 77.4
     - 60.9
   * - ss_1v32_m40_rbcw
     - 70.3
     - 73.7
     - 79.7
     - 73.7
   * - ff_1v08_85_rwcb
     - 66.7
     - 70.0
     - 80.6
     - 70.0
   * - ff_1v08_85_rbcw
     - 71.3
     - 75.2
     - 82.3
     - 75.2
   * - ff_1v32_m40_rbcw
     - 60.1
     - 70.5
     - 74.3
     - 70.5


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
     - 71.3
     - -60.3
     - 63.0
     - -85.3
     - 0.0058
     - 41.5
   * - ss_1v32_m40
     - 73.8
     - -72.2
     - 65.2
     - -79.5
     - 0.0064
     - 42.3
   * - ff_1v08_85
     - 71.3
     - -62.5
     - 64.4
     - -67.3
     - 0.0054
     - 41.5
   * - ff_1v32_m40
     - 73.8
     - -73.1
     - 69.5
     - -89.7
     - 0.0068
     - 42.3
   * - ss_1v08_m40_bcs
     - 71.5
     - -62.8
     - 65.2
     - -75.0
     - 0.0167
     - 46.9
   * - ff_1v32_85_wcs
     - 73.3
     - -68.2
     - 64.6
     - -71.2
     - 0.0123
     - 37.8
   * - ss_1v08_85_rwcb
     - 71.3
     - -60.3
     - 63.9
     - -85.3
     - 0.0132
     - 37.8
   * - ss_1v08_85_rbcw
     - 71.3
     - -60.3
     - 62.3
     - -85.3
     - 0.0033
     - 46.1
   * - ss_1v32_m40_rwcb
     - 73.8
     - -72.2
     - 66.1
     - -79.5
     - 0.0024
     - 38.5
   * - ss_1v32_m40_rbcw
     - 73.8
     - -72.2
     - 64.4
     - -79.5
     - 0.0167
     - 46.9
   * - ff_1v08_85_rwcb
     - 71.3
     - -62.5
     - 65.0
     - -67.3
     - 0.0129
     - 37.8
   * - ff_1v08_85_rbcw
     - 71.3
     - -62.5
     - 63.8
     - -67.3
     - 0.0036
     - 46.1
   * - ff_1v32_m40_rbcw
     - 73.8
     - -73.1
     - 68.8
     - -89.7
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
     - 8
     - 8
     - 5
     - 9
     - 8
     - 8
     - 86
     - 8
     - 9
     - 9
     - 6
     - 7
     - 9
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
     - 4
     - 5
     - 4
     - 5
     - 5
     - 4
     - 4
     - 4
     - 5
     - 5
     - 5
     - 5
     - 5
   * - accuracy
     - 32
     - 41
     - 33
     - 36
     - 42
     - 30
     - 33
     - 30
     - 42
     - 41
     - 38
     - 34
     - 38
   * - offset
     - 10
     - 11
     - 11
     - 10
     - 11
     - 10
     - 11
     - 9
     - 11
     - 11
     - 9
     - 10
     - 11
   * - psrr
     - 6
     - 6
     - 6
     - 6
     - 6
     - 5
     - 5
     - 6
     - 6
     - 7
     - 5
     - 6
     - 6
   * - heavyiq
     - 5
     - 5
     - 5
     - 5
     - 6
     - 4
     - 6
     - 5
     - 6
     - 5
     - 5
     - 5
     - 5
   * - stability
     - 110
     - 139
     - 158
     - 131
     - 130
     - 103
     - 108
     - 121
     - 145
     - 137
     - 118
     - 123
     - 128
   * - startup
     - 23
     - 25
     - 23
     - 25
     - 30
     - 24
     - 26
     - 25
     - 28
     - 28
     - 23
     - 23
     - 25
