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

The figures hold over the conditions below. The sign-off corners are tt_1v20_27, ss_1v08_m40 (slow transistors, 1.08 V, -40 C), ff_1v32_85 (fast transistors, 1.32 V, 85 C) and ff_1v32_m40 (fast transistors, 1.32 V, -40 C, with the most resistance and the least capacitance).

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
   * - Load, light range
     - 0
     -
     - 2.5
     - mA
   * - Load, heavy range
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
     - 1.92 %
     - ff_1v32_85 sample 7
     - extracted core
     - met
   * - load_regulation
     - \|VOUT(20 mA) - VOUT(2.5 mA)\|, heavy range, 500 mV setting, DC sink load
     - at most 8 mV
     - 0.101 mV
     - ss_1v08_m40
     - extracted core
     - met
   * - psrr_dc
     - supply rejection at DC, heavy range, 10 mA, worst of the 400 mV and 600 mV settings
     - at least 45 dB
     - 60.1 dB
     - ss_1v08_m40
     - extracted core
     - met
   * - psrr_100k
     - supply rejection at 100 kHz, heavy range, 10 mA, worst of the 400 mV and 600 mV settings
     - at least 24 dB
     - 37.8 dB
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
     - 68.4 deg
     - ff_1v32_m40
     - extracted core
     - met
   * - pm_heavy_min
     - loop phase margin, heavy range, 2.5 mA, worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 68.9 deg
     - ss_1v08_m40
     - extracted core
     - met
   * - pm_heavy_full
     - loop phase margin, heavy range, 20 mA, worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 56.4 deg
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
     - 18.3 dB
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
     - 1.28 %
     - tt_1v20_27
     - extracted core
     - met
   * - function
     - worst VOUT deviation from the 400 mV setting while it powers the current-mode driver at 500 Mb/s under clocked-logic supply ripple, light range
     - at most 3 %
     - 1.63 %
     - ff_1v32_m40
     - extracted core
     - met
   * - startup
     - from the start of a 10 us ramp of the VDD source to VOUT within 3% of setting for good; worst of light range at no load and heavy range at 20 mA, 600 mV setting
     - at most 2000 us
     - 71.9 us
     - ss_1v08_m40
     - extracted core
     - met
   * - model_agreement
     - \|model PSRR - transistor PSRR\| at 100 kHz, heavy range, 10 mA, model fitted from block simulations at the same corner
     - at most 3 dB
     - 0.0073 dB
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
     - lowest loop phase margin over the light range's load sweep (0, 10 uA, 30 uA, 100 uA, 300 uA, 1 mA, 2.5 mA) at 400 and 600 mV
     - at least 45 deg
     - 54.3 deg
     - ff_1v32_m40
     - extracted core
     - met
   * - pm_heavy_sweep
     - lowest loop phase margin over the heavy range's load sweep (2.5, 5, 10, 20 mA) at 400 and 600 mV
     - at least 45 deg
     - 56.4 deg
     - ff_1v32_m40
     - extracted core
     - met
   * - heavy_current
     - current returned through VSS in the heavy range with no external load, 600 mV setting
     - at most 4 mA
     - 3.47 mA
     - ff_1v32_85
     - extracted core
     - met
   * - heavy_current_typical
     - current returned through VSS in the heavy range with no external load, 600 mV setting, typical corner
     - at most 3.5 mA
     - 3.19 mA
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
     - PSRR DC (dB)
     - PSRR 100 kHz (dB)
     - PSRR 1 MHz (dB)
     - Heavy own current (mA)
     - Light margin, sweep (deg)
     - Heavy margin, sweep (deg)
     - Start-up (us)
   * - ss_1v08_85
     - 0.130
     - 0.135
     - 70.8
     - 36.7
     - 17.4
     - 3.12
     - 73.4
     - 75.2
     - 94.7
   * - ss_1v32_m40
     - 0.0745
     - 0.0384
     - 65.2
     - 45.7
     - 25.9
     - 3.25
     - 68.3
     - 68.4
     - 62.4
   * - ff_1v08_85
     - 0.128
     - 0.636
     - 81.8
     - 38.0
     - 18.6
     - 3.13
     - 69.1
     - 73.5
     - 61.8
   * - ff_1v32_m40
     - 0.0782
     - 0.0437
     - 67.7
     - 46.7
     - 26.9
     - 3.24
     - 57.6
     - 64.2
     - 34.2
   * - ss_1v08_m40_bcs
     - 0.0976
     - 0.0623
     - 60.2
     - 40.8
     - 20.5
     - 3.52
     - 72.4
     - 64.5
     - 74.2
   * - ff_1v32_85_wcs
     - 0.105
     - 0.549
     - 84.2
     - 43.6
     - 23.9
     - 2.90
     - 66.0
     - 73.9
     - 53.7
   * - ss_1v08_85_rwcb
     - 0.131
     - 0.140
     - 70.7
     - 38.4
     - 18.7
     - 2.87
     - 71.5
     - 72.5
     - 79.3
   * - ss_1v08_85_rbcw
     - 0.128
     - 0.132
     - 71.0
     - 35.4
     - 16.4
     - 3.42
     - 75.1
     - 76.9
     - 112
   * - ss_1v32_m40_rwcb
     - 0.0757
     - 0.0360
     - 65.2
     - 48.1
     - 28.1
     - 2.98
     - 65.9
     - 61.3
     - 52.7
   * - ss_1v32_m40_rbcw
     - 0.0738
     - 0.0465
     - 65.2
     - 43.9
     - 24.2
     - 3.57
     - 70.4
     - 74.0
     - 74.1
   * - ff_1v08_85_rwcb
     - 0.130
     - 0.644
     - 81.5
     - 39.7
     - 20.1
     - 2.87
     - 66.7
     - 70.3
     - 51.1
   * - ff_1v08_85_rbcw
     - 0.126
     - 0.627
     - 82.2
     - 36.5
     - 17.4
     - 3.44
     - 71.2
     - 75.4
     - 74.2
   * - ff_1v32_m40_rbcw
     - 0.0764
     - 0.0542
     - 67.8
     - 44.8
     - 25.1
     - 3.57
     - 60.4
     - 70.8
     - 40.6


5 Supply and ground current
===========================

The ground current is the current returned through VSS, which excludes the load. The table gives it at 500 mV from operating points of the ds_ground bench (tt_1v20_27, extracted core). The heavy range includes its one bleed leg of about 190 ohm, which carries about 2.6 mA at 500 mV.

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
     - 2678
     - 5.17
   * - heavy
     - 20
     - 2675
     - 22.6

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
     - 0.190
   * - ss_1v08_m40
     - 0.0021
     - 0.0020
     - 0.0404
     - 0.0806
   * - ff_1v32_85
     - 1.14
     - 1.14
     - 9.95
     - 2.45
   * - ff_1v32_m40
     - 0.0106
     - 0.0106
     - 0.0603
     - 0.254

The current efficiency of the heavy range, the load current over the supply current, is given below from operating points of the ds_efficiency bench (tt_1v20_27, extracted core). With no load the heavy range draws 2.15 mA at 400 mV and 3.18 mA at 600 mV, most of it in the bleed leg.

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - Supply, 400 mV (mA)
     - Efficiency, 400 mV (%)
     - Supply, 600 mV (mA)
     - Efficiency, 600 mV (%)
   * - 2.5
     - 4.63
     - 54.0
     - 5.70
     - 43.8
   * - 10
     - 12.0
     - 83.0
     - 13.3
     - 75.4
   * - 20
     - 21.9
     - 91.2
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
     - 60.5
     - -0.0176
   * - supply ramp of 10 us
     - heavy, 20 mA
     - 8.01
     - 15.1
   * - EN rise, supply settled
     - light, 0 mA
     - 142
     - -0.0722
   * - EN rise, supply settled
     - heavy, 20 mA
     - 1.37
     - -0.0846


7 Curves
========

Every curve below is a transistor simulation at tt_1v20_27, at the 500 mV setting unless the caption says otherwise. Each caption names its bench and its view.

Supply rejection against frequency is given below (ds_psrr bench, extracted core). At 100 kHz it is 52.5, 46.2 and 42.9 dB in the heavy range at 2.5, 10 and 20 mA, and 26.8 and 4.35 dB in the light range at 0 and 2.5 mA.

.. image:: plots/psrr.png

The loop gain at the four loads of the stability rows is given below (ds_loop bench, extracted core, double injection at FB). The crossovers and phase margins are, in the order light 0 mA, light 2.5 mA, heavy 2.5 mA and heavy 20 mA: 10.1 kHz and 80.3 deg, 21.3 kHz and 78.6 deg, 2061 kHz and 81.9 deg, 3123 kHz and 78.4 deg.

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
     - 67.2
     - 73.0
   * - ss_1v08_m40
     - 72.0
     - 68.9
   * - ff_1v32_85
     - 65.9
     - 66.6
   * - ff_1v32_m40
     - 54.3
     - 56.4

The load step in the light range, 0 to 2.5 mA and back with linear edges, is given below (ds_loadstep bench, extracted core). The largest deviation from 500 mV is 161 mV with 3.0 ms edges, 47.3 mV with 10 ms edges, 17.0 mV with 30 ms edges, 5.44 mV with 100 ms edges. The fastest edge of these that keeps VOUT within 3 % (15 mV) is 100 ms.

.. image:: plots/loadstep_light.png

The load step in the heavy range, 2.5 to 20 mA and back with linear edges, is given below (ds_loadstep bench, extracted core). The largest deviation from 500 mV is 211 mV with 1.0 us edges, 69.2 mV with 3.0 us edges, 21.8 mV with 10 us edges, 7.75 mV with 30 us edges. The fastest edge of these that keeps VOUT within 3 % (15 mV) is 30 us.

.. image:: plots/loadstep_heavy.png

A supply step of 0.12 V up, 0.24 V down and back, each edge 1 us long, is given below (ds_supply bench, extracted core). The largest deviation from 500 mV is 2.97 mV in the heavy range at 10 mA and 118 mV in the light range at 2.5 mA.

.. image:: plots/supply.png

Start-up from a 10 us supply ramp at the 600 mV setting is given below (ds_startup bench, extracted core).

.. image:: plots/startup.png

Start-up from an EN edge with the supply settled, at the 600 mV setting, is given below (ds_enrise bench, extracted core).

.. image:: plots/enrise.png

A range change at 2.5 mA, heavy to light at 5 us and back at 65 us, is given below (ds_range bench, extracted core). The range handover is not paced, so VOUT leaves its setting in both directions (section 9).

.. image:: plots/range.png

The output noise density is given below (ds_noise bench, extracted core). It is an estimate from ngspice's .noise about the operating point, because ngspice has no periodic noise analysis and its devices are silent in transient, and it includes the noise of the transistor load sink. Integrated from 10 Hz to 100 MHz it is 467 uV rms in the heavy range at 10 mA and 577 uV rms in the light range at 2.5 mA.

.. image:: plots/noise.png

The model's prediction of the output ripple from the clocked-logic aggressor, beside the system bench's transistor ripple, is given below (``make ripple AGG=clk100m``, model against extracted core, and the system bench at tt_1v20_27, extracted core).

::

    Ripple from clk100m at tt_1v20_27: model against transistors
    
    Transistor ripple is the system bench's VOUT and VDD peak to peak over its whole 2 us run;
    transistor PSRR is the whole regulator's AC run in the ripple bench.
    
    figure                                          unit       model  transistor
    VDD ripple, peak to peak                        mV         24.88       25.64
    VOUT ripple from the aggressor, light, 2 mA     uV        1489.3            
    VOUT ripple from the aggressor, heavy, 10 mA    uV        4640.2            
    VOUT ripple from the driver, light              mV         0.355            
    VOUT ripple, aggressor and driver, light        mV         1.683       5.387
    PSRR at 1 MHz, light, 2 mA                      dB           9.7         9.8
    PSRR at 25 MHz, light, 2 mA                     dB          15.1        15.1
    PSRR at 100 MHz, light, 2 mA                    dB          23.6        23.6
    PSRR at 1 MHz, heavy, 10 mA                     dB          29.7        29.7
    PSRR at 25 MHz, heavy, 10 mA                    dB          14.6        14.7
    PSRR at 100 MHz, heavy, 10 mA                   dB          13.9        14.0
    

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
     - 50.4
     - 45.8
     - 59.0
     - 57.8
   * - PSRR at 100 kHz, 400 mV, transistors (dB)
     - 50.4
     - 45.8
     - 59.0
     - 57.8
   * - PSRR at 100 kHz, 600 mV, model (dB)
     - 42.1
     - 37.8
     - 48.2
     - 49.1
   * - PSRR at 100 kHz, 600 mV, transistors (dB)
     - 42.1
     - 37.8
     - 48.2
     - 49.1
   * - Model error, worse setting (dB)
     - 0.0038
     - 0.0073
     - 0.0062
     - 0.0059
   * - Heavy loop crossover, 10 mA, 600 mV (MHz)
     - 2.27
     - 2.54
     - 2.17
     - 4.52
   * - Heavy phase margin, 10 mA, 600 mV (deg)
     - 81.9
     - 88.7
     - 76.0
     - 77.8
   * - Light loop crossover, no load, 400 mV (kHz)
     - 10.6
     - 9.77
     - 10.3
     - 23.0
   * - Light output pole, no load, 400 mV (kHz)
     - 117
     - 99.7
     - 141
     - 121
   * - Light phase margin, no load, 400 mV (deg)
     - 79.7
     - 79.8
     - 80.9
     - 70.9
   * - Output noise estimate, heavy, 10 mA, 10 Hz to 10 MHz (uV rms)
     - 330
     - 277
     - 371
     - 275
   * - Output noise estimate, light, 2 mA, 10 Hz to 10 MHz (uV rms)
     - 520
     - 426
     - 648
     - 511


9 Limits of use
===============

The light range closes its loop at a few tens of kilohertz, so above its crossover it passes supply ripple to the output with little rejection (4.35 dB at 100 kHz and 2.5 mA, ds_psrr bench). The heavy range is the one for a noisy rail.

The output capacitor carries a load change until the loop answers, so loads must change no faster than 100 ms for a full step in the light range and 30 us in the heavy range to stay within 3 % (ds_loadstep bench, section 7).

A change of RANGE under load is not paced. The stretch row range_step asks for at most 40 mV and reads 500 mV (sign-off run, extracted core). Going light, the two slices left on carry a sixteenth of the current at the old gate voltage and VOUT collapses within tens of nanoseconds, while the light loop needs tens of microseconds. Going heavy, fourteen slices join at the light gate voltage. Three paced handovers were tried on the schematic, and the best reached 168.5 mV at tt_1v20_27 and 237.8 mV at ff_1v32_85, held back by the charge that the amplifier's own range change puts on VG. RANGE should therefore change only with the load at its least.
