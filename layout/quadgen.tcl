# ======================================================================================================================
# quadgen.tcl  Layout of the quadrature divide-by-two
# ======================================================================================================================

# ---- device sizes (um) -----------------------------------------------------------------------------
# Magic's generator names a cell by a hash of its parameter text, and different texts can share a hash (2.0
# hashed like 3.0 here). The 2 um widths are therefore integers, and place stops on a cell name that two
# parameter sets share.
set tail_w      3.0  ;# finger width, eight fingers
set tail_l      0.5
set tail_nf     8
set clk_w       3.0  ;# each clock device is two instances of four fingers
set clk_l       0.13
set clk_nf      4
set pair_w      4.0  ;# latch and preamplifier pairs: two instances of two fingers each
set pair_l      0.13
set pair_nf     2
set load_w      2.4
set load_l      4.0
set pre_tail_nf 5    ;# preamplifier tail: two instances of five fingers
set pre_load_w  3.0
set pre_load_l  3.9
set c1_w        20.0 ;# coupling MIM, preamplifier output to x
set fb_w        0.5
set fb_l        38.0
set inv_w       2    ;# inverter fingers: NMOS one instance of 16, PMOS two of 20
set inv_l       0.2
set inv_n_nf    16
set inv_p_nf    20
set keep_w      2    ;# output keeper: NMOS two fingers, PMOS four
set keep_l      0.13
set keep_n_nf   2
set keep_p_nf   4
set ckc_w       20.0 ;# clock coupling MIMs
set ckr_l       19.0 ;# clock bias resistors, two in series
set cbc_w       25.0 ;# bias decoupling MIM
set cb1_l       15.0 ;# divider to VDD, two in series
set cb2_l       26.667 ;# divider to VSS, three in series

# ---- floorplan (um) --------------------------------------------------------------------------------
set pitch       0.7  ;# M3 track pitch in a channel
set out_pitch   1.2  ;# latch and preamplifier output groups, wider for less load
set tile_w      26.8 ;# converter tile
set tile_x0     3.9  ;# leaves room for the grounded TopMetal1 strip left of the first tile
set tile_gap    2.7  ;# between tiles, for the grounded TopMetal1 strip there
set latch_dx    15.6 ;# latch centre from the block centre
set pair_pitch  3.4  ;# keeps the pair sources 0.45 from the clock drains in the channel between them
set clk_pitch   4.54 ;# puts the inner clock sources on the tail drains
set clk_shift   0.0
set load_dx     13.9 ;# load resistors from the latch centre
set track_dx    12.1 ;# latch-local tracks either side of the latch centre
set pre_load_dx 9.0  ;# preamplifier loads from its centre
set pre_tail_dx 14.1 ;# preamplifier tail halves from its centre
set pre_in_dx   7.5  ;# risers from the latch outputs either side of the preamplifier centre

# ---- drawing primitives ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {wd 0.3}} {
    set h [expr {$wd / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {wd 0.3}} {
    set h [expr {$wd / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# one cut between metal n and n+1, no pads
proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack from metal n1 to metal n2 with 0.4 um pads
proc stack {x y n1 n2} {
    for {set n $n1} {$n <= $n2} {incr n} {
        rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set n $n1} {$n < $n2} {incr n} {
        cut $n $x $y
    }
}

# M2 stub from a device terminal at (x, y) to the M3 track at ty. Where a group of tracks must load its
# nets alike, reach() carries the stub on to the far side of the group.
proc stub {x y ty {wd 0.2}} {
    global reach
    set e [expr {$ty > $y ? 0.15 : -0.15}]
    set end [expr {$ty + $e}]
    set key [format "%s%.3f" [expr {$ty > $y ? "up" : "dn"}] $ty]
    if {[info exists reach($key)]} { set end $reach($key) }
    vwire m2 $x $y $end $wd
    cut 2 $x $ty
}

# place a generated cell centred at (cx, cy)
proc place {name device cx cy args} {
    global cell_params
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    if {[info exists cell_params($def)] && $cell_params($def) ne $args} {
        error "$name: cell $def already drawn with $cell_params($def)"
    }
    set cell_params($def) $args
    select cell $name
    set bb [box values]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move to [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]
    select clear
}

# ---- device procedures -----------------------------------------------------------------------------
# MOS centred at (cx, cy), gates contacted on top, drains on even columns. Each terminal goes by an M2
# stub to its M3 track at yd, ys or yg; the gate leaves through a via left of the device, at gx if given.
proc mos {name type cx cy w l nf yd ys yg {gx ""}} {
    place $name $type $cx $cy w $w l $l nf $nf viagate 0
    set p [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $p}]
        stub $x $cy [expr {$i % 2 ? $ys : $yd}]
    }
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    if {$gx eq ""} { set gx [expr {$cx - $nf * $p / 2.0 - 0.7}] }
    set xlast [expr {$cx + ($nf / 2.0 - 0.5) * $p}]
    rect m1 $gx [expr {$gy - 0.08}] $xlast [expr {$gy + 0.08}]

    # the unused bottom gate pads are too small for M1.d alone
    set by [expr {$cy - $w / 2.0 - 0.14}]
    for {set i 0} {$i < $nf} {incr i} {
        set fx [expr {$cx + ($i + 0.5 - $nf / 2.0) * $p}]
        rect m1 [expr {$fx - 0.15}] [expr {$by - 0.3}] [expr {$fx + 0.15}] $by
    }
    stack $gx $gy 1 2
    stub $gx $gy $yg 0.3
}

# vertical rppd centred at (cx, cy); bottom head to track ylo, top head to track yhi
proc res {name cx cy w l ylo yhi} {
    place $name rppd $cx $cy w $w l $l guard 0 bar 0
    set hy [expr {$l / 2.0 + 0.24}]
    if {$ylo ne ""} { stub $cx [expr {$cy - $hy}] $ylo }
    if {$yhi ne ""} { stub $cx [expr {$cy + $hy}] $yhi }
    return [list [expr {$cy - $hy}] [expr {$cy + $hy}]]
}

# MIM centred at (cx, cy); the top plate is TopMetal1, the bottom plate Metal5
proc mim {name cx cy w l} {
    place $name cap_cmim $cx $cy w $w l $l
}

# substrate or well tap strip with its metal1
proc tapstrip {kind x1 x2 y} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $c [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# ---- sub-blocks ------------------------------------------------------------------------------------
# CML latch centred at x. Rows from the bottom: tail, clock pair, data and cross-coupled pairs,
# loads. Pairs are ABBA so each half sees the same gradient.
#   nets: tail, sum node, hold node, clocks (sample, hold), data in (p, n), out (p, n)
proc latch {tag x tr} {
    global tail_w tail_l tail_nf clk_w clk_l clk_nf pair_w pair_l pair_nf load_w load_l pair_pitch clk_pitch clk_shift
    global load_dx
    upvar $tr t

    mos ${tag}t sg13_lv_nmos $x $t(rowA) $tail_w $tail_l $tail_nf $t(tail) $t(vss) $t(vbn)

    set order {s h h s}
    for {set i 0} {$i < 4} {incr i} {
        set k [lindex $order $i]
        set cx [expr {$x + ($i - 1.5) * $clk_pitch + $clk_shift}]
        mos ${tag}c$k$i sg13_lv_nmos $cx $t(rowB) $clk_w $clk_l $clk_nf $t($k) $t(tail) $t(ck$k)
    }

    # d1 d2 d2 d1 x2 x1 x1 x2
    set devs {d1 d2 d2 d1 x2 x1 x1 x2}
    for {set i 0} {$i < 8} {incr i} {
        set k [lindex $devs $i]
        set cx [expr {$x + ($i - 3.5) * $pair_pitch}]
        switch $k {
            d1 { set nets [list $t(outn) $t(s) $t(inn)] }
            d2 { set nets [list $t(outp) $t(s) $t(inp)] }
            x1 { set nets [list $t(outp) $t(h) $t(outn)] }
            x2 { set nets [list $t(outn) $t(h) $t(outp)] }
        }
        mos ${tag}$k$i sg13_lv_nmos $cx $t(rowC) $pair_w $pair_l $pair_nf {*}$nets
    }

    res ${tag}rp [expr {$x - $load_dx}] $t(rowD) $load_w $load_l $t(outp) $t(vdd)
    res ${tag}rn [expr {$x + $load_dx}] $t(rowD) $load_w $load_l $t(outn) $t(vdd)
}

# CML preamplifier centred at x, in one row: tail halves outside, loads, then the pair ABBA in the middle.
# Loads and drains of output a sit left of the centre and those of b right of it, towards their converters.
#   nets: tail, VSS, VBN, VDD, in (a, b), out (a, b), latch (a, b), and lo, the foot of the input risers
proc preamp {tag x tr} {
    global tail_w tail_l pair_w pair_l pair_nf pair_pitch pre_tail_nf pre_tail_dx pre_load_w pre_load_l
    global pre_load_dx pre_in_dx tile_w tile_gap
    upvar $tr t

    foreach k {0 1} sign {-1 1} {
        set cx [expr {$x + $sign * $pre_tail_dx}]
        mos ${tag}t$k sg13_lv_nmos $cx $t(row) $tail_w $tail_l $pre_tail_nf $t(tail) $t(vss) $t(vbn)
    }

    # a b b a
    set order {a b b a}
    for {set i 0} {$i < 4} {incr i} {
        set k [lindex $order $i]
        set cx [expr {$x + ($i - 1.5) * $pair_pitch}]
        mos ${tag}$k$i sg13_lv_nmos $cx $t(row) $pair_w $pair_l $pair_nf $t(out$k) $t(tail) $t(in$k)
    }

    res ${tag}ra [expr {$x - $pre_load_dx}] $t(row) $pre_load_w $pre_load_l $t(vdd) $t(outa)
    res ${tag}rb [expr {$x + $pre_load_dx}] $t(row) $pre_load_w $pre_load_l $t(vdd) $t(outb)

    # local tracks, the outputs out to the inputs of both converters of the pair
    set xt [expr {$pre_tail_dx + $pre_tail_nf * ($tail_l + 0.38) / 2.0 + 0.15}]
    hwire m3 $t(tail) [expr {$x - $xt}] [expr {$x + $xt}]
    foreach k {ina inb} {
        hwire m3 $t($k) [expr {$x - $pre_in_dx - 0.15}] [expr {$x + $pre_in_dx + 0.15}]
    }
    foreach k {outa outb} {
        set xe [expr {($tile_w + $tile_gap) / 2.0 + 0.15}]
        hwire m3 $t($k) [expr {$x - $xe}] [expr {$x + $xe}]
    }

    # risers from the latch tracks, both carried over both input tracks
    foreach k {a b} sign {-1 1} {
        set xr [expr {$x + $sign * $pre_in_dx}]
        vwire m4 $xr $t(lo) [expr {$t(inb) + 0.15}]
        cut 3 $xr $t(latch$k)
        cut 3 $xr $t(in$k)
    }
}

# CML-to-CMOS converter tile with its lower-left corner at (x0, y0), y0 on the grounded track below it. Rows
# from the bottom: channel, PMOS half b, VDD rail, PMOS half a with the keeper, channel, NMOS with the keeper,
# VSS rail, coupling MIM. The feedback resistor runs up the left side. The output tracks yo and po (own and
# partner's, for the keeper) span the pair and are drawn by the caller.
proc converter {tag x0 y0 yin_lo out_top yo po} {
    global inv_w inv_l inv_n_nf inv_p_nf keep_w keep_l keep_n_nf keep_p_nf c1_w fb_w fb_l tile_w tile_y

    foreach k {o0 x0 p2 vdd p1 x1 n vss} { set t($k) [expr {$y0 + $tile_y($k)}] }
    set xin   [expr {$x0 + 0.4}]
    set xrf   [expr {$x0 + 1.0}]
    set xxi   [expr {$x0 + 2.2}]
    set xout  [expr {$x0 + $tile_w - 1.2}]
    set p     [expr {$inv_l + 0.38}]
    set pk    [expr {$keep_l + 0.38}]
    set xg    [expr {$x0 + 5.2}]
    set xc0   [expr {$xg + 0.7}]
    set xkg   [expr {$xc0 + $inv_p_nf * $p + 1.28}]
    set xk0   [expr {$xkg + 0.7}]

    # PMOS halves either side of the VDD rail in one well, columns aligned so the source stubs meet
    rect nwell [expr {$x0 + 5.0}] [expr {$t(p2) - 1.7}] [expr {$x0 + $tile_w - 0.9}] [expr {$t(p1) + 1.7}]
    tapstrip n [expr {$x0 + 5.4}] [expr {$x0 + $tile_w - 1.3}] $t(vdd)
    set xa [expr {$xc0 + $inv_p_nf * $p / 2.0}]
    set xkp [expr {$xk0 + $keep_p_nf * $pk / 2.0}]
    mos ${tag}pb sg13_lv_pmos $xa  $t(p2) $inv_w  $inv_l  $inv_p_nf  $t(o0) $t(vdd) $t(x0) $xg
    mos ${tag}pa sg13_lv_pmos $xa  $t(p1) $inv_w  $inv_l  $inv_p_nf  $yo    $t(vdd) $t(x1) $xg
    mos ${tag}kp sg13_lv_pmos $xkp $t(p1) $keep_w $keep_l $keep_p_nf $yo    $t(vdd) $po    $xkg
    foreach i {1 5 9 13 17} { stack [expr {$xc0 + $i * $p}] $t(vdd) 1 3 }
    foreach i {1 3} { stack [expr {$xk0 + $i * $pk}] $t(vdd) 1 3 }

    # NMOS row above the channel, columns on those of the PMOS, so the drain stubs meet
    set xn [expr {$xc0 + $inv_n_nf * $p / 2.0}]
    set xkn [expr {$xk0 + $keep_n_nf * $pk / 2.0}]
    mos ${tag}n  sg13_lv_nmos $xn  $t(n) $inv_w  $inv_l  $inv_n_nf  $yo $t(vss) $t(x1) $xg
    mos ${tag}kn sg13_lv_nmos $xkn $t(n) $keep_w $keep_l $keep_n_nf $yo $t(vss) $po    $xkg
    tapstrip p [expr {$x0 + 5.4}] [expr {$x0 + $tile_w - 1.3}] $t(vss)
    foreach i {1 5 9 13} { stack [expr {$xc0 + $i * $p}] $t(vss) 1 3 }
    stack [expr {$xk0 + $pk}] $t(vss) 1 3

    # local tracks, 0.15 past the end vias
    hwire m3 $t(o0) [expr {$xrf - 0.15}] [expr {$xout + 0.15}]
    hwire m3 $t(x0) [expr {$xxi - 0.15}] [expr {$xg + 0.15}]
    hwire m3 $t(x1) [expr {$xxi - 0.15}] [expr {$xg + 0.15}]

    # feedback resistor: bottom head on the output, top head to x
    set hy [expr {$fb_l / 2.0 + 0.24}]
    set ytop [lindex [res ${tag}rf $xrf [expr {$y0 + 1.1 + $hy}] $fb_w $fb_l $t(o0) ""] 1]
    stack $xrf $ytop 2 4
    hwire m4 $ytop $xrf $xxi

    # MIM: bottom plate tab to the input on the left, top plate tab to x
    set h1  [expr {$c1_w / 2.0 + 0.6}]
    set xc1 [expr {$x0 + 5.2 + $h1}]
    set yc1 [expr {$t(vss) + 1.2 + $h1}]
    mim ${tag}c1 $xc1 $yc1 $c1_w $c1_w
    set ytab [expr {$yc1 - $h1 + 2.0}]
    rect m5 [expr {$x0 + 0.1}] [expr {$ytab - 0.6}] [expr {$xc1 - $h1 + 0.6}] [expr {$ytab + 0.6}]
    stack $xin $ytab 4 5
    vwire m4 $xin $yin_lo $ytab
    set yxt [expr {$yc1 + $h1 - 3.0}]
    toptab $xxi $yxt [expr {$xc1 - $h1 + 1.8}]
    vwire m4 $xxi [expr {$t(x0) - 0.15}] [expr {max($ytop, $yxt) + 0.2}]
    cut 3 $xxi $t(x0)
    cut 3 $xxi $t(x1)

    # output up the right side
    vwire m4 $xout [expr {$t(o0) - 0.15}] $out_top
    cut 3 $xout $t(o0)
    cut 3 $xout $yo
    return [list $t(vss) $t(vdd) [expr {$yc1 + $h1}]]
}

# MIM top plate tab: TopMetal1 from inside the plate (x edge xp) out to a pad at (x, y), down to Metal4
proc toptab {x y xp} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] $xp [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    stack $x $y 4 5
}

# clock coupling MIM: bottom plate is the pin, top plate tab reaches a pad at (xt, yt) outside the bottom plate
proc ckmim {name cx cy xt yt} {
    global ckc_w
    mim $name $cx $cy $ckc_w $ckc_w
    set inner [expr {$cy + $ckc_w / 2.0 - 1.0}]
    rect m6 [expr {$xt - 0.82}] $inner [expr {$xt + 0.82}] [expr {$yt + 0.82}]
    rect m5 [expr {$xt - 0.5}] [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    stack $xt $yt 4 5
}

# resistor split into equal vertical segments at the x positions given, all heads at ytop; returns the
# top and bottom head heights. Series segments are joined in Metal2, which the heads already carry.
proc reschain {name xs l ytop} {
    global fb_w
    set hy [expr {$l / 2.0 + 0.24}]
    set cy [expr {$ytop - $hy}]
    set ybot [expr {$cy - $hy}]
    set k 0
    foreach x $xs {
        place ${name}$k rppd $x $cy w $fb_w l $l guard 0 bar 0
        incr k
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set yj [expr {$k % 2 ? $ybot : $ytop}]
        hwire m2 $yj [lindex $xs [expr {$k - 1}]] [lindex $xs $k] 0.4
    }
    return [list $ytop $ybot]
}

# ---- top cell --------------------------------------------------------------------------------------
cellname create quadgen
load quadgen
select clear

# latch rows and channels, shared by master and slave
set y(vss)   0.6
set y(rowA)  [expr {$y(vss) + 2.6}]
set y(tail)  [expr {$y(rowA) + 2.3}]
set y(vbn)   [expr {$y(tail) + $pitch}]
set y(rowB)  [expr {$y(vbn) + 2.4}]
set y(g1)    [expr {$y(rowB) + 2.3}]
set y(ckn)   [expr {$y(g1) + $pitch}]
set y(gc)    [expr {$y(ckn) + $pitch}]
set y(ckp)   [expr {$y(gc) + $pitch}]
set y(g2)    [expr {$y(ckp) + $pitch}]
set y(s)     [expr {$y(g2) + $pitch}]
set y(h)     [expr {$y(s) + $pitch}]
set y(rowC)  [expr {$y(h) + 2.9}]
set y(g3)    [expr {$y(rowC) + 2.8}]
set y(mn)    [expr {$y(g3) + $out_pitch}]
set y(ga)    [expr {$y(mn) + $out_pitch}]
set y(mp)    [expr {$y(ga) + $out_pitch}]
set y(gb)    [expr {$y(mp) + $out_pitch}]
set y(sn)    [expr {$y(gb) + $out_pitch}]
set y(gd)    [expr {$y(sn) + $out_pitch}]
set y(sp)    [expr {$y(gd) + $out_pitch}]
set y(g4)    [expr {$y(sp) + $out_pitch}]
set y(rowD)  [expr {$y(g4) + 3.2}]
set y(vdd)   [expr {$y(rowD) + 3.3}]
set shields  {g1 gc g2 g3 ga gb gd g4}

# preamplifier band above the latch VDD rail: inputs below the row, outputs above it
set y(pvss)  [expr {$y(vdd) + 1.0}]
set y(pvbn)  [expr {$y(pvss) + 0.75}]
set y(gp0)   [expr {$y(pvbn) + $pitch}]
set y(ina)   [expr {$y(gp0) + $pitch}]
set y(gp1)   [expr {$y(ina) + $pitch}]
set y(inb)   [expr {$y(gp1) + $pitch}]
set y(gp2)   [expr {$y(inb) + $pitch}]
set y(ptail) [expr {$y(gp2) + $pitch}]
set y(rowP)  [expr {$y(ptail) + 2.9}]
set y(go0)   [expr {$y(rowP) + 2.8}]
set y(outa)  [expr {$y(go0) + $out_pitch}]
set y(go1)   [expr {$y(outa) + $out_pitch}]
set y(outb)  [expr {$y(go1) + $out_pitch}]
set y(go2)   [expr {$y(outb) + $out_pitch}]
lappend shields gp0 gp1 gp2 go0 go1 go2

# converter rows from the grounded track below the tiles
set tile_y(o0)  0.7
set tile_y(x0)  [expr {$tile_y(o0) + $pitch}]
set tile_y(p2)  [expr {$tile_y(x0) + 2.3}]
set tile_y(vdd) [expr {$tile_y(p2) + 2.0}]
set tile_y(p1)  [expr {$tile_y(vdd) + 2.2}]
set tile_y(x1)  [expr {$tile_y(p1) + 2.1}]
set tile_y(g5)  [expr {$tile_y(x1) + $pitch}]
set tile_y(oa)  [expr {$tile_y(g5) + $pitch}]
set tile_y(ob)  [expr {$tile_y(oa) + $pitch}]
set tile_y(g6)  [expr {$tile_y(ob) + $pitch}]
set tile_y(n)   [expr {$tile_y(g6) + 2.4}]
set tile_y(vss) [expr {$tile_y(n) + 2.2}]
set ybase    $y(go2)

# equal stub lengths on the clock, latch output, preamplifier and pair tracks
foreach k {ckn ckp} { set reach([format "up%.3f" $y($k)]) [expr {$y(ckp) + 0.15}] }
foreach k {mn mp sn sp} {
    set reach([format "up%.3f" $y($k)]) [expr {$y(sp) + 0.15}]
    set reach([format "dn%.3f" $y($k)]) [expr {$y(mn) - 0.15}]
}
foreach k {ina inb} { set reach([format "dn%.3f" $y($k)]) [expr {$y(ina) - 0.15}] }
foreach k {outa outb} { set reach([format "up%.3f" $y($k)]) [expr {$y(outb) + 0.15}] }
foreach k {oa ob} {
    set yk [expr {$ybase + $tile_y($k)}]
    set reach([format "up%.3f" $yk]) [expr {$ybase + $tile_y(ob) + 0.15}]
    set reach([format "dn%.3f" $yk]) [expr {$ybase + $tile_y(oa) - 0.15}]
}

set width    [expr {2 * $tile_x0 + 4 * $tile_w + 3 * $tile_gap}]
for {set k 0} {$k < 4} {incr k} { set tx($k) [expr {$tile_x0 + $k * ($tile_w + $tile_gap)}] }
set xmid     [expr {$width / 2.0}]
set xm       [expr {$xmid - $latch_dx}]
set xs       [expr {$xmid + $latch_dx}]

# preamplifiers midway between the inputs of their two converters, one pair apart
set xpm      [expr {($tx(0) + $tx(1)) / 2.0 + 0.4}]
set xps      [expr {($tx(2) + $tx(3)) / 2.0 + 0.4}]

foreach k {rowA rowB rowC rowD vss vdd tail vbn s h} { set m($k) $y($k); set s($k) $y($k) }
foreach k {mn mp sn sp} { set m($k) $y($k); set s($k) $y($k) }
array set m [list ckh $y(ckp) cks $y(ckn) outn $y(mn) outp $y(mp) inn $y(sn) inp $y(sp)]
array set s [list ckh $y(ckn) cks $y(ckp) outn $y(sn) outp $y(sp) inn $y(mp) inp $y(mn)]

latch lm $xm m
latch ls $xs s

# latch tracks: local ones per latch, shared ones over both
foreach x [list $xm $xs] {
    foreach k {tail s h} { hwire m3 $y($k) [expr {$x - $track_dx}] [expr {$x + $track_dx}] }
}
hwire m3 $y(vbn) 0 $width
foreach k {ckn ckp} { hwire m3 $y($k) [expr {$xm - $track_dx}] [expr {$xs + $track_dx}] }

# output tracks end at the outermost preamplifier riser and load resistor, every one at the same two ends
set xo1 [expr {$xpm - $pre_in_dx - 0.15}]
set xo2 [expr {max($xps + $pre_in_dx + 0.15, $xs + $load_dx + 0.3)}]
foreach k {mn mp sn sp} { hwire m3 $y($k) $xo1 $xo2 }
hwire m3 $y(vss) 0 $width 0.6

# a grounded track beside every clock and output track, so none of them couples to another directly
foreach k {g1 gc g2} { hwire m3 $y($k) 0.45 [expr {$width - 0.45}] }
foreach k {g3 ga gb gd g4} { hwire m3 $y($k) 0.95 [expr {$width - 0.95}] }
hwire m3 $y(vdd) 0 $width 0.6

tapstrip p 0.3 [expr {$width - 0.3}] $y(vss)
for {set x 1.0} {$x < $width} {set x [expr {$x + 5.2}]} {
    if {abs($x - $xm) > 5.0 && abs($x - $xs) > 5.0} { stack $x $y(vss) 1 3 }
}

# ---- preamplifiers ---------------------------------------------------------------------------------
foreach t {pa pb} {
    array set $t [list row $y(rowP) tail $y(ptail) vbn $y(pvbn) vss $y(pvss) vdd $y(vdd) lo [expr {$y(mn) - 0.3}]]
    foreach k {ina inb outa outb} { set ${t}($k) $y($k) }
}
array set pa [list latcha $y(mn) latchb $y(mp)]
array set pb [list latcha $y(sn) latchb $y(sp)]
preamp pm $xpm pa
preamp ps $xps pb

hwire m3 $y(pvss) 0 $width 0.6
hwire m3 $y(pvbn) 0 $width

# Substrate taps under the VSS track keep the preamplifier rows within LU.b of a tie. The vias stay clear
# of the load and tail stubs that cross or end on the track.
tapstrip p 0.3 [expr {$width - 0.3}] $y(pvss)
set busy {}
foreach xp [list $xpm $xps] {
    foreach sign {-1 1} {
        lappend busy [list [expr {$xp + $sign * $pre_load_dx}] 1.0]
        lappend busy [list [expr {$xp + $sign * $pre_tail_dx}] 3.6]
    }
}
for {set x 1.0} {$x < $width} {set x [expr {$x + 5.2}]} {
    set clear 1
    foreach b $busy { if {abs($x - [lindex $b 0]) < [lindex $b 1]} { set clear 0 } }
    if {$clear} { stack $x $y(pvss) 1 3 }
}
foreach k {gp0 gp1 gp2 go0 go1 go2} { hwire m3 $y($k) 0.95 [expr {$width - 0.95}] }

# VBN up from the latch band, outside the latch output tracks
stack 1.5 $y(vbn) 3 4
stack 1.5 $y(pvbn) 3 4
vwire m4 1.5 $y(vbn) $y(pvbn)

# ---- converters ------------------------------------------------------------------------------------
# Two cross-coupled pairs, every tile input rising from below the preamplifier outputs. The pair tracks
# start at the left edge of the pair, so the x line and feedback resistor of both tiles cross them alike.
set ytop_all [expr {$ybase + 40.4}]
foreach k {oa ob g5 g6} { set yt($k) [expr {$ybase + $tile_y($k)}] }
set tiles {i2 outa i1 outb q2 outa q1 outb}
set k 0
foreach {tag net} $tiles {
    set x0 $tx($k)
    if {$k % 2} {
        set r [converter $tag $x0 $ybase [expr {$y(outa) - 0.3}] $ytop_all $yt(ob) $yt(oa)]
    } else {
        set r [converter $tag $x0 $ybase [expr {$y(outa) - 0.3}] $ytop_all $yt(oa) $yt(ob)]
        foreach t {oa ob} {
            hwire m3 $yt($t) [expr {$x0 + 0.25}] [expr {$tx([expr {$k + 1}]) + $tile_w - 0.75}]
        }
    }
    cut 3 [expr {$x0 + 0.4}] $y($net)
    lassign $r yvt yvp ytop_mim
    incr k
}
foreach t {g5 g6} { hwire m3 $yt($t) 0.95 [expr {$width - 0.95}] }
hwire m3 $yvt 0 $width 0.6
hwire m3 $yvp 0 $width 0.6

# tile VDD rail joined to the latch rail at both edges of the block
foreach x [list 0.35 [expr {$width - 0.35}]] {
    vwire m4 $x [expr {$y(vdd) - 0.2}] [expr {$yvp + 0.2}] 0.4
    stack $x $y(vdd) 3 4
    stack $x $yvp 3 4
}

# grounded M4 at both edges of every tile over the full height: every input and output sees the same
# neighbours, and the tile rail joins the latch rail through them
set grounds {}
for {set k 0} {$k < 4} {incr k} { lappend grounds [expr {$tx($k) - 0.4}] [expr {$tx($k) + $tile_w - 0.4}] }
foreach x $grounds {
    vwire m4 $x [expr {$y(vss) - 0.3}] [expr {$ytop_all - 0.3}]
    foreach g [concat vss pvss $shields] { stack $x $y($g) 3 4 }
    foreach g {g5 g6} { stack $x $yt($g) 3 4 }
    stack $x $yvt 3 4
}

# grounded TopMetal1 and Metal5 strips beside the MIM plates, one left of every tile and one right of the
# last: every plate has a strip at the same distance on its right and every tab one on its left, and no
# plate faces another converter's
set strips {}
for {set k 0} {$k < 4} {incr k} { lappend strips [expr {$tx($k) - 1.26}] }
lappend strips [expr {$tx(3) + $tile_w + $tile_gap - 1.26}]
foreach xsg $strips {
    rect m6 [expr {$xsg - 1.0}] [expr {$yvt + 1.2}] [expr {$xsg + 1.0}] $ytop_mim
    rect m5 [expr {$xsg - 0.5}] [expr {$yvt + 1.2}] [expr {$xsg + 0.5}] $ytop_mim
    set yg [expr {$yvt + 2.0}]
    rect via5 [expr {$xsg - 0.31}] [expr {$yg - 0.31}] [expr {$xsg + 0.31}] [expr {$yg + 0.31}]
    stack $xsg $yg 4 5
    vwire m4 $xsg [expr {$yvt - 0.2}] [expr {$yg + 0.2}]
    stack $xsg $yvt 3 4
}

# ---- clock coupling and bias -----------------------------------------------------------------------
# Below the latches: the two clock MIMs either side of the bias MIM, the clock resistors and the divider
# at the ends. The top plates feed the clock tracks at equal distances from the block centre.
set ytb     -1.6
set xfeed   17.0
set cky     [expr {-1.0 - ($ckc_w / 2.0 + 0.6)}]
set cbx     $xmid
set ybot_all [expr {min(-1.0 - $cbc_w - 1.2, $ytb - $cb2_l - 1.0)}]
set cby     [expr {-1.0 - ($cbc_w / 2.0 + 0.6)}]
set ckdx    [expr {$cbc_w / 2.0 + 0.6 + 1.5 + $ckc_w / 2.0 + 0.6}]

ckmim ckp [expr {$xmid - $ckdx}] $cky [expr {$xmid - $xfeed}] -0.2
ckmim ckn [expr {$xmid + $ckdx}] $cky [expr {$xmid + $xfeed}] -0.2
foreach sign {-1 1} net {ckp ckn} {
    set xf [expr {$xmid + $sign * $xfeed}]
    stack $xf -1.3 3 4
    vwire m4 $xf -1.45 [expr {$y($net) + 0.15}]
    cut 3 $xf $y($net)
}

# bias MIM: top plate to the ckb track, bottom plate to the VSS rail
mim cb $cbx $cby $cbc_w $cbc_w
set yct [expr {$cby + $cbc_w / 2.0 - 1.0}]
set xct [expr {$cbx + 1.5}]
rect m6 [expr {$xct - 0.82}] $yct [expr {$xct + 0.82}] 0.62
rect m5 [expr {$xct - 0.5}] -0.7 [expr {$xct + 0.5}] 0.3
rect via5 [expr {$xct - 0.31}] -0.51 [expr {$xct + 0.31}] 0.11
stack $xct -0.2 3 5
vwire m3 $xct -2.35 -0.2
rect m5 [expr {$cbx + 7.6}] -1.2 [expr {$cbx + 8.4}] 0.8
stack [expr {$cbx + 8.0}] $y(vss) 3 5

# left end: divider to VDD, then the CKP side resistor
set xl {2.0 4.0 6.0 8.0}
reschain rb1 [lrange $xl 0 1] $cb1_l $ytb
reschain rcp [lrange $xl 2 3] $ckr_l $ytb
hwire m2 $ytb 4.0 6.0 0.4
stack 5.0 $ytb 2 3
vwire m3 5.0 -2.35 $ytb
stack 2.0 $ytb 2 3
hwire m3 $ytb 0.35 2.0 0.4
stack 0.35 $ytb 3 4
vwire m4 0.35 [expr {$ytb - 0.2}] [expr {$y(vdd) + 0.2}]
stack 0.35 $y(vdd) 3 4
stack 8.0 $ytb 2 3
hwire m3 -1.3 8.0 [expr {$xmid - $xfeed}]
vwire m3 8.0 -1.3 $ytb

# right end: the CKN side resistor, then the divider to VSS
set xr [list [expr {$width - 8.0}] [expr {$width - 6.3}] [expr {$width - 4.6}] [expr {$width - 2.9}] [expr {$width - 1.2}]]
reschain rcn [lrange $xr 0 1] $ckr_l $ytb
set ends [reschain rb2 [lrange $xr 2 4] $cb2_l $ytb]
hwire m2 $ytb [lindex $xr 1] [lindex $xr 2] 0.4
set xj [expr {([lindex $xr 1] + [lindex $xr 2]) / 2.0}]
stack $xj $ytb 2 3
vwire m3 $xj -2.35 $ytb
hwire m3 -2.2 5.0 $xj
stack [lindex $xr 0] $ytb 2 3
hwire m3 -1.3 [expr {$xmid + $xfeed}] [lindex $xr 0]
vwire m3 [lindex $xr 0] -1.3 $ytb
set ybe [lindex $ends 1]
stack [lindex $xr 4] $ybe 2 4
vwire m4 [lindex $xr 4] $ybe [expr {$y(vss) + 0.2}]
stack [lindex $xr 4] $y(vss) 3 4

# ---- ports -----------------------------------------------------------------------------------------
proc pin {name layer x1 y1 x2 y2 idx} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}
foreach name {CKP CKN} sign {-1 1} idx {1 2} {
    set xk [expr {$xmid + $sign * $ckdx}]
    rect m5 [expr {$xk - 0.5}] $ybot_all [expr {$xk + 0.5}] [expr {$cky - $ckc_w / 2.0}]
    pin $name m5 [expr {$xk - 0.5}] $ybot_all [expr {$xk + 0.5}] [expr {$ybot_all + 0.5}] $idx
}
pin VBN m3 0 [expr {$y(vbn) - 0.15}] 0.3 [expr {$y(vbn) + 0.15}] 3
set k 0
foreach name {IN IP QN QP} idx {5 4 7 6} {
    set xo [expr {$tx($k) + $tile_w - 1.2}]
    pin $name m4 [expr {$xo - 0.15}] [expr {$ytop_all - 0.3}] [expr {$xo + 0.15}] $ytop_all $idx
    incr k
}
pin VDD m3 0 [expr {$y(vdd) - 0.3}] 0.3 [expr {$y(vdd) + 0.3}] 8
pin VSS m3 0 [expr {$y(vss) - 0.3}] 0.3 [expr {$y(vss) + 0.3}] 9

# ---- checks and output -----------------------------------------------------------------------------
select top cell
drc catchup
drc check
drc catchup
puts "magic drc count: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes])" ; puts "   [lrange $boxes 0 2]" }

file mkdir build/layout
gds write build/layout/quadgen.gds
quit -noprompt
