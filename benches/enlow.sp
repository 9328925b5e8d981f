* wavrail enlow: supply current and pass gates with EN low
* ------------------------------------------------------------------------------
* enlow.sp -- disabled regulator in both ranges
* ------------------------------------------------------------------------------

* The pass gates are read by the names that the drawn core labels on them
* (xpass_x0_gate to xpass_x15_gate), so the deck runs on the extracted core.
* It has no row.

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
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x0_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x1_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x2_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x3_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x4_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x5_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x6_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x7_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x8_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x9_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x10_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x11_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x12_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x13_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x14_gate))
  let vsg = max(vsg, v(vdd) - v(xdut.xcore.xpass_x15_gate))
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
