* wavrail ds_ground: ground and supply current in each range for the datasheet
* ------------------------------------------------------------------------------
* ds_ground.sp -- operating points at four loads, 500 mV
* ------------------------------------------------------------------------------

.param heavy = 0
.param level = 2
.param iload = 0
.param idrop = {iload + 3m}
.include ../lib/wr_bench.spice

.control
set num_threads=1
compose rng_set  values 0 0      1      1
compose load_set values 0 2.5e-3 2.5e-3 20e-3
foreach k 0 1 2 3
  let rv = rng_set[$k]
  let il = load_set[$k]
  alterparam heavy = $&rv
  alterparam iload = $&il
  reset
  op
  let ground_ua = i(vgnd)*1e6
  let supply_ma = -i(vsrc)*1e3
  let vout_mv = v(vout)*1e3
  echo "case $k range $&rv load $&il ground $&ground_ua uA supply $&supply_ma mA vout $&vout_mv mV"
end
echo "cases = 4"
.endc
.end
