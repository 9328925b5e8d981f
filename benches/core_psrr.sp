* wavrail core psrr: supply rejection with the drawn core, heavy range, 10 mA
* ------------------------------------------------------------------------------
* core_psrr.sp -- supply rejection at 400 and 600 mV, drawn core
* ------------------------------------------------------------------------------

* The configuration of the drawn core supplies wr_core alone (extracted once
* drawn), so this deck includes every other block's schematic itself. The
* circuit is the one of psrr.sp.

.param heavy = 1
.param level = 0
.param iload = 10m
.param idrop = {iload + 3m}

* Blocks around the core
.include ../spice/wavrail.spice
.include ../spice/wr_bias.spice
.include ../spice/wr_divider.spice
.include ../spice/wr_cout.spice
.include ../build/spice/wr_ctrl.spice
.include lib/wr_pins.spice
.include lib/wr_sink.spice
.include lib/wr_agg.spice

* Supply
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply

* Pins and regulator
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} heavy={heavy} level={level}
XDUT  vdd vss vout vref ibias en rng l0 l1 l2 wavrail
VGND  vss  0   0

* DC load
XLOAD vout 0 wr_sink iload={iload}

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
