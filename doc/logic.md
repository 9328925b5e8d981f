# Control logic

wr_ctrl decodes the static pins EN, RANGE and LEVEL[2:0] into the levels that run the regulator: on for the bias and the pass gates, hv for the amplifier's range, the heavy slices and the bleed, and sel[4:0] for the divider's tap mux. Every output comes with its complement (onb, hvb, selb[4:0]), because the switches that they drive need both polarities. The decoder is combinational and holds no state, so a change of RANGE moves the amplifier, the heavy slices and the bleed at once. rtl/wr_ctrl.sv is synthesised by Yosys to 17 kit cells (136.1 µm² in the typical Liberty), and each true output is one inverter behind its complement. The inverter that drives hv is an sg13g2_inv_4, because hv carries about 0.5 pF across the drawn core (the bleed switches, the gate switches of fourteen slices and the amplifier's range switches), above the 0.3 pF that sg13g2_inv_1 may drive in the slow Liberty.

## 1 Function

The decoder follows the table below. Codes 5 to 7 of LEVEL are not settings of their own and select the 400 mV tap. With EN low every output is at its off level, whatever RANGE and LEVEL are. The complements onb, hvb and selb[4:0] are the inverse of the columns shown.

| EN | RANGE | LEVEL[2:0] | on | hv | sel[4:0] | Setting |
|---|---|---|---|---|---|---|
| 0 | any | any | 0 | 0 | 00000 | off |
| 1 | r | 0 | 1 | r | 00001 | 400 mV |
| 1 | r | 1 | 1 | r | 00010 | 450 mV |
| 1 | r | 2 | 1 | r | 00100 | 500 mV |
| 1 | r | 3 | 1 | r | 01000 | 550 mV |
| 1 | r | 4 | 1 | r | 10000 | 600 mV |
| 1 | r | 5, 6, 7 | 1 | r | 00001 | 400 mV |

## 2 Netlists

`make ctrl` runs scripts/synth_ctrl.tcl in Yosys once. It writes the gate netlist build/rtl/wr_ctrl.v and, by Yosys' write_spice, the subcircuit build/spice/wr_ctrl.spice that every deck simulates. The kit's cell SPICE is loaded by the deck, not by the subcircuit. The subcircuit's pins are given below in their order, with the supplies first, so that no supply node sits at the end of a long card.

| Order | Pins |
|---|---|
| 1 and 2 | VDD, VSS |
| 3 to 7 | EN, RANGE, LEVEL0, LEVEL1, LEVEL2 |
| 8 to 11 | ON, ONB, HV, HVB |
| 12 to 21 | SEL0 to SEL4, SELB0 to SELB4 |

The cells and their connections are the same as those of the earlier netlist, which a Python script had written from the gate netlist, and only the order of the cards and the names of three inner nets differ. Two benches of the whole regulator, the three benches that hold an instance of wr_ctrl of their own, and the drawn core's rejection bench were run before and after the change at tt_1v20_27, with the extracted core and no mismatch, and gave the results below.

| Bench | Before | After |
|---|---|---|
| typ (level 3, heavy, 10 mA) | VOUT 549.05 mV, error −0.17321 %, ground 5718.4 µA, supply 15.744 mA | the same |
| loadreg | VOUT 499.17 mV at 2.5 mA and 499.11 mV at 20 mA, regulation 0.055596 mV | the same |
| stability | phase margin 63.14, 66.796, 63.107 and 50.429 deg (light no load, light full, heavy minimum, heavy full) | the same |
| psrr_open | add_100k_db −20.757 to −16.617 dB, t_100k_db 25.683 to 29.001 dB | the same in the printed digits, a change in the sixth digit of the full values |
| psrr_follow | zr_100k_db −18.073 to −14.902 dB, vout_shift_mv 0.000252237 mV at 400 mV | the same but vout_shift_mv, 0.000252193 mV at 400 mV |
| psrr of signoff/wr_core.toml | dc_db 69.155 dB, f100k_db 45.536 dB, f1m_db 24.462 dB | the same in the printed digits, a change in the sixth digit of the full values |

The typ run was `signoff sim signoff/wavrail.toml typ --corner tt_1v20_27 --samples 0 --at level=3 --at heavy=1 --at iload=10m`, the core's `signoff sim signoff/wr_core.toml psrr --corner tt_1v20_27 --samples 0`, and the others `signoff sim signoff/wavrail.toml BENCH --corner tt_1v20_27 --samples 0`. The differences in the three rejection benches lie within the solver's tolerance (reltol 1e-4), which the new order of the cells can move.

The hv inverter was then taken at four times the width. The typ run above gave the same figures again (549.05 mV, −0.17321 %, 5718.4 µA, 15.744 mA), and the other benches were not rerun for it.

## 3 Testbench

benches/rtl/wr_ctrl_tb.sv drives wr_ctrl and compares it with a reference model of the function in section 1, written from the output setting of each LEVEL code. It applies the sequences below, and after every input change it waits 1 ns and checks each of the fourteen outputs against the model and each of the seven pairs for two known, opposite levels.

| Sequence | Input changes |
|---|---|
| every combination of EN, RANGE and LEVEL[2:0] | 32 |
| every ordered pair of two different input states, applied as its first state and then its second, which holds each range change both ways at every level and EN changing together with RANGE | 1984 |
| at every level and in both directions, EN falling 1 ns after RANGE and in the same time step as RANGE | 80 |

A mismatch is counted and the run goes on. The first 20 are printed, and the count is printed once at the end as `failures = N`. The decoder has no sequencer, so the range handovers are the input changes above.

## 4 Reset test

At power-up the chip holds EN low while RANGE and LEVEL are still unknown. benches/rtl/wr_ctrl_reset_tb.sv starts with EN at 0 and the other inputs at X, and 1 ns later counts every output bit that is X or Z. It prints `reset_unknowns = N`.

## 5 Runs

benches/rtl/logic.sh compiles and runs both testbenches in Icarus Verilog 13.0 (`iverilog -g2012`), once on the RTL and once on the gate netlist with the kit's cell Verilog models. Each run goes through benches/rtl/testbench.sh, which the flow bench also uses on the routed netlist. logic.sh prints the sum over both views of each figure, and fails if a compile or a run fails or a figure is missing. It is the logic bench of signoff/wavrail.toml, which has no process corner, so its rows are judged at tt_1v20_27 alone. `make logic` builds the netlists and runs the same script. The results of `signoff sim signoff/wavrail.toml logic` are given below.

| Figure | RTL | Gate netlist | Printed | Row |
|---|---|---|---|---|
| Checks | 44016 | 44016 | | |
| Mismatches | 0 | 0 | logic.failures = 0 | logic_bench, met |
| Unknown output bits in reset | 0 | 0 | logic.reset_unknowns = 0 | logic_reset, met |

The planted fault ctrl_level_taps_swapped swaps the tap codes of LEVEL 3 and 4. On a scratch copy with the patch applied and `make ctrl` rerun, the same command printed logic.failures = 2112 (1056 in each view) and logic.reset_unknowns = 0, and the logic_bench row was missed. The copy without the patch printed 0 and 0. A second scratch change, not kept, took EN out of hv, and the reset test then counted 4 unknown bits (hv and hvb in each view).

The routed netlist of the stock OpenROAD flow runs the same two testbenches in the flow bench (Control logic flow, section 3).
