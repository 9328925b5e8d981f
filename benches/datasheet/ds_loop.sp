* wavrail ds_loop: loop gain and phase for the datasheet
* ------------------------------------------------------------------------------
* ds_loop.sp -- loop gain at FB, four loads, 500 mV
* ------------------------------------------------------------------------------

* The loop is broken between the divider tap and the amplifier input as in the
* stability bench, and the loop gain is taken by double injection.

.include ../lib/wr_parts.spice

.param heavy = 0
.param level = 2
.param iload = 0
.param idrop = {iload + heavy*3m}

* Supply and pins
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} heavy={heavy} level={level}

* Regulator with the loop broken at FB
XCTRL vdd 0 en rng l0 l1 l2 on onb hv hvb sel0 sel1 sel2 sel3 sel4
+     selb0 selb1 selb2 selb3 selb4 wr_ctrl
XBIAS vdd 0 ibias tlref thref on onb hv hvb wr_bias
XCORE vdd 0 vref fbo vout ibias tlref thref on onb hv hvb wr_core
XDIV  vout fbd sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vdd 0 wr_divider
XCOUT vout 0 wr_cout
XLOAD vout 0 wr_sink iload={iload}

* Probe
VPRB  fbo  fbd dc 0 ac 1
IPRB  0    fbo dc 0 ac 0

.control
set num_threads=1
set units=degrees
set lost = 0

* Light at 0 and 2.5 mA, heavy at 2.5 and 20 mA
compose rng_set  values 0 0      1      1
compose load_set values 0 2.5e-3 2.5e-3 20e-3
foreach k 0 1 2 3
  let rv = rng_set[$k]
  let il = load_set[$k]
  alterparam heavy = $&rv
  alterparam iload = $&il
  reset
  alter VPRB ac = 1
  alter IPRB ac = 0
  ac dec 20 100 1g
  let tv = -v(fbd)/v(fbo)
  set vplot = "$curplot"
  alter VPRB ac = 0
  alter IPRB ac = 1
  ac dec 20 100 1g
  let ti = i(vprb)/(1 - i(vprb))
  let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = mag(tloop)
  let tph = cph(tloop)
  let fu = 0
  let phu = 0
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  if (fu = 0) | (phu = 0)
    set lost = 1
  else
    let pm = 180 + phu
    echo "case $k range $&rv load $&il fu $&fu pm $&pm"
  end
  write ds_loop_{$k}.raw tloop
end
if $lost = 0
  echo "cases = 4"
else
  echo "ds_loop: a figure was not measured"
end
.endc
.end
