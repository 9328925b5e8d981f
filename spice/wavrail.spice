* ------------------------------------------------------------------------------
* wavrail.spice -- programmable linear regulator, top level
* ------------------------------------------------------------------------------

.subckt wavrail VDD VSS VOUT VREF IBIAS EN RANGE LEVEL0 LEVEL1 LEVEL2

XCTRL VDD VSS EN RANGE LEVEL0 LEVEL1 LEVEL2 ON ONB HV HVB SEL0 SEL1 SEL2 SEL3 SEL4
+     SELB0 SELB1 SELB2 SELB3 SELB4 wr_ctrl
XBIAS VDD VSS IBIAS TLREF THREF ON ONB HV HVB wr_bias
XCORE VDD VSS VREF FB VOUT IBIAS TLREF THREF ON ONB HV HVB wr_core
XDIV  VOUT FB SEL0 SEL1 SEL2 SEL3 SEL4 SELB0 SELB1 SELB2 SELB3 SELB4 VDD VSS wr_divider
XCOUT VOUT VSS wr_cout

.ends wavrail
