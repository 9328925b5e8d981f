* wavrail ds_loadstep: load steps with a range of edges for the datasheet
* ------------------------------------------------------------------------------
* ds_loadstep.sp -- load step up and down in each range, 500 mV
* ------------------------------------------------------------------------------

* The base load is the DC sink. The step is a current source
* with a linear edge of length tr, a stimulus at the output pin and nothing
* between blocks. Light steps 0 to 2.5 mA, heavy 2.5 to 20 mA.

.include ../lib/wr_parts.spice

.param heavy = 0
.param level = 2
.param ibase = 0
.param istep = 2.5m
.param tr    = 1m
.param thold = 500u
.param idrop = {ibase + istep + heavy*3m}

* Supply and pins
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} heavy={heavy} level={level}

* Regulator and load
XDUT  vdd 0 vout vref ibias en rng l0 l1 l2 wavrail
XLOAD vout 0 wr_sink iload={ibase}
ISTEP vout 0 PWL(0 0 5u 0 {5u + tr} {istep} {5u + tr + thold} {istep} {5u + 2*tr + thold} 0)

.control
set num_threads=1
set lost = 0

* Edges for each range, fastest first
compose rng_set  values 0    0   0   0    1      1      1      1
compose base_set values 0    0   0   0    2.5e-3 2.5e-3 2.5e-3 2.5e-3
compose step_set values 2.5e-3 2.5e-3 2.5e-3 2.5e-3 17.5e-3 17.5e-3 17.5e-3 17.5e-3
compose tr_set   values 3e-3 1e-2 3e-2 1e-1 1e-6   3e-6   1e-5   3e-5
compose hold_set values 5e-4 5e-4 5e-4 5e-4 2e-5   2e-5   2e-5   2e-5
foreach k 0 1 2 3 4 5 6 7
  let rv = rng_set[$k]
  let ib = base_set[$k]
  let is = step_set[$k]
  let te = tr_set[$k]
  let th = hold_set[$k]
  alterparam heavy = $&rv
  alterparam ibase = $&ib
  alterparam istep = $&is
  alterparam tr = $&te
  alterparam thold = $&th
  reset
  let tend = 5e-6 + 2*te + 2*th
  let tstep = te/200
  save v(vout)
  tran $&tstep $&tend
  let dev = abs(v(vout) - 0.5)
  let devmax = 0
  meas tran devmax max dev
  if devmax = 0
    set lost = 1
  else
    let dev_mv = devmax*1000
    echo "case $k range $&rv edge $&te deviation $&dev_mv mV"
  end
  write ds_loadstep_{$k}.raw v(vout)
end
if $lost = 0
  echo "cases = 8"
else
  echo "ds_loadstep: a figure was not measured"
end
.endc
.end
