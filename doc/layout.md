# Drawn core

The core wr_core holds the error amplifier wr_ota and the pass array wr_pass with its bleed. It is drawn by one Magic Tcl script, layout/wr_core.tcl, which places the kit's generated devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and draws every wire between them. The sizes that follow the schematics (pass device, Rz, Miller units, bleed) are named once in a table at the top of the script, so a size change in spice/ is one edit there. The output capacitor wr_cout stays outside the core.

![wr_core layout](wr_core_layout.png)

The picture is drawn from build/layout/wr_core.gds by `make layout-png`; it shows the layout of the commit it belongs to and carries no simulation figure.

## 1 Floorplan

The amplifier sits on top. Its NMOS devices form one row and its PMOS devices a second row above it, with a channel of Metal4 tracks between them, one track a net. Devices below the channel reach their tracks on Metal3, devices above it on Metal5, and each device's fingers are strapped on Metal2. Every device has its own guard ring, tied to VSS (substrate) or VDD (well).

The pass row lies below the amplifier: sixteen instances of one slice cell in a single row. A slice holds its gate switches in a row at the bottom, a channel with the VSS, VG, VDD and GATE tracks, and the pass device above it, 20 fingers of 6 um by 0.3 um (w=120u, l=0.3u, ng=20 as in spice/wr_slice.spice). The pass device's Metal2 source and drain straps, the VOUT strap on Metal3, the VDD strap on TopMetal1 and the VOUT strap on TopMetal2 run the full width of the slice, so the sixteen slices join by abutment. VG comes down on Metal5 from the amplifier's track to the row's VG track at the middle of the row, passing over the NMOS row, and the VDD and VOUT pins sit at the middle of their straps, so the two halves of the row see the same wiring. Control lines leave every slice on Metal5 stubs at its bottom edge. The top cell labels each slice's gate net with the schematic's name (xpass.x0.gate to xpass.x15.gate), so the extracted netlist names them xpass_x0_gate to xpass_x15_gate and a bench can read every pass gate on the drawn core. These labels have no pin shape and make no port.

A continuous substrate ring (0.6 um of p+ diffusion with a row of contacts and Metal1) surrounds the pass row and its control buses, and is tied to VSS where the row's VSS feed crosses it. An N-well ring (0.6 um of n+ tap in 2 um of N-well) surrounds it 2.5 um further out, tied to VDD where the row's VDD feed crosses it. The supply, control and VG wires cross both rings on Metal4 and above.

The bleed, one rppd leg of 10 um by 6.65 um above its switch (8 fingers of 10 um by 0.13 um), sits in a cell of its own at the left end of the pass row, beyond the amplifier's risers. Its resistor takes VOUT from the TopMetal2 strap, which is extended over the risers to it. Its switch returns to VSS on its own Metal2 strap, 4.5 um wide, which joins the amplifier's VSS riser only at the riser's foot, and that joint is the VSS pin. Its gate hangs on the HV bus. The amplifier's ground therefore carries no bleed current.

The Miller units (57.7 um by 57.7 um, cap_cmim drawn with `wmax 75 lmax 75`) form one array of two rows beside the amplifier and the pass row. The light units (CL) fill the bottom row and the heavy units (ZC) the top row, three each. Their bottom plates are bridged on Metal5 into the node X, and all three nets leave on the array's left edge.

## 2 Matching

Both input pairs, the NMOS mirrors of both sections and the PMOS mirrors of both sections are split in halves and placed A B B A, with one dummy of the same size at each end of each group. The heavy section's output halves return through source switches (N6S, P8S) that cut them from X in the light range, and the diode halves through always-on copies of those switches (N3S, P7S), each placed beside its switch in the same row. Each group is contiguous at one gap, so the centroids of its halves coincide. In the light NMOS mirror, for example, the halves of N3L, N6L, N4L and N5L sit at 24.32 um pitch between DNL1 and DNL2, with every centroid at the group's centre (placements in build/layout/magic/wr_core.mag from `make core`). The dummies have drain, gate, source and body on the supply of their type, so the comparison drops them. The tail mirrors sit side by side. The sixteen slices are identical instances in one row, and the Miller units are identical instances in one array.

## 3 Load path

The load path carries up to 26 mA from the VDD pin through the pass devices to the VOUT pin (20 mA of load, the bleed and margin) and up to 4 mA from VOUT through the bleed to the VSS pin. Every wire of it on Metal1 to Metal5 is at least 1 um wide per milliampere it carries, every via array has at least one cut per 0.2 mA, and the drops from the VDD pin to the farthest pass source and from the farthest pass drain to the VOUT pin stay under 10 mV each at 26 mA. Each slice is wired as the table below gives.

| Part | Drawn |
|---|---|
| Source finger | two cuts a level from Via1 to Via4, a 0.5 um Metal5 drop, two TopVia1 cuts into the VDD strap |
| Drain finger | two cuts of Via1 and of Via2, a 0.5 um Metal3 drop into the VOUT strap |
| VOUT feeds, two a slice | 16 cuts of Via3 and of Via4, 9 of TopVia1 and 9 of TopVia2 each |
| Straps | VDD on TopMetal1 8 um wide, VOUT on TopMetal2 8 um wide over a 4 um Metal3 strap |
| Bleed | 24 Via1 cuts on the resistor's head, 25 cuts on every level from Via2 to TopVia2 |

The rule script (`make rules`) measures the path on the GDS. It solves the net of each pin as a resistor network, from the pin text to the contacts of the pass devices or the bleed, with the kit's nominal sheet and cut resistances, and holds every piece of wire and every via array to its own current. Metal over a device's diffusion is the device's own and is held to the cut rule only. The table below gives its figures for this layout from `make rules`. The wire and the via array named are those with the least margin for their current.

| Path | Current | Wire with least margin | Via array with least margin | Drop |
|---|---|---|---|---|
| VDD pin to pass sources | 26 mA | 0.50 um Metal5 for 0.18 mA | 2 TopVia1 cuts for 0.21 mA | 5.14 mV |
| Pass drains to VOUT pin | 26 mA | 0.50 um Metal3 for 0.39 mA | 9 TopVia2 cuts for 1.19 mA | 4.02 mV |
| VOUT pin to the bleed | 4 mA | 0.29 um Metal1 for 0.11 mA | 24 Via1 cuts for 4.0 mA | 7.22 mV |
| Bleed to VSS pin | 4 mA | 4.50 um Metal2 for 4.0 mA | 25 Via2 cuts for 4.0 mA | 4.18 mV |

The drop limit applies to the VDD and VOUT paths only. Extraction keeps capacitance only, so no bench sees these drops.

## 4 Checks

The targets below build the core and check it, and each writes under build/.

| Target | What it does |
|---|---|
| `make core` | runs layout/wr_core.tcl in Magic and writes build/layout/magic/wr_core.mag with its cells and build/layout/wr_core.gds |
| `make drc` | the kit's KLayout deck on one thread without the density rules; fails on any error |
| `make lvs` | flat extraction in Magic and netgen against spice/wr_core.spice and the blocks below it, with the kit's setup and layout/lvs_setup.tcl; fails on any pin, device, property or setup error |
| `make pex` | flat extraction with wire capacitance into build/pex/wr_core.spice |
| `make rules` | scripts/rules.py on the GDS: LU.b, the wide-metal spacing rules and the load path |
| `make rules-test` | the rule script's known cases in tests/cases/ |
| `make layout-png` | the picture above |

In the flat copy that `make lvs` extracts, only a text on a pin shape of its metal stays in the top cell, because Magic makes every text of a flat GDS a port once the devices' texts are gone. The schematic holds every device as it is drawn, so each half of a split pair or mirror is its own instance with the drawn finger width. The kit's netgen setup lets parallel devices combine by adding their widths, which would let a finger drawn at another width pass, so layout/lvs_setup.tcl lets MOS devices combine only at equal finger width and length and compares how many combined. netgen reads no finger count, so scripts/fingers.py writes the LVS copy of the schematic with each device of ng fingers as ng parallel devices of w/ng (m=ng), and a 20-finger pass device still matches its one schematic line. tests/test_lvs.py runs `make lvs` on a copy of the sources as drawn, with the planted size slip of tests/cases/lvs_size_slip.patch (half of N3L drawn 2 um wide in place of 4 um), and with the planted finger-width slip of tests/cases/lvs_finger_slip.patch (the same half drawn as two fingers of 2 um), and both slips must fail. The test also requires the finger-width slip to match under the kit's setup alone, so it keeps testing the rule of layout/lvs_setup.tcl. Capacitors and resistors still combine by the kit's rules. `signoff extract signoff/wr_core.toml wr_core` runs the sign-off match in seconds, and `signoff run signoff/wr_core.toml` runs every check of the core, including the supply rejection row on the extracted core.

The rppd generator leaves out EXTBlock (111/0). The script writes each generated resistor to GDS, adds the layer with scripts/extblock.py and reads the cell back read-only, so Magic writes it out unchanged.

## 5 Results

The figures of this section come from the runs named beside them, on the layout of this commit; the rows of `signoff run signoff/wr_core.toml` come from the clean-clone CI run at commit 78493d8.

| Check | Result | Run |
|---|---|---|
| Size | 636.9 um by 126.7 um (80,662 um2) | `make core` (bounding box in its log) |
| DRC | 0 errors | `make drc` |
| LVS | match | `make lvs` (netgen), and the lvs check of `signoff run signoff/wr_core.toml` |
| LU.b, wide-metal spacing and load path | 0 violations | `make rules` |
| Rule script cases, LVS test | 17 and 4 passed | `pytest tests/test_rules.py tests/test_lvs.py` |
| Supply rejection at 100 kHz, heavy, 10 mA, extracted core | 37.8 dB at ss_1v08_m40 (49.0 dB best, at ff_1v32_m40), against at least 24 dB | `signoff run signoff/wr_core.toml`, row core_psrr_100k |
| Planted layout fault core_pair_gate_swap | caught by lvs | `signoff run signoff/wr_core.toml`, faults check |
| Sign-off of the core | SIGNOFF PASS | `signoff run signoff/wr_core.toml` |
