=====================
wavrail design review
=====================

1 Findings of the plan review
=============================

The plan was reviewed before any design work, and each serious finding was fixed in the plan. The table below keeps every serious finding with the test or run that now covers it and the figure that run gave. Every figure comes from wr_core drawn and extracted by Magic (capacitance only), with the other blocks as schematics. Rows marked CI come from the sign-off run that ``make test`` makes (``signoff run signoff/wavrail.toml``, clean-clone CI run of the drawn core at commit 55e1aa2), worst over the three corners of that time unless a corner is named. Rows marked review come from ``make review``, and rows marked crossings from ``make crossings``, on the same circuit. Sections 1 and 2 keep the figures of that circuit, before the loop repair of section 6. Section 6 keeps the figures of the loop repair, before the offset repair and the schematic as drawn of section 7, which gives the figures of the circuit as it now stands.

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
     - A bleed of two 190 ohm rppd legs, switched by hv, joins VOUT in the heavy range.
     - stability and psrr benches with DC sinks at every corner (CI). The stability bench also runs the heavy range with no external load, recorded beside the rows.
     - pm_heavy_min 59.3 deg (ss_1v08_m40), pm_heavy_full 47.6 deg (ff_1v32_85), psrr_100k 41.5 dB (ss_1v08_m40), heavy with no load 57.6 deg (ss_1v08_m40)
   * - R2
     - At DC the OTA's own supply paths reach VOUT multiplied by 1/beta, and psrr_dc came to 44 to 45 dB with a 50 dB amplifier.
     - serious
     - DC gain of at least 60 dB, a 4 um NMOS sink against a 0.3 um PMOS driver, and a budget of -65 dB for the input-referred supply sensitivity.
     - ota bench, both ranges at every corner and crossing (review, crossings); psrr bench (CI)
     - gain 69.3 dB or more; sensitivity -69.3 dB or lower, worst at ss_1v08_85 and ff_1v08_85; psrr_dc 63.3 dB (ff_1v32_85) against 45 dB
   * - R3
     - Heavy at 2.5 mA missed 45 degrees at ss_1v08_m40 and 600 mV with 110 pF, and Gm1 on a fixed bench current moves about 1.5 times over temperature.
     - serious
     - Heavy crossover window of 1.5 to 3.5 MHz over the corners, with Rz placing a left-half-plane zero near the lowest heavy output pole.
     - stability bench at 400 and 600 mV at every corner (CI)
     - heavy crossover 1.36 to 3.38 MHz at 2.5 and 20 mA, every phase margin 47.6 deg or more
   * - R4
     - A string of equal units cannot give the five ratios within 0.1 %. With 60 units the 450 mV tap sat 1.23 % low.
     - serious
     - rppd segments of one width (4 um) with lengths in the ratio 330:30:36:44:55:495, solved with the kit's contact heads included.
     - divider bench at every corner and over 30 mismatch samples at tt_1v20_27 (review); accuracy bench over 30 mismatch samples at each corner (CI)
     - construction error 0.0054 % or less (schematic divider); accuracy 1.19 % worst over 90 samples (ff_1v32_85, sample 14)
   * - R5
     - The startup row was timed from VDD crossing 1.08 V, which the pin never reaches at ss_1v08_m40 under load.
     - serious
     - Timed from the start of a 10 us ramp of the VDD source; every bench source sits above the corner's vdd by the drop at its load.
     - startup bench at every corner (CI)
     - 23.9 us worst (ss_1v08_m40)
   * - R6
     - A system bench that spans the light loop's settling needs about 5e5 time points, over 25 minutes extracted, and the CI sum left out planted faults.
     - serious
     - The system bench starts from the operating point with the aggressor powered and toggles for 2 us. Faults aim at short benches.
     - each bench timed once at ss_1v08_m40 in the CI run, section 4
     - whole CI 41.5 min on a clean clone, of which the spec check of signoff/wavrail.toml 2289 s, above the 30 min aim; the system bench alone 1152 s at ss_1v08_m40

2 Cases of the second review
============================

After the first transistor cut, a second reading of the plan found the range-change case S1, and a reading of the plan's answer, a paced handover (section 8 of wavrail architecture), found T1 to T5. The paced handover was tried three times and is not part of this circuit (Design failures, entries 9, 11 and 12). Their circuits were built on branches handover-attempt1 to handover-attempt3, which are not in the repository, so only the entries and their figures are kept. The table gives each case with the run that covers it. Figures of the attempts are schematic figures. Figures of this circuit come from the extracted core.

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
     - Heavy range, 500 mV, 2.5 mA, RANGE to light. The two slices left on carry a sixteenth of the current at the old gate voltage and VOUT collapses within tens of nanoseconds, while the light loop needs tens of microseconds. Going back to heavy, fourteen slices join at the light gate voltage. One hv line cannot order the amplifier and the slices.
     - serious for range changes under load, none for the binding rows
     - Open after three attempts. range_step stays on the pending list as a stretch row with its best figure.
     - rangestep bench, both directions, every corner (CI)
     - this circuit 500.1, 500.2 and 512.6 mV (tt, ss, ff); best attempt 168.5 mV (tt_1v20_27) and 237.8 mV (ff_1v32_85), no figure at ss_1v08_m40, against 40 mV
   * - T1
     - A slice whose VDD tie and gate switch follow one ramp conducts through both for microseconds at ff_1v32_85, so fourteen slices push more than the 80 uA sink into VG.
     - serious for a paced handover
     - In the second and third attempts the VDD tie of each slice takes ON only, so nothing ties a gate to VDD while EN is high.
     - rangestep bench of the second and third attempts, printing the current into VG
     - peak 39.4 uA at ff_1v32_85, 20.1 uA at tt_1v20_27, below the 80 uA sink
   * - T2
     - The pace of a ramp depends on how many slices sit on VG, and a bleed switch or fourteen slices on one ramp change the load too fast near capture.
     - serious for a paced handover
     - Frozen states showed that the heavy amplifier needs part of the bleed from its first moment. The later attempts give the bleed a first leg that moves with the amplifier.
     - stability bench on frozen handover states of the first-cut blocks at ss_1v08_m40 and ff_1v32_85 (edited copies)
     - no bleed: 18 and 29 deg (ss) and 9 and 20 deg (ff) with sixteen slices; one seventh of the bleed with two slices: 49 and 63 deg (ss), 42 and 54 deg (ff)
   * - T3
     - Heavy to light at ff_1v32_85. An amplifier that goes light with most of the bleed still on leaves VOUT lifted by 70 to 100 mV for tens of microseconds.
     - serious for a paced handover
     - A replica of the first leg with a hysteresis comparator (AMPH) lets the amplifier go light only under 10 uA.
     - rangestep bench of the third attempt at ff_1v32_85, printing the current of the first leg as AMPH falls
     - 16.6 uA in the first leg, about 0.3 % of the bleed; the switching kick alone still moved VOUT by 237.8 mV
   * - T4
     - EN low stops the bias of the pacing, so a frozen ramp draws current in its sense gate or leaves slices and bleed on.
     - serious for a paced handover
     - In this circuit EN low, through the decoder of wr_ctrl, ties every pass gate to VDD and turns the bleed off. Neither depends on the bias.
     - enlow bench, every corner, reading the supply current and every pass gate on the extracted core (``signoff sim signoff/wavrail.toml enlow``)
     - supply 0.028, 0.002 and 1.11 uA (tt, ss, ff); VOUT 0.30, 0.45 and 16.5 mV; largest pass V_SG 3.1 uV in both ranges
   * - T5
     - A power-up with RANGE heavy that starts with two slices drops out at ss_1v08_m40 and 20 mA, and fourteen slices later join near full V_SG.
     - serious for a paced handover
     - In this circuit every slice follows the range from the first moment, so the case does not arise. An attempt must preset its pacing to RANGE while EN is low.
     - startup bench, heavy range at 20 mA and light at no load, every corner (CI)
     - 23.9 us worst (ss_1v08_m40), against 2000 us

3 Crossings
===========

Each block's shortest bench ran once at the thirteen crossings of the specification's ranges with the extracted core (``make crossings`` on commit 201a863, with the DC sink load and the heavy loop of Design failures, entry 20, wavrail corner crossings, section 1): the four crossings of supply and temperature at typical passives, two with both passives at one end, and seven that pair resistors against capacitors (wcs against bcs, both ways) at the crossings of supply and temperature. The table gives the worst figure of each row and where it falls, and wavrail corner crossings, section 3, gives the lowest margin of each range's load sweep at every crossing. The 104 runs that have an operating point converged without ngspice's transient fallback, and the 13 start-up runs begin with uic and have none. The nominal error of the accuracy row at the crossings fell from 0.64 % before the offset repair to 0.267 %.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Crossing
     - Limit
   * - load_regulation
     - 0.131 mV
     - ss_1v08_85_rwcb
     - at most 8 mV
   * - accuracy, no mismatch
     - 0.267 %
     - ff_1v08_85_rwcb
     - at most 3 %
   * - offset_light (own row)
     - 0.370 mV
     - ff_1v08_85_rbcw
     - at most 0.5 mV
   * - offset_heavy (own row)
     - 0.229 mV
     - ss_1v08_m40_bcs
     - at most 0.5 mV
   * - psrr_dc
     - 60.0 dB
     - ss_1v08_m40_bcs
     - at least 45 dB
   * - psrr_100k
     - 33.8 dB
     - ss_1v08_85_rbcw
     - at least 24 dB
   * - psrr_1m, stretch
     - 15.2 dB
     - ss_1v08_85_rbcw
     - at least 15 dB
   * - heavy_current (own row)
     - 3.74 mA
     - ss_1v32_m40_rbcw
     - at most 4 mA
   * - pm_light_noload
     - 72.5 deg
     - ff_1v32_m40
     - at least 45 deg
   * - pm_light_full
     - 56.4 deg
     - ff_1v32_m40
     - at least 45 deg
   * - pm_heavy_min
     - 66.9 deg
     - ss_1v08_m40_bcs
     - at least 45 deg
   * - pm_heavy_full
     - 55.0 deg
     - ss_1v32_m40_rwcb
     - at least 45 deg
   * - pm_light_sweep (own row)
     - 48.9 deg
     - ff_1v32_m40
     - at least 45 deg
   * - pm_heavy_sweep (own row)
     - 55.0 deg
     - ss_1v32_m40_rwcb
     - at least 45 deg
   * - startup
     - 115 us
     - ss_1v08_85_rbcw
     - at most 2000 us

The lowest phase margin of each range's load sweep at each crossing, from the same runs (stability bench, extracted core):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Light sweep minimum
     - Heavy sweep minimum
   * - ss_1v08_85
     - 67.8 deg
     - 71.5 deg
   * - ss_1v32_m40
     - 62.0 deg
     - 62.6 deg
   * - ff_1v08_85
     - 62.2 deg
     - 68.5 deg
   * - ff_1v32_m40
     - 48.9 deg
     - 58.2 deg
   * - ss_1v08_m40_bcs
     - 68.2 deg
     - 66.9 deg
   * - ff_1v32_85_wcs
     - 57.0 deg
     - 66.7 deg
   * - ss_1v08_85_rwcb
     - 65.2 deg
     - 68.0 deg
   * - ss_1v08_85_rbcw
     - 70.4 deg
     - 73.8 deg
   * - ss_1v32_m40_rwcb
     - 59.1 deg
     - 55.0 deg
   * - ss_1v32_m40_rbcw
     - 64.9 deg
     - 68.9 deg
   * - ff_1v08_85_rwcb
     - 59.1 deg
     - 64.3 deg
   * - ff_1v08_85_rbcw
     - 65.2 deg
     - 71.3 deg
   * - ff_1v32_m40_rbcw
     - 52.5 deg
     - 65.5 deg

4 Bench time
============

Each bench ran within the clean-clone CI run at commit 6781711 (``.ci/run`` with an empty HOME, on 8 cores with up to eight ngspice runs at once and no other load). wr_core was drawn and extracted. The seconds are the wall time of each ngspice run or command, from the writing of its deck to the last line of its log, and the time points are the data rows of its transient analyses. The last column adds a bench's runs over every corner and sample. The whole run took 30.8 minutes of wall time and 171.6 minutes of CPU time (170.3 minutes user and 1.3 minutes system, from bash's time over .ci/run), under the 3 hours that keep CI within 120 minutes on a 2-core machine. The spec check of signoff/wavrail.toml took 1506 s and its faults check 234 s, and signoff/wr_core.toml about 1 minute. The same machine is not equally fast at every hour: before the DC sink load, clean-clone CI runs took 128.5 minutes of CPU time at commit 78493d8 and 172.9 minutes at commit 3883a0e on identical time points, so the margin to the 3 hours can be as small as about 8 minutes. The model bench's core runs now sweep in three frequency bands, which took its four corners from about 170 to 349 s.

Two changes took the time out, each checked in side runs against the old deck on the same circuit.

- The system bench integrates with the trapezoidal rule in place of Gear, and needs about a quarter fewer time points after the aggressor's edges (800 to 513 s at ss_1v08_m40, 748 to 557 s at ff_1v32_85 and 770 to 592 s at ff_1v32_m40, pairs run side by side). Its figure moved by 0.009 to 0.026 percentage points. A run with Gear and four times tighter step control (trtol 1.75) serves as the reference: at ss_1v08_m40, ff_1v32_85 and ff_1v32_m40 it read 1.4548, 1.3024 and 1.6686 %, Gear 1.4736, 1.3130 and 1.6940 %, and trapezoidal 1.4620, 1.3036 and 1.6683 %, so the new deck lies within 0.007 points of the reference where the old one lay 0.011 to 0.025 points above it.
- The accuracy bench runs its first range end on the deck as loaded, which spares one of its five netlist reads (58 to 53 s a sample at ss_1v08_m40, every printed error unchanged over samples 1 to 3 at tt_1v20_27 and ss_1v08_m40 and sample 7 at ff_1v32_85). The option noopiter that the deck set had never taken effect, because a reset drops options set in the control block, and its comment was removed.

Three faster searches for the accuracy bench's operating points were tried and not kept, because each moved the figure or found another state. Source stepping in place of gmin stepping (about 80 against 520 iterations a point) failed at tt_1v20_27 and found the regulator switched off at ss_1v08_m40 (99.7 %). KLU with noopiter in the netlist found VOUT at 1 mV at one point of ss_1v08_m40 sample 1 and 7.6 % low at another. A .nodeset lets the direct Newton attempt converge in 74 to 93 iterations only when every top-level node, the decoder's outputs and the level pins among them, is set near its solution, and the level pins change in place within each range end. Each point therefore still runs the direct attempt and dynamic gmin stepping. In the CI run at commit 78493d8 one of the 1800 points, ss_1v08_m40 sample 24 at heavy 2.5 mA and 500 mV, converged only by ngspice's transient fallback after gmin and source stepping failed, and its error of 1.053 % lay between the 1.044 and 1.063 % of the levels beside it. In the run at commit 6781711 no accuracy log holds a transient fallback. The accuracy and system benches still take most of the time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - Time points
     - Seconds at ss_1v08_m40
     - Seconds, all runs
   * - accuracy
     - 30 samples at three corners, 20 operating points each, the netlist read four times a sample
     - none
     - 61 a sample (50 to 78)
     - 5190 (90 samples)
   * - offset
     - 1, four operating points
     - none
     - 20
     - 67
   * - loadreg
     - 1
     - none
     - 8
     - 39
   * - psrr
     - 1
     - none
     - 10
     - 36
   * - heavyiq
     - 1
     - none
     - 8
     - 30
   * - stability
     - 1, the load sweep: 13 loads at two settings, a loop-gain pair each
     - none
     - 183
     - 708
   * - iq
     - 1 at tt_1v20_27 only
     - 2,008
     - 19 (tt_1v20_27)
     - 19
   * - rangestep
     - 1
     - 6,716
     - 60
     - 237
   * - startup
     - 1, two ramps, steps of at most 1 us
     - 3,547
     - 38
     - 136
   * - system
     - 1, KLU solver, trapezoidal rule
     - 34,479 (37,594 to 40,914 at the other corners)
     - 669
     - 2824
   * - model
     - 1, its block runs and the psrr case
     - none
     - 39
     - 349
   * - logic
     - once, no corner
     - none
     - under 1
     - under 1
   * - flow
     - once, no corner
     - none
     - 53 (no corner)
     - 53

5 Findings of later work
========================

The model, the control logic's flow and the datasheet's curves gave the further cases below. Each is a finding of a run, not of the plan review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Figure
   * - L1
     - hv is driven by an sg13g2_inv_1 with about 0.5 pF of switch gates, above the 0.3 pF that the slow Liberty allows.
     - minor
     - hv is driven by an sg13g2_inv_4 (Design failures, entry 14).
     - flow bench; typ bench at tt_1v20_27; logic bench
     - typ figures unchanged; setup slack 2.346 ns, hold slack 0.230 ns (flow, routed netlist)
   * - L2
     - psrr_open holds FB still in AC, so its quotient, the magnitude of 1 + T over A_dd, leaves out the supply current that the core couples into FB and reads 6.4 and 3.2 dB below the psrr bench at 400 and 600 mV on the extracted core.
     - minor (diagnostic bench only)
     - The model carries the path from VDD into FB, about 123 fF on the extracted core.
     - model bench at every corner (CI)
     - model_agreement 0.0073 dB worst (ss_1v08_m40), against 3 dB (CI run at commit a19f550; 0.076 dB before the loop repair)
   * - L3
     - The power grid of the stock flow needs a core at least 54 um wide, and the first floorplans of the decoder stopped with PDN-0185.
     - minor
     - Core of 60 by 60 um in a 95 um die (Design failures, entry 13).
     - flow bench
     - 0 route violations
   * - L4
     - A full load step keeps VOUT within 3 % only with slow edges, because the light loop crosses over near 20 to 50 kHz on 100 pF.
     - serious for fast loads, none for the rows
     - None in the circuit. The datasheet states the slowest edges as a limit of use.
     - ds_loadstep bench at tt_1v20_27 (extracted core)
     - within 15 mV with edges of 100 ms (light, 0 to 2.5 mA) and 30 us (heavy, 2.5 to 20 mA); 17.0 mV with 30 ms light edges and 21.8 mV with 10 us heavy edges (circuit as it now stands, make datasheet after the CI run at commit a19f550)

6 Findings of the design review of the drawn core
=================================================

The signed-off regulator was read as at a design review, with runs of the extracted core on a scratch copy, and the findings V1 to V11 below came out of it. Each is now covered by a test or run. The figures of this section are those of the circuit before the changes of section 7. Figures marked sign-off come from ``signoff sim signoff/wavrail.toml BENCH --samples 0`` at the four sign-off corners (tt_1v20_27, ss_1v08_m40, ff_1v32_85, ff_1v32_m40) with wr_core drawn and extracted and the other blocks as schematics, unless the run says schematic. Figures marked crossings come from ``make crossings`` on the same views (section 3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Figure
   * - V1
     - The light loop is underdamped between its ends. A_p peaks near 100 uA, and the margin read 38.7 deg at tt_1v20_27 and 20.5 deg at ff_1v32_m40 (400 mV) while the rows read only 0 and 2.5 mA.
     - serious
     - The divider is drawn 7 um wide (14.3 kohm, 42 uA at 600 mV) as the light range's minimum load, and the light tail leg carries about 0.1 uA (Design failures, entries 15 to 17).
     - stability bench over the load sweep, rows pm_light_sweep and pm_heavy_sweep of the project's own at the four corners (CI); crossings
     - light sweep minimum 54.3 deg extracted and 64.3 deg schematic, both at ff_1v32_m40; crossings in section 3
   * - V2
     - The heavy range at 20 mA and 400 mV read 41.8 deg at ff, 1.32 V, -40 C with wcs resistors and bcs capacitors, below pm_heavy_full.
     - serious
     - That pairing is the fourth sign-off corner ff_1v32_m40. The heavy mirrors were shortened (NMOS 2 by 4 um, PMOS 8 by 2 um), which lifts two first-stage poles about fourfold, and Rz is 3.2 kohm (Design failures, entry 17).
     - every row at ff_1v32_m40 (CI)
     - pm_heavy_full 56.4 deg, heavy sweep minimum 56.4 deg, both at ff_1v32_m40
   * - V3
     - Two 190 ohm bleed legs draw 4.1 mA at 400 mV and 6.1 mA at 600 mV at every load.
     - serious
     - One 190 ohm leg. The loop was redesigned around it (V1, V2).
     - heavyiq bench at the four corners, rows heavy_current (at most 4 mA) and heavy_current_typical (at most 3.5 mA) of the project's own (CI); crossings; ds_efficiency bench in the datasheet
     - 3.19 mA at tt_1v20_27, 3.47 mA at ff_1v32_85, 3.57 mA worst at the crossings (ss_1v32_m40_rbcw)
   * - V4
     - The bleed legs reached VOUT and VSS through the amplifier's 1 um Metal4 tracks and single cuts, about 6 mA/um, with the amplifier's ground lifted by about 0.1 V.
     - serious
     - The bleed sits at the pass row's end on its own 4.5 um VSS strap, which meets the amplifier's VSS only at the VSS pin, and the load path is sized at 1 um per mA and one cut per 0.2 mA.
     - rule script on the core's GDS, with cases at a halved width and a halved cut count (make test)
     - 0 violations; drops 5.14 mV (VDD) and 4.02 mV (VOUT) at 26 mA against 10 mV, nominal sheet and via resistance
   * - V5
     - make lvs failed on a clean clone with pin matching, and accepted a property error (a 4 um against an 8 um NMOS).
     - serious
     - Only texts on pin shapes make ports, and any pin, device or property error fails make lvs.
     - tests/test_lvs.py: make lvs on a copy as drawn and with a planted size slip (make test)
     - match as drawn, failure on the slip
   * - V6
     - The light NMOS mirror was not A B B A, each slice had one TopVia2 stack, no ring surrounded the pass row, and the layout notes gave the wrong pass size.
     - serious
     - A contiguous light mirror with coinciding centroids, two on-grid TopVia2 stacks a slice, a substrate ring to VSS and an N-well ring to VDD around the pass row, and the layout notes as drawn.
     - rule script's cut count; the layout notes and picture (make core, make layout-png)
     - 9 TopVia2 cuts at least on each stack; ring and mirror placement in the layout notes
   * - V7
     - The stock flow routes its own synthesis, which no simulation compared with the RTL.
     - serious
     - The flow bench runs the decoder's testbench and reset test on the routed netlist.
     - rows flow_routed_bench and flow_routed_reset of the project's own (CI)
     - 0 mismatches and 0 unknown outputs on the routed netlist
   * - V8
     - The loop measurement returned a crossover and 231.9 deg for a loop with positive feedback.
     - serious
     - A loop whose phase starts more than 90 deg from 0 is refused, in the model's measurement and in the stability bench.
     - pytest case with the known two-pole loop's sign reversed (make test)
     - refused
   * - V9
     - The datasheet took each figure's view from its bench's name, reused an older system log, failed docutils and clipped its light load-step plot.
     - serious
     - Views from each run's netlist record, inputs checked against the design, docutils at halt level 2, plot range from its data.
     - make datasheet; tests/test_datasheet.py (make test)
     - rendered with no error or warning
   * - V10
     - The ota bench took vg/vdd, a failed phase measure could keep the last case's value, and a device comment gave 72 uA for a sink of 50 uA.
     - minor
     - 1 - vg/vdd, every measure reset and counted as lost, comments giving what each device carries.
     - ota and stability benches
     - heavy sink about 66 uA at tt_1v20_27 (schematic operating point), as its comment now says
   * - V11
     - The planted short light tail leg moved the model's light crossover, but no model figure was held.
     - minor
     - The row model_light_crossover of the project's own holds the model's light crossover to 40 kHz, and the fault names it.
     - model bench at the four corners (CI), faults check (CI)
     - 23.0 kHz worst (ff_1v32_m40); 51.0 to 104.6 kHz with the fault, which fails the row at all four corners (Design failures, entry 18)

7 Findings of the design review of the loop repair
==================================================

The regulator after the loop repair of section 6 was read again as at a design review, with runs of the extracted core on scratch copies (findings D1 to D6, and D7 from a later run), and one reviewer read the plan's answers (findings B1 to B5). The table gives each finding with the test or run that covers it and the figure it gave. Figures marked CI come from the clean-clone CI run at commit 78493d8 (``.ci/run``, wr_core drawn and extracted), those marked crossings from ``make crossings`` on the same circuit, and those marked schematic from operating points of the schematic in scratch decks at the corners named. B1, B2 and D4 belong to the load steps of wavrail architecture, section 12, whose bench (loadstep) and boost are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Figure
   * - D1
     - ff_1v32_85, light range, no load, 400 mV. The heavy section's mirror outputs on X were off but carried 10.2 and 10.8 nA, as much as the light section's own outputs. Systematic offset 1.66 mV on the schematic and 1.07 mV extracted, against 0.5 mV, and the accuracy row's worst rose from 1.19 to 1.92 %.
     - serious
     - Source switches cut the heavy outputs from X in the light range, with their sources pulled to the far rail, and always-on copies keep the heavy mirrors matched (Design failures, entry 19). The offset bench prints the offset of each range at every corner, held at 0.5 mV by rows of the project's own.
     - offset bench (CI, crossings); accuracy bench over 90 samples (CI); schematic operating points with the off section's drains on 0 V sources at the four corners and thirteen crossings
     - offset_light 0.343 mV and offset_heavy 0.317 mV at worst, both at ff_1v32_85 (CI; light 1.072 mV before); accuracy 2.28 % at worst over 90 samples (ff_1v32_85 sample 11, heavy range) beside 1.19 % before the loop repair and 1.92 % after it, with the light range's mean plus 3 sigma at 1.29 to 1.41 % against 2.88 % (CI); nominal error at the crossings in section 3
   * - D2
     - The schematic wrote the split mirrors and pairs as one device each, and the extracted light crossover read about 1.35 times the schematic one.
     - serious
     - Every split device is its own instance in spice/ with its drawn finger width (Design failures, entry 16, now with its cause). make lvs lets MOS devices combine only at equal finger width and length and compares their count.
     - stability bench, schematic and extracted (CI and ``--schematic``); tests/test_lvs.py with the finger-width slip (make test)
     - extracted over schematic light crossover 0.99 to 1.00 at no load and 0.97 to 0.99 at 300 uA (table below), against about 1.35 before; finger-width slip fails make lvs
   * - D3
     - iq and heavyiq printed their currents with VOUT 10 % low, and heavyiq with the bleed switch open.
     - serious
     - Both print no figure unless VOUT is within 3 % of its setting, and heavyiq also needs more than half of VOUT across the bleed resistor, read on the bleed's labelled middle net.
     - each bench once at tt_1v20_27 on a scratch copy with the level pins at 500 mV, once with the bench reference at 180 mV and once with the bleed switch's gate on VSS
     - no figure printed in any of the five faulted runs (iq twice, heavyiq three times); unchanged figures as built: ground_ua 60.386 and own_600_ma 3.19354 at tt_1v20_27, 56.548 and 2.94383 at ss_1v08_m40
   * - D4
     - A light step from 0 to 1 mA through a transistor sink takes VOUT to 3 mV for 270 us, because the light first stage slews VG at about 1 mV/us.
     - serious for switched loads
     - Open. The boost of wavrail architecture, section 12, and its loadstep bench are not built yet; signoff/pending lists them.
     - not built
     - none yet
   * - D5
     - The light sweep's crossover still rose between its 100 and 300 uA points, so its minimum could lie between them.
     - minor
     - The sweep gains a point at 170 uA.
     - stability bench (CI)
     - light sweep minimum 53.4 deg at ff_1v32_m40 and 400 mV, at the new 170 uA point (59.2 kHz), where the old points gave 54.3 deg (CI)
   * - D6
     - Design failures, entry 17, gave the heavy tail as 4.5 uA where the netlist gives 4.2 uA, and the datasheet gave no breakdown of the ground current.
     - minor
     - Entry 17 gives 4.2 uA at tt_1v20_27 (3.8 to 4.5 uA over the corners). The datasheet splits the ground current by block and says why the divider draws 42 uA at 600 mV.
     - schematic operating points at the four corners; ds_blocks bench (make datasheet)
     - heavy tail 4.24 uA at tt_1v20_27 (3.80 to 4.54 uA); ground current 60.4 uA, of which the divider 41.9, wr_bias 10.1 with the bench current, wr_core 8.4 and wr_ctrl 0.002 uA (ds_blocks, tt_1v20_27, extracted core)
   * - B1
     - The load-step budget left out the pass current's catch-up and the kit's I-V.
     - serious for switched loads
     - Taken into wavrail architecture, section 12. Not built yet.
     - loadstep bench, not built
     - none yet
   * - B2
     - An adaptive light tail reaches X only through mirrors of about 0.25 and needs a loop gain that a small mismatch latches.
     - serious for switched loads
     - The boost goes straight into X and VG, with a gain of 0.9 or less. Not built yet.
     - loadstep and startup benches, not built
     - none yet
   * - B3
     - LVS without merging cannot match a 20-finger slice, and merging by width hides a finger-width slip.
     - serious
     - layout/lvs_setup.tcl lets MOS devices combine only at equal finger width and length and compares their count, and scripts/fingers.py writes each schematic device of ng fingers as ng parallel devices for netgen.
     - make lvs on the core; tests/test_lvs.py (make test)
     - match as drawn; the finger-width slip (N3La as two fingers of 2 um) matches with the kit's setup alone and fails with the project's; the size slip fails
   * - B4
     - With the trim landed first, a sample at mean plus 3 sigma (2.88 %) would lie outside the sub-taps' span.
     - serious for the trim
     - The offset repair landed first. The trim's span is sized on the spread below.
     - accuracy bench over 30 samples at each of three corners (CI), before trim
     - light range mean -0.06 to +0.17 % and sigma 0.41 to 0.45 %; heavy range mean -0.21 to -0.40 % and sigma 0.77 %, worst 2.28 % (CI)
   * - B5
     - A leak into X of 1 % of the light section's current is 0.79 mV at the input, above the 0.5 mV held.
     - serious
     - The bound is 0.2 mV at the input for the net current into X, about 0.07 nA, for every device on X.
     - schematic operating points with each off output's drain on a 0 V source, referred to the input by the shift of FB for 1 nA injected at X, at the four corners and thirteen crossings; offset bench (CI)
     - 0.061 mV at worst in the light range (ss_1v08_85) and 0.002 mV for the light section's outputs in the heavy range
   * - D7
     - Heavy, 20 mA, 400 mV, ff_1v32_m40: 43.2 deg with a DC sink, hidden by the transistor sink's conductance.
     - serious
     - DC sink in every bench; heavy tail 3.4 uA, bleed 180 ohm (Design failures, entry 20).
     - stability bench (CI)
     - 49.9 deg

The light crossover of the schematic as drawn and of the extracted core, from the stability bench at 400 mV (``signoff sim signoff/wavrail.toml stability --samples 0 --schematic`` on the tree before the 170 uA point was added, and the CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - No load, schematic
     - No load, extracted
     - 300 uA, schematic
     - 300 uA, extracted
   * - tt_1v20_27
     - 10.70 kHz
     - 10.67 kHz
     - 32.70 kHz
     - 32.25 kHz
   * - ss_1v08_m40
     - 9.82 kHz
     - 9.79 kHz
     - 25.09 kHz
     - 24.83 kHz
   * - ff_1v32_85
     - 10.28 kHz
     - 10.24 kHz
     - 35.51 kHz
     - 34.98 kHz
   * - ff_1v32_m40
     - 23.22 kHz
     - 23.08 kHz
     - 64.77 kHz
     - 63.08 kHz

The devices added to the amplifier shift the order of the mismatch draws, so a sample number does not name the same draw as in earlier runs: at ff_1v32_85 sample 7 read 1.88 % before and 0.63 % now in the heavy range, and sample 11 0.45 % before and 2.24 % now (``signoff sim signoff/wavrail.toml accuracy --corner ff_1v32_85`` on both trees). The heavy range's spread is about the same within the samples run (sigma 0.95 % over 12 samples on the old tree, 0.77 % over 30 now). Its mean minus 3 sigma, about -2.7 %, lies beyond the -2 % end of the sub-taps that wavrail architecture, section 10, plans, so the tap trim's span is sized on the spread above.

The cut of D1 slowed the light range's rise from an EN edge at tt_1v20_27 and 600 mV from 142 to 199 us on the extracted core (ds_enrise bench, Design failures, entry 19). That stays under the 256 us that the tap trim waits after EN rises in the light range (wavrail architecture, section 10), with little margin.
