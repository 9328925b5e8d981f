* ------------------------------------------------------------------------------
* wr_agg.spice -- clk100m logic aggressor and its supply network
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Aggressor
* ------------------------------------------------------------------------------

* A block of readout logic switches about 25 pF per cycle. Cell by cell that is
* thousands of devices and far too slow for the system bench, so the leaf nets
* are kit inverters driving lumped cap_cmim loads that stand for the fan-out and
* wiring they feed. Every extra stage in series adds time points at each edge.

.subckt wr_agg_clk100m VDD VSS CLK

* clock input
XIN   CKIN  CLK   VDD VSS sg13g2_buf_4                ; input buffer, drives the flops and eight leaves

* reset tie
XTIE  RSTB  VDD VSS sg13g2_tiehi                      ; holds RESET_B inactive

* two-stage Johnson counter
XF1   Q1 QN1 CKIN QN2 RSTB VDD VSS sg13g2_dfrbp_1     ; one flop toggles every cycle
XF2   Q2 QN2 CKIN Q1  RSTB VDD VSS sg13g2_dfrbp_1     ; outputs at 25 MHz in quadrature

* clock leaves
XL1   CKL1  CKIN  VDD VSS sg13g2_inv_16               ; leaf driver
XL2   CKL2  CKIN  VDD VSS sg13g2_inv_16               ; leaf driver
XL3   CKL3  CKIN  VDD VSS sg13g2_inv_16               ; leaf driver
XL4   CKL4  CKIN  VDD VSS sg13g2_inv_16               ; leaf driver
XL5   CKL5  CKIN  VDD VSS sg13g2_inv_16               ; leaf driver
XL6   CKL6  CKIN  VDD VSS sg13g2_inv_16               ; leaf driver
XL7   CKL7  CKIN  VDD VSS sg13g2_inv_16               ; leaf driver
XL8   CKL8  CKIN  VDD VSS sg13g2_inv_16               ; leaf driver
XCL1  CKL1  VSS   cap_cmim w=44.7u l=44.7u            ; 3 pF leaf net
XCL2  CKL2  VSS   cap_cmim w=44.7u l=44.7u            ; 3 pF leaf net
XCL3  CKL3  VSS   cap_cmim w=44.7u l=44.7u            ; 3 pF leaf net
XCL4  CKL4  VSS   cap_cmim w=44.7u l=44.7u            ; 3 pF leaf net
XCL5  CKL5  VSS   cap_cmim w=44.7u l=44.7u            ; 3 pF leaf net
XCL6  CKL6  VSS   cap_cmim w=44.7u l=44.7u            ; 3 pF leaf net
XCL7  CKL7  VSS   cap_cmim w=44.7u l=44.7u            ; 3 pF leaf net
XCL8  CKL8  VSS   cap_cmim w=44.7u l=44.7u            ; 3 pF leaf net

* counter buses
XB1   BUS1  Q1    VDD VSS sg13g2_inv_16               ; bus driver
XB2   BUS2  Q2    VDD VSS sg13g2_inv_16               ; bus driver
XCB1  BUS1  VSS   cap_cmim w=51.6u l=51.6u            ; 4 pF bus net
XCB2  BUS2  VSS   cap_cmim w=51.6u l=51.6u            ; 4 pF bus net
.ends wr_agg_clk100m

* ------------------------------------------------------------------------------
* Supply network
* ------------------------------------------------------------------------------

* Package resistance and inductance are plain elements. Neither belongs to the
* die, the kit has no inductor, and 0.2 Ohm is below what rppd draws well.
* The decoupling is 250 cap_cmim units of 8 pF, the largest the kit cell draws.
* With 1 nH it resonates near 112 MHz, close to the clock.

.subckt wr_decap80p PLUS MINUS
XC1   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit, kit maximum
XC2   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
XC3   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
XC4   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
XC5   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
XC6   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
XC7   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
XC8   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
XC9   PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
XC10  PLUS  MINUS cap_cmim w=73u l=72.9u              ; 8 pF unit
.ends wr_decap80p

.subckt wr_supply SRC VDD VSS
RPKG  SRC   PKG   0.2                                 ; package resistance
LPKG  PKG   VDD   1n                                  ; package inductance
XD1   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD2   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD3   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD4   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD5   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD6   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD7   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD8   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD9   VDD   VSS   wr_decap80p                         ; 80 pF bank
XD10  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD11  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD12  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD13  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD14  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD15  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD16  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD17  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD18  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD19  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD20  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD21  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD22  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD23  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD24  VDD   VSS   wr_decap80p                         ; 80 pF bank
XD25  VDD   VSS   wr_decap80p                         ; 80 pF bank
.ends wr_supply
