# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that is now in the sources. Entries 1 to 14 give schematic figures. Entries 15 to 17, 19 and 20 say for each figure whether it comes from the schematic or from the drawn core as extracted, and entry 18 comes from the model against the extracted core. Entries 1 and 2 come from an operating point of the whole regulator at tt_1v20_27, 400 mV and 10 mA in the heavy range, run with ideal control levels before the decoder was synthesised and not kept. The typ bench now makes the same point with the decoder (`make typ LEVEL=0 RANGE=heavy ILOAD=10m`, 400.23 mV). The other entries name their bench or run.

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

The first attempt at a paced handover (built on a branch handover-attempt1 that was never merged and is not in the repository, so its circuit is not kept) ordered 23 units in a thermometer register of wr_ctrl: the amplifier, one idle step, then each of seven bleed legs ahead of two slices. A bias-starved ring oscillator in wr_bias clocked the register, each slice had a weak long-channel gate switch and tie beside its strong ones, with a one-clock lag for break-before-make, the driver was split 1:9 with its sink, and a 4 pF ramp paced by 50 nA forced the register to the range of the rail it sat at, so that a static RANGE left no free state. Three faults ended the attempt:

- The synthesised sequencer was 297 kit cells with 48 flops. Every operating point of the whole regulator then failed dynamic and true gmin stepping and needed source stepping, 103 s per point at tt_1v20_27 against 1.2 s with the sequencer replaced by fixed levels (a scratch run), and still 17 s with the ramp's rail detectors replaced by fixed levels. The accuracy bench alone would have taken hours in CI.
- The rangestep bench at tt_1v20_27 aborted at 30.2 us with "timestep too small" at the package node, at the moment the slow edge of the top-rail detector released the resets of all 48 flops at once. That detector tripped at a ramp of 0.78 V instead of near 0.96 V, so no unit had moved by then and VOUT still sat at 500 mV. No rangestep figure exists for the attempt at any corner.
- A node named VDD that stood at the end of the 105-pin card of the sequencer was lost without a message, because signoff sets a parameter vdd. Every ctrl output sat near 0.1 V. The generator on that branch puts VDD and VSS first.

The stability bench, run on frozen handover states of the first-cut blocks in edited copies (heavy amplifier, 2.5 mA, phase margin at 400 and 600 mV), showed that the heavy amplifier needs part of the bleed from its first moment. With no bleed it read 18 and 29 degrees with sixteen slices and 33 and 46 degrees with two at ss_1v08_m40, and 9 and 20 degrees with sixteen slices at ff_1v32_85. One seventh of the bleed with two slices gave 49 and 63 degrees at ss_1v08_m40 and 42 and 54 degrees at ff_1v32_85. So the next attempt must be small in devices, free of undetermined state in an operating point, and keep the heavy amplifier and the first part of the bleed together.

## 10 Light range at no load lost its margin cold with the longer pass channel

After the pass channel was lengthened for the 1 MHz rejection, `make crossings` read pm_light_noload at 47.4 degrees at ff_1v32_m40, which is met but leaves less than the 5 degrees that the drawn core needs in hand. The light loop crossed at 44 kHz there, because the longer channel raises the slices' r_o and so the light pass stage gain, and the light input pair runs in weak inversion, where its gm grows as the die cools. The light tail leg of wr_bias was cut from 0.35 to 0.2 uA. The same run then read 56.6 degrees with the crossover at 30 kHz, and the three sign-off corners read 67.8 degrees or more (stability bench, schematic). Accuracy without mismatch stayed at 0.28 % or less and start-up at 27.6 us or less.

## 11 Paced range handover, second attempt (open)

The second attempt (built on a branch handover-attempt2 that was never merged and is not in the repository, so its circuit is not kept) paces the handover with two analog ramps in wr_bias (RU and RD, 4 pF each, 40 nA from a PMOS reference PB, preset by EN low to the level of RANGE). Slices 2 to 15 share one gate GH, which follows RD through the PMOS of each slice's gate switch acting as a source follower. The slices' VDD ties take ON only, so nothing ties a gate to VDD while EN is high. The bleed is a 700 ohm first leg whose switch follows RU and a 118 ohm second leg that joins once a replica comparator sees the heavy slices on VG (CAPT). The amplifier goes light only when a replica of the first leg's switch reads under 10 uA (AMPH), and the driver is split 1:9 with its sink. The first run at tt_1v20_27 showed four faults, each fixed in this attempt:

- The light compensation units joined with the plate held at X, about 0.2 V from VG, and moved VG by about 0.1 V when the amplifier went light. The plate now follows VG through about 0.5 Mohm in the heavy range.
- With RU and RD complementary, the heavy slices began to conduct at the moment the amplifier went heavy, and finished leaving only as it went light at ff_1v32_85. RD now rises at twice and falls at half the pace of RU.
- The heavy sink was switched at its 2 pF gate while the driver's heavy part was switched in its drain, so VG saw the sink's 72 uA alone for some 100 ns. Both parts are now switched in their drains by matched switches.
- AMPH toggled about 15 times on the kick of the range change. The comparator now has hysteresis (it trips at 10 uA going light and 50 uA going heavy), and the second leg's gate falls on a 40 nA source instead of an unpaced NMOS.

With these, the slices and both bleed legs move with VOUT held within a few millivolts at tt_1v20_27. Every remaining excursion starts at the instant the amplifier changes range. Going light, VG and X jump by about 28 mV within 20 ns, the two slices left on VG (about 20 mS) lose about 0.4 mA, and VOUT falls at about 4 mV/ns, while the light amplifier slews at a few mV/us. Going heavy, the heavy amplifier takes over two slices and a first leg of about 50 uA and rings for about 1 us. The table below gives the rangestep bench (schematic, RANGE light at 5 us and heavy at 185 us, 365 us in all).

| Corner | step_mv | Heavy to light | Light to heavy | Peak current into VG | Run time | Operating point |
|---|---|---|---|---|---|---|
| tt_1v20_27 | 225.9 | 225.9 | 169.5 | 19.7 uA | 94 s | transient fallback |
| ss_1v08_m40 | none | 166.8 | 101.5 up to the abort | 2.0 uA | 102 s | transient fallback |
| ff_1v32_85 | 372.6 | 372.6 | 222.5 | 39.4 uA | 85 s | gmin stepping |

The run at ss_1v08_m40 aborted at 335.5 us with "timestep too small" at the package node (xsup.pkg) during the change to heavy, so it gives no figure. At tt_1v20_27 and ss_1v08_m40 the operating point failed gmin and source stepping and came from ngspice's transient fallback, which is itself a fault. In other runs of the same netlists it converged only by source stepping. The peak current into VG (review case T1), read as the sum of the drain currents of the fourteen gate switches, comes at the edge of RANGE and stays below the 80 uA heavy sink at every corner. The attempt misses range_step at every corner. No binding row was run on it.

## 12 Paced range handover, third attempt (open)

The third attempt (built on a branch handover-attempt3 that was never merged and is not in the repository, so its circuit is not kept) takes on the main failure of the second, the kick at the instant the amplifier changes range. The heavy input section was switched off by its tail alone, so its two mirror outputs decayed into X over some 100 ns out of step. Both now leave X through switches on HV at once. The rangestep bench also prints the first leg's current at the moment AMPH falls (review case T3).

| Corner | step_mv | Heavy to light | Light to heavy | Peak current into VG | First leg when going light | Run time | Operating point |
|---|---|---|---|---|---|---|---|
| tt_1v20_27 | 168.5 | 114.6 | 168.5 | 20.1 uA | 19.6 uA | 94 s | source stepping |
| ss_1v08_m40 | none | | | | | 33 s | transient fallback |
| ff_1v32_85 | 237.8 | 237.8 | 221.9 | 39.4 uA | 16.6 uA | 94 s | source stepping |

The kick going light fell from about 28 to about 15 mV on VG at tt_1v20_27, and the heavy-to-light excursion from 225.9 to 114.6 mV (tt_1v20_27) and from 372.6 to 237.8 mV (ff_1v32_85). At ff_1v32_85 the amplifier goes light with 16.6 uA in the first leg, about 0.3 % of the bleed, so the case of T3 (a light amplifier left with most of the bleed) does not occur, but the switching kick alone moves VOUT by 238 mV. The remaining kick is charge on the node pair VG and X, which Cc ties together at these speeds. Likely sources are the drain of the driver's heavy part rising to VDD through its gate-drain capacitance into X, and the channel charge of the four 10 um drain switches. Going heavy, VG swings by about 0.3 V within a nanosecond as the disconnected drains (one at VDD, one at ground) rejoin it, and the loop then rings. The run at ss_1v08_m40 aborted at 63.4 us, at the change to light, with "timestep too small" at xsup.pkg, and its operating point came from the transient fallback.

The stability bench (schematic, tt_1v20_27) read 67.8, 70.2, 67.0 and 55.1 degrees for pm_light_noload, pm_light_full, pm_heavy_min and pm_heavy_full, against 68.1, 71.8, 66.6 and 55.2 degrees before the handover. Its heavy no-load case at 600 mV took its operating point from the transient fallback. No other binding row was run, and no corner was run other than tt_1v20_27, because the attempt misses range_step at every corner by a wide margin.

A fourth attempt must first give the operating point a clean start. The nodes held at a rail by tens of nanoamperes (RU, RD, GH, BG, DR) are the first suspects, because gmin stepping alone fails now where the first cut converged. It must then make the amplifier's range change free of charge: the drains of the switched output parts held near VG while disconnected, or the change spread over microseconds with the heavy section fading out in step with the light one.

## 13 Control logic core too narrow for the platform's power grid

The first floorplan of wr_ctrl in the stock OpenROAD flow sized the core from a utilization of 30 %, which gave a core about 23 um wide for the 161 um2 of synthesised cells. The flow then stopped in its power grid step with PDN-0185, because the platform's grid places its TopMetal1 straps at an offset of 13.6 um with 40 um of strap width in all, and needs a core at least 54 um wide. A 50 um core failed the same way. The core is now fixed at 60 um by 60 um inside a 95 um die, with the platform's grid unchanged, and the flow routes it with no violation (flow bench).

## 14 hv driven beyond its cell's load

The decoder's own synthesis drove hv from an sg13g2_inv_1. hv switches the two bleed legs, the gate switches of fourteen slices and the amplifier's range switches, about 0.5 pF across the drawn core, while the slow Liberty allows sg13g2_inv_1 at most 0.3 pF. The flow's constraints showed it, and its routed netlist had buffered the net, so the netlist that the benches simulate differed from the routed one in drive. The synthesis script now maps that inverter to an sg13g2_inv_4, which may drive 1.2 pF. The typ bench at tt_1v20_27 (level 3, heavy, 10 mA) gave the same figures before and after, and the decoder's testbench and reset test still read 0.

## 15 Loop over the load sweep, first attempt (not kept)

The stability bench now sweeps each range's loads (light 0, 10 uA, 30 uA, 100 uA, 300 uA, 1 mA and 2.5 mA; heavy 2.5, 5, 10 and 20 mA; 400 and 600 mV). On the circuit as it stood, with two bleed legs, the light sweep's lowest margin was 46.6 degrees at tt_1v20_27 and 30.5 degrees at ff_1v32_m40, both at 100 uA and 400 mV, and the heavy range read 47.6 degrees at 20 mA at ff_1v32_m40 (schematic). The first attempt dropped one bleed leg for the heavy range's current and halved the light tail leg to about 0.1 uA, nothing else changed. The table gives the sweep's lowest margins (stability bench, schematic, scratch copy).

| Sweep minimum | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 | ff_1v32_m40 |
|---|---|---|---|---|
| Light | 60.5 deg | 65.8 deg | 60.9 deg | 46.5 deg |
| Heavy | 37.9 deg | 37.9 deg | 33.4 deg | 29.9 deg |

The light range gained 16 degrees where it was weakest, but the heavy range lost up to 18 degrees. With one 190 ohm leg Z doubles at light heavy loads, the pass stage's gain with it, and the crossover at 20 mA rose from 4.9 to 5.9 MHz at ff_1v32_m40 into poles that do not move with the load. The attempt was not run at the crossings and was not kept.

## 16 Loop over the load sweep, second attempt (not kept)

The second attempt kept one bleed leg and lowered the heavy crossover. The heavy tail leg went from 7 to 3.5 uA and Rz from 1.8 to 3.2 kohm (rppd 1 um by 12 um), which moves the heavy zero down to about 4 MHz. The divider was drawn 7 um wide instead of 4 um on the same lengths (14.3 kohm, 42 uA at 600 mV), a minimum load that holds the light pass stage's gain down near 100 uA, and the light tail leg went to about 0.1 uA. The table gives the sweep's lowest margins on the drawn core, extracted from a scratch layout with the same changes.

| Sweep minimum | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 | ff_1v32_m40 |
|---|---|---|---|---|
| Light | 67.1 deg | 71.9 deg | 65.9 deg | 54.2 deg |
| Heavy | 55.7 deg | 56.6 deg | 49.2 deg | 44.8 deg |

The heavy range missed 45 degrees at 20 mA at ff_1v32_m40, and psrr_1m read 16.4 dB at ss_1v08_m40 (psrr bench, extracted), so the heavy crossover could not be lowered further without losing the 1 MHz row. The extracted light crossover came out about 1.35 times the schematic one at every light load (78.6 against 58.3 kHz at 100 uA, ff_1v32_m40, on the 6 um divider). An operating point of both views showed the first stage's diode nodes about 10 mV higher on the extracted core, as if the light pair carried about 1.5 times its current. The cause was not found then, so the light range was designed for the extracted figure. The attempt was not run at the crossings and was not kept.

The cause was found later. The layout draws the light NMOS mirror as halves of 4 um and the other light mirrors as halves of 1 um, while the schematic wrote one 8 um or 2 um device each, and the kit's model does not scale exactly with width at these narrow widths, so the schematic's light first stage was not the drawn one. With every split device written as drawn, D1L reads 145.76 mV on the schematic and on the extracted core at tt_1v20_27 (132.12 mV on the old schematic), and the light crossover at no load and 400 mV 10.69 kHz on the schematic against 10.67 kHz extracted (8.26 kHz on the old schematic), from operating points and the stability bench at tt_1v20_27. make lvs now compares finger widths, so such a split can no longer match.

## 17 Loop over the load sweep, third attempt

The heavy loop lost its phase to poles in the first stage that do not move with the load. The heavy NMOS mirror (2 by 8 um in strong inversion) put a pole near 10 MHz, and the heavy PMOS mirror (16 by 4 um) one near 14 MHz. The NMOS mirror is now 2 by 4 um and the PMOS mirror 8 by 2 um, the same W/L, so their current density and D5H's level stay where they were and their poles rise about fourfold. Both mirrors carry about 0.3 of the input pair's gm, so their larger offset counts for little at the input. With the poles out of the way the heavy tail went back up, for the 1 MHz row, to about 4.2 uA at tt_1v20_27 (3.8 to 4.5 uA over the four corners, from operating points of the schematic), where the leg of 1.8 um against the diode's 4 um would give 4.5 uA by its ratio alone. The table gives the sweep's lowest margins (stability bench, `signoff sim signoff/wavrail.toml stability --samples 0`, with and without `--schematic`).

| Sweep minimum | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 | ff_1v32_m40 |
|---|---|---|---|---|
| Light, schematic | 73.1 deg | 76.5 deg | 72.0 deg | 64.3 deg |
| Heavy, schematic | 79.2 deg | 72.4 deg | 72.7 deg | 65.5 deg |
| Light, extracted | 67.2 deg | 72.0 deg | 65.9 deg | 54.3 deg |
| Heavy, extracted | 73.0 deg | 68.9 deg | 66.6 deg | 56.4 deg |

psrr_1m read 18.3 dB at ss_1v08_m40 and psrr_100k 37.8 dB (psrr bench, extracted), and the heavy range's own current 3.19 mA at tt_1v20_27 and 3.47 mA at worst (heavyiq bench, ff_1v32_85). The attempt is kept. At the thirteen crossings (`make crossings` at commit 360893d, extracted) the sweep's lowest margins were 57.6 deg for the light range at ff_1v32_m40 and 61.3 deg for the heavy range at ss_1v32_m40_rwcb; wavrail corner crossings gives every crossing.

## 18 Planted light-leg fault gave no model figure cold

The clean-clone CI run at commit 360893d failed its faults check: with the planted short light tail leg (tests/faults/bias_light_leg_short.patch), the model bench at ss_1v08_m40 stopped, because the operating point of its light core deck failed gmin and source stepping, and ngspice's transient fallback ended with VOUT near 1 pV and VG at 0.63 V. The bench refuses such a point, so the row had no value there, and a faulted run with a missing value does not count as caught. Started from VOUT and FB at the setting (.nodeset), the same deck converged by dynamic gmin stepping to VOUT at 399.0 mV, so the circuit regulates and the failure was the search alone. The core decks of the model now start their Newton search at the setting. Unpatched, the model bench gives the same figures at the four corners (model_agreement 0.0073 dB and model_light_crossover 23.0 kHz at worst); patched, the row reads 51.0 to 104.6 kHz and fails at all four (`signoff sim signoff/wavrail.toml model --samples 0` on the tree and on a patched copy).

## 19 Heavy section's leakage into X in the light range

At ff_1v32_85 in the light range with no load, X sits at 1.08 V and the heavy section's mirror outputs on X, although their input pair is off, carried 10.2 nA (XN6H, gate at 1 mV) and 10.8 nA (XP8H, gate 0.11 V below VDD), while the light section's own outputs carry about 14 nA. The 0.6 nA between them, through a light Gm1 of about 0.3 uS, was a systematic offset of 1.66 mV on the schematic and 1.07 mV extracted (offset bench), against 0.5 mV, and it moved the accuracy row's worst from 1.19 to 1.92 %. The long mirror devices leak most, because the kit's halo implant gives the 0.13 um devices the highest threshold. Four cuts were tried on the schematic with operating points at the four corners:

| Cut | Light, ff_1v32_85 | Heavy offset, worst | Result |
|---|---|---|---|
| NMOS and PMOS switch in series with the drains, 2 um by 0.13 um | 2.4 and 2.5 nA through the stack | under 0.1 mV | leakage only four times lower |
| the same with 0.5 and 1 um switch channels | 5 nA, VOUT 7 % low | under 0.1 mV | longer channels leak more |
| PMOS switch in the NMOS output's drain and NMOS switch in the PMOS output's, each gated beyond off | 0.01 nA each | FB 70 to 125 mV below VREF, out of regulation | the switches carry 0.3 to 1 uA of the 2.5 uA in the heavy range, against their body effect |
| drain switches with the middle node clamped to the far rail in the light range, 4 um | 0.02 nA each | 0.47 to 0.54 mV at ss_1v08_m40 | the switch's drop took 50 mV from XN6H's V_DS |

The kept cut puts the switches in the sources. XN6S (gate HV) opens the sources of XN6Ha and XN6Hb in the light range and XN6C pulls them to VDD, so the halves conduct the wrong way with their gate more than 1 V below the terminal at X. XP8S and XP8C do the same to XP8Ha and XP8Hb from the other rail. With 1.08 V or more of gate drive the switches drop 0.7 to 0.9 mV (NMOS) and 1.7 to 2.5 mV (PMOS) in the heavy range at 20 mA (schematic operating points at the four corners), and the always-on copies XN3S and XP7S in the diodes' sources keep the mirrors matched (without them the heavy offset read 1.3 to 1.4 mV). X gains no device and no junction. The table gives the offset bench on the extracted core (`signoff sim signoff/wavrail.toml offset --samples 0`), before and after.

| Offset | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 | ff_1v32_m40 |
|---|---|---|---|---|
| Light, before | 0.035 mV | 0.100 mV | 1.072 mV | 0.005 mV |
| Light, after | 0.107 mV | 0.099 mV | 0.343 mV | 0.018 mV |
| Heavy, before | 0.161 mV | 0.076 mV | 0.359 mV | 0.061 mV |
| Heavy, after | 0.141 mV | 0.073 mV | 0.317 mV | 0.024 mV |

The current that the off section's outputs put into X, referred to the input by the shift of FB for 1 nA injected at X, is 0.061 mV at worst in the light range (ss_1v08_85, a crossing) and 0.002 mV for the light section's outputs in the heavy range, at the four corners and the thirteen crossings (schematic operating points with the drains on 0 V sources, drain junctions included). The light offset that remains, 0.34 mV at ff_1v32_85, is the light section's own.

The light range's rise from an EN edge with the supply settled is slew-limited and moves by tens of microseconds with small changes of the first stage. At tt_1v20_27 and 600 mV it settles to 3 % in 199 us on the extracted core, against 142 us before the cut, and in 176 us on the schematic as drawn, where the schematic before the cut took more than 200 us (ds_enrise bench on both trees). The bench now runs 500 us, because its 200 us no longer held the extracted light case. The startup row, from a supply ramp with EN high, is unchanged (72.0 us at ss_1v08_m40).

## 20 Heavy margin at 20 mA with a DC sink

The benches loaded VOUT with a transistor sink, a mirror whose output resistance is about 10 V over its current (480 ohm at 20 mA) and whose gate stack put about 0.9 pF per mA on VOUT. The rows' load is a DC sink, which adds neither. The sink's conductance lowered the heavy loop's gain and damped the output, so pm_heavy_full read 56.0 deg at ff_1v32_m40 where a sink whose current does not depend on VOUT gives 43.2 deg (heavy, 20 mA, 400 mV, stability bench, extracted core). The benches and the model's block runs now load VOUT with such a sink (benches/lib/wr_sink.spice), whose current falls to zero only below about 0.1 V.

At 400 mV the divider's feedback factor is 0.5, and fast cold transistors at 1.32 V with the least capacitance put the heavy crossover at 9.5 MHz, next to the output pole near 10 MHz, where the heavy first stage's mirror poles near 30 MHz take about 25 deg (an estimate from their gm and gate capacitance at the operating point). Each lever was tried on a copy of the extracted netlist, at ff_1v32_m40 for the margin and at ss_1v08_m40 and 600 mV, the worst case of the stretch row psrr_1m, for the rejection at 1 MHz. Every change that lowers the loop gain near 10 MHz also lowers it at 1 MHz at ss_1v08_m40, by about 0.3 dB a degree, except a lower bleed resistance, whose smaller Z also lowers the pass array's own supply gain.

| Change | Margin, ff_1v32_m40 | psrr_1m, ss_1v08_m40 | Result |
|---|---|---|---|
| none, DC sink | 43.2 deg | 18.1 dB | |
| Rz 12 to 10 um long | 46.7 deg | 17.7 dB | light sweep 44.97 deg at 300 uA, ff_1v32_m40, with the 20 pF below beside it (45.37 deg with 20 pF alone) |
| heavy Cc 15 to 20 pF (one light unit moved) | 50.8 deg | 15.4 dB | 1 MHz row 0.4 dB over its limit |
| heavy mirrors at a quarter of their area, same W/L | 55.3 deg | | heavy offset rms at tt_1v20_27 1.70 mV over 20 samples, 2.60 mV over the 19 of them that ran |
| heavy sink current doubled | 40.4 deg | 16.7 dB | |
| heavy tail 1.5 times, Rz 8 um | 41.4 deg | | |
| heavy tail 0.8 times | 48.2 deg | 16.9 dB | |
| heavy tail 0.8 times, bleed 6.3 um | 51.1 deg | 17.1 dB | heavy_current_typical 3.505 mA against 3.5 mA (sign-off run) |
| heavy tail 0.8 times, bleed 6.65 um | 49.6 deg | 17.0 dB | kept |

The heavy tail leg of wr_bias went from 1.8 to 1.44 um, so the heavy tail carries 3.4 uA at tt_1v20_27 (3.0 to 3.6 uA over the four corners, from operating points of the psrr bench's netlists), and the bleed from 7 to 6.65 um, 180 ohm against 189 ohm at tt_1v20_27. The table gives the figures that moved, on the extracted core. The column before holds `signoff sim` of the stability and psrr benches with the DC sink on the earlier circuit, and the heavy currents of the clean-clone CI run at commit 78493d8, whose bench has no external load. The column after holds the clean-clone CI run at commit 6781711. psrr_1m at the crossing ss_1v08_85_rbcw reads 15.2 dB (`make crossings`), against 16.1 dB with the DC sink on the earlier circuit.

| Figure | DC sink, before | After |
|---|---|---|
| pm_heavy_full, ff_1v32_m40 | 43.2 deg at 9.5 MHz | 49.9 deg at 8.0 MHz |
| psrr_100k, ss_1v08_m40 | 37.8 dB | 36.3 dB |
| psrr_1m, ss_1v08_m40 | 18.1 dB | 16.9 dB |
| heavy_current, ff_1v32_85 | 3.47 mA | 3.63 mA |
| heavy_current_typical | 3.19 mA | 3.34 mA |

Over eight mismatch samples at ff_1v32_m40 (`signoff sim signoff/wavrail.toml stability --corner ff_1v32_m40 --samples 8`, extracted core) pm_heavy_full lies between 49.4 and 50.8 deg. The same run puts the light sweep's minimum between 44.2 and 47.0 deg, at 300 uA and 400 mV, and two samples (2 and 7) read 44.5 and 44.2 deg, under the 45 deg of the project's own row pm_light_sweep, which is judged without mismatch. The light range was not changed here, and that spread is open.

Without mismatch pm_light_sweep reads 45.4 deg at ff_1v32_m40 and 300 uA, where the transistor sink gave 53.4 deg.

The model's core runs first held VOUT and drove FB through 100 F across the whole grid. At 1 GHz that is 0.6 TS beside the node's millisiemens, and VG's answer to FB above 100 MHz was rounding noise in steps of 1 mV. With the DC sink one such point read exactly zero at tt_1v20_27 and the model bench stopped. The runs now step the two capacitors from 100 F to 1 uF in three frequency bands, so that their admittance stays between 63 S and 0.63 MS, and the response above 100 MHz is smooth (model bench).

