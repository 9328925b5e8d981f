* wavrail typ: one operating point of the whole regulator
* ------------------------------------------------------------------------------
* typ.sp -- output, gate and currents at one setting
* ------------------------------------------------------------------------------

.param heavy = 0
.param level = 0
.param iload = 0
.param idrop = {iload + heavy*3m}
.include lib/wr_bench.spice
.csparam setting = {0.4 + 0.05*level}

.control
set num_threads=1
op
let vout_mv = v(vout)*1000
let error_pct = 100*(v(vout) - setting)/setting
let ground_ua = i(vgnd)*1e6
let supply_ma = -i(vsrc)*1000
echo "vout_mv = $&vout_mv"
echo "error_pct = $&error_pct"
echo "ground_ua = $&ground_ua"
echo "supply_ma = $&supply_ma"
.endc
.end
