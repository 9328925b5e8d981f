* wavrail offset: systematic offset of the amplifier in each range
* ------------------------------------------------------------------------------
* offset.sp -- FB against VREF, light no load and heavy 10 mA
* ------------------------------------------------------------------------------

.param heavy = 0
.param level = 0
.param iload = 0
.param idrop = {iload + heavy*3m}
.include lib/wr_bench.spice

.control
set num_threads=1

* Each range at 400 and 600 mV: light with no load, where the off heavy
* section's leakage into X counts most, and heavy at 10 mA. The loop holds FB
* at VREF plus the amplifier's offset. A point off its setting by more than
* 3 % gives no figure.
compose rng_set  values 0 0   1     1
compose load_set values 0 0   10e-3 10e-3
compose lvl_set  values 0 4   0     4
set lost = 0
set light = 0
set heavy = 0
let j = 0
while j < 4
  let rv = rng_set[j]
  let il = load_set[j]
  let lv = lvl_set[j]
  alterparam heavy = $&rv
  alterparam iload = $&il
  alterparam level = $&lv
  reset
  let vo = 0
  op
  let vo = v(vout)
  let target = 0.4 + 0.05*lv
  let off_mv = 1000*(v(xdut.fb) - v(vref))
  let size_mv = abs(off_mv)
  echo "range $&rv load $&il level $&lv vout $&vo offset_mv $&off_mv"
  if abs(vo - target) > 0.03*target
    echo "offset: VOUT $&vo is off its setting $&target"
    set lost = 1
  end
  if rv = 0
    if size_mv > $light
      set light = "$&size_mv"
    end
  else
    if size_mv > $heavy
      set heavy = "$&size_mv"
    end
  end
  let j = j + 1
end

if $lost = 0
  echo "light_mv = $light"
  echo "heavy_mv = $heavy"
end
.endc
.end
