# Draws the correlator's core (cir/pcc_core.sp) and its three cells,
# pcc_summer, pcc_mult and pcc_outmirror, from the kit's device generators,
# and writes $PCC_GDS_DIR/pcc_core.gds (default build/layout).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pcc_core.tcl
#
# Lengths in um. Inside the multiplier's array: m2 horizontal, m3 vertical,
# m4 for the x straps. Elsewhere: m1 from each device to its channel, m2
# tracks, m3 spines, m4 for MIM plates and the joins in pcc_core.

snap internal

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

# Rows and channels, for the cells other than the multiplier's array.
# A device is placed by its lower-left corner. Its contact columns run down
# on m1 into the channel below it and its gates up into the channel above.
# A channel holds one m2 track per net; a net met in several channels is
# joined by a vertical m3 spine. MIM plates come down or up on m4.

proc clear_cell {} {
    global term spine trk
    array unset term; array unset spine; array unset trk
    set term {}
}

# tracks of channel `chan`: one every 0.8 um from y, upwards (dir 1) or down
proc channel {chan y dir nets} {
    set k 0
    foreach net $nets {
        set ::trk($chan,$net) [expr {$y + $dir * 0.8 * $k}]
        incr k
    }
}

proc term {chan net x y kind} { lappend ::term [list $chan $net $x $y $kind] }

proc place {inst model x y args} {
    at $x $y $x $y
    magic::gencell sky130::$model $inst {*}$args
    select cell $inst
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1
    if {abs($x1 - [g $x]) > 0.001 || abs($y1 - [g $y]) > 0.001} { error "$inst placed at $x1 $y1, not $x $y" }
    select clear
}

# a transistor: cols, the nets of its nf + 1 contact columns; gates, the
# nets of its fingers; returns the top of its gate contacts
proc mos {inst model w l x y cols gates dn up} {
    set nf [llength $gates]
    if {[llength $cols] != $nf + 1} { error "$inst: [llength $cols] columns for $nf fingers" }
    place $inst $model $x $y w $w l $l nf $nf guard 0 botc 0
    if {[string match *pfet* $model]} { set x0 [expr {$x + 0.325}]; set yd [expr {$y + 0.31}]; set gc 0.32 } \
    else { set x0 [expr {$x + 0.145}]; set yd [expr {$y + 0.13}]; set gc 0.275 }
    set p [expr {$l + 0.29}]
    foreach net $cols k [lseq 0 $nf] { term $dn $net [expr {$x0 + $k * $p}] [expr {$yd + 0.2}] col }
    set yg [expr {$yd + $w + $gc}]
    foreach net $gates k [lseq 0 [expr {$nf - 1}]] { term $up $net [expr {$x0 + ($k + 0.5) * $p}] $yg gate }
    return [expr {$yg + 0.115}]
}

proc lseq {a b} { set r {}; for {set i $a} {$i <= $b} {incr i} { lappend r $i }; return $r }

# x where the next device starts, a gap after one of nf fingers at x
proc after {model l nf x {gap 1.0}} {
    set wd [expr {$nf * ($l + 0.29) + 0.29}]
    if {[string match *pfet* $model]} { set wd [expr {$wd + 0.36}] }
    return [expr {$x + $wd + $gap}]
}

# a res_high_po from the generator, upright: top end up, bottom end down
proc res {inst w l x y top bot up dn} {
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    place $inst $model $x $y w $w l $l guard 0
    set xc [expr {$x + $w / 2.0}]
    set kind [expr {$w < 0.5 ? "rcol" : "col"}]
    term $up $top $xc [expr {$y + $l + 4.0}] $kind
    term $dn $bot $xc [expr {$y + 0.2}] $kind
    return [expr {$y + $l + 4.16}]
}

# a MIM capacitor: top plate and bottom plate (its m4 strip on the right) each
# to a channel, up or down
proc mim {inst w l x y top bot tchan tdir bchan bdir} {
    place $inst sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l wmax 60 lmax 60
    set xt [expr {$x + ($w + 0.4) / 2.0}]
    set xb [expr {$x + $w + 1.6}]
    set ht [expr {$l + 0.4}]
    term $tchan $top $xt [expr {$tdir > 0 ? $y + $ht - 0.6 : $y + 0.6}] mim
    term $bchan $bot $xb [expr {$bdir > 0 ? $y + $ht - 0.3 : $y + 0.3}] mimb
    return [expr {$y + $ht}]
}

# a tap strip from x1 to x2 at y: p+ in the substrate or a p-well, or n+ in
# an n-well; joined to its net's track at its left end
proc tap {kind x1 x2 y chan net} {
    at $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    if {$kind eq "p"} { paint psc } else { paint nsc }
    at [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    paint li
    at [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    if {$kind eq "p"} { paint psd } else { paint nsd }
    term $chan $net [expr {$x1 + 0.3}] $y tap
}

proc spine {net x args} { set ::spine($net) [list $x {*}$args] }

proc via1at {x y} { at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc via2at {x y} { at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc via3at {x y} { at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]; sky130::via3_draw }

# every terminal straight to its track, the tracks, then the spines
proc route {} {
    global term trk spine
    array set lo {}; array set hi {}
    foreach t $term {
        lassign $t chan net x y kind
        if {![info exists trk($chan,$net)]} { error "no track for $net in channel $chan" }
        set ty $trk($chan,$net)
        switch $kind {
            col - gate { vwire m1 $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] 0.23; via1at $x $ty }
            rcol { vwire m1 $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] 0.25; via1at $x $ty }
            m1 { via1at $x $ty }
            tap { at [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]; sky130::mcon_draw
                  vwire m1 $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] 0.23; via1at $x $ty }
            mim - mimb { vwire m4 $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] [expr {$kind eq "mim" ? 1.0 : 0.48}]
                  via3at $x $ty; via2at $x $ty; rect m3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}] }
        }
        set key $chan,$net
        if {![info exists lo($key)] || $x < $lo($key)} { set lo($key) $x }
        if {![info exists hi($key)] || $x > $hi($key)} { set hi($key) $x }
    }
    # a net in more than one channel needs a spine
    array set where {}
    foreach key [array names trk] {
        lassign [split $key ,] chan net
        if {![info exists lo($key)]} continue
        lappend where($net) $chan
    }
    foreach net [array names where] {
        if {[llength $where($net)] > 1 && ![info exists spine($net)]} { error "$net is in channels $where($net) with no spine" }
    }
    foreach net [array names spine] {
        lassign $spine($net) xs y1 y2
        set ys {}
        foreach chan $where($net) {
            set key $chan,$net
            set ty $trk($key)
            lappend ys $ty
            if {![info exists lo($key)] || $xs < $lo($key)} { set lo($key) $xs }
            if {![info exists hi($key)] || $xs > $hi($key)} { set hi($key) $xs }
            via2at $xs $ty
        }
        if {$y1 eq ""} { set y1 [tcl::mathfunc::min {*}$ys] }
        if {$y2 eq ""} { set y2 [tcl::mathfunc::max {*}$ys] }
        vwire m3 $xs [expr {min($y1, [tcl::mathfunc::min {*}$ys]) - 0.2}] [expr {max($y2, [tcl::mathfunc::max {*}$ys]) + 0.2}] 0.4
    }
    foreach key [array names lo] {
        hwire m2 $trk($key) [expr {$lo($key) - 0.3}] [expr {$hi($key) + 0.3}] 0.4
    }
}

# a port on its spine's end
proc port {net {end top}} {
    lassign $::spine($net) xs y1 y2
    set y [expr {$end eq "top" ? $y2 : $y1}]
    pin $net m3 $xs $y
}

# cir/pcc_mult.sp. The identity devices M1-M7 form a common-centroid array in
# an isolated p-well (net pw) over deep n-well; the rest sits below it.

proc pcc_mult {} {
    # sizes, as in cir/pcc_mult.sp (w per finger = w / nf)
    set Wi 2.0;  set Li 17.0   ;# M1-M7: nfet_01v8_lvt w=12 l=17 nf=6, 3 units of 2 fingers each
    set W9 14.0; set L9 2.0    ;# M9 w=112 nf=8, M10 w=56 nf=4: pfet_01v8_lvt
    set W11 8.0; set L11 1.0   ;# M11 w=32 nf=4, M12a-d w=32 nf=4 each: nfet_01v8
    set W8 4.0;  set L8 1.0    ;# M8d w=16 nf=4, M8a w=16 nf=4, M8b w=12 nf=3: nfet_01v8
    set Wfn 3.2; set Lfn 1.0   ;# xmfn nfet_01v8 w=3.2 l=1
    set Wfp 2.0; set Lfp 2.0   ;# xmfp1, xmfp2 pfet_01v8_lvt w=2 l=2
    set Rl 100;  set Rw 0.35   ;# xrfb res_high_po w=0.35 l=100

    # rows below the array: NMOS rows centred on yr, M9/M10 at xa, xmfp at xb,
    # xmfn at xc, M8 at xd8, M11/M12 at xe; d24 and d67 leave at xo; the
    # resistor runs from xl, and d135 comes down at xdn
    set yr -46.0
    set xa -53.5; set xb -33.0; set xc -18.5; set xd8 -5.5; set xe 21.5
    set xo 45.0; set xl -45.0; set xdn -56.0

    cellname create pcc_mult
    load pcc_mult

    # the identity array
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
        set x2 [expr {$xv + $track($net) + 0.6}]
        if {$net eq "d135"} { set x1 [expr {$xdn - 0.4}] }
        if {$net eq "d24"} { set x2 [expr {$xo + 0.4}] }
        if {$net eq "d67"} { set x2 [expr {$xo - 1.6}] }
        hwire m2 $bus($net) $x1 $x2 0.8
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
    set xsB [columns $xb 2 $Lfp]
    set xp [lindex $xsB 0]
    set xx [expr {$xl + 102.0}]
    hwire m4 $xbus [expr {[lindex $xs 1] - 1.2}] [expr {$xx + 0.9}] 2.0
    foreach k {1 3 5 7} { via [lindex $xs $k] $xbus 1.6 1.6 3 4 }
    foreach net {va vb vs vcm} { pin $net m2 [expr {$xu + $track($net) - 0.35}] $bus($net) }
    pin x m4 5.0 $xbus

    # below the array: PMOS in an n-well (left), NMOS in a p-tap ring (right),
    # the resistor between them and the x bus
    set pring [list -73.0 [expr {$yr - 10.0}] [expr {$xb + 4.5}] [expr {$yr + 10.0}]]   ;# n-tap ring of the PMOS
    set nring [list [expr {$xc - 3.0}] [expr {$yr - 7.0}] [expr {$xe + 18.0}] [expr {$yr + 7.0}]]    ;# p-tap ring of the NMOS
    # M9 (d135 diode) and M10 (d11): pairs 9 10 9 9 10 9 between end dummies
    set colsA {vdd vdd d135 vdd d11 vdd d135 vdd d135 vdd d11 vdd d135 vdd vdd}
    set gatesA [concat dummy [lrepeat 12 d135] dummy]
    set gA [expr {$yr + $W9/2.0 + 0.32}]
    set xsA [row MP9 sky130_fd_pr__pfet_01v8_lvt $W9 $L9 14 $xa $yr 0.32 $colsA $gatesA \
        [list d11 [expr {$yr - 2.5}] 1.0 vdd $yr 1.2 d135 [expr {$yr + 2.5}] 1.0] [list d135 $gA]]
    # xmfp2 (pw) and xmfp1 (fbp diode) sharing their vdd source
    device MFP sky130_fd_pr__pfet_01v8_lvt $xb $yr 0 w $Wfp l $Lfp nf 2 guard 0
    set gB [expr {$yr + $Wfp/2.0 + 0.32}]
    rect m1 [expr {$xb - 0.4}] [expr {$gB - 0.115}] [expr {$xb + 0.4}] [expr {$gB + 0.115}]
    rect m1 [expr {[lindex $xsB 2] - 0.5}] [expr {$yr + 0.8}] [expr {[lindex $xsB 2] + 0.115}] [expr {$gB + 0.115}]
    ring ntap {*}$pring

    # xmfn (fbp, gate ib) left of M8
    set yc [expr {$yr - 0.4}]
    device MFN sky130_fd_pr__nfet_01v8 $xc $yc 0 w $Wfn l $Lfn nf 1 guard 0
    set xsC [columns $xc 1 $Lfn]
    # M8: x ib x ib x x drains (M8a+M8b 7 fingers, M8d 4) between end dummies
    set colsD {vss vss x vss ib vss x vss ib vss x vss x x}
    set gatesD [concat dummy [lrepeat 11 ib] dummy]
    set gD [expr {$yr + $W8/2.0 + 0.275}]
    set xsD [row M8 sky130_fd_pr__nfet_01v8 $W8 $L8 13 $xd8 $yr 0.275 $colsD $gatesD \
        [list vss [expr {$yr - 1.2}] 0.6 x $yr 0.6 ib [expr {$yr + 1.2}] 0.6] [list ib $gD]]
    # M11/M12: pairs 12 12 11 12 12 12 12 11 12 12 between end dummies
    set colsE {vss vss x vss x vss d11 vss x vss x vss x vss x vss d11 vss x vss x vss vss}
    set gatesE [concat dummy g12 g12 g12 g12 d11/b d11/b [lrepeat 8 g12] d11/b d11/b g12 g12 g12 g12 dummy]
    set gE [expr {$yr + $W11/2.0 + 0.275}]
    set gEb [expr {$yr - $W11/2.0 - 0.275}]
    set xsE [row M11 sky130_fd_pr__nfet_01v8 $W11 $L11 22 $xe $yr 0.275 $colsE $gatesE \
        [list vss [expr {$yr - 3.0}] 1.2 d11 [expr {$yr - 1.0}] 0.8 x [expr {$yr + 2.0}] 2.8] \
        [list g12 $gE d11 $gEb]]
    ring ptap {*}$nring

    # the resistor, turned, above the rings; pw end over xmfp2's drain column
    set yres [expr {($xbus - 1.0 + [lindex $pring 3]) / 2.0}]
    set xrc [expr {$xl + 51.0}]
    device RFB sky130_fd_pr__res_high_po_0p35 $xrc $yres 90 w $Rw l $Rl guard 1
    foreach xe_ [list $xl $xx] { via $xe_ $yres 1.6 0.26 1 2; via $xe_ $yres 1.0 0.5 2 3 }

    # wiring below the array
    # pw: p-tap ring of the array, xmfp2's drain, the resistor
    vwire m3 $xl $yres [expr {-$ry}] 1.0
    via $xl -$ry 0.6 0.6 1 3
    vwire m3 $xp [expr {$yr - 0.8}] [expr {$yres + 0.3}] 1.0
    via $xp $yr 0.26 1.6 1 2; via $xp $yr 0.6 1.6 2 3
    via $xp $yres 1.0 0.5 2 3
    hwire m2 $yres $xl $xp 0.5
    # x: resistor end, M8 and M12 drains up to the x bus
    vwire m3 $xx [expr {$yres - 0.3}] [expr {$xbus + 1.0}] 1.4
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
    vwire m3 $xdn [expr {$yr + 2.0}] [expr {$bus(d135) + 0.4}] 0.8
    foreach y [list $bus(d135) $gA [expr {$yr + 2.5}]] { via $xdn $y 0.6 0.3 2 3 }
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

    # d24 and d67 down to the bottom edge, where the output mirror joins them
    set ybot [expr {$yr - 10.5}]
    vwire m3 $xo $ybot [expr {$bus(d24) + 0.4}] 0.8
    via $xo $bus(d24) 0.6 0.5 2 3
    vwire m3 [expr {$xo - 2.0}] $ybot [expr {$bus(d67) + 0.4}] 0.8
    via [expr {$xo - 2.0}] $bus(d67) 0.6 0.5 2 3
    pin d24 m3 $xo [expr {$ybot + 0.5}]
    pin d67 m3 [expr {$xo - 2.0}] [expr {$ybot + 0.5}]

    pin vdd m1 $xa $py2
    pin vss m1 0.0 $ny1
    pin ib m2 [expr {$xc + 3.0}] $gD
    pin d11 m2 [expr {([lindex $xsA end] + $xp) / 2.0}] [expr {$yr - 2.5}]
    pin g12 m2 $xe $gE
    select top cell
    return pcc_mult
}

# cir/pcc_outmirror.sp, from the bottom: the 6 pF MIM, the bias row, the
# amplifiers, the small PMOS, the fast pair, and the slow pair's array at
# the top edge, where d24 and d67 meet the multiplier.

proc pcc_outmirror {} {
    cellname create pcc_outmirror
    load pcc_outmirror
    clear_cell
    set lvt sky130_fd_pr__nfet_01v8_lvt; set nmos sky130_fd_pr__nfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # spines left of the devices; the fast nodes between quiet ones
    set x 0.0
    foreach net {d24 vdd d67 vss nf ib fd tf pgs nr nq pr sd su ts d24s vcm} {
        set x [expr {$x - 1.0}]; set xs($net) $x
    }

    # xcr, 6 pF from nr to vss, over channel cb
    channel cb 0.0 1 {vss nr}
    set ycap [mim XCR 55 55 1.0 3.0 nr vss cb -1 cb -1]

    # bias row: ts ib(8) pr(2) tf(11) sharing vss columns
    set sd {nr vss ts ib pr tf}
    set y [expr {$ycap + 1.6 + 0.8 * [llength $sd] + 0.8}]
    channel n2sd [expr {$y - 1.2}] -1 $sd
    set cols {ts vss ib vss ib vss ib vss ib vss pr vss tf vss tf vss tf vss tf vss tf vss tf}
    set top [mos XMB $nmos 4 4 1.0 $y $cols [lrepeat 22 ib] n2sd n2g]
    tap p -0.6 96.0 [expr {$y - 0.55}] n2sd vss
    channel n2g [expr {$top + 0.5}] 1 {ib}
    set ytop [expr {$top + 0.5 + 0.2}]
    # xrf, nr to nf, right of the rows
    res XRF 0.35 8 100.0 [expr {$y - 1.0}] nf nr p6sd n2sd

    # fast amplifier pair, slow amplifier pair, start-up
    set sd {tf fd nf sd ts pgs su vss}
    set y [expr {$ytop + 0.8 * [llength $sd] + 1.0}]
    channel n3sd [expr {$y - 1.2}] -1 $sd
    set x 1.0
    set t1 [mos XFA $lvt 5 0.5 $x $y {tf tf fd tf nf tf tf} {tf d24s d24s vcm vcm tf} n3sd n3g]
    set x [after $lvt 0.5 6 $x 1.5]
    set t2 [mos XSA $lvt 2 8 $x $y {sd ts pgs} {nf nq} n3sd n3g]
    set x [after $lvt 8 2 $x 1.5]
    set t3 [mos XSN $nmos 1 1 $x $y {su vss} {d24} n3sd n3g]
    set x [after $nmos 1 1 $x 1.5]
    set t4 [mos XSU $nmos 0.42 4 $x $y {pgs vss} {su} n3sd n3g]
    set x [after $nmos 4 1 $x]
    tap p -0.6 $x [expr {$y - 0.55}] n3sd vss
    set top [expr {max($t1, $t2, $t3, $t4)}]
    set g {tf d24s vcm nf nq d24 su}
    channel n3g [expr {$top + 0.5}] 1 $g
    set ytop [expr {$top + 0.5 + 0.8 * ([llength $g] - 1) + 0.2}]

    # small PMOS: replica sources, fast and slow loads, start-up source
    set ynw [expr {$ytop + 2.0}]
    set sd {vdd nr nq pr su fd nf sd pgs}
    set y [expr {$ynw + 0.8 * [llength $sd] + 1.6}]
    channel p6sd [expr {$y - 1.2}] -1 $sd
    set x 1.0
    set t1 [mos XPR23 $plvt 4 4 $x $y {nr vdd nq} {pr pr} p6sd p6g]
    set x [after $plvt 4 2 $x]
    set t2 [mos XPR1 $plvt 4 4 $x $y {pr vdd} {pr} p6sd p6g]
    set x [after $plvt 4 1 $x]
    set t3 [mos XPR4 $plvt 1 4 $x $y {su vdd} {pr} p6sd p6g]
    set x [after $plvt 4 1 $x]
    set t4 [mos XFL $plvt 4 0.5 $x $y {fd vdd nf} {fd fd} p6sd p6g]
    set x [after $plvt 0.5 2 $x]
    set t5 [mos XSL $plvt 2 4 $x $y {sd vdd pgs} {sd sd} p6sd p6g]
    set x [after $plvt 4 2 $x]
    tap n -0.6 $x [expr {$y - 0.55}] p6sd vdd
    set top [expr {max($t1, $t2, $t3, $t4, $t5)}]
    channel p6g [expr {$top + 0.5}] 1 {pr fd sd}
    set ytop [expr {$top + 0.5 + 0.8 * 2 + 0.2}]
    rect nwell -1.3 $ynw [expr {$x + 0.5}] [expr {$ytop + 0.6}]

    # the fast pair and its replicas, each a 1/6 island: dummy nr nf1 nf2 nq dummy
    set sd {vss nr d24 d67 nq}
    set y [expr {$ytop + 0.8 * [llength $sd] + 2.2}]
    channel n1sd [expr {$y - 1.2}] -1 $sd
    set x 1.0
    foreach {inst cols gnet} {XND1 {vss vss} vss XNR {vss nr} nr XNF1 {vss d24} nf
                              XNF2 {d67 vss} nf XNQ {nq vss} nq XND2 {vss vss} vss} {
        set top [mos $inst $nmos 1 6 $x $y $cols [list $gnet] n1sd n1g]
        set x [after $nmos 6 1 $x]
    }
    tap p -0.6 $x [expr {$y - 0.55}] n1sd vss
    channel n1g [expr {$top + 0.5}] 1 {vss nr nf nq}
    set ytop [expr {$top + 0.5 + 0.8 * 3 + 0.2}]

    # the slow pair, 5 rows of three 2-finger units (A xmp1 on d24, B xmp2 on
    # d67, d a dummy unit) between end dummies; both centroids at the centre
    set grid {
        {A B A}
        {B A B}
        {A d B}
        {B A B}
        {B A A}
    }
    foreach dev {A B} {
        set n 0; set sx 0; set sy 0
        foreach line $grid r {-2 -1 0 1 2} {
            foreach u $line c {-1 0 1} { if {$u eq $dev} { incr n; incr sx $c; incr sy $r } }
        }
        if {$n != 7 || $sx != 0 || $sy != 0} { error "slow pair $dev: $n units, centroid $sx $sy" }
    }
    array set drain {A d24 B d67 d vdd}
    array set gate {A pgs B pgs d vdd}
    set ynw [expr {$ytop + 1.5}]
    set k 0
    foreach line $grid {
        set cols {vdd vdd}; set gates {vdd}
        foreach u $line { lappend cols $drain($u) vdd; lappend gates $gate($u) $gate($u) }
        lappend cols vdd; lappend gates vdd
        set y [expr {$ytop + 0.8 * 3 + 1.6 + ($k == 0 ? 1.5 : 0.0)}]
        channel a${k}sd [expr {$y - 1.2}] -1 {d24 vdd d67}
        set top [mos XMP$k $plvt 10 20 1.0 $y $cols $gates a${k}sd a${k}g]
        tap n -0.6 163.0 [expr {$y - 0.55}] a${k}sd vdd
        channel a${k}g [expr {$top + 0.5}] 1 {pgs vdd}
        set ytop [expr {$top + 0.5 + 0.8 + 0.2}]
        incr k
    }
    rect nwell -1.3 $ynw 165.0 [expr {$ytop + 0.6}]

    # spines; the ports run to the top edge
    set yedge [expr {$ytop + 1.5}]
    foreach net [array names xs] {
        if {$net in {vdd vss d24 d24s d67 vcm ib}} { spine $net $xs($net) 0.0 $yedge } else { spine $net $xs($net) }
    }
    route
    foreach net {vdd vss d24 d24s d67 vcm ib} { port $net }
    select top cell
    return pcc_outmirror
}

# the next row: its contact tracks below it; returns its y
proc row_start {name sd {gap 1.0}} {
    global ytop
    set y [expr {$ytop + 0.8 * [llength $sd] + $gap}]
    channel ${name}sd [expr {$y - 1.2}] -1 $sd
    return $y
}

proc row_end {name top gates} {
    global ytop
    channel ${name}g [expr {$top + 0.5}] 1 $gates
    set ytop [expr {$top + 0.5 + 0.8 * ([llength $gates] - 1) + 0.2}]
}

# columns and gates of a row of 2-finger units on a shared source, between
# end dummies: units {drain gate ...}
proc units {src list} {
    set cols [list $src $src]; set gates [list $src]
    foreach {d gt} $list { lappend cols $d $src; lappend gates $gt $gt }
    lappend cols $src; lappend gates $src
    return [list $cols $gates]
}

# cir/pcc_summer.sp, from the bottom: small NMOS, replica tails, bias row,
# the tails, the MIM row, the resistors, the pairs in their p-wells, the
# small PMOS and the tops.

proc pcc_summer {} {
    global ytop
    cellname create pcc_summer
    load pcc_summer
    clear_cell
    set lvt sky130_fd_pr__nfet_01v8_lvt; set nmos sky130_fd_pr__nfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt; set pmos sky130_fd_pr__pfet_01v8

    set x 0.0
    foreach net {vs vdd va vsf vb vcm vss ib f1 f2 ta tb sa1 sa2 sb1 sb2 o1 o2 pb pc pcr ga gb pr
                 qa qb ra rb ra1 ra2 rb1 rb2 nbs gc cs cr tc vref t2 dl nz ff su gk} {
        set x [expr {$x - 1.0}]; set xs($net) $x
    }
    set ytop 0.0

    # small NMOS: replica biases, second stage, common-mode loop, sinks,
    # the tail-gate kick
    set y [row_start m1 {vss ga gb qa qb o1 o2 nbs gc vref pb cs tc cr t2 vs dl vdd gk}]
    set x 1.0; set top 0
    foreach {inst model w l cols gates} [list \
        XRS $nmos 2 16 {ga vss gb} {ib ib} \
        XRDA $lvt 1 4 {qa ga} {qa} \
        XRDB $lvt 1 4 {qb gb} {qb} \
        XNS $nmos 6 20 {o2 vss o1} {nbs nbs} \
        XNBS $nmos 2.6 20 {nbs vss} {nbs} \
        XNC $nmos 3 10 {o2 vss o1} {gc gc} \
        XNGD $nmos 1 10 {gc vss} {gc} \
        XNVR $nmos 0.7 4 {vref vss} {vref} \
        XSU $nmos 1 2 {pb vss} {su} \
        XCS $lvt 2 2 {cs tc cs} {o1 o2} \
        XCR $lvt 4 2 {cr tc} {vref} \
        XD $lvt 5 0.5 {t2 vs t2 dl t2 dl t2 vs t2} {o1 o1 o2 o2 o2 o2 o1 o1} \
        XKN $lvt 2 1 {gk vss} {ga} \
        XKA $nmos 2 1 {vdd ga} {gk} \
        XKB $nmos 2 1 {vdd gb} {gk}] {
        set top [expr {max($top, [mos $inst $model $w $l $x $y $cols $gates m1sd m1g])}]
        set x [after $model $l [llength $gates] $x 1.5]
    }
    tap p -0.6 $x [expr {$y - 0.55}] m1sd vss
    row_end m1 $top {vss ib qa qb nbs gc vref su o1 o2 ga gk}

    # replica tails, 5 units each, interdigitated over two rows
    foreach k {0 1} pattern {{ra ga rb gb ra ga rb gb ra ga} {rb gb ra ga rb gb ra ga rb gb}} {
        set y [row_start r$k {vss ra rb}]
        lassign [units vss $pattern] cols gates
        set top [mos XRT$k $nmos 6.5 20 1.0 $y $cols $gates r${k}sd r${k}g]
        tap p -0.6 246.0 [expr {$y - 0.55}] r${k}sd vss
        row_end r$k $top {ga gb vss}
    }

    # bias row on ib: xnb4 (pr) at the left end, xss (su) at the right end,
    # and between them ib(5) pb(2) pc tc t2(15) in 2-finger units on vss
    set y [row_start b {vss pr ib pb pc tc t2 su}]
    set cols {pr vss}
    foreach d [concat [lrepeat 5 ib] pb pb pc tc [lrepeat 15 t2]] { lappend cols $d vss }
    lappend cols su
    set top [mos XBIAS $nmos 5 4 1.0 $y $cols [lrepeat 50 ib] bsd bg]
    tap p -0.6 217.0 [expr {$y - 0.55}] bsd vss
    row_end b $top {ib}

    # tails xta (A) and xtb (B), 29 units each in six rows, ABBA
    foreach k {0 1 2 3 4 5} {
        set n [expr {$k == 5 ? 8 : 10}]
        set list {}
        for {set u 0} {$u < $n} {incr u} {
            set a [expr {(($u + 1) / 2 + $k) % 2 == 0}]
            if {$a} { lappend list ta ga } else { lappend list tb gb }
        }
        set y [row_start t$k {vss ta tb}]
        lassign [units vss $list] cols gates
        set top [mos XT$k $nmos 5 10 1.0 $y $cols $gates t${k}sd t${k}g]
        tap p -0.6 228.0 [expr {$y - 0.55}] t${k}sd vss
        row_end t$k $top {ga gb vss}
    }

    # MIM row: feedforward, Miller, source capacitors; plates down to channel c
    set sd {ff va vb nz vs sa1 sa2 sb1 sb2}
    set ytrk [expr {$ytop + 0.8 * [llength $sd] + 0.8}]
    channel c [expr {$ytrk - 0.6}] -1 $sd
    set y [expr {$ytrk + 1.8}]
    set x 3.0; set top 0
    foreach {inst s top_net bot_net} {XCFA 29.7 va ff XCFB 29.7 vb ff XCC 42 nz vs XCSA 16 sa1 sa2 XCSB 16 sb1 sb2} {
        set top [expr {max($top, [mim $inst $s $s $x $y $top_net $bot_net c -1 c -1])}]
        set x [expr {$x + $s + 5.0}]
    }
    set ytop [expr {$top + 1.2}]

    # resistors: the legs in two 45 um halves each, A1 A2 B1 B2 B2 B1 A2 A1,
    # the replica legs, the nulling pair and the 250 um cascode-bias resistor
    # in five segments
    set up {sa1 sa2 sb1 sb2 ta tb ra1 ra2 rb1 rb2 o1 o2 vdd rc2 rc4}
    set dn {ram1 ram2 rbm1 rbm2 ra rb nz ff rc1 rc3 pcr}
    set y [row_start rd $dn 1.4]
    set x 1.0
    foreach {leg top_net} {a1 sa1 a2 sa2 b1 sb1 b2 sb2 b2 tb b1 tb a2 ta a1 ta} {
        set net [string map {a1 ram1 a2 ram2 b1 rbm1 b2 rbm2} $leg]
        set t [res XRL$x 5.73 45 $x $y $top_net $net rug rdsd]
        set x [expr {$x + 5.73 + 2.0}]
    }
    foreach {inst top_net bot_net l} {XRRA1 ra1 ra 36 XRRA2 ra2 ra 36 XRRB2 rb2 rb 36 XRRB1 rb1 rb 36
                                       XRZ o1 nz 9 XRO o2 ff 9
                                       XRC1 vdd rc1 50 XRC2 rc2 rc1 50 XRC3 rc2 rc3 50 XRC4 rc4 rc3 50 XRC5 rc4 pcr 50} {
        res $inst 0.35 $l $x $y $top_net $bot_net rug rdsd
        set x [expr {$x + 2.5}]
    }
    set ytop [expr {$y + 54.16}]
    channel rug [expr {$ytop + 0.6}] 1 $up
    set ytop [expr {$ytop + 0.6 + 0.8 * ([llength $up] - 1) + 0.2}]

    # pairs B and A, each in its own isolated p-well over deep n-well, tied
    # to its tail node; 2-finger units (source, drain, source) in a 9 x 3
    # grid: A and B the two devices, d a dummy; both centroids at the centre
    set grid {
        {d A B B A B A B d}
        {d d A B d A A d d}
        {d B A B A B A B d}
    }
    foreach dev {A B} {
        set n 0; set sx 0; set sy 0
        foreach line $grid r {-1 0 1} {
            foreach u $line c {-4 -3 -2 -1 0 1 2 3 4} { if {$u eq $dev} { incr n; incr sx $c; incr sy $r } }
        }
        if {$n != 9 || $sx != 0 || $sy != 0} { error "summer pair $dev: $n units, centroid $sx $sy" }
    }
    foreach pair {b a} {
        if {$pair eq "a"} {
            array set unit {A {sa1 f2 va} B {sa2 f1 vsf}}
            set body ta; set rep {ra1 qa ra2}; set rg {va vsf}
        } else {
            array set unit {A {sb1 f2 vb} B {sb2 f1 vcm}}
            set body tb; set rep {rb1 qb rb2}; set rg {vb vcm}
        }
        set ywell [expr {$ytop + 1.0}]
        set xend 0
        set ytop [expr {$ytop + 4.5}]
        set nets [list $body {*}$rep f1 f2 [lindex $unit(A) 0] [lindex $unit(B) 0]]
        set k 0
        foreach line $grid {
            set y [row_start p$pair$k $nets]
            set x 4.0; set top 0
            foreach u $line {
                if {$u eq "d"} { set cols [list $body $body $body]; set gates [list $body $body] } else {
                    lassign $unit($u) s d gt
                    set cols [list $s $d $s]; set gates [list $gt $gt]
                }
                set top [mos XP$pair$k$x $lvt 5 8 $x $y $cols $gates p$pair${k}sd p$pair${k}g]
                set x [after $lvt 8 2 $x 1.0]
            }
            if {$k == 1} {
                set top [expr {max($top, [mos XR$pair $lvt 7 6 $x $y $rep $rg p$pair${k}sd p$pair${k}g])}]
                set x [after $lvt 6 2 $x]
            }
            tap p 2.6 $x [expr {$y - 0.55}] p$pair${k}sd $body
            set xend [expr {max($xend, $x)}]
            row_end p$pair$k $top [list {*}$rg $body vdd]
            incr k
        }
        set ytop [expr {$ytop + 3.0}]
        ring dnwell 1.0 $ywell [expr {$xend + 3.0}] $ytop
        term p${pair}2g vdd 0.97 $::trk(p${pair}2g,vdd) m1
        set ytop [expr {$ytop + 6.0}]
    }

    # small PMOS: cascodes, their bias, common-mode loads, second-stage mirror
    set ynw [expr {$ytop + 0.5}]
    set y [row_start q {vdd f1 f2 o1 o2 pc pcr cs gc cr dl vs su gk} 2.5]
    set x 1.0; set top 0
    foreach {inst model w l cols gates} [list \
        XPC1 $plvt 5 0.5 {f1 o2 f1 o2 f1 o2 f1} [lrepeat 6 pc] \
        XPC2 $plvt 5 0.5 {f2 o1 f2 o1 f2 o1 f2} [lrepeat 6 pc] \
        XPCD $plvt 7.5 0.5 {pc pcr} {pc} \
        XCPM $plvt 4 2 {cs vdd gc vdd cs} {cs cs cs cs} \
        XCRD $plvt 4 2 {cr vdd cr} {cr cr} \
        XL $plvt 5 1 {vdd dl vdd vs vdd dl vdd vs vdd dl vdd vs vdd} [lrepeat 12 dl] \
        XSD $pmos 1 1 {su vdd} {f1} \
        XKP $pmos 0.42 20 {gk vdd} {ga}] {
        set top [expr {max($top, [mos $inst $model $w $l $x $y $cols $gates qsd qg])}]
        set x [after $model $l [llength $gates] $x 1.5]
    }
    tap n -0.6 $x [expr {$y - 0.55}] qsd vdd
    row_end q $top {pc cs cr dl f1 ga}

    # tops xpt1 (A, f1) and xpt2 (B, f2): 8 rows of 4 units, ABBA and BAAB
    foreach k {0 1 2 3 4 5 6 7} {
        if {$k % 2 == 0} { set list {f1 pb f2 pb f2 pb f1 pb} } else { set list {f2 pb f1 pb f1 pb f2 pb} }
        set y [row_start u$k {vdd f1 f2}]
        lassign [units vdd $list] cols gates
        set top [mos XPT$k $pmos 5 20 1.0 $y $cols $gates u${k}sd u${k}g]
        tap n -0.6 204.0 [expr {$y - 0.55}] u${k}sd vdd
        row_end u$k $top {pb vdd}
    }
    # top bias diode, sink bias, vref source, replica bias diode
    set y [row_start v {vdd pb nbs vref pr}]
    lassign [units vdd {pb pb pb pb nbs pb}] cols gates
    set x 1.0
    set t1 [mos XPB $pmos 5 20 $x $y $cols $gates vsd vg]
    set x [after $pmos 20 8 $x 1.5]
    set t2 [mos XPVR $pmos 5 20 $x $y {vref vdd} {pb} vsd vg]
    set x [after $pmos 20 1 $x 1.5]
    set t3 [mos XPRD $pmos 5 20 $x $y {pr vdd} {pr} vsd vg]
    set x [after $pmos 20 1 $x 1.5]
    tap n -0.6 $x [expr {$y - 0.55}] vsd vdd
    row_end v [expr {max($t1, $t2, $t3)}] {pb pr vdd}
    # replica sources
    set y [row_start w {vdd qa qb}]
    set x 1.0
    set t1 [mos XRPA $pmos 5 20 $x $y {qa vdd qa vdd} {pr pr pr} wsd wg]
    set x [after $pmos 20 3 $x 1.5]
    set t2 [mos XRPB $pmos 5 20 $x $y {qb vdd qb vdd} {pr pr pr} wsd wg]
    set x [after $pmos 20 3 $x 1.5]
    tap n -0.6 $x [expr {$y - 0.55}] wsd vdd
    row_end w [expr {max($t1, $t2)}] {pr}
    rect nwell -1.3 $ynw 213.0 [expr {$ytop + 0.6}]

    set yedge [expr {$ytop + 1.5}]
    foreach net [array names xs] {
        if {$net in {vdd vss va vb vcm vs vsf ib}} { spine $net $xs($net) 0.5 $yedge } else { spine $net $xs($net) }
    }
    route
    foreach net {vdd vss va vb vcm vs vsf ib} { port $net }
    select top cell
    return pcc_summer
}

# cir/pcc_core.sp: the summer (mirrored, its spines on its right edge), the
# multiplier beside it and the output mirror under the multiplier, whose d24
# and d67 spines line up with the multiplier's. Joins on m4 and m3, straight.

proc inst {cell x y {flip 0}} {
    at 0 0 0 0
    getcell $cell
    if {$flip} { sideways }
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    set dx [g [expr {$x - $x1}]]; set dy [g [expr {$y - $y1}]]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [g [expr {abs($dx)}]]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [g [expr {abs($dy)}]]um }
    select clear
}

proc stack {x y from to} {
    set names {mcon via1 via2 via3}
    set size {0.17 0.26 0.28 0.32}
    for {set m $from} {$m < $to} {incr m} {
        set h [expr {[lindex $size $m] / 2.0}]
        at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        sky130::[lindex $names $m]_draw
    }
    if {$to >= 3} { rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
}

proc pcc_core {} {
    cellname create pcc_core
    load pcc_core
    # summer spines at x 1 ... 43 (vs 1, vdd 2, va 3, vsf 4, vb 5, vcm 6, vss 7, ib 8)
    foreach {net k} {vs 1 vdd 2 va 3 vsf 4 vb 5 vcm 6 vss 7 ib 8} { set sx($net) [expr {double($k)}] }
    set mx 122.66; set my 261.33          ;# multiplier's array centre
    set ox [expr {$mx + 46.0}]; set oy 0.3 ;# output mirror's origin
    inst pcc_summer -246.12 0.3 1
    inst pcc_mult [expr {$mx - 74.36}] [expr {$my - 56.5}]
    inst pcc_outmirror [expr {$ox - 17.3}] 0.0
    set otop [expr {$oy + 201.63}]        ;# the mirror's spine ends
    set mbot [expr {$my - 56.5}]

    # summer to the multiplier's gate buses, on m4 from each bus's m3 track
    foreach {net ym xm} {va 23.5 -47.58 vb 25.0 -43.58 vs 26.5 -25.58 vcm 28.0 -21.58} {
        set y [expr {$my + $ym}]; set x2 [expr {$mx + $xm}]
        hwire m4 $y [expr {$sx($net) - 0.3}] [expr {$x2 + 0.3}] 0.5
        stack $sx($net) $y 3 4
        stack $x2 $y 3 4
        pin $net m4 [expr {$sx($net) + 50.0}] $y
    }
    # the summer's vcm on to the mirror's vcm spine
    set y [expr {$otop - 1.0}]
    hwire m4 $y [expr {$sx(vcm) - 0.3}] [expr {$ox - 17.0 + 0.3}] 0.5
    stack $sx(vcm) $y 3 4; stack [expr {$ox - 17.0}] $y 3 4

    # d24 and d67, mirror spine to multiplier riser
    foreach {net xo} {d24 -1.0 d67 -3.0} {
        vwire m3 [expr {$ox + $xo}] [expr {$otop - 0.2}] [expr {$mbot + 0.5}] 0.4
        pin $net m3 [expr {$ox + $xo}] [expr {($otop + $mbot) / 2.0}]
    }

    # supplies: under the multiplier, vdd (m4 at otop + 0.75) and vss (otop + 2.25)
    # from the mirror to the summer; the multiplier's vdd from its deep n-well
    # ring, its vss from its p-tap ring
    set yv [expr {$otop + 0.75}]; set yg [expr {$otop + 2.25}]
    vwire m3 [expr {$ox - 2.0}] [expr {$otop - 0.2}] [expr {$yv + 0.3}] 0.4
    vwire m3 [expr {$ox - 4.0}] [expr {$otop - 0.2}] [expr {$yg + 0.3}] 0.4
    hwire m4 $yv [expr {$sx(vdd) - 0.3}] [expr {$ox - 2.0 + 0.3}] 0.5
    hwire m4 $yg [expr {$sx(vss) - 0.3}] [expr {$ox - 4.0 + 0.3}] 0.5
    stack [expr {$ox - 2.0}] $yv 3 4; stack $sx(vdd) $yv 3 4
    stack [expr {$ox - 4.0}] $yg 3 4; stack $sx(vss) $yg 3 4
    set y [expr {$my + 2.0}]; set x [expr {$mx - 73.99}]
    hwire m4 $y [expr {$sx(vdd) - 0.3}] [expr {$x + 0.3}] 0.5
    stack $x $y 1 4; stack $sx(vdd) $y 3 4
    set x [expr {$mx - 10.0}]; set y [expr {$my - 53.0}]
    stack $x $y 1 4
    vwire m4 $x [expr {$yg - 0.25}] [expr {$y + 0.25}] 0.5
    pin vdd m4 [expr {$sx(vdd) + 30.0}] $yv
    pin vss m4 [expr {$sx(vss) + 30.0}] $yg

    # ports on the cells' own metal: summer and mirror spine ends, the
    # multiplier's ib, d11, g12 and x
    set stop [expr {520.875}]
    foreach {net at} {vsf 4 ib_sum 8} {
        rect m3 [expr {$at - 0.2}] [expr {$stop - 0.6}] [expr {$at + 0.2}] $stop
        pin $net m3 $at [expr {$stop - 0.3}]
    }
    foreach {net at} {d24s -16.0 ib_om -6.0} {
        set x [expr {$ox + $at}]
        rect m3 [expr {$x - 0.2}] [expr {$otop - 0.4}] [expr {$x + 0.2}] [expr {$otop + 0.2}]
        pin $net m3 $x [expr {$otop - 0.1}]
    }
    foreach {net xm ym} {ib_mult -17.0 -43.725 d11 -36.38 -48.5 g12 21.5 -41.725} {
        set x [expr {$mx + $xm}]; set y [expr {$my + $ym}]
        stack $x $y 2 4
        hwire m4 $y [expr {$x - 2.0}] [expr {$x + 0.25}] 0.5
        pin $net m4 [expr {$x - 1.5}] $y
    }
    set x [expr {$mx + 5.0}]; set y [expr {$my - 29.0}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    pin x m4 $x $y
    select top cell
    return pcc_core
}

set out build/layout
if {[info exists env(PCC_GDS_DIR)]} { set out $env(PCC_GDS_DIR) }
file mkdir $out
# one GDS for the whole core: a cell written a second time in one Magic run
# loses its generated resistor implant (RPM), so the leaves are not written
# on their own
foreach cell {pcc_outmirror pcc_summer pcc_mult pcc_core} {
    $cell
    load $cell
    select top cell
    puts "CELL $cell [lmap v [box values] {magic::i2u $v}]"
}
gds write $out/pcc_core.gds
quit -noprompt
