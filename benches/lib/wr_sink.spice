* ------------------------------------------------------------------------------
* wr_sink.spice -- DC load sink
* ------------------------------------------------------------------------------

* The sink draws iload whatever VOUT is, so it adds no conductance and no
* capacitance at the operating point. Below about 0.1 V its current falls to
* zero like a saturated sink's, so a regulator that is off or starting is not
* pulled below VSS. From 0.4 V up its conductance is below 1 pS per mA.

.subckt wr_sink OUT VSS iload=1m
.param knee = 25m
BSINK OUT VSS I = {iload}*tanh(v(OUT, VSS)/{knee})
.ends wr_sink
