* wavrail ds_noise: output noise density for the datasheet
* ------------------------------------------------------------------------------
* ds_noise.sp -- noise at VOUT, heavy 10 mA and light 2.5 mA, 500 mV
* ------------------------------------------------------------------------------

* A small-signal estimate from .noise about the operating point. The DC load
* sink is noiseless, so the figure is the regulator's own.

.param heavy = 1
.param level = 2
.param iload = 10m
.param idrop = {iload + 3m}
.include ../lib/wr_bench.spice

.control
set num_threads=1
compose rng_set  values 1     0
compose load_set values 10e-3 2.5e-3
foreach k 0 1
  let rv = rng_set[$k]
  let il = load_set[$k]
  alterparam heavy = $&rv
  alterparam iload = $&il
  reset
  alter VSRC ac = 1
  noise v(vout) vsrc dec 20 10 100meg
  let vrms_uv = onoise_total*1e6
  echo "case $k range $&rv load $&il total $&vrms_uv uV rms, 10 Hz to 100 MHz"
  setplot previous
  write ds_noise_{$k}.raw onoise_spectrum
  destroy all
end
echo "cases = 2"
.endc
.end
