=================
wavrail datasheet
=================

wavrail is a linear regulator for the serial output drivers of an image-sensor chip, on IHP SG13G2 with sg13_lv devices. It draws 400 to 600 mV in 50 mV steps from the 1.2 V rail that the readout logic shares, and carries 0 to 2.5 mA in its light range and 2.5 to 20 mA in its heavy range. A two-stage Miller amplifier drives sixteen PMOS pass slices, and a 100 pF MIM capacitor holds the output. This file is written by ``make datasheet`` (scripts/datasheet.py) and is not edited by hand. Every figure names its run and says whether it comes from the model, from schematics or from the extracted core. Extracted core means that wr_core (the amplifier and the pass array) is simulated from its drawn layout as Magic extracts it with capacitance only, and every other block from its schematic.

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

The figures hold over the conditions below. The sign-off corners are tt_1v20_27, ss_1v08_m40 (slow transistors, 1.08 V, -40 C) and ff_1v32_85 (fast transistors, 1.32 V, 85 C).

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

The table below gives every row of the specification with its worst figure over the three corners and, for the accuracy row, over 30 fixed-seed mismatch samples at each corner. The figures come from ``signoff run signoff/wavrail.toml`` (build/signoff/wavrail/spec/values.csv).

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
     - worst |VOUT - setting| / setting before trim: five levels, light range at 0 and 2.5 mA, heavy range at 2.5 and 20 mA
     - at most 3 %
     - 1.19 %
     - ff_1v32_85 sample 14
     - extracted core
     - met
   * - load_regulation
     - |VOUT(20 mA) - VOUT(2.5 mA)|, heavy range, 500 mV setting, DC sink load
     - at most 8 mV
     - 0.0613 mV
     - ff_1v32_85
     - extracted core
     - met
   * - psrr_dc
     - supply rejection at DC, heavy range, 10 mA, worst of the 400 mV and 600 mV settings
     - at least 45 dB
     - 63.3 dB
     - ff_1v32_85
     - extracted core
     - met
   * - psrr_100k
     - supply rejection at 100 kHz, heavy range, 10 mA, worst of the 400 mV and 600 mV settings
     - at least 24 dB
     - 41.5 dB
     - ss_1v08_m40
     - extracted core
     - met
   * - pm_light_noload
     - loop phase margin, light range, no load (divider current only), worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 62.7 deg
     - ss_1v08_m40
     - extracted core
     - met
   * - pm_light_full
     - loop phase margin, light range, 2.5 mA, worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 61.8 deg
     - ff_1v32_85
     - extracted core
     - met
   * - pm_heavy_min
     - loop phase margin, heavy range, 2.5 mA, worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 59.3 deg
     - ss_1v08_m40
     - extracted core
     - met
   * - pm_heavy_full
     - loop phase margin, heavy range, 20 mA, worst of the 400 mV and 600 mV settings
     - at least 45 deg
     - 47.6 deg
     - ff_1v32_85
     - extracted core
     - met
   * - ground_current
     - current returned through VSS less the load current, light range, no load, 600 mV setting, read from a transient after settling
     - at most 70 uA
     - 42.7 uA
     - tt_1v20_27
     - extracted core
     - met
   * - psrr_1m
     - supply rejection at 1 MHz, heavy range, 10 mA, worst of the 400 mV and 600 mV settings
     - at least 15 dB
     - 20.6 dB
     - ss_1v08_m40
     - extracted core
     - met (stretch)
   * - range_step
     - largest VOUT excursion when RANGE switches either way at 2.5 mA, 500 mV setting
     - at most 40 mV
     - 513 mV
     - ff_1v32_85
     - extracted core
     - unmet (stretch)
   * - function_typical
     - worst VOUT deviation from the 400 mV setting while it powers the current-mode driver at 500 Mb/s under clocked-logic supply ripple, light range
     - at most 3 %
     - 1.24 %
     - tt_1v20_27
     - extracted core
     - met
   * - function
     - worst VOUT deviation from the 400 mV setting while it powers the current-mode driver at 500 Mb/s under clocked-logic supply ripple, light range
     - at most 3 %
     - 1.24 %
     - tt_1v20_27
     - extracted core
     - met
   * - startup
     - from the start of a 10 us ramp of the VDD source to VOUT within 3% of setting for good; worst of light range at no load and heavy range at 20 mA, 600 mV setting
     - at most 2000 us
     - 23.9 us
     - ss_1v08_m40
     - extracted core
     - met
   * - model_agreement
     - |model PSRR - transistor PSRR| at 100 kHz, heavy range, 10 mA, model fitted from block simulations at the same corner
     - at most 3 dB
     - 0.0759 dB
     - tt_1v20_27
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

4 Crossings
===========

The specification's ranges also allow slow and fast transistors at the other ends of supply and temperature, and the resistors and capacitors against the transistors (bcs the least, wcs the most). The table gives each row at those crossings from ``make crossings`` on the extracted core, without mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_1v08_85
     - ss_1v32_m40
     - ff_1v08_85
     - ff_1v32_m40
     - ss_1v08_m40_bcs
     - ff_1v32_85_wcs
   * - load_regulation (mV)
     - 0.0838
     - 0.0421
     - 0.0856
     - 0.0443
     - 0.0559
     - 0.0645
   * - accuracy (%)
     - 0.325
     - 0.0997
     - 0.316
     - 0.138
     - 0.112
     - 0.278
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
   * - psrr_1m (dB)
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
   * - startup (us)
     - 17.9
     - 13.3
     - 21.6
     - 17.3
     - 20.1
     - 24.5

5 Supply and ground current
===========================

The ground current is the current returned through VSS, which excludes the load. The table gives it at 500 mV from operating points of the ds_ground bench (tt_1v20_27, extracted core). The heavy range includes its two bleed legs, which carry about 5 mA at 500 mV.

.. list-table::
   :header-rows: 1

   * - Range
     - Load (mA)
     - Ground current (uA)
     - Supply current (mA)
   * - light
     - 0
     - 38.7
     - 0.0288
   * - light
     - 2.5
     - 38.3
     - 2.53
   * - heavy
     - 2.5
     - 5209
     - 7.70
   * - heavy
     - 20
     - 5207
     - 25.2
With EN low the regulator draws the currents below from VDD with no load, from operating points of the enlow bench at each corner (extracted core). The pass gates are read on the drawn core's labelled nets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, RANGE light (uA)
     - Supply, RANGE heavy (uA)
     - VOUT (mV)
     - Largest pass V_SG (uV)
   * - tt_1v20_27
     - 0.0283
     - 0.0283
     - 0.296
     - 0.195
   * - ss_1v08_m40
     - 0.0022
     - 0.0021
     - 0.450
     - 0.0987
   * - ff_1v32_85
     - 1.11
     - 1.11
     - 16.5
     - 3.09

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
     - 12.5
     - 0.984
   * - supply ramp of 10 us
     - heavy, 20 mA
     - 7.94
     - 12.0
   * - EN rise, supply settled
     - light, 0 mA
     - 37.6
     - 0.401
   * - EN rise, supply settled
     - heavy, 20 mA
     - 1.11
     - 2.19

7 Curves
========

Every curve below is a transistor simulation at tt_1v20_27 with the extracted core, at the 500 mV setting unless the caption says otherwise.

Supply rejection against frequency is given below (ds_psrr bench). At 100 kHz it is 58.8, 50.7 and 46.7 dB in the heavy range at 2.5, 10 and 20 mA, and 29.3 and 3.19 dB in the light range at 0 and 2.5 mA.

.. image:: plots/psrr.png

The loop gain at the four loads of the stability rows is given below (ds_loop bench, double injection at FB). The crossovers and phase margins are, in the order light 0 mA, light 2.5 mA, heavy 2.5 mA and heavy 20 mA: 22.3 kHz and 64.3 deg, 47.9 kHz and 71.2 deg, 1718 kHz and 66.5 deg, 2427 kHz and 56.9 deg.

.. image:: plots/loop.png

The load step in the light range, 0 to 2.5 mA and back with linear edges, is given below (ds_loadstep bench). The largest deviation from 500 mV is 135 mV with 3.0 ms edges, 41.8 mV with 10 ms edges, 15.3 mV with 30 ms edges, 5.46 mV with 100 ms edges. The fastest edge of these that keeps VOUT within 3 % (15 mV) is 100 ms.

.. image:: plots/loadstep_light.png

The load step in the heavy range, 2.5 to 20 mA and back with linear edges, is given below (ds_loadstep bench). The largest deviation from 500 mV is 136 mV with 1.0 us edges, 45.9 mV with 3.0 us edges, 14.9 mV with 10 us edges, 5.65 mV with 30 us edges. The fastest edge of these that keeps VOUT within 3 % (15 mV) is 10 us.

.. image:: plots/loadstep_heavy.png

A supply step of 0.12 V up, 0.24 V down and back, each edge 1 us long, is given below (ds_supply bench). The largest deviation from 500 mV is 2.57 mV in the heavy range at 10 mA and 119 mV in the light range at 2.5 mA.

.. image:: plots/supply.png

Start-up from a 10 us supply ramp at the 600 mV setting is given below (ds_startup bench).

.. image:: plots/startup.png

Start-up from an EN edge with the supply settled, at the 600 mV setting, is given below (ds_enrise bench).

.. image:: plots/enrise.png

A range change at 2.5 mA, heavy to light at 5 us and back at 65 us, is given below (ds_range bench). The range handover is not paced, so VOUT leaves its setting in both directions (section 9).

.. image:: plots/range.png

The output noise density is given below (ds_noise bench). It is an estimate from ngspice's .noise about the operating point, because ngspice has no periodic noise analysis and its devices are silent in transient, and it includes the noise of the transistor load sink. Integrated from 10 Hz to 100 MHz it is 358 uV rms in the heavy range at 10 mA and 565 uV rms in the light range at 2.5 mA.

.. image:: plots/noise.png

The model's prediction of the output ripple from the clocked-logic aggressor, beside the system bench's transistor ripple, is given below (``make ripple AGG=clk100m``, model, and the system bench at tt_1v20_27, extracted core).

::

    Ripple from clk100m at tt_1v20_27: model against transistors
    
    Transistor ripple is the system bench's VOUT and VDD peak to peak over its whole 2 us run;
    transistor PSRR is the whole regulator's AC run in the ripple bench.
    
    figure                                          unit       model  transistor
    VDD ripple, peak to peak                        mV         24.88       25.61
    VOUT ripple from the aggressor, light, 2 mA     uV        1653.2            
    VOUT ripple from the aggressor, heavy, 10 mA    uV        5161.2            
    VOUT ripple from the driver, light              mV         0.358            
    VOUT ripple, aggressor and driver, light        mV         1.857       4.563
    PSRR at 1 MHz, light, 2 mA                      dB           9.0         9.1
    PSRR at 25 MHz, light, 2 mA                     dB          13.4        13.5
    PSRR at 100 MHz, light, 2 mA                    dB          22.6        22.7
    PSRR at 1 MHz, heavy, 10 mA                     dB          32.4        32.3
    PSRR at 25 MHz, heavy, 10 mA                    dB           9.7         9.7
    PSRR at 100 MHz, heavy, 10 mA                   dB          13.0        13.1
    

.. image:: plots/ripple.png

The layout of the drawn core, from ``make layout-png``, is given below.

.. image:: wr_core_layout.png


8 Model
=======

The Python model in model/ is fitted at each corner from block simulations with the extracted core (the model bench of the sign-off run above) and compared with the whole regulator on transistors. The table gives its main figures. The noise figures are estimates from ngspice's .noise of the amplifier and the divider, and leave out the pass array, the bleed and the load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27
     - ss_1v08_m40
     - ff_1v32_85
   * - PSRR at 100 kHz, 400 mV, model (dB)
     - 56.1
     - 51.1
     - 65.5
   * - PSRR at 100 kHz, 400 mV, transistors (dB)
     - 56.2
     - 51.1
     - 65.4
   * - PSRR at 100 kHz, 600 mV, model (dB)
     - 45.5
     - 41.5
     - 51.7
   * - PSRR at 100 kHz, 600 mV, transistors (dB)
     - 45.5
     - 41.5
     - 51.6
   * - Model error, worse setting (dB)
     - 0.076
     - 0.028
     - 0.054
   * - Heavy loop crossover, 10 mA, 600 mV (MHz)
     - 1.85
     - 2.04
     - 1.68
   * - Heavy phase margin, 10 mA, 600 mV (deg)
     - 65.7
     - 69.5
     - 62.9
   * - Light loop crossover, no load, 400 mV (kHz)
     - 23.0
     - 20.9
     - 23.0
   * - Light phase margin, no load, 400 mV (deg)
     - 63.4
     - 63.0
     - 66.6
   * - Output noise estimate, heavy, 10 mA, 10 Hz to 10 MHz (uV rms)
     - 294
     - 256
     - 312
   * - Output noise estimate, light, 2 mA, 10 Hz to 10 MHz (uV rms)
     - 515
     - 410
     - 622

9 Limits of use
===============

The light range closes its loop at a few tens of kilohertz, so above its crossover it passes supply ripple to the output with little rejection (3.19 dB at 100 kHz and 2.5 mA, ds_psrr bench). The heavy range is the one for a noisy rail.

The output capacitor carries a load change until the loop answers, so loads must change no faster than 100 ms for a full step in the light range and 10 us in the heavy range to stay within 3 % (ds_loadstep bench, section 7).

A change of RANGE under load is not paced. The stretch row range_step asks for at most 40 mV and reads 513 mV (sign-off run, extracted core). Going light, the two slices left on carry a sixteenth of the current at the old gate voltage and VOUT collapses within tens of nanoseconds, while the light loop needs tens of microseconds. Going heavy, fourteen slices join at the light gate voltage. Three paced handovers were tried on the schematic, and the best reached 168.5 mV at tt_1v20_27 and 237.8 mV at ff_1v32_85, held back by the charge that the amplifier's own range change puts on VG. RANGE should therefore change only with the load at its least.
