# Drawn core

The core wr_core holds the error amplifier wr_ota and the pass array wr_pass. It is drawn by one Magic Tcl script, layout/wr_core.tcl, which places the kit's generated devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and draws every wire between them. The output capacitor wr_cout stays outside the core.

![wr_core layout](wr_core_layout.png)

The picture is drawn from build/layout/wr_core.gds by `make layout-png`; it shows the layout of the commit it belongs to and carries no simulation figure.

## 1 Floorplan

The amplifier sits on top. Its NMOS devices form one row and its PMOS devices a second row above it, with a channel of Metal4 tracks between them, one track a net. Devices below the channel reach their tracks on Metal3, devices above it on Metal5, and each device's fingers are strapped on Metal2. Every device has its own guard ring, tied to VSS (substrate) or VDD (well).

The pass row lies below the amplifier: sixteen instances of one slice cell in a single row. A slice holds its gate switches in a row at the bottom, a channel with the VSS, VG, VDD and GATE tracks, and the pass device (20 fingers of 5 um by 0.15 um) above it. The VSS, VG and VDD tracks, the pass device's Metal2 source and drain straps, the VOUT strap on Metal3, the VDD strap on TopMetal1 and the VOUT strap on TopMetal2 all run the full width of the slice, so the sixteen slices join by abutment. Each slice feeds both top-metal straps at two points of its own. VG comes down from the amplifier's track at the middle of the row, and the VDD and VOUT ports sit at the middle of their straps, so the two halves of the row see the same wiring. Control lines leave every slice on Metal5 stubs at its bottom edge. The top cell labels each slice's gate net with the schematic's name (xpass.x0.gate to xpass.x15.gate), so the extracted netlist names them xpass_x0_gate to xpass_x15_gate and a bench can read every pass gate on the drawn core.

The six 5 pF Miller units (57.7 um by 57.7 um, cap_cmim drawn with `wmax 75 lmax 75`) form one array of two rows and three columns beside the amplifier and the pass row. The light units fill the left column and the heavy ones the other two. Their bottom plates are bridged on Metal5 into the node X, and all three nets leave on the array's left edge.

## 2 Matching

Both input pairs, the NMOS mirrors of both sections and the PMOS mirrors of both sections are split in halves and placed A B B A, with one dummy of the same size at each end of each group. The dummies have drain, gate, source and body on the supply of their type, so the comparison drops them. The tail mirrors sit side by side. The sixteen slices are identical instances in one row, and the Miller units are identical instances in one array.

## 3 Checks

The targets below build the core and check it; each writes under build/.

| Target | What it does |
|---|---|
| `make core` | runs layout/wr_core.tcl in Magic and writes build/layout/magic/wr_core.mag with its cells and build/layout/wr_core.gds |
| `make drc` | the kit's KLayout deck on one thread without the density rules; fails on any error |
| `make lvs` | flat extraction in Magic and netgen with the kit's setup against spice/wr_core.spice and the blocks below it |
| `make pex` | flat extraction with wire capacitance into build/pex/wr_core.spice |
| `make rules` | scripts/rules.py on the GDS: LU.b and the wide-metal spacing rules |
| `make rules-test` | the rule script's known cases in tests/cases/ |
| `make layout-png` | the picture above |

`signoff extract signoff/wr_core.toml wr_core` runs the sign-off match in seconds, and `signoff run signoff/wr_core.toml` runs every check of the core, including the supply rejection row on the extracted core.

The rppd generator leaves out EXTBlock (111/0). The script writes each generated resistor to GDS, adds the layer with scripts/extblock.py and reads the cell back read-only, so Magic writes it out unchanged.

## 4 Results

The figures of this section come from the runs named beside them, on the layout of this commit.

| Check | Result | Run |
|---|---|---|
| Size | 700.7 um by 121.1 um (84,821 um2) | `make core`; signoff's wr_core.area_um2 |
| DRC | 0 errors | `make drc` |
| LVS | match | `make lvs` (netgen), and the lvs check of `signoff run signoff/wr_core.toml` |
| LU.b and wide-metal spacing | 0 violations | `make rules` |
| Supply rejection at 100 kHz, heavy, 10 mA, extracted core | 41.5 dB at ss_1v08_m40 (51.6 dB best), against at least 24 dB | `signoff run signoff/wr_core.toml`, row core_psrr_100k |
| Planted layout fault core_pair_gate_swap | caught by lvs | `signoff run signoff/wr_core.toml`, faults check |
| Sign-off of the core | SIGNOFF PASS | `signoff run signoff/wr_core.toml` |
