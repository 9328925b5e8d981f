* ------------------------------------------------------------------------------
* wr_sink.spice -- transistor DC load sink
* ------------------------------------------------------------------------------

* The width follows iload so that every setting runs at the same current
* density. A fixed device sized for 20 mA sits in weak inversion at 0.5 mA,
* where the diode's low V_DS alone costs about 10 % of mirror error.
* Each side is a series stack of eight 0.6 um devices. The stack shields the
* lower devices from the drain, which the halo implant of a single long device
* does not, and brings the diode's V_GS near the middle of the 0.4 to 0.6 V range.
* The stack's gate area loads OUT with about 0.9 pF per mA, 18 pF at 20 mA.

.subckt wr_sink OUT VSS iload=1m
.param wf    = 5u
.param ng    = {max(2, 2*floor(iload*0.5e5 + 0.5))}
.param wtot  = {ng*wf}
.param adiff = {wf*0.19u*ng}
.param asrc  = {wf*(0.68u + (ng - 2)/2*0.38u)}
.param pdiff = {(wf + 0.38u)*ng}
.param psrc  = {2*(wf*(2 + (ng - 2)/2) + 0.68u + (ng - 2)/2*0.38u)}

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------

I1   VSS G  {iload}

XD1  G   G  D1  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; 0.5 mm per mA, V_GS near 0.5 V
XD2  D1  G  D2  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XD3  D2  G  D3  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XD4  D3  G  D4  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XD5  D4  G  D5  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XD6  D5  G  D6  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XD7  D6  G  D7  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XD8  D7  G  VSS VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment

* ------------------------------------------------------------------------------
* Output stack
* ------------------------------------------------------------------------------

XO1  OUT G  O1  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; copy of diode, saturated at 0.35 V
XO2  O1  G  O2  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XO3  O2  G  O3  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XO4  O3  G  O4  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XO5  O4  G  O5  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XO6  O5  G  O6  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XO7  O6  G  O7  VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
XO8  O7  G  VSS VSS sg13_lv_nmos w={wtot} l=0.6u ng={ng} ad={adiff} as={asrc} pd={pdiff} ps={psrc} ; stack segment
.ends wr_sink
