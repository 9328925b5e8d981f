* wavrail stability: loop gain at FB by double injection
* ------------------------------------------------------------------------------
* stability.sp -- loop gain and phase margin, four loads
* ------------------------------------------------------------------------------

* The loop is broken between the divider tap and the amplifier input, so the
* blocks are placed here as spice/wavrail.spice places them. The probe source
* and the injection source carry no DC and are the only ideal elements inside
* the loop.

.include lib/wr_parts.spice

.param heavy = 0
.param level = 0
.param iload = 0
.param idrop = {iload + heavy*3m}

* Supply and pins
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} heavy={heavy} level={level}

* ------------------------------------------------------------------------------
* Regulator with the loop broken at FB
* ------------------------------------------------------------------------------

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

* Cases: the last two are the heavy range with no external load, recorded
* beside the rows
let nrun = 10
compose rng_set   values 0    0    0      0      1      1      1     1     1    1
compose load_set  values 0    0    2.5e-3 2.5e-3 2.5e-3 2.5e-3 20e-3 20e-3 0    0
compose lvl_set   values 0    4    0      4      0      4      0     4     0    4
set lost = 0
set pm0 = 1000
set pm1 = 1000
set pm2 = 1000
set pm3 = 1000
set pm4 = 1000
let k = 0
while k < nrun
  let rv = rng_set[k]
  let lv = lvl_set[k]
  let il = load_set[k]
  alterparam heavy = $&rv
  alterparam level = $&lv
  alterparam iload = $&il
  reset

  * voltage injection
  alter VPRB ac = 1
  alter IPRB ac = 0
  ac dec 20 100 1g
  let tv = -v(fbd)/v(fbo)
  set vplot = "$curplot"
  * current injection
  alter VPRB ac = 0
  alter IPRB ac = 1
  ac dec 20 100 1g
  let ti = i(vprb)/(1 - i(vprb))
  let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = mag(tloop)
  let tph = cph(tloop)
  let fu = 0
  meas ac fu when tmag=1 fall=1
  if fu = 0
    set lost = 1
  end
  meas ac phu find tph at=fu
  let pm = 180 + phu
  echo "run $&k range $&rv load $&il level $&lv fu $&fu pm $&pm"
  let g = floor(k/2)
  if g = 0
    if pm < $pm0
      set pm0 = "$&pm"
    end
  end
  if g = 1
    if pm < $pm1
      set pm1 = "$&pm"
    end
  end
  if g = 2
    if pm < $pm2
      set pm2 = "$&pm"
    end
  end
  if g = 3
    if pm < $pm3
      set pm3 = "$&pm"
    end
  end
  if g = 4
    if pm < $pm4
      set pm4 = "$&pm"
    end
  end
  let k = k + 1
end
* a crossover not found leaves every figure unprinted
if $lost = 0
  echo "pm_light_noload_deg = $pm0"
  echo "pm_light_full_deg = $pm1"
  echo "pm_heavy_min_deg = $pm2"
  echo "pm_heavy_full_deg = $pm3"
  echo "pm_heavy_noload_deg = $pm4"
else
  echo "stability: no unity-gain crossover in at least one run"
end
.endc
.end
