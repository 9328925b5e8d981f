* ------------------------------------------------------------------------------
* wr_core.spice -- error amplifier and pass array, the drawn core
* ------------------------------------------------------------------------------

.subckt wr_core VDD VSS VREF FB VOUT NB TLREF THREF ON ONB HV HVB

XOTA  VDD VSS VREF FB VG NB TLREF THREF ON ONB HV HVB wr_ota
XPASS VDD VSS VG VOUT ON ONB HV HVB wr_pass

.ends wr_core
