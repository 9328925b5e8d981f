* ------------------------------------------------------------------------------
* wr_bias.spice -- bench-current mirror with range legs
* ------------------------------------------------------------------------------

.subckt wr_bias VDD VSS IBIAS TLREF THREF ON ONB HV HVB

* Reference diode
* The diode sits on the pin with no switch in series, so the pin never rises
* above one V_GS during a supply ramp. With EN low the pin is shorted instead.
XMD  IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u   l=4u    ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  ; W/L of 1 is the unit for every leg
XMPD IBIAS ONB  VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  ; sinks the bench current with EN low

* Light tail leg
XML  TLREF IBIAS SL    VSS sg13_lv_nmos w=0.3u l=35u   ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; about 0.1 uA, light crossover under 70 kHz at every load cold
XMLS SL    HVB  VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  ; leg off in the heavy range

* Heavy tail leg
XMH  THREF IBIAS SH    VSS sg13_lv_nmos w=1.44u l=4u   ng=1 ad=0.49p  as=0.49p  pd=3.36u ps=3.36u  ; about 3.4 uA, crossover 8 MHz at 20 mA fast cold for 50 deg; more costs margin, less psrr_1m slow cold
XMHS SH    HV   VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  ; leg on in the heavy range only

.ends wr_bias
