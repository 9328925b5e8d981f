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
     - 0.229 mV
     - ss_1v08_m40_bcs
     - at most 0.5 mV
     - met
   * - psrr_dc
     - 60.0 dB
     - ss_1v08_m40_bcs
     - at least 45 dB
     - met
   * - psrr_100k
     - 33.8 dB
     - ss_1v08_85_rbcw
     - at least 24 dB
     - met
   * - psrr_1m
     - 15.2 dB
     - ss_1v08_85_rbcw
     - at least 15 dB
     - met (stretch)
   * - heavy_current
     - 3.74 mA
     - ss_1v32_m40_rbcw
     - at most 4 mA
     - met
   * - pm_light_noload
     - 72.5 deg
     - ff_1v32_m40
     - at least 45 deg
     - met
   * - pm_light_full
     - 56.4 deg
     - ff_1v32_m40
     - at least 45 deg
     - met
   * - pm_heavy_min
     - 66.9 deg
     - ss_1v08_m40_bcs
     - at least 45 deg
     - met
   * - pm_heavy_full
     - 55.0 deg
     - ss_1v32_m40_rwcb
     - at least 45 deg
     - met
   * - pm_light_sweep
     - 48.9 deg
     - ff_1v32_m40
     - at least 45 deg
     - met
   * - pm_heavy_sweep
     - 55.0 deg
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
     - 67.8
     - 71.5
     - 83.0
     - 71.5
   * - ss_1v32_m40
     - 62.0
     - 62.6
     - 78.6
     - 62.6
   * - ff_1v08_85
     - 62.2
     - 68.5
     - 81.5
     - 68.5
   * - ff_1v32_m40
     - 48.9
     - 58.2
     - 72.5
     - 58.2
   * - ss_1v08_m40_bcs
     - 68.2
     - 66.9
     - 79.9
     - 67.8
   * - ff_1v32_85_wcs
     - 57.0
     - 66.7
     - 80.8
     - 66.7
   * - ss_1v08_85_rwcb
     - 65.2
     - 68.0
     - 82.2
     - 68.0
   * - ss_1v08_85_rbcw
     - 70.4
     - 73.8
     - 83.7
     - 73.8
   * - ss_1v32_m40_rwcb
     - 59.1
     - 55.0
     - 77.4
     - 55.0
   * - ss_1v32_m40_rbcw
     - 64.9
     - 68.9
     - 79.7
     - 68.9
   * - ff_1v08_85_rwcb
     - 59.1
     - 64.3
     - 80.6
     - 64.3
   * - ff_1v08_85_rbcw
     - 65.2
     - 71.3
     - 82.3
     - 71.3
   * - ff_1v32_m40_rbcw
     - 52.5
     - 65.5
     - 74.3
     - 65.5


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
     - -64.2
     - 63.0
     - -85.3
     - 0.0058
     - 41.5
   * - ss_1v32_m40
     - 73.8
     - -80.6
     - 65.2
     - -79.5
     - 0.0064
     - 42.3
   * - ff_1v08_85
     - 71.4
     - -65.8
     - 64.4
     - -67.3
     - 0.0054
     - 41.5
   * - ff_1v32_m40
     - 74.0
     - -79.2
     - 69.5
     - -89.7
     - 0.0068
     - 42.3
   * - ss_1v08_m40_bcs
     - 71.6
     - -67.6
     - 65.2
     - -75.0
     - 0.0167
     - 46.9
   * - ff_1v32_85_wcs
     - 73.5
     - -71.9
     - 64.6
     - -71.2
     - 0.0123
     - 37.8
   * - ss_1v08_85_rwcb
     - 71.3
     - -64.2
     - 63.9
     - -85.3
     - 0.0132
     - 37.8
   * - ss_1v08_85_rbcw
     - 71.3
     - -64.2
     - 62.3
     - -85.3
     - 0.0033
     - 46.1
   * - ss_1v32_m40_rwcb
     - 73.8
     - -80.6
     - 66.1
     - -79.5
     - 0.0024
     - 38.5
   * - ss_1v32_m40_rbcw
     - 73.8
     - -80.6
     - 64.4
     - -79.5
     - 0.0167
     - 46.9
   * - ff_1v08_85_rwcb
     - 71.4
     - -65.8
     - 65.0
     - -67.3
     - 0.0129
     - 37.8
   * - ff_1v08_85_rbcw
     - 71.4
     - -65.8
     - 63.8
     - -67.3
     - 0.0036
     - 46.1
   * - ff_1v32_m40_rbcw
     - 74.0
     - -79.2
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
     - 21
     - 26
     - 25
     - 29
     - 28
     - 12
     - 21
     - 28
     - 27
     - 27
     - 24
     - 22
     - 33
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
     - 22
     - 21
     - 22
     - 23
     - 22
     - 24
     - 30
     - 23
     - 30
     - 28
     - 22
     - 26
     - 18
   * - accuracy
     - 115
     - 129
     - 72
     - 80
     - 92
     - 62
     - 63
     - 69
     - 86
     - 84
     - 76
     - 56
     - 70
   * - offset
     - 32
     - 21
     - 21
     - 29
     - 19
     - 17
     - 32
     - 16
     - 22
     - 21
     - 23
     - 26
     - 17
   * - psrr
     - 19
     - 17
     - 12
     - 10
     - 12
     - 13
     - 9
     - 11
     - 15
     - 13
     - 17
     - 10
     - 11
   * - heavyiq
     - 9
     - 12
     - 6
     - 8
     - 13
     - 7
     - 14
     - 8
     - 9
     - 12
     - 9
     - 8
     - 10
   * - stability
     - 212
     - 206
     - 123
     - 162
     - 152
     - 131
     - 143
     - 140
     - 162
     - 162
     - 153
     - 161
     - 161
   * - startup
     - 28
     - 29
     - 23
     - 26
     - 26
     - 22
     - 26
     - 23
     - 27
     - 27
     - 24
     - 25
     - 29
