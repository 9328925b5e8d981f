* ------------------------------------------------------------------------------
* wr_pins.spice -- bench drive of reference, bias and control pins
* ------------------------------------------------------------------------------

.subckt wr_pins VSS EN RANGE LEVEL0 LEVEL1 LEVEL2 VREF IBIAS
+ vdd=1.2 en=1 heavy=0 level=0

* Level bits
.param bit0 = {level - 2*floor(level/2)}
.param bit1 = {floor(level/2) - 2*floor(level/4)}
.param bit2 = {floor(level/4)}

* Control pins, static levels through 1 kohm
VEN   ENS   VSS {en*vdd}
REN   ENS   EN     1k
VRNG  RNGS  VSS {heavy*vdd}
RRNG  RNGS  RANGE  1k
VL0   L0S   VSS {bit0*vdd}
RL0   L0S   LEVEL0 1k
VL1   L1S   VSS {bit1*vdd}
RL1   L1S   LEVEL1 1k
VL2   L2S   VSS {bit2*vdd}
RL2   L2S   LEVEL2 1k

* Bench reference, 200 mV through 10 kohm
VREFS REFS  VSS 0.2
RREF  REFS  VREF   10k

* Bench current, 10 uA with 10 Mohm of source resistance
IBS   VSS   IBIAS  10u
RIBS  IBIAS VSS    10meg

.ends wr_pins
