* wavrail accuracy: output error before trim, five levels, both ranges
* ------------------------------------------------------------------------------
* accuracy.sp -- worst output error over levels and range ends
* ------------------------------------------------------------------------------

.param heavy = 0
.param level = 0
.param iload = 0
.param idrop = {iload + heavy*3m}
.include lib/wr_bench.spice

.control
set num_threads=1
set worst = 0

* Every point runs the direct Newton attempt before gmin stepping. An option
* set here is dropped at each reset, and skipping that attempt for good moves
* the last printed digits of the errors, so noopiter is not used.

* Range ends: light 0 and 2.5 mA, heavy 2.5 and 20 mA. The range and load
* change the deck, so each end after the first reads the netlist again (about
* 2.5 s), and the five levels only move the level pins' strap resistors, which
* alter sets in place. The first end runs on the deck as loaded. That took a
* sample at ss_1v08_m40 from 58 to 53 s with every printed error unchanged.
compose rng_set  values 0 0      1      1
compose load_set values 0 2.5e-3 2.5e-3 20e-3
let j = 0
while j < 4
  let rv = rng_set[j]
  let il = load_set[j]
  if j > 0
    alterparam heavy = $&rv
    alterparam iload = $&il
    alterparam level = 0
    reset
  end
  let lv = 0
  while lv < 5
    let b0 = lv - 2*floor(lv/2)
    let b1 = floor(lv/2) - 2*floor(lv/4)
    let b2 = floor(lv/4)
    let r0h = 1e3*b0 + 1e12*(1 - b0)
    let r0l = 1e12*b0 + 1e3*(1 - b0)
    let r1h = 1e3*b1 + 1e12*(1 - b1)
    let r1l = 1e12*b1 + 1e3*(1 - b1)
    let r2h = 1e3*b2 + 1e12*(1 - b2)
    let r2l = 1e12*b2 + 1e3*(1 - b2)
    alter @r.xpins.rl0h[resistance] = $&r0h
    alter @r.xpins.rl0l[resistance] = $&r0l
    alter @r.xpins.rl1h[resistance] = $&r1h
    alter @r.xpins.rl1l[resistance] = $&r1l
    alter @r.xpins.rl2h[resistance] = $&r2h
    alter @r.xpins.rl2l[resistance] = $&r2l
    op
    let target = 0.4 + 0.05*lv
    let err = 100*abs(v(vout) - target)/target
    echo "range $&rv load $&il level $&lv vout $&v(vout) error $&err"
    if err > $worst
      set worst = "$&err"
    end
    let lv = lv + 1
  end
  let j = j + 1
end

echo "error_pct = $worst"
.endc
.end
