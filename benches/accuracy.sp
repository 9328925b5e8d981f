* wavrail accuracy: output error before trim, five levels, both ranges
* ------------------------------------------------------------------------------
* accuracy.sp -- worst output error over levels and range ends
* ------------------------------------------------------------------------------

.param heavy = 0
.param level = 0
.param iload = 0
.param idrop = {iload + heavy*3m}
.include lib/wr_bench.spice

.control
set num_threads=1

* Every point here needs gmin stepping, so the direct Newton attempt that
* fails first is skipped to save about a fifth of the run.
option noopiter
set worst = 0

* Range ends: light 0 and 2.5 mA, heavy 2.5 and 20 mA
compose rng_set  values 0 0      1      1
compose load_set values 0 2.5e-3 2.5e-3 20e-3
let j = 0
while j < 4
  let rv = rng_set[j]
  let il = load_set[j]
  let lv = 0
  while lv < 5
    alterparam heavy = $&rv
    alterparam iload = $&il
    alterparam level = $&lv
    reset
    op
    let target = 0.4 + 0.05*lv
    let err = 100*abs(v(vout) - target)/target
    echo "range $&rv load $&il level $&lv vout $&v(vout) error $&err"
    if err > $worst
      set worst = "$&err"
    end
    let lv = lv + 1
  end
  let j = j + 1
end

echo "error_pct = $worst"
.endc
.end
