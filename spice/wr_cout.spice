* ------------------------------------------------------------------------------
* wr_cout.spice -- 100 pF output capacitor
* ------------------------------------------------------------------------------

.subckt wr_cout TOP VSS

* Sixteen 6.25 pF units, 64.5 um square
XC0  TOP VSS cap_cmim w=64.5u l=64.5u
XC1  TOP VSS cap_cmim w=64.5u l=64.5u
XC2  TOP VSS cap_cmim w=64.5u l=64.5u
XC3  TOP VSS cap_cmim w=64.5u l=64.5u
XC4  TOP VSS cap_cmim w=64.5u l=64.5u
XC5  TOP VSS cap_cmim w=64.5u l=64.5u
XC6  TOP VSS cap_cmim w=64.5u l=64.5u
XC7  TOP VSS cap_cmim w=64.5u l=64.5u
XC8  TOP VSS cap_cmim w=64.5u l=64.5u
XC9  TOP VSS cap_cmim w=64.5u l=64.5u
XC10 TOP VSS cap_cmim w=64.5u l=64.5u
XC11 TOP VSS cap_cmim w=64.5u l=64.5u
XC12 TOP VSS cap_cmim w=64.5u l=64.5u
XC13 TOP VSS cap_cmim w=64.5u l=64.5u
XC14 TOP VSS cap_cmim w=64.5u l=64.5u
XC15 TOP VSS cap_cmim w=64.5u l=64.5u

.ends wr_cout
