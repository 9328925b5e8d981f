* wavrail system: current-mode driver at 500 Mb/s under clk100m ripple
* ------------------------------------------------------------------------------
* system.sp -- output deviation while powering the serial driver
* ------------------------------------------------------------------------------

.include lib/wr_parts.spice
.include lib/wr_txdrv.spice
.include lib/wr_prbs.spice

.param heavy = 0
.param level = 0
.param idrop = 6m

* Supply shared with the aggressor, which draws about 3 mA
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply

* Pins and regulator
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins heavy={heavy} level={level}
XDUT  vdd 0 vout vref ibias en rng l0 l1 l2 wavrail

* Serial driver on the regulator output, PRBS7 data from seed 1
XPAT  data 0 wr_prbs
XTX   vout vdd 0 data wr_txdrv

* clk100m aggressor on the same supply node, 50 ps edges through 100 ohm
VCLK  clks 0   PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK  clks clk 100
XAGG  vdd 0 clk wr_agg_clk100m

* KLU in place of the default sparse solver (893 against 983 s at tt_1v20_27,
* the same deviation within 0.0002 %), and trapezoidal integration, which needs
* about a quarter fewer time points than Gear after the aggressor's edges. Gear
* with four times tighter step control is the reference: trapezoidal lies
* within 0.007 % of it at ss_1v08_m40, ff_1v32_85 and ff_1v32_m40, where Gear
* lay 0.011 to 0.025 % above it (design review, section 4).
.options klu method=trap

.control
set num_threads=1
save v(vout) v(vdd)
tran 1n 2u
let vmin = 0
let vmax = 0
meas tran vmin min v(vout)
meas tran vmax max v(vout)
meas tran vavg avg v(vout)
meas tran vddmin min v(vdd)
meas tran vddmax max v(vdd)
if (vmin = 0) | (vmax = 0)
  echo "system: an extreme of VOUT was not measured"
else
  let setting = 0.4
  let dev = 100*max(setting - vmin, vmax - setting)/setting
  echo "deviation_pct = $&dev"
end
.endc
.end
