* wavrail rangestep: RANGE switched both ways at 2.5 mA, 500 mV
* ------------------------------------------------------------------------------
* rangestep.sp -- output excursion on range changes
* ------------------------------------------------------------------------------

.include lib/wr_parts.spice

.param level = 2
.param iload = 2.5m
.param idrop = {iload + 3m}

* Supply
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply

* Pins, with RANGE driven here: heavy, light from 5 us, heavy again from 65 us
XPINS vdd 0 en unused l0 l1 l2 vref ibias wr_pins heavy=0 level={level}
VRNG  rngs 0   PWL(0 {vdd} 5u {vdd} 5.001u 0 65u 0 65.001u {vdd})
RRNG  rngs rng 1k

* Regulator and load
XDUT  vdd 0 vout vref ibias en rng l0 l1 l2 wavrail
XLOAD vout 0 wr_sink iload={iload}

.control
set num_threads=1
save v(vout)
tran 20n 125u
meas tran vstart find v(vout) at=4.9u
* A failed measure keeps its value and one over an empty window reads 0, so
* both extremes start at 0 and an exact 0 counts as not measured
let vlow = 0
let vhigh = 0
meas tran vlow min v(vout) from=5u to=125u
meas tran vhigh max v(vout) from=5u to=125u
if (vlow = 0) | (vhigh = 0)
  echo "rangestep: an extreme of VOUT was not measured"
else
  let target = 0.5
  let down = (target - vlow)*1000
  let up = (vhigh - target)*1000
  let step = max(down, up)
  echo "down_mv = $&down"
  echo "up_mv = $&up"
  echo "step_mv = $&step"
end
.endc
.end
