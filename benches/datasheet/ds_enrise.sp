* wavrail ds_enrise: enable from a settled supply for the datasheet
* ------------------------------------------------------------------------------
* ds_enrise.sp -- VOUT after EN rises, 600 mV
* ------------------------------------------------------------------------------

* EN is driven here through 1 kohm with a 10 ns edge at 5 us. The pin model's
* own EN pin is left on a spare node.

.include ../lib/wr_parts.spice

.param heavy = 0
.param level = 4
.param iload = 0
.param idrop = {iload + heavy*3m}

* Supply, pins, regulator and load
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 enspare rng l0 l1 l2 vref ibias wr_pins heavy={heavy} level={level}
VEN   ens  0   PWL(0 0 5u 0 5.01u {vdd})
REN   ens  en  1k
XDUT  vdd 0 vout vref ibias en rng l0 l1 l2 wavrail
XLOAD vout 0 wr_sink iload={iload}

.control
set num_threads=1
set lost = 0

* Light at no load, then heavy at 20 mA. The light range takes about 200 us
* to settle from the EN edge at tt_1v20_27, so each run lasts 500 us.
compose rng_set  values 0 1
compose load_set values 0 20e-3
foreach k 0 1
  let rv = rng_set[$k]
  let il = load_set[$k]
  alterparam heavy = $&rv
  alterparam iload = $&il
  reset
  save v(vout) v(en)
  tran 50n 500u
  let band = abs(v(vout) - 0.6) - 0.018
  let tset = 0
  let vpeak = 0
  meas tran tset when band=0 cross=last
  meas tran vpeak max v(vout)
  if (tset = 0) | (vpeak = 0)
    set lost = 1
  else
    let settle_us = (tset - 5e-6)*1e6
    let over_pct = (vpeak - 0.6)/0.6*100
    echo "case $k range $&rv load $&il settle $&settle_us us overshoot $&over_pct %"
  end
  write ds_enrise_{$k}.raw v(vout) v(en)
end
if $lost = 0
  echo "cases = 2"
else
  echo "ds_enrise: a figure was not measured"
end
.endc
.end
