* wavrail iq: ground current, light range, no load, 600 mV
* ------------------------------------------------------------------------------
* iq.sp -- current returned through VSS after settling
* ------------------------------------------------------------------------------

.param heavy = 0
.param level = 4
.param iload = 0
.param idrop = 0.1m
.include lib/wr_bench.spice

.control
set num_threads=1
save v(vout) i(vgnd)
tran 20n 40u
meas tran vout_set avg v(vout) from=30u to=40u
let ground = 0
meas tran ground avg i(vgnd) from=30u to=40u
if ground = 0
  echo "iq: the ground current was not measured"
else
  let ground_ua = ground*1e6
  echo "ground_ua = $&ground_ua"
end
.endc
.end
