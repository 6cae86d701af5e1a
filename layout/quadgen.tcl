# ----------------------------------------------------------------------------------------------------
# quadgen.tcl: layout of the quadrature divide-by-two
# ----------------------------------------------------------------------------------------------------

# ---- device sizes (um) -----------------------------------------------------------------------------
# Magic's generator names a cell by a hash of its parameter text. Written as 2.0, the output NMOS and the
# keeper PMOS hashed like the 3.0 um devices and took their shape, so their widths are integers.
set tail_w      3.0  ;# finger width, eight fingers
set tail_l      0.5
set tail_nf     8
set clk_w       3.0  ;# each clock device is two instances of four fingers
set clk_l       0.13
set clk_nf      4
set pair_w      4.0  ;# pair and cross-coupled devices: two instances of two fingers each
set pair_l      0.13
set pair_nf     2
set load_w      2.4
set load_l      4.0
set c1_w        20.0 ;# first coupling MIM, input to xi
set c2_w        16.0 ;# second coupling MIM, ai to yi
set fb_w        0.5
set fb_l        38.0
set inv_n_w     3.0  ;# first and second stage NMOS, four fingers
set inv_p_w     3.0  ;# every PMOS but the keeper's, eight fingers
set out_n_w     2    ;# output NMOS, eight fingers
set keep_n_w    2.0  ;# output keeper: NMOS two fingers, PMOS four
set keep_p_w    2
set inv_l       0.13
set ckc_w       20.0 ;# clock coupling MIMs
set ckr_l       19.0 ;# clock bias resistors, two in series
set cbc_w       25.0 ;# bias decoupling MIM
set cb1_l       15.0 ;# divider to VDD, two in series
set cb2_l       26.667 ;# divider to VSS, three in series

# ---- floorplan (um) --------------------------------------------------------------------------------
set pitch       0.7  ;# M3 track pitch in a channel
set out_pitch   1.2  ;# latch output group, wider for less load
set tile_w      26.8 ;# converter tile, two pairs side by side
set tile_x0     3.9  ;# leaves room for the grounded TopMetal1 strip left of the first tile
set pair_gap    2.7  ;# between the pairs, for the grounded TopMetal1 strip there
set latch_dx    15.6 ;# latch centre from the block centre
set pair_pitch  3.4  ;# keeps the pair sources 0.45 from the clock drains in the channel between them
set clk_pitch   4.54 ;# puts the inner clock sources on the tail drains
set clk_shift   0.0
set load_dx     13.9 ;# load resistors from the latch centre
set track_dx    12.1 ;# latch-local tracks either side of the latch centre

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

# CML-to-CMOS converter tile with its lower-left corner at (x0, y0), y0 on the VDD rail. Rows from
# the bottom: PMOS, channel, NMOS, VSS rail, first and second coupling MIM. Both feedback resistors run
# up the left side. The output tracks yo and po (own and partner's, for the keeper) span the pair and
# are drawn by the caller.
proc converter {tag x0 y0 yin_lo out_top yo po} {
    global inv_n_w inv_p_w out_n_w keep_n_w keep_p_w inv_l c1_w c2_w fb_w fb_l pitch tile_w tile_y

    set ynt   [expr {$y0 + 1.2}]
    set yp    [expr {$y0 + 3.9}]
    foreach k {xi ai yi bi} { set t($k) [expr {$y0 + $tile_y($k)}] }
    set yn    [expr {$y0 + $tile_y(n)}]
    set yv    [expr {$yn + 2.8}]
    set xin   [expr {$x0 + 0.4}]
    set xrf1  [expr {$x0 + 1.0}]
    set xxi   [expr {$x0 + 2.2}]
    set xrf2  [expr {$x0 + 3.0}]
    set xyi   [expr {$x0 + 4.2}]
    set xai   [expr {$x0 + $tile_w - 2.0}]
    set xout  [expr {$x0 + $tile_w - 1.2}]
    set s1    [expr {$x0 + 7.9}]
    set s2    [expr {$s1 + 5.6}]
    set s3    [expr {$s2 + 5.6}]
    set sk    [expr {$s3 + 4.6}]
    set p     [expr {$inv_l + 0.38}]
    set gw    [expr {4 * $p + 0.7}]
    set gk    [expr {2 * $p + 0.7}]

    # PMOS row in its own well, tap jumpers on source columns
    set taps [list [expr {$s1 + $p}] [expr {$s2 + $p}] [expr {$s3 + $p}] [expr {$sk + $p}]]
    rect nwell [expr {$x0 + 5.0}] [expr {$ynt - 0.7}] [expr {$x0 + $tile_w - 0.9}] [expr {$yp + 2.2}]
    tapstrip n [expr {$x0 + 5.4}] [expr {$x0 + $tile_w - 1.3}] $ynt
    foreach x $taps {
        stack $x $ynt 1 2
        vwire m2 $x [expr {$y0 - 0.15}] $ynt
        cut 2 $x $y0
    }
    mos ${tag}p1 sg13_lv_pmos $s1 $yp $inv_p_w  $inv_l 8 $t(ai) $y0 $t(xi)
    mos ${tag}p2 sg13_lv_pmos $s2 $yp $inv_p_w  $inv_l 8 $t(bi) $y0 $t(yi)
    mos ${tag}p3 sg13_lv_pmos $s3 $yp $inv_p_w  $inv_l 8 $yo    $y0 $t(bi)
    mos ${tag}kp sg13_lv_pmos $sk $yp $keep_p_w $inv_l 4 $yo    $y0 $po

    # NMOS row centred under the PMOS, gates taken out where the PMOS gates leave
    mos ${tag}n1 sg13_lv_nmos $s1 $yn $inv_n_w  $inv_l 4 $t(ai) $yv $t(xi) [expr {$s1 - $gw}]
    mos ${tag}n2 sg13_lv_nmos $s2 $yn $inv_n_w  $inv_l 4 $t(bi) $yv $t(yi) [expr {$s2 - $gw}]
    mos ${tag}n3 sg13_lv_nmos $s3 $yn $out_n_w  $inv_l 8 $yo    $yv $t(bi)
    mos ${tag}kn sg13_lv_nmos $sk $yn $keep_n_w $inv_l 2 $yo    $yv $po [expr {$sk - $gk}]

    # local channel tracks, 0.15 past the end vias
    hwire m3 $t(xi) [expr {$xxi - 0.15}] [expr {$s1 - $gw + 0.15}]
    hwire m3 $t(ai) [expr {$xrf1 - 0.15}] [expr {$xai + 0.15}]
    hwire m3 $t(yi) [expr {$xyi - 0.15}] [expr {$s2 - $gw + 0.15}]
    hwire m3 $t(bi) [expr {$xrf2 - 0.15}] [expr {$s3 - $gw + 0.15}]

    # VSS rail and substrate taps
    hwire m3 $yv $x0 [expr {$x0 + $tile_w}] 0.6
    tapstrip p [expr {$x0 + 5.4}] [expr {$x0 + $tile_w - 1.3}] $yv
    foreach x $taps { stack $x $yv 1 3 }

    # feedback resistors: xi to ai and yi to bi, bottom heads on the stage outputs
    set ylo [expr {$yp + 2.0}]
    set yrf [expr {$ylo + $fb_l / 2.0 + 0.24}]
    set ytop [lindex [res ${tag}rf1 $xrf1 $yrf $fb_w $fb_l $t(ai) ""] 1]
    res ${tag}rf2 $xrf2 $yrf $fb_w $fb_l $t(bi) ""
    stack $xrf1 $ytop 2 4
    hwire m4 $ytop $xrf1 $xxi
    stack $xrf2 $ytop 2 4
    hwire m4 $ytop $xrf2 $xyi

    # first MIM: bottom plate tab to the input on the left, top plate tab to xi
    set h1  [expr {$c1_w / 2.0 + 0.6}]
    set xc1 [expr {$x0 + 5.2 + $h1}]
    set yc1 [expr {$yv + 1.2 + $h1}]
    mim ${tag}c1 $xc1 $yc1 $c1_w $c1_w
    set ytab [expr {$yc1 - $h1 + 2.0}]
    rect m5 [expr {$x0 + 0.1}] [expr {$ytab - 0.6}] [expr {$xc1 - $h1 + 0.6}] [expr {$ytab + 0.6}]
    stack $xin $ytab 4 5
    vwire m4 $xin $yin_lo $ytab
    set yxt [expr {$yc1 + $h1 - 3.0}]
    toptab $xxi $yxt [expr {$xc1 - $h1 + 1.8}]
    vwire m4 $xxi [expr {$t(xi) - 0.15}] [expr {max($ytop, $yxt) + 0.2}]
    cut 3 $xxi $t(xi)

    # second MIM above the first: bottom plate tab to ai on the right, top plate tab to yi
    set h2  [expr {$c2_w / 2.0 + 0.6}]
    set xc2 [expr {$x0 + 5.2 + $h2}]
    set yc2 [expr {$yc1 + $h1 + 1.2 + $h2}]
    mim ${tag}c2 $xc2 $yc2 $c2_w $c2_w
    set ybt [expr {$yc2 - $h2 + 2.0}]
    rect m5 [expr {$xc2 + $h2 - 0.6}] [expr {$ybt - 0.6}] [expr {$xai + 0.5}] [expr {$ybt + 0.6}]
    stack $xai $ybt 4 5
    vwire m4 $xai [expr {$t(ai) - 0.15}] [expr {$ybt + 0.2}]
    cut 3 $xai $t(ai)
    set yyt [expr {$yc2 + $h2 - 3.0}]
    toptab $xyi $yyt [expr {$xc2 - $h2 + 1.8}]
    vwire m4 $xyi [expr {$t(yi) - 0.15}] [expr {$yyt + 0.2}]
    cut 3 $xyi $t(yi)

    # output up the right side
    vwire m4 $xout [expr {$yo - 0.15}] $out_top
    cut 3 $xout $yo
    return [list $yv [expr {$yc2 + $h2}]]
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

# converter channel from the tile's VDD rail: local tracks, then the pair outputs between grounded tracks
set tile_y(xi) 6.4
set tile_y(ai) [expr {$tile_y(xi) + $pitch}]
set tile_y(yi) [expr {$tile_y(ai) + $pitch}]
set tile_y(bi) [expr {$tile_y(yi) + $pitch}]
set tile_y(g5) [expr {$tile_y(bi) + $pitch}]
set tile_y(oa) [expr {$tile_y(g5) + $pitch}]
set tile_y(ob) [expr {$tile_y(oa) + $pitch}]
set tile_y(g6) [expr {$tile_y(ob) + $pitch}]
set tile_y(n)  [expr {$tile_y(g6) + 2.4}]

# equal stub lengths on the clock, latch output and pair tracks
foreach k {ckn ckp} { set reach([format "up%.3f" $y($k)]) [expr {$y(ckp) + 0.15}] }
foreach k {mn mp sn sp} {
    set reach([format "up%.3f" $y($k)]) [expr {$y(sp) + 0.15}]
    set reach([format "dn%.3f" $y($k)]) [expr {$y(mn) - 0.15}]
}
foreach k {oa ob} {
    set yk [expr {$y(vdd) + $tile_y($k)}]
    set reach([format "up%.3f" $yk]) [expr {$y(vdd) + $tile_y(ob) + 0.15}]
    set reach([format "dn%.3f" $yk]) [expr {$y(vdd) + $tile_y(oa) - 0.15}]
}

set width    [expr {2 * $tile_x0 + 4 * $tile_w + $pair_gap}]
for {set k 0} {$k < 4} {incr k} { set tx($k) [expr {$tile_x0 + $k * $tile_w + ($k >= 2 ? $pair_gap : 0)}] }
set tx(4) [expr {$tx(3) + $tile_w}]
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
    foreach k {tail s h} { hwire m3 $y($k) [expr {$x - $track_dx}] [expr {$x + $track_dx}] }
}
hwire m3 $y(vbn) 0 $width
foreach k {ckn ckp} { hwire m3 $y($k) [expr {$xm - $track_dx}] [expr {$xs + $track_dx}] }

# output tracks end at the outermost tile input and load resistor, every one at the same two ends
set xo1 [expr {$tile_x0 + 0.25}]
set xo2 [expr {max($tx(3) + 0.55, $xs + $load_dx + 0.3)}]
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

# converters: two cross-coupled pairs, each tile input rises the same height. The pair tracks start at
# the left edge of the pair, so the xi line and feedback resistor of both tiles cross them alike.
set ytop_all [expr {$y(vdd) + 58.5}]
foreach k {oa ob g5 g6} { set yt($k) [expr {$y(vdd) + $tile_y($k)}] }
set tiles {i2 mp i1 mn q2 sp q1 sn}
set k 0
foreach {tag net} $tiles {
    set x0 $tx($k)
    if {$k % 2} {
        set r [converter $tag $x0 $y(vdd) [expr {$y(mn) - 0.3}] $ytop_all $yt(ob) $yt(oa)]
    } else {
        set r [converter $tag $x0 $y(vdd) [expr {$y(mn) - 0.3}] $ytop_all $yt(oa) $yt(ob)]
        foreach t {oa ob} {
            hwire m3 $yt($t) [expr {$x0 + 0.25}] [expr {$x0 + 2 * $tile_w - 0.75}]
        }
    }
    cut 3 [expr {$x0 + 0.4}] $y($net)
    set yvt [lindex $r 0]
    set ytop_mim [lindex $r 1]
    incr k
}
foreach t {g5 g6} { hwire m3 $yt($t) 0.95 [expr {$width - 0.95}] }

# grounded M4 at both edges of every tile over the full height: every input and output sees the same
# neighbours, and the tile rail joins the latch rail through them
hwire m3 $yvt 0 $width 0.6
set grounds {}
for {set k 0} {$k <= 4} {incr k} { lappend grounds [expr {$tx($k) - 0.4}] }
lappend grounds [expr {$tx(1) + $tile_w - 0.4}]
foreach x $grounds {
    vwire m4 $x [expr {$y(vss) - 0.3}] [expr {$ytop_all - 0.3}]
    foreach g [concat vss $shields] { stack $x $y($g) 3 4 }
    foreach g {g5 g6} { stack $x $yt($g) 3 4 }
    stack $x $yvt 3 4
}

# grounded TopMetal1 and Metal5 strips beside the MIM plates: one left of each pair's first xi tab and one
# right of the last plate, so the I and Q converters see the same neighbours and no xi or yi plate faces
# a plate of the other pair
foreach xsg [list [expr {$tx(0) - 1.26}] [expr {$tx(2) - 1.26}] [expr {$tx(3) + 28.24}]] {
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
