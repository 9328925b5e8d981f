* wavrail ota: error amplifier DC gain and supply sensitivity
* ------------------------------------------------------------------------------
* ota.sp -- amplifier block run, both ranges
* ------------------------------------------------------------------------------

* The drawn core: the amplifier drives the pass array with VOUT held by a source. A slow servo
* sets FB so that VG sits where the regulator puts it, then two AC runs at 1 Hz
* give the gain from FB and the gain from VDD. The servo's 1 GH choke opens it
* at 1 Hz, and the 1 F coupling lets the AC test source reach FB.

.include lib/wr_agg.spice

.param heavy = 1
.csparam vddc = {vdd}

* V_SG of the pass array where each range is set: 0.55 V is heavy at 10 mA and
* 0.42 V light at about 0.2 mA, both read from the whole regulator's operating
* point at tt_1v20_27 (schematic)
.csparam vsg_heavy = 0.55
.csparam vsg_light = 0.42
.param vsgset = 0.55

* Supply
VSRC  src  0   {vdd}
XSUP  src  vdd 0 wr_supply

* Bench reference, current and controls
VREFS refs 0   0.2
RREF  refs vref 10k
IBS   0    ibias 10u
RIBS  ibias 0  10meg
BSV   fbs  0   v = 0.2 - (v(xcore.vg) - (v(vdd) - vsgset))
LSV   fbs  fb  1e9
CIN   fbin fb  1
VFB   fbin 0   dc 0 ac 0
VON   on   0   {vdd}
VONB  onb  0   0
VHV   hv   0   {heavy*vdd}
VHVB  hvb  0   {(1-heavy)*vdd}

* Bias, amplifier and its next stage
XBIAS vdd 0 ibias tlref thref on onb hv hvb wr_bias
XCORE vdd 0 vref fb vout ibias tlref thref on onb hv hvb wr_core
VOUT  vout 0   0.5

.control
set num_threads=1

foreach h 1 0
  if $h = 1
    alterparam vsgset = 0.55
  else
    alterparam vsgset = 0.42
  end
  reset
  if $h = 1
    alter VHV dc = vddc
    alter VHVB dc = 0
  else
    alter VHV dc = 0
    alter VHVB dc = vddc
  end
  op

  * Gain from FB
  alter VFB ac = 1
  alter VSRC ac = 0
  ac lin 1 1 1
  let again = db(v(xcore.vg)/v(fb))
  set gdb = "$&again"

  * Gain from VDD, referred to the input
  * The pass array sees VDD - VG, so the share of the supply that VG fails to
  * follow, 1 - VG/VDD, is what reaches the output.
  alter VFB ac = 0
  alter VSRC ac = 1
  ac lin 1 1 1
  let sdb = db(1 - v(xcore.vg)/v(vdd)) - $gdb
  if $h = 1
    echo "gain_heavy_db = $gdb"
    echo "supply_heavy_db = $&sdb"
  else
    echo "gain_light_db = $gdb"
    echo "supply_light_db = $&sdb"
  end
end
.endc
.end
