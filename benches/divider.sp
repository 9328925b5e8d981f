* wavrail divider: tap ratios and current
* ------------------------------------------------------------------------------
* divider.sp -- divider tap ratios and current
* ------------------------------------------------------------------------------

* VTOP stands for the regulated output, which is stiff.

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

.csparam vdd_level = {vdd}

VDD     vdd        0          dc {vdd}
VTOP    top_src    0          dc 0.6
RTOP    top_src    top        1

VSEL0   sel0_src   0          dc 0
VSEL1   sel1_src   0          dc 0
VSEL2   sel2_src   0          dc 0
VSEL3   sel3_src   0          dc 0
VSEL4   sel4_src   0          dc {vdd}
VSELB0  selb0_src  0          dc {vdd}
VSELB1  selb1_src  0          dc {vdd}
VSELB2  selb2_src  0          dc {vdd}
VSELB3  selb3_src  0          dc {vdd}
VSELB4  selb4_src  0          dc 0

RSEL0   sel0_src   sel0       1k
RSEL1   sel1_src   sel1       1k
RSEL2   sel2_src   sel2       1k
RSEL3   sel3_src   sel3       1k
RSEL4   sel4_src   sel4       1k
RSELB0  selb0_src  selb0      1k
RSELB1  selb1_src  selb1      1k
RSELB2  selb2_src  selb2      1k
RSELB3  selb3_src  selb3      1k
RSELB4  selb4_src  selb4      1k

XDIV    top fb sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vdd 0 wr_divider

* error amplifier gate, about 30 fF
XCFB    fb         0          cap_cmim w=4.5u l=4.5u

* ------------------------------------------------------------------------------
* Five settings
* ------------------------------------------------------------------------------

.control
set num_threads=1

foreach level 0 1 2 3 4
  foreach sel 0 1 2 3 4
    if $sel = $level
      alter vsel$sel  dc = $&vdd_level
      alter vselb$sel dc = 0
    else
      alter vsel$sel  dc = 0
      alter vselb$sel dc = $&vdd_level
    end
  end

  let setting = 0.4 + 0.05 * $level
  alter vtop dc = $&setting
  op

  * Each op run opens a new plot, so results are kept in shell variables.
  * 200 mV over the setting is exactly 495/990 down to 330/990.
  let exact = 0.2 / (0.4 + 0.05 * $level)
  let ratio = v(fb) / v(top)
  let error_pct = (ratio / exact - 1) * 100
  set tap$level = "$&error_pct"

  if $level = 4
    let current_ua = -vtop#branch * 1e6
    set current = "$&current_ua"
  end
end

echo "tap0_error_pct = $tap0"
echo "tap1_error_pct = $tap1"
echo "tap2_error_pct = $tap2"
echo "tap3_error_pct = $tap3"
echo "tap4_error_pct = $tap4"
echo "current_ua = $current"
.endc

.end
