* wavrail ds_range: range changes for the datasheet
* ------------------------------------------------------------------------------
* ds_range.sp -- VOUT as RANGE goes light and back, 2.5 mA, 500 mV
* ------------------------------------------------------------------------------

.include ../lib/wr_parts.spice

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
save v(vout) v(rng)
tran 20n 125u
write ds_range.raw v(vout) v(rng)
echo "cases = 1"
.endc
.end
