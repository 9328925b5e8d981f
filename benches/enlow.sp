* wavrail enlow: supply current and pass gates with EN low
* ------------------------------------------------------------------------------
* enlow.sp -- disabled regulator in both ranges
* ------------------------------------------------------------------------------

* The pass gates are read by their schematic names, so the deck runs with
* --schematic. It has no row.

.include lib/wr_parts.spice

.param heavy = 0

* Supply, pins with EN low, regulator
VSRC  src  0   {vdd}
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} en=0 heavy={heavy} level=4
XDUT  vdd 0 vout vref ibias en rng l0 l1 l2 wavrail
XLOAD vout 0 wr_sink iload=0

.control
set num_threads=1
foreach h 0 1
  alterparam heavy = $h
  reset
  op
  let supply_ua = -i(vsrc)*1e6
  let vout_mv = v(vout)*1000
  let vsg = 0
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x0.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x1.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x2.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x3.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x4.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x5.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x6.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x7.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x8.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x9.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x10.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x11.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x12.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x13.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x14.gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass.x15.gate))
  let vsg_mv = vsg*1000
  if $h = 0
    echo "supply_light_ua = $&supply_ua"
    echo "vout_light_mv = $&vout_mv"
    echo "gate_vsg_light_mv = $&vsg_mv"
  else
    echo "supply_heavy_ua = $&supply_ua"
    echo "vout_heavy_mv = $&vout_mv"
    echo "gate_vsg_heavy_mv = $&vsg_mv"
  end
end
.endc
.end
