* wavrail ds_efficiency: heavy range current efficiency for the datasheet
* ------------------------------------------------------------------------------
* ds_efficiency.sp -- operating points of the heavy range at 400 and 600 mV
* ------------------------------------------------------------------------------

.param heavy = 1
.param level = 0
.param iload = 0
.param idrop = {iload + 5m}
.include ../lib/wr_bench.spice

.control
set num_threads=1
set lost = 0

* No load, then 2.5, 10 and 20 mA, at 400 mV and at 600 mV
compose lvl_set  values 0 0      0     0     4 4      4     4
compose load_set values 0 2.5e-3 10e-3 20e-3 0 2.5e-3 10e-3 20e-3
foreach k 0 1 2 3 4 5 6 7
  let lv = lvl_set[$k]
  let il = load_set[$k]
  alterparam level = $&lv
  alterparam iload = $&il
  reset
  op
  let supply = -i(vsrc)
  if supply <= 0
    set lost = 1
  else
    let supply_ma = supply*1e3
    let efficiency_pct = 100*il/supply
    let vout_mv = v(vout)*1e3
    echo "case $k level $&lv load $&il supply $&supply_ma mA efficiency $&efficiency_pct % vout $&vout_mv mV"
    if il = 0
      if lv = 0
        set noload_400 = "$&supply_ma"
      else
        set noload_600 = "$&supply_ma"
      end
    end
  end
end

if $lost = 0
  echo "supply_noload_400_ma = $noload_400"
  echo "supply_noload_600_ma = $noload_600"
  echo "cases = 8"
else
  echo "ds_efficiency: a supply current was not positive"
end
.endc
.end
