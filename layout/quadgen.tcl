# ----------------------------------------------------------------------------------------------------
# quadgen.tcl: layout of the quadrature divide-by-two
# ----------------------------------------------------------------------------------------------------

# ---- device sizes (um) -----------------------------------------------------------------------------
set tail_w      2.5  ;# finger width, four fingers
set tail_l      0.5
set tail_nf     4
set clk_w       3.0  ;# each clock device is two instances of two fingers
set clk_l       0.13
set clk_nf      2
set pair_w      4.0  ;# pair and cross-coupled devices: two single fingers each
set pair_l      0.13
set load_w      1.0
set load_l      4.0
set coup_w      10.0
set coup_l      10.0
set fb_w        0.5
set fb_l        38.0
set inv_n_w     3.0  ;# first and second stage NMOS, one finger
set inv_p_w     3.0  ;# every PMOS, two fingers
set out_n_w     2.0  ;# output NMOS, two fingers
set keep_n_w    1.0  ;# cross-coupled keepers, one finger
set keep_p_w    2.0
set inv_l       0.13
set ckc_w       20.0 ;# clock coupling MIMs
set ckr_l       19.0 ;# clock bias resistors, two in series
set cbc_w       25.0 ;# bias decoupling MIM
set cb1_l       20.0 ;# divider to VDD, two in series
set cb2_l       23.333 ;# divider to VSS, three in series

# ---- floorplan (um) --------------------------------------------------------------------------------
set pitch       0.7  ;# M3 track pitch in a channel
set tile_w      22.4 ;# converter tile, two pairs side by side
set tile_x0     1.5
set latch_dx    11.0 ;# latch centre from the block centre
set pair_pitch  2.2
set clk_pitch   4.4
set clk_shift   0.25 ;# keeps clock drains clear of the pair sources in the channel between them
set load_dx     9.6  ;# load resistors from the latch centre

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
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bb [box values]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move to [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]
    select clear
}

# ---- device procedures -----------------------------------------------------------------------------
# MOS centred at (cx, cy), gates contacted on top, drains on even columns. Each terminal goes by an M2
# stub to its M3 track at yd, ys or yg; the gate leaves through a via left of the device.
proc mos {name type cx cy w l nf yd ys yg} {
    place $name $type $cx $cy w $w l $l nf $nf viagate 0
    set p [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $p}]
        stub $x $cy [expr {$i % 2 ? $ys : $yd}]
    }
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    set gx [expr {$cx - $nf * $p / 2.0 - 0.7}]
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
    global tail_w tail_l tail_nf clk_w clk_l clk_nf pair_w pair_l load_w load_l pair_pitch clk_pitch clk_shift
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
        mos ${tag}$k$i sg13_lv_nmos $cx $t(rowC) $pair_w $pair_l 1 {*}$nets
    }

    res ${tag}rp [expr {$x - $load_dx}] $t(rowD) $load_w $load_l $t(outp) $t(vdd)
    res ${tag}rn [expr {$x + $load_dx}] $t(rowD) $load_w $load_l $t(outn) $t(vdd)
}

# CML-to-CMOS converter tile with its lower-left corner at (x0, y0), y0 on the VDD rail. Rows from
# the bottom: PMOS, channel, NMOS, VSS rail, coupling MIM. The feedback resistor runs up the left side.
# Tiles come in pairs whose second and third stages are cross-coupled. The pair tracks yb, yo (own second
# stage and output) and pb, po (the partner's) span both tiles and are drawn by the caller.
proc converter {tag x0 y0 yin_lo out_top yb yo pb po} {
    global inv_n_w inv_p_w out_n_w keep_n_w keep_p_w inv_l coup_w coup_l fb_w fb_l pitch tile_w tile_y

    set ynt   [expr {$y0 + 1.2}]
    set yp    [expr {$y0 + 3.9}]
    set txi   [expr {$y0 + $tile_y(xi)}]
    set tai   [expr {$y0 + $tile_y(ai)}]
    set yn    [expr {$y0 + $tile_y(n)}]
    set yv    [expr {$yn + 2.8}]
    set xin   [expr {$x0 + 0.4}]
    set xxi   [expr {$x0 + 2.2}]
    set xrf   [expr {$x0 + 1.0}]
    set xout  [expr {$x0 + $tile_w - 1.0}]
    set xc    [expr {$x0 + 3.2 + 5.6}]
    set yc    [expr {$yv + 1.2 + 5.6}]
    set xwe   [expr {$x0 + $tile_w - 1.3}]

    # PMOS row in its own well
    rect nwell [expr {$x0 + 2.6}] [expr {$ynt - 0.7}] $xwe [expr {$yp + 2.2}]
    tapstrip n [expr {$x0 + 3.0}] [expr {$xwe - 0.4}] $ynt
    foreach dx {6.7 10.1 13.5 16.9 20.0} {
        stack [expr {$x0 + $dx}] $ynt 1 2
        vwire m2 [expr {$x0 + $dx}] [expr {$y0 - 0.15}] $ynt
        cut 2 [expr {$x0 + $dx}] $y0
    }
    mos ${tag}p1 sg13_lv_pmos [expr {$x0 + 5.0}]  $yp $inv_p_w  $inv_l 2 $tai $y0 $txi
    mos ${tag}p2 sg13_lv_pmos [expr {$x0 + 8.4}]  $yp $inv_p_w  $inv_l 2 $yb  $y0 $tai
    mos ${tag}p3 sg13_lv_pmos [expr {$x0 + 11.8}] $yp $inv_p_w  $inv_l 2 $yo  $y0 $yb
    mos ${tag}k2p sg13_lv_pmos [expr {$x0 + 15.2}] $yp $keep_p_w $inv_l 1 $yb  $y0 $pb
    mos ${tag}k3p sg13_lv_pmos [expr {$x0 + 18.6}] $yp $keep_p_w $inv_l 1 $yo  $y0 $po

    # NMOS row, drains aligned with the PMOS drains above
    mos ${tag}n1 sg13_lv_nmos [expr {$x0 + 4.745}] $yn $inv_n_w  $inv_l 1 $tai $yv $txi
    mos ${tag}n2 sg13_lv_nmos [expr {$x0 + 8.145}] $yn $inv_n_w  $inv_l 1 $yb  $yv $tai
    mos ${tag}n3 sg13_lv_nmos [expr {$x0 + 11.8}]  $yn $out_n_w  $inv_l 2 $yo  $yv $yb
    mos ${tag}k2n sg13_lv_nmos [expr {$x0 + 15.2}] $yn $keep_n_w $inv_l 1 $yb  $yv $pb
    mos ${tag}k3n sg13_lv_nmos [expr {$x0 + 18.6}] $yn $keep_n_w $inv_l 1 $yo  $yv $po

    # local channel tracks, 0.15 past the end vias
    hwire m3 $txi [expr {$xxi - 0.15}] [expr {$x0 + 3.94}]
    hwire m3 $tai [expr {$xrf - 0.15}] [expr {$x0 + 9.06}]

    # VSS rail and substrate taps
    hwire m3 $yv $x0 [expr {$x0 + $tile_w}] 0.6
    tapstrip p [expr {$x0 + 3.0}] [expr {$xwe - 0.4}] $yv
    foreach dx {6.7 10.1 13.5 16.9 20.0} { stack [expr {$x0 + $dx}] $yv 1 3 }

    # feedback resistor, bottom head on ai
    set ylo [expr {$yp + 2.0}]
    set yrf [expr {$ylo + $fb_l / 2.0 + 0.24}]
    set heads [res ${tag}rf $xrf $yrf $fb_w $fb_l $tai ""]
    set ytop [lindex $heads 1]

    # coupling MIM: bottom plate tab to the input on the left, top plate tab to xi
    mim ${tag}c $xc $yc $coup_w $coup_l
    set ytab [expr {$yc - 4.6}]
    rect m5 [expr {$x0 + 0.1}] [expr {$ytab - 0.6}] [expr {$xc - 5.0}] [expr {$ytab + 0.6}]
    stack $xin $ytab 4 5
    vwire m4 $xin $yin_lo $ytab

    set yxt [expr {$yc + 3.6}]
    rect m6 [expr {$xxi - 0.82}] [expr {$yxt - 0.82}] [expr {$xc - 3.8}] [expr {$yxt + 0.82}]
    rect m5 [expr {$xxi - 0.5}] [expr {$yxt - 0.5}] [expr {$xxi + 0.5}] [expr {$yxt + 0.5}]
    rect via5 [expr {$xxi - 0.31}] [expr {$yxt - 0.31}] [expr {$xxi + 0.31}] [expr {$yxt + 0.31}]
    stack $xxi $yxt 4 5
    vwire m4 $xxi [expr {$txi - 0.15}] $ytop
    cut 3 $xxi $txi

    # top head of the feedback resistor joins xi
    stack $xrf $ytop 2 4
    hwire m4 $ytop $xrf $xxi

    # output up the right side
    vwire m4 $xout [expr {$yo - 0.15}] $out_top
    cut 3 $xout $yo
    return [list $yv $ytab]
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
set y(mn)    [expr {$y(g3) + $pitch}]
set y(ga)    [expr {$y(mn) + $pitch}]
set y(mp)    [expr {$y(ga) + $pitch}]
set y(gb)    [expr {$y(mp) + $pitch}]
set y(sn)    [expr {$y(gb) + $pitch}]
set y(gd)    [expr {$y(sn) + $pitch}]
set y(sp)    [expr {$y(gd) + $pitch}]
set y(g4)    [expr {$y(sp) + $pitch}]
set y(rowD)  [expr {$y(g4) + 3.2}]
set y(vdd)   [expr {$y(rowD) + 3.3}]
set shields  {g1 gc g2 g3 ga gb gd g4}

# converter channel from the tile's VDD rail: xi, ai, then the pair group between grounded tracks
set tile_y(xi) 6.4
set tile_y(ai) [expr {$tile_y(xi) + $pitch}]
set tile_y(g5) [expr {$tile_y(ai) + $pitch}]
set tile_y(oa) [expr {$tile_y(g5) + $pitch}]
set tile_y(ba) [expr {$tile_y(oa) + $pitch}]
set tile_y(bb) [expr {$tile_y(ba) + $pitch}]
set tile_y(ob) [expr {$tile_y(bb) + $pitch}]
set tile_y(g6) [expr {$tile_y(ob) + $pitch}]
set tile_y(n)  [expr {$tile_y(g6) + 2.4}]

# equal stub lengths on the clock, latch output and pair tracks
foreach k {ckn ckp} { set reach([format "up%.3f" $y($k)]) [expr {$y(ckp) + 0.15}] }
foreach k {mn mp sn sp} {
    set reach([format "up%.3f" $y($k)]) [expr {$y(sp) + 0.15}]
    set reach([format "dn%.3f" $y($k)]) [expr {$y(mn) - 0.15}]
}
foreach k {oa ba bb ob} {
    set yk [expr {$y(vdd) + $tile_y($k)}]
    set reach([format "up%.3f" $yk]) [expr {$y(vdd) + $tile_y(ob) + 0.15}]
    set reach([format "dn%.3f" $yk]) [expr {$y(vdd) + $tile_y(oa) - 0.15}]
}

set width    [expr {2 * $tile_x0 + 4 * $tile_w}]
set xmid     [expr {$width / 2.0}]
set xm       [expr {$xmid - $latch_dx}]
set xs       [expr {$xmid + $latch_dx}]

foreach k {rowA rowB rowC rowD vss vdd tail vbn s h} { set m($k) $y($k); set s($k) $y($k) }
foreach k {mn mp sn sp} { set m($k) $y($k); set s($k) $y($k) }
array set m [list ckh $y(ckp) cks $y(ckn) outn $y(mn) outp $y(mp) inn $y(sn) inp $y(sp)]
array set s [list ckh $y(ckn) cks $y(ckp) outn $y(sn) outp $y(sp) inn $y(mp) inp $y(mn)]

latch lm $xm m
latch ls $xs s

# latch tracks: local ones per latch, shared ones over both
foreach x [list $xm $xs] {
    foreach k {tail s h} { hwire m3 $y($k) [expr {$x - 8.0}] [expr {$x + 8.2}] }
}
hwire m3 $y(vbn) 0 $width
foreach k {ckn ckp} { hwire m3 $y($k) [expr {$xm - 8.2}] [expr {$xs + 8.2}] }

# output tracks end at the outermost tile inputs, every one at the same two ends
set xo1 [expr {$tile_x0 + 0.25}]
set xo2 [expr {$tile_x0 + 3 * $tile_w + 0.55}]
foreach k {mn mp sn sp} { hwire m3 $y($k) $xo1 $xo2 }
hwire m3 $y(vss) 0 $width 0.6

# a grounded track beside every clock and output track, so none of them couples to another directly
foreach k {g1 gc g2} { hwire m3 $y($k) 0.45 [expr {$width - 0.45}] }
foreach k {g3 ga gb gd g4} { hwire m3 $y($k) 0.95 [expr {$width - 0.95}] }
hwire m3 $y(vdd) 0 $width 0.6

tapstrip p 0.3 [expr {$width - 0.3}] $y(vss)
for {set x 1.0} {$x < $width} {set x [expr {$x + 5.2}]} {
    if {abs($x - $xm) > 3.0 && abs($x - $xs) > 3.0} { stack $x $y(vss) 1 3 }
}

# converters: two cross-coupled pairs, each tile input rises the same height. The pair tracks start at
# the left edge of the pair, so the xi line and feedback resistor of both tiles cross them alike.
set ytop_all [expr {$y(vdd) + 52.0}]
foreach k {oa ba bb ob g5 g6} { set yt($k) [expr {$y(vdd) + $tile_y($k)}] }
set tiles {i2 mp i1 mn q2 sp q1 sn}
set k 0
foreach {tag net} $tiles {
    set x0 [expr {$tile_x0 + $k * $tile_w}]
    if {$k % 2} {
        set r [converter $tag $x0 $y(vdd) [expr {$y(mn) - 0.3}] $ytop_all $yt(bb) $yt(ob) $yt(ba) $yt(oa)]
    } else {
        set r [converter $tag $x0 $y(vdd) [expr {$y(mn) - 0.3}] $ytop_all $yt(ba) $yt(oa) $yt(bb) $yt(ob)]
        foreach t {oa ba bb ob} {
            hwire m3 $yt($t) [expr {$x0 + 0.25}] [expr {$x0 + 2 * $tile_w - 0.75}]
        }
    }
    cut 3 [expr {$x0 + 0.4}] $y($net)
    set yvt [lindex $r 0]
    set ytab [lindex $r 1]
    incr k
}
foreach t {g5 g6} { hwire m3 $yt($t) 0.95 [expr {$width - 0.95}] }

# grounded M4 between tiles over the full height: every input sees the same neighbours, and the tile
# rail joins the latch rail through them
hwire m3 $yvt 0 $width 0.6
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$tile_x0 + $k * $tile_w - 0.4}]
    vwire m4 $x [expr {$y(vss) - 0.3}] [expr {$ytop_all - 0.3}]
    foreach g [concat vss $shields] { stack $x $y($g) 3 4 }
    foreach g {g5 g6} { stack $x $yt($g) 3 4 }
    stack $x $yvt 3 4
}

# ---- clock coupling and bias -----------------------------------------------------------------------
# Below the latches: the two clock MIMs either side of the bias MIM, the clock resistors and the divider
# at the ends. The top plates feed the clock tracks at equal distances from the block centre.
set ytb     -1.6
set xfeed   17.0
set cky     [expr {-1.0 - ($ckc_w / 2.0 + 0.6)}]
set cbx     $xmid
set ybot_all [expr {-1.0 - $cbc_w - 1.2}]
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
    set xo [expr {$tile_x0 + $k * $tile_w + $tile_w - 1.0}]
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
