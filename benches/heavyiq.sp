* wavrail heavyiq: own current of the heavy range at no load
* ------------------------------------------------------------------------------
* heavyiq.sp -- bleed, amplifier, bias and divider current, 400 and 600 mV
* ------------------------------------------------------------------------------

.param heavy = 1
.param level = 4
.param iload = 0
.param idrop = 4m
.include lib/wr_bench.spice

* Bleed node probes. The schematic names the node between the bleed resistor
* and its switch xpass.bleed, the extraction xpass_bleed. Both names are tied
* to VOUT through 1 Gohm, so the name that a view lacks reads VOUT and fails
* the bleed check, and the 0.6 nA added to the 3 mA bleed changes no figure.
RBS   vout xdut.xcore.xpass.bleed 1g
RBX   vout xdut.xcore.xpass_bleed 1g

.control
set num_threads=1
save v(vout) i(vgnd) v(xdut.xcore.xpass.bleed) v(xdut.xcore.xpass_bleed)

* Everything the regulator returns through VSS with no external load, read
* from the operating point of each end of the output range
set lost = 0
set failed = 0
foreach lv 4 0
  alterparam level = $lv
  reset
  let own = 0
  let vo = 0
  let drop = 0
  op
  let own = i(vgnd)*1e3
  let vo = v(vout)
  let drop = vo - min(v(xdut.xcore.xpass.bleed), v(xdut.xcore.xpass_bleed))
  let setting = 0.4 + 0.05*$lv
  if own = 0
    set lost = 1
  end

  * Output within 3 % of its setting
  if abs(vo - setting) > 0.03*setting
    set failed = 1
    echo "heavyiq: VOUT sits at $&vo V, more than 3 % off its $&setting V setting"
  end

  * Bleed closed: more than half of VOUT across its resistor
  if drop <= vo/2
    set failed = 1
    echo "heavyiq: $&drop V across the bleed resistor at $&vo V, so the bleed switch is open"
  end

  if $lv = 4
    set own600 = "$&own"
    set vo600 = "$&vo"
  else
    set own400 = "$&own"
    set vo400 = "$&vo"
  end
end

if $lost = 1
  echo "heavyiq: an operating point gave no current"
else
  if $failed = 0
    echo "vout_600 = $vo600"
    echo "vout_400 = $vo400"
    echo "own_600_ma = $own600"
    echo "own_400_ma = $own400"
  end
end
.endc
.end
