# ------------------------------------------------------------------------------
# wr_core.tcl -- drawn core: amplifier, pass row and Miller array
# ------------------------------------------------------------------------------

# Run from build/layout with the kit's magicrc. Devices come from the kit's
# generators; every wire below is drawn by hand on a fixed layer plan: Metal1
# fingers, Metal2 device straps, Metal3 drops from rows below a channel,
# Metal5 drops from rows above it, Metal4 channel tracks, Metal5 and
# TopMetal1 for the Miller array. The load path (VDD, VOUT and the bleed's
# VSS) has its own straps and via arrays, sized for its current.

set out_dir  [pwd]
set repo_dir [file dirname [file dirname [file normalize [info script]]]]

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Sizes that follow the schematics, in um; w is per finger. A size change in
# spice/ is one edit here.
set size [dict create \
    pass_w         6      pass_l         0.3    pass_fingers   20 \
    rz_w           1      rz_l           12 \
    miller_side    57.7   miller_heavy   3      miller_light   3 \
    bleed_rw       10     bleed_rl       6.65 \
    bleed_w        10     bleed_l        0.13   bleed_fingers  8 \
]

proc size {key} {
    global size
    return [dict get $size $key]
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

# Every corner goes onto the 5 nm grid, so a via keeps its drawn size.
proc grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc at {x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
               [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# Via stack from Metal(from) to Metal(to) at one point. The Metal1 landing is
# the device's own (a finger, a gate bar or a ring pad); metals above it get
# square pads large enough for the minimum area rule.
proc stack {from to x y {along vert} {padx 0.2}} {
    for {set k $from} {$k < $to} {incr k} {
        at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        paint via$k
        if {$k == 1} {
            if {$along eq "vert"} {
                rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
            } else {
                rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            }
        }
        set upper [expr {$k + 1}]
        set px [expr {$k == 1 ? $padx : 0.2}]
        rect m$upper [expr {$x - $px}] [expr {$y - 0.2}] [expr {$x + $px}] [expr {$y + 0.2}]
        if {$k > 1} {
            rect m$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Two cuts a level, one above the other, from Metal(from) to Metal(to): the
# stack of one pass finger.
proc pair_stack {from to x y} {
    for {set k $from} {$k < $to} {incr k} {
        at [expr {$x - 0.1}] [expr {$y - 0.32}] [expr {$x + 0.1}] [expr {$y + 0.32}]
        paint via$k
        if {$k == 1} {
            rect m1 [expr {$x - 0.105}] [expr {$y - 0.37}] [expr {$x + 0.105}] [expr {$y + 0.37}]
        }
        foreach layer [list $k [expr {$k + 1}]] {
            if {$layer > 1} {
                rect m$layer [expr {$x - 0.15}] [expr {$y - 0.37}] [expr {$x + 0.15}] [expr {$y + 0.37}]
            }
        }
    }
}

# A via region of width by height centred at (x, y) between Metal(k) and
# Metal(k+1), with its metal pads; Magic fills it with as many cuts as fit.
# TopVia1 needs 0.32 um more of TopMetal1 around its region.
proc via_array {k x y width height} {
    set hx [expr {$width / 2.0}]
    set hy [expr {$height / 2.0}]
    at [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    paint via$k
    set lower [expr {$k <= 4 ? 0.1 : 0.0}]
    set upper [expr {$k <= 4 ? 0.1 : ($k == 5 ? 0.32 : 0.0)}]
    rect m$k [expr {$x - $hx - $lower}] [expr {$y - $hy - $lower}] \
             [expr {$x + $hx + $lower}] [expr {$y + $hy + $lower}]
    set top [expr {$k + 1}]
    rect m$top [expr {$x - $hx - $upper}] [expr {$y - $hy - $upper}] \
               [expr {$x + $hx + $upper}] [expr {$y + $hy + $upper}]
}

proc label_port {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One generated device, centred at (x, y). A row "up" has its channel above
# and uses the top gate bar and Metal3 drops; a row "down" the reverse with
# Metal5 drops. The record keeps what the wiring procs need.
proc device {name type w l nf x y side {anchor centre} {rot 0}} {
    global dev
    at 0 0 0 0
    if {$rot} {
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 1 \
            viasrc 0 viadrn 0 viagate 0 glc 0 grc 0 full_metal 0
    } elseif {$type eq "nmos" || $type eq "pmos"} {
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 \
            conn_gates 1 viasrc 0 viadrn 0 viagate 0
    } else {
        getcell [resistor_cell $name $w $l]
        identify $name
    }
    select cell $name
    if {$rot} { rotate 90 }
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    if {$anchor eq "left"} { set x [expr {$x + $half_width}] }
    move to [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]]
    select clear

    dict set dev $name [dict create type $type w $w l $l nf $nf x $x y $y side $side \
        half_width $half_width half_height $half_height rot $rot]
}

# Magic writes rppd without EXTBlock (111/0). The generated resistor goes out
# to GDS, gets the layer added, and comes back as a read-only cell, which
# Magic then writes out unchanged.
proc resistor_cell {name w l} {
    global out_dir repo_dir
    set parent [cellname list self]
    set cell wr_core_resistor_$name
    load scratch_$name
    at 0 0 0 0
    magic::gencell sg13g2::rppd generated w $w l $l bar 0 guard 0 full_metal 1
    load [instance list celldef generated]
    gds write $out_dir/${cell}_raw.gds
    exec $::env(PYTHON_EXE) $repo_dir/scripts/extblock.py $out_dir/${cell}_raw.gds $out_dir/$cell.gds $cell
    gds readonly true
    gds read $out_dir/$cell.gds
    gds readonly false
    load $parent
    at 0 0 0 0
    return $cell
}

proc attribute {name key} {
    global dev
    return [dict get $dev $name $key]
}

proc sidesign {name} {
    return [expr {[attribute $name side] eq "up" ? 1 : -1}]
}

proc droplayer {name} {
    return [expr {[attribute $name side] eq "up" ? 3 : 5}]
}

# Where a terminal leaves its device: x, y of the drop start.
proc terminal {name term {barwidth 0.3}} {
    set x  [attribute $name x]
    set y  [attribute $name y]
    set w  [attribute $name w]
    set l  [attribute $name l]
    set nf [attribute $name nf]
    set s  [sidesign $name]
    set top [droplayer $name]
    set pitch [expr {$l + 0.38}]

    # The generator already puts Metal2 on both heads.
    if {[attribute $name type] eq "rppd"} {
        set ry [expr {[attribute $name half_height] - 0.33}]
        if {$term eq "R1"} {
            set py [expr {$y + $s * $ry}]
            stack 2 $top $x $py
            return [list $x $py]
        }
        set py [expr {$y - $s * $ry}]
        set x_out [expr {$x - [attribute $name half_width] - 0.6}]
        hwire m2 $x $x_out $py 0.3
        stack 2 $top $x_out $py
        return [list $x_out $py]
    }

    # Turned a quarter clockwise (long gates): D on top, S below, gate bars
    # left and right, guard ring without Metal1 above and below. A cell point
    # (u, v) lands at (x + v, y - u). D and S leave on a Metal1 strap through
    # the open ring side to a via outside it; the side facing the channel goes
    # straight, the other on a Metal2 bar to the left. The gate leaves on a
    # bar to the right, the ring on its right side. Under 0.3 um the contacts
    # sit 30 nm further out, and under 0.2 um the gate bar and ring 10 nm.
    if {[attribute $name rot]} {
        set half_width [attribute $name half_width]
        set narrow [expr {$w < 0.2 ? 0.01 : 0.0}]
        set end [expr {$pitch / 2.0 + ($w < 0.3 ? 0.03 : 0.0)}]
        if {$term eq "B"} {
            set ring [expr {$x + $w / 2.0 + 0.67 + $narrow}]
            set bx [expr {$ring + 0.15}]
            set by [expr {$y - $s * 1.0}]
            rect m1 [expr {$ring - 0.1}] [expr {$by - 0.2}] [expr {$ring + 0.35}] [expr {$by + 0.2}]
            stack 1 $top $bx $by
            return [list $bx $by]
        }
        if {$term eq "G"} {
            set gx [expr {$x + $w / 2.0 + 0.22 + $narrow}]
            set x_out [expr {$x + $half_width + 0.6}]
            stack 1 2 $gx $y vert
            hwire m2 $gx $x_out $y 0.3
            stack 2 $top $x_out $y
            return [list $x_out $y]
        }
        set sgn [expr {$term eq "D" ? 1 : -1}]
        set yc [expr {$y + $sgn * $end}]
        set vy [expr {$yc + $sgn * 1.0}]
        rect m1 [expr {$x - 0.08}] [expr {min($yc, $vy)}] [expr {$x + 0.08}] [expr {max($yc, $vy)}]
        stack 1 2 $x $vy horz
        if {$sgn * $s > 0} {
            stack 2 $top $x $vy
            return [list $x $vy]
        }
        set x_out [expr {$x - $half_width - 0.6}]
        hwire m2 $x $x_out $vy 0.3
        stack 2 $top $x_out $vy
        return [list $x_out $vy]
    }

    if {$term eq "G"} {
        set gy [expr {$y + $s * ($w / 2.0 + 0.22)}]
        stack 1 $top $x $gy horz
        return [list $x $gy]
    }

    if {$term eq "B"} {
        set ring [expr {$w / 2.0 + 0.67}]
        set by [expr {$y + $s * ($ring + 0.15)}]
        set bx [expr {$x - 0.7}]
        rect m1 [expr {$bx - 0.2}] [expr {$y + $s * ($ring - 0.1)}] [expr {$bx + 0.2}] [expr {$y + $s * ($ring + 0.35)}]
        stack 1 $top $bx $by
        return [list $bx $by]
    }

    # D on even fingers, S on odd ones
    set parity [expr {$term eq "D" ? 0 : 1}]
    if {$nf == 1} {
        set by $y
    } else {
        set by [expr {$y + ($term eq "D" ? 1 : -1) * $w / 4.0}]
    }
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set fx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        lappend xs $fx
        stack 1 2 $fx $by vert 0.13
    }
    if {$term eq "D"} {
        set x_out [expr {$x - [attribute $name half_width] - 0.6}]
        set xe [lindex $xs end]
    } else {
        set x_out [expr {$x + [attribute $name half_width] + 0.6}]
        set xe [lindex $xs 0]
    }
    hwire m2 $x_out $xe $by $barwidth
    stack 2 $top $x_out $by
    return [list $x_out $by]
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# A channel is a list of nets, one Metal4 track each, from the bottom up, 0.5 um
# apart; an entry {NET WIDTH} makes a wide track. Returns the top track's y.
proc channel {cname base nets} {
    global chan
    set y $base
    set last 0
    foreach entry $nets {
        lassign $entry net width
        if {$width eq ""} { set width 0.3 }
        if {$last > 0} { set y [expr {$y + $last / 2.0 + 0.5 + $width / 2.0}] }
        dict set chan $cname $net y $y
        dict set chan $cname $net width $width
        dict set chan $cname $net xs {}
        set last $width
    }
    return $y
}

proc track_y {cname net} {
    global chan
    return [dict get $chan $cname $net y]
}

# Drop from a device terminal to its net's track.
proc connect {cname name term net {barwidth 0.3}} {
    global chan
    lassign [terminal $name $term $barwidth] x y
    set ty [track_y $cname $net]
    set layer [droplayer $name]
    vwire m$layer $x $y $ty 0.3
    if {$layer == 5} { lappend ::metal5_drops [list $cname $x $y $ty] }
    if {$layer == 3} {
        stack 3 4 $x $ty
    } else {
        at [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        paint via4
        rect m4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
        rect m5 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    }
    dict with chan $cname $net { lappend xs $x }
}

# A device with its terminals on nets, in D G S B order (R1 R2 for rppd).
proc wire_device {cname name nets {barwidth 0.3}} {
    if {[attribute $name type] eq "rppd"} {
        foreach term {R1 R2} net $nets { connect $cname $name $term $net }
        return
    }

    # Short gate pads are under the Metal1 minimum area (M1.d), so both are
    # widened, the unused one included.
    set x [attribute $name x]
    if {[attribute $name rot]} { set s_list {} } else { set s_list {1 -1} }
    foreach s $s_list {
        set gy [expr {[attribute $name y] + $s * ([attribute $name w] / 2.0 + 0.22)}]
        rect m1 [expr {$x - 0.3}] [expr {$gy - 0.08}] [expr {$x + 0.3}] [expr {$gy + 0.08}]
    }
    foreach term {D G S B} net $nets { connect $cname $name $term $net $barwidth }
}

# Draw every track of a channel over its drops, stretched to reach the
# points in reach (a track that leaves the block).
proc draw_tracks {cname {reach {}}} {
    global chan
    dict for {net info} [dict get $chan $cname] {
        set xs [dict get $info xs]
        set y  [dict get $info y]
        if {[dict exists $reach $net]} { lappend xs {*}[dict get $reach $net] }
        if {[llength $xs] == 0} continue
        hwire m4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y [dict get $info width]
    }
}

# Place devices left to right from x0 with a fixed gap, at row height y.
proc row {x0 y side gap specs} {
    set x $x0
    foreach spec $specs {
        lassign $spec name type w l nf rot
        if {$rot eq ""} { set rot 0 }
        device $name $type $w $l $nf $x $y $side left $rot
        set x [expr {$x + 2 * [attribute $name half_width] + $gap}]
    }
    return $x
}

proc lift {names dy} {
    global dev
    foreach name $names {
        select cell $name
        move n [format %.3fum $dy]
        select clear
        dict set dev $name y [expr {[attribute $name y] + $dy}]
    }
}

proc row_top {names} {
    set top -1e9
    foreach name $names { set top [expr {max($top, [attribute $name y] + [attribute $name half_height])}] }
    return $top
}

proc row_bottom {names} {
    set bottom 1e9
    foreach name $names { set bottom [expr {min($bottom, [attribute $name y] - [attribute $name half_height])}] }
    return $bottom
}

proc row_right {names} {
    set right -1e9
    foreach name $names { set right [expr {max($right, [attribute $name x] + [attribute $name half_width])}] }
    return $right
}

# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

# Pairs and mirrors are split in halves and placed A B B A between dummies,
# each group contiguous at one gap.
proc ota {} {
    global dev ota_nets

    set nrow [subst {
        {DNL1 nmos 4 20 1} {N3La nmos 4 20 1} {N6La nmos 1 20 1} {N4La nmos 4 20 1} {N5La nmos 1 20 1}
        {N5Lb nmos 1 20 1} {N4Lb nmos 4 20 1} {N6Lb nmos 1 20 1} {N3Lb nmos 4 20 1} {DNL2 nmos 4 20 1}
        {DNH1 nmos 1 4 1}  {N3Ha nmos 1 4 1}  {N6Ha nmos 1 4 1}  {N4Ha nmos 1 4 1}  {N5Ha nmos 1 4 1}
        {N5Hb nmos 1 4 1}  {N4Hb nmos 1 4 1}  {N6Hb nmos 1 4 1}  {N3Hb nmos 1 4 1}  {DNH2 nmos 1 4 1}
        {NSL nmos 3.2 4 1} {NSH nmos 10 8 4} {NHN nmos 1 0.13 1} {NHO nmos 1 0.13 1}
        {TLG nmos 1 0.13 1} {THG nmos 1 0.13 1} {CSN nmos 2 0.13 2} {CLX nmos 1 0.13 1}
        {N6S nmos 2 0.13 1} {N3S nmos 2 0.13 1} {P8C nmos 1 0.13 1}
        {RZ rppd [size rz_w] [size rz_l] 1}
    }]
    set prow {
        {TLD pmos 2 4 1} {TL pmos 2 4 1} {TLO pmos 1 0.13 1} {TLH pmos 1 0.13 1}
        {THD pmos 8 2 1} {TH pmos 8 2 1} {THO pmos 1 0.13 1}
        {DPL1 pmos 10 2 1} {P1La pmos 10 2 1} {P2La pmos 10 2 1} {P2Lb pmos 10 2 1} {P1Lb pmos 10 2 1} {DPL2 pmos 10 2 1}
        {DPH1 pmos 10 1 1} {P1Ha pmos 10 1 1} {P2Ha pmos 10 1 1} {P2Hb pmos 10 1 1} {P1Hb pmos 10 1 1} {DPH2 pmos 10 1 1}
        {DPM1 pmos 1 20 1} {P7La pmos 1 20 1} {P8La pmos 1 20 1} {P8Lb pmos 1 20 1} {P7Lb pmos 1 20 1} {DPM2 pmos 1 20 1}
        {DPN1 pmos 4 2 1}  {P7Ha pmos 4 2 1}  {P8Ha pmos 4 2 1}  {P8Hb pmos 4 2 1}  {P7Hb pmos 4 2 1}  {DPN2 pmos 4 2 1}
        {PD pmos 5 0.3 16} {NHP pmos 1 0.13 1} {CSP pmos 2 0.13 2}
        {P8S pmos 2 0.13 1} {P7S pmos 2 0.13 1} {N6C pmos 1 0.13 1}
    }
    set gap 2.0
    set nright [row 0 0 up $gap $nrow]
    set nnames [lmap s $nrow {lindex $s 0}]
    set pright [row 0 0 down $gap $prow]
    set pnames [lmap s $prow {lindex $s 0}]

    # Channel between the rows
    set ota_nets {{VSS 1.0} HV HVB ON ONB NB NBH TLREF THREF TAILL TAILH
                  D1L D2L D5L D1H D2H D5H S3H S6H S7H S8H X VG ZC CL VREF FB {VDD 1.0}}
    set base [expr {[row_top $nnames] + 2.0}]
    set chtop [channel ota $base $ota_nets]
    lift $pnames [expr {$chtop + 2.0 - [row_bottom $pnames]}]

    set nets {
        DNL1 {VSS VSS VSS VSS}  N3La {D1L D1L VSS VSS} N6La {X D1L VSS VSS}  N4La {D2L D2L VSS VSS}
        N5La {D5L D2L VSS VSS}  N5Lb {D5L D2L VSS VSS} N4Lb {D2L D2L VSS VSS} N6Lb {X D1L VSS VSS}
        N3Lb {D1L D1L VSS VSS}  DNL2 {VSS VSS VSS VSS}
        DNH1 {VSS VSS VSS VSS}  N3Ha {D1H D1H S3H VSS} N6Ha {X D1H S6H VSS}  N4Ha {D2H D2H VSS VSS}
        N5Ha {D5H D2H VSS VSS}  N5Hb {D5H D2H VSS VSS} N4Hb {D2H D2H VSS VSS} N6Hb {X D1H S6H VSS}
        N3Hb {D1H D1H S3H VSS}  DNH2 {VSS VSS VSS VSS}
        NSL {VG NB VSS VSS}     NSH {VG NBH VSS VSS}   NHN {NBH HV NB VSS}    NHO {NBH HVB VSS VSS}
        TLG {TAILL HV VSS VSS}  THG {TAILH HVB VSS VSS} CSN {CL HVB ZC VSS}   CLX {CL HV X VSS}
        N6S {S6H HV VSS VSS}    N3S {S3H VDD VSS VSS}  P8C {S8H HVB VSS VSS}
        RZ {ZC VG}
        TLD {TLREF TLREF VDD VDD} TL {TAILL TLREF VDD VDD} TLO {TLREF ON VDD VDD} TLH {TLREF HVB VDD VDD}
        THD {THREF THREF VDD VDD} TH {TAILH THREF VDD VDD} THO {THREF HV VDD VDD}
        DPL1 {VDD VDD VDD VDD}  P1La {D1L VREF TAILL VDD} P2La {D2L FB TAILL VDD} P2Lb {D2L FB TAILL VDD}
        P1Lb {D1L VREF TAILL VDD} DPL2 {VDD VDD VDD VDD}
        DPH1 {VDD VDD VDD VDD}  P1Ha {D1H VREF TAILH VDD} P2Ha {D2H FB TAILH VDD} P2Hb {D2H FB TAILH VDD}
        P1Hb {D1H VREF TAILH VDD} DPH2 {VDD VDD VDD VDD}
        DPM1 {VDD VDD VDD VDD}  P7La {D5L D5L VDD VDD} P8La {X D5L VDD VDD}  P8Lb {X D5L VDD VDD}
        P7Lb {D5L D5L VDD VDD}  DPM2 {VDD VDD VDD VDD}
        DPN1 {VDD VDD VDD VDD}  P7Ha {D5H D5H S7H VDD} P8Ha {X D5H S8H VDD}  P8Hb {X D5H S8H VDD}
        P7Hb {D5H D5H S7H VDD}  DPN2 {VDD VDD VDD VDD}
        PD {VG X VDD VDD}       NHP {NBH HVB NB VDD}   CSP {CL HV ZC VDD}
        P8S {S8H HVB VDD VDD}   P7S {S7H VSS VDD VDD}  N6C {S6H HV VDD VDD}
    }
    dict for {name list} $nets {
        wire_device ota $name $list
    }
    return [list [expr {max($nright, $pright)}] [row_top $pnames] [row_bottom $nnames] $base $chtop]
}

# ------------------------------------------------------------------------------
# Pass slice
# ------------------------------------------------------------------------------

# Switches below, the pass device above, one channel between. The VSS, VG and
# VDD tracks, the pass device's Metal2 straps, the VOUT strap on Metal3 and the
# supply straps on TopMetal1 (VDD) and TopMetal2 (VOUT) run the full width, so
# neighbouring slices join by abutment. Control lines leave on Metal5 stubs at
# the bottom edge.
#
# Load path: every source finger has its own two-cut stack to a 0.5 um Metal5
# drop and two TopVia1 cuts into the VDD strap; every drain finger a two-cut
# stack and a 0.5 um Metal3 drop into the VOUT strap, which two via arrays take
# up to TopMetal2. The gate leaves at the middle (drain) finger, between two
# source drops.
proc slice {} {
    global dev chan slice_width slice_pins slice_tracks
    load wr_core_slice

    set pins     {EN ENB}
    set switches {{MTN nmos 2 0.13 1} {MTP pmos 2 0.13 1} {MTI pmos 1 0.13 1}}
    set wiring   {MTN {GATE EN VG VSS} MTP {GATE ENB VG VDD} MTI {GATE EN VDD VDD}}

    set x0 [expr {0.8 * ([llength $pins] + 1) + 1.4}]
    set sright [row $x0 0 up 2.0 $switches]
    set snames [lmap spec $switches {lindex $spec 0}]
    set base [expr {[row_top $snames] + 2.0}]
    set vdd_y [channel slice $base [concat $pins {VSS GATE VG {VDD 1.2}}]]

    device MP pmos [size pass_w] [size pass_l] [size pass_fingers] 0 0 down
    set width [expr {max(2 * [attribute MP half_width], $sright) + 2.0}]
    set slice_width $width
    lift MP [expr {$vdd_y + 2.5 - [row_bottom MP]}]
    select cell MP
    move e [grid [expr {$width / 2.0}]]
    select clear
    dict set dev MP x [expr {$width / 2.0}]

    dict for {name nets} $wiring { wire_device slice $name $nets }
    connect slice MP B VDD

    # The gate's drop is narrow, so the two-cut TopVia1 pads beside it keep
    # the wide-metal space.
    lassign [terminal MP G] gx gy
    set ty [track_y slice GATE]
    vwire m5 $gx $gy $ty 0.2
    at [expr {$gx - 0.1}] [expr {$ty - 0.1}] [expr {$gx + 0.1}] [expr {$ty + 0.1}]
    paint via4
    rect m4 [expr {$gx - 0.2}] [expr {$ty - 0.2}] [expr {$gx + 0.2}] [expr {$ty + 0.2}]
    rect m5 [expr {$gx - 0.2}] [expr {$ty - 0.2}] [expr {$gx + 0.2}] [expr {$ty + 0.2}]
    dict set chan slice GATE xs [concat [dict get $chan slice GATE xs] $gx]

    # Pass device straps and finger stacks
    set x  [attribute MP x]
    set y  [attribute MP y]
    set nf [attribute MP nf]
    set pitch [expr {[attribute MP l] + 0.38}]
    set yd [expr {$y + [attribute MP w] / 4.0}]
    set ys [expr {$y - [attribute MP w] / 4.0}]
    set vout_y [expr {$y + [attribute MP half_height] + 2.5}]
    rect m2 0 [expr {$yd - 0.5}] $width [expr {$yd + 0.5}]
    rect m2 0 [expr {$ys - 0.5}] $width [expr {$ys + 0.5}]
    rect m3 0 [expr {$vout_y - 2.0}] $width [expr {$vout_y + 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set fx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            pair_stack 1 3 $fx $yd
            vwire m3 $fx $yd $vout_y 0.5
        } else {
            pair_stack 1 5 $fx $ys
            vwire m5 $fx $ys $vdd_y 0.5
            via_array 5 $fx $vdd_y 0.62 1.46
            at [expr {$fx - 0.1}] [expr {$vdd_y - 0.1}] [expr {$fx + 0.1}] [expr {$vdd_y + 0.1}]
            paint via4
        }
    }

    # Supply straps: VDD on TopMetal1 over the channel, VOUT on TopMetal2
    # over the VOUT strap, which two via arrays of the slice feed. Their
    # centres sit on the 5 nm grid, so each array keeps its drawn size.
    rect m6 0 [expr {$vdd_y - 4.0}] $width [expr {$vdd_y + 4.0}]
    rect m7 0 [expr {$vout_y - 4.0}] $width [expr {$vout_y + 4.0}]
    foreach fraction {0.25 0.75} {
        set fx [expr {round($width * $fraction / 0.005) * 0.005}]
        via_array 3 $fx $vout_y 2.0 2.0
        via_array 4 $fx $vout_y 2.0 2.0
        via_array 5 $fx $vout_y 2.4 2.4
        via_array 6 $fx $vout_y 6.0 6.0
    }

    # Tracks
    foreach net {VSS VG VDD} {
        set h [expr {[dict get $chan slice $net width] / 2.0}]
        rect m4 0 [expr {[track_y slice $net] - $h}] $width [expr {[track_y slice $net] + $h}]
    }
    set bottom [expr {[row_bottom $snames] - 1.0}]
    set slice_pins {}
    set i 0
    foreach net $pins {
        set px [expr {0.8 * ($i + 1)}]
        set ty [track_y slice $net]
        dict with chan slice $net { lappend xs $px }
        at [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]
        paint via4
        rect m5 [expr {$px - 0.2}] [expr {$ty - 0.2}] [expr {$px + 0.2}] [expr {$ty + 0.2}]
        vwire m5 $px $bottom $ty 0.3
        dict set slice_pins $net [list $px $bottom]
        incr i
    }
    foreach net [concat $pins GATE] {
        set xs [dict get $chan slice $net xs]
        hwire m4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [track_y slice $net] 0.3
    }
    set slice_tracks [dict create VSS [track_y slice VSS] VG [track_y slice VG] VDD $vdd_y \
        VOUT $vout_y bottom $bottom top [expr {$vout_y + 4.0}] \
        GATE [list [tcl::mathfunc::min {*}[dict get $chan slice GATE xs]] [track_y slice GATE]]]
}

# ------------------------------------------------------------------------------
# Miller array
# ------------------------------------------------------------------------------

# Units in two rows: the light units (CL) in the bottom row, the heavy ones
# (ZC) in the top row, from the left. The bottom plates on Metal5 are bridged
# into one X plate, each row's top plates on TopMetal1, and every net leaves
# on the left edge.
proc miller {x0 y0} {
    set side  [size miller_side]
    set pitch [expr {$side + 3.3}]
    set counts [list CL [size miller_light] ZC [size miller_heavy]]
    set columns [expr {max([size miller_light], [size miller_heavy])}]
    set rw 0
    dict for {net count} $counts {
        for {set col 0} {$col < $count} {incr col} {
            set name [expr {$net eq "CL" ? "CL$col" : "CH[expr {$col + 1}]"}]
            set cx [expr {$x0 + $pitch * ($col + 0.5)}]
            set cy [expr {$y0 + $pitch * ($rw + 0.5)}]
            at 0 0 0 0
            magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75
            select cell $name
            set bounds [box values]
            move to [grid [expr {$cx - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]] \
                    [grid [expr {$cy - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]]
            select clear
        }
        dict set last $net [expr {$x0 + $pitch * ($count - 0.5)}]
        incr rw
    }

    set c0 [expr {$x0 + $pitch * 0.5}]
    set cend [expr {$x0 + $pitch * ($columns - 0.5)}]
    set r0 [expr {$y0 + $pitch * 0.5}]
    set r1 [expr {$y0 + $pitch * 1.5}]

    # Bottom plate bridges
    hwire m5 $c0 [dict get $last CL] $r0 5.0
    hwire m5 $c0 [dict get $last ZC] $r1 5.0
    for {set col 0} {$col < $columns} {incr col} {
        set cx [expr {$x0 + $pitch * ($col + 0.5)}]
        if {$col < [size miller_light] && $col < [size miller_heavy]} { vwire m5 $cx $r0 $r1 5.0 }
    }

    # Top plate bridges, one row a net
    hwire m6 $c0 [dict get $last CL] $r0 3.0
    hwire m6 $c0 [dict get $last ZC] $r1 3.0

    # Exits on the left edge
    set exits {}
    set xx [expr {$x0 - 3.0}]
    set xm [expr {$y0 + $pitch}]
    hwire m5 $xx $c0 $xm 3.0
    dict set exits X [list $xx $xm]
    foreach net {CL ZC} xe [list [expr {$x0 - 7.0}] [expr {$x0 - 11.0}]] ye [list $r0 $r1] {
        hwire m6 $xe $c0 $ye 3.0
        via_array 5 $xe $ye 1.5 1.5
        dict set exits $net [list $xe $ye]
    }
    return $exits
}

# ------------------------------------------------------------------------------
# Bleed
# ------------------------------------------------------------------------------

# The bleed resistor above its switch, in a cell of its own whose origin is the
# centre of the VOUT via arrays. Every level from the resistor's head to
# TopMetal2 has at least 20 cuts (4 mA at 0.2 mA a cut). The switch's fingers
# carry Metal2 strips, drains up into a plate that meets the resistor's lower
# head and sources down into the VSS bus, with Via1 cuts along each strip.
# The gate leaves at the lower left end of its bar, clear of the bus.
proc bleed {} {
    global bleed_box bleed_gate bleed_bus bleed_node
    load wr_core_bleed

    via_array 2 0 0 2.3 2.3
    via_array 3 0 0 2.3 2.3
    via_array 4 0 0 2.3 2.3
    via_array 5 0 0 4.2 4.2
    via_array 6 0 0 10.0 10.0

    # Resistor, its upper head under the arrays
    set head 2.0
    device RB rppd [size bleed_rw] [size bleed_rl] 1 0 0 up
    set ry [expr {[attribute RB half_height] - 0.37}]
    set rb_y [expr {-$head - $ry}]
    lift RB $rb_y
    set half [expr {[size bleed_rw] / 2.0 - 0.05}]
    rect m2 [expr {-$half}] [expr {-$head - 0.2}] $half 1.25

    # Switch
    device MB nmos [size bleed_w] [size bleed_l] [size bleed_fingers] 0 0 up
    set mb_y [expr {$rb_y - [attribute RB half_height] - 1.5 - [attribute MB half_height]}]
    lift MB $mb_y
    set nf    [attribute MB nf]
    set pitch [expr {[attribute MB l] + 0.38}]
    set edge  [expr {[attribute MB w] / 2.0}]
    set low_head [expr {$rb_y - $ry}]
    rect m2 [expr {-$half}] [expr {$mb_y + $edge}] $half [expr {$low_head + 0.2}]
    set bleed_node [list 0 [expr {($mb_y + $edge + $low_head + 0.2) / 2.0}]]
    set first [expr {-($nf / 2.0) * $pitch}]
    for {set k 0} {$k <= $nf} {incr k} {
        set fx [expr {$first + $k * $pitch}]
        set sign [expr {$k % 2 == 0 ? 1 : -1}]
        set inner [expr {$mb_y + $sign * 0.3}]
        set outer [expr {$mb_y + $sign * $edge}]
        rect m2 [expr {$fx - 0.13}] $inner [expr {$fx + 0.13}] $outer
        at [expr {$fx - 0.1}] [expr {$mb_y + $sign * 0.4}] [expr {$fx + 0.1}] [expr {$mb_y + $sign * ($edge - 0.2)}]
        paint via1
    }

    # VSS bus below, tied to the guard ring along its lower side
    set bus_left [expr {$first + $pitch - 0.07}]
    set right [expr {max([attribute RB half_width], 5.0)}]
    set bus_top [expr {$mb_y - $edge}]
    set bus_bottom [expr {$bus_top - 4.5}]
    rect m2 $bus_left $bus_bottom $right $bus_top
    set ring_y [expr {$mb_y - $edge - 0.67}]
    foreach fx {0.0 1.0 2.0} { stack 1 2 $fx $ring_y horz }

    # Gate
    set gy [expr {$mb_y - $edge - 0.22}]
    stack 1 2 $first $gy horz 0.13
    set gx [expr {$first - 0.6}]
    hwire m2 $gx $first $gy 0.3
    stack 2 3 $gx $gy

    select top cell
    set bleed_box [box values]
    set bleed_gate [list $gx $gy]
    set bleed_bus [list $right [expr {($bus_top + $bus_bottom) / 2.0}] [expr {$bus_top - $bus_bottom}]]
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

# Place an instance of a cell so that the cell's origin lands at (x, y).
proc place_cell {cell inst box x y} {
    at 0 0 0 0
    getcell $cell
    identify $inst
    select cell $inst
    move to [format %.3fum [expr {$x + [lindex $box 0]}]] [format %.3fum [expr {$y + [lindex $box 1]}]]
    select clear
}

proc m5_to_track {x y1 ty} {
    vwire m5 $x $y1 $ty 0.3
    at [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    paint via4
    rect m4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    rect m5 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
}

# One closed ring of tap diffusion with a row of contacts and Metal1 on it,
# centred on the outline x1 y1 x2 y2; an N-well ring also gets its well.
proc tap_ring {kind x1 y1 x2 y2} {
    set sides [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
                    [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side ax ay bx by
        if {$kind eq "nwell"} { rect nwell [expr {$ax - 1.0}] [expr {$ay - 1.0}] [expr {$bx + 1.0}] [expr {$by + 1.0}] }
        set diffusion [expr {$kind eq "nwell" ? "nsd" : "psd"}]
        set contact   [expr {$kind eq "nwell" ? "nsc" : "psc"}]
        rect $diffusion [expr {$ax - 0.3}] [expr {$ay - 0.3}] [expr {$bx + 0.3}] [expr {$by + 0.3}]
        rect $contact   [expr {$ax - 0.15}] [expr {$ay - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]
        rect m1         [expr {$ax - 0.25}] [expr {$ay - 0.25}] [expr {$bx + 0.25}] [expr {$by + 0.25}]
    }
}

proc core {} {
    global slice_width slice_pins slice_tracks slice_box chan bleed_box bleed_gate bleed_bus \
        bleed_node metal5_drops

    slice
    select top cell
    set slice_box [box values]
    bleed

    # The amplifier on top
    load wr_core
    set metal5_drops {}
    set middle [expr {8 * $slice_width}]
    lassign [ota] ota_right ota_top ota_bottom chan_base chan_top

    # Pass row and its control buses, inside the rings
    set row_y [expr {$ota_bottom - 9.0 - [dict get $slice_tracks top]}]
    set row_right [expr {16 * $slice_width}]
    set bus_nets {HV HVB ON ONB}
    set bus_top [expr {$row_y + [dict get $slice_tracks bottom] - 1.5}]
    set bus_bottom [expr {$bus_top - 0.8 * ([llength $bus_nets] - 1)}]
    set controls {}
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {$i * $slice_width}]
        place_cell wr_core_slice slice$i $slice_box $x $row_y
        # The gate net carries the schematic's name, which the extracted
        # netlist writes as xpass_xN_gate, so that a bench can read every pass
        # gate on the drawn core. The label is no port: it has no pin shape.
        lassign [dict get $slice_tracks GATE] gx gy
        rect m4 [expr {$x + $gx - 0.15}] [expr {$row_y + $gy - 0.15}] [expr {$x + $gx + 0.15}] [expr {$row_y + $gy + 0.15}]
        at [expr {$x + $gx - 0.05}] [expr {$row_y + $gy - 0.05}] [expr {$x + $gx + 0.05}] [expr {$row_y + $gy + 0.05}]
        label xpass.x$i.gate FreeSans 0.3 0 0 0 c m4
        set pair [expr {$i < 2 ? {ON ONB} : {HV HVB}}]
        foreach pin {EN ENB} net $pair {
            lassign [dict get $slice_pins $pin] px py
            set ty [expr {$bus_top - [lsearch $bus_nets $net] * 0.8}]
            at [expr {$x + $px - 0.15}] $ty [expr {$x + $px + 0.15}] [expr {$row_y + $py}]
            paint m5
            m5_to_track [expr {$x + $px}] $ty $ty
            dict lappend controls $net [expr {$x + $px}]
        }
    }

    # Substrate ring to VSS inside an N-well ring to VDD, around the row and
    # its buses
    set inner_x1 -1.0
    set inner_y1 [expr {$bus_bottom - 1.5}]
    set inner_x2 [expr {$row_right + 1.0}]
    set inner_y2 [expr {$row_y + [dict get $slice_tracks top] + 1.0}]
    tap_ring psub  [expr {$inner_x1 - 0.8}] [expr {$inner_y1 - 0.8}] [expr {$inner_x2 + 0.8}] [expr {$inner_y2 + 0.8}]
    tap_ring nwell [expr {$inner_x1 - 3.3}] [expr {$inner_y1 - 3.3}] [expr {$inner_x2 + 3.3}] [expr {$inner_y2 + 3.3}]
    set ring_vss [expr {$inner_x1 - 0.8}]
    set ring_vdd [expr {$inner_x1 - 3.3}]

    # VG: Metal5 from the amplifier's track straight down to the row's track,
    # over the NMOS row, at the first point near the middle clear of the
    # PMOS row's Metal5 drops that cross the VG track
    set vg_top   [track_y ota VG]
    set vg_track [expr {$row_y + [dict get $slice_tracks VG]}]
    set vg_x $middle
    set clear 0
    while {!$clear} {
        set clear 1
        foreach drop $metal5_drops {
            lassign $drop cname dx dy dty
            if {$cname eq "ota" && $dty < $vg_top && abs($dx - $vg_x) < 1.0} { set clear 0 }
        }
        if {!$clear} { set vg_x [expr {$vg_x + 0.5}] }
    }
    m5_to_track $vg_x $vg_track $vg_top
    m5_to_track $vg_x $vg_top $vg_track
    dict set reach VG $vg_x

    # Risers on the left edge, VSS outermost
    set risers {VDD HV HVB ON ONB VSS}
    set rx [expr {$ring_vdd - 2.0}]
    foreach net $risers {
        set width [expr {$net in {VDD VSS} ? 1.0 : 0.3}]
        set rx [expr {$rx - $width / 2.0}]
        dict set reach $net $rx
        set ty [track_y ota $net]
        if {$net in {VDD VSS}} {
            set low [expr {$row_y + [dict get $slice_tracks $net]}]
            vwire m3 $rx $ty $low $width
            stack 3 4 $rx $ty
            stack 3 4 $rx $low
            hwire m4 $rx 0 $low [expr {$net eq "VDD" ? 1.2 : 0.3}]
        } else {
            set low [expr {$bus_top - [lsearch $bus_nets $net] * 0.8}]
            vwire m3 $rx $ty $low $width
            stack 3 4 $rx $ty
            stack 3 4 $rx $low
            hwire m4 $rx [tcl::mathfunc::max {*}[dict get $controls $net]] $low 0.3
        }
        set rx [expr {$rx - $width / 2.0 - 0.6}]
    }
    stack 1 4 $ring_vss [expr {$row_y + [dict get $slice_tracks VSS]}]
    stack 1 4 $ring_vdd [expr {$row_y + [dict get $slice_tracks VDD]}]
    set port_x [expr {$rx - 0.5}]
    foreach net {VREF FB NB TLREF THREF} { dict set reach $net $port_x }

    # Bleed beyond the risers: VOUT from the TopMetal2 strap, VSS on its own
    # Metal2 strap to the foot of the VSS riser, which is the VSS pin, and the
    # gate on the HV bus
    set vss_x [dict get $reach VSS]
    set vout_y [expr {$row_y + [dict get $slice_tracks VOUT]}]
    lassign $bleed_bus bus_right bus_y bus_height
    set bleed_x [expr {$vss_x - 3.2 - $bus_right}]
    place_cell wr_core_bleed bleed $bleed_box $bleed_x $vout_y

    # The node between resistor and switch is labelled like the pass gates
    lassign $bleed_node nx ny
    set nx [expr {$bleed_x + $nx}]
    set ny [expr {$vout_y + $ny}]
    rect m2 [expr {$nx - 0.15}] [expr {$ny - 0.15}] [expr {$nx + 0.15}] [expr {$ny + 0.15}]
    at [expr {$nx - 0.05}] [expr {$ny - 0.05}] [expr {$nx + 0.05}] [expr {$ny + 0.05}]
    label xpass.bleed FreeSans 0.3 0 0 0 c m2

    rect m7 [expr {$bleed_x - 5.0}] [expr {$vout_y - 4.0}] 0 [expr {$vout_y + 4.0}]
    set strap_y [expr {$vout_y + $bus_y}]
    set pin_x [expr {$vss_x - 0.75}]
    rect m2 [expr {$bleed_x + $bus_right}] [expr {$strap_y - $bus_height / 2.0}] \
        [expr {$pin_x + 1.25}] [expr {$strap_y + $bus_height / 2.0}]
    via_array 2 $pin_x $strap_y 2.3 2.3
    set vss_top [expr {$row_y + [dict get $slice_tracks VSS]}]
    vwire m3 $vss_x [expr {min($vss_top, $strap_y)}] [expr {max($vss_top, $strap_y)}] 1.0
    lassign $bleed_gate gx gy
    set gx [expr {$bleed_x + $gx}]
    set gy [expr {$vout_y + $gy}]
    vwire m3 $gx $gy $bus_top 0.3
    stack 3 4 $gx $bus_top
    hwire m4 $gx [dict get $reach HV] $bus_top 0.3

    # Miller array beside the amplifier and the pass row
    set exits [miller [expr {max($ota_right, $row_right) + 14.0}] \
        [expr {$row_y + [dict get $slice_tracks bottom] - 4.0}]]
    dict for {net point} $exits {
        lassign $point ex ey
        m5_to_track $ex $ey [track_y ota $net]
        dict lappend reach $net $ex
    }
    draw_tracks ota $reach

    # Ports: VDD and VOUT on their straps at the row's middle, VSS where the
    # bleed's strap meets the amplifier's riser
    label_port VDD  m6 $middle [expr {$row_y + [dict get $slice_tracks VDD]}]
    label_port VOUT m7 $middle $vout_y
    label_port VSS  m3 $vss_x $strap_y
    foreach net {HV HVB ON ONB} {
        label_port $net m4 [dict get $reach $net] [expr {$bus_top - [lsearch $bus_nets $net] * 0.8}]
    }
    foreach net {VREF FB NB TLREF THREF} {
        label_port $net m4 $port_x [track_y ota $net]
    }
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

core
load wr_core
select top cell
puts "wr_core size [box values]"
writeall force
gds write $out_dir/wr_core.gds
quit -noprompt
