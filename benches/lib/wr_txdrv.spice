* ------------------------------------------------------------------------------
* wr_txdrv.spice -- 2 mA current-mode serial driver on VDRV
* ------------------------------------------------------------------------------

* The outputs sit only 25 to 75 mV below VDRV, so the switch that is on works
* in triode as a plain switch. It leaves the tail 0.22 V at ss, -40 C, where
* the tail current holds within 1 % down to VDRV = 0.345 V. The tail and its
* diode are stacks of four 0.5 um segments for r_o.

.subckt wr_txdrv VDRV VDD VSS DATA

* ------------------------------------------------------------------------------
* Predriver
* ------------------------------------------------------------------------------

* The gates come from a cross-coupled NAND pair, so the switch that turns on
* does so before the other turns off. A gap with both switches off drops the
* tail out of saturation and kicks the VDRV current. The nand2_2 drive sets the
* gate edges near 0.2 ns, which keeps the charge that C_gd injects into the
* outputs small.

XPI   DN    DATA  VDD VSS sg13g2_inv_2                ; data complement
XPGT  GT    DN    GC    VDD VSS sg13g2_nand2_2        ; rises first on DATA high, drives the OUTN switch
XPGC  GC    DATA  GT    VDD VSS sg13g2_nand2_2        ; rises first on DATA low, drives the OUTP switch

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------

* The reference is 103 uA rather than 100 uA because the diode sits near 0.39 V
* and the tail near 0.27 V. That puts the tail at 2.0 mA at tt.

IREF  VDD   NB    103u
XMD1  NB    NB    ND1   VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; 1/20 of the tail
XMD2  ND1   NB    ND2   VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; stack segment
XMD3  ND2   NB    ND3   VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; stack segment
XMD4  ND3   NB    VSS   VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; stack segment
XCB   NB    VSS   cap_cmim w=36.5u l=36.5u            ; 2 pF holds the bias against tail kicks

* ------------------------------------------------------------------------------
* Tail and switches
* ------------------------------------------------------------------------------

XMT1  TAIL  NB    NT1   VSS sg13_lv_nmos w=1.6m l=0.5u ng=320 ad=3.04e-10 as=3.055e-10 pd=1.722e-3 ps=1.732e-3 ; within 1 % of 2 mA down to V_DS 0.19 V at ss
XMT2  NT1   NB    NT2   VSS sg13_lv_nmos w=1.6m l=0.5u ng=320 ad=3.04e-10 as=3.055e-10 pd=1.722e-3 ps=1.732e-3 ; stack segment
XMT3  NT2   NB    NT3   VSS sg13_lv_nmos w=1.6m l=0.5u ng=320 ad=3.04e-10 as=3.055e-10 pd=1.722e-3 ps=1.732e-3 ; stack segment
XMT4  NT3   NB    VSS   VSS sg13_lv_nmos w=1.6m l=0.5u ng=320 ad=3.04e-10 as=3.055e-10 pd=1.722e-3 ps=1.732e-3 ; stack segment
XSN   OUTN  GT    TAIL  VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05 ; 0.06 to 0.1 V on-drop, small C_gd
XSP   OUTP  GC    TAIL  VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05 ; 0.06 to 0.1 V on-drop, small C_gd

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

XRP   VDRV  OUTP  VSS rppd w=10u l=1.656u b=0         ; 50 Ohm pull-up
XRN   VDRV  OUTN  VSS rppd w=10u l=1.656u b=0         ; 50 Ohm pull-up
XRT   OUTP  OUTN  VSS rppd w=10u l=3.581u b=0         ; 100 Ohm far-end termination
XCP   OUTP  VSS   cap_cmim w=18.2u l=18.2u            ; 0.5 pF pad and line
XCN   OUTN  VSS   cap_cmim w=18.2u l=18.2u            ; 0.5 pF pad and line
.ends wr_txdrv
