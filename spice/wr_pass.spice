* ------------------------------------------------------------------------------
* wr_pass.spice -- sixteen pass slices and heavy-range bleed
* ------------------------------------------------------------------------------

.subckt wr_pass VDD VSS VG VOUT ON ONB HV HVB

* Light slices
X0  VDD VSS VG VOUT ON ONB wr_slice
X1  VDD VSS VG VOUT ON ONB wr_slice

* Heavy slices
X2  VDD VSS VG VOUT HV HVB wr_slice
X3  VDD VSS VG VOUT HV HVB wr_slice
X4  VDD VSS VG VOUT HV HVB wr_slice
X5  VDD VSS VG VOUT HV HVB wr_slice
X6  VDD VSS VG VOUT HV HVB wr_slice
X7  VDD VSS VG VOUT HV HVB wr_slice
X8  VDD VSS VG VOUT HV HVB wr_slice
X9  VDD VSS VG VOUT HV HVB wr_slice
X10 VDD VSS VG VOUT HV HVB wr_slice
X11 VDD VSS VG VOUT HV HVB wr_slice
X12 VDD VSS VG VOUT HV HVB wr_slice
X13 VDD VSS VG VOUT HV HVB wr_slice
X14 VDD VSS VG VOUT HV HVB wr_slice
X15 VDD VSS VG VOUT HV HVB wr_slice

* Bleed
XRB  VOUT BLEED  VSS rppd w=10u l=6.65u b=0                                               ; one 180 ohm leg, 3.3 mA at 600 mV, holds Z as the slices' r_o rises; 6.3 um passed 3.5 mA typical
XMB  BLEED  HV VSS VSS sg13_lv_nmos w=80u l=0.13u ng=8 ad=15.2p as=18.2p pd=83u ps=104u  ; about 8 ohm on

.ends wr_pass
