# Design failures

Each entry is a failure met while the first transistor cut was built, with its cause and the fix that is now in the sources. All figures are schematic figures. Entries 1 and 2 come from an operating point of the whole regulator at tt_1v20_27, 400 mV and 10 mA in the heavy range, run with ideal control levels before the decoder was synthesised and not kept. The typ bench now makes the same point with the decoder (`make typ LEVEL=0 RANGE=heavy ILOAD=10m`, 400.23 mV). The other entries name their bench or run.

## 1 Heavy tail held off in the heavy range

The first operating point of the whole regulator at 400 mV and 10 mA put VOUT at 1.175 V with VG at 20 mV. The PMOS that turns the heavy input section off took HVB on its gate, so it conducted exactly when the heavy range was selected and held the tail reference at VDD. The loop had no first stage and the driver pulled VG to ground. The gate now takes HV, and VOUT came to 400.2 mV.

## 2 Systematic offset from the PMOS mirror of the heavy section

With the tail fixed, the heavy range read FB 2 mV below VREF (VOUT 396 mV). The PMOS mirror at the top of the first stage was a small strong-inversion pair (2/4 um) with V_SG near 0.74 V, while the driver it feeds sits near 0.49 V. Its diode node therefore sat 0.25 V below X, so the two NMOS mirror outputs saw different drain voltages and the first stage balanced only with an input error. The mirror is now 16/4 um, whose V_SG matches the driver's at 3.5 uA, and the diode node sits within 15 mV of X. The offset fell to 0.06 mV (VOUT 400.02 mV).

## 3 Compensation capacitors above the kit's largest MIM cell

The 20 pF and 10 pF compensation capacitors were first drawn as single cap_cmim devices of 115 um and 81 um. The kit's cell draws no MIM larger than about 8 pF (73 um), so neither could be laid out. Both are now 5 pF units, four always connected and two switched in the light range.

## 4 Bias pin blocked during a supply ramp

The reference diode first sat behind an NMOS switch gated by ON. During a supply ramp from zero the switch stays off until the decoder has power, and the bench current then drives the IBIAS pin far above the rail through its source resistance. The diode now sits on the pin itself, so the pin never rises above one V_GS, and an NMOS shorts the pin to ground with EN low.

## 5 Range change at 2.5 mA collapses or lifts VOUT (open)

The rangestep bench switches RANGE from heavy to light and back at 2.5 mA and 500 mV. The output fell to a few millivolts after the change to light and rose by 484 to 767 mV after the change back to heavy, an excursion of 500 to 767 mV over the three corners in the CI run, against the 40 mV stretch limit. Going light, the two slices that stay on carry a sixteenth of the current at the old gate voltage, and the light loop, which closes near 20 kHz, needs tens of microseconds to lower VG. Going heavy, fourteen slices join at the light gate voltage at once. The decoder has a single hv line, so it cannot order the amplifier and the slices, and a chain of cells would add only nanoseconds. The fix needs the slice gates of the heavy group to be ramped over microseconds while the heavy amplifier still runs. It is not built, and the row stays on the pending list.

## 6 Heavy-range operating point found only by the transient fallback

The first full sign-off run noted that every bench with a heavy-range case reached its operating point only through ngspice's transient fallback, after gmin and source stepping had failed. In the heavy range the switch of the light compensation capacitor is open, and the capacitor's plate on that side was left with no DC path. An NMOS now ties that plate to X in the heavy range, so the node is defined and the capacitor joins the light range with little charge to move. The heavy operating point then converges by gmin stepping.

## 7 Unused input section disturbs the light range and the operating point

The first CI run failed the accuracy row at ss_1v08_m40, mismatch sample 5, with VOUT at 1.7 mV in the light range at 2.5 mA and 450 mV. That operating point, and most heavy-range points of the same sample, had failed gmin and source stepping and were taken from ngspice's transient fallback, which had not settled the slow light loop. The section that is switched off had only its tail reference pulled to VDD, so its tail node floated and its pair leaked a few nanoamperes into both mirror paths. In the light range that leakage lands on X beside an output current of only 88 nA, and any mismatch between the two paths becomes an input offset. Each tail node is now pulled to ground when its section is off, and the light tail reference is also pulled to VDD in the heavy range. Every operating point of that sample then converged by gmin stepping.

## 8 Amplifier bench fell back to the transient operating point

The crossing runs (`make crossings`) showed the ota bench taking its operating point from ngspice's transient fallback at ss_1v08_m40, ss_1v32_m40 and ss_1v08_m40_bcs. The bench held FB with a source and searched for the FB that puts VG at its working point, so the operating point was that of an open amplifier with more than 70 dB of gain, where 50 uV at FB moves VG by about 0.25 V. The bench now sets FB through a slow servo (a 1 GH choke, open at the 1 Hz of the AC runs) and couples the AC test source through 1 F. Every operating point of the bench then converged directly, and the figures at ss_1v08_m40 are unchanged (71.94 dB gain and -64.36 dB heavy supply sensitivity, schematic).

## 9 Paced range handover, first attempt (open)

The first attempt at a paced handover (kept on the branch handover-attempt1, not merged) ordered 23 units in a thermometer register of wr_ctrl: the amplifier, one idle step, then each of seven bleed legs ahead of two slices. A bias-starved ring oscillator in wr_bias clocked the register, each slice had a weak long-channel gate switch and tie beside its strong ones, with a one-clock lag for break-before-make, the driver was split 1:9 with its sink, and a 4 pF ramp paced by 50 nA forced the register to the range of the rail it sat at, so that a static RANGE left no free state. Three faults ended the attempt:

- The synthesised sequencer was 297 kit cells with 48 flops. Every operating point of the whole regulator then failed dynamic and true gmin stepping and needed source stepping, 103 s per point at tt_1v20_27 against 1.2 s with the sequencer replaced by fixed levels (a scratch run), and still 17 s with the ramp's rail detectors replaced by fixed levels. The accuracy bench alone would have taken hours in CI.
- The rangestep bench at tt_1v20_27 aborted at 30.2 us with "timestep too small" at the package node, at the moment the slow edge of the top-rail detector released the resets of all 48 flops at once. That detector tripped at a ramp of 0.78 V instead of near 0.96 V, so no unit had moved by then and VOUT still sat at 500 mV. No rangestep figure exists for the attempt at any corner.
- A node named VDD that stood at the end of the 105-pin card of the sequencer was lost without a message, because signoff sets a parameter vdd. Every ctrl output sat near 0.1 V. The generator on that branch puts VDD and VSS first.

The stability bench, run on frozen handover states of the first-cut blocks in edited copies (heavy amplifier, 2.5 mA, phase margin at 400 and 600 mV), showed that the heavy amplifier needs part of the bleed from its first moment. With no bleed it read 18 and 29 degrees with sixteen slices and 33 and 46 degrees with two at ss_1v08_m40, and 9 and 20 degrees with sixteen slices at ff_1v32_85. One seventh of the bleed with two slices gave 49 and 63 degrees at ss_1v08_m40 and 42 and 54 degrees at ff_1v32_85. So the next attempt must be small in devices, free of undetermined state in an operating point, and keep the heavy amplifier and the first part of the bleed together.
