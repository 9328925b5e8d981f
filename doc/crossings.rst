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

The table below gives the worst figure of each row over the six crossings, from ``make crossings``, and for the rejection and phase-margin rows also over the three sign-off corners, from ``make margins``. Every figure is a schematic figure without mismatch, since no block is drawn yet. The margin is the distance from the limit on the passing side. Before layout the rejection rows must keep 2 dB and the phase-margin rows 5 degrees, because extraction will add capacitance on VG and on the slice gates. Limits marked budget are block budgets of the architecture (section 3 of wavrail architecture), not rows of the specification. The last column says whether every operating point of that run converged without ngspice's transient fallback. Dynamic gmin stepping counts as converged, and the start-up bench has no operating point because it starts from zero with uic.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 26 14 14 10

   * - Block
     - Bench
     - Crossing or corner
     - Figure
     - Limit
     - Margin
     - Operating points converged directly
   * - wr_ota
     - ota
     - ff_1v08_85
     - DC gain 70.6 dB, light range
     - at least 60 dB (budget)
     - 10.6 dB
     - yes
   * - wr_ota
     - ota
     - ss_1v08_m40_bcs
     - input-referred supply sensitivity -64.3 dB, heavy range
     - at most -65 dB (budget)
     - missed by 0.7 dB
     - no
   * - wr_divider
     - divider
     - ss_1v08_m40_bcs
     - worst tap ratio error 0.017 %
     - at most 0.1 % (budget)
     - 0.083 %
     - yes
   * - wr_slice, wr_pass
     - loadreg
     - ff_1v08_85
     - load_regulation 0.11 mV
     - at most 8 mV
     - 7.89 mV
     - yes
   * - wr_slice, wr_pass
     - accuracy
     - ss_1v08_85
     - accuracy 0.24 %
     - at most 3 %
     - 2.76 %
     - yes
   * - wr_bias and loop
     - psrr
     - ss_1v08_m40_bcs
     - psrr_dc 60.0 dB
     - at least 45 dB
     - 15.0 dB
     - yes
   * - wr_bias and loop
     - psrr
     - ss_1v08_m40
     - psrr_dc 59.9 dB
     - at least 45 dB
     - 14.9 dB
     - yes
   * - wr_bias and loop
     - psrr
     - ss_1v08_85
     - psrr_100k 26.3 dB
     - at least 24 dB
     - 2.3 dB
     - yes
   * - wr_bias and loop
     - psrr
     - ss_1v08_m40
     - psrr_100k 28.4 dB
     - at least 24 dB
     - 4.4 dB
     - yes
   * - wr_bias and loop
     - psrr
     - ss_1v08_85
     - psrr_1m 7.1 dB (stretch)
     - at least 15 dB
     - unmet by 7.9 dB
     - yes
   * - wr_bias and loop
     - stability
     - ff_1v32_m40
     - pm_light_noload 59.3 deg
     - at least 45 deg
     - 14.3 deg
     - yes
   * - wr_bias and loop
     - stability
     - ss_1v08_m40
     - pm_light_noload 66.0 deg
     - at least 45 deg
     - 21.0 deg
     - yes
   * - wr_bias and loop
     - stability
     - ff_1v32_m40
     - pm_light_full 71.8 deg
     - at least 45 deg
     - 26.8 deg
     - yes
   * - wr_bias and loop
     - stability
     - ff_1v32_85
     - pm_light_full 71.8 deg
     - at least 45 deg
     - 26.8 deg
     - yes
   * - wr_bias and loop
     - stability
     - ss_1v08_m40_bcs
     - pm_heavy_min 55.4 deg
     - at least 45 deg
     - 10.4 deg
     - yes
   * - wr_bias and loop
     - stability
     - ss_1v08_m40
     - pm_heavy_min 60.7 deg
     - at least 45 deg
     - 15.7 deg
     - yes
   * - wr_bias and loop
     - stability
     - ss_1v08_m40_bcs
     - pm_heavy_full 59.2 deg
     - at least 45 deg
     - 14.2 deg
     - yes
   * - wr_bias and loop
     - stability
     - ff_1v32_85
     - pm_heavy_full 55.3 deg
     - at least 45 deg
     - 10.3 deg
     - yes
   * - start-up
     - startup
     - ff_1v32_85_wcs
     - startup 42.9 us
     - at most 2000 us
     - 1957 us
     - none (uic)

Every binding row holds at every crossing, and every rejection and phase-margin row keeps its 2 dB or 5 degrees at every crossing and sign-off corner. The tightest is psrr_100k at ss_1v08_85, 0.3 dB above the 2 dB margin. The stretch row psrr_1m stays unmet, as at the sign-off corners. The amplifier's heavy-range supply sensitivity misses its block budget at ss_1v08_m40_bcs and at ss_1v08_85 (-64.7 dB), as it does at ss_1v08_m40 (-64.3 dB), while psrr_dc, the row that the budget serves, keeps 15 dB.

3 Figures at each crossing
==========================

The table below gives every figure of ``make crossings`` at each crossing. The amplifier's figures are the worse of its two ranges, and the divider's tap error is the largest of its five taps. The heavy range with no external load has no row and is recorded beside the stability rows.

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
     - 71.2
     - 74.1
     - 70.6
     - 74.6
     - 71.9
     - 71.5
   * - ota supply sensitivity (dB)
     - -64.7
     - -68.3
     - -66.6
     - -69.7
     - -64.3
     - -70.7
   * - divider tap error (%)
     - 0.006
     - 0.006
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
     - 0.11
     - 0.06
     - 0.11
     - 0.06
     - 0.08
     - 0.09
   * - accuracy (%)
     - 0.24
     - 0.08
     - 0.10
     - 0.10
     - 0.12
     - 0.10
   * - psrr_dc (dB)
     - 60.9
     - 65.4
     - 62.8
     - 66.4
     - 60.0
     - 68.0
   * - psrr_100k (dB)
     - 26.3
     - 31.7
     - 26.9
     - 32.5
     - 30.2
     - 29.0
   * - psrr_1m, stretch (dB)
     - 7.1
     - 11.9
     - 7.6
     - 12.6
     - 10.2
     - 9.4
   * - pm_light_noload (deg)
     - 72.3
     - 64.5
     - 72.2
     - 59.3
     - 67.7
     - 70.9
   * - pm_light_full (deg)
     - 77.8
     - 75.8
     - 75.5
     - 71.8
     - 77.2
     - 74.2
   * - pm_heavy_min (deg)
     - 66.9
     - 64.1
     - 69.0
     - 64.4
     - 55.4
     - 68.9
   * - pm_heavy_full (deg)
     - 64.1
     - 60.9
     - 63.5
     - 60.1
     - 59.2
     - 63.6
   * - heavy, no external load (deg)
     - 73.8
     - 69.7
     - 75.2
     - 70.2
     - 54.9
     - 75.4
   * - startup (us)
     - 29.3
     - 20.5
     - 39.8
     - 23.0
     - 17.9
     - 42.9

The margins at the three sign-off corners come from ``make margins`` and are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27
     - ss_1v08_m40
     - ff_1v32_85
   * - psrr_dc (dB)
     - 65.0
     - 59.9
     - 68.2
   * - psrr_100k (dB)
     - 29.7
     - 28.4
     - 30.7
   * - psrr_1m, stretch (dB)
     - 9.9
     - 8.9
     - 10.7
   * - pm_light_noload (deg)
     - 67.4
     - 66.0
     - 71.9
   * - pm_light_full (deg)
     - 75.2
     - 79.0
     - 71.8
   * - pm_heavy_min (deg)
     - 65.4
     - 60.7
     - 64.4
   * - pm_heavy_full (deg)
     - 60.5
     - 68.5
     - 55.3
   * - heavy, no external load (deg)
     - 71.8
     - 59.9
     - 71.8

4 Run time and operating points
===============================

Each bench ran once at each crossing, two ngspice runs at a time on one thread each. The table below gives the wall time of each run in seconds, from the writing of its deck to the last line of its log. A run marked F reached at least one operating point only through ngspice's transient fallback. ``make crossings`` took 335 seconds in all, and ``make margins`` 37 seconds.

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
     - 3
     - 11 F
     - 3
     - 3
     - 6 F
     - 3
   * - divider
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
   * - loadreg
     - 2
     - 3
     - 2
     - 2
     - 3
     - 2
   * - accuracy
     - 21
     - 28
     - 21
     - 23
     - 29
     - 22
   * - psrr
     - 2
     - 3
     - 2
     - 2
     - 3
     - 2
   * - stability
     - 17
     - 19
     - 14
     - 18
     - 21
     - 15
   * - startup
     - 58
     - 58
     - 57
     - 60
     - 57
     - 56

Every operating point of the whole regulator in ``make crossings`` and ``make margins`` converged, each one by dynamic gmin stepping after the plain Newton iteration failed. The transient fallback occurs only in the amplifier's block bench, which holds FB with a source and leaves VG open, at the cold slow corners. At ss_1v32_m40 it took one point of the FB search and both 1 Hz operating points of the light range, and at ss_1v08_m40_bcs one point of the heavy range's FB search, after which both 1 Hz points converged. The same bench falls back at ss_1v08_m40 in ``signoff sim signoff/wavrail.toml ota --samples 0``. With 70 dB or more of open-loop gain, VG at a fixed FB moves by about 0.25 V for every 50 uV of FB, so the operating point is badly conditioned, and at -40 C the input section that is switched off holds its mirror nodes only by leakage. A diagnostic copy of the generated deck, not kept in the project, printed VG at 0.870 V after the fallback against 0.929 V from an operating point at the same FB that converged once 100 Tohm joined every node to ground, so the light-range figures of ss_1v32_m40 come from a point that the fallback had not settled.

5 Findings
==========

The amplifier bench's fallback is a property of the bench, not of the regulator. Closing the amplifier's loop for DC inside the bench, with a servo from VG to FB through a 1 GH inductor and the 1 Hz signal fed to FB through a 1 F capacitor, should replace the FB search. Diagnostic copies of the generated decks with such a servo, not kept in the project, converged without the fallback at ss_1v32_m40 and ss_1v08_m40, put VG within 0.3 mV of its target, and gave the light-range supply sensitivity at ss_1v32_m40 as -73.8 dB against -73.2 dB from the fallback, with every other figure within 0.1 dB. The heavy-range supply sensitivity misses its -65 dB budget by 0.3 to 0.7 dB with ss transistors at 1.08 V, at both temperatures, and does not threaten psrr_dc.

The heavy crossover spans 1.06 MHz (ss_1v08_85, 2.5 mA, 600 mV) to 3.94 MHz (ff_1v32_m40, 20 mA, 400 mV), wider than the architecture's window of 1.5 to 3.5 MHz (section 4.1 of wavrail architecture). At 1.08 V and 85 C the amplifier's Gm1 on the fixed bench current is lowest and the pass devices have the least headroom, so the crossover is lowest and psrr_100k falls to 26.3 dB (ss) and 26.9 dB (ff), the only places near its 2 dB margin. At ss_1v08_m40_bcs the least resistance moves the zero of Rz up and the least capacitance raises the crossover, so pm_heavy_min falls from 60.7 deg at ss_1v08_m40 to 55.4 deg and the heavy range with no external load to 54.9 deg.
