=================
wavrail datasheet
=================

wavrail is a linear regulator for the serial output drivers of an image-sensor chip, on IHP SG13G2 with sg13_lv devices. It draws 400 to 600 mV in 50 mV steps from the 1.2 V rail that the readout logic shares, and carries 0 to 2.5 mA in its light range and 2.5 to 20 mA in its heavy range. A two-stage Miller amplifier drives sixteen PMOS pass slices, and a 100 pF MIM capacitor holds the output. This file is written by ``make datasheet`` (scripts/datasheet.py) and is not edited by hand. Every figure names its run and says whether it comes from the model, from schematics or from the extracted core, as the run's own record of its netlists gives it. Extracted core means that wr_core (the amplifier and the pass array) is simulated from its drawn layout as Magic extracts it with capacitance only, and every other block from its schematic.

1 Pins
======

The regulator has the pins below. Control pins are static CMOS levels on VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V rail shared with the readout logic
   * - VSS
     - ground
     - substrate and return
   * - VOUT
     - output
     - 400 to 600 mV, 0 to 20 mA
   * - VREF
     - input
     - 200 mV reference, gate load only
   * - IBIAS
     - input
     - 10 uA bias current, sunk into an NMOS diode
   * - EN
     - input
     - 1 runs the regulator, 0 ties every pass gate to VDD
   * - RANGE
     - input
     - 0 light (0 to 2.5 mA), 1 heavy (2.5 to 20 mA)
   * - LEVEL[2:0]
     - input
     - 0 to 4 select 400 to 600 mV, 5 to 7 select 400 mV


2 Operating conditions
======================

The figures hold over the conditions below, with the load drawn by a DC sink whose current does not depend on VOUT, the load of the specification's rows. The sign-off corners are tt_1v20_27, ss_1v08_m40 (slow transistors, 1.08 V, -40 C), ff_1v32_85 (fast transistors, 1.32 V, 85 C) and ff_1v32_m40 (fast transistors, 1.32 V, -40 C, with the most resistance and the least capacitance).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Least
     - Typical
     - Greatest
     - Unit
   * - Supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference VREF
     -
     - 200
     -
     - mV
   * - Bias current IBIAS
     -
     - 10
     -
     - uA
   * - Load, light range, DC sink
     - 0
     -
     - 2.5
     - mA
   * - Load, heavy range, DC sink
     - 2.5
     -
     - 20
     - mA
   * - Output setting
     - 400
     -
     - 600
     - mV


3 Specification
===============

The table below gives every row of the specification, and the rows that the project adds, with its worst figure over the corners and, for the accuracy row, over 30 fixed-seed mismatch samples at each corner. The figures come from ``signoff run signoff/wavrail.toml`` (build/signoff/wavrail/spec/values.csv).

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Worst
     - Where
     - View
     - Status
   * - accuracy
     - worst \|VOUT - setting\| / setting before trim: five levels, light range at 0 and 2.5 mA, heavy range at 2.5 and 20 mA
     - at most 3 %
     - 2.07 %
     - ss_1v08_m40 sample 6
     - extracted core
     - met
   * - load_regulation
     - \|VOUT(20 mA) - VOUT(2.5 mA)\|, heavy range, 500 mV setting, DC sink load
     - at most 8 mV
     - 0.0992 mV
     - ss_1v08_m40
     - extracted core
     - met
   * - psrr_dc
     - supply rejection at DC, heavy range, 10 mA, worst of the 400 mV and 600 mV settings
     - at least 45 dB
     - 59.9 dB
     - ss_1v08_m40
     - extracted core
     - met
   * - psrr_100k
     - supply rejection at 100 kHz, heavy range, 10 mA, worst of the 400 mV and 600 mV settings
     - at least 24 dB
     - 36.3 dB
     - ss_1v08_m40
     - extracted core
     - met
   * - pm_light_noload
     - loop phase margin, light range, no load (divider current only), worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 70.7 deg
     - ff_1v32_m40
     - extracted core
     - met
   * - pm_light_full
     - loop phase margin, light range, 2.5 mA, worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 54.4 deg
     - ff_1v32_m40
     - extracted core
     - met
   * - pm_heavy_min
     - loop phase margin, heavy range, 2.5 mA, worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 70.9 deg
     - ss_1v08_m40
     - extracted core
     - met
   * - pm_heavy_full
     - loop phase margin, heavy range, 20 mA, worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 49.9 deg
     - ff_1v32_m40
     - extracted core
     - met
   * - ground_current
     - current returned through VSS less the load current, light range, no load, 600 mV setting, read from a transient after settling
     - at most 70 uA
     - 60.4 uA
     - tt_1v20_27
     - extracted core
     - met
   * - psrr_1m
     - supply rejection at 1 MHz, heavy range, 10 mA, worst of the 400 mV and 600 mV settings
     - at least 15 dB
     - 16.9 dB
     - ss_1v08_m40
     - extracted core
     - met (stretch)
   * - range_step
     - largest VOUT excursion when RANGE switches either way at 2.5 mA, 500 mV setting
     - at most 40 mV
     - 500 mV
     - ss_1v08_m40
     - extracted core
     - unmet (stretch)
   * - function_typical
     - worst VOUT deviation from the 400 mV setting while it powers the current-mode driver at 500 Mb/s under clocked-logic supply ripple, light range
     - at most 3 %
     - 1.35 %
     - tt_1v20_27
     - extracted core
     - met
   * - function
     - worst VOUT deviation from the 400 mV setting while it powers the current-mode driver at 500 Mb/s under clocked-logic supply ripple, light range
     - at most 3 %
     - 1.67 %
     - ff_1v32_m40
     - extracted core
     - met
   * - startup
     - from the start of a 10 us ramp of the VDD source to VOUT within 3% of setting for good; worst of light range at no load and heavy range at 20 mA, 600 mV setting
     - at most 2000 us
     - 72.0 us
     - ss_1v08_m40
     - extracted core
     - met
   * - model_agreement
     - \|model PSRR - transistor PSRR\| at 100 kHz, heavy range, 10 mA, model fitted from block simulations at the same corner
     - at most 3 dB
     - 0.0082 dB
     - ss_1v08_m40
     - model against extracted core
     - met
   * - logic_bench
     - mismatches of the self-checking bench over every input combination
     - at most 0
     - 0
     - tt_1v20_27
     - RTL and gate netlist
     - met
   * - logic_reset
     - outputs left unknown by the reset test in Icarus
     - at most 0
     - 0
     - tt_1v20_27
     - RTL and gate netlist
     - met
   * - flow_setup
     - worst setup slack of the routed control logic at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 2.35 ns
     - tt_1v20_27
     - routed netlist
     - met
   * - flow_hold
     - worst hold slack of the routed control logic at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 0.230 ns
     - tt_1v20_27
     - routed netlist
     - met
   * - flow_route
     - detailed-route violations left in the routed control logic
     - at most 0
     - 0
     - tt_1v20_27
     - routed netlist
     - met
   * - pm_light_sweep
     - lowest loop phase margin over the light range's load sweep (0, 10 uA, 30 uA, 100 uA, 170 uA, 300 uA, 1 mA, 2.5 mA) at 400 and 600 mV
     - at least 45 deg
     - 45.4 deg
     - ff_1v32_m40
     - extracted core
     - met
   * - pm_heavy_sweep
     - lowest loop phase margin over the heavy range's load sweep (2.5, 5, 10, 20 mA) at 400 and 600 mV
     - at least 45 deg
     - 49.9 deg
     - ff_1v32_m40
     - extracted core
     - met
   * - offset_light
     - systematic input offset of the amplifier, light range, no load, 400 and 600 mV
     - at most 0.5 mV
     - 0.343 mV
     - ff_1v32_85
     - extracted core
     - met
   * - offset_heavy
     - systematic input offset of the amplifier, heavy range, 10 mA, 400 and 600 mV
     - at most 0.5 mV
     - 0.230 mV
     - ss_1v08_m40
     - extracted core
     - met
   * - heavy_current
     - current returned through VSS in the heavy range with no external load, 600 mV setting
     - at most 4 mA
     - 3.63 mA
     - ff_1v32_85
     - extracted core
     - met
   * - heavy_current_typical
     - current returned through VSS in the heavy range with no external load, 600 mV setting, typical corner
     - at most 3.5 mA
     - 3.34 mA
     - tt_1v20_27
     - extracted core
     - met
   * - flow_routed_bench
     - mismatches of the decoder's self-checking testbench on the routed netlist of the stock flow
     - at most 0
     - 0
     - tt_1v20_27
     - routed netlist
     - met
   * - flow_routed_reset
     - outputs left unknown by the reset test on the routed netlist of the stock flow
     - at most 0
     - 0
     - tt_1v20_27
     - routed netlist
     - met
   * - model_light_crossover
     - loop crossover of the model, light range, no load, 400 mV setting, which must lie below the light output pole
     - at most 40 kHz
     - 23.0 kHz
     - ff_1v32_m40
     - model against extracted core
     - met


4 Crossings
===========

The specification's ranges also allow slow and fast transistors at the other ends of supply and temperature, and the resistors and capacitors against the transistors (bcs the least, wcs the most). The table gives the rows at those crossings from ``make crossings`` (extracted core), without mismatch. The phase margins are the lowest of each range's load sweep.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Load regulation (mV)
     - Accuracy (%)
     - Offset, light (mV)
     - Offset, heavy (mV)
     - PSRR DC (dB)
     - PSRR 100 kHz (dB)
     - PSRR 1 MHz (dB)
     - Heavy own current (mA)
     - Light margin, sweep (deg)
     - Heavy margin, sweep (deg)
     - Start-up (us)
   * - ss_1v08_85
     - 0.129
     - 0.105
     - 0.142
     - 0.0157
     - 66.1
     - 35.2
     - 16.0
     - 3.26
     - 67.8
     - 71.5
     - 96.9
   * - ss_1v32_m40
     - 0.0740
     - 0.0936
     - 0.0660
     - 0.164
     - 64.0
     - 44.3
     - 24.5
     - 3.40
     - 62.0
     - 62.6
     - 62.7
   * - ff_1v08_85
     - 0.125
     - 0.261
     - 0.368
     - 0.121
     - 71.4
     - 36.6
     - 17.3
     - 3.27
     - 62.2
     - 68.5
     - 67.2
   * - ff_1v32_m40
     - 0.0756
     - 0.0635
     - 0.0187
     - 0.104
     - 66.9
     - 45.5
     - 25.7
     - 3.39
     - 48.9
     - 58.2
     - 34.6
   * - ss_1v08_m40_bcs
     - 0.0969
     - 0.136
     - 0.0982
     - 0.229
     - 60.0
     - 39.4
     - 19.1
     - 3.68
     - 68.2
     - 66.9
     - 74.2
   * - ff_1v32_85_wcs
     - 0.101
     - 0.245
     - 0.339
     - 0.135
     - 74.5
     - 42.2
     - 22.6
     - 3.03
     - 57.0
     - 66.7
     - 58.4
   * - ss_1v08_85_rwcb
     - 0.131
     - 0.111
     - 0.141
     - 0.0150
     - 66.1
     - 36.8
     - 17.3
     - 3.00
     - 65.2
     - 68.0
     - 81.4
   * - ss_1v08_85_rbcw
     - 0.128
     - 0.103
     - 0.143
     - 0.0166
     - 66.2
     - 33.8
     - 15.2
     - 3.58
     - 70.4
     - 73.8
     - 115
   * - ss_1v32_m40_rwcb
     - 0.0743
     - 0.0923
     - 0.0662
     - 0.164
     - 64.0
     - 46.7
     - 26.8
     - 3.12
     - 59.1
     - 55.0
     - 53.0
   * - ss_1v32_m40_rbcw
     - 0.0724
     - 0.101
     - 0.0658
     - 0.164
     - 64.1
     - 42.5
     - 22.9
     - 3.74
     - 64.9
     - 68.9
     - 74.4
   * - ff_1v08_85_rwcb
     - 0.126
     - 0.267
     - 0.365
     - 0.120
     - 71.3
     - 38.3
     - 18.8
     - 3.01
     - 59.1
     - 64.3
     - 55.8
   * - ff_1v08_85_rbcw
     - 0.123
     - 0.258
     - 0.370
     - 0.121
     - 71.5
     - 35.1
     - 16.3
     - 3.59
     - 65.2
     - 71.3
     - 80.3
   * - ff_1v32_m40_rbcw
     - 0.0748
     - 0.0714
     - 0.0192
     - 0.104
     - 66.9
     - 43.6
     - 23.9
     - 3.73
     - 52.5
     - 65.5
     - 41.0


5 Supply and ground current
===========================

The ground current is the current returned through VSS, which excludes the load. The table gives it at 500 mV from operating points of the ds_ground bench (tt_1v20_27, extracted core). The heavy range includes its one bleed leg of about 180 ohm, which carries about 2.7 mA at 500 mV.

.. list-table::
   :header-rows: 1

   * - Range
     - Load (mA)
     - Ground current (uA)
     - Supply current (mA)
   * - light
     - 0
     - 53.4
     - 0.0434
   * - light
     - 2.5
     - 53.0
     - 2.54
   * - heavy
     - 2.5
     - 2801
     - 5.29
   * - heavy
     - 20
     - 2799
     - 22.8

The ground current row is read in the light range with no load at 600 mV. The table splits it by block, each block returning to ground through a 0 V source of its own in the ds_blocks bench (tt_1v20_27, extracted core). The divider draws about twice the 20 uA of the specification's block description, because it is drawn 7 um wide (14.3 kohm) so that its current is the light range's minimum load, which holds the light pass stage's gain down near 100 uA and keeps the phase margin over the light load sweep (Design failures, entry 16). The bias block carries the 10 uA bench current in its reference diode, and the core the amplifier's 8 uA sink and its light tail.

.. list-table::
   :header-rows: 1

   * - Block
     - Ground current (uA)
   * - wr_divider
     - 41.9
   * - wr_bias, with the 10 uA bench current
     - 10.1
   * - wr_core
     - 8.38
   * - wr_ctrl
     - 0.0017
   * - wr_cout
     - 0
   * - Total
     - 60.4

With EN low the regulator draws the currents below from VDD with no load, from operating points of the enlow bench at each corner (extracted core). The pass gates are read on the drawn core's labelled nets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, RANGE light (uA)
     - Supply, RANGE heavy (uA)
     - VOUT (mV)
     - Largest pass V_SG (uV)
   * - tt_1v20_27
     - 0.0288
     - 0.0288
     - 0.170
     - 0.174
   * - ss_1v08_m40
     - 0.0019
     - 0.0018
     - 0.0404
     - 0.0841
   * - ff_1v32_85
     - 1.14
     - 1.14
     - 9.98
     - 1.12
   * - ff_1v32_m40
     - 0.0111
     - 0.0111
     - 0.0603
     - 0.255

The current efficiency of the heavy range, the load current over the supply current, is given below from operating points of the ds_efficiency bench (tt_1v20_27, extracted core). With no load the heavy range draws 2.25 mA at 400 mV and 3.33 mA at 600 mV, most of it in the bleed leg.

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - Supply, 400 mV (mA)
     - Efficiency, 400 mV (%)
     - Supply, 600 mV (mA)
     - Efficiency, 600 mV (%)
   * - 2.5
     - 4.75
     - 52.6
     - 5.83
     - 42.9
   * - 10
     - 12.2
     - 81.6
     - 13.3
     - 75.0
   * - 20
     - 22.2
     - 89.9
     - 23.3
     - 85.7


6 Start-up
==========

The table gives the time from the start of the supply ramp, or from the EN edge, to VOUT within 3 % of the 600 mV setting for good, and the overshoot above the setting. The figures come from the ds_startup and ds_enrise benches at tt_1v20_27 (extracted core).

.. list-table::
   :header-rows: 1

   * - Event
     - Range and load
     - Time to within 3 % (us)
     - Overshoot (%)
   * - supply ramp of 10 us
     - light, 0 mA
     - 61.3
     - -0.0538
   * - supply ramp of 10 us
     - heavy, 20 mA
     - 8.06
     - 13.9
   * - EN rise, supply settled
     - light, 0 mA
     - 199
     - -0.0538
   * - EN rise, supply settled
     - heavy, 20 mA
     - 1.80
     - 0.0131


7 Curves
========

Every curve below is a transistor simulation at tt_1v20_27, at the 500 mV setting unless the caption says otherwise. Each caption names its bench and its view.

Supply rejection against frequency is given below (ds_psrr bench, extracted core). At 100 kHz it is 51.1, 44.7 and 41.5 dB in the heavy range at 2.5, 10 and 20 mA, and 27.6 and 0.232 dB in the light range at 0 and 2.5 mA.

.. image:: plots/psrr.png

The loop gain at the four loads of the stability rows is given below (ds_loop bench, extracted core, double injection at FB). The crossovers and phase margins are, in the order light 0 mA, light 2.5 mA, heavy 2.5 mA and heavy 20 mA: 10.1 kHz and 80.2 deg, 31.9 kHz and 72.0 deg, 1742 kHz and 82.4 deg, 3079 kHz and 75.0 deg.

.. image:: plots/loop.png

The phase margin against load in both ranges, at 400 and 600 mV and at every corner, is given below from the stability bench's sweep in the sign-off run (extracted core). The dashed line is the specification's 45 deg.

.. image:: plots/pm_sweep.png

The least margin over each range's sweep and both settings is given below (pm_light_sweep_deg and pm_heavy_sweep_deg of the same runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin, light sweep (deg)
     - Least margin, heavy sweep (deg)
   * - tt_1v20_27
     - 60.2
     - 67.4
   * - ss_1v08_m40
     - 68.3
     - 70.6
   * - ff_1v32_85
     - 56.5
     - 61.2
   * - ff_1v32_m40
     - 45.4
     - 49.9

The load step in the light range, 0 to 2.5 mA and back with linear edges, is given below (ds_loadstep bench, extracted core). The largest deviation from 500 mV is 161 mV with 3.0 ms edges, 47.5 mV with 10 ms edges, 17.2 mV with 30 ms edges, 5.62 mV with 100 ms edges. The fastest edge of these that keeps VOUT within 3 % (15 mV) is 100 ms.

.. image:: plots/loadstep_light.png

The load step in the heavy range, 2.5 to 20 mA and back with linear edges, is given below (ds_loadstep bench, extracted core). The largest deviation from 500 mV is 270 mV with 1.0 us edges, 81.3 mV with 3.0 us edges, 25.4 mV with 10 us edges, 8.77 mV with 30 us edges. The fastest edge of these that keeps VOUT within 3 % (15 mV) is 30 us.

.. image:: plots/loadstep_heavy.png

A supply step of 0.12 V up, 0.24 V down and back, each edge 1 us long, is given below (ds_supply bench, extracted core). The largest deviation from 500 mV is 2.96 mV in the heavy range at 10 mA and 183 mV in the light range at 2.5 mA.

.. image:: plots/supply.png

Start-up from a 10 us supply ramp at the 600 mV setting is given below (ds_startup bench, extracted core).

.. image:: plots/startup.png

Start-up from an EN edge with the supply settled, at the 600 mV setting, is given below (ds_enrise bench, extracted core).

.. image:: plots/enrise.png

A range change at 2.5 mA, heavy to light at 5 us and back at 65 us, is given below (ds_range bench, extracted core). The range handover is not paced, so VOUT leaves its setting in both directions (section 9).

.. image:: plots/range.png

The output noise density is given below (ds_noise bench, extracted core). It is an estimate from ngspice's .noise about the operating point, because ngspice has no periodic noise analysis and its devices are silent in transient, and the DC load sink adds no noise. Integrated from 10 Hz to 100 MHz it is 499 uV rms in the heavy range at 10 mA and 763 uV rms in the light range at 2.5 mA.

.. image:: plots/noise.png

The model's prediction of the output ripple from the clocked-logic aggressor, beside the system bench's transistor ripple, is given below (``make ripple AGG=clk100m``, model against extracted core, and the system bench at tt_1v20_27, extracted core).

::

    Ripple from clk100m at tt_1v20_27: model against transistors
    
    Transistor ripple is the system bench's VOUT and VDD peak to peak over its whole 2 us run;
    transistor PSRR is the whole regulator's AC run in the ripple bench.
    
    figure                                          unit       model  transistor
    VDD ripple, peak to peak                        mV         24.88       25.44
    VOUT ripple from the aggressor, light, 2 mA     uV        1510.1            
    VOUT ripple from the aggressor, heavy, 10 mA    uV        4939.1            
    VOUT ripple from the driver, light              mV         0.380            
    VOUT ripple, aggressor and driver, light        mV         1.712       5.521
    PSRR at 1 MHz, light, 2 mA                      dB           8.6         8.6
    PSRR at 25 MHz, light, 2 mA                     dB          14.8        14.8
    PSRR at 100 MHz, light, 2 mA                    dB          23.5        23.4
    PSRR at 1 MHz, heavy, 10 mA                     dB          28.2        28.2
    PSRR at 25 MHz, heavy, 10 mA                    dB          13.9        13.9
    PSRR at 100 MHz, heavy, 10 mA                   dB          13.4        13.4
    

.. image:: plots/ripple.png

The layout of the drawn core, from ``make layout-png``, is given below.

.. image:: wr_core_layout.png


8 Model
=======

The Python model in model/ is fitted at each corner from block simulations (extracted core, the model bench of the sign-off run above) and compared with the whole regulator on transistors. The table gives its main figures. The noise figures are estimates from ngspice's .noise of the amplifier and the divider, and leave out the pass array, the bleed and the load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27
     - ss_1v08_m40
     - ff_1v32_85
     - ff_1v32_m40
   * - PSRR at 100 kHz, 400 mV, model (dB)
     - 48.9
     - 44.2
     - 57.6
     - 56.7
   * - PSRR at 100 kHz, 400 mV, transistors (dB)
     - 48.9
     - 44.2
     - 57.6
     - 56.7
   * - PSRR at 100 kHz, 600 mV, model (dB)
     - 40.7
     - 36.3
     - 46.9
     - 47.9
   * - PSRR at 100 kHz, 600 mV, transistors (dB)
     - 40.7
     - 36.3
     - 46.9
     - 47.9
   * - Model error, worse setting (dB)
     - 0.0048
     - 0.0082
     - 0.0052
     - 0.0073
   * - Heavy loop crossover, 10 mA, 600 mV (MHz)
     - 2.04
     - 2.21
     - 1.96
     - 4.04
   * - Heavy phase margin, 10 mA, 600 mV (deg)
     - 81.0
     - 87.8
     - 75.6
     - 77.4
   * - Light loop crossover, no load, 400 mV (kHz)
     - 10.6
     - 9.76
     - 10.2
     - 23.0
   * - Light output pole, no load, 400 mV (kHz)
     - 116
     - 98.8
     - 140
     - 119
   * - Light phase margin, no load, 400 mV (deg)
     - 79.7
     - 79.7
     - 81.0
     - 70.8
   * - Output noise estimate, heavy, 10 mA, 10 Hz to 10 MHz (uV rms)
     - 371
     - 314
     - 415
     - 313
   * - Output noise estimate, light, 2 mA, 10 Hz to 10 MHz (uV rms)
     - 728
     - 564
     - 888
     - 729


9 Limits of use
===============

The light range closes its loop at a few tens of kilohertz, so above its crossover it passes supply ripple to the output with little rejection (0.232 dB at 100 kHz and 2.5 mA, ds_psrr bench). The heavy range is the one for a noisy rail.

The output capacitor carries a load change until the loop answers, so loads must change no faster than 100 ms for a full step in the light range and 30 us in the heavy range to stay within 3 % (ds_loadstep bench, section 7).

A change of RANGE under load is not paced. The stretch row range_step asks for at most 40 mV and reads 500 mV (sign-off run, extracted core) on the way to light, in the rangestep bench's order (heavy, light for 60 us, heavy), and going heavy from a settled light range, VOUT rises toward VDD. Going light, the two slices left on carry a sixteenth of the current at the old gate voltage and VOUT collapses within tens of nanoseconds, while the light loop needs tens of microseconds. Going heavy, fourteen slices join at the light gate voltage. Three paced handovers were tried on the schematic, and the best reached 168.5 mV at tt_1v20_27 and 237.8 mV at ff_1v32_85, held back by the charge that the amplifier's own range change puts on VG. RANGE is a static pin, and VOUT leaves its setting whenever it changes, with no load too.
