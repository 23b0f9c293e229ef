# gt_osc: one oscillator core of grip-tandem
#
# Floorplan (um), mirror-symmetric about the axis y = Yc = 70 (tp side above, tn side below):
#   YP = 125   tp bar (met5, 6 um) over the tp coupling MIMs and XCTa
#   Yc + 35    tp varactors XVA1 | XVB1; gates from the MIM bottom plates on met3 fingers
#   Yc + 26..30  channel: gb1, ga1 (met2), vtf (met3)
#   Yc         tail | pair (ABBA, dummies, guard ring) | RA1 RA2 RB1 RB2 | XRT1 | XRT2 | XSWT | XCF1/XCF2
#   mirror     tn channel, tn varactors, tn MIMs, YN = 15 tn bar
#   x 0..30    port strips (met2, 2 um) down to y = 0: vtune 2, en 7, vbs 12, vbv 17, vbn 22, vss 27
# Cell 217 x 138.9 um, lower-left corner at (0, 0).

namespace eval gto {
    variable Yc 70.0
    variable W 217.0
    # device table: one drawn unit each
    variable ring {guard 1 viagb 90 viagt 90 viagl 90 viagr 90}
    variable T [dict create \
        pairA {sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1} \
        pairB {sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0} \
        tail  {sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 54 topc 1 botc 1} \
        va    {sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 65 topc 1 botc 1} \
        vb    {sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 86 topc 1 botc 1} \
        sw    {sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 4 topc 1 botc 1} \
        cc    {sky130_fd_pr__cap_mim_m3_1 w 27.4 l 27.4} \
        cf    {sky130_fd_pr__cap_mim_m3_1 w 17.7 l 15.3} \
        ct    {sky130_fd_pr__cap_mim_m3_1 w 22.35 l 22.35} \
        rb    {sky130_fd_pr__res_high_po_1p41 l 7.5 nx 4} \
        rt1   {sky130_fd_pr__res_high_po_1p41 l 30.6} \
        rt2   {sky130_fd_pr__res_high_po_1p41 l 10.72 nx 6} ]
    # XM1/XM2: 30 pairA / pairB units each; XMT: 2 tail halves; XVA/XVB: one va/vb each side;
    # XCA*: 2 cc, XCB*: 3 cc a side; XRT2: 6 pieces in series (64.3 um)
}
set ::YP 125.0
set ::YN 15.0

# --- helpers ---------------------------------------------------------------------
proc gto::q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# paint one rectangle
proc gto::r {layer x1 y1 x2 y2} {
    set xa [gto::q [expr {min($x1, $x2)}]]; set xb [gto::q [expr {max($x1, $x2)}]]
    set ya [gto::q [expr {min($y1, $y2)}]]; set yb [gto::q [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via region on level n (1..4): lower metal runs on 0.06 along the long side, upper metal
# surrounds it (0.06; met5 0.12)
proc gto::via {n x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    if {$n == 4} { set g 0.12; set e 0.0 } else { set g 0.06; set e 0.06 }
    if {$xb - $xa >= $yb - $ya} {
        gto::r metal$n [expr {$xa-$e}] $ya [expr {$xb+$e}] $yb
    } else {
        gto::r metal$n $xa [expr {$ya-$e}] $xb [expr {$yb+$e}]
    }
    gto::r metal[expr {$n + 1}] [expr {$xa-$g}] [expr {$ya-$g}] [expr {$xb+$g}] [expr {$yb+$g}]
    gto::r via$n $xa $ya $xb $yb
}

# via stack from metal lo to metal hi
proc gto::stack {lo hi x1 y1 x2 y2} {
    for {set n $lo} {$n < $hi} {incr n} { gto::via $n $x1 $y1 $x2 $y2 }
}

# side s (+1 tp, -1 tn): y at distance d from the axis, and shapes given that way
proc gto::sy {s d} { variable Yc; return [expr {$Yc + $s * $d}] }
proc gto::rs {s layer x1 d1 x2 d2} { gto::r $layer $x1 [gto::sy $s $d1] $x2 [gto::sy $s $d2] }
proc gto::vias {s n x1 d1 x2 d2} { gto::via $n $x1 [gto::sy $s $d1] $x2 [gto::sy $s $d2] }

# place table unit `key` as instance `name` centred at (cx, cy); guard 1 adds a guard ring
proc gto::dev {name key cx cy {guard 0}} {
    variable T
    variable ring
    set p [lassign [dict get $T $key] gen]
    if {$guard} { lappend p {*}$ring }
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [gto::q [expr {$cx - ($x1 + $x2) / 400.0}]]
    set dy [gto::q [expr {$cy - ($y1 + $y2) / 400.0}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
}
proc gto::nf {key} { variable T; return [dict get [lrange [dict get $T $key] 1 end] nf] }

# hand-drawn p+ guard ring (tap, li, mcon, met1) on the centrelines x1 x2 y1 y2
proc gto::ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        set v [expr {$a == $c}]
        set ex [expr {$v ? 0.0 : 0.385}]; set ey [expr {$v ? 0.385 : 0.0}]
        foreach l {locali psubdiff} {
            gto::r $l [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        }
        foreach l {psubdiffcont viali} {
            gto::r $l [expr {$a-0.085+$ex}] [expr {$b-0.085+$ey}] [expr {$c+0.085-$ex}] [expr {$d+0.085-$ey}]
        }
        gto::r metal1 [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
    }
}

# W = 5 um, L = 0.5 rows (tail, varactors, switch): strip k at x0 + k*0.79
proc gto::x0 {cx nf} { return [expr {$cx - $nf * 0.395}] }

# via1 from every strip of parity par (0 even, 1 odd, 2 all) to a met2 track cy+y1..cy+y2
proc gto::strips {cx cy nf par y1 y2} {
    set x0 [gto::x0 $cx $nf]
    lassign [lsort -real [list $y1 $y2]] y1 y2
    for {set k 0} {$k <= $nf} {incr k} {
        if {$par != 2 && $k % 2 != $par} continue
        set x [expr {$x0 + $k * 0.79}]
        gto::via 1 [expr {$x-0.13}] [expr {$cy+$y1+0.1}] [expr {$x+0.13}] [expr {$cy+$y2-0.1}]
    }
    gto::r metal2 [expr {$x0-0.2}] [expr {$cy+$y1}] [expr {$x0+$nf*0.79+0.2}] [expr {$cy+$y2}]
}

# gate bars at both ends (met1 over the pads), via1 to met2 gate tracks cy +-(2.6..3.6), xa..xb
proc gto::gates {cx cy nf xa xb} {
    set x0 [gto::x0 $cx $nf]
    set g1 [expr {$x0 + 0.165}]; set g2 [expr {$x0 + ($nf - 0.5) * 0.79 + 0.23}]
    foreach s {1 -1} {
        gto::r metal1 $g1 [expr {$cy+$s*2.64}] $g2 [expr {$cy+$s*2.9}]
        gto::r via1 [expr {$g1+0.06}] [expr {$cy+$s*2.64}] [expr {$g2-0.06}] [expr {$cy+$s*2.9}]
        gto::r metal2 $xa [expr {$cy+$s*2.6}] $xb [expr {$cy+$s*3.6}]
    }
}

# outer strips (sources) to the device's own guard ring
proc gto::strapring {cx cy nf} {
    set x0 [gto::x0 $cx $nf]; set x1 [expr {$x0 + $nf * 0.79}]
    gto::r metal1 [expr {$x0-0.7}] [expr {$cy-1.0}] [expr {$x0+0.1}] [expr {$cy+1.0}]
    gto::r metal1 [expr {$x1-0.1}] [expr {$cy-1.0}] [expr {$x1+0.7}] [expr {$cy+1.0}]
}

# net label on metal; p > 0 makes it port p
proc gto::lab {name layer x1 y1 x2 y2 {p 0}} {
    box [gto::q $x1]um [gto::q $y1]um [gto::q $x2]um [gto::q $y2]um
    label $name c $layer
    if {$p > 0} { port make $p }
}

# --- one tank side: coupling MIMs, XCT, bar, varactors, fingers, channel ---------------
proc gto::side {s} {
    variable Yc
    variable W
    if {$s > 0} { set i 1; set ct a; set ym $::YP } else { set i 2; set ct b; set ym $::YN }
    set yv [gto::sy $s 35.0]

    # coupling MIMs A A B B B under the bar; each top plate reaches the bar through a met4 tab on
    # its left (via4 may not sit on the MIM contact)
    set mx {}
    foreach n [list XCA${i}a XCA${i}b XCB${i}a XCB${i}b XCB${i}c] k {0 1 2 3 4} {
        set cx [expr {46.63 + $k * 31.6}]
        lappend mx $cx
        gto::dev $n cc $cx $ym
        gto::r metal4 [expr {$cx-16.55}] [expr {$ym-2.9}] [expr {$cx-14.235}] [expr {$ym+2.9}]
        gto::via 4 [expr {$cx-16.43}] [expr {$ym-2.75}] [expr {$cx-15.0}] [expr {$ym+2.75}]
    }
    # filter MIM (vtf top, vss bottom): bottom plate on to the vss spine, top plate to the vtf line
    gto::dev XCT$ct ct 201.0 $ym
    gto::r metal3 212.5 [expr {$ym-11.0}] [expr {$W-0.5}] [expr {$ym+11.0}]
    gto::rs $s metal4 195.0 26.0 199.0 [expr {$::YP - $Yc - 10.0}]
    gto::vias $s 3 195.1 26.1 198.9 26.9

    # tank bar, full width
    gto::r metal5 0 [expr {$ym-3.0}] $W [expr {$ym+3.0}]

    # varactors: channels (all strips, vtf) on a met2 track, gates at both ends on met2 tracks
    foreach {n key cx xb} [list XVA$i va 58.9 0 XVB$i vb 121.5 163.5] {
        set nf [gto::nf $key]
        gto::dev $n $key $cx $yv 1
        gto::strips $cx $yv $nf 2 -2.2 2.2
        set x0 [gto::x0 $cx $nf]
        if {$xb == 0} { set xb [expr {$x0 + $nf * 0.79 + 0.2}] }
        gto::gates $cx $yv $nf [expr {$x0 - 0.2}] $xb
    }
    gto::r metal2 84.0 [expr {$yv-2.2}] 88.0 [expr {$yv+2.2}]        ;# vtf XVA - XVB
    gto::r metal1 85.0 [expr {$yv-0.3}] 87.0 [expr {$yv+0.3}]        ;# rings XVA - XVB

    # channel lines: gb (outer), ga, vtf (inner)
    gto::rs $s metal2 100.0 29.6 163.5 30.4
    gto::rs $s metal2 40.0 28.2 157.0 29.0
    gto::rs $s metal3 60.0 26.0 199.0 27.0

    # MIM fingers (met3, 3 um): bottom plate -> both gate tracks -> channel line (ga for A, gb for B)
    foreach cx $mx stop {28.2 28.2 29.6 29.6 29.6} {
        set fx [expr {$cx > 170 ? 160.0 : $cx - 1.5}]
        gto::rs $s metal3 $fx $stop [expr {$fx+3.0}] [expr {$::YP - $Yc - 13.0}]
        foreach {d1 d2} [list 31.5 32.3 37.7 38.5 [expr {$stop+0.1}] [expr {$stop+0.7}]] {
            gto::vias $s 2 [expr {$fx+0.2}] $d1 [expr {$fx+2.8}] $d2
        }
    }
    # vtf stubs (met3) from the channel track to the vtf line
    foreach fx {60.0 95.0 122.0 148.0} {
        gto::rs $s metal3 $fx 26.0 [expr {$fx+2.0}] 37.0
        gto::vias $s 2 [expr {$fx+0.2}] 33.0 [expr {$fx+1.8}] 37.0
    }
    # varactor rings to the vss strip
    gto::via 1 32.25 [expr {$yv-0.3}] 32.62 [expr {$yv+0.3}]
    gto::r metal2 27.0 [expr {$yv-0.36}] 32.68 [expr {$yv+0.36}]

    gto::lab ga$i metal2 41.0 [gto::sy $s 28.2] 43.0 [gto::sy $s 29.0]
    gto::lab gb$i metal2 101.0 [gto::sy $s 29.6] 103.0 [gto::sy $s 30.4]
}

# --- the cell ------------------------------------------------------------------------
proc gt_osc_draw {} {
    set Yc $gto::Yc
    set W $gto::W
    load gt_osc -silent
    set oldsnap [snap]
    snap internal
    box -10um -10um 400um 400um
    select area
    delete

    gto::side 1
    gto::side -1

    # --- tail XMT: two 54-finger halves at Yc +- 5; drains (odd strips, cs) toward the axis into
    # the cs plate (met3), sources (even, vss) away from it, to the vss strip on met3
    foreach {n s} {XMTa 1 XMTb -1} {
        set cy [expr {$Yc + $s * 5.0}]
        gto::dev $n tail 56.0 $cy 1
        gto::strips 56.0 $cy 54 0 [expr {$s*0.2}] [expr {$s*2.2}]
        gto::strips 56.0 $cy 54 1 [expr {-$s*0.2}] [expr {-$s*2.2}]
        gto::gates 56.0 $cy 54 31.5 77.5
        gto::strapring 56.0 $cy 54
        gto::r metal2 33.6 [expr {$cy+$s*0.2}] 35.0 [expr {$cy+$s*2.2}]
        gto::via 2 33.7 [expr {$cy+$s*0.3}] 34.9 [expr {$cy+$s*2.1}]
        gto::r metal3 27.0 [expr {$cy+$s*0.2}] 35.0 [expr {$cy+$s*2.2}]
        gto::via 2 27.1 [expr {$cy+$s*0.3}] 28.9 [expr {$cy+$s*2.1}]
        gto::via 2 35.0 [expr {$cy-$s*0.3}] 77.0 [expr {$cy-$s*2.1}]
        gto::r metal1 77.8 [expr {$Yc+$s*2.7}] 81.0 [expr {$Yc+$s*3.3}]    ;# ring to pair ring
    }
    gto::r metal2 31.5 [expr {$Yc-8.6}] 32.5 [expr {$Yc+8.6}]             ;# vbn gate join
    gto::r metal3 34.5 [expr {$Yc-4.8}] 77.5 [expr {$Yc+4.8}]             ;# cs plate

    # --- pair XM1 (A: drain tp up, gate tn down) / XM2 (B: mirrored): 60 single-finger units
    # A B B A ..., one dummy (all vss) at each end, one guard ring; sources (left strip) to cs
    gto::ring 80.8 [expr {$Yc-3.9}] 151.4 [expr {$Yc+3.9}]
    for {set i 0} {$i < 62} {incr i} {
        set xu [expr {82.5 + $i * 1.1}]
        if {$i == 0 || $i == 61} { set t D } elseif {($i - 1) % 4 == 0 || ($i - 1) % 4 == 3} { set t A } else { set t B }
        if {$t eq "B"} { gto::dev MB$i pairB $xu [expr {$Yc+0.155}] } else { gto::dev M$t$i pairA $xu [expr {$Yc-0.155}] }
        if {$t eq "D"} {
            gto::r metal1 [expr {$xu-0.35}] [expr {$Yc-1.0}] [expr {$xu+0.35}] [expr {$Yc+1.0}]
            gto::r metal1 [expr {$xu-0.145}] [expr {$Yc-1.39}] [expr {$xu+0.145}] [expr {$Yc-1.0}]
            gto::r metal1 [expr {$i == 0 ? 80.8 : 151.4}] [expr {$Yc-0.3}] $xu [expr {$Yc+0.3}]
            continue
        }
        gto::r metal1 [expr {$xu-0.35}] [expr {$Yc-1.0}] [expr {$xu-0.09}] [expr {$Yc+1.0}]
        gto::via 1 [expr {$xu-0.35}] [expr {$Yc-0.5}] [expr {$xu-0.09}] [expr {$Yc+0.5}]
        set s [expr {$t eq "A" ? 1 : -1}]
        gto::r metal1 [expr {$xu+0.09}] [expr {$Yc-$s*1.0}] [expr {$xu+0.35}] [expr {$Yc+$s*3.4}]
        gto::via 1 [expr {$xu+0.09}] [expr {$Yc+$s*2.0}] [expr {$xu+0.35}] [expr {$Yc+$s*3.3}]
        gto::r metal1 [expr {$xu-0.145}] [expr {$Yc-$s*1.16}] [expr {$xu+0.145}] [expr {$Yc-$s*3.4}]
        gto::via 1 [expr {$xu-0.13}] [expr {$Yc-$s*2.0}] [expr {$xu+0.13}] [expr {$Yc-$s*3.3}]
    }
    # cs bus (met2 + met3) on the axis, on to the cs plate
    gto::r metal2 82.9 [expr {$Yc-0.6}] 149.3 [expr {$Yc+0.6}]
    gto::via 2 83.0 [expr {$Yc-0.5}] 149.2 [expr {$Yc+0.5}]
    gto::r metal3 82.9 [expr {$Yc-1.4}] 149.3 [expr {$Yc+1.4}]
    gto::r metal3 77.0 [expr {$Yc-0.6}] 83.0 [expr {$Yc+0.6}]
    gto::r metal3 77.0 [expr {$Yc-1.4}] 82.4 [expr {$Yc+1.4}]
    # tank buses: met2..met4 over the pair, met4 on to the fixed MIMs, met5 straps to the bars
    set xf 197.5
    foreach s {1 -1} {
        gto::r metal2 83.0 [expr {$Yc+$s*1.9}] 149.1 [expr {$Yc+$s*3.4}]
        gto::stack 2 4 83.1 [expr {$Yc+$s*1.96}] 149.0 [expr {$Yc+$s*3.34}]
        gto::r metal4 149.0 [expr {$Yc+$s*1.9}] [expr {$s > 0 ? $xf+6.0 : $xf+9.78}] [expr {$Yc+$s*3.4}]
        set yb [expr {$s > 0 ? $::YP + 3.0 : $::YN - 3.0}]
        foreach sx [list 86.0 101.0 116.0 131.0 146.0 [expr {$xf-2.5}]] {
            gto::via 4 [expr {$sx-1.8}] [expr {$Yc+$s*2.06}] [expr {$sx+1.8}] [expr {$Yc+$s*3.24}]
            gto::r metal5 [expr {$sx-2.0}] [expr {$Yc+$s*1.9}] [expr {$sx+2.0}] $yb
        }
    }

    # --- gate-bias resistors RA1 RA2 RB1 RB2 side by side, heads at +-(3.7..5.8)
    set xr 157.5
    gto::dev XRB rb $xr $Yc 1
    lassign [list [expr {$xr-2.835}] [expr {$xr-0.945}] [expr {$xr+0.945}] [expr {$xr+2.835}]] c1 c2 c3 c4
    foreach c [list $c1 $c2 $c3 $c4] {
        foreach s {1 -1} { gto::via 1 [expr {$c-0.5}] [expr {$Yc+$s*4.0}] [expr {$c+0.5}] [expr {$Yc+$s*5.5}] }
    }
    # ga1, gb1 up and ga2, gb2 down to the channels
    foreach {c d} [list $c1 29.0 $c3 30.4 $c2 -29.0 $c4 -30.4] {
        gto::r metal2 [expr {$c-0.3}] [expr {$Yc+($d > 0 ? 4.0 : -4.0)}] [expr {$c+0.3}] [expr {$Yc+$d}]
    }
    # vbv: RA1 bottom - RA2 top, vbs: RB1 bottom - RB2 top, up to their port lines
    foreach {ca cb yp} [list $c1 $c2 12.5 $c3 $c4 14.5] {
        gto::r metal2 [expr {$ca-0.3}] [expr {$Yc-5.5}] [expr {$ca+0.3}] [expr {$Yc+0.3}]
        gto::r metal2 [expr {$ca-0.3}] [expr {$Yc-0.3}] [expr {$cb+0.3}] [expr {$Yc+0.3}]
        gto::r metal2 [expr {$cb-0.3}] [expr {$Yc-0.3}] [expr {$cb+0.3}] [expr {$Yc+$yp}]
        gto::via 2 [expr {$cb-0.3}] [expr {$Yc+$yp-0.9}] [expr {$cb+0.3}] [expr {$Yc+$yp-0.1}]
    }

    # --- tuning divider: XRT1 (vtune bottom, vtf top), XRT2 in six series pieces
    set xt1 164.1
    set xt2 172.6
    # XRT1 30.6 um (R17): its heads' contacts at +-(l/2 + 0.25 .. l/2 + 1.75), the vtune end
    # just reaching the vtune line (Yc - 16)
    set ht1 [expr {[dict get [lrange [dict get $gto::T rt1] 1 end] l] / 2.0}]
    gto::dev XRT1 rt1 $xt1 $Yc 1
    gto::dev XRT2 rt2 $xt2 $Yc 1
    gto::via 1 [expr {$xt1-0.5}] [expr {$Yc-$ht1-1.75}] [expr {$xt1+0.5}] [expr {$Yc-$ht1-0.25}]
    gto::r metal2 [expr {$xt1-0.3}] [expr {$Yc-$ht1-1.75}] [expr {$xt1+0.3}] [expr {$Yc-15.5}]
    gto::via 2 [expr {$xt1-0.3}] [expr {$Yc-16.4}] [expr {$xt1+0.3}] [expr {$Yc-15.6}]
    gto::via 1 [expr {$xt1-0.5}] [expr {$Yc+$ht1+0.25}] [expr {$xt1+0.5}] [expr {$Yc+$ht1+1.75}]
    gto::r metal2 [expr {$xt1-0.3}] [expr {$Yc+5.8}] [expr {$xt1+0.3}] [expr {$Yc+27.0}]
    gto::via 2 [expr {$xt1-0.3}] [expr {$Yc+26.1}] [expr {$xt1+0.3}] [expr {$Yc+26.9}]
    set p1 [expr {$xt2 - 2.5*1.89}]
    set p6 [expr {$p1 + 5*1.89}]
    gto::via 1 [expr {$p1-0.5}] [expr {$Yc+5.8}] [expr {$p1+0.5}] [expr {$Yc+7.0}]
    gto::r metal2 [expr {$xt1-0.3}] [expr {$Yc+5.8}] [expr {$p1+0.5}] [expr {$Yc+6.5}]
    for {set k 0} {$k < 5} {incr k} {
        set xa [expr {$p1 + $k*1.89}]
        set s [expr {$k % 2 == 0 ? -1 : 1}]
        gto::r metal1 $xa [expr {$Yc+$s*6.0}] [expr {$xa+1.89}] [expr {$Yc+$s*7.0}]
    }

    # --- divider switch XSWT: drain rtb (odd strips, upper track), source vss, gate en
    set xs 182.0
    gto::dev XSWT sw $xs $Yc 1
    gto::strips $xs $Yc 4 0 -2.2 -0.2
    gto::strips $xs $Yc 4 1 0.2 2.2
    gto::gates $xs $Yc 4 [expr {$xs-1.8}] 185.2
    gto::strapring $xs $Yc 4
    gto::r metal2 184.6 [expr {$Yc-18.5}] 185.2 [expr {$Yc+3.6}]           ;# en join
    gto::via 2 184.6 [expr {$Yc-18.4}] 185.2 [expr {$Yc-17.6}]
    gto::via 2 181.5 [expr {$Yc+0.4}] 182.5 [expr {$Yc+2.0}]              ;# rtb
    gto::r metal3 181.5 [expr {$Yc+0.4}] 182.5 [expr {$Yc+7.0}]
    gto::r metal3 [expr {$p6-0.5}] [expr {$Yc+6.0}] 182.5 [expr {$Yc+7.0}]
    gto::via 2 [expr {$p6-0.5}] [expr {$Yc+6.0}] [expr {$p6+0.5}] [expr {$Yc+7.0}]
    gto::via 1 [expr {$p6-0.5}] [expr {$Yc+6.0}] [expr {$p6+0.5}] [expr {$Yc+7.0}]

    # rings of the centre row joined on met1 (pair - RA/RB - XRT1 - XRT2 - XSWT)
    foreach {xa xb} {151.2 153.6 161.5 163.0 165.2 166.7 178.4 180.0} {
        gto::r metal1 $xa [expr {$Yc-0.3}] $xb [expr {$Yc+0.3}]
    }
    # vtf: tp and tn channel lines joined (met2)
    gto::r metal2 185.8 [expr {$Yc-27.0}] 186.8 [expr {$Yc+27.0}]
    foreach s {1 -1} { gto::via 2 185.8 [expr {$Yc+$s*26.1}] 186.8 [expr {$Yc+$s*26.9}] }
    # vss: switch ring to the right spine (met3), which holds the XCT bottom plates
    gto::r metal1 184.0 [expr {$Yc-0.3}] [expr {$W-0.5}] [expr {$Yc+0.3}]
    gto::stack 1 3 214.7 [expr {$Yc-0.3}] 216.3 [expr {$Yc+0.3}]
    gto::r metal3 214.5 $::YN [expr {$W-0.5}] $::YP

    # --- fixed MIMs XCF1 (top tp, above the axis) and XCF2 (top tn, below): top plates by met4
    # tabs into their own bus, bottom plates by met3 + via3 into the other bus
    # inner edges 4.15 um off the axis, where the tabs reach
    set hl [expr {[dict get [lrange [dict get $gto::T cf] 1 end] l] / 2.0}]
    gto::dev XCF1 cf $xf [expr {$Yc+4.15+$hl}]
    gto::dev XCF2 cf $xf [expr {$Yc-4.15-$hl}]
    foreach s {1 -1} {
        gto::r metal4 [expr {$xf-6.0}] [expr {$Yc+$s*3.0}] [expr {$xf+6.0}] [expr {$Yc+$s*4.345}]
    }
    gto::r metal3 [expr {$xf-9.78}] [expr {$Yc-4.0}] [expr {$xf-7.5}] [expr {$Yc+2.8}]
    gto::via 3 [expr {$xf-9.6}] [expr {$Yc+2.05}] [expr {$xf-7.7}] [expr {$Yc+2.65}]
    gto::r metal3 [expr {$xf+7.5}] [expr {$Yc+4.0}] [expr {$xf+9.78}] [expr {$Yc-2.75}]
    gto::via 3 [expr {$xf+7.7}] [expr {$Yc-2.05}] [expr {$xf+9.6}] [expr {$Yc-2.65}]

    # --- ports: met2 strips to the bottom edge, met3 lines into the centre row; vbv and vbs
    # pass under the tp straps, vtune and en under the tn straps (both tank nodes alike)
    foreach {x top yl xe} [list 2 -15.5 -16 [expr {$xt1+0.3}]  7 -17.5 -18 185.2 \
                                12 14.5 14 [expr {$c4+0.3}]  17 12.5 12 [expr {$c2+0.3}]  22 0.5 0 32.5] {
        gto::r metal2 $x 0 [expr {$x+2}] [expr {$Yc+$top}]
        gto::r metal3 $x [expr {$Yc+$yl-0.5}] $xe [expr {$Yc+$yl+0.5}]
        gto::via 2 [expr {$x+0.1}] [expr {$Yc+$yl-0.4}] [expr {$x+1.9}] [expr {$Yc+$yl+0.4}]
    }
    gto::r metal2 27 0 29 [expr {$::YP-19.6}]
    gto::via 2 31.55 [expr {$Yc-0.4}] 32.45 [expr {$Yc+0.4}]

    # --- labels: ports and inner nets
    gto::lab tp metal5 1.0 [expr {$::YP-1.0}] 3.0 [expr {$::YP+1.0}] 1
    gto::lab tn metal5 1.0 [expr {$::YN-1.0}] 3.0 [expr {$::YN+1.0}] 2
    set k 3
    foreach {n x} {vtune 2 vbn 22 vbv 17 vbs 12 en 7 vss 27} {
        gto::lab $n metal2 $x 0.5 [expr {$x+2}] 1.5 $k
        incr k
    }
    gto::lab cs metal3 100.0 [expr {$Yc-0.5}] 102.0 [expr {$Yc+0.5}]
    gto::lab vtf metal3 100.0 [expr {$Yc+26.0}] 102.0 [expr {$Yc+27.0}]
    gto::lab rtb metal3 181.5 [expr {$Yc+3.0}] 182.5 [expr {$Yc+4.0}]

    # --- check and save (with the generated device cells)
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    puts "gt_osc: DRC errors $n"
    if {$n > 0} { foreach {why boxes} [drc listall why] { puts "  [llength $boxes] x $why" } }
    eval [list writeall force gt_osc] [cellname list children gt_osc]
    snap $oldsnap
    return $n
}
