* ------------------------------------------------------------------------------
* wr_ota.spice -- two-stage Miller error amplifier, range sections
* ------------------------------------------------------------------------------

.subckt wr_ota VDD VSS VREF FB VG NB TLREF THREF ON ONB HV HVB

* ------------------------------------------------------------------------------
* Light input section
* ------------------------------------------------------------------------------

* Tail
XTLD TLREF TLREF VDD  VDD sg13_lv_pmos w=2u  l=4u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1:1 tail mirror
XTL  TAILL TLREF VDD  VDD sg13_lv_pmos w=2u  l=4u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; light tail, about 0.1 uA at tt
XTLO TLREF ON    VDD  VDD sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off with EN low
XTLH TLREF HVB   VDD  VDD sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off in the heavy range
XTLG TAILL HV    VSS  VSS sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pair held off, no leakage into X

* Pairs and mirrors are written as the layout's halves, because the model's
* current does not scale exactly with width at these narrow widths.

* Input pair
XP1La D1L  VREF  TAILL VDD sg13_lv_pmos w=10u l=2u  ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half of 40 um2 for offset
XP1Lb D1L  VREF  TAILL VDD sg13_lv_pmos w=10u l=2u  ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half of 40 um2 for offset
XP2La D2L  FB    TAILL VDD sg13_lv_pmos w=10u l=2u  ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half of 40 um2 for offset
XP2Lb D2L  FB    TAILL VDD sg13_lv_pmos w=10u l=2u  ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half of 40 um2 for offset

* Mirrors, ratio 1/4 to the output
XN3La D1L  D1L   VSS  VSS sg13_lv_nmos w=4u  l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half of four output units
XN3Lb D1L  D1L   VSS  VSS sg13_lv_nmos w=4u  l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half of four output units
XN6La X    D1L   VSS  VSS sg13_lv_nmos w=1u  l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of 40 um2 for offset
XN6Lb X    D1L   VSS  VSS sg13_lv_nmos w=1u  l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of 40 um2 for offset
XN4La D2L  D2L   VSS  VSS sg13_lv_nmos w=4u  l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half of four output units
XN4Lb D2L  D2L   VSS  VSS sg13_lv_nmos w=4u  l=20u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half of four output units
XN5La D5L  D2L   VSS  VSS sg13_lv_nmos w=1u  l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of 40 um2 for offset
XN5Lb D5L  D2L   VSS  VSS sg13_lv_nmos w=1u  l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of 40 um2 for offset
XP7La D5L  D5L   VDD  VDD sg13_lv_pmos w=1u  l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of 40 um2 for offset
XP7Lb D5L  D5L   VDD  VDD sg13_lv_pmos w=1u  l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of 40 um2 for offset
XP8La X    D5L   VDD  VDD sg13_lv_pmos w=1u  l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of 40 um2 for offset
XP8Lb X    D5L   VDD  VDD sg13_lv_pmos w=1u  l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of 40 um2 for offset

* ------------------------------------------------------------------------------
* Heavy input section
* ------------------------------------------------------------------------------

* Tail
XTHD THREF THREF VDD  VDD sg13_lv_pmos w=8u  l=2u  ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   ; 1:1 tail mirror
XTH  TAILH THREF VDD  VDD sg13_lv_pmos w=8u  l=2u  ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   ; heavy tail, about 3.4 uA at tt
XTHO THREF HV    VDD  VDD sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off in the light range
XTHG TAILH HVB   VSS  VSS sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pair held off, no leakage into X

* Input pair
XP1Ha D1H  VREF  TAILH VDD sg13_lv_pmos w=10u l=1u  ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half, gm sets the heavy crossover
XP1Hb D1H  VREF  TAILH VDD sg13_lv_pmos w=10u l=1u  ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half, gm sets the heavy crossover
XP2Ha D2H  FB    TAILH VDD sg13_lv_pmos w=10u l=1u  ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half, gm sets the heavy crossover
XP2Hb D2H  FB    TAILH VDD sg13_lv_pmos w=10u l=1u  ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half, gm sets the heavy crossover

* Mirrors, ratio 1
XN3Ha D1H  D1H   S3H  VSS sg13_lv_nmos w=1u  l=4u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half, strong inversion, mirror pole near 25 MHz
XN3Hb D1H  D1H   S3H  VSS sg13_lv_nmos w=1u  l=4u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half, strong inversion, mirror pole near 25 MHz
XN6Ha X    D1H   S6H  VSS sg13_lv_nmos w=1u  l=4u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half, strong inversion, mirror pole near 25 MHz
XN6Hb X    D1H   S6H  VSS sg13_lv_nmos w=1u  l=4u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half, strong inversion, mirror pole near 25 MHz
XN4Ha D2H  D2H   VSS  VSS sg13_lv_nmos w=1u  l=4u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half, strong inversion, mirror pole near 25 MHz
XN4Hb D2H  D2H   VSS  VSS sg13_lv_nmos w=1u  l=4u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half, strong inversion, mirror pole near 25 MHz
XN5Ha D5H  D2H   VSS  VSS sg13_lv_nmos w=1u  l=4u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half, strong inversion, mirror pole near 25 MHz
XN5Hb D5H  D2H   VSS  VSS sg13_lv_nmos w=1u  l=4u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half, strong inversion, mirror pole near 25 MHz
XP7Ha D5H  D5H   S7H  VDD sg13_lv_pmos w=4u  l=2u  ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half, driver's current density, so D5H sits at X
XP7Hb D5H  D5H   S7H  VDD sg13_lv_pmos w=4u  l=2u  ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half, driver's current density, so D5H sits at X
XP8Ha X    D5H   S8H  VDD sg13_lv_pmos w=4u  l=2u  ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half, short, mirror pole near 50 MHz
XP8Hb X    D5H   S8H  VDD sg13_lv_pmos w=4u  l=2u  ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half, short, mirror pole near 50 MHz

* Cut from X in the light range. The output halves' sources open and are
* pulled to the far rail, so the terminal at X becomes their source with the
* gate more than 1 V beyond off, and X gains no device or junction. The
* diodes carry the same switch, always on, so the mirrors stay matched.
XN6S S6H   HV    VSS  VSS sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; full gate drive, under 1 mV at 2.5 uA
XN3S S3H   VDD   VSS  VSS sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; copy of XN6S, always on
XN6C S6H   HV    VDD  VDD sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; S6H to VDD in the light range
XP8S S8H   HVB   VDD  VDD sg13_lv_pmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; full gate drive, under 2.5 mV at 2.5 uA
XP7S S7H   VSS   VDD  VDD sg13_lv_pmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; copy of XP8S, always on
XP8C S8H   HVB   VSS  VSS sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; S8H to VSS in the light range

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* Driver
XPD  VG    X     VDD  VDD sg13_lv_pmos w=80u l=0.3u ng=16 ad=15.2p as=16.7p pd=86.1u ps=96.7u ; near weak inversion, so VG follows VDD

* Sink
XNSL VG    NB    VSS  VSS sg13_lv_nmos w=3.2u  l=4u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u   ; 8 uA in both ranges, long for r_o
XNSH VG    NBH   VSS  VSS sg13_lv_nmos w=40u   l=8u ng=4 ad=7.6p  as=10.6p pd=41.5u ps=62.1u   ; about 66 uA more in the heavy range at tt, 8 um for r_o
XNHN NBH   HV    NB   VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; passes NB to the heavy sink
XNHP NBH   HVB   NB   VDD sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; passes NB to the heavy sink
XNHO NBH   HVB   VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the heavy sink off

* Compensation
XRZ  VG    ZC    VSS  rppd w=1u l=12u b=0                                                      ; Rz 3.2 kohm, heavy zero near 4 MHz for phase at 20 mA
XCH1 ZC    X     cap_cmim w=57.7u l=57.7u                                                   ; 5 pF unit, 15 pF in both ranges
XCH2 ZC    X     cap_cmim w=57.7u l=57.7u                                                   ; 5 pF unit, 15 pF in both ranges
XCH3 ZC    X     cap_cmim w=57.7u l=57.7u                                                   ; 5 pF unit, 15 pF in both ranges
XCL0 CL    X     cap_cmim w=57.7u l=57.7u                                                   ; 5 pF unit, 15 pF more in the light range
XCL1 CL    X     cap_cmim w=57.7u l=57.7u                                                   ; 5 pF unit, 15 pF more in the light range
XCL2 CL    X     cap_cmim w=57.7u l=57.7u                                                   ; 5 pF unit, 15 pF more in the light range
XCSN CL    HVB   ZC   VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; light Cc switch
XCSP CL    HV    ZC   VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; light Cc switch
XCLX CL    HV    X    VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; holds the open plate at X, so it joins with little charge

.ends wr_ota
