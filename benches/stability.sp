* wavrail stability: loop gain at FB by double injection over the load sweep
* ------------------------------------------------------------------------------
* stability.sp -- phase margin over each range's loads
* ------------------------------------------------------------------------------

* The loop is broken between the divider tap and the amplifier input, so the
* blocks are placed here as spice/wavrail.spice places them. The probe source
* and the injection source carry no DC. The load is the DC sink, which adds no
* conductance or capacitance at VOUT.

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

* ------------------------------------------------------------------------------
* Load sweep
* ------------------------------------------------------------------------------

* Groups: 0 light no load, 1 light between its ends, 2 light 2.5 mA,
* 3 heavy 2.5 mA, 4 heavy between its ends, 5 heavy 20 mA, 6 heavy with no
* external load (recorded beside the rows)
compose rng_set  values 0 0     0     0      0      0      0    0      1      1    1     1     1
compose load_set values 0 10e-6 30e-6 100e-6 170e-6 300e-6 1e-3 2.5e-3 2.5e-3 5e-3 10e-3 20e-3 0
compose grp_set  values 0 1     1     1      1      1      1    2      3      4    4     5     6
let ncase = 13

set lost = 0
set pm0 = 1000
set pm2 = 1000
set pm3 = 1000
set pm5 = 1000
set pm6 = 1000
set pml = 1000
set pmh = 1000
set ful = 0
set fuh = 0
set fuhlow = 1e12

foreach lv 0 4
  let k = 0
  while k < ncase
    let rv = rng_set[k]
    let il = load_set[k]
    let g  = grp_set[k]
    alterparam heavy = $&rv
    alterparam level = $lv
    alterparam iload = $&il
    reset

    * voltage injection
    alter VPRB ac = 1
    alter IPRB ac = 0
    ac dec 15 100 1g
    let tv = -v(fbd)/v(fbo)
    set vplot = "$curplot"

    * current injection
    alter VPRB ac = 0
    alter IPRB ac = 1
    ac dec 15 100 1g
    let ti = i(vprb)/(1 - i(vprb))
    let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tmag = mag(tloop)
    let tph = cph(tloop)

    * Each measure is reset first, because a failed one keeps its old value.
    * A loop whose phase at 100 Hz lies outside -135 to 45 degrees, well past
    * its dominant pole, has positive feedback and is lost too.
    let fu = 0
    let phu = 1000
    let ph0 = 1000
    meas ac fu when tmag=1 fall=1
    if fu = 0
      set lost = 1
    else
      meas ac phu find tph at=fu
    end
    meas ac ph0 find tph at=100
    if phu = 1000
      set lost = 1
    end
    if ph0 > 45
      set lost = 1
    end
    if ph0 < -135
      set lost = 1
    end
    let pm = 180 + phu
    echo "level $lv range $&rv load $&il fu $&fu pm $&pm"

    * Group minima
    if g = 0
      if pm < $pm0
        set pm0 = "$&pm"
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
    if g = 5
      if pm < $pm5
        set pm5 = "$&pm"
      end
    end
    if g = 6
      if pm < $pm6
        set pm6 = "$&pm"
      end
    end

    * Sweep minima and crossover span
    if rv = 0
      if pm < $pml
        set pml = "$&pm"
      end
      if fu > $ful
        set ful = "$&fu"
      end
    end
    if rv = 1
      if g < 6
        if pm < $pmh
          set pmh = "$&pm"
        end
        if fu > $fuh
          set fuh = "$&fu"
        end
        if fu < $fuhlow
          set fuhlow = "$&fu"
        end
      end
    end
    let k = k + 1
  end
end

* A lost measure leaves every figure unprinted
if $lost = 0
  let ful_khz = $ful/1e3
  let fuhlow_mhz = $fuhlow/1e6
  let fuh_mhz = $fuh/1e6
  echo "pm_light_noload_deg = $pm0"
  echo "pm_light_full_deg = $pm2"
  echo "pm_heavy_min_deg = $pm3"
  echo "pm_heavy_full_deg = $pm5"
  echo "pm_light_sweep_deg = $pml"
  echo "pm_heavy_sweep_deg = $pmh"
  echo "pm_heavy_noload_deg = $pm6"
  echo "fu_light_max_khz = $&ful_khz"
  echo "fu_heavy_min_mhz = $&fuhlow_mhz"
  echo "fu_heavy_max_mhz = $&fuh_mhz"
else
  echo "stability: a crossover or phase was not measured, or the loop is positive"
end
.endc
.end
