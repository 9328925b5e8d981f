* wavrail loadreg: load regulation, heavy range, 500 mV
* ------------------------------------------------------------------------------
* loadreg.sp -- output shift from 2.5 to 20 mA
* ------------------------------------------------------------------------------

.param heavy = 1
.param level = 2
.param iload = 2.5m
.param idrop = {iload + 3m}
.include lib/wr_bench.spice

.control
set num_threads=1

* Light end of the heavy range
op
let vo = v(vout)
set vlow = "$&vo"

* Full load
alterparam iload = 20m
reset
op
let vhigh = v(vout)

let delta = abs(vhigh - $vlow)*1000
echo "vout_2m5 = $vlow"
echo "vout_20m = $&vhigh"
echo "delta_mv = $&delta"
.endc
.end
