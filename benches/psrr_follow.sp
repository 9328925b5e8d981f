* wavrail psrr_follow: supply gain with the pass gates following VDD
* ------------------------------------------------------------------------------
* psrr_follow.sp -- pass array's own supply gain, VG forced
* ------------------------------------------------------------------------------

* The amplifier first holds the loop through RLINK, and the operating point
* gives the pass array's V_SG. VFOLLOW then holds VG at VDD minus that V_SG, so
* the gates follow the supply exactly in AC, and RLINK opens. The supply run
* gives Z/r_o = v(vout)/v(vdd) alone, and a run from VFOLLOW gives the pass
* stage gain A_p = v(vout)/(v(vdd) - v(vg)). VFOLLOW is an ideal source on
* the pass gates by intent, so this deck is a diagnostic and judges nothing.
* It splits the drawn core at VG, so it runs on the amplifier's and the pass
* array's schematics, which it includes itself.

.include lib/wr_parts.spice
.include ../spice/wr_ota.spice
.include ../spice/wr_pass.spice
.include ../spice/wr_slice.spice

.param heavy = 1
.param level = 0
.param iload = 10m
.param idrop = {iload + 3m}

* Supply and pins
VSRC  src  0   {vdd + 0.2*idrop}
XSUP  src  vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins vdd={vdd} heavy={heavy} level={level}

* ------------------------------------------------------------------------------
* Regulator with VG open to a follower
* ------------------------------------------------------------------------------

XCTRL vdd 0 en rng l0 l1 l2 on onb hv hvb sel0 sel1 sel2 sel3 sel4
+     selb0 selb1 selb2 selb3 selb4 wr_ctrl
XBIAS vdd 0 ibias tlref thref on onb hv hvb wr_bias
XOTA  vdd 0 vref fb vga ibias tlref thref on onb hv hvb wr_ota
XPASS vdd 0 vg vout on onb hv hvb wr_pass
XDIV  vout fb sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vdd 0 wr_divider
XCOUT vout 0 wr_cout
XLOAD vout 0 wr_sink iload={iload}

* Follower
RLINK   vga  vg  1m
VFOLLOW vdd  vgf dc 0.5 ac 0
RFOLLOW vgf  vg  1e12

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
  alter RLINK = 1m
  alter RFOLLOW = 1e12

  * closed loop
  op
  let vsg = v(vdd) - v(vg)
  let vset = v(vout)
  set sgate = "$&vsg"
  set sset = "$&vset"

  * gates on the follower
  alter VFOLLOW dc = vsg
  alter RLINK = 1e12
  alter RFOLLOW = 1m
  op
  let vfol = v(vout)
  let vshift = 1000*(vfol - $sset)
  set sshift = "$&vshift"

  * supply run
  alter VSRC ac = 1
  alter VFOLLOW ac = 0
  ac dec 20 10 10meg
  let zr = v(vout)/v(vdd)
  let zrdb = db(zr)
  let zrph = 180*cph(zr)/pi
  let zr_dc_db = 0
  let zr_100k_db = 0
  let zr_1m_db = 0
  let zr_1m_deg = 0
  meas ac zr_dc_db find zrdb at=10
  meas ac zr_100k_db find zrdb at=100k
  meas ac zr_1m_db find zrdb at=1meg
  meas ac zr_1m_deg find zrph at=1meg
  if (zr_dc_db = 0) | (zr_100k_db = 0) | (zr_1m_db = 0) | (zr_1m_deg = 0)
    set lost = 1
  end
  set s1 = "$&zr_dc_db"
  set s2 = "$&zr_100k_db"
  set s3 = "$&zr_1m_db"
  set s4 = "$&zr_1m_deg"

  * gate run
  alter VSRC ac = 0
  alter VFOLLOW ac = 1
  ac dec 20 10 10meg
  let ap = v(vout)/(v(vdd) - v(vg))
  let apdb = db(ap)
  let apph = 180*cph(ap)/pi
  let ap_dc_db = 0
  let ap_100k_db = 0
  let ap_1m_db = 0
  let ap_1m_deg = 0
  meas ac ap_dc_db find apdb at=10
  meas ac ap_100k_db find apdb at=100k
  meas ac ap_1m_db find apdb at=1meg
  meas ac ap_1m_deg find apph at=1meg
  if (ap_dc_db = 0) | (ap_100k_db = 0) | (ap_1m_db = 0) | (ap_1m_deg = 0)
    set lost = 1
  end

  if $lost = 0
    echo "vsg_$tag = $sgate"
    echo "vout_shift_mv_$tag = $sshift"
    echo "zr_dc_db_$tag = $s1"
    echo "zr_100k_db_$tag = $s2"
    echo "zr_1m_db_$tag = $s3"
    echo "zr_1m_deg_$tag = $s4"
    echo "ap_dc_db_$tag = $&ap_dc_db"
    echo "ap_100k_db_$tag = $&ap_100k_db"
    echo "ap_1m_db_$tag = $&ap_1m_db"
    echo "ap_1m_deg_$tag = $&ap_1m_deg"
  else
    echo "psrr_follow: a figure at $tag was not measured"
  end
  alter VFOLLOW ac = 0
end
.endc
.end
