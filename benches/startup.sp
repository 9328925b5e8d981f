* wavrail startup: supply ramp from zero, 600 mV
* ------------------------------------------------------------------------------
* startup.sp -- settling from a 10 us supply ramp
* ------------------------------------------------------------------------------

.include lib/wr_parts.spice

.param heavy = 0
.param level = 4
.param iload = 0
.param idrop = {iload + heavy*3m}

* Supply ramp, timed from its start at zero
VSRC  src  0   PWL(0 0 10u {vdd + 0.2*idrop})
XSUP  src  vdd 0 wr_supply

* Pins, regulator and load
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins heavy={heavy} level={level}
XDUT  vdd 0 vout vref ibias en rng l0 l1 l2 wavrail
XLOAD vout 0 wr_sink iload={iload}

.control
set num_threads=1
set lost = 0
set worst = 0

* Light at no load, then heavy at 20 mA
foreach rv 0 1
  if $rv = 0
    alterparam heavy = 0
    alterparam iload = 0
  else
    alterparam heavy = 1
    alterparam iload = 20m
  end
  reset
  save v(vout)
  * Steps of at most 1 us: the slowest loop settles over tens of us and the
  * truncation error sets the step at the ramp's corners; at ss_1v08_m40 this
  * read the same settling time as steps of 0.1 us within 0.02 us, in a fifth
  * of the time
  tran 100n 1.5m 0 1u uic
  let band = abs(v(vout) - 0.6) - 0.018
  let tend = length(band) - 1
  if band[tend] > 0
    set lost = 1
    echo "range $rv: VOUT not within 3 % at the end of the run, $&v(vout)[tend] V"
  else
    let tset = 0
    meas tran tset when band=0 cross=last
    if tset = 0
      set lost = 1
      echo "range $rv: no settling time measured"
    end
    let settle = tset*1e6
    echo "range $rv settle $&settle us"
    if settle > $worst
      set worst = "$&settle"
    end
  end
end

if $lost = 0
  echo "settle_us = $worst"
else
  echo "startup: VOUT did not settle in every case"
end
.endc
.end
