* ------------------------------------------------------------------------------
* wr_slice.spice -- one pass slice with gate switch
* ------------------------------------------------------------------------------

.subckt wr_slice VDD VSS VG VOUT EN ENB

* Pass device
XMP  VOUT GATE VDD  VDD sg13_lv_pmos w=120u l=0.3u  ng=20 ad=22.8p as=24.6p pd=128u  ps=140u   ; 0.3 um for r_o, 1.8 mA at V_SG 0.78 V, V_SD 0.45 V in ss cold

* Gate switch
XMTN GATE EN   VG   VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; gate pole far above the loop
XMTP GATE ENB  VG   VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; passes VG near VDD
XMTI GATE EN   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; tie holds the slice off

.ends wr_slice
