* ------------------------------------------------------------------------------
* wr_pins.spice -- bench drive of reference, bias and control pins
* ------------------------------------------------------------------------------

.subckt wr_pins SUP VSS EN RANGE LEVEL0 LEVEL1 LEVEL2 VREF IBIAS
+ en=1 heavy=0 level=0

* Level bits
.param bit0 = {level - 2*floor(level/2)}
.param bit1 = {floor(level/2) - 2*floor(level/4)}
.param bit2 = {floor(level/4)}

* Control pins, tied through 1 kohm to the supply pin or to ground so that
* they follow a supply ramp as strapped pins do
RENH  SUP   EN     {en    > 0.5 ? 1k : 1e12}
RENL  EN    VSS    {en    > 0.5 ? 1e12 : 1k}
RRNH  SUP   RANGE  {heavy > 0.5 ? 1k : 1e12}
RRNL  RANGE VSS    {heavy > 0.5 ? 1e12 : 1k}
RL0H  SUP   LEVEL0 {bit0  > 0.5 ? 1k : 1e12}
RL0L  LEVEL0 VSS   {bit0  > 0.5 ? 1e12 : 1k}
RL1H  SUP   LEVEL1 {bit1  > 0.5 ? 1k : 1e12}
RL1L  LEVEL1 VSS   {bit1  > 0.5 ? 1e12 : 1k}
RL2H  SUP   LEVEL2 {bit2  > 0.5 ? 1k : 1e12}
RL2L  LEVEL2 VSS   {bit2  > 0.5 ? 1e12 : 1k}

* Bench reference, 200 mV through 10 kohm
VREFS REFS  VSS 0.2
RREF  REFS  VREF   10k

* Bench current, 10 uA with 10 Mohm of source resistance
IBS   VSS   IBIAS  10u
RIBS  IBIAS VSS    10meg

.ends wr_pins
