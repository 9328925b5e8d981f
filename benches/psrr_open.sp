* wavrail psrr_open: open-loop supply gain with the loop broken at FB
* ------------------------------------------------------------------------------
* psrr_open.sp -- supply gain and loop gain, loop opened at FB
* ------------------------------------------------------------------------------

* The loop is broken between the divider tap and the amplifier input. A 1 MH
* inductor carries the tap's DC to the input, so the operating point is the
* loop's own, and 1 F from the input to VINJ holds it at VINJ in AC. These two
* and VINJ are the only ideal elements inside the loop. With VINJ at zero the
* supply run gives the open-loop supply gain A_dd = v(vout)/v(vdd) with the
* amplifier live, and the injection run gives T = -v(fbd)/v(fbo) and the -3 dB
* point from VG to the gate of the last slice. The gate is read by the name the
* drawn core labels on it, so the deck runs on the extracted core.

.include lib/wr_parts.spice

.param heavy = 1
.param level = 0
.param iload = 10m
.param idrop = {iload + 3m}

* Supply and pins
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} heavy={heavy} level={level}

* ------------------------------------------------------------------------------
* Regulator with the loop broken at FB
* ------------------------------------------------------------------------------

XCTRL vdd 0 en rng l0 l1 l2 on onb hv hvb sel0 sel1 sel2 sel3 sel4
+     selb0 selb1 selb2 selb3 selb4 wr_ctrl
XBIAS vdd 0 ibias tlref thref on onb hv hvb wr_bias
XCORE vdd 0 vref fbo vout ibias tlref thref on onb hv hvb wr_core
XDIV  vout fbd sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vdd 0 wr_divider
XCOUT vout 0 wr_cout
XLOAD vout 0 wr_sink iload={iload}

* Break
LBRK  fbd  fbo 1meg
CBRK  fbo  inj 1
VINJ  inj  0   dc 0 ac 0

.control
set num_threads=1

foreach lv 0 4
  alterparam level = $lv
  reset
  set lost = 0
  if $lv = 0
    set tag = lv400
  else
    set tag = lv600
  end

  * supply run
  alter VSRC ac = 1
  alter VINJ ac = 0
  ac dec 20 10 10meg
  let add = v(vout)/v(vdd)
  let adddb = db(add)
  let addph = 180*cph(add)/pi
  let eps = 1 - v(xcore.vg)/v(vdd)
  let epsmag = mag(eps)
  let epsph = 180*cph(eps)/pi
  let add_100k_db = 0
  let add_1m_db = 0
  let add_1m_deg = 0
  let eps_100k = 0
  let eps_1m = 0
  let eps_1m_deg = 0
  meas ac add_dc_db find adddb at=10
  meas ac add_100k_db find adddb at=100k
  meas ac add_1m_db find adddb at=1meg
  meas ac add_100k_deg find addph at=100k
  meas ac add_1m_deg find addph at=1meg
  meas ac eps_100k find epsmag at=100k
  meas ac eps_1m find epsmag at=1meg
  meas ac eps_100k_deg find epsph at=100k
  meas ac eps_1m_deg find epsph at=1meg
  if (add_100k_db = 0) | (add_1m_db = 0) | (add_1m_deg = 0)
    set lost = 1
  end
  if (eps_100k = 0) | (eps_1m = 0) | (eps_1m_deg = 0)
    set lost = 1
  end
  set s1 = "$&add_100k_db"
  set s2 = "$&add_1m_db"
  set s3 = "$&add_1m_deg"
  set s4 = "$&eps_100k"
  set s5 = "$&eps_1m"
  set s6 = "$&eps_1m_deg"
  set splot = "$curplot"

  * injection run
  alter VSRC ac = 0
  alter VINJ ac = 1
  ac dec 20 10 1g
  let tloop = -v(fbd)/v(fbo)
  let tdb = db(tloop)
  let tph = 180*cph(tloop)/pi
  let onetdb = db(1 + tloop)
  let rej = onetdb - {$splot}.adddb
  let t_100k_db = 0
  let t_1m_db = 0
  let onet_1m_db = 0
  let rej_100k_db = 0
  let rej_1m_db = 0
  let fu = 0
  let phu = 0
  let gate_pole = 0
  meas ac t_100k_db find tdb at=100k
  meas ac t_1m_db find tdb at=1meg
  meas ac t_1m_deg find tph at=1meg
  meas ac onet_100k_db find onetdb at=100k
  meas ac onet_1m_db find onetdb at=1meg
  meas ac rej_100k_db find rej at=100k
  meas ac rej_1m_db find rej at=1meg
  let tmag = mag(tloop)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  let gate = mag(v(xcore.xpass_x15_gate)/v(xcore.vg))
  meas ac gate_pole when gate=0.7071 fall=1
  if (t_100k_db = 0) | (t_1m_db = 0) | (onet_1m_db = 0) | (rej_100k_db = 0) | (rej_1m_db = 0)
    set lost = 1
  end
  if (fu = 0) | (phu = 0) | (gate_pole = 0)
    set lost = 1
  end

  if $lost = 0
    echo "add_100k_db_$tag = $s1"
    echo "add_1m_db_$tag = $s2"
    echo "add_1m_deg_$tag = $s3"
    echo "eps_100k_$tag = $s4"
    echo "eps_1m_$tag = $s5"
    echo "eps_1m_deg_$tag = $s6"
    echo "t_100k_db_$tag = $&t_100k_db"
    echo "t_1m_db_$tag = $&t_1m_db"
    echo "onet_1m_db_$tag = $&onet_1m_db"
    echo "fu_hz_$tag = $&fu"
    echo "pm_deg_$tag = $&pm"
    echo "gate_pole_hz_$tag = $&gate_pole"
    echo "rej_100k_db_$tag = $&rej_100k_db"
    echo "rej_1m_db_$tag = $&rej_1m_db"
  else
    echo "psrr_open: a figure at $tag was not measured"
  end
end
.endc
.end
