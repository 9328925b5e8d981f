* wavrail heavyiq: own current of the heavy range at no load
* ------------------------------------------------------------------------------
* heavyiq.sp -- bleed, amplifier, bias and divider current, 400 and 600 mV
* ------------------------------------------------------------------------------

.param heavy = 1
.param level = 4
.param iload = 0
.param idrop = 4m
.include lib/wr_bench.spice

.control
set num_threads=1
save v(vout) i(vgnd)

* Everything the regulator returns through VSS with no external load, read
* from the operating point of each end of the output range
set lost = 0
foreach lv 4 0
  alterparam level = $lv
  reset
  let own = 0
  let vo = 0
  op
  let own = i(vgnd)*1e3
  let vo = v(vout)
  if own = 0
    set lost = 1
  end
  if $lv = 4
    set own600 = "$&own"
    set vo600 = "$&vo"
  else
    set own400 = "$&own"
    set vo400 = "$&vo"
  end
end

if $lost = 0
  echo "vout_600 = $vo600"
  echo "vout_400 = $vo400"
  echo "own_600_ma = $own600"
  echo "own_400_ma = $own400"
else
  echo "heavyiq: an operating point gave no current"
end
.endc
.end
