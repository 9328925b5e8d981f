# wavrail small-signal model

The model describes the regulator loop at one operating point from the responses of its blocks, each simulated on its own in ngspice at the corner in question, with wr_core extracted by Magic (capacitance only) and the other blocks as schematics. It gives the loop gain, the supply rejection against frequency and the output impedance in both ranges, the systematic input offset, the divider's ratio and spread, the load regulation, and an output noise estimate. The `model` bench of signoff/wavrail.toml fits it at each corner and compares its 100 kHz rejection with the whole regulator on transistors, which the model_agreement row holds to the specification's 3 dB. The bench also prints the light loop's crossover, which the project's own row model_light_crossover holds (section 7). The code is the Python package in model/.

## 1 Equations

The output node sees the drawn core's own output admittance Y_out (pass array, bleed and the DC load sink), the divider conductance G_div and the output capacitor Y_cout.

    Z     = 1 / (Y_out + G_div + Y_cout)
    k     = 1 / (1 + Z_tap * Y_in)
    T     = beta * k * A * gm * Z
    A_dd  = Z * (y_dd + gm * eps - gm * A * (Z_fb * i_fd + k * v_div))
    PSRR  = |1 + T| / |A_dd|
    Z_cl  = Z / (1 + T)

A is the amplifier's gain from FB to VG with its real load, the pass array's gates, and gm turns the pass array's V_SG into output current. y_dd is the pass array's own supply admittance, its r_o together with the capacitance from VDD to VOUT, and eps is the share of the supply ripple that VG fails to follow. These two terms are the split Z/r_o + A_p·eps of the open-loop supply gain in the wavrail architecture, section 4.2. The last term of A_dd is not part of that split: i_fd is the supply current that the core injects into its FB pin and v_div the ripple that the divider's mux couples onto its tap. Both act like an input signal and reach VOUT through the loop, multiplied by 1/beta. Z_tap is the divider's tap impedance, Y_in the amplifier's input admittance and Z_fb their parallel.

The FB term matters. At tt_1v20_27 the core couples 123 fF from VDD into FB (model bench, extracted), and without the term the model reads 49.8 and 42.3 dB at 100 kHz and 400 and 600 mV, against 56.2 and 45.5 dB on transistors. The psrr_open diagnostic holds FB in AC and misses the same term, and its quotient |1 + T|/A_dd reads the same 49.8 and 42.3 dB (psrr_open and psrr benches, tt_1v20_27, extracted). On the schematic the coupling is 102 fF (model bench, tt_1v20_27, schematic), so most of it comes from the devices at FB rather than from the wiring.

## 2 Block runs

The bench writes its own ngspice decks into the run folder, each including the corner's model header and the netlist that signoff hands it, so that wr_core is the same extracted netlist that the psrr bench simulates. Control lines that the decoder drives high sit on the VDD node, as the decoder's outputs do, so that the switches' gates carry the supply ripple.

| Run | Circuit | Gives |
|---|---|---|
| divider | wr_divider with its top held, select lines on VDD, at 400 and 600 mV | beta, current, Z_tap, v_div, noise at FB |
| divider samples | the same at 0.5 V, 30 runs on the kit's mismatch sections of its MOS and resistor models, seeds 1 to 30 | sigma of beta |
| output capacitor | wr_cout from an AC source | Y_cout |
| core, four points | wr_bias and wr_core with the DC load sink, the loop closed at DC only through an exact divider ratio and a 1 GH choke, VOUT held in AC and FB driven in AC through capacitors that step from 100 F to 1 uF in three frequency bands, so that their admittance stays between 63 S and 0.63 MS; AC runs from VOUT, VDD and FB in turn, and .noise at VG | A, eps, gm, y_dd, Y_out, Y_in, i_fd, systematic offset, amplifier noise |
| transistor rejection | the psrr bench's case on the whole regulator: heavy range, 10 mA, 400 and 600 mV | PSRR at 100 kHz |

The four core points are heavy range at 10 mA and 400 mV and 600 mV, light range at no load and light range at 2 mA, both at 400 mV. A, gm, y_dd and Y_out are fitted with rational functions from 0.1 Hz to 30 MHz in the heavy range and to 500 kHz in the light range, and a fit that misses its data by more than 0.5 dB or 5 degrees anywhere in that band stops the bench. The light band ends at 500 kHz because the light amplifier's gain from FB to VG has fallen near −80 dB by 1 MHz at ff_1v32_85, where the ratio that gives gm is no longer a pass-array property. Each response tries a short list of orders and keeps the first that fits. The supply paths eps, i_fd, v_div and Y_in, and every response above the fit band, are used as simulated, interpolated in log frequency. The bench exits non-zero when a deck fails, when ngspice reports an error or a transient fallback, when a raw file is short or unreadable, when a figure is not printed or when a fit misses. The crossover measurement also refuses a loop gain whose phase starts more than 90° from 0, such as a loop with its sign reversed, which would otherwise give a crossover and a margin near 232° for the known two-pole loop of the measurement tests.

## 3 Fitted parameters

The tables of sections 3 to 6 were made on the circuit before the loop repair (Design failures, entries 15 to 17), at commit 8131e1b, and were not run again on the repaired circuit, whose figures are in section 7 and in the sign-off run. They come from `signoff sim signoff/wavrail.toml model --corner CORNER`, the command behind `make model CORNER=CORNER`, with wr_core extracted and the other blocks as schematics. Each took 51 to 95 s. The first table gives the heavy range at 10 mA and 600 mV, the worse setting for rejection at every corner.

| Parameter, heavy, 10 mA, 600 mV | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| Amplifier DC gain | 76.9 dB | 75.7 dB | 76.5 dB |
| Amplifier first pole | 96.4 Hz | 113.5 Hz | 98.4 Hz |
| Amplifier gain-bandwidth | 671 kHz | 690 kHz | 655 kHz |
| Amplifier second pole | 8.81 MHz | 18.4 MHz | 6.16 MHz |
| Amplifier supply gain, input-referred | −90.9 dB | −74.5 dB | −80.6 dB |
| eps at 100 kHz | 0.38 % | 0.11 % | 0.70 % |
| Pass array gm | 118 mS | 128 mS | 114 mS |
| Pass array r_o | 405 Ω | 300 Ω | 511 Ω |
| Capacitance VDD to VOUT in y_dd | 17.2 pF | 23.2 pF | 9.0 pF |
| Pass gate pole | 186 MHz | 149 MHz | 356 MHz |
| Core and transistor load sink output capacitance | 91.1 pF | 88.8 pF | 90.7 pF |
| Z at 10 Hz | 72.8 Ω | 71.8 Ω | 71.0 Ω |
| Output capacitor | 100.0 pF | 110.0 pF | 90.0 pF |
| Systematic input offset | −0.35 mV | −0.18 mV | −0.52 mV |
| Loop crossover | 1.85 MHz | 2.04 MHz | 1.68 MHz |
| Phase margin | 65.7° | 69.5° | 62.9° |
| Loop gain at 100 kHz | 25.6 dB | 26.4 dB | 24.9 dB |
| Open-loop supply gain at 100 kHz | −19.9 dB | −15.0 dB | −26.8 dB |

The capacitance from VDD to VOUT is read from y_dd at 100 kHz. It holds the pass devices' drain-well junctions and whatever reaches the slice gates from VDD without passing VG, such as the coupling through the gate switches, whose gates sit on the supply in the heavy range. The two were not separated. The core's output capacitance is mostly the pass devices' gate-drain capacitance multiplied by their own gm, because VG answers a swing of VOUT through it and the pass array turns that into current. These tables were made with the transistor load sink of that time, which added 9.9 pF at 10 mA (an AC run of that sink alone at tt_1v20_27, not kept); the DC sink of the benches now adds none. The second table gives the light range at no load and 400 mV.

| Parameter, light, no load, 400 mV | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| Amplifier DC gain | 77.8 dB | 79.6 dB | 69.9 dB |
| Amplifier first pole | 0.58 Hz | 0.34 Hz | 1.77 Hz |
| Amplifier gain-bandwidth | 4.55 kHz | 3.25 kHz | 5.50 kHz |
| Amplifier second pole | 164 kHz | 143 kHz | 184 kHz |
| Pass array gm | 0.456 mS | 0.547 mS | 0.406 mS |
| Pass array r_o | 452 kΩ | 348 kΩ | 515 kΩ |
| Z at 10 Hz | 23.6 kΩ | 25.2 kΩ | 21.6 kΩ |
| Systematic input offset | −0.39 mV | −0.12 mV | −0.19 mV |
| Loop crossover | 23.0 kHz | 20.9 kHz | 23.0 kHz |
| Phase margin | 63.4° | 63.0° | 66.6° |

The divider and the remaining figures are in the next table.

| Figure | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| Divider ratio error, 400 / 600 mV | 0.0002 / 0.0001 % | −0.0017 / 0.0016 % | 0.0046 / −0.0006 % |
| Divider sigma over 30 samples, 400 / 600 mV | 0.044 / 0.070 % | 0.044 / 0.070 % | 0.044 / 0.070 % |
| Divider current at 600 mV | 24.0 µA | 22.0 µA | 26.4 µA |
| Load regulation from Z_cl at 10 mA, 17.5 mA step | 0.046 mV | 0.048 mV | 0.051 mV |
| Input pair share of random offset, sigma | 0.70 mV | 0.70 mV | 0.70 mV |

The load regulation counts finite loop gain alone; the loadreg bench reads 0.061 mV at ff_1v32_85 on the extracted core. The random offset counts only the heavy input pair, from the kit's threshold mismatch coefficient (2.2 mV·µm) over its 20 µm² per device. The mirrors add to it, and the accuracy bench's mismatch run covers the whole.

## 4 Agreement with the transistors

The table gives the model's rejection at 100 kHz beside the transistor run of the same bench, and the row's figure, the worse of the two settings' errors.

| Corner | Model, 400 / 600 mV | Transistors, 400 / 600 mV | psrr_100k_error_db |
|---|---|---|---|
| tt_1v20_27 | 56.11 / 45.50 dB | 56.18 / 45.54 dB | 0.076 |
| ss_1v08_m40 | 51.10 / 41.46 dB | 51.13 / 41.46 dB | 0.027 |
| ff_1v32_85 | 65.49 / 51.69 dB | 65.44 / 51.64 dB | 0.054 |

With every block as a schematic (`--schematic`) the row reads 0.011 dB at tt_1v20_27, with 44.65 and 38.65 dB from the model against 44.65 and 38.64 dB on transistors. The model also follows the transistors away from 100 kHz. The next table sets its worst setting at DC and at 1 MHz beside `signoff sim signoff/wavrail.toml psrr -j 1` (extracted), and its loop beside the loop-gain benches at tt_1v20_27 (extracted).

| Figure | Model | Transistors | Transistor run |
|---|---|---|---|
| PSRR at 10 Hz, tt / ss / ff | 69.2 / 84.0 / 63.4 dB | 69.2 / 83.9 / 63.3 dB | psrr bench |
| PSRR at 1 MHz, tt / ss / ff | 24.5 / 20.7 / 28.2 dB | 24.5 / 20.6 / 28.2 dB | psrr bench |
| Heavy, 10 mA, 400 mV: crossover, margin | 2.60 MHz, 55.6° | 2.60 MHz, 56.6° | psrr_open bench |
| Heavy, 10 mA, 600 mV: crossover, margin | 1.85 MHz, 65.7° | 1.85 MHz, 65.9° | psrr_open bench |
| Light, no load, 400 mV: crossover, margin | 23.0 kHz, 63.4° | 23.0 kHz, 63.1° | stability bench |
| PSRR at 1 / 25 / 100 MHz, light, 2 mA, 400 mV | 9.0 / 13.4 / 22.6 dB | 9.1 / 13.5 / 22.7 dB | ripple bench's AC run |
| PSRR at 1 / 25 / 100 MHz, heavy, 10 mA, 400 mV | 32.4 / 9.7 / 13.0 dB | 32.3 / 9.7 / 12.9 dB | ripple bench's AC run |

## 5 Output noise (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an estimate from .noise. The amplifier's noise is read at VG and referred to FB in the core runs, the divider's at its tap, and both reach VOUT through (1/beta)·T/(1 + T). The divider's density at FB is 13.3 nV/√Hz at 400 mV and tt_1v20_27, the 4kTR of its 10.6 kΩ tap impedance, so the rppd devices do make noise in .noise. The pass array, the bleed and the load sink are left out. The table gives the estimate at VOUT, 400 mV, integrated from 10 Hz to 10 MHz (model bench, extracted).

| Estimate | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 |
|---|---|---|---|
| Heavy, 10 mA: density at 100 kHz | 99 nV/√Hz | 84 nV/√Hz | 112 nV/√Hz |
| Heavy, 10 mA: 10 Hz to 10 MHz | 294 µV rms | 256 µV rms | 312 µV rms |
| Light, 2 mA: density at 100 kHz | 828 nV/√Hz | 611 nV/√Hz | 1015 nV/√Hz |
| Light, 2 mA: 10 Hz to 10 MHz | 515 µV rms | 410 µV rms | 622 µV rms |

## 6 Ripple from the clk100m aggressor

`make ripple AGG=clk100m` runs the `ripple` bench at tt_1v20_27. It fits the model as above and simulates four more circuits: the aggressor alone on its supply network for 250 ns, of which the last 160 ns (four periods of its 25 MHz pattern) are used, the supply network's impedance from an AC run, the serial driver alone on a held 400 mV output for the system bench's 2 µs of data, and the whole regulator's rejection in both ranges up to 1 GHz. The aggressor's current times the supply impedance gives the VDD ripple, the model's closed-loop supply transfer gives the VOUT ripple in each range, and the driver's current times the model's output impedance gives the driver's share. Lines above 1 GHz, the top of the AC runs, are dropped. The bench writes build/model/ripple.png with the line spectrum and the light range's waveform.

The transistor side comes from the system bench (`signoff sim signoff/wavrail.toml system --corner tt_1v20_27`, light range, 400 mV, extracted), whose log gives VOUT and VDD peak to peak over the whole 2 µs run. A copy of its deck from that run folder, with one line added to write VOUT to a raw file, was run once with ngspice outside signoff, and `make ripple SYSTEM_RAW=FILE` reads the settled ripple and the aggressor's lines from it (1 to 2 µs, 25 periods of the pattern). The table sets the two side by side.

| Figure | Model | Transistors |
|---|---|---|
| VDD ripple, peak to peak | 24.9 mV | 25.6 mV, whole run |
| VOUT line at 25 MHz, light, 2 mA | 19.1 µV | 18.2 µV |
| VOUT line at 100 MHz, light, 2 mA | 747 µV | 702 µV |
| VOUT ripple from the aggressor, light, 2 mA, peak to peak | 1.65 mV | |
| VOUT ripple from the aggressor, heavy, 10 mA, peak to peak | 5.16 mV | |
| VOUT ripple from the driver, light, peak to peak | 0.36 mV | |
| VOUT ripple, aggressor and driver, light, peak to peak | 1.86 mV | 2.29 mV after 0.5 µs, 4.56 mV whole run |

The VDD ripple from the aggressor alone agrees with the 24.9 mV of the aggressor run's own VDD node, and with the system bench, whose VDD also carries the regulator and the driver. Most of the output ripple sits at 100 MHz and its harmonics, where the loop is open in both ranges. There the rejection is the split between the pass array's VDD-to-VOUT capacitance and the output node, with the pass gates' imperfect following of VDD, and the heavy range has more of both, so it passes more of the aggressor than the light range. The system bench's highest VOUT comes 14 ns after its start, so its whole-run figure holds the start. The light loop crosses near 60 kHz, so the start has not fully settled by 0.5 µs either, and this residue and the dropped lines above 1 GHz were not separated in the 0.43 mV between the settled transistor figure and the model.

## 7 Light crossover and its planted fault

The light loop must close well below the light output pole, so that the pass array and the output capacitor add little phase at the crossover. The bench prints the light loop's crossover (light_fu_khz), its margin (light_pm_deg) and the light output pole (light_pole_khz), the −3 dB frequency of Z, all at no load and 400 mV. The project's own row model_light_crossover holds the crossover to at most 40 kHz at the four sign-off corners. That bound lies at 0.4 of the lowest light output pole of the four corners and about 1.7 times the highest crossover. The table gives the figures of `signoff sim signoff/wavrail.toml model --samples 0` (model against the extracted core) on the circuit with the loop repair of Design failures, entry 17.

| Figure, light, no load, 400 mV | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 | ff_1v32_m40 |
|---|---|---|---|---|
| Loop crossover | 10.6 kHz | 9.8 kHz | 10.3 kHz | 23.0 kHz |
| Phase margin | 79.7° | 79.8° | 80.9° | 70.9° |
| Output pole | 117.0 kHz | 99.7 kHz | 140.5 kHz | 120.6 kHz |
| Amplifier gain-bandwidth | 2.08 kHz | 1.52 kHz | 2.41 kHz | 3.69 kHz |

After the offset repair (Design failures, entry 19) the clean-clone CI run at commit 78493d8 gave the light crossover as 10.6, 9.8, 10.2 and 23.0 kHz at the four corners, and model_agreement 0.0095 dB at worst (ss_1v08_m40). With the DC sink load and the heavy loop of Design failures, entry 20, `signoff run signoff/wavrail.toml` on commit 201a863 gave the same light crossovers (10.6, 9.8, 10.2 and 23.0 kHz) and model_agreement 0.0082 dB at worst (ss_1v08_m40).

tests/faults/bias_light_leg_short.patch is a deliberate test bug: the light tail leg of wr_bias is drawn 3.5 µm long instead of 35 µm. wr_bias stays a schematic, so the patch reaches every simulation. Its [[fault]] entry expects spec:model_light_crossover to fail. With the patch applied to a copy of the tree, the same command gave the figures below (model against the extracted core, after the core decks start their operating point at the setting; Design failures, entry 18). The row fails at all four corners.

| Figure, light, no load, 400 mV, patched | tt_1v20_27 | ss_1v08_m40 | ff_1v32_85 | ff_1v32_m40 |
|---|---|---|---|---|
| Loop crossover | 59.5 kHz | 51.0 kHz | 63.8 kHz | 104.6 kHz |
| Phase margin | 52.6° | 54.4° | 54.1° | 35.7° |
| Output pole | 117.5 kHz | 100.0 kHz | 142.1 kHz | 121.0 kHz |
| Amplifier gain-bandwidth | 13.2 kHz | 9.0 kHz | 16.8 kHz | 22.3 kHz |

## 8 Scope

The model is linear about each operating point and holds only at the four points that it is fitted at. Its noise leaves out the pass array, the bleed and the load sink, and its random offset counts the input pair alone. The ripple bench has no row, is not run in CI, and was run at tt_1v20_27 only. The fault's table above comes from `signoff sim` on a patched copy of the tree; the whole `signoff run` of the clean-clone CI run at commit a19f550 ran the same fault in its faults check, which caught it.
