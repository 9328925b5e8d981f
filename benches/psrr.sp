* wavrail psrr: supply rejection, heavy range, 10 mA
* ------------------------------------------------------------------------------
* psrr.sp -- supply rejection at 400 and 600 mV
* ------------------------------------------------------------------------------

.param heavy = 1
.param level = 0
.param iload = 10m
.param idrop = {iload + 3m}
.include lib/wr_bench.spice

.control
set num_threads=1
set lost = 0
set dc0 = 1000
set k0 = 1000
set m0 = 1000

* 400 mV then 600 mV
foreach lv 0 4
  alterparam level = $lv
  reset
  alter VSRC ac = 1
  ac dec 20 10 10meg
  let rej = db(v(vdd)/v(vout))
  let dcdb = 0
  let kdb = 0
  let mdb = 0
  meas ac dcdb find rej at=10
  meas ac kdb find rej at=100k
  meas ac mdb find rej at=1meg
  if (dcdb = 0) | (kdb = 0) | (mdb = 0)
    set lost = 1
  end
  echo "level $lv dc $&dcdb 100k $&kdb 1M $&mdb"
  if dcdb < $dc0
    set dc0 = "$&dcdb"
  end
  if kdb < $k0
    set k0 = "$&kdb"
  end
  if mdb < $m0
    set m0 = "$&mdb"
  end
end

if $lost = 0
  echo "dc_db = $dc0"
  echo "f100k_db = $k0"
  echo "f1m_db = $m0"
else
  echo "psrr: a rejection figure was not measured"
end
.endc
.end
