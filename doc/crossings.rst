=========================
wavrail corner crossings
=========================

1 Crossings
===========

The sign-off corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat. The specification's ranges (1.08 to 1.32 V, -40 to 85 C) also allow the crossings below, at which each block's shortest bench runs once before layout, outside CI. The last two set the resistors and capacitors against the transistors, each at the supply and temperature that make the pairing worst. All six are corners of crossings/wavrail.toml, which carries the specification's limits for the rows that these benches judge.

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
     - bcs (least)
   * - ff_1v32_85_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs (most)

2 Worst figures
===============

The table below gives the worst figure of each row over the six crossings, from ``make crossings`` with wr_core drawn and extracted by Magic (capacitance only) and every other block as its schematic, without mismatch. The margin is the distance from the limit on the passing side. Limits marked budget are block budgets of the architecture (section 3 of wavrail architecture), not rows of the specification. Every operating point of this run converged without ngspice's transient fallback (section 4).

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 30 18 10

   * - Block
     - Bench
     - Crossing
     - Figure
     - Limit
     - Margin
   * - wr_ota
     - ota
     - ss_1v08_85
     - DC gain 69.3 dB, light range
     - at least 60 dB (budget)
     - 9.3 dB
   * - wr_ota
     - ota
     - ss_1v08_85
     - input-referred supply sensitivity -69.3 dB, light range
     - at most -65 dB (budget)
     - 4.3 dB
   * - wr_divider
     - divider
     - ss_1v08_m40_bcs
     - worst tap ratio error 0.017 %
     - at most 0.1 % (budget)
     - 0.083 %
   * - wr_core
     - loadreg
     - ff_1v08_85
     - load_regulation 0.086 mV
     - at most 8 mV
     - 7.91 mV
   * - wr_core
     - accuracy
     - ss_1v08_85
     - accuracy 0.32 %
     - at most 3 %
     - 2.68 %
   * - loop
     - psrr
     - ff_1v08_85
     - psrr_dc 56.5 dB
     - at least 45 dB
     - 11.5 dB
   * - loop
     - psrr
     - ss_1v08_85
     - psrr_100k 38.9 dB
     - at least 24 dB
     - 14.9 dB
   * - loop
     - psrr
     - ss_1v08_85
     - psrr_1m 18.6 dB (stretch)
     - at least 15 dB
     - 3.6 dB
   * - loop
     - stability
     - ff_1v32_m40
     - pm_light_noload 48.4 deg
     - at least 45 deg
     - 3.4 deg
   * - loop
     - stability
     - ff_1v32_m40
     - pm_light_full 57.9 deg
     - at least 45 deg
     - 12.9 deg
   * - loop
     - stability
     - ss_1v08_m40_bcs
     - pm_heavy_min 55.7 deg
     - at least 45 deg
     - 10.7 deg
   * - loop
     - stability
     - ff_1v32_m40
     - pm_heavy_full 46.7 deg
     - at least 45 deg
     - 1.7 deg
   * - start-up
     - startup
     - ff_1v32_85_wcs
     - startup 24.5 us
     - at most 2000 us
     - 1975 us

Every row of the specification holds at every crossing on the extracted core, and the stretch row psrr_1m is met there too. The thinnest margins are at ff_1v32_m40, where the loop is fastest: pm_heavy_full keeps 1.7 deg and pm_light_noload 3.4 deg. Before the core was drawn, the same run on the schematic kept every rejection row at least 2 dB and every phase-margin row at least 5 deg from its limit at every crossing and sign-off corner. Its tightest figures were psrr_100k 26.3 dB at ss_1v08_85 and pm_heavy_full 55.3 deg at ff_1v32_85, and the amplifier's heavy-range supply sensitivity missed its -65 dB budget by up to 0.7 dB. The circuit changed after that run for the 1 MHz row (Supply rejection at 1 MHz) and the longer pass channel (Design failures, entry 10), so those figures no longer describe it.

3 Figures at each crossing
==========================

The table below gives every figure of ``make crossings`` at each crossing, with the extracted core. The amplifier's figures are the worse of its two ranges, and the divider's tap error is the largest of its five taps. The heavy range with no external load has no row and is recorded beside the stability rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v08_85
     - ss_1v32_m40
     - ff_1v08_85
     - ff_1v32_m40
     - ss_1v08_m40_bcs
     - ff_1v32_85_wcs
   * - ota gain (dB)
     - 69.3
     - 71.5
     - 69.7
     - 75.2
     - 71.3
     - 70.4
   * - ota supply sensitivity (dB)
     - -69.3
     - -71.7
     - -69.3
     - -77.2
     - -71.3
     - -72.0
   * - divider tap error (%)
     - 0.006
     - 0.007
     - 0.005
     - 0.007
     - 0.017
     - 0.013
   * - divider current (uA)
     - 23.8
     - 24.2
     - 23.8
     - 24.2
     - 26.9
     - 21.6
   * - load_regulation (mV)
     - 0.084
     - 0.042
     - 0.086
     - 0.044
     - 0.056
     - 0.065
   * - accuracy (%)
     - 0.32
     - 0.10
     - 0.32
     - 0.14
     - 0.11
     - 0.28
   * - psrr_dc (dB)
     - 57.7
     - 88.8
     - 56.5
     - 88.4
     - 84.8
     - 63.5
   * - psrr_100k (dB)
     - 38.9
     - 50.0
     - 39.4
     - 50.4
     - 44.8
     - 46.6
   * - psrr_1m, stretch (dB)
     - 18.6
     - 28.7
     - 19.3
     - 29.4
     - 23.5
     - 25.0
   * - pm_light_noload (deg)
     - 71.7
     - 61.1
     - 66.8
     - 48.4
     - 64.7
     - 64.6
   * - pm_light_full (deg)
     - 73.2
     - 68.1
     - 68.2
     - 57.9
     - 71.1
     - 64.8
   * - pm_heavy_min (deg)
     - 66.5
     - 60.8
     - 67.1
     - 60.7
     - 55.7
     - 66.6
   * - pm_heavy_full (deg)
     - 57.5
     - 49.1
     - 55.3
     - 46.7
     - 49.0
     - 53.0
   * - heavy, no external load (deg)
     - 71.4
     - 66.8
     - 72.2
     - 66.4
     - 55.6
     - 72.2
   * - startup (us)
     - 17.9
     - 13.3
     - 21.6
     - 17.3
     - 20.1
     - 24.5

The table below gives the same rows at the three sign-off corners, from ``signoff run signoff/wavrail.toml`` in the clean-clone CI run of the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27
     - ss_1v08_m40
     - ff_1v32_85
   * - psrr_dc (dB)
     - 69.2
     - 83.9
     - 63.3
   * - psrr_100k (dB)
     - 45.5
     - 41.5
     - 51.6
   * - psrr_1m, stretch (dB)
     - 24.5
     - 20.6
     - 28.2
   * - pm_light_noload (deg)
     - 63.1
     - 62.7
     - 66.3
   * - pm_light_full (deg)
     - 66.8
     - 73.5
     - 61.8
   * - pm_heavy_min (deg)
     - 63.1
     - 59.3
     - 62.8
   * - pm_heavy_full (deg)
     - 50.4
     - 55.5
     - 47.6
   * - heavy, no external load (deg)
     - 68.8
     - 57.6
     - 68.5

4 Run time and operating points
===============================

Each bench ran once at each crossing, two ngspice runs at a time on one thread each, with the extracted core. The table below gives the wall time of each run in seconds, as ``make operating-points`` reports it. ``make crossings`` took 24 minutes in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_1v08_85
     - ss_1v32_m40
     - ff_1v08_85
     - ff_1v32_m40
     - ss_1v08_m40_bcs
     - ff_1v32_85_wcs
   * - ota
     - 13
     - 12
     - 10
     - 12
     - 14
     - 12
   * - divider
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
   * - loadreg
     - 8
     - 10
     - 7
     - 7
     - 9
     - 8
   * - accuracy
     - 110
     - 93
     - 65
     - 77
     - 94
     - 71
   * - psrr
     - 9
     - 13
     - 9
     - 11
     - 11
     - 9
   * - stability
     - 166
     - 84
     - 57
     - 70
     - 79
     - 52
   * - startup
     - 264
     - 279
     - 255
     - 250
     - 269
     - 256

Every operating point of every run converged, each one by dynamic gmin stepping after the plain Newton iteration failed, and none took ngspice's transient fallback. The start-up bench has no operating point, because it starts from zero with uic. The amplifier's block bench closes its loop for DC through a servo from VG to FB, which replaced the search for FB that had needed the fallback at the cold slow corners in the first pass.

5 Findings
==========

The heavy crossover spans 1.36 to 3.38 MHz over the sign-off corners and reaches its highest at ff_1v32_m40, where pm_heavy_full falls to 46.7 deg and pm_light_noload to 48.4 deg. Both are met, but with less than the 5 deg that the schematic kept before drawing, because extraction added capacitance on VG and on the slice gates. At ss_1v08_m40_bcs the least resistance moves the zero of Rz up and the least capacitance raises the crossover, so pm_heavy_min falls to 55.7 deg and the heavy range with no external load to 55.6 deg. The rejection rows are lowest at 1.08 V and 85 C, where the amplifier's Gm1 on its fixed bias current is lowest, and still keep 14.9 dB (psrr_100k) and 11.5 dB (psrr_dc).
