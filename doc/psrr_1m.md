# Supply rejection at 1 MHz

The stretch row psrr_1m asks for at least 15 dB of supply rejection at 1 MHz in the heavy range at 10 mA, at the worse of the 400 mV and 600 mV settings. The first transistor cut read 8.9 dB at ss_1v08_m40 (psrr bench, schematic). In the mid band the rejection is |1 + T| / A_dd, where the open-loop supply gain A_dd = Z/r_o + A_p·ε (wavrail architecture, section 4.2). This note splits A_dd into its two terms and records three attempts on the row. Every figure is a schematic figure with estimated wire loads, from `signoff sim signoff/wavrail.toml BENCH --corner CORNER --samples 0` unless another run is named.

## 1 Split of the open-loop supply gain

### 1.1 Benches

Two benches without a row take A_dd apart.

| Bench | Circuit | Figures |
|---|---|---|
| psrr_open | The loop is broken between the divider tap and the amplifier input, with the amplifier live. A 1 MH inductor carries the tap's DC to the input, so the operating point is the loop's own, and 1 F from the input to an AC source holds the input still in AC. These three are the only ideal elements in the loop. | A_dd = v(vout)/v(vdd) and ε = 1 − v(vg)/v(vdd) from a supply run, T = −v(fbd)/v(fbo) from an injection run, and the −3 dB point from VG to the gate of the last slice |
| psrr_follow | The closed loop first sets the operating point. An ideal source then holds VG at VDD minus the pass array's V_SG of that point, so that the pass gates follow VDD exactly in AC, and the amplifier is disconnected from VG. VOUT moves by less than 1 µV when the source takes over. | Z/r_o = v(vout)/v(vdd) from a supply run, and A_p = v(vout)/(v(vdd) − v(vg)) from a run driven by the source |

Both run the heavy range at 10 mA, at 400 and 600 mV, at tt_1v20_27, ss_1v08_m40 and ff_1v32_85. The implied ε is (A_dd − Z/r_o)/A_p, taken with phases from the two benches.

### 1.2 First cut

The 600 mV setting is the worse one at every corner. The table gives its figures at 1 MHz for the first cut.

| Figure at 1 MHz, 600 mV | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| A_dd (psrr_open) | −3.81 dB (0.645) | −2.45 dB (0.754) | −4.97 dB (0.564) |
| Z/r_o (psrr_follow) | −6.16 dB (0.492) | −5.00 dB (0.562) | −7.18 dB (0.438) |
| A_p (psrr_follow) | 20.8 dB (11.0) | 20.6 dB (10.8) | 20.8 dB (11.0) |
| ε measured (psrr_open) | 1.41 % | 1.81 % | 1.19 % |
| ε implied | 1.41 % at 13° | 1.81 % at 14° | 1.19 % at 18° |
| A_p·ε | 0.155 | 0.195 | 0.131 |
| T (psrr_open) | 5.27 dB | 5.35 dB | 4.99 dB |
| \|1 + T\| (psrr_open) | 5.68 dB | 5.99 dB | 5.28 dB |
| Crossover (psrr_open) | 1.80 MHz | 1.84 MHz | 1.74 MHz |
| \|1 + T\| / A_dd | 9.49 dB | 8.44 dB | 10.25 dB |
| Rejection (psrr bench) | 9.95 dB | 8.87 dB | 10.73 dB |

At 400 mV the same runs gave A_dd of −4.59, −3.13 and −5.82 dB, Z/r_o of −7.24, −6.13 and −8.23 dB, and |1 + T| of 8.99, 9.62 and 8.32 dB at tt, ss and ff. A_dd and Z/r_o at 100 kHz lie within 0.1 dB of their 1 MHz values, and T(100 kHz) is 25.1 to 25.4 dB at 600 mV.

Three points follow. First, Z/r_o is three quarters of A_dd, and the two terms are within 20° of each other, so they add. Second, ε measured directly and ε implied by the two benches agree, so the split is consistent. Third, |1 + T| at 1 MHz is 5.3 to 6.0 dB at 600 mV rather than the 2·sin(PM/2) of about 1 that holds at crossover, because the heavy loop crosses near 1.8 MHz. For 15 dB at ss_1v08_m40 A_dd has to fall to 0.355 (−9.0 dB), about half of its first-cut value. The quotient |1 + T| / A_dd of psrr_open reads 0.4 to 0.5 dB below the psrr bench at every corner in the first cut, and 0.7 to 1.3 dB below it after the attempts, so the split is slightly pessimistic. These are schematic figures. On the extracted core the quotient reads 6.4 dB below the psrr bench at 400 mV and 3.2 dB below it at 600 mV at tt_1v20_27, because psrr_open holds FB still and so leaves out the supply current that the core couples into FB, about 123 fF from VDD on the extracted core against 102 fF on the schematic (model bench, tt_1v20_27). The model of the regulator includes that path (wavrail small-signal model, section 1).

An operating point of the psrr_open deck at ss_1v08_m40 at 600 mV, printing device parameters (not kept as a bench), shows where ε comes from. At 100 kHz the driver's gate-source swing is 1.57 % of the ripple, and the driver's current, 1.29 mS times that swing, equals what the sinks draw from VG (18.4 µS in the heavy sink and 1.8 µS in the light sink). ε is therefore set by the sinks' conductance against the driver's gm, and the capacitance on VG adds the rest at 1 MHz.

## 2 Attempts

### 2.1 Longer pass channel and a second bleed leg

The pass device of each slice went from 100/0.15 µm to 120/0.3 µm, still in 20 fingers, and an identical second bleed leg (190 ohm rppd and its 80 µm switch) was added beside the first. The longer channel raises each slice's r_o, and the bleed brings Z back near the first cut's, so that A_p, the output pole and the loop stay nearly where they were while Z/r_o falls. A single slice device run at ss_1v08_m40 (a scratch ngspice deck on the kit's models, not kept) gave r_o of 2.1 kΩ for the old device and 4.9 kΩ for the new one at 0.82 mA and V_SD 0.48 V, and 1.88 mA at V_SG 0.78 V and V_SD 0.45 V for the new one, which is 30 mA for sixteen slices against the 27 mA that the pass array must carry.

The table gives the binding rows and the stretch row after the change.

| Row | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| psrr_1m (psrr) | 14.87 dB | 13.18 dB | 16.31 dB |
| psrr_dc (psrr) | 65.5 dB | 60.0 dB | 69.3 dB |
| psrr_100k (psrr) | 34.4 dB | 32.7 dB | 36.0 dB |
| pm_light_noload (stability) | 59.1° | 55.8° | 63.8° |
| pm_light_full (stability) | 65.5° | 71.3° | 61.1° |
| pm_heavy_min (stability) | 72.9° | 69.9° | 72.4° |
| pm_heavy_full (stability) | 63.5° | 68.1° | 61.1° |
| load_regulation (loadreg) | 0.083 mV | 0.089 mV | 0.084 mV |
| accuracy (accuracy, no mismatch) | 0.19 % | not run | not run |

Z/r_o at 600 mV fell to −12.4 dB (0.240) at ss_1v08_m40 and A_dd to −7.7 dB, but A_p fell from 10.8 to 9.1, because the longer device has less gm at the same current, and with it the crossover (1.56 MHz) and |1 + T| (4.8 dB). The slice gate pole at ss_1v08_m40 is 125 MHz (psrr_open), against 142 MHz before and 9.3 MHz for three times the highest heavy crossover. The bleed carries 3 mA more at 600 mV. At ss_1v08_m40, 600 mV and 20 mA VG sits at 0.327 V against 0.363 V before, above the 0.30 V floor (typ bench operating point, VG printed from a copy of its deck). The longer pass devices also raised the light range's gain, which took pm_light_noload at ss_1v08_m40 from 66.0° to 55.8°. Every binding row keeps its margin, so the change was kept.

### 2.2 Wider driver and longer heavy sink

The PMOS driver went from 40/0.3 µm in 8 fingers to 80/0.3 µm in 16, and the heavy sink from 28.8/4 µm to 40/8 µm in 4 fingers. The wider driver runs nearer weak inversion, with gm/I rising from 14.7 to 20 per volt at ss_1v08_m40, and the longer sink has less output conductance for its current (0.23 to 0.17 per volt at V_DS 0.42 V in a single-device scratch run). The sink's width was chosen to keep its current, 70.6 µA against 72 µA. A stack of four 2 µm sink devices was also tried at ss_1v08_m40 in psrr_open and not used. With the wider driver it brought ε at 100 kHz to 0.94 %, but at 1 MHz its channel charge coupled VG into the sink gate line (14 mV per volt of ripple, 10.7 mV with 2 pF on that line), and ε read 1.63 %, against 1.51 % with the wider driver and the first-cut sink.

The table gives the rows after the change.

| Row | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| psrr_1m (psrr) | 16.47 dB | 14.85 dB | 17.71 dB |
| psrr_dc (psrr) | 69.0 dB | 83.0 dB | 63.1 dB |
| psrr_100k (psrr) | 36.0 dB | 34.3 dB | 37.5 dB |
| pm_light_noload (stability) | 59.2° | 55.8° | 63.9° |
| pm_light_full (stability) | 65.8° | 71.6° | 61.4° |
| pm_heavy_min (stability) | 74.2° | 72.2° | 73.0° |
| pm_heavy_full (stability) | 65.6° | 71.7° | 62.0° |
| load_regulation (loadreg) | 0.057 mV | 0.060 mV | 0.063 mV |
| accuracy (accuracy, no mismatch) | 0.29 % | not run | not run |

ε at 1 MHz and 600 mV fell from 1.92 % to 1.30 % at ss_1v08_m40, and A_dd to −9.0 dB. psrr_dc at ff_1v32_85 fell from 69.3 to 63.1 dB, while at ss_1v08_m40 it rose from 60.0 to 83.0 dB. The worst accuracy figure at tt_1v20_27 rose from 0.19 % to 0.29 %, in the light range, because the driver's lower V_SG moves X against the diode of the first stage's PMOS mirror. Every binding row keeps its margin, so the change was kept.

### 2.3 Higher heavy crossover

One of the four 5 pF compensation units that served both ranges was moved to the light group (XCH4 became XCL0, on the switched plate), so that Cc is 15 pF in the heavy range and stays 30 pF in the light range. The first attempt had lowered the heavy crossover at 10 mA and 600 mV to 1.31 MHz at ff_1v32_85, below the 1.5 to 3.5 MHz window of the loop budget (wavrail architecture, section 4.1), and 15 pF brings it back to 1.71 MHz. More heavy tail current was tried first in psrr_open at ss_1v08_m40 and ff_1v32_85 (bias leg 3.6 and 4.2 µm wide instead of 2.8 µm) and not used. At ff_1v32_85 it did not raise the crossover (1.30 and 1.08 MHz against 1.31 MHz), and with 4.2 µm the first stage's PMOS mirror diode fell 42 mV further below X, which moved VOUT by 2.7 mV.

The table gives the rows after the change.

| Row | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| psrr_1m (psrr) | 18.43 dB | 16.81 dB | 19.65 dB |
| psrr_dc (psrr) | 69.0 dB | 83.0 dB | 63.1 dB |
| psrr_100k (psrr) | 38.6 dB | 37.0 dB | 40.1 dB |
| pm_light_noload (stability) | 59.2° | 56.1° | 63.9° |
| pm_light_full (stability) | 66.0° | 71.7° | 61.5° |
| pm_heavy_min (stability) | 66.6° | 62.6° | 66.3° |
| pm_heavy_full (stability) | 55.2° | 60.5° | 52.2° |
| load_regulation (loadreg) | 0.057 mV | 0.060 mV | 0.063 mV |
| accuracy (accuracy, no mismatch) | 0.29 % | not run | not run |

pm_heavy_full at ff_1v32_85 is now 52.2°, 2.2° above the kept margin of 50°, so 15 pF is about as far as the phase margin allows, and a smaller Cc was not run. The heavy crossover at 10 mA runs from 1.71 MHz (ff_1v32_85, 600 mV) to 3.08 MHz (ss_1v08_m40, 400 mV), and the slice gate pole stays at 122 MHz at ss_1v08_m40. Every binding row keeps its margin, so the change was kept.

## 3 Result

With all three changes the row reads 16.8 dB at ss_1v08_m40, 18.4 dB at tt_1v20_27 and 19.7 dB at ff_1v32_85 (psrr bench, schematic), and every binding row listed above holds its margin at the three corners. The split at 1 MHz and 600 mV after the changes is below.

| Figure at 1 MHz, 600 mV | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| A_dd (psrr_open) | −11.30 dB (0.272) | −8.87 dB (0.360) | −13.28 dB (0.217) |
| Z/r_o (psrr_follow) | −14.91 dB (0.180) | −12.42 dB (0.239) | −17.14 dB (0.139) |
| A_p (psrr_follow) | 18.7 dB (8.6) | 19.2 dB (9.1) | 18.1 dB (8.1) |
| ε measured (psrr_open) | 1.12 % | 1.35 % | 1.03 % |
| A_p·ε | 0.096 | 0.124 | 0.083 |
| \|1 + T\| (psrr_open) | 5.94 dB | 6.84 dB | 5.10 dB |
| Rejection (psrr bench) | 18.43 dB | 16.81 dB | 19.65 dB |

The margin at ss_1v08_m40 is 1.8 dB. The extracted core will add capacitance on VG and at the pass gates, which raises ε at 1 MHz, so the row must be read again once the core is drawn. The ground current row (iq bench, 43.0 µA at tt_1v20_27 and 46.4 µA at worst) and the startup row (startup bench, 22.6 µs at worst) were also run at the three corners with the changes and stay met. So do the function rows (system bench, 0.85 % at worst, tt_1v20_27), and the accuracy row over its 30 mismatch samples at ss_1v08_m40 reads 1.13 % at worst (`signoff sim signoff/wavrail.toml accuracy -j 1 --corner ss_1v08_m40 --samples 30`). The accuracy row's mismatch run was not made at the other two corners.
