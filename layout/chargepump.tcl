# osscpclk charge pump: devices from the kit's generators, six regions in two columns, wiring drawn here

# Drawing primitives. Lengths are in um; Magic's internal grid is 5 nm.
# ---------------------------------------------------------------------------
snap internal

proc I {x} { return [expr {int(round($x * 200.0))}] }

# paint a rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    set a [expr {min($x1, $x2)}]; set b [expr {min($y1, $y2)}]
    set c [expr {max($x1, $x2)}]; set d [expr {max($y1, $y2)}]
    box values [I $a] [I $b] [I $c] [I $d]
    paint $layer
}

# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2, width w
proc hw {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# vias centred at (x, y), each with landing pads that meet the enclosure rules both ways
proc v0 {x y} {
    rect li [expr {$x - 0.125}] [expr {$y - 0.125}] [expr {$x + 0.125}] [expr {$y + 0.125}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc v1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a port label on metal, a small square of the metal under it
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [I $x] [I $y] [I $x] [I $y]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Devices from the kit's generators, placed by centre. After placing, the
# device's stripes and gate rows are read back from the layout by selection,
# so the wiring follows whatever the generator drew.
#   D(name,sd)   list of S/D stripe centres x (stripe 0 is a source)
#   D(name,y1)   D(name,y2)  bottom and top of the diffusion
#   D(name,gt)   D(name,gb)  {x1 x2 ymid} of the top and bottom gate-contact rows, or {}
#   D(name,box)  outer box of the device with its guard ring
# ---------------------------------------------------------------------------
proc selbox {layers x1 y1 x2 y2} {
    select clear
    box values [I $x1] [I $y1] [I $x2] [I $y2]
    foreach l $layers { select more area $l }
    set b [select bbox]
    select clear
    if {$b eq {0 0 1 1} || $b eq {}} { return {} }
    return [lmap v $b { expr {$v / 200.0} }]
}

proc mos {name type w l nf cx cy {extra {}}} {
    global D
    box values 0 0 0 0
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    # metal on the guard ring's top and bottom sides, to tie the body from above
    dict set p viagt 100
    dict set p viagb 100
    foreach {k v} $extra { dict set p $k $v }
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    set b [box values]
    set dx [expr {[I $cx] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[I $cy] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move e $dx
    move n $dy
    select cell $name
    set b [box values]
    select clear
    set D($name,box) [lmap v $b { expr {$v / 200.0} }]
    if {[string match *pfet* $type]} { set dl {pdiff pdiffc pfet pfetlvt} } else { set dl {ndiff ndiffc nfet nfetlvt} }
    lassign $D($name,box) bx1 by1 bx2 by2
    set d [selbox $dl $bx1 $by1 $bx2 $by2]
    lassign $d x1 y1 x2 y2
    set D($name,y1) $y1
    set D($name,y2) $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    lassign [selbox m1 $x1 [expr {$ym - 0.01}] $x2 [expr {$ym + 0.01}]] sx1 - sx2 -
    set a [expr {$sx1 + 0.115}]
    set z [expr {$sx2 - 0.115}]
    set D($name,sd) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend D($name,sd) [expr {$a + ($z - $a) * $k / double($nf)}]
    }
    foreach {side lo hi} [list gt [expr {$y2 + 0.05}] [expr {$y2 + 0.45}] gb [expr {$y1 - 0.45}] [expr {$y1 - 0.05}]] {
        set g [selbox m1 $x1 $lo $x2 $hi]
        if {$g eq {}} { set D($name,$side) {} } else {
            lassign $g gx1 gy1 gx2 gy2
            set D($name,$side) [list $gx1 $gx2 [expr {($gy1 + $gy2) / 2.0}]]
        }
    }
    set D($name,nf) $nf
}

# join each gate-contact row of a device with metal1; returns the rows' {x1 x2 y}
proc gates {name} {
    global D
    set rows {}
    foreach side {gt gb} {
        if {$D($name,$side) eq {}} continue
        lassign $D($name,$side) x1 x2 y
        hw m1 $y $x1 $x2 0.23
        lappend rows [list $x1 $x2 $y]
    }
    return $rows
}

# via1 on every stripe of one parity (0 sources, 1 drains, or "all") at height y,
# joined by a metal2 strap; returns {x1 x2}
proc sd {name parity y {w 0.32}} {
    global D
    set xs {}
    set k 0
    foreach x $D($name,sd) {
        if {$parity eq "all" || $k % 2 == $parity} {
            v1 $x $y
            lappend xs $x
        }
        incr k
    }
    hw m2 $y [lindex $xs 0] [lindex $xs end] $w
    return [list [lindex $xs 0] [lindex $xs end]]
}

# stripe by index
proc stripe {name k} { global D; return [lindex $D($name,sd) $k] }

# the body tie: a via1 on the guard ring's bottom (or top) metal1 at x
proc ring_y {name side} {
    global D
    lassign $D($name,box) x1 y1 x2 y2
    # the ring's metal1 lies just inside the outer box
    if {$side eq "b"} {
        set g [selbox m1 $x1 $y1 $x2 [expr {$D($name,y1) - 0.5}]]
        return [expr {([lindex $g 1] + [lindex $g 3]) / 2.0}]
    } else {
        set g [selbox m1 $x1 [expr {$D($name,y2) + 0.5}] $x2 $y2]
        return [expr {([lindex $g 1] + [lindex $g 3]) / 2.0}]
    }
}


# cp_opamp region: nmos row, routing channel, pmos row, then xrz and xrpre under xcc

# place a MOSFET with its box's left edge at x, bottom-aligned (row n) or top-aligned (row p) on y;
# both asks for gate contacts on both sides, which keeps the fingers' gates apart
proc opamp_dev {name type w l nf x y row {both 0}} {
    global D
    if {$both} {
        set extra {topc 1 botc 1}
    } elseif {$row eq "n"} {
        set extra {topc 1 botc 0}
    } else {
        set extra {topc 0 botc 1}
    }
    mos $name $type $w $l $nf 0 0 $extra
    lassign $D($name,box) bx1 by1 bx2 by2
    set dx [expr {$x - $bx1}]
    set dy [expr {$row eq "n" ? $y - $by1 : $y - $by2}]
    select cell $name
    move e [I $dx]
    move n [I $dy]
    select clear
    set D($name,box) [list [expr {$bx1 + $dx}] [expr {$by1 + $dy}] [expr {$bx2 + $dx}] [expr {$by2 + $dy}]]
    set D($name,sd) [lmap v $D($name,sd) { expr {$v + $dx} }]
    set D($name,y1) [expr {$D($name,y1) + $dy}]
    set D($name,y2) [expr {$D($name,y2) + $dy}]
    foreach side {gt gb} {
        if {$D($name,$side) ne {}} {
            lassign $D($name,$side) g1 g2 gy
            set D($name,$side) [list [expr {$g1 + $dx}] [expr {$g2 + $dx}] [expr {$gy + $dy}]]
        }
    }
    set D($name,row) $row
    return [lindex $D($name,box) 2]
}

# source stripe k tied to the device's own ring (vss for n, vdd for p)
proc opamp_tie {name k} {
    global D
    set x [stripe $name $k]
    set ym [expr {($D($name,y1) + $D($name,y2)) / 2.0}]
    if {$D($name,row) eq "n"} { set yr [ring_y $name b] } else { set yr [ring_y $name t] }
    rect m1 [expr {$x - 0.115}] $yr [expr {$x + 0.115}] $ym
}

# dummy: gate row and both stripes on the ring
proc opamp_dummy {name} {
    global D
    opamp_tie $name 0
    opamp_tie $name 1
    if {$D($name,row) eq "n"} {
        lassign $D($name,gt) g1 g2 gy
        set yr [ring_y $name t]
    } else {
        lassign $D($name,gb) g1 g2 gy
        set yr [ring_y $name b]
    }
    vw m1 [expr {($g1 + $g2) / 2.0}] $gy $yr 0.3
}

# a terminal (stripe s0, s1 .. or gate g0, g1 ..) taken on metal2 to its net's channel
# track, the vertical moved sideways by jog
proc opamp_term {name term net {jog 0}} {
    global D opamp_tracks
    set row $D($name,row)
    set k [string range $term 1 end]
    if {$k eq {}} { set k 0 }
    if {[string index $term 0] eq "g"} {
        # the via sits 50 nm off the gate row, away from the stripes
        if {$row eq "n"} {
            set yv [expr {[lindex $D($name,gt) 2] + 0.05}]
        } else {
            set yv [expr {[lindex $D($name,gb) 2] - 0.05}]
        }
        set x [expr {([stripe $name $k] + [stripe $name [expr {$k + 1}]]) / 2.0}]
    } else {
        set x [stripe $name $k]
        set yv [expr {($D($name,y1) + $D($name,y2)) / 2.0}]
    }
    v1 $x $yv
    if {$jog != 0} {
        hw m2 $yv $x [expr {$x + $jog}] 0.32
        set x [expr {$x + $jog}]
    }
    set yt $opamp_tracks($row,$net)
    vw m2 $x $yv $yt 0.3
    v2 $x $yt
    lappend opamp_tracks($row,$net,x) $x
}

proc draw_opamp {} {
    global D opamp_tracks
    load lay_opamp
    catch {unset opamp_tracks}

    # floorplan
    set ybn 1.0
    set xrow 15.2
    set track0 6.8
    set pitch 0.8
    # cal and calb switch rail to rail, so they lie only beside the preset nodes they switch and the MIM node
    # zc. Beside the pmos tail they threw 40 mV onto it when calibration ended.
    set lower {out d1 fb d2 ctl tailn nbias d3 d4 x5 x6 pre cal calb spre zc}
    set upper {tailp ibp out fb nbias d1 d2 d3 d4 x5 x6 ctl zc pre cal calb}
    set k 0
    foreach net $lower { set opamp_tracks(n,$net) [expr {$track0 + $pitch * $k}]; incr k }
    incr k
    foreach net $upper { set opamp_tracks(p,$net) [expr {$track0 + $pitch * $k}]; incr k }
    set ypb [expr {$track0 + $pitch * $k + 0.8}]
    set ytp [expr {$ypb + 6.3}]

    # nmos row
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set x $xrow
    set x [opamp_dev opamp_dn1 $n 0.5 4 1 $x $ybn n]
    # each input pair is one two-finger device with a shared tail stripe
    set x [opamp_dev opamp_xmn12 $n 0.5 4 2 $x $ybn n 1]
    set x [opamp_dev opamp_dn2 $n 0.5 4 1 $x $ybn n]
    set x [opamp_dev opamp_xmnt $n 2 4 1 $x $ybn n]
    set x [opamp_dev opamp_xmnd $n 2 4 1 $x $ybn n]
    set x [opamp_dev opamp_xmn3 $n 1 2 1 $x $ybn n]
    set x [opamp_dev opamp_xmn3o $n 1 2 1 $x $ybn n]
    set x [opamp_dev opamp_xmn4 $n 1 2 1 $x $ybn n]
    set x [opamp_dev opamp_xmn4o $n 1 2 1 $x $ybn n]
    set x [opamp_dev opamp_xmn5 $n 1 2 1 $x $ybn n]
    set x [opamp_dev opamp_xmn5o $n 1 2 1 $x $ybn n]
    # xmnpre and xmppre as two parallel halves, because a two-finger kit device
    # contacts its second gate on the side we leave open
    set x [opamp_dev opamp_xmnprea $nl 2.5 1 1 $x $ybn n]
    set x [opamp_dev opamp_xmnpreb $nl 2.5 1 1 $x $ybn n]
    set x [opamp_dev opamp_xmspre $nl 2 0.5 1 $x $ybn n]
    set xnend [opamp_dev opamp_xmicn $n 0.42 0.15 1 $x $ybn n]

    # pmos row
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set x $xrow
    set x [opamp_dev opamp_dp1 $pl 0.5 4 1 $x $ytp p]
    set x [opamp_dev opamp_xmp34 $pl 0.5 4 2 $x $ytp p 1]
    set x [opamp_dev opamp_dp2 $pl 0.5 4 1 $x $ytp p]
    set x [opamp_dev opamp_xmpt $p 1.6 4 1 $x $ytp p]
    set x [opamp_dev opamp_xmpd $p 4 4 1 $x $ytp p]
    set x [opamp_dev opamp_xmpn $p 1.6 4 1 $x $ytp p]
    set x [opamp_dev opamp_xmp1 $p 2 2 1 $x $ytp p]
    set x [opamp_dev opamp_xmp1o $p 2 2 1 $x $ytp p]
    set x [opamp_dev opamp_xmp2 $p 2 2 1 $x $ytp p]
    set x [opamp_dev opamp_xmp2o $p 2 2 1 $x $ytp p]
    set x [opamp_dev opamp_xmp6 $p 2 2 1 $x $ytp p]
    set x [opamp_dev opamp_xmp6o $p 2 2 1 $x $ytp p]
    set x [opamp_dev opamp_xmpprea $p 4 4 1 $x $ytp p]
    set x [opamp_dev opamp_xmppreb $p 4 4 1 $x $ytp p]
    set x [opamp_dev opamp_xmsprep $pl 2 0.5 1 $x $ytp p]
    set xpend [opamp_dev opamp_xmicp $p 0.84 0.15 1 $x $ytp p]

    # dummies at the ends of both input pairs
    foreach d {opamp_dn1 opamp_dn2 opamp_dp1 opamp_dp2} { opamp_dummy $d }

    # sources on the rails
    foreach d {xmnt xmnd xmn3 xmn3o xmn4 xmn4o xmn5 xmn5o xmicn
               xmpt xmpd xmpn xmp1 xmp1o xmp2 xmp2o xmp6 xmp6o xmpprea xmppreb xmicp} {
        opamp_tie opamp_$d 0
    }

    # input pairs
    opamp_term opamp_xmn12 s0 d1
    opamp_term opamp_xmn12 g0 out
    opamp_term opamp_xmn12 s1 tailn
    opamp_term opamp_xmn12 g1 fb
    opamp_term opamp_xmn12 s2 d2
    opamp_term opamp_xmp34 s0 d3
    opamp_term opamp_xmp34 g0 out
    opamp_term opamp_xmp34 s1 tailp
    opamp_term opamp_xmp34 g1 fb
    opamp_term opamp_xmp34 s2 d4

    # bias
    opamp_term opamp_xmnt g nbias
    opamp_term opamp_xmnt s1 tailn
    opamp_term opamp_xmnd g nbias
    opamp_term opamp_xmnd s1 nbias
    opamp_term opamp_xmpt g ibp
    opamp_term opamp_xmpt s1 tailp
    opamp_term opamp_xmpd g ibp
    opamp_term opamp_xmpd s1 ibp
    opamp_term opamp_xmpn g ibp
    opamp_term opamp_xmpn s1 nbias

    # loads, turnarounds and output
    foreach {d g dr} {xmn3 d3 d3 xmn3o d3 ctl xmn4 d4 d4 xmn4o d4 x6 xmn5 x5 x5 xmn5o x5 ctl
                      xmp1 d1 d1 xmp1o d1 ctl xmp2 d2 d2 xmp2o d2 x5 xmp6 x6 x6 xmp6o x6 ctl} {
        opamp_term opamp_$d g $g
        opamp_term opamp_$d s1 $dr
    }

    # preset branch and cal inverter
    foreach half {a b} {
        opamp_term opamp_xmppre$half g ibp
        opamp_term opamp_xmppre$half s1 pre
        opamp_term opamp_xmnpre$half s0 spre
        opamp_term opamp_xmnpre$half s1 pre
        opamp_term opamp_xmnpre$half g pre
    }
    # the short gates leave the stripes room only if both stripes jog outwards
    opamp_term opamp_xmspre s0 pre -0.5
    opamp_term opamp_xmspre s1 zc 0.5
    opamp_term opamp_xmspre g cal
    opamp_term opamp_xmsprep s0 pre -0.5
    opamp_term opamp_xmsprep s1 zc 0.5
    opamp_term opamp_xmsprep g calb
    opamp_term opamp_xmicn s1 calb 0.5
    opamp_term opamp_xmicn g cal
    opamp_term opamp_xmicp s1 calb 0.5
    opamp_term opamp_xmicp g cal

    # rails and their stubs
    set yvss [ring_y opamp_dn1 b]
    set yvdd [ring_y opamp_dp1 t]
    rect m1 1.0 [expr {$yvss - 0.6}] [expr {$xnend - 0.3}] [expr {$yvss + 0.115}]
    rect m1 1.84 [expr {$yvdd - 0.115}] [expr {$xpend - 0.3}] [expr {$yvdd + 0.6}]
    set ysn [expr {$yvss - 0.24}]
    set ysp [expr {$yvdd + 0.24}]
    hw m2 $ysn 0.5 1.5 1.0
    v1 1.0 $ysn
    v1 1.6 $ysn
    hw m2 $ysp 0.5 1.8 1.0
    v1 2.0 [expr {$ysp - 0.25}]
    v1 2.0 [expr {$ysp + 0.25}]

    # resistors and xcc above the pmos row
    set y0 [expr {$ytp + 2.5}]
    set x0 16.0
    set xr [expr {$x0 + 1.0}]
    opamp_res opamp_xrz 20 16 $xr $y0
    set xp [expr {$xr + 16 * 0.83 + 2.0}]
    opamp_res opamp_xrpre 22 1 $xp $y0
    set yspre [expr {$y0 + 0.9}]
    set yzc [expr {$y0 + 1.65}]
    set yctl [expr {$y0 + 2.4}]

    # xrz in series, ends at the bottom of its first and last segments
    for {set i 0} {$i < 15} {incr i} {
        set xa [expr {$xr + 0.74 + 0.83 * $i}]
        set xb [expr {$xa + 0.83}]
        if {$i % 2 == 0} { set yj [expr {$y0 + 20 + 2.6425}] } else { set yj [expr {$y0 + 1.6475}] }
        hw m1 $yj $xa $xb 0.25
    }
    set xctl [expr {$xr + 0.74}]
    set xzc [expr {$xr + 0.74 + 0.83 * 15}]
    set xsp [expr {$xp + 0.74}]
    v1 $xctl $yctl
    v1 $xzc $yzc
    v1 $xsp $yspre
    vw m1 $xsp [expr {$y0 + 22 + 2.6425}] [expr {$y0 + 22 + 5.29}] 0.25

    # xcc, top plate zc on metal4, bottom plate vss
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    # the kit caps one MIM at 30 um a side, so the limits are raised to keep xcc whole
    dict set p w 78
    dict set p l 78
    dict set p wmax 80
    dict set p lmax 80
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 opamp_xcc {*}$p
    select cell opamp_xcc
    move e [I $x0]
    move n [I [expr {$y0 - 1.0}]]
    select clear
    # the zc landing keeps 1.34 um of metal3 spacing to the MIM
    set xt [expr {$x0 - 1.5}]
    v2 $xt $yzc
    v3 $xt $yzc
    vw m3 $xt [expr {$yzc - 0.1}] [expr {$yzc + 0.1}] 0.46
    hw m4 $yzc $xt [expr {$x0 + 1.0}] 0.46
    set xb [expr {$x0 + 79.0}]
    hw m1 $y0 1.0 [expr {$xb + 0.2}] 0.3
    v1 $xb $y0
    vw m2 $xb $y0 [expr {$y0 + 0.8}] 0.32
    v2 $xb [expr {$y0 + 0.8}]
    vw m1 1.0 [expr {$yvss - 0.6}] $y0 0.6

    # channel tracks, links between the two halves, and signal stubs
    set links {out fb d1 d2 nbias d3 d4 x5 x6 pre cal calb ctl zc spre}
    set stubs {n,out n,fb n,ctl n,cal p,ibp}
    set i 0
    foreach net $links { set LX($net) [expr {3.0 + 0.8 * $i}]; incr i }
    foreach row {n p} list [list $lower $upper] {
        foreach net $list {
            set xs $opamp_tracks($row,$net,x)
            if {[info exists LX($net)]} { lappend xs $LX($net) }
            if {"$row,$net" in $stubs} {
                lappend xs 1.1
                v2 1.1 $opamp_tracks($row,$net)
                hw m2 $opamp_tracks($row,$net) 0.2 1.3 0.4
            }
            set xs [lsort -real $xs]
            hw m3 $opamp_tracks($row,$net) [lindex $xs 0] [lindex $xs end] 0.4
        }
    }
    foreach net $links {
        set x $LX($net)
        set ya $opamp_tracks(n,$net)
        if {[info exists opamp_tracks(p,$net)]} { set yb $opamp_tracks(p,$net); v2 $x $yb } else { set yb $ya }
        v2 $x $ya
        switch $net {
            ctl { set yb $yctl; hw m2 $yctl $x $xctl }
            zc { set yb $yzc; hw m2 $yzc $x $xzc }
            spre { set yb $yspre; hw m2 $yspre $x $xsp }
        }
        vw m2 $x $ya $yb
    }

    set pins [list vss $ysn 1.0 out $opamp_tracks(n,out) 0.4 fb $opamp_tracks(n,fb) 0.4 \
        ctl $opamp_tracks(n,ctl) 0.4 cal $opamp_tracks(n,cal) 0.4 ibp $opamp_tracks(p,ibp) 0.4 vdd $ysp 1.0]
    set ::PINS(lay_opamp) {}
    foreach {net y w} $pins { lappend ::PINS(lay_opamp) [list $net [format %.3f $y] $w] }
}

# res_high_po of nseg segments of length l, its cell origin (bottom ring centre line) at (x, y);
# the ring carries metal1 top and bottom for the vss tie
proc opamp_res {name l nseg x y} {
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p nx $nseg
    dict set p viagb 100
    dict set p viagt 100
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    select cell $name
    move e [I $x]
    move n [I $y]
    select clear
}


# switch region: cp_core's edge drivers and the gp/gn gate switches

# move a placed device together with its read-back geometry
proc switch_move {name dx dy} {
    global D
    select cell $name
    move e [I $dx]
    move n [I $dy]
    select clear
    lassign $D($name,box) x1 y1 x2 y2
    set D($name,box) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    set D($name,y1) [expr {$D($name,y1) + $dy}]
    set D($name,y2) [expr {$D($name,y2) + $dy}]
    set D($name,sd) [lmap x $D($name,sd) { expr {$x + $dx} }]
    foreach side {gt gb} {
        if {$D($name,$side) eq {}} continue
        lassign $D($name,$side) x1 x2 y
        set D($name,$side) [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}]]
    }
}

proc switch_width {name} { lassign $::D($name,box) x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc switch_height {name} { lassign $::D($name,box) x1 y1 x2 y2; return [expr {$y2 - $y1}] }

# stripe centres of one parity (0 sources, 1 drains)
proc switch_stripes {name parity} {
    set xs {}
    set k 0
    foreach x $::D($name,sd) {
        if {$k % 2 == $parity} { lappend xs $x }
        incr k
    }
    return $xs
}

# every other entry of a list
proc switch_every_other {xs} {
    set r {}
    set k 0
    foreach x $xs {
        if {$k % 2 == 0} { lappend r $x }
        incr k
    }
    return $r
}

# m2 stub from the region edge at x = 0
proc switch_stub {y x2 w} {
    rect m2 0 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc switch_round {v} { return [expr {round($v * 1000.0) / 1000.0}] }

# One band holds two inverter chains (lines A and B), each ending in a column of
# two switches driven by that chain. Line A has its nmos row at the bottom and line B
# is mirrored, so the four pmos switch drains and the gate-node track sit in the middle.
#   nets   {inA midA outA inB midB outB bias1 bias2 gate}
#   names  device names of line A then line B, each {n1 p1 n2 p2 n3 p3}
#   nf     fingers of the switches (3 um each), switch_nmos the type of line A's switch nmos
proc switch_band {yb nets names nf switch_nmos} {
    global D switch_at
    lassign $nets inA midA outA inB midB outB bias1 bias2 gate
    foreach line {A B} part {{0 5} {6 11}} {
        lassign [lrange $names {*}$part] dev($line,n1) dev($line,p1) dev($line,n2) dev($line,p2) dev($line,n3) dev($line,p3)
    }

    # devices, placed apart first and moved into rows below
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set k 0
    foreach line {A B} {
        foreach {key type w fingers} [list n1 $nfet 2 2  p1 $pfet 4 2  n2 $nfet 3 8  p2 $pfet 3 16 \
                n3 [expr {$line eq "A" ? $switch_nmos : $nfet}] 3 $nf  p3 $pfet 3 $nf] {
            mos $dev($line,$key) $type $w 0.15 $fingers [expr {300 + 40 * $k}] -200
            incr k
        }
    }

    # column centres and row heights
    set x 3.6
    set centres {}
    foreach stage {1 2 3} {
        set w [expr {max([switch_width $dev(A,n$stage)], [switch_width $dev(A,p$stage)])}]
        lappend centres [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + 2.0}]
    }
    set hn 0
    set hp 0
    foreach stage {1 2 3} {
        set hn [expr {max($hn, [switch_height $dev(A,n$stage)])}]
        set hp [expr {max($hp, [switch_height $dev(A,p$stage)])}]
    }
    set channel 2.6
    set middle 5.0
    set yA [expr {$yb + 3.0}]
    set yB [expr {$yA + $hn + $channel + $hp + $middle}]
    set ych(A) [expr {$yA + $hn + $channel / 2.0}]
    set ych(B) [expr {$yB + $hp + $channel / 2.0}]
    set ygate [expr {$yA + $hn + $channel + $hp + $middle / 2.0}]
    set top [expr {$yB + $hp + $channel + $hn}]

    # rows, each aligned on its outer edge so the guard rings line up for the rails
    foreach stage {1 2 3} cx $centres {
        foreach name [list $dev(A,n$stage) $dev(A,p$stage) $dev(B,p$stage) $dev(B,n$stage)] \
                ref [list $yA [expr {$yA + $hn + $channel + $hp}] $yB $top] edge {b t b t} {
            lassign $D($name,box) x1 y1 x2 y2
            set dy [expr {$edge eq "b" ? $ref - $y1 : $ref - $y2}]
            switch_move $name [expr {$cx - ($x1 + $x2) / 2.0}] $dy
        }
    }
    foreach line {A B} {
        set low($line) [expr {$line eq "A" ? "n" : "p"}]
        set high($line) [expr {$line eq "A" ? "p" : "n"}]
    }

    # supply rails on the outer rings, widened away from the devices
    foreach line {A B} {
        foreach row [list $low($line) $high($line)] side {b t} {
            set first $dev($line,${row}1)
            set last $dev($line,${row}3)
            set net [expr {$row eq "n" ? "vss" : "vdd"}]
            set ring [ring_y $first $side]
            set sign [expr {$side eq "b" ? -1 : 1}]
            set xl $switch_at(x$net)
            rect m2 [expr {$xl - 0.4}] [expr {$ring - $sign * 0.16}] [lindex $D($last,box) 2] [expr {$ring + $sign * 0.66}]
            set rail($line,$row) [expr {$ring + $sign * 0.25}]
            foreach stage {1 2 3} {
                lassign $D($dev($line,$row$stage),box) x1 y1 x2 y2
                for {set xv [expr {$x1 + 0.6}]} {$xv < $x2 - 0.5} {set xv [expr {$xv + 0.8}]} { v1 $xv $ring }
            }
            v2 $xl $rail($line,$row)
            lappend switch_at($net) $rail($line,$row)
        }
    }

    # each column: gate spine, source and drain straps
    # At l = 0.15 the kit alternates the gate contacts between the top and bottom rows,
    # so both rows run out to an m2 spine left of the first stripe.
    foreach line {A B} {
        foreach stage {1 2 3} {
            set lo $dev($line,$low($line)$stage)
            set hi $dev($line,$high($line)$stage)
            set xg [expr {min([lindex $D($lo,sd) 0], [lindex $D($hi,sd) 0]) - 0.55}]
            foreach name [list $lo $hi] {
                foreach side {gt gb} {
                    lassign $D($name,$side) x1 x2 y
                    hw m1 $y $xg $x2 0.23
                    v1 $xg $y
                }
            }
            vw m2 $xg [lindex $D($lo,gb) 2] [lindex $D($hi,gt) 2] 0.3
            set spine($line,$stage) $xg

            # sources on the outer side, drains towards the channel
            set ys($lo) [expr {$D($lo,y1) + 0.45}]
            set yd($lo) [expr {$D($lo,y2) - 0.45}]
            set ys($hi) [expr {$D($hi,y2) - 0.45}]
            set yd($hi) [expr {$D($hi,y1) + 0.45}]
            foreach name [list $lo $hi] {
                sd $name 0 $ys($name)
                sd $name 1 $yd($name)
            }
            if {$stage == 3} continue

            # driver sources down to their rails
            foreach name [list $lo $hi] row [list $low($line) $high($line)] {
                foreach xs [switch_every_other [switch_stripes $name 0]] {
                    v2 $xs $ys($name)
                    vw m3 $xs $ys($name) $rail($line,$row) 0.4
                    v2 $xs $rail($line,$row)
                }
            }

            # Both devices of a column share a centre, so the drain stripes of the
            # narrower one also lie on drain stripes of the wider one.
            set narrow [expr {[llength $D($lo,sd)] < [llength $D($hi,sd)] ? $lo : $hi}]
            set drains [switch_stripes $narrow 1]
            foreach xs $drains {
                v2 $xs $yd($lo)
                v2 $xs $yd($hi)
                vw m3 $xs $yd($lo) $yd($hi) 0.4
            }
            set output($line,$stage) [lindex $drains end]
            v2 $output($line,$stage) $ych($line)
        }
    }

    # channel links: input stub to the first stage, first to second, second to the switch gates
    foreach line {A B} in [list $inA $inB] {
        switch_stub $ych($line) $spine($line,1) 0.4
        hw m2 $ych($line) $output($line,1) $spine($line,2) 0.4
        hw m2 $ych($line) $output($line,2) $spine($line,3) 0.4
        lappend switch_at(pins) [list $in [switch_round $ych($line)] 0.4]
    }

    # gate node: the four switch drains on shared m3 drops, out on a wide track between the pmos rows
    set drops [switch_every_other [switch_stripes $dev(A,n3) 1]]
    foreach xs $drops {
        foreach name [list $dev(A,n3) $dev(A,p3) $dev(B,p3) $dev(B,n3)] { v2 $xs $yd($name) }
        vw m3 $xs $yd($dev(A,n3)) $yd($dev(B,n3)) 0.4
        v2 $xs $ygate
    }
    switch_stub $ygate 1.5 0.4
    hw m2 $ygate 1.5 [lindex $drops end] 1.0
    lappend switch_at(pins) [list $gate [switch_round $ygate] 0.4]

    # bias feeds: tracks under the band, trunks right of the switches, source straps out to them
    set xr1 [expr {[lindex $D($dev(B,n3),box) 2] + 1.0}]
    set xr2 [expr {$xr1 + 1.2}]
    set yb1 [expr {$yb + 0.5}]
    set yb2 [expr {$yb + 1.5}]
    switch_stub $yb1 $xr1 0.4
    switch_stub $yb2 $xr2 0.4
    v2 $xr1 $yb1
    v2 $xr2 $yb2
    lappend switch_at(pins) [list $bias1 [switch_round $yb1] 0.4] [list $bias2 [switch_round $yb2] 0.4]
    set reach1 $yb1
    set reach2 $yb2
    foreach name [list $dev(A,n3) $dev(A,p3) $dev(B,n3) $dev(B,p3)] xr [list $xr1 $xr2 $xr2 $xr1] {
        hw m2 $ys($name) [lindex $D($name,sd) end] $xr 0.32
        v2 $xr $ys($name)
        if {$xr == $xr1} {
            set reach1 [expr {max($reach1, $ys($name))}]
        } else {
            set reach2 [expr {max($reach2, $ys($name))}]
        }
    }
    vw m3 $xr1 $yb1 $reach1 0.6
    vw m3 $xr2 $yb2 $reach2 0.6

    set switch_at(vss_stub) $rail(A,n)
    set switch_at(vdd_stub) $rail(A,p)
    return $top
}

proc draw_switch {} {
    global switch_at
    load lay_switch
    array unset switch_at
    set switch_at(xvss) 1.0
    set switch_at(xvdd) 2.2
    set switch_at(vss) {}
    set switch_at(vdd) {}
    set switch_at(pins) {}

    # up side
    set top [switch_band 0.0 {up upm upi upb upbm upbi vbp vpoff gp} \
        {switch_dua switch_dub switch_duc switch_dud switch_sun switch_sop
         switch_dva switch_dvb switch_dvc switch_dvd switch_son switch_sup} \
        20 sky130_fd_pr__nfet_01v8]
    set vss_stub $switch_at(vss_stub)
    set vdd_stub $switch_at(vdd_stub)

    # down side
    switch_band [expr {$top + 1.2}] {dn dnm dni dnb dnbm dnbi vbn vnoff gn} \
        {switch_dda switch_ddb switch_ddc switch_ddd switch_sdn switch_sfp
         switch_dea switch_deb switch_dec switch_ded switch_sfn switch_sdp} \
        10 sky130_fd_pr__nfet_01v8_lvt

    # supply spines and stubs
    set vss [lsort -real $switch_at(vss)]
    set vdd [lsort -real $switch_at(vdd)]
    vw m3 $switch_at(xvss) [lindex $vss 0] [lindex $vss end] 0.8
    vw m3 $switch_at(xvdd) [lindex $vdd 0] [lindex $vdd end] 0.8
    switch_stub $vss_stub [expr {$switch_at(xvss) + 0.4}] 1.0
    switch_stub $vdd_stub [expr {$switch_at(xvdd) + 0.4}] 1.0
    lappend switch_at(pins) [list vss [switch_round $vss_stub] 1.0] [list vdd [switch_round $vdd_stub] 1.0]

    set ::PINS(lay_switch) [lsort -index 1 -real $switch_at(pins)]
}


# Trim region: the trim inverters and the core's and replica's trim gates

# place a device with its outer box edge on y (edge b or t), then fix up D
proc trim_fet {name type w nf cx y edge {extra {}}} {
    global D
    mos $name $type $w 0.15 $nf $cx 0 $extra
    lassign $D($name,box) bx1 by1 bx2 by2
    set dy [expr {$edge eq "b" ? $y - $by1 : $y - $by2}]
    select cell $name
    move n [I $dy]
    select clear
    set D($name,box) [list $bx1 [expr {$by1 + $dy}] $bx2 [expr {$by2 + $dy}]]
    foreach k {y1 y2} { set D($name,$k) [expr {$D($name,$k) + $dy}] }
    foreach k {gt gb} {
        if {$D($name,$k) ne {}} { lset D($name,$k) 2 [expr {[lindex $D($name,$k) 2] + $dy}] }
    }
    set D($name,ym) [expr {($D($name,y1) + $D($name,y2)) / 2.0}]
}

# m3 drop at x through every y given, with a via2 at each
proc trim_drop {x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    vw m3 $x $lo $hi 0.4
    foreach y $ys { v2 $x $y }
}

# stripes of one parity onto an m2 strap at y that reaches slot x; returns y
proc trim_strap {name parity y x} {
    global D
    set xs [list $x]
    set k 0
    foreach s $D($name,sd) {
        if {$k % 2 == $parity} { v1 $s $y; lappend xs $s }
        incr k
    }
    hw m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.32
    return $y
}

# gate rows to slot x on m2; returns the rows' y
proc trim_gate {name x {sides {gt gb}}} {
    global D
    gates $name
    set ys {}
    foreach side $sides {
        if {$D($name,$side) eq {}} continue
        lassign $D($name,$side) g1 g2 gy
        set gx [expr {($g1 + $g2) / 2.0}]
        # via set off outward to clear the stripe ends
        set gy [expr {$side eq "gt" ? $gy + 0.06 : $gy - 0.06}]
        v1 $gx $gy
        hw m2 $gy $gx $x 0.32
        lappend ys $gy
    }
    return $ys
}

# small device: source to the ring's left side in m1, drain stripe to slot x
proc trim_small {name x} {
    global D
    lassign $D($name,box) bx1
    set y $D($name,ym)
    hw m1 $y [expr {$bx1 + 0.25}] [stripe $name 0] 0.23
    v1 [stripe $name 1] $y
    hw m2 $y [stripe $name 1] $x 0.32
    return $y
}

proc trim_track {chan net} { return $::trim_y($chan,$net) }

proc trim_land {chan net x} {
    set key $chan,$net
    if {![info exists ::trim_x1($key)] || $x < $::trim_x1($key)} { set ::trim_x1($key) $x }
    if {![info exists ::trim_x2($key)] || $x > $::trim_x2($key)} { set ::trim_x2($key) $x }
}

proc draw_trim {} {
    global D
    load lay_trim
    array unset ::trim_y
    array unset ::trim_x1
    array unset ::trim_x2
    set pf sky130_fd_pr__pfet_01v8
    set nf sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    # Small devices tie their source to the ring's left side. The ring's top and
    # bottom vias are turned off there, because with both the generator's corner vias clash.
    set small {viagl 100 viagt 0 viagb 0}

    # Rows, bottom up: channel B, the pmos row, the nmos row, channel A. Every
    # column holds an nmos over a pmos. Core columns wire up into channel A and
    # replica columns down into channel B, so the core's switched gate nets never
    # cross the replica's bias nets. Only the static trim lines reach both channels.
    set i 0
    foreach net {vbp rgp0 rgp1 rgp2 vbn rgn0 rgn1 rgn2 trim0 trim1 trim2 trim0b trim1b trim2b} {
        set ::trim_y(B,$net) [expr {1.0 + $i}]
        incr i
    }

    # columns: inverters, then per bit core and replica gates side by side
    set cols {}
    foreach k {0 1 2} { lappend cols [list inv $k] }
    foreach k {0 1 2} {
        foreach c {tgp tgpr tgn tgnr pu pur} { lappend cols [list $c $k] }
    }
    set fingers {0 1 1 2 2 4}
    set x 8.0
    set prev 0
    set place {}
    foreach col $cols {
        lassign $col c k
        set n [dict get $fingers $k]
        # half pitch: four 0.4 um m3 drops at 0.8 um, or the ring plus 0.3 um
        set half 1.55
        if {$c in {tgp tgpr tgn tgnr}} {
            set half [expr {max(1.55, 0.3 + ($n == 4 ? 1.8 : ($n == 2 ? 1.3 : 1.06)))}]
        }
        set cx [expr {$x + $prev + $half}]
        set x $cx
        set prev $half
        lappend place [list $c $k $cx $n]
    }

    # pmos row, tops aligned under the nmos row; the row is 6.19 um at w=4
    set ypt [expr {$::trim_y(B,trim2b) + 0.8 + 6.19}]
    set yvdd [expr {$ypt - 0.265}]
    set ypb $ypt
    foreach p $place {
        lassign $p c k cx n
        switch $c {
            inv  { set dev trim_ip$k; trim_fet $dev $pf 0.84 1 $cx $ypt t $small }
            tgp  { set dev trim_tpp$k; trim_fet $dev $pf 4 $n $cx $ypt t }
            tgpr { set dev trim_rtpp$k; trim_fet $dev $pf 4 $n $cx $ypt t }
            tgn  { set dev trim_tnp$k; trim_fet $dev $pf 4 $n $cx $ypt t }
            tgnr { set dev trim_rtnp$k; trim_fet $dev $pf 4 $n $cx $ypt t }
            pu   { set dev trim_tpo$k; trim_fet $dev $pf 0.42 1 $cx $ypt t $small }
            pur  { set dev trim_rtpo$k; trim_fet $dev $pf 0.42 1 $cx $ypt t $small }
        }
        set ypb [expr {min($ypb, [lindex $D($dev,box) 1])}]
    }

    # nmos row, bottoms aligned
    set ynb [expr {$ypt + 1.5}]
    set yvss [expr {$ynb + 0.265}]
    set ynt $ynb
    foreach p $place {
        lassign $p c k cx n
        switch $c {
            inv  { set dev trim_in$k; trim_fet $dev $nf 0.42 1 $cx $ynb b $small }
            tgp  { set dev trim_tpn$k; trim_fet $dev $nf 4 $n $cx $ynb b }
            tgpr { set dev trim_rtpn$k; trim_fet $dev $nf 4 $n $cx $ynb b }
            tgn  { set dev trim_tnn$k; trim_fet $dev $nl 4 $n $cx $ynb b }
            tgnr { set dev trim_rtnn$k; trim_fet $dev $nf 4 $n $cx $ynb b }
            pu   { set dev trim_tno$k; trim_fet $dev $nf 0.42 1 $cx $ynb b $small }
            pur  { set dev trim_rtno$k; trim_fet $dev $nf 0.42 1 $cx $ynb b $small }
        }
        set ynt [expr {max($ynt, [lindex $D($dev,box) 3])}]
    }
    set i 0
    foreach net {trim0 trim1 trim2 trim0b trim1b trim2b gp gp0 gp1 gp2 gn gn0 gn1 gn2} {
        set ::trim_y(A,$net) [expr {$ynt + 0.8 + $i}]
        incr i
    }

    # one nwell over the whole pmos row, so the gaps between rings hold no nwell edges
    rect nwell [lindex $D(trim_ip0,box) 0] $ypb [lindex $D(trim_rtpo2,box) 2] $ypt

    # transmission gates: S slot -1.2, p gate -0.4, n gate +0.4, D slot +1.2
    foreach p $place {
        lassign $p c k cx n
        set sl [expr {$cx - 1.2}]
        set gl [expr {$cx - 0.4}]
        set gr [expr {$cx + 0.4}]
        set dr [expr {$cx + 1.2}]
        switch $c {
            tgp  { set pd trim_tpp$k; set nd trim_tpn$k; set ch A; set s gp; set d gp$k }
            tgpr { set pd trim_rtpp$k; set nd trim_rtpn$k; set ch B; set s vbp; set d rgp$k }
            tgn  { set pd trim_tnp$k; set nd trim_tnn$k; set ch A; set s gn; set d gn$k }
            tgnr { set pd trim_rtnp$k; set nd trim_rtnn$k; set ch B; set s vbn; set d rgn$k }
            default { continue }
        }
        set ys {}
        set yd {}
        foreach dev [list $pd $nd] {
            lappend ys [trim_strap $dev 0 [expr {$D($dev,ym) + 0.5}] $sl]
            lappend yd [trim_strap $dev 1 [expr {$D($dev,ym) - 0.5}] $dr]
        }
        trim_drop $sl [concat $ys [trim_track $ch $s]]
        trim_drop $dr [concat $yd [trim_track $ch $d]]
        trim_drop $gl [concat [trim_gate $pd $gl] [trim_track $ch trim${k}b]]
        trim_drop $gr [concat [trim_gate $nd $gr] [trim_track $ch trim$k]]
        foreach {net x} [list $s $sl $d $dr trim${k}b $gl trim$k $gr] { trim_land $ch $net $x }
    }

    # pull-ups and pull-downs: p gate -1.2, p drain +0.4, n gate -0.4, n drain +1.2
    foreach p $place {
        lassign $p c k cx n
        switch $c {
            pu  { set pd trim_tpo$k; set nd trim_tno$k; set ch A; set side gt; set dp gp$k; set dn gn$k }
            pur { set pd trim_rtpo$k; set nd trim_rtno$k; set ch B; set side gb; set dp rgp$k; set dn rgn$k }
            default { continue }
        }
        set x1 [expr {$cx - 1.2}]
        set x2 [expr {$cx + 0.4}]
        set x3 [expr {$cx - 0.4}]
        set x4 [expr {$cx + 1.2}]
        trim_drop $x1 [concat [trim_gate $pd $x1 $side] [trim_track $ch trim$k]]
        trim_drop $x2 [list [trim_small $pd $x2] [trim_track $ch $dp]]
        trim_drop $x3 [concat [trim_gate $nd $x3 $side] [trim_track $ch trim${k}b]]
        trim_drop $x4 [list [trim_small $nd $x4] [trim_track $ch $dn]]
        foreach {net x} [list trim$k $x1 $dp $x2 trim${k}b $x3 $dn $x4] { trim_land $ch $net $x }
    }

    # trim inverters: gate -0.4, output +0.4
    foreach p $place {
        lassign $p c k cx n
        if {$c ne "inv"} continue
        set gx [expr {$cx - 0.4}]
        set ox [expr {$cx + 0.4}]
        trim_drop $gx [concat [trim_gate trim_ip$k $gx gt] [trim_gate trim_in$k $gx gt] [trim_track A trim$k]]
        trim_drop $ox [list [trim_small trim_ip$k $ox] [trim_small trim_in$k $ox] [trim_track A trim${k}b]]
        trim_land A trim$k $gx
        trim_land A trim${k}b $ox
    }

    # trim lines cross from channel A to channel B at the left edge
    set tx 1.0
    foreach net {trim0 trim1 trim2 trim0b trim1b trim2b} {
        trim_drop $tx [list $::trim_y(A,$net) $::trim_y(B,$net)]
        trim_land A $net $tx
        trim_land B $net $tx
        set tx [expr {$tx + 0.8}]
    }

    # tracks; the pin nets start at x = 0
    set pins {}
    foreach key [array names ::trim_y] {
        lassign [split $key ,] ch net
        if {![info exists ::trim_x1($key)]} continue
        set y $::trim_y($key)
        set x1 [expr {$::trim_x1($key) - 0.2}]
        if {![string match trim*b $net] && !($ch eq "B" && [string match trim? $net])} {
            set x1 0
            lappend pins [list $net [format %.3f $y] 0.4]
        }
        rect m2 $x1 [expr {$y - 0.2}] [expr {$::trim_x2($key) + 0.2}] [expr {$y + 0.2}]
    }

    # body rails along the rings between the rows, each ending in a wide stub
    set xe [expr {[lindex $D(trim_rtpo2,box) 2] - 0.3}]
    foreach y [list $yvdd $yvss] {
        hw m1 $y 7.0 $xe 0.23
        rect m1 6.9 [expr {$y - 0.45}] 8.0 [expr {$y + 0.45}]
        rect m2 0 [expr {$y - 0.5}] 7.6 [expr {$y + 0.5}]
        foreach dy {-0.2 0.2} { v1 7.25 [expr {$y + $dy}] }
    }
    lappend pins [list vdd [format %.3f $yvdd] 1.0] [list vss [format %.3f $yvss] 1.0]

    set ::PINS(lay_trim) [lsort -real -index 1 $pins]
}


# up sources and down sinks of cp_core and cp_replica, as two common-centroid unit arrays

# Unit maps, one string a row from the bottom. X is a dummy; core letters (A..D) drain
# into out, replica letters into fb. Every row has a dummy at each end and the maps are
# point-symmetric, so each group's centroid lies on the array centre.
set ::array_pmap {
    {X V G A G D E D G A G V X}
    {X V F C F V B V F C F V X}
    {X V G A G D E D G A G V X}
}
set ::array_pnets {A gp B gp0 C gp1 D gp2 V vbp E rgp0 F rgp1 G rgp2}

# 33 units do not fill 5 x 7 evenly, so one interior dummy pair sits beside the centre
set ::array_nmap {
    {X V G A F G D V X}
    {X G E D X C A G X}
    {X V F V B V F V X}
    {X G A C X D E G X}
    {X V D G F A G V X}
}
set ::array_nnets {A gn B gn0 C gn1 D gn2 V vbn E rgn0 F rgn1 G rgn2}

# track and riser geometry
set ::array_pitch 1.0
set ::array_margin 0.8
set ::array_slots {V G A F D E C}
set ::array_x0 10.5

# nets of one row, in track order
proc array_rownets {row nets kind} {
    if {$kind eq "drain"} { return {out fb} }
    set out {}
    foreach letter {V G A F D E C B} {
        if {$letter in $row} { lappend out [dict get $nets $letter] }
    }
    return $out
}

# One array of units from y = base up. Records every track in ::array_trk as
# {net y kind xs}, where xs are the x of the jogs landing on it; returns the top y.
proc array_block {tag type w l map nets base} {
    global D
    set x0 $::array_x0
    set rows [llength $map]

    # unit size, from a probe unit that is deleted again
    mos array_${tag}probe $type $w $l 1 0 0 {botc 0}
    lassign $D(array_${tag}probe,box) bx1 by1 bx2 by2
    set uw [expr {$bx2 - $bx1}]
    set uh [expr {$by2 - $by1}]
    select cell array_${tag}probe
    delete
    select clear

    # rows and channels, bottom up: drains below even rows, gates above them
    set y $base
    for {set r 0} {$r <= $rows} {incr r} {
        set low {}
        set high {}
        if {$r > 0} {
            set kind [expr {($r - 1) % 2 == 0 ? "gate" : "drain"}]
            set low [array_rownets [lindex $map [expr {$r - 1}]] $nets $kind]
        }
        if {$r < $rows} {
            set kind [expr {$r % 2 == 0 ? "drain" : "gate"}]
            set high [array_rownets [lindex $map $r] $nets $kind]
        }
        set y [expr {$y + $::array_margin}]
        foreach net $low { set trk($r,lo,$net) $y; set y [expr {$y + $::array_pitch}] }
        foreach net $high { set trk($r,hi,$net) $y; set y [expr {$y + $::array_pitch}] }
        set y [expr {$y - $::array_pitch + $::array_margin}]
        if {$r < $rows} {
            set rowy($r) $y
            set y [expr {$y + $uh}]
        }
    }
    set top $y

    # units
    set xr [expr {$x0 + $uw * [llength [lindex $map 0]]}]
    for {set r 0} {$r < $rows} {incr r} {
        set up [expr {$r % 2 == 0}]
        set extra [expr {$up ? {botc 0} : {topc 0}}]
        set cy [expr {$rowy($r) + $uh / 2.0}]
        set ringlo [expr {$rowy($r) + 0.265}]
        set ringhi [expr {$rowy($r) + $uh - 0.265}]
        set c 0
        foreach letter [lindex $map $r] {
            set n array_${tag}${r}_$c
            set cx [expr {$x0 + $uw * ($c + 0.5)}]
            mos $n $type $w $l 1 $cx $cy $extra
            set s [stripe $n 0]
            set d [stripe $n 1]
            set ym [expr {($D($n,y1) + $D($n,y2)) / 2.0}]
            if {$up} {
                lassign $D($n,gt) - - yg
                set ydr [expr {$D($n,y1) + 0.2}]
                set rd $ringlo
                set rg $ringhi
            } else {
                lassign $D($n,gb) - - yg
                set ydr [expr {$D($n,y2) - 0.2}]
                set rd $ringhi
                set rg $ringlo
            }
            vw m1 $s $ym $rd
            if {$letter eq "X"} {
                vw m1 $d $ym $rd
                vw m1 $cx $yg $rg
            } else {
                set g [dict get $nets $letter]
                set o [expr {$letter in {A B C D} ? "out" : "fb"}]
                set gy $trk([expr {$up ? $r + 1 : $r}],[expr {$up ? "lo" : "hi"}],$g)
                set dy $trk([expr {$up ? $r : $r + 1}],[expr {$up ? "hi" : "lo"}],$o)
                v1 $cx $yg
                vw m2 $cx $yg $gy
                lappend jog($gy,$g) $cx
                v1 $d $ydr
                vw m2 $d $ydr $dy
                lappend jog($dy,$o) $d
            }
            incr c
        }

        # ring rows joined to the supply bars
        foreach ry [list $ringlo $ringhi] {
            hw m1 $ry [expr {$x0 - 1.0}] [expr {$xr + 1.4}]
        }
    }

    # supply bars on both sides of the array
    rect m1 [expr {$x0 - 1.5}] $base [expr {$x0 - 0.5}] $top
    rect m1 [expr {$xr + 0.65}] $base [expr {$xr + 2.15}] $top

    foreach key [array names jog] {
        lassign [split $key ,] y net
        set kind [expr {$net in {out fb} ? "drain" : "gate"}]
        lappend ::array_trk [list $net $y $kind $jog($key)]
    }
    return [list $top $xr]
}

proc draw_array {} {
    load lay_array
    set ::array_trk {}
    set x0 $::array_x0

    # down sinks below, up sources above
    lassign [array_block n sky130_fd_pr__nfet_01v8 2.2 6.5 $::array_nmap $::array_nnets 1.9] ntop nxr
    lassign [array_block p sky130_fd_pr__pfet_01v8 4.75 3.8 $::array_pmap $::array_pnets [expr {$ntop + 1.0}]] ptop pxr
    set xr [expr {max($nxr, $pxr)}]
    set xbar [expr {$xr + 1.4}]

    # out and fb risers on the right, away from the gate risers
    set rx(out) [expr {$xr + 3.0}]
    set rx(fb) [expr {$xr + 4.0}]
    set k 0
    foreach letter $::array_slots {
        foreach nets [list $::array_nnets $::array_pnets] {
            set rx([dict get $nets $letter]) [expr {2.4 + $k * $::array_pitch}]
        }
        incr k
    }

    # tracks; the lowest track of each net runs on to its stub at x = 0
    foreach t [lsort -real -index 1 $::array_trk] {
        lassign $t net y kind xs
        set xs [lsort -real $xs]
        foreach x $xs { v2 $x $y }
        if {$kind eq "drain"} {
            hw m3 $y [lindex $xs 0] $rx($net) 0.5
            v2 $rx($net) $y
            lappend ry($net) $y
        } else {
            set xl [expr {[info exists rx($net)] ? $rx($net) : [lindex $xs 0]}]
            hw m3 $y $xl [lindex $xs end] 0.4
            lappend ry($net) $y
        }
        if {![info exists stubbed($net)]} {
            set stubbed($net) 1
            hw m3 $y 1.3 [lindex $xs 0] [expr {$kind eq "drain" ? 0.5 : 0.4}]
            v2 1.3 $y
            rect m2 0 [expr {$y - 0.2}] 1.6 [expr {$y + 0.2}]
        }
    }

    # gate risers and drain risers
    foreach net [array names ry] {
        if {[llength $ry($net)] < 2} continue
        set ys [lsort -real $ry($net)]
        foreach y $ys { v2 $rx($net) $y }
        vw m2 $rx($net) [lindex $ys 0] [lindex $ys end] 0.4
    }

    # vss and vdd bars, tied to the side bars of each array through via1 rows
    set xend [expr {$xbar + 0.75}]
    rect m2 0 0 $xend 1.5
    set ytop [expr {$ptop + 0.8}]
    rect m2 0 $ytop $xend [expr {$ytop + 1.5}]
    foreach x [list [expr {$x0 - 1.0}] $xbar] {
        set h [expr {$x == $xbar ? 0.75 : 0.5}]
        rect m1 [expr {$x - $h}] 0 [expr {$x + $h}] 1.9
        rect m1 [expr {$x - $h}] [expr {$ntop + 1.0}] [expr {$x + $h}] [expr {$ytop + 1.5}]
        foreach y {0.4 1.1} {
            foreach dx {-0.25 0.25} {
                v1 [expr {$x + $dx}] $y
                v1 [expr {$x + $dx}] [expr {$ytop + $y}]
            }
        }
    }

    # stubs, bottom up
    set ::PINS(lay_array) {
        {vss 0.750 1.5} {out 2.700 0.4} {fb 3.700 0.4} {vbn 9.290 0.4} {rgn2 10.290 0.4}
        {gn 11.290 0.4} {rgn1 12.290 0.4} {gn2 13.290 0.4} {rgn0 17.290 0.4} {gn1 18.290 0.4}
        {gn0 34.470 0.4} {vbp 69.440 0.4} {rgp2 70.440 0.4} {gp 71.440 0.4} {gp2 72.440 0.4}
        {rgp0 73.440 0.4} {rgp1 75.440 0.4} {gp1 76.440 0.4} {gp0 77.440 0.4} {vdd 103.170 1.5}
    }
}


# Bias region: the VBP generator (cp_vbiasp) and the VBN generator with its off-level clamps (cp_vbn)

# shift a placed device and its read-back geometry, snapped to the 5 nm grid
proc bias_move {name dx dy} {
    global D
    set dx [expr {[I $dx] / 200.0}]
    set dy [expr {[I $dy] / 200.0}]
    select cell $name
    if {$dx != 0} { move e [I $dx] }
    if {$dy != 0} { move n [I $dy] }
    select clear
    lassign $D($name,box) a b c d
    set D($name,box) [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    set D($name,y1) [expr {$D($name,y1) + $dy}]
    set D($name,y2) [expr {$D($name,y2) + $dy}]
    set D($name,sd) [lmap v $D($name,sd) { expr {$v + $dx} }]
    foreach side {gt gb} {
        if {$D($name,$side) eq {}} continue
        lassign $D($name,$side) g1 g2 gy
        set D($name,$side) [list [expr {$g1 + $dx}] [expr {$g2 + $dx}] [expr {$gy + $dy}]]
    }
}

# place a kit device with its box's left edge at x and its diffusion bottom at y1
proc bias_place {name type w l nf x y1} {
    global D
    mos $name $type $w $l $nf [expr {$x + 50}] [expr {$y1 + 50}]
    bias_move $name [expr {$x - [lindex $D($name,box) 0]}] [expr {$y1 - $D($name,y1)}]
}

# a row of devices, boxes abutting from x; each item is {name type w l nf}
# With xc given, the row is then shifted so that its centre lies at xc.
proc bias_row {items x y1 {xc {}}} {
    set names {}
    foreach item $items {
        lassign $item name type w l nf
        bias_place $name $type $w $l $nf $x $y1
        set x [bias_right $name]
        lappend names $name
    }
    if {$xc eq {}} return
    global D
    set dx [expr {$xc - ([lindex $D([lindex $names 0],box) 0] + $x) / 2.0}]
    foreach name $names { bias_move $name $dx 0 }
}

proc bias_right {name} { global D; return [lindex $D($name,box) 2] }
proc bias_top {name} { global D; return [lindex $D($name,box) 3] }

# note the y of a bus so the net's trunk reaches it
proc bias_span {net y} {
    global bias_lo bias_hi
    if {![info exists bias_lo($net)] || $y < $bias_lo($net)} { set bias_lo($net) $y }
    if {![info exists bias_hi($net)] || $y > $bias_hi($net)} { set bias_hi($net) $y }
}

# metal3 bus from the net's trunk to x2
proc bias_bus {net y x2 {w 0.4}} {
    global bias_trunk
    set x $bias_trunk($net)
    hw m3 $y $x $x2 $w
    if {$x > 1.5} {
        v2 $x $y
        bias_span $net $y
    }
}

# a stripe strap on metal2, lifted to a metal3 bus at the same height
proc bias_strap {name parity y net {w 0.4}} {
    global D
    lassign [sd $name $parity $y] x1 x2
    set k 0
    foreach x $D($name,sd) {
        if {$parity eq "all" || $k % 2 == $parity} { v2 $x $y }
        incr k
    }
    bias_bus $net $y $x2 $w
}

# gate row on the top (gt) or bottom (gb) side, tapped between stripes and taken to the net's bus
proc bias_gate {name side net} {
    global D
    gates $name
    set y [lindex $D($name,$side) 2]
    set xs $D($name,sd)
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set x [expr {([lindex $xs $k] + [lindex $xs [expr {$k + 1}]]) / 2.0}]
        v1 $x $y
        v2 $x $y
    }
    bias_bus $net $y $x
}

# source-to-body ties: metal2 from the ring's bottom metal1 up to the source strap on every source stripe
proc bias_ties {name y} {
    global D
    set ring [ring_y $name b]
    set k 0
    foreach x $D($name,sd) {
        if {$k % 2 == 0} {
            v1 $x $ring
            vw m2 $x $ring $y 0.32
        }
        incr k
    }
}

# signal stub on metal2 at the left edge, lifted to metal3 towards the trunk
proc bias_stub {net y} {
    global bias_trunk
    rect m2 0 [expr {$y - 0.2}] 1.6 [expr {$y + 0.2}]
    v2 1.2 $y
    hw m3 $y 1.2 $bias_trunk($net) 0.4
}

# one piece of the VBN diode xmnv: sources to vss, drains and gates to vbn
proc bias_vbn_piece {name} {
    global D
    set y $D($name,y1)
    bias_strap $name 0 [expr {$y + 0.6}] vss 0.6
    bias_ties $name [expr {$y + 0.6}]
    bias_strap $name 1 [expr {$y + 1.6}] vbn
    bias_gate $name gt vbn
}

# one piece of xmpbias (drain vbp) or xmpo (drain vpoff), gates on vbp
proc bias_vbp_piece {name drain} {
    global D
    set y $D($name,y1)
    bias_strap $name 0 [expr {$y + 0.7}] vdd 0.6
    bias_ties $name [expr {$y + 0.7}]
    if {$drain eq "vbp"} { set dy 1.8 } else { set dy 2.9 }
    bias_strap $name 1 [expr {$y + $dy}] $drain
    bias_gate $name gt vbp
}

proc draw_bias {} {
    global D bias_trunk bias_lo bias_hi
    load lay_bias
    array unset bias_lo
    array unset bias_hi

    # trunk x of each net in the left channel; ctl has no trunk and runs straight from its stub
    # vnoff and vpoff share a track, because vnoff stays in rows 1 and 2 and vpoff in the VBP rows.
    array set bias_trunk {vss 2.6 vdd 4.2 ibn 5.5 vbp 6.4 vbn 7.3 pm 8.2 vnoff 9.1 vpoff 9.1 ctl 1.2}
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set x0 10.5
    set gap 1.5

    # row 1: ibn mirrors, xmnfix split in two halves around xmnk for a common centroid
    # All the ibn mirrors use 8.8 um fingers like the ibn diode xmni.
    set y1 [expr {0.2 + 1.05}]
    bias_row [list [list bias_mnfix_a $nfet 8.8 6.5 4] [list bias_mnk $nfet 8.8 6.5 4] \
        [list bias_mnfix_b $nfet 8.8 6.5 4]] $x0 $y1
    foreach m {bias_mnfix_a bias_mnk bias_mnfix_b} {
        bias_strap $m 0 [expr {$y1 + 0.7}] vss 0.6
        bias_ties $m [expr {$y1 + 0.7}]
        bias_gate $m gt ibn
    }
    bias_strap bias_mnk 1 [expr {$y1 + 2.0}] vnoff
    bias_strap bias_mnfix_a 1 [expr {$y1 + 3.3}] vbp
    bias_strap bias_mnfix_b 1 [expr {$y1 + 3.3}] vbp
    set top [bias_top bias_mnk]

    # row 2: xmnbias with its degeneration, and the vnoff follower xmnf
    set y1 [expr {$top + $gap + 2.8}]
    bias_place bias_mnbias $nlvt 5 1 4 $x0 $y1
    set rx [expr {[bias_right bias_mnbias] + 1.0}]
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l 5.5
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 bias_rdeg {*}$p
    select cell bias_rdeg
    set b [box values]
    move e [expr {[I $rx] - [lindex $b 0]}]
    move n [expr {[I [expr {$y1 + 2.5}]] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    select cell bias_rdeg
    lassign [lmap v [box values] { expr {$v / 200.0} }] ra rb rc rd
    select clear
    set rm [expr {($rb + $rd) / 2.0}]
    lassign [selbox m1 $ra $rb $rc [expr {$rm - 1}]] t1 t2 t3 t4
    set rbot [list [expr {($t1 + $t3) / 2.0}] [expr {$t2 + 0.3}]]
    lassign [selbox m1 $ra [expr {$rm + 1}] $rc $rd] t1 t2 t3 t4
    set rtop [list [expr {($t1 + $t3) / 2.0}] [expr {$t4 - 0.3}]]
    bias_place bias_mnf $nlvt 5 0.5 4 [expr {$rc + 1.0}] $y1

    # sdeg stays on metal2 from the xmnbias sources to the resistor's top end
    lassign [sd bias_mnbias 0 [expr {$y1 + 0.6}]] s1 s2
    lassign $rtop tx ty
    hw m2 [expr {$y1 + 0.6}] $s1 $tx 0.32
    vw m2 $tx [expr {$y1 + 0.6}] $ty 0.32
    v1 $tx $ty
    lassign $rbot bx by
    v1 $bx $by
    v2 $bx $by
    bias_bus vss $by $bx 0.6
    bias_strap bias_mnbias 1 [expr {$y1 + 2.8}] vbp
    bias_gate bias_mnbias gt ctl
    bias_strap bias_mnf 0 [expr {$y1 + 3.9}] vnoff
    bias_strap bias_mnf 1 [expr {$y1 + 1.7}] vdd 0.6
    bias_gate bias_mnf gb vbn
    set ctly [lindex $D(bias_mnbias,gt) 2]
    set top [expr {max([bias_top bias_mnf], $rd)}]

    # row 3: VBN diode xmnv in 2.2 um fingers around the ibn diode xmni and the pm mirror xmnm
    # xmnv takes the down-sink units' finger and not xmni's, because the models are binned by width and
    # xmnv has to match the units it mirrors. Its 40 fingers are four rows of 8 around a middle row of
    # 4 + xmni + xmnm + 4, all centred on xc, so its centroid falls between xmni and xmnm.
    set xc 54.6
    set ngap 1.0
    set y1 [expr {$top + $gap + 1.05}]
    foreach k {1 2} {
        bias_row [list [list bias_mnv_$k $nfet 2.2 6.5 8]] $x0 $y1 $xc
        bias_vbn_piece bias_mnv_$k
        set y1 [expr {[bias_top bias_mnv_$k] + $ngap + 1.05}]
    }
    bias_row [list [list bias_mnv_3l $nfet 2.2 6.5 4] [list bias_mni $nfet 8.8 6.5 1] \
        [list bias_mnm $nfet 8.8 6.5 1] [list bias_mnv_3r $nfet 2.2 6.5 4]] $x0 $y1 $xc
    # lift the 4-finger pieces to mid-height of xmni's fingers to keep the vertical centroid as well
    foreach m {bias_mnv_3l bias_mnv_3r} {
        bias_move $m 0 3.3
        bias_vbn_piece $m
    }
    foreach m {bias_mni bias_mnm} {
        bias_strap $m 0 [expr {$y1 + 0.6}] vss 0.6
        bias_ties $m [expr {$y1 + 0.6}]
        bias_gate $m gb ibn
    }
    bias_strap bias_mni 1 [expr {$y1 + 2.0}] ibn
    bias_strap bias_mnm 1 [expr {$y1 + 7.0}] pm
    set vbny [expr {$y1 + 4.9}]
    set y1 [expr {[bias_top bias_mni] + $ngap + 1.05}]
    foreach k {4 5} {
        bias_row [list [list bias_mnv_$k $nfet 2.2 6.5 8]] $x0 $y1 $xc
        bias_vbn_piece bias_mnv_$k
        set y1 [expr {[bias_top bias_mnv_$k] + $ngap + 1.05}]
    }
    set top [bias_top bias_mnv_5]

    # row 4: pm diode xmpm in the middle of the VBN feed xmpv, 5 um fingers (xmpv's 21 split 10 and 11)
    set y1 [expr {$top + $gap + 1.095}]
    bias_row [list [list bias_mpv_a $pfet 5 2 10] [list bias_mpm $pfet 5 2 2] \
        [list bias_mpv_b $pfet 5 2 11]] $x0 $y1
    foreach m {bias_mpv_a bias_mpm bias_mpv_b} {
        bias_strap $m 0 [expr {$y1 + 0.6}] vdd 0.6
        bias_ties $m [expr {$y1 + 0.6}]
        bias_gate $m gt pm
    }
    bias_strap bias_mpm 1 [expr {$y1 + 1.7}] pm
    bias_strap bias_mpv_a 1 [expr {$y1 + 2.8}] vbn
    bias_strap bias_mpv_b 1 [expr {$y1 + 2.8}] vbn
    set top [bias_top bias_mpm]

    # row 5: VBP diode xmpbias and the vpoff source xmpo in the up-source units' 4.75 um finger
    # Four rows centred on xc: 14 of xmpbias, two rows of 3 + 8 of xmpo + 3, then 14 again, so the two
    # devices share a centroid. The follower xmpf closes the top row; its box abuts xmpbias so that the
    # two nwells merge, which ties xmpf's body to vdd.
    set y1 [expr {$top + $gap + 1.095}]
    bias_row [list [list bias_mpbias_1 $pfet 4.75 3.8 14]] $x0 $y1 $xc
    bias_vbp_piece bias_mpbias_1 vbp
    set vddy [expr {$y1 + 0.7}]
    set pitch [expr {[bias_top bias_mpbias_1] - $y1 + $gap + 1.095}]
    foreach k {2 3} {
        set y1 [expr {$y1 + $pitch}]
        bias_row [list [list bias_mpbias_${k}l $pfet 4.75 3.8 3] [list bias_mpo_$k $pfet 4.75 3.8 8] \
            [list bias_mpbias_${k}r $pfet 4.75 3.8 3]] $x0 $y1 $xc
        bias_vbp_piece bias_mpbias_${k}l vbp
        bias_vbp_piece bias_mpo_$k vpoff
        bias_vbp_piece bias_mpbias_${k}r vbp
    }
    set vpoffy [expr {$y1 - $pitch + 2.9}]
    set y1 [expr {$y1 + $pitch}]
    bias_row [list [list bias_mpbias_4 $pfet 4.75 3.8 14]] $x0 $y1 $xc
    bias_vbp_piece bias_mpbias_4 vbp
    bias_place bias_mpf $plvt 5 0.5 2 [bias_right bias_mpbias_4] $y1
    bias_strap bias_mpf 0 [expr {$y1 + 2.9}] vpoff
    bias_strap bias_mpf 1 [expr {$y1 + 4.0}] vss 0.6
    bias_gate bias_mpf gt vbp

    # trunks
    foreach net {ibn vbp vbn pm vnoff vpoff} {
        vw m2 $bias_trunk($net) $bias_lo($net) $bias_hi($net) 0.4
    }
    vw m2 $bias_trunk(vss) $bias_lo(vss) $bias_hi(vss) 1.2
    vw m2 $bias_trunk(vdd) $bias_lo(vdd) $bias_hi(vdd) 1.2

    # stubs
    set y1 [expr {0.2 + 1.05}]
    set vssy [expr {$y1 + 0.7}]
    rect m2 0 [expr {$vssy - 0.6}] 3.2 [expr {$vssy + 0.6}]
    bias_stub vnoff [expr {$y1 + 2.0}]
    bias_stub vbp [expr {$y1 + 3.3}]
    bias_stub ibn [lindex $D(bias_mnk,gt) 2]
    bias_stub ctl $ctly
    bias_stub vbn $vbny
    bias_stub vpoff $vpoffy
    rect m2 0 [expr {$vddy - 0.6}] 1.6 [expr {$vddy + 0.6}]
    foreach dy {-0.3 0.3} {
        v2 1.2 [expr {$vddy + $dy}]
    }
    rect m3 1.0 [expr {$vddy - 0.6}] $bias_trunk(vdd) [expr {$vddy + 0.6}]

    # stub heights follow the generators' geometry; a drift shows up as an open pin in LVS
    set ::PINS(lay_bias) {{vss 1.95 1.2} {vnoff 3.25 0.4} {vbp 4.55 0.4} {ibn 10.325 0.4} {ctl 20.675 0.4}
        {vbn 41.61 0.4} {vdd 69.145 1.2} {vpoff 79.785 0.4}}
}


# Bias reservoirs: MOS gate caps in rows, MIMs on metal3/metal4 above them

# MIM from the kit's generator, placed by the lower-left corner of its capm.
# The generator stops at 30 um a side by default, so wmax and lmax are raised
# to keep each schematic MIM as one device.
proc caps_mim {name w l x y} {
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    dict set p wmax 100
    dict set p lmax 100
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    lassign [box values] bx by
    move e [expr {[I [expr {$x - 0.2}]] - $bx}]
    move n [expr {[I [expr {$y - 0.2}]] - $by}]
    select clear
}

# top plate: metal4 from the plate out to a metal3 island, then down onto
# the metal2 line at (x, ym2) through two via pairs; the island keeps 1.2 um
# from every bottom plate
proc caps_top {x ym2 y4 xplate} {
    rect m3 [expr {$x - 0.95}] [expr {min($ym2, $y4) - 0.4}] [expr {$x + 0.4}] [expr {max($ym2, $y4) + 0.4}]
    foreach dx {0 -0.55} {
        v2 [expr {$x + $dx}] $ym2
        v3 [expr {$x + $dx}] $y4
    }
    hw m4 $y4 [expr {$x - 0.6}] [expr {$xplate + 1.0}] 0.6
}

# bottom plate: a metal3 tab off the plate's left edge, down onto metal2
proc caps_bottom {xplate y1 y2 ym2} {
    rect m3 [expr {$xplate - 1.7}] [expr {min($y1, $ym2) - 0.4}] [expr {$xplate + 0.2}] [expr {max($y2, $ym2) + 0.4}]
    v2 [expr {$xplate - 0.8}] $ym2
    v2 [expr {$xplate - 1.35}] $ym2
}

# a pin stub on metal2 from the cell edge at x = 0
proc caps_stub {y x w} {
    rect m2 0 [expr {$y - $w / 2.0}] $x [expr {$y + $w / 2.0}]
}

# one row of MOS caps: S/D strap on metal2 tied down to the guard ring,
# gates up to a metal2 bus "lift" above the ring; returns the strap and bus
# heights and the last and first stripe
proc caps_row {name type nf x cy {lift 1.4}} {
    global D
    # a finger pitch of 2.29 um and 1.67 um of ring, measured off the generator
    set width [expr {$nf * 2.29 + 1.67}]
    mos $name $type 20 2 $nf [expr {$x + $width / 2.0}] $cy
    gates $name
    set ys [expr {($D($name,y1) + $D($name,y2)) / 2.0}]
    set yb [expr {[lindex $D($name,box) 3] + $lift}]
    set yr [ring_y $name b]
    set xs $D($name,sd)
    sd $name all $ys 0.6

    # ties and gate taps between stripes, clear of the left end
    lassign $D($name,gt) - - yg
    for {set k 4} {$k < $nf} {incr k 4} {
        set xm [expr {([lindex $xs $k] + [lindex $xs [expr {$k + 1}]]) / 2.0}]
        if {$k % 8 == 0} {
            v1 $xm $yr
            vw m2 $xm $yr $ys 0.4
        } else {
            v1 $xm $yg
            vw m2 $xm $yg $yb 0.4
        }
    }
    hw m2 $yb [lindex $xs 4] [lindex $xs end] 0.6
    return [list $ys $yb [lindex $xs end] [lindex $xs 0]]
}

proc draw_caps {} {
    load lay_caps
    box values 0 0 0 0

    # trunk x positions in the left channel
    set xss 1.5
    set xdd 3.4
    set xbp 5.0
    set xbn 6.1
    set left 8.0
    set pitch 25.2

    # rows, bottom up: vbp pmos x2, vnoff pmos beside vpoff nmos (key p), vbn nmos x4.
    # The shared third row puts two buses in the gap above it, hence the lifts of 0.8 and 2.0.
    set rows {
        {0 caps_mvbp0 sky130_fd_pr__pfet_01v8 80 0 1.4}
        {1 caps_mvbp1 sky130_fd_pr__pfet_01v8 80 0 1.4}
        {2 caps_mvnoff sky130_fd_pr__pfet_01v8 40 0 0.8}
        {p caps_mvpoff sky130_fd_pr__nfet_01v8 40 95.77 2.0}
        {3 caps_mvbn0 sky130_fd_pr__nfet_01v8 80 0 1.4}
        {4 caps_mvbn1 sky130_fd_pr__nfet_01v8 80 0 1.4}
        {5 caps_mvbn2 sky130_fd_pr__nfet_01v8 80 0 1.4}
        {6 caps_mvbn3 sky130_fd_pr__nfet_01v8 80 0 1.4}
    }
    foreach row $rows {
        lassign $row k name type nf dx lift
        set level [expr {$k eq "p" ? 2 : $k}]
        set r [caps_row $name $type $nf [expr {$left + $dx}] [expr {0.5 + $level * $pitch + 11.1}] $lift]
        lassign $r ys($k) yb($k) xe($k) xa($k)
    }

    # straps and buses out to the trunks and stubs
    foreach k {0 1 2} { hw m2 $ys($k) $xdd [expr {$left + 2}] 0.6 }
    foreach k {3 4 5 6} { hw m2 $ys($k) $xss [expr {$left + 2}] 0.6 }
    foreach k {0 1} { hw m2 $yb($k) $xbp [expr {$left + 10}] 0.6 }
    foreach k {3 4 5 6} { hw m2 $yb($k) $xbn [expr {$left + 10}] 0.6 }
    hw m2 $yb(2) 2.0 [expr {$left + 10}] 0.6
    hw m2 $yb(p) 2.0 [expr {$xa(p) + 10}] 0.6

    # the vpoff row's bulk joins the vss strap above it round the right end
    set xr 198.5
    hw m2 $ys(p) $xe(p) $xr 0.6
    hw m2 $ys(3) $xe(3) $xr 0.6
    vw m2 $xr $ys(p) $ys(3) 0.6

    # trunks
    vw m1 $xdd $ys(0) $ys(2) 1.6
    vw m1 $xss $ys(3) $ys(6) 1.6
    vw m1 $xbp $yb(0) $yb(1) 0.6
    vw m1 $xbn $yb(3) $yb(6) 0.6
    foreach k {0 1 2} { v1 [expr {$xdd - 0.4}] $ys($k); v1 [expr {$xdd + 0.4}] $ys($k) }
    foreach k {3 4 5 6} { v1 [expr {$xss - 0.4}] $ys($k); v1 [expr {$xss + 0.4}] $ys($k) }
    foreach k {0 1} { v1 $xbp $yb($k) }
    foreach k {3 4 5 6} { v1 $xbn $yb($k) }

    # MIMs
    caps_mim caps_cvbp 70 70 13.0 1.5
    caps_mim caps_cfb 100 100 13.0 76.5
    caps_mim caps_cvbn 70 70 121.0 104.0
    caps_mim caps_cnoff 30 30 108.0 40.0
    caps_mim caps_cpoff 30 30 150.0 40.0

    # vbp: top onto the row 0 bus, bottom onto the row 1 strap
    caps_top 10.9 $yb(0) [expr {$yb(0) + 1.0}] 13.0
    caps_bottom 12.8 $ys(1) $ys(1) $ys(1)

    # fb: top out on its own line through the row 4 diffusion, bottom onto the row 3 strap
    set yfb [expr {$ys(4) + 5.4}]
    caps_top 10.9 $yfb [expr {$yfb + 1.0}] 13.0
    caps_stub $yfb 10.9 0.4
    caps_bottom 12.8 $ys(3) $ys(3) $ys(3)

    # vbn: top onto the row 4 bus, bottom onto the row 5 strap
    caps_top 118.9 $yb(4) [expr {$yb(4) + 1.0}] 121.0
    caps_bottom 120.8 $ys(5) $ys(5) $ys(5)

    # vnoff: top down from its bus, bottom onto the vpoff row's strap (vss)
    hw m2 $yb(2) $xe(2) 105.9 0.6
    caps_top 105.9 $yb(2) 69.0 108.0
    caps_bottom 107.8 $ys(p) $ys(p) $ys(p)

    # vpoff: top down from its bus, bottom onto the row 1 strap (vdd)
    caps_top 147.9 $yb(p) 69.0 150.0
    caps_bottom 149.8 $ys(1) 45.0 $ys(1)

    # stubs
    caps_stub $ys(0) [expr {$xdd + 0.8}] 1.2
    caps_stub $ys(3) [expr {$xss + 0.8}] 1.2
    caps_stub $yb(0) [expr {$xbp + 0.2}] 0.4
    caps_stub $yb(3) [expr {$xbn + 0.2}] 0.4
    caps_stub $yb(2) 2.3 0.4
    caps_stub $yb(p) 2.3 0.4

    set ::PINS(lay_caps) {}
    foreach {net y w} [list vdd $ys(0) 1.2 vbp $yb(0) 0.4 vnoff $yb(2) 0.4 vpoff $yb(p) 0.4 \
            vss $ys(3) 1.2 vbn $yb(3) 0.4 fb $yfb 0.4] {
        lappend ::PINS(lay_caps) [list $net [format %.3f $y] $w]
    }
}


# ---------------------------------------------------------------------------
# Top level: two columns of regions with a spine of metal3 tracks between
# them. Each region brings every net it shares to a metal2 stub at its spine
# edge. The right column's stubs run across the spine on metal2, the left
# column's (mirrored) on metal4, so stubs from the two sides never meet.
# ---------------------------------------------------------------------------

# bottom to top; the MIM reservoirs and the op-amp on the left, away from the switch drivers
set ::RIGHT {switch trim array bias}
set ::LEFT {opamp caps}
set ::GAP 4.0

# spine tracks, from the right column outwards; supplies at the left side and wide
# cal runs between two grounded shields, because its edge coupled into the pump inputs beside it and
# upset the output current for a nanosecond when calibration ended.
# The op-amp's output ctl is a high-impedance node, so it runs between the two bias lines, whose reservoirs
# hold them still. The output lies next to static nets only, and every line that switches (cal, the
# pulses, the switched gates) is kept to the far side.
set ::TRACKS {
    out ibp fb vbp ctl vbn vpoff vnoff ibn
    rgp0 rgp1 rgp2 rgn0 rgn1 rgn2 trim0 trim1 trim2
    shield cal shield up upb dn dnb gp gn gp0 gp1 gp2 gn0 gn1 gn2
}
set ::PORTS {up upb dn dnb trim2 trim1 trim0 ibn ibp cal out vdd vss}

proc track_x {net {i -1}} {
    if {$i < 0} { set i [lsearch $::TRACKS $net] }
    if {$i >= 0} { return [expr {-2.0 - 1.2 * $i}] }
    set inner [expr {-2.0 - 1.2 * [llength $::TRACKS]}]
    if {$net eq "vss"} { return [expr {$inner - 3.0}] }
    if {$net eq "vdd"} { return [expr {$inner - 9.0}] }
    error "no spine track for net $net"
}
proc track_w {net} { expr {$net eq "vdd" || $net eq "vss" ? 5.0 : 0.5} }

# one via per 0.6 um of stub width; across the track too where the track is wide
proc drop {net x y w kind {across 1}} {
    set n [expr {max(1, int($w / 0.6))}]
    set xs [expr {$across && [track_w $net] > 1.0 ? [list -1.6 -0.8 0.0 0.8 1.6] : [list 0.0]}]
    for {set k 0} {$k < $n} {incr k} {
        set vy [expr {$y - $w / 2.0 + ($k + 0.5) * $w / $n}]
        foreach dx $xs { $kind [expr {$x + $dx}] $vy }
    }
}

proc place_column {regions x y orient} {
    foreach r $regions {
        if {$orient eq "h"} {
            getcell lay_$r h child 0 0 parent [I $x] [I $y]
        } else {
            getcell lay_$r child 0 0 parent [I $x] [I $y]
        }
        identify top_$r
        select cell top_$r
        set b [box values]
        select clear
        set ::BASE($r) [list $x $y]
        set y [expr {[lindex $b 3] / 200.0 + $::GAP}]
    }
    return [expr {$y - $::GAP}]
}

proc draw_top {} {
    foreach r [concat $::RIGHT $::LEFT] { draw_$r }
    load chargepump

    # the left column's spine edge, clear of the vdd track and of the via stacks beside it
    set edge [expr {[track_x vdd] - [track_w vdd] / 2.0 - 2.0}]
    set top [expr {max([place_column $::RIGHT 0.0 0.0 n], [place_column $::LEFT $edge 0.0 h])}]

    # right column: metal2 across the spine, via2 onto the track
    foreach r $::RIGHT {
        lassign $::BASE($r) bx by
        foreach p $::PINS(lay_$r) {
            lassign $p net py w
            set y [expr {$by + $py}]
            set x [track_x $net]
            hw m2 $y [expr {$x - [track_w $net] / 2.0 + 0.3}] 0.2 $w
            drop $net $x $y $w v2
            lappend span($net) $y
        }
    }

    # left column: metal2 out of the region, up to metal4 beside it, metal4 across, via3 onto the track
    foreach r $::LEFT {
        lassign $::BASE($r) bx by
        foreach p $::PINS(lay_$r) {
            lassign $p net py w
            set y [expr {$by + $py}]
            set x [track_x $net]
            set up [expr {$edge + 0.8}]
            hw m2 $y [expr {$edge - 0.2}] $up $w
            drop $net $up $y $w v2 0
            drop $net $up $y $w v3 0
            rect m3 [expr {$up - 0.3}] [expr {$y - max($w, 0.5) / 2.0}] [expr {$up + 0.3}] [expr {$y + max($w, 0.5) / 2.0}]
            hw m4 $y $up [expr {$x + [track_w $net] / 2.0 - 0.3}] $w
            drop $net $x $y $w v3
            lappend span($net) $y
        }
    }

    # shields, full height and grounded below the column
    set i 0
    foreach net $::TRACKS {
        if {$net eq "shield"} {
            set x [track_x shield $i]
            vw m3 $x -1.5 $top 0.5
            v2 $x -1.5
        }
        incr i
    }
    if {$i > 0} {
        hw m2 -1.5 [expr {[track_x vss] - 2.2}] [track_x shield [lsearch $::TRACKS shield]] 0.4
        foreach dx {-1.6 -0.8 0.0 0.8 1.6} { v2 [expr {[track_x vss] + $dx}] -1.5 }
        lappend span(vss) -1.5
    }

    # tracks; a port's track goes on to the nearer of the bottom and top edges, where its label sits
    foreach net [array names span] {
        set lo [tcl::mathfunc::min {*}$span($net)]
        set hi [tcl::mathfunc::max {*}$span($net)]
        set end {}
        if {$net in $::PORTS} {
            if {$lo < $top - $hi} { set lo [expr {min($lo, 0.0)}]; set end 0.0 } else { set hi $top; set end [expr {$top - 0.4}] }
        }
        vw m3 [track_x $net] $lo $hi [track_w $net]
        if {$end ne {}} {
            box values [I [expr {[track_x $net] - 0.2}]] [I $end] [I [expr {[track_x $net] + 0.2}]] [I [expr {$end + 0.4}]]
            label $net c m3
            port make
        }
    }
}

# build
if {[catch {draw_top} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
gds write chargepump.gds
quit -noprompt
