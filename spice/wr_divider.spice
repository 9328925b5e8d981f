* ------------------------------------------------------------------------------
* wr_divider.spice -- feedback divider with tap mux
* ------------------------------------------------------------------------------

.subckt wr_divider TOP FB SEL0 SEL1 SEL2 SEL3 SEL4 SELB0 SELB1 SELB2 SELB3 SELB4 VDD VSS

* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------

* The string counts 990 parts from VSS to TOP. The lengths were solved for a
* 4 um wide string, with the 8.75 ohm head that the kit adds at each end of a
* 4 um rppd counted in every device, so that a 55-part unit is 21.16 um and
* each short segment is one device cut so that body and heads make its share.
* The kit scales body and heads alike with 1/W, so the string is drawn 7 um
* wide on the same lengths with the same ratios, about 14.3 kohm in all. Its
* 42 uA at 600 mV are the light range's minimum load, which holds the pass
* stage's gain down where the load is a few hundred microamperes.

* 330 parts, VSS to tap4
XRB1  VSS   nb1   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRB2  nb1   nb2   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRB3  nb2   nb3   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRB4  nb3   nb4   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRB5  nb4   nb5   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRB6  nb5   tap4  VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit

* 30, 36, 44 and 55 parts between the taps
XRS3  tap4  tap3  VSS  rppd  w=7u  l=11.42u   b=0  ; 30 parts with heads
XRS2  tap3  tap2  VSS  rppd  w=7u  l=13.755u  b=0  ; 36 parts with heads
XRS1  tap2  tap1  VSS  rppd  w=7u  l=16.875u  b=0  ; 44 parts with heads
XRS0  tap1  tap0  VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit

* 495 parts, tap0 to TOP
XRT1  tap0  nt1   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRT2  nt1   nt2   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRT3  nt2   nt3   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRT4  nt3   nt4   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRT5  nt4   nt5   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRT6  nt5   nt6   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRT7  nt6   nt7   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRT8  nt7   nt8   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit
XRT9  nt8   TOP   VSS  rppd  w=7u  l=21.16u   b=0  ; 55-part unit

* ------------------------------------------------------------------------------
* Tap mux
* ------------------------------------------------------------------------------

* 400 mV, 495/990
XMN0  tap0  SEL0   FB  VSS  sg13_lv_nmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; carries no DC, long L for off leakage
XMP0  tap0  SELB0  FB  VDD  sg13_lv_pmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; nearly off at 200 mV, kept small

* 450 mV, 440/990
XMN1  tap1  SEL1   FB  VSS  sg13_lv_nmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; carries no DC, long L for off leakage
XMP1  tap1  SELB1  FB  VDD  sg13_lv_pmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; nearly off at 200 mV, kept small

* 500 mV, 396/990
XMN2  tap2  SEL2   FB  VSS  sg13_lv_nmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; carries no DC, long L for off leakage
XMP2  tap2  SELB2  FB  VDD  sg13_lv_pmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; nearly off at 200 mV, kept small

* 550 mV, 360/990
XMN3  tap3  SEL3   FB  VSS  sg13_lv_nmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; carries no DC, long L for off leakage
XMP3  tap3  SELB3  FB  VDD  sg13_lv_pmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; nearly off at 200 mV, kept small

* 600 mV, 330/990
XMN4  tap4  SEL4   FB  VSS  sg13_lv_nmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; carries no DC, long L for off leakage
XMP4  tap4  SELB4  FB  VDD  sg13_lv_pmos  w=0.5u  l=0.5u  ng=1  ad=0.09p  as=0.09p  pd=1.36u  ps=1.36u  ; nearly off at 200 mV, kept small

.ends wr_divider
