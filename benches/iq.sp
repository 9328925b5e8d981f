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

* The measures go to /dev/null, so that a regulator off its setting prints no
* current under any name.
let vout_set = 0
let ground = 0
meas tran vout_set avg v(vout) from=30u to=40u > /dev/null
meas tran ground avg i(vgnd) from=30u to=40u > /dev/null

* Output within 3 % of its setting
let setting = 0.6
if ground = 0
  echo "iq: the ground current was not measured"
else
  if abs(vout_set - setting) > 0.03*setting
    echo "iq: VOUT settles at $&vout_set V, more than 3 % off its $&setting V setting"
  else
    let ground_ua = ground*1e6
    echo "vout_set = $&vout_set"
    echo "ground = $&ground"
    echo "ground_ua = $&ground_ua"
  end
end
.endc
.end
