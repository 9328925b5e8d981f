* ------------------------------------------------------------------------------
* wr_txdrv.spice -- 2 mA current-mode serial driver on VDRV
* ------------------------------------------------------------------------------

* The outputs sit only 25 to 75 mV below VDRV, so the switch that is on works
* in triode as a plain switch and leaves the tail about 0.27 V at ss, -40 C.
* The tail and its diode are stacks of four 0.5 um segments for r_o.

.subckt wr_txdrv VDRV VDD VSS DATA

* ------------------------------------------------------------------------------
* Predriver
* ------------------------------------------------------------------------------

* Each gate is the OR of the data and a copy two stages later, so the switch
* that turns on does so before the other turns off. A gap with both switches
* off would drop the tail out of saturation and kick the VDRV current.

XPD1  DA    DATA  VDD VSS sg13g2_inv_1                ; delay line
XPD2  DB    DA    VDD VSS sg13g2_inv_1                ; delay line
XPD3  DC    DB    VDD VSS sg13g2_inv_1                ; delay line
XPD4  DD    DC    VDD VSS sg13g2_inv_1                ; delay line
XPNT  XT    DB    DD    VDD VSS sg13g2_nor2_1         ; low while either true copy is high
XPNC  XC    DA    DC    VDD VSS sg13g2_nor2_1         ; low while either complement copy is high
XPGT  GT    XT    VDD VSS sg13g2_inv_8                ; drives the OUTN switch
XPGC  GC    XC    VDD VSS sg13g2_inv_8                ; drives the OUTP switch

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------

* The reference is 102 uA rather than 100 uA because the diode sits near 0.39 V
* and the tail near 0.3 V. That puts the tail at 2.0 mA at tt.

IREF  VDD   NB    102u
XMD1  NB    NB    ND1   VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; 1/20 of the tail
XMD2  ND1   NB    ND2   VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; stack segment
XMD3  ND2   NB    ND3   VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; stack segment
XMD4  ND3   NB    VSS   VSS sg13_lv_nmos w=80u l=0.5u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; stack segment
XCB   NB    VSS   cap_cmim w=36.5u l=36.5u            ; 2 pF holds the bias against tail kicks

* ------------------------------------------------------------------------------
* Tail and switches
* ------------------------------------------------------------------------------

XMT1  TAIL  NB    NT1   VSS sg13_lv_nmos w=1.6m l=0.5u ng=320 ad=3.04e-10 as=3.055e-10 pd=1.722e-3 ps=1.732e-3 ; V_dsat near 0.12 V at 2 mA
XMT2  NT1   NB    NT2   VSS sg13_lv_nmos w=1.6m l=0.5u ng=320 ad=3.04e-10 as=3.055e-10 pd=1.722e-3 ps=1.732e-3 ; stack segment
XMT3  NT2   NB    NT3   VSS sg13_lv_nmos w=1.6m l=0.5u ng=320 ad=3.04e-10 as=3.055e-10 pd=1.722e-3 ps=1.732e-3 ; stack segment
XMT4  NT3   NB    VSS   VSS sg13_lv_nmos w=1.6m l=0.5u ng=320 ad=3.04e-10 as=3.055e-10 pd=1.722e-3 ps=1.732e-3 ; stack segment
XSN   OUTN  GT    TAIL  VSS sg13_lv_nmos w=80u l=0.13u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; 50 mV on-drop at 2 mA
XSP   OUTP  GC    TAIL  VSS sg13_lv_nmos w=80u l=0.13u ng=16 ad=1.52e-11 as=1.67e-11 pd=8.608e-05 ps=9.668e-05 ; 50 mV on-drop at 2 mA

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

XRP   VDRV  OUTP  VSS rppd w=10u l=1.656u b=0         ; 50 Ohm pull-up
XRN   VDRV  OUTN  VSS rppd w=10u l=1.656u b=0         ; 50 Ohm pull-up
XRT   OUTP  OUTN  VSS rppd w=10u l=3.581u b=0         ; 100 Ohm far-end termination
XCP   OUTP  VSS   cap_cmim w=18.2u l=18.2u            ; 0.5 pF pad and line
XCN   OUTN  VSS   cap_cmim w=18.2u l=18.2u            ; 0.5 pF pad and line
.ends wr_txdrv
