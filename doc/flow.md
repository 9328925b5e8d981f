# Control logic flow

The control logic wr_ctrl decodes EN, RANGE and LEVEL into on, hv, sel[4:0] and their complements. It holds no register, so it is placed and routed as a small block of kit standard cells and timed against a virtual clock. scripts/flow.sh runs it through the stock OpenROAD flow scripts of the tool installation (`$FLOW_HOME`, platform ihp-sg13g2) from rtl/wr_ctrl.sv to a routed GDS, then times the routed result with OpenSTA at the slow and the fast corner. `make flow` runs the script, and the sign-off runs it as the command bench flow. Every output of the flow stays in build/flow.

## 1 Flow settings

The design's settings live in flow/wr_ctrl/config.mk and the files beside it. Every other variable keeps the default of the flow or the platform. The table below gives the settings that the design sets.

| Variable | Value | Reason |
|---|---|---|
| PLATFORM | ihp-sg13g2 | |
| VERILOG_FILES | rtl/wr_ctrl.sv | read by the Yosys Verilog front end of the flow |
| SYNTH_KEEP_MODULES | wr_ctrl_decode | each true output stays an inverter of its complement, as in the regulator's own synthesis |
| CORNERS | slow fast | the flow repairs both corners, not one |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | |
| DIE_AREA | 0 0 95 95 (µm) | |
| CORE_AREA | 17.5 17.5 77.5 77.5 (µm) | the platform's power grid needs a core at least 54 µm wide |
| PLACE_DENSITY | 0.60 | |
| MAKE_TRACKS | make_tracks.tcl | Metal1 to Metal5 tracks at 0.48 µm in x and 0.42 µm in y, on the cells' grid |
| FASTROUTE_TCL | fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| PRE_DETAIL_ROUTE_TCL | fill.tcl | fillers placed before detailed routing, so the router sees them |
| NUM_CORES | 2 | |

The flow's own `make lvs` fails as installed and is not used.

## 2 Constraints

flow/wr_ctrl/constraint.sdc times the decoder against a virtual clock of 10 ns. The pins are static, but the clocked logic that shares the 1.2 V rail runs at 100 MHz in the system bench, and a pin written on any edge of such a clock must settle within one cycle. That cycle is far shorter than the microseconds that the regulator's loop takes to follow a change. The constraints are listed below.

| Constraint | Value |
|---|---|
| Virtual clock vclk | 10 ns |
| Input delay, late and early | 3.0 ns and 0 |
| Output delay, late and early | 3.0 ns and 0 |
| Input drive | sg13g2_buf_1 |
| Load on hv | 0.50 pF |
| Load on hvb | 0.20 pF |
| Load on on, onb, sel[4:0] and selb[4:0] | 0.05 pF |
| Derate | 0.95 early, 1.05 late |

The loads are the gate width that each net switches, at 1.5 fF/µm, plus a wire across the drawn core at 0.2 fF/µm. hv switches fourteen pass slices and both bleed legs, about 210 µm of gate. Because the early budgets are zero, the hold slack is the decoder's own shortest path.

## 3 Timing and routing results

The flow bench reads its figures from the routed result, 6_final.v with the wire parasitics that OpenRCX extracts into 6_final.spef. For each corner a separate OpenSTA session loads that corner's library alone, reads the constraints above with their derate, checks that every driver is annotated and every output is timed, and writes the worst paths and report_worst_slack to build/flow/sta. The route figure is the detailed router's final violation count, which must agree with its violation report. A missing or unreadable report fails the bench.

The figures below come from `signoff sim signoff/wavrail.toml flow` on an empty build folder, which ran the whole flow and both timing sessions on two threads in 55 s and 67 s of wall time in two such runs. Both runs gave the same figures.

| Corner | Setup slack | Worst setup path | Hold slack | Worst hold path |
|---|---|---|---|---|
| slow (1.08 V, 125 °C) | 2.346 ns | en to hv | 0.553 ns | level[0] to sel[1] |
| fast (1.32 V, -40 °C) | 3.315 ns | en to hv | 0.230 ns | level[0] to sel[3] |

The bench prints the worst of the two corners, which the specification's rows flow_setup, flow_hold and flow_route judge.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns | 2.346 | at least 0 |
| hold_slack_ns | 0.230 | at least 0 |
| route_violations | 0 | at most 0 |

The flow synthesises rtl/wr_ctrl.sv itself, so its routed netlist (6_final.v) also runs the decoder's testbench and reset test (Control logic, sections 3 and 4) in Icarus with the kit's cell Verilog models, after the timing sessions. The bench prints their counts beside the slack, and a compile or run that fails, or a count that is missing, leaves its figure unprinted and the bench failed. The rows flow_routed_bench and flow_routed_reset, which the project adds to the specification, hold both at zero. `signoff sim signoff/wavrail.toml flow` on an empty build folder ran the flow and both simulations in 53 s and gave the figures below.

| Figure | Value | Limit |
|---|---|---|
| routed_failures | 0 (44016 checks) | at most 0 |
| routed_reset_unknowns | 0 | at most 0 |

On a scratch copy of that routed netlist with the port buffers of sel[3] and sel[4] swapped, the testbench counted 1056 mismatches.

The slowest path takes 1.65 ns through the decoder at the slow corner, most of it in the buffer that drives the 0.5 pF on hv. The flow's own final report, which times both corners in one session, gave the same worst setup slack (2.35 ns). The antenna checker of the flow found no violation.

The kit's minimal KLayout deck that the flow carries (`make drc` in `$FLOW_HOME` with the same variables) was run once on the final GDS outside the bench. It flagged 15 items, all of them density rules (AFil, GFil, M1 to M5 and TopMetal1 to TopMetal2 density) judged over the 95 µm die alone, and no width, spacing or enclosure rule. These rules apply to the whole chip after metal fill, which the flow does not add to this block.

## 4 Area and cells

The routed block is 95 µm by 95 µm (9,025 µm²) with a core of 3,375 µm². It holds 37 standard cells of 301 µm², a utilization of 8.9 %, and 854 fillers. Synthesis gave 18 cells, and the flow added a buffer on every port. The cells of the routed netlist are listed below.

| Cell | Count | Role |
|---|---|---|
| sg13g2_buf_1 | 18 | port buffers |
| sg13g2_buf_2 | 1 | port buffer of hv, sized up by the flow |
| sg13g2_inv_2 | 7 | true outputs |
| sg13g2_inv_1 | 1 | decode |
| sg13g2_nand2_1, sg13g2_nand2b_1 | 3 | decode |
| sg13g2_nand3_1, sg13g2_nand3b_1 | 3 | decode |
| sg13g2_nor2b_1, sg13g2_or2_1, sg13g2_or2_2, sg13g2_mux2_1 | 4 | decode |

![wr_ctrl routed layout](wr_ctrl_layout.png)

The picture is drawn by KLayout from 6_final.gds of the run above (`make flow-png`). The power rings and straps of the platform's grid surround the core, and the logic sits in three small groups near its pins.

## 5 Reuse and limits

The script writes build/flow/flow.done only once the flow has finished. If that stamp is newer than rtl/wr_ctrl.sv, scripts/flow.sh and every file in flow/wr_ctrl, and the routed database is not newer than the stamp, the routed result is reused and only the two timing sessions run (about 1 s). Otherwise build/flow is removed and the flow runs from the start, because the stock Makefile does not track its configuration.

The regulator's benches simulate the netlist of the project's own synthesis (scripts/synth_ctrl.tcl, typical library), not the routed one. That netlist has no port buffers and drives hv from an sg13g2_inv_4, whose Liberty limit at the slow corner is 1.2 pF, above the 0.5 pF estimated above. The routed netlist is simulated in Icarus for its function only, and not in ngspice.
