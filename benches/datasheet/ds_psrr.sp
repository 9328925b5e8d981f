* wavrail ds_psrr: supply rejection against frequency for the datasheet
* ------------------------------------------------------------------------------
* ds_psrr.sp -- rejection curves, five loads, 500 mV
* ------------------------------------------------------------------------------

.param heavy = 1
.param level = 2
.param iload = 10m
.param idrop = {iload + 3m}
.include ../lib/wr_bench.spice

.control
set num_threads=1
set lost = 0

* Heavy at 2.5, 10 and 20 mA, light at 0 and 2.5 mA
compose rng_set  values 1      1     1     0   0
compose load_set values 2.5e-3 10e-3 20e-3 0   2.5e-3
foreach k 0 1 2 3 4
  let rv = rng_set[$k]
  let il = load_set[$k]
  alterparam heavy = $&rv
  alterparam iload = $&il
  reset
  alter VSRC ac = 1
  save v(vdd) v(vout)
  ac dec 20 10 100meg
  let rej = db(v(vdd)/v(vout))
  let rej100k = 0
  meas ac rej100k find rej at=100k
  if rej100k = 0
    set lost = 1
  else
    echo "case $k range $&rv load $&il rej100k $&rej100k"
  end
  write ds_psrr_{$k}.raw v(vdd) v(vout)
end
if $lost = 0
  echo "cases = 5"
else
  echo "ds_psrr: a figure was not measured"
end
.endc
.end
