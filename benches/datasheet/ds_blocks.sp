* wavrail ds_blocks: ground current of each block for the datasheet
* ------------------------------------------------------------------------------
* ds_blocks.sp -- light range, no load, 600 mV, VSS by block
* ------------------------------------------------------------------------------

.include ../lib/wr_parts.spice

.param heavy = 0
.param level = 4
.param idrop = 0.1m

* Supply and pins as in every bench of the whole regulator
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} heavy={heavy} level={level}

* The blocks of spice/wavrail.spice, each returning through its own 0 V source
XCTRL vdd gctrl en rng l0 l1 l2 on onb hv hvb sel0 sel1 sel2 sel3 sel4
+     selb0 selb1 selb2 selb3 selb4 wr_ctrl
XBIAS vdd gbias ibias tlref thref on onb hv hvb wr_bias
XCORE vdd gcore vref fb vout ibias tlref thref on onb hv hvb wr_core
XDIV  vout fb sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vdd gdiv wr_divider
XCOUT vout gcout wr_cout
VCTRL gctrl 0 0
VBIAS gbias 0 0
VCORE gcore 0 0
VDIV  gdiv  0 0
VCOUT gcout 0 0

.control
set num_threads=1
op
let ctrl_ua = i(vctrl)*1e6
let bias_ua = i(vbias)*1e6
let core_ua = i(vcore)*1e6
let divider_ua = i(vdiv)*1e6
let cout_ua = i(vcout)*1e6
let total_ua = ctrl_ua + bias_ua + core_ua + divider_ua + cout_ua
let vout_mv = v(vout)*1e3
if abs(vout_mv - 600) > 18
  echo "ds_blocks: VOUT $&vout_mv mV is off its 600 mV setting"
else
  echo "case 0 ctrl $&ctrl_ua bias $&bias_ua core $&core_ua divider $&divider_ua cout $&cout_ua total $&total_ua vout $&vout_mv"
  echo "cases = 1"
end
.endc
.end
