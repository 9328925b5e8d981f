# wavrail

wavrail is a programmable on-chip linear regulator for the serial output drivers of an image-sensor chip, built on IHP SG13G2 with sg13_lv devices only. It regulates the 1.2 V rail that the readout logic also uses (1.08 to 1.32 V, -40 to 85 C) down to 400 to 600 mV in 50 mV steps from a 200 mV bench reference. A PMOS pass array of sixteen slices is driven by a two-stage Miller amplifier, and a 100 pF MIM capacitor holds the output.

Range selection sets the design apart. In the light range (0 to 2.5 mA) two slices are driven and the amplifier runs on a low-current input section with extra compensation, so that the loop closes between about 10 and 45 kHz over its loads, below the output pole of the lightly loaded output. Source switches cut the heavy section's mirror outputs from the first stage's output in the light range, so that their leakage sets no offset there. In the heavy range (2.5 to 20 mA) all sixteen slices are driven, one 180 ohm bleed leg joins the output, and the loop closes between about 1.5 and 4.1 MHz for supply rejection at 100 kHz. Both crossover ranges are those of the stability bench's load sweep at tt_1v20_27 with the extracted core and a DC sink load, in the CI run named below.

```
 VDD ──────────┬────────────────────────┬────────────────────────────┐
               │                        │                            │
 IBIAS ─► wr_bias ─ tail refs ─► wr_ota ─ VG ─► wr_pass (16 slices, bleed) ─► VOUT ─┬─ wr_cout 100 pF
               ▲                 ▲   ▲  Cc+Rz                ▲                       │
 EN, RANGE,    │                 │   └── FB ◄── tap mux ◄────┴── wr_divider ◄────────┘
 LEVEL[2:0] ► wr_ctrl ─ on, hv, sel ─────────────────────────────────────────────────
 VREF ───────────────────────────┘        wr_core = wr_ota + wr_pass
```

The diagram has no pacing between wr_ctrl and the pass array, because none is built: hv moves the amplifier, the heavy slices and the bleed at once. Three paced handovers were tried on branches handover-attempt1 to handover-attempt3, which are not in the repository; their circuits are not kept, and only their figures stand in Design failures, entries 9, 11 and 12.

## 1 Results

The table below gives the worst figure of every row of the specification and of the rows that the project adds (marked own row). Every figure comes from `signoff run signoff/wavrail.toml` in the clean-clone CI run at commit 6781711, with a DC sink load, wr_core drawn and extracted by Magic (capacitance only) and the other blocks as schematics, each at the worst of the four sign-off corners (tt_1v20_27, ss_1v08_m40, ff_1v32_85 and ff_1v32_m40) unless the row names fewer. The accuracy row includes the 30-sample mismatch run at tt_1v20_27, ss_1v08_m40 and ff_1v32_85, the corners that its row names. The phase margin rows of the specification read each range at its ends, and the two sweep rows read the lowest margin over the loads between them at 400 and 600 mV. The offset rows read FB against VREF with the loop closed and no mismatch. The heavy range's own current is what its bleed, amplifier, bias and divider draw with no external load. Wavrail corner crossings gives the same benches at thirteen crossings of supply, temperature and passives, the design review gives the findings of the reviews with their runs, and the datasheet gives the curves.

| Row | Limit | Result | View | Where | Bench |
|---|---|---|---|---|---|
| Output error before trim, 30 mismatch samples | at most 3 % | 2.07 % | extracted core | ss_1v08_m40 sample 6 | accuracy |
| Load regulation, heavy, 2.5 to 20 mA, 500 mV | at most 8 mV | 0.0992 mV | extracted core | ss_1v08_m40 | loadreg |
| PSRR at DC, heavy, 10 mA | at least 45 dB | 59.9 dB | extracted core | ss_1v08_m40 | psrr |
| PSRR at 100 kHz, heavy, 10 mA | at least 24 dB | 36.3 dB | extracted core | ss_1v08_m40 | psrr |
| Phase margin, light, no load | at least 45 deg | 70.7 deg | extracted core | ff_1v32_m40 | stability |
| Phase margin, light, 2.5 mA | at least 45 deg | 54.4 deg | extracted core | ff_1v32_m40 | stability |
| Phase margin, heavy, 2.5 mA | at least 45 deg | 70.9 deg | extracted core | ss_1v08_m40 | stability |
| Phase margin, heavy, 20 mA | at least 45 deg | 49.9 deg | extracted core | ff_1v32_m40 | stability |
| Lowest phase margin over the light load sweep, 0 to 2.5 mA (own row) | at least 45 deg | 45.4 deg | extracted core | ff_1v32_m40 | stability |
| Lowest phase margin over the heavy load sweep, 2.5 to 20 mA (own row) | at least 45 deg | 49.9 deg | extracted core | ff_1v32_m40 | stability |
| Ground current, light, no load, 600 mV | at most 70 uA | 60.4 uA | extracted core | tt_1v20_27 | iq |
| Systematic offset of the amplifier, light, no load (own row) | at most 0.5 mV | 0.343 mV | extracted core | ff_1v32_85 | offset |
| Systematic offset of the amplifier, heavy, 10 mA (own row) | at most 0.5 mV | 0.230 mV | extracted core | ss_1v08_m40 | offset |
| Heavy range's own current, no external load, 600 mV (own row) | at most 4 mA | 3.63 mA | extracted core | ff_1v32_85 | heavyiq |
| Heavy range's own current at the typical corner (own row) | at most 3.5 mA | 3.34 mA | extracted core | tt_1v20_27 | heavyiq |
| Start-up from a 10 us supply ramp | at most 2000 us | 72.0 us | extracted core | ss_1v08_m40 | startup |
| Deviation while powering the driver under clk100m ripple, typical corner | at most 3 % | 1.35 % | extracted core | tt_1v20_27 | system |
| Deviation while powering the driver under clk100m ripple | at most 3 % | 1.67 % | extracted core | ff_1v32_m40 | system |
| Model against transistors, PSRR at 100 kHz | at most 3 dB | 0.0082 dB | model against extracted core | ss_1v08_m40 | model |
| Light loop crossover of the model, no load (own row) | at most 40 kHz | 23.0 kHz | model against extracted core | ff_1v32_m40 | model |
| Mismatches of the decoder's testbench | 0 | 0 | RTL and gate netlist | Icarus | logic |
| Unknown outputs after reset | 0 | 0 | RTL and gate netlist | Icarus | logic |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | 2.346 ns | routed netlist | slow | flow |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.230 ns | routed netlist | fast | flow |
| Detailed-route violations | 0 | 0 | routed netlist |  | flow |
| Mismatches of the decoder's testbench on the routed netlist (own row) | 0 | 0 | routed netlist | Icarus | flow |
| Unknown outputs after reset on the routed netlist (own row) | 0 | 0 | routed netlist | Icarus | flow |
| PSRR at 1 MHz (stretch, met) | at least 15 dB | 16.9 dB | extracted core | ss_1v08_m40 | psrr |
| Output step on a range change at 2.5 mA (stretch, unmet) | at most 40 mV | 500.1 mV | extracted core | ss_1v08_m40 | rangestep |

That run took 30.8 minutes on 8 cores and 171.6 minutes of CPU time, under the 3 hours that keep CI within its 120 minutes on a 2-core machine. The design review, section 4, gives each bench's time. The drawn core alone is judged by `signoff run signoff/wr_core.toml` (DRC, LVS, extraction, its 100 kHz rejection row, 36.3 dB at ss_1v08_m40 in the same run, and a planted layout fault). Rows not yet met and parts not yet built are listed in signoff/pending, which CI prints.

## 2 Layout

wr_core, the amplifier with the pass array, its switches and the bleed, is drawn by one Magic Tcl script (layout/wr_core.tcl) from the kit's device generators. It measures 636.9 by 126.7 um. The amplifier's input pairs and mirrors are split in halves placed A B B A with a dummy at each end, the sixteen slices stand in one row inside a substrate ring and an N-well ring with VG and VOUT strapped from the middle, the bleed sits at the row's end on its own VSS strap, and the compensation units form one array. The plot below is made by `make layout-png` from the GDS of `make core`. The layout notes give the floorplan, the load path's widths, cuts and drops, the commands and the checks.

![wr_core layout](doc/wr_core_layout.png)

The control decoder wr_ctrl goes through the stock OpenROAD flow on its own (doc/flow.md), and its plot is doc/wr_ctrl_layout.png.

## 3 Use

The commands below build and check the design. `make test` is what CI runs.

| Command | What it does |
|---|---|
| `make typ` | the whole regulator on transistors at tt_1v20_27, five levels in both ranges at both ends of each range |
| `make typ LEVEL=3 RANGE=heavy ILOAD=10m` | one operating point: output, error, ground current and supply current |
| `make corners` | every bench at the four sign-off corners (`VIEW=schematic` simulates the core's schematic instead of its extraction) |
| `make mc` | the accuracy bench over its 30 fixed-seed mismatch samples at each corner (`SEED=N` draws another set) |
| `make core` | the drawn core's GDS from layout/wr_core.tcl |
| `make drc` | the kit's KLayout deck on the core, on one thread |
| `make lvs` | Magic extraction and netgen against the spice/ schematics, which hold every device as drawn; MOS devices combine only at equal finger width and length, and any pin, device or property error fails |
| `make pex` | Magic extraction with wire capacitance |
| `make model CORNER=ss_1v08_m40` | the model fitted from block simulations at one corner, and its agreement with the transistors |
| `make ripple AGG=clk100m` | the model's prediction of the output ripple from the clocked-logic aggressor, beside the transistor ripple |
| `make datasheet` | doc/datasheet.rst and its plots in doc/plots/, checked with docutils |
| `make logic` | the decoder's testbench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the decoder, with its slack and route figures |
| `make rules` | the rule script on the core: LU.b, wide-metal spacing and the load path's widths, cuts and drops |
| `make test` | the decoder, the drawn core and its rule script, pytest (with the LVS test), then `signoff run` on signoff/wr_core.toml and signoff/wavrail.toml |

`make crossings` runs each block's shortest bench once at the thirteen crossings of supply, temperature and passives in crossings/wavrail.toml, outside CI, and writes their tables into doc/crossings.rst; `make margins` runs psrr and stability at the sign-off corners. Both list every run's time and whether its operating points needed ngspice's transient fallback. `make datasheet` reads the specification table and the stability sweep of the last `make test` and the runs of the last `make crossings`, and stops if any of them is missing or older than the design. It reads each figure's view from the netlists that its run recorded.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The Python parts use numpy, scipy, control, spicelib, matplotlib, docutils and pytest, which .ci/run installs with pip into build/venv beside the kit's klayout module, at the versions pinned in requirements.txt. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 4 Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level wavrail.spice |
| rtl/ | the control decoder wr_ctrl in SystemVerilog |
| model/ | the Python model, its fit from block simulations and the measurement code |
| scripts/ | synthesis of the decoder, the flow script, the datasheet generator, the layout's flattening, extraction, rule and plot scripts, and the data pattern generator |
| flow/ | the decoder's configuration and constraints for the stock flow |
| benches/ | plain ngspice decks, one a bench, the bench circuits in benches/lib/, the datasheet's curves in benches/datasheet/ and the decoder's testbenches in benches/rtl/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| layout/ | the Magic script of wr_core and its extraction script |
| tests/ | pytest tests, planted faults in tests/faults/, small layouts and raw files in tests/cases/ |
| doc/ | datasheet, design review, design failures, crossings, layout, model, logic and flow notes |
