# pcc_core.tcl: the drawn core of the correlator (cir/pcc_core.sp), hand-placed
# from the kit's own generators (sky130::*_draw through magic::gencell, and the
# kit's ring and via procedures). For now it draws pcc_mult alone.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pcc_core.tcl
#
# writes $PCC_GDS_DIR/<cell>.gds (default build/layout). All lengths in um.
# Layers: m1 inside devices; m2 horizontal (row tracks, buses); m3 vertical
# (tracks over the matched array, risers); m4 horizontal (x straps and x bus).

snap internal

# ---------------------------------------------------------------- helpers

# a number on the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# the box x1 y1 x2 y2 on the grid, keeping its size
proc at {x1 y1 x2 y2} {
    set a [g $x1]; set b [g $y1]
    box values ${a}um ${b}um [g [expr {$a + [g [expr {$x2 - $x1}]]}]]um [g [expr {$b + [g [expr {$y2 - $y1}]]}]]um
}

proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }

# a horizontal wire of width w at y, and a vertical one at x
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# a stack of vias centred at x y, w by h, from metal `from` to metal `to`
# (0 li, 1 m1, 2 m2, 3 m3, 4 m4), each cut layer drawn by the kit's procedure
proc via {x y w h from to} {
    set names {mcon via1 via2 via3}
    for {set m $from} {$m < $to} {incr m} {
        at [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
        sky130::[lindex $names $m]_draw
    }
}

# one device from the kit's generator, its bounding box centred at cx cy,
# optionally turned by `turn` degrees; returns the bounding box
proc device {inst model cx cy turn args} {
    at 0 0 0 0
    magic::gencell sky130::$model $inst {*}$args
    select cell $inst
    if {$turn != 0} { rotate $turn; select cell $inst }
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    set dx [g [expr {$cx - ($x1 + $x2)/2.0}]]
    set dy [g [expr {$cy - ($y1 + $y2)/2.0}]]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [g [expr {abs($dx)}]]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [g [expr {abs($dy)}]]um }
    select cell $inst
    set b [lmap v [box values] {magic::i2u $v}]
    select clear
    return $b
}

# x of the contact columns of a row of nf fingers of length l centred at cx
# (the generator's finger pitch is l + 0.29: a 0.17 contact, 0.06 to each gate)
proc columns {cx nf l} {
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$cx + ($k - $nf/2.0) * ($l + 0.29)}] }
    return $xs
}

# a guard ring whose contacts run on the box x1 y1 x2 y2, with first metal over
# its local interconnect: ptap (p+ on the well or substrate), ntap (an n-well
# and its n+ ring), dnwell (deep n-well, its n-well ring and n+ ring)
proc ring {kind x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    switch $kind {
        ptap   { sky130::subconn_guard_draw }
        ntap   { sky130::nwell_draw }
        dnwell { sky130::deep_nwell_draw; set x1 [expr {$x1 - 0.03}]; set y1 [expr {$y1 - 0.03}]
                 set x2 [expr {$x2 + 0.03}]; set y2 [expr {$y2 + 0.03}] }
    }
    # mcon and m1 along the four sides, clear of the corners
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        if {$a == $c} {
            at [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$a + 0.085}] [expr {$d - 0.4}]
        } else {
            at [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$b + 0.085}]
        }
        sky130::mcon_draw
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# a port: a label on a metal at x y
proc pin {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.5um 0 0 0 c $layer
}

# ---------------------------------------------------- a row of fingers
#
# A generator row of nf fingers (w each, length l) centred at cx cy, wired by a
# table: cols, one net per contact column, and gates, one net per finger
# ("-" for none); a net ending in "/b" is taken from the bottom gate strip.
# tracks: {net y width ...}: horizontal m2 over the diffusion; each column
# gets a via to its net's track. gtrack: {net y ...}: m2 over the gate strips.
# Dummy fingers at the ends ("dummy" in gates) are tied to their outer column.
# gtop: the generator's gate contact distance (0.275 nfet, 0.32 pfet).
# The tracks span the row; returns the x of the columns.
proc row {inst model w l nf cx cy gtop cols gates tracks gtracks} {
    device $inst $model $cx $cy 0 w $w l $l nf $nf guard 0
    set xs [columns $cx $nf $l]
    set xl [expr {[lindex $xs 0] - 0.2}]
    set xr [expr {[lindex $xs end] + 0.2}]
    array set ty {}
    foreach {net y tw} $tracks {
        set ty($net) [list $y $tw]
        hwire m2 $y $xl $xr $tw
    }
    foreach {net y} $gtracks { hwire m2 $y $xl $xr 0.4 }
    # columns onto their tracks
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $cols $k]
        if {![info exists ty($net)]} continue
        lassign $ty($net) y tw
        via [lindex $xs $k] $y 0.26 [expr {$tw - 0.1}] 1 2
    }
    # gates onto their gate tracks, dummies onto their outer column
    array set gy $gtracks
    for {set f 0} {$f < $nf} {incr f} {
        set net [lindex $gates $f]
        set xm [expr {([lindex $xs $f] + [lindex $xs [expr {$f + 1}]]) / 2.0}]
        if {$net eq "dummy"} {
            set xo [lindex $xs [expr {$f == 0 ? 0 : $nf}]]
            set s [expr {$f == 0 ? 1 : -1}]
            set yt [expr {$cy + $w/2.0 + $gtop + 0.115}]
            rect m1 [expr {$xo - $s*0.115}] [expr {$cy + $w/2.0 - 0.2}] [expr {$xo + $s*0.5}] $yt
            continue
        }
        if {[string match */b $net]} {
            set y [expr {$cy - $w/2.0 - $gtop}]
            set net [string range $net 0 end-2]
        } else {
            set y [expr {$cy + $w/2.0 + $gtop}]
        }
        if {[info exists gy($net)]} { via $xm $y 0.3 0.26 1 2 }
    }
    return $xs
}

# ------------------------------------------------------------- pcc_mult
#
# cir/pcc_mult.sp. The identity devices M1-M7 form a common-centroid array in
# an isolated p-well (net pw) over deep n-well; the rest sits below it.

proc pcc_mult {} {
    # ---- sizes, as in cir/pcc_mult.sp (w per finger = w / nf)
    set Wi 2.0;  set Li 17.0   ;# M1-M7: nfet_01v8_lvt w=12 l=17 nf=6, 3 units of 2 fingers each
    set W9 7.0;  set L9 1.0    ;# M9 w=56 nf=8, M10 w=28 nf=4: pfet_01v8_lvt
    set W11 8.0; set L11 1.0   ;# M11 w=32 nf=4, M12a-d w=32 nf=4 each: nfet_01v8
    set W8 4.0;  set L8 1.0    ;# M8d w=16 nf=4, M8a w=16 nf=4, M8b w=12 nf=3: nfet_01v8
    set Wfn 3.2; set Lfn 1.0   ;# xmfn nfet_01v8 w=3.2 l=1
    set Wfp 2.0; set Lfp 2.0   ;# xmfp1, xmfp2 pfet_01v8_lvt w=2 l=2
    set Rl 100;  set Rw 0.35   ;# xrfb res_high_po w=0.35 l=100

    cellname create pcc_mult
    load pcc_mult

    # ---- the identity array
    # Rows of 8 fingers: a dummy, three units (2 fingers sharing a drain,
    # sources x on both sides) and a dummy. Each device has one unit in each
    # unit column and three rows that sum to zero, so every centroid is the
    # array's centre; M2, M4, M6, M7 (the output's) also share a second moment.
    #             unit column -1   0    1
    set table {
        {M7 M2 M1}
        {M6 M4 M3}
        {M4 M5 M6}
        {M3 M1 M5}
        {M5 M7 M2}
        {M2 M3 M7}
        {M1 M6 M4}
    }
    # the table's promise, checked: three units, one per column, rows summing to 0
    foreach dev {M1 M2 M3 M4 M5 M6 M7} {
        set units {}; set rows 0
        foreach line $table r {3 2 1 0 -1 -2 -3} {
            foreach u {-1 0 1} d $line { if {$d eq $dev} { lappend units $u; incr rows $r } }
        }
        if {[lsort -integer $units] ne {-1 0 1} || $rows != 0} { error "$dev is off the array's centre: $units, rows $rows" }
    }
    array set gate  {M1 va M2 va M3 vb M4 vb M5 vs M6 vs M7 vcm}
    array set drain {M1 d135 M2 d24 M3 d135 M4 d24 M5 d135 M6 d67 M7 d67}
    # m3 tracks over each unit, offset from its drain column, and widths
    array set track {va -13 vb -9 d135 -4.5 d24 0 d67 4.5 vs 9 vcm 13}
    array set twide {va 0.8 vb 0.8 vs 0.8 vcm 0.8 d135 1.0 d24 1.0 d67 1.0}
    set pitch 4.0                       ;# row pitch
    set nf 8
    set xs [columns 0 $nf $Li]
    set top [expr {4 * $pitch}]
    set gy [expr {$Wi/2.0 + 0.275}]     ;# top gate strip above a row's centre
    set xcols {0 1 3 5 7 8}             ;# columns on net x

    for {set r -4} {$r <= 4} {incr r} {
        set y [expr {$r * $pitch}]
        device MA[expr {$r + 4}] sky130_fd_pr__nfet_01v8_lvt 0 $y 0 w $Wi l $Li nf $nf guard 0
        # x columns up to the m3 bars
        foreach k $xcols { via [lindex $xs $k] $y 0.26 1.6 1 2; via [lindex $xs $k] $y 0.4 1.6 2 3 }
        if {abs($r) == 4} {
            # dummy row: first metal over all gate strips and column tops
            rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$y + 0.8}] [expr {[lindex $xs end] + 0.115}] [expr {$y + $gy + 0.115}]
            continue
        }
        # end dummies: gate strip joined to the outer column
        rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$y + 0.8}] [expr {[lindex $xs 0] + 0.5}] [expr {$y + $gy + 0.115}]
        rect m1 [expr {[lindex $xs end] - 0.5}] [expr {$y + 0.8}] [expr {[lindex $xs end] + 0.115}] [expr {$y + $gy + 0.115}]
        set devs [lindex $table [expr {3 - $r}]]
        foreach u {-1 0 1} dev $devs {
            set xd [lindex $xs [expr {4 + 2 * $u}]]
            # the two gate strips of the unit joined over the drain
            rect m1 [expr {$xd - 0.3}] [expr {$y + $gy - 0.115}] [expr {$xd + 0.3}] [expr {$y + $gy + 0.115}]
            set xg [expr {$xd + $track($gate($dev))}]
            via $xg [expr {$y + $gy}] 0.5 0.32 1 3
            set xt [expr {$xd + $track($drain($dev))}]
            via $xd $y 0.26 1.6 1 2
            if {$xt != $xd} { hwire m2 $y $xd $xt 0.8 }
            via $xt $y 0.6 0.7 2 3
        }
    }
    # m4 straps over every row join the x bars
    for {set r -4} {$r <= 4} {incr r} {
        set y [expr {$r * $pitch}]
        hwire m4 $y [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs end] + 1.0}] 1.2
        foreach k $xcols { via [lindex $xs $k] $y 1.6 0.9 3 4 }
    }
    # rings: p-taps on pw inside, then the deep n-well with its n-well ring
    set rx [expr {[lindex $xs end] + 2.3}]
    set ry [expr {$top + 2.0}]
    ring ptap -$rx -$ry $rx $ry
    # p-tap strips between the rows, the same around every row: the latch-up
    # rule wants each n-diff in a deep n-well within 15 um of a p-tap
    for {set r -4} {$r < 4} {incr r} {
        set y [expr {($r + 0.5) * $pitch}]
        at -$rx [expr {$y - 0.085}] $rx [expr {$y + 0.085}]
        sky130::subconn_draw
    }
    set dx [expr {$rx + 2.5}]
    set dy [expr {$ry + 2.5}]
    ring dnwell -$dx -$dy $dx $dy
    # buses: gates above, drains and x below
    set ytop [expr {$dy + 3.0}]
    array set bus [list va $ytop vb [expr {$ytop + 1.5}] vs [expr {$ytop + 3.0}] vcm [expr {$ytop + 4.5}] \
                       d24 -$ytop d67 [expr {-$ytop - 1.5}] d135 [expr {-$ytop - 3.0}]]
    set xbus [expr {-$ytop - 5.5}]
    set xu [lindex $xs 2]; set xv [lindex $xs 6]
    foreach net {va vb vs vcm} {
        hwire m2 $bus($net) [expr {$xu + $track($net) - 0.6}] [expr {$xv + $track($net) + 0.6}] 0.8
        foreach xd [list $xu 0 $xv] {
            set xt [expr {$xd + $track($net)}]
            vwire m3 $xt [expr {-3 * $pitch + $gy - 0.4}] [expr {$bus($net) + 0.4}] $twide($net)
            via $xt $bus($net) 0.5 0.5 2 3
        }
    }
    foreach net {d24 d67 d135} {
        set x1 [expr {$xu + $track($net) - 0.6}]
        if {$net eq "d135"} { set x1 -60.4 }   ;# on to the M9/M10 row below
        hwire m2 $bus($net) $x1 [expr {$xv + $track($net) + 0.6}] 0.8
        foreach xd [list $xu 0 $xv] {
            set xt [expr {$xd + $track($net)}]
            vwire m3 $xt [expr {$bus($net) - 0.4}] [expr {3 * $pitch + 0.5}] $twide($net)
            via $xt $bus($net) 0.6 0.5 2 3
        }
    }
    # x bars: all six span the array; the four inner ones reach the x bus
    foreach k $xcols {
        set y1 [expr {-$top - 1.0}]
        if {$k != 0 && $k != $nf} { set y1 [expr {$xbus - 1.0}] }
        vwire m3 [lindex $xs $k] $y1 [expr {$top + 1.0}] 2.0
    }
    hwire m4 $xbus [expr {[lindex $xs 1] - 1.2}] [expr {[lindex $xs 7] + 2.9}] 2.0
    foreach k {1 3 5 7} { via [lindex $xs $k] $xbus 1.6 1.6 3 4 }
    foreach net {va vb vs vcm d24 d67} { pin $net m2 [expr {$xu + $track($net) - 0.35}] $bus($net) }

    # ---- below the array: PMOS in an n-well (left), NMOS in a p-tap ring (right),
    # all rows centred on yr, the resistor between them and the x bus
    set yr -43.0
    set pring [list -73.0 [expr {$yr - 6.0}] -41.5 [expr {$yr + 7.0}]]   ;# n-tap ring of the PMOS
    set nring [list -37.0 [expr {$yr - 7.0}] 24.0 [expr {$yr + 7.0}]]    ;# p-tap ring of the NMOS
    # M9 (d135 diode) and M10 (d11): pairs 9 10 9 9 10 9 between end dummies
    set xa -60.0
    set colsA {vdd vdd d135 vdd d11 vdd d135 vdd d135 vdd d11 vdd d135 vdd vdd}
    set gatesA [concat dummy [lrepeat 12 d135] dummy]
    set gA [expr {$yr + $W9/2.0 + 0.32}]
    set xsA [row MP9 sky130_fd_pr__pfet_01v8_lvt $W9 $L9 14 $xa $yr 0.32 $colsA $gatesA \
        [list d11 [expr {$yr - 2.5}] 1.0 vdd $yr 1.2 d135 [expr {$yr + 2.5}] 1.0] [list d135 $gA]]
    # xmfp2 (pw) and xmfp1 (fbp diode) sharing their vdd source
    set xb -46.0
    device MFP sky130_fd_pr__pfet_01v8_lvt $xb $yr 0 w $Wfp l $Lfp nf 2 guard 0
    set xsB [columns $xb 2 $Lfp]
    set gB [expr {$yr + $Wfp/2.0 + 0.32}]
    rect m1 [expr {$xb - 0.4}] [expr {$gB - 0.115}] [expr {$xb + 0.4}] [expr {$gB + 0.115}]
    rect m1 [expr {[lindex $xsB 2] - 0.5}] [expr {$yr + 0.8}] [expr {[lindex $xsB 2] + 0.115}] [expr {$gB + 0.115}]
    ring ntap {*}$pring

    # xmfn (fbp, gate ib) left of M8
    set xc -34.0
    set yc [expr {$yr - 0.4}]
    device MFN sky130_fd_pr__nfet_01v8 $xc $yc 0 w $Wfn l $Lfn nf 1 guard 0
    set xsC [columns $xc 1 $Lfn]
    # M8: x ib x ib x x drains (M8a+M8b 7 fingers, M8d 4) between end dummies
    set xd8 -21.0
    set colsD {vss vss x vss ib vss x vss ib vss x vss x x}
    set gatesD [concat dummy [lrepeat 11 ib] dummy]
    set gD [expr {$yr + $W8/2.0 + 0.275}]
    set xsD [row M8 sky130_fd_pr__nfet_01v8 $W8 $L8 13 $xd8 $yr 0.275 $colsD $gatesD \
        [list vss [expr {$yr - 1.2}] 0.6 x $yr 0.6 ib [expr {$yr + 1.2}] 0.6] [list ib $gD]]
    # M11/M12: pairs 12 12 11 12 12 12 12 11 12 12 between end dummies
    set xe 6.0
    set colsE {vss vss x vss x vss d11 vss x vss x vss x vss x vss d11 vss x vss x vss vss}
    set gatesE [concat dummy g12 g12 g12 g12 d11/b d11/b [lrepeat 8 g12] d11/b d11/b g12 g12 g12 g12 dummy]
    set gE [expr {$yr + $W11/2.0 + 0.275}]
    set gEb [expr {$yr - $W11/2.0 - 0.275}]
    set xsE [row M11 sky130_fd_pr__nfet_01v8 $W11 $L11 22 $xe $yr 0.275 $colsE $gatesE \
        [list vss [expr {$yr - 3.0}] 1.2 d11 [expr {$yr - 1.0}] 0.8 x [expr {$yr + 2.0}] 2.8] \
        [list g12 $gE d11 $gEb]]
    ring ptap {*}$nring

    # the resistor, turned, above the rings; pw end over xmfp2's drain column
    set xp [lindex $xsB 0]
    set yres [expr {($xbus - 1.0 + [lindex $pring 3]) / 2.0}]
    set xrc [expr {$xp + 51.0}]
    device RFB sky130_fd_pr__res_high_po_0p35 $xrc $yres 90 w $Rw l $Rl guard 1
    set xx [expr {$xrc + 51.0}]
    foreach xe_ [list $xp $xx] { via $xe_ $yres 1.6 0.26 1 2; via $xe_ $yres 1.0 0.5 2 3 }

    # ---- wiring below the array
    # pw: p-tap ring of the array, xmfp2's drain, the resistor
    vwire m3 $xp [expr {$yr - 0.8}] [expr {-$ry}] 1.0
    via $xp -$ry 0.6 0.6 1 3
    via $xp $yr 0.26 1.6 1 2; via $xp $yr 0.6 1.6 2 3
    # x: resistor end, M8 and M12 drains up to the x bus
    # (widened to merge with the x bar of column 7, which also reaches the bus)
    rect m3 [lindex $xs 7] [expr {$yres - 0.3}] [expr {$xx + 0.8}] [expr {$xbus + 1.0}]
    via $xx $xbus 1.4 1.4 3 4
    foreach xr [list [expr {$xe - 7.0}] [expr {$xe + 7.0}]] {
        vwire m3 $xr [expr {$yr + 0.6}] [expr {$xbus + 1.0}] 2.0
        via $xr [expr {$yr + 2.0}] 1.8 2.4 2 3
        via $xr $xbus 1.8 1.6 3 4
    }
    set xr [expr {$xd8 + 3.0}]   ;# over M8's row, clear of its columns' vias
    vwire m3 $xr [expr {$yr - 0.3}] [expr {$xbus + 1.0}] 1.2
    via $xr $yr 1.0 0.5 2 3
    via $xr $xbus 1.0 1.6 3 4
    # d135: bus down to M9/M10's gate and drain tracks
    vwire m3 $xa [expr {$yr + 2.0}] [expr {$bus(d135) + 0.4}] 0.8
    foreach y [list $bus(d135) $gA [expr {$yr + 2.5}]] { via $xa $y 0.6 0.3 2 3 }
    # vdd: deep n-well ring down to the PMOS ring; M9/M10 sources onto its side; xmfp's source
    lassign $pring px1 py1 px2 py2
    set xvd [expr {$px1 + 1.0}]
    vwire m3 $xvd [expr {$py2 - 0.3}] [expr {-$dy + 0.3}] 0.8
    via $xvd [expr {-$dy - 0.03}] 0.5 0.5 1 3
    via $xvd $py2 0.5 0.5 1 3
    hwire m2 $yr [expr {$px1 - 0.1}] [lindex $xsA 0] 1.2
    via $px1 $yr 0.26 1.0 1 2
    set xv1 [lindex $xsB 1]
    via $xv1 $yr 0.26 1.6 1 2; via $xv1 $yr 0.6 1.6 2 3
    vwire m3 $xv1 [expr {$py1 - 0.3}] [expr {$yr + 0.8}] 0.8
    via $xv1 $py1 0.5 0.5 1 3
    # fbp: xmfp1's drain (and gates) to xmfn's drain
    set yf $yr
    hwire m2 $yf [lindex $xsB 2] [lindex $xsC 0] 0.5
    via [lindex $xsB 2] $yf 0.26 0.4 1 2
    via [lindex $xsC 0] $yf 0.26 0.4 1 2
    # xmfn: gate up to M8's gate track (ib), source onto M8's vss track
    set gC [expr {$yc + $Wfn/2.0 + 0.275}]
    via $xc $gC 0.3 0.26 1 2
    rect m2 [expr {$xc - 0.2}] [expr {$gC - 0.2}] [expr {$xc + 0.2}] [expr {$gD + 0.2}]
    hwire m2 $gD [lindex $nring 0] [lindex $xsD 0] 0.4
    via [lindex $xsC 1] [expr {$yr - 1.2}] 0.26 0.5 1 2
    # M8d: ib drain track to the ib gate track
    set xi [expr {[lindex $xsD end] + 1.0}]
    hwire m2 [expr {$yr + 1.2}] [lindex $xsD end] [expr {$xi + 0.4}] 0.6
    hwire m2 $gD [lindex $xsD end] [expr {$xi + 0.4}] 0.4
    vwire m3 $xi [expr {$yr + 0.9}] [expr {$gD + 0.3}] 0.6
    via $xi [expr {$yr + 1.2}] 0.4 0.4 2 3
    via $xi $gD 0.4 0.3 2 3
    # d11: M10's drain track runs right to M11, whose drain and gate tracks it joins
    set xd11 [expr {[lindex $xsE 0] - 1.3}]
    hwire m2 [expr {$yr - 2.5}] [lindex $xsA 0] [expr {$xd11 + 0.4}] 1.0
    hwire m2 $gEb [expr {$xd11 - 0.4}] [lindex $xsE 0] 0.4
    hwire m2 [expr {$yr - 1.0}] [expr {$xd11 - 0.4}] [lindex $xsE 0] 0.8
    vwire m3 $xd11 [expr {$gEb - 0.3}] [expr {$yr - 0.6}] 0.8
    foreach y [list $gEb [expr {$yr - 2.5}] [expr {$yr - 1.0}]] { via $xd11 $y 0.5 0.3 2 3 }
    # vss: M8 and M12 source tracks on the ring's sides, the resistor's ring to it
    lassign $nring nx1 ny1 nx2 ny2
    hwire m2 [expr {$yr - 1.2}] [expr {$nx1 - 0.1}] [lindex $xsD 0] 0.6
    via $nx1 [expr {$yr - 1.2}] 0.26 0.5 1 2
    hwire m2 [expr {$yr - 3.0}] [lindex $xsE end] [expr {$nx2 + 0.1}] 1.2
    via $nx2 [expr {$yr - 3.0}] 0.26 1.1 1 2
    set yg [expr {$yres - 0.74}]
    at -0.085 [expr {$yg - 0.085}] 0.085 [expr {$yg + 0.085}]
    sky130::mcon_draw
    vwire m1 0 $ny2 [expr {$yg + 0.1}] 0.3

    pin vdd m1 $xa $py2
    pin vss m1 0.0 $ny1
    pin ib m2 [expr {$xc + 3.0}] $gD
    pin d11 m2 -40.0 [expr {$yr - 2.5}]
    pin g12 m2 $xe $gE
    select top cell
    return pcc_mult
}

# ------------------------------------------------------------------ main

set out build/layout
if {[info exists env(PCC_GDS_DIR)]} { set out $env(PCC_GDS_DIR) }
file mkdir $out
foreach cell {pcc_mult} {
    $cell
    load $cell
    select top cell
    puts "CELL $cell [lmap v [box values] {magic::i2u $v}]"
    gds write $out/$cell.gds
}
quit -noprompt
