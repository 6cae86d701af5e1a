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
set inv_l       0.13

# ---- floorplan (um) --------------------------------------------------------------------------------
set pitch       0.7  ;# M3 track pitch in a channel
set tile_w      15.6 ;# converter tile, four side by side
set tile_x0     1.5
set latch_dx    [expr {$tile_w}]   ;# latch centre from the left edge of its tile pair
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
proc converter {tag x0 y0 yin_lo out_top} {
    global inv_n_w inv_p_w out_n_w inv_l coup_w coup_l fb_w fb_l pitch tile_w

    set ynt   [expr {$y0 + 1.2}]
    set yp    [expr {$y0 + 3.9}]
    set txi   [expr {$yp + 2.5}]
    set tai   [expr {$txi + $pitch}]
    set tbi   [expr {$tai + $pitch}]
    set tout  [expr {$tbi + $pitch}]
    set yn    [expr {$tout + 2.4}]
    set yv    [expr {$yn + 2.8}]
    set xin   [expr {$x0 + 0.4}]
    set xxi   [expr {$x0 + 2.2}]
    set xrf   [expr {$x0 + 1.0}]
    set xout  [expr {$x0 + $tile_w - 1.0}]
    set xc    [expr {$x0 + 3.2 + 5.6}]
    set yc    [expr {$yv + 1.2 + 5.6}]

    # PMOS row in its own well
    rect nwell [expr {$x0 + 2.6}] [expr {$ynt - 0.7}] [expr {$x0 + 14.3}] [expr {$yp + 2.2}]
    tapstrip n [expr {$x0 + 3.0}] [expr {$x0 + 13.9}] $ynt
    foreach dx {6.7 10.1 13.5} {
        stack [expr {$x0 + $dx}] $ynt 1 2
        vwire m2 [expr {$x0 + $dx}] [expr {$y0 - 0.15}] $ynt
        cut 2 [expr {$x0 + $dx}] $y0
    }
    mos ${tag}p1 sg13_lv_pmos [expr {$x0 + 5.0}]  $yp $inv_p_w $inv_l 2 $tai  $y0 $txi
    mos ${tag}p2 sg13_lv_pmos [expr {$x0 + 8.4}]  $yp $inv_p_w $inv_l 2 $tbi  $y0 $tai
    mos ${tag}p3 sg13_lv_pmos [expr {$x0 + 11.8}] $yp $inv_p_w $inv_l 2 $tout $y0 $tbi

    # NMOS row, drains aligned with the PMOS drains above
    mos ${tag}n1 sg13_lv_nmos [expr {$x0 + 4.745}] $yn $inv_n_w $inv_l 1 $tai  $yv $txi
    mos ${tag}n2 sg13_lv_nmos [expr {$x0 + 8.145}] $yn $inv_n_w $inv_l 1 $tbi  $yv $tai
    mos ${tag}n3 sg13_lv_nmos [expr {$x0 + 11.8}]  $yn $out_n_w $inv_l 2 $tout $yv $tbi

    # channel tracks, 0.15 past the end vias
    hwire m3 $txi  [expr {$xxi - 0.15}] [expr {$x0 + 3.94}]
    hwire m3 $tai  [expr {$xrf - 0.15}] [expr {$x0 + 9.06}]
    hwire m3 $tbi  [expr {$x0 + 7.74}] [expr {$x0 + 12.46}]
    hwire m3 $tout [expr {$x0 + 11.14}] [expr {$xout + 0.15}]

    # VSS rail and substrate taps
    hwire m3 $yv $x0 [expr {$x0 + $tile_w}] 0.6
    tapstrip p [expr {$x0 + 3.0}] [expr {$x0 + 13.9}] $yv
    foreach dx {6.7 10.1 13.5} { stack [expr {$x0 + $dx}] $yv 1 3 }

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
    vwire m4 $xout [expr {$tout - 0.15}] $out_top
    cut 3 $xout $tout
    return [list $yv $ytab]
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
set y(ckp)   [expr {$y(ckn) + $pitch}]
set y(g2)    [expr {$y(ckp) + $pitch}]
set y(s)     [expr {$y(g2) + $pitch}]
set y(h)     [expr {$y(s) + $pitch}]
set y(rowC)  [expr {$y(h) + 2.9}]
set y(g3)    [expr {$y(rowC) + 2.8}]
set y(mn)    [expr {$y(g3) + $pitch}]
set y(mp)    [expr {$y(mn) + $pitch}]
set y(sn)    [expr {$y(mp) + $pitch}]
set y(sp)    [expr {$y(sn) + $pitch}]
set y(g4)    [expr {$y(sp) + $pitch}]
set y(rowD)  [expr {$y(g4) + 3.2}]
set y(vdd)   [expr {$y(rowD) + 3.3}]

# equal stub lengths on the clock and latch output tracks
foreach k {ckn ckp} { set reach([format "up%.3f" $y($k)]) [expr {$y(ckp) + 0.15}] }
foreach k {mn mp sn sp} {
    set reach([format "up%.3f" $y($k)]) [expr {$y(sp) + 0.15}]
    set reach([format "dn%.3f" $y($k)]) [expr {$y(mn) - 0.15}]
}

set width    [expr {2 * $tile_x0 + 4 * $tile_w}]
set xm       [expr {$tile_x0 + $latch_dx}]
set xs       [expr {$tile_x0 + 2 * $tile_w + $latch_dx}]

foreach k {rowA rowB rowC rowD vss vdd tail vbn s h} { set m($k) $y($k); set s($k) $y($k) }
foreach k {mn mp sn sp} { set m($k) $y($k); set s($k) $y($k) }
array set m [list ckh $y(ckp) cks $y(ckn) outn $y(mn) outp $y(mp) inn $y(sn) inp $y(sp)]
array set s [list ckh $y(ckn) cks $y(ckp) outn $y(sn) outp $y(sp) inn $y(mp) inp $y(mn)]

latch lm $xm m
latch ls $xs s

# latch tracks: local ones per latch, shared ones over the whole width
foreach x [list $xm $xs] {
    foreach k {tail s h} { hwire m3 $y($k) [expr {$x - 8.0}] [expr {$x + 8.2}] }
}
foreach k {vbn ckn ckp} { hwire m3 $y($k) 0 $width }

# output tracks end at the outermost tile input and load resistor, every one at the same two ends
set xo1 [expr {$tile_x0 + 0.25}]
set xo2 [expr {$xs + $load_dx + 0.3}]
foreach k {mn mp sn sp} { hwire m3 $y($k) $xo1 $xo2 }
hwire m3 $y(vss) 0 $width 0.6

# grounded tracks either side of the clock and output groups, so every track in a group has two neighbours
foreach k {g1 g2} { hwire m3 $y($k) 0.45 [expr {$width - 0.45}] }
foreach k {g3 g4} { hwire m3 $y($k) 0.95 [expr {$width - 0.95}] }
hwire m3 $y(vdd) 0 $width 0.6

tapstrip p 0.3 [expr {$width - 0.3}] $y(vss)
for {set x 1.0} {$x < $width} {set x [expr {$x + 5.2}]} {
    if {abs($x - $xm) > 3.0 && abs($x - $xs) > 3.0} { stack $x $y(vss) 1 3 }
}

# converters: the tile order follows the latch outputs below them, so each input rises the same height
set ytop_all [expr {$y(vdd) + 46.0}]
set tiles {i2 mp i1 mn q2 sp q1 sn}
set k 0
foreach {tag net} $tiles {
    set x0 [expr {$tile_x0 + $k * $tile_w}]
    set r [converter $tag $x0 $y(vdd) [expr {$y(mn) - 0.3}] $ytop_all]
    cut 3 [expr {$x0 + 0.4}] $y($net)
    set yvt [lindex $r 0]
    set ytab [lindex $r 1]
    incr k
}

# grounded M4 between tiles up to the coupling tabs: every input sees the same neighbours, and the
# tile rail joins the latch rail through them
hwire m3 $yvt 0 $width 0.6
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$tile_x0 + $k * $tile_w - 0.4}]
    vwire m4 $x [expr {$y(vss) - 0.3}] [expr {$ytab + 1.0}]
    foreach yg [list $y(vss) $y(g1) $y(g2) $y(g3) $y(g4) $yvt] { stack $x $yg 3 4 }
}

# ---- ports -----------------------------------------------------------------------------------------
proc pin {name layer x1 y1 x2 y2 idx} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}
pin CKP m3 0 [expr {$y(ckp) - 0.15}] 0.3 [expr {$y(ckp) + 0.15}] 1
pin CKN m3 0 [expr {$y(ckn) - 0.15}] 0.3 [expr {$y(ckn) + 0.15}] 2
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
