* ------------------------------------------------------------------------------
* wr_bench.spice -- regulator on its supply, pins and DC load
* ------------------------------------------------------------------------------

* The deck defines heavy, level, iload and idrop. The source sits above the
* corner's vdd by the drop of idrop across the package, so the pin is at vdd.

.include wr_parts.spice

* Supply
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply

* Pins and regulator
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} heavy={heavy} level={level}
XDUT  vdd vss vout vref ibias en rng l0 l1 l2 wavrail
VGND  vss  0   0

* DC load
XLOAD vout 0 wr_sink iload={iload}
