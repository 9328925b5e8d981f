=====================
wavrail design review
=====================

1 Findings of the plan review
=============================

The plan was reviewed before any design work, and each serious finding was fixed in the plan. The table below keeps every serious finding with the test or run that now covers it and the figure that run gave. All figures are schematic figures. Rows marked CI come from the sign-off run that ``make test`` makes (``signoff run signoff/wavrail.toml``), worst over the three corners unless a corner is named. Rows marked review come from ``make review``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Figure
   * - R1
     - A DC sink adds no conductance, so at heavy 2.5 mA the output saw only the pass r_o. The output pole fell near 1.5 MHz and no single compensation met both pm_heavy_min and psrr_100k. The heavy range with no external load had about 10 degrees of margin.
     - serious
     - A 190 ohm rppd bleed, switched by hv, joins VOUT in the heavy range.
     - stability and psrr benches with transistor sinks at every corner (CI). The stability bench also runs the heavy range with no external load, recorded beside the rows.
     - pm_heavy_min 60.7 deg (ss_1v08_m40), pm_heavy_full 55.3 deg (ff_1v32_85), psrr_100k 28.4 dB (ss_1v08_m40), heavy with no load 59.9 deg (ss_1v08_m40)
   * - R2
     - At DC the OTA's own supply paths reach VOUT multiplied by 1/beta, and psrr_dc came to 44 to 45 dB with a 50 dB amplifier.
     - serious
     - DC gain of at least 60 dB, a 4 um NMOS sink against a 0.3 um PMOS driver, and a budget of -65 dB for the input-referred supply sensitivity.
     - ota bench, both ranges at every corner (review); psrr bench (CI)
     - gain 71.9 dB or more; sensitivity -64.3 dB heavy and -71.2 dB light at ss_1v08_m40, so the heavy range misses the budget by 0.7 dB; psrr_dc 59.9 dB (ss_1v08_m40) against 45 dB
   * - R3
     - Heavy at 2.5 mA missed 45 degrees at ss_1v08_m40 and 600 mV with 110 pF, and Gm1 on a fixed bench current moves about 1.5 times over temperature.
     - serious
     - Heavy crossover window of 1.5 to 3.5 MHz over the corners, with Rz placing a left-half-plane zero near the lowest heavy output pole.
     - stability bench at 400 and 600 mV at every corner (CI)
     - heavy crossover 1.39 to 3.02 MHz at 2.5 and 20 mA, every phase margin 55.3 deg or more
   * - R4
     - A string of equal units cannot give the five ratios within 0.1 %. With 60 units the 450 mV tap sat 1.23 % low.
     - serious
     - rppd segments of one width (4 um) with lengths in the ratio 330:30:36:44:55:495, solved with the kit's contact heads included.
     - divider bench at every corner and over 30 mismatch samples at tt_1v20_27 (review); accuracy bench (CI)
     - construction error 0.0054 % or less; sigma 0.044 to 0.070 %; accuracy 1.57 % worst over 90 samples (ss_1v08_m40)
   * - R5
     - The startup row was timed from VDD crossing 1.08 V, which the pin never reaches at ss_1v08_m40 under load.
     - serious
     - Timed from the start of a 10 us ramp of the VDD source; every bench source sits above the corner's vdd by the drop at its load.
     - startup bench at every corner (CI)
     - 13.8 us at ss_1v08_m40, 33.5 us worst (ff_1v32_85)
   * - R6
     - A system bench that spans the light loop's settling needs about 5e5 time points, over 25 minutes extracted, and the CI sum left out planted faults.
     - serious
     - The system bench starts from the operating point with the aggressor powered and toggles for 2 us. Faults aim at short benches.
     - each bench timed once at ss_1v08_m40 in the CI run, section 3
     - CI total 961 s on 8 cores with the planted fault

2 Cases of the second review
============================

A second reading of the plan gave the case below, which the rangestep bench shows on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Figure
   * - S1
     - Heavy range, 500 mV, 2.5 mA, RANGE to light. The two slices left on carry a sixteenth of the current at the old gate voltage and VOUT collapses within tens of nanoseconds, while the light loop needs tens of microseconds. Going back to heavy, fourteen slices join at the light gate voltage and VOUT rises towards VDD. A single hv line cannot order the amplifier and the slices, and a chain of cells adds only nanoseconds.
     - serious for range changes under load, none for the binding rows
     - Open. The heavy slices and the bleed must be ramped over microseconds while the heavy amplifier runs, with separate controls for the amplifier and the slices. Not built; range_step stays on the pending list.
     - rangestep bench at every corner (CI)
     - 500 to 767 mV against the 40 mV stretch limit

3 Bench time
============

Each bench ran once at ss_1v08_m40 within the CI run above, on 8 cores with up to eight runs at once. The seconds are the wall time of each ngspice run, and the time points are the data rows of its transient analyses.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - Time points
     - Seconds at ss_1v08_m40
   * - accuracy
     - 30 samples, 20 operating points each
     - none
     - 42.7 a sample
   * - loadreg
     - 1
     - none
     - 4.6
   * - psrr
     - 1
     - none
     - 3.1
   * - stability
     - 1, ten loop-gain pairs
     - none
     - 39.5
   * - iq
     - 1 at tt_1v20_27 only
     - 2,008
     - 6.8 (tt_1v20_27)
   * - rangestep
     - 1
     - 6,692
     - 23.7
   * - startup
     - 1, two ramps
     - 30,549
     - 101.8
   * - system
     - 1
     - 46,926
     - 525.2
