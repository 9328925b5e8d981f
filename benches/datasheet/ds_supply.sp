* wavrail ds_supply: supply steps for the datasheet
* ------------------------------------------------------------------------------
* ds_supply.sp -- supply stepped across its range, heavy 10 mA and light 2.5 mA
* ------------------------------------------------------------------------------

* The source steps from the corner's supply up by 0.12 V, down to 0.12 V below,
* and back, each edge taking 1 us through the package.

.include ../lib/wr_parts.spice

.param heavy = 1
.param level = 2
.param iload = 10m
.param thold = 20u
.param idrop = {iload + heavy*3m}
.param vhi   = {vdd + 0.12 + 0.2*idrop}
.param vmid  = {vdd + 0.2*idrop}
.param vlo   = {vdd - 0.12 + 0.2*idrop}

* Supply, pins, regulator and load
VSRC  src  0   PWL(0 {vmid} 5u {vmid} 6u {vhi} {6u + thold} {vhi} {7u + thold} {vlo}
+                  {7u + 2*thold} {vlo} {8u + 2*thold} {vmid})
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins heavy={heavy} level={level}
XDUT  vdd 0 vout vref ibias en rng l0 l1 l2 wavrail
XLOAD vout 0 wr_sink iload={iload}

.control
set num_threads=1
set lost = 0
compose rng_set  values 1     0
compose load_set values 10e-3 2.5e-3
compose hold_set values 2e-5  1.5e-4
compose step_set values 1e-8  1e-7
foreach k 0 1
  let rv = rng_set[$k]
  let il = load_set[$k]
  let th = hold_set[$k]
  let ts = step_set[$k]
  alterparam heavy = $&rv
  alterparam iload = $&il
  alterparam thold = $&th
  reset
  let tend = 8e-6 + 3*th
  save v(vout) v(vdd)
  tran $&ts $&tend
  let dev = abs(v(vout) - 0.5)
  let devmax = 0
  meas tran devmax max dev
  if devmax = 0
    set lost = 1
  else
    let dev_mv = devmax*1000
    echo "case $k range $&rv load $&il deviation $&dev_mv mV"
  end
  write ds_supply_{$k}.raw v(vout) v(vdd)
end
if $lost = 0
  echo "cases = 2"
else
  echo "ds_supply: a figure was not measured"
end
.endc
.end
