# gt_coupler layout
# Magic script: defines gt_coupler_draw, run from layout/gt_core.tcl in build/layout.
# Floor plan (x mirror-symmetric about XC; the n path is the p path mirrored about y):
#   ap | Rf/2 | Cs (2 units) | TG with its bias resistors      | Cs | Rf/2 | bp    at y = YP
#   Rw block (dummy, Rw p, Rw n, dummy) in the middle band                 at y = (YP+YN)/2
#   an | ... the same, upside down ...                               | bn    at y = YN
#   gate-drive decaps and the bottom ports below the n path.
# A vertical m3 spine on XC carries rangei vdd vss vbs rangeb to both switches.

# --- devices (sizes as in design/gt_coupler.spice)
set gtc(rw_l)   6.64    ;# Rw, res_high_po w=2.85
set gtc(rf_l)   0.7     ;# Rf/2, res_high_po w=5.73
set gtc(rf_nx)  2       ;# Rf/2: units in parallel, one ring
set gtc(rf_py)  6.21    ;# their pitch (w + 0.48)
set gtc(rb_l)   10      ;# bias resistor, res_high_po w=0.35
set gtc(rg_l)   20      ;# sets where the gate risers meet their m2 jogs
set gtc(cs_w)   22.35   ;# Cs: two MIM units, stacked
set gtc(cd_w)   22.35   ;# gate-drive decap: one MIM unit
set gtc(tn_nf)  10      ;# TG nfet: two mirrored halves of 10 x 2 um, L = 0.15
set gtc(tp_nf)  20      ;# TG pfet: two mirrored halves of 20 x 2 um, L = 0.15

# --- floor plan (um)
set gtc(xc)     48.0    ;# centre line; cell width 2*xc
set gtc(cs_dx)  26.0    ;# Cs centre from xc
set gtc(rf_dx)  43.2    ;# Rf/2 centre from xc
set gtc(tp_dy)  19.5    ;# TG pfet row from the path's y (outward)
set gtc(tn_dy)  13.0    ;# TG nfet row
set gtc(rb_top) 9.5     ;# bias resistors' outer end
set gtc(rb_dx)  6.0     ;# bias resistors from xc
set gtc(rg_top) 6.0     ;# gate risers' reach
set gtc(rg_dx)  9.0     ;# gate risers from xc (nfet gate left, pfet gate right)
set gtc(col)    12.3    ;# inner edge of the x/y collectors (m3)
set gtc(cd_dx)  16.0    ;# decaps from xc
set gtc(pitch)  0.48    ;# MOS finger pitch at L = 0.15

# spine lines (0.8 um m3) and bottom ports (2 um m2): x from xc, port jog height
array set gtc_sp {rangei -2.4 vdd -1.2 vss 0 vbs 1.2 rangeb 2.4}
array set gtc_pt {rangei {-10 5.0} vdd {-5 3.4} vss {0 0} vbs {5 3.4} rangeb {10 5.0}}

# --- small drawing procs
proc gtc_g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc gtc_rect {layer x1 y1 x2 y2} {
    set xa [gtc_g [expr {min($x1,$x2)}]]; set xb [gtc_g [expr {max($x1,$x2)}]]
    set ya [gtc_g [expr {min($y1,$y2)}]]; set yb [gtc_g [expr {max($y1,$y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via stack from metal lo to metal hi over a rectangle (vias shrunk to their enclosures)
proc gtc_stack {x1 y1 x2 y2 lo hi} {
    set xa [gtc_g [expr {min($x1,$x2)}]]; set xb [gtc_g [expr {max($x1,$x2)}]]
    set ya [gtc_g [expr {min($y1,$y2)}]]; set yb [gtc_g [expr {max($y1,$y2)}]]
    for {set m $lo} {$m <= $hi} {incr m} { gtc_rect metal$m $xa $ya $xb $yb }
    set horiz [expr {($xb - $xa) >= ($yb - $ya)}]
    for {set m $lo} {$m < $hi} {incr m} {
        # long-side and short-side margins of via m
        switch $m {
            1 {set ml 0.03;  set ms 0.03}
            2 {set ml 0.045; set ms 0.025}
            3 {set ml 0.03;  set ms 0.01}
            4 {set ml 0.12;  set ms 0.12}
        }
        if {min($xb - $xa, $yb - $ya) > 1.4} {set ml [expr {max($ml,0.12)}]; set ms $ml}
        if {$horiz} {set dx $ml; set dy $ms} else {set dx $ms; set dy $ml}
        gtc_rect via$m [expr {$xa+$dx}] [expr {$ya+$dy}] [expr {$xb-$dx}] [expr {$yb-$dy}]
    }
}

# place a kit device centred on (x, y); orient: Magic commands (rotate 90, sideways); returns its bbox
proc gtc_place {gen name params x y {orient {}}} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gen $name {*}$params
    select cell $name
    foreach o $orient { eval $o }
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]
    set dx [gtc_g [expr {$x - $cx}]]; set dy [gtc_g [expr {$y - $cy}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

proc gtc_label {name layer x1 y1 x2 y2 {port 0}} {
    gtc_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port > 0} { port make $port }
}

proc gtc_spx {n} { global gtc gtc_sp; return [expr {$gtc(xc) + $gtc_sp($n)}] }
# m3 spine line of net n from y1 to y2
proc gtc_spine {n y1 y2} {
    set x [gtc_spx $n]
    gtc_rect metal3 [expr {$x-0.4}] $y1 [expr {$x+0.4}] $y2
}
# m1 -> m3 drop at x onto an m1 line centred at y
proc gtc_drop {x y} {
    gtc_stack [expr {$x-0.3}] [expr {$y-0.165}] [expr {$x+0.3}] [expr {$y+0.165}] 1 3
}

# vertical 0.35 um resistor centred at (x, yc); pads m1 -> m(hi); returns the pads' centres {outer inner}
proc gtc_res035 {name l x yc s hi} {
    gtc_place sky130_fd_pr__res_high_po_0p35 $name [list l $l viagt 100 viagb 100] $x $yc
    set hb [expr {$l/2.0 + 2.91}]
    set po [expr {$hb - 0.86}]; set pi [expr {$po - 2.105}]
    foreach sy {1 -1} {
        gtc_rect metal1 [expr {$x-0.25}] [expr {$yc + $sy*$pi}] [expr {$x+0.25}] [expr {$yc + $sy*$po}]
        gtc_stack [expr {$x-0.2}] [expr {$yc + $sy*($pi+0.05)}] [expr {$x+0.2}] [expr {$yc + $sy*($po-0.05)}] 1 $hi
    }
    return [list [expr {$yc + $s*($pi+$po)/2.0}] [expr {$yc - $s*($pi+$po)/2.0}]]
}

# guard-ring lines (outer ends) of a resistor pair at xc +- dx, joined on m1 and tied to vss
proc gtc_ringtie {top dx y0 s} {
    global gtc
    set y [expr {$y0 + $s*($top - 0.265)}]
    gtc_rect metal1 [expr {$gtc(xc) - $dx - 0.5}] [expr {$y-0.115}] [expr {$gtc(xc) + $dx + 0.5}] [expr {$y+0.115}]
    gtc_drop [gtc_spx vss] $y
}

# --- one row of the switch: two mirrored MOS halves on the centre line, at row yc.
# Strips of the left half: even = xn, odd = yn; right half (mirrored): the reverse, so xn and yn
# see the same junctions. xn bar (m2) runs to the left collector, yn bar to the right one.
# Gate bars above and below the fingers; gx: where the gate resistor's riser drops onto them.
proc gtc_tgrow {gen nf yc s tag xn yn gx rail ring} {
    global gtc
    set xc $gtc(xc); set p $gtc(pitch)
    set d [expr {1.53 + ($nf - 4) * $p / 2.0}]   ;# half pitch of the pair (shared guard ring)
    set prm [list w 2 l 0.15 nf $nf viagt 90 viagb 90]
    gtc_place $gen ${tag}L $prm [expr {$xc - $d}] $yc
    gtc_place $gen ${tag}R $prm [expr {$xc + $d}] $yc {sideways}
    set xb1 [expr {$yc - $s*0.95}]; set xb2 [expr {$yc - $s*0.15}]
    set yb1 [expr {$yc + $s*0.15}]; set yb2 [expr {$yc + $s*0.95}]
    set xv1 [expr {$yc - $s*0.92}]; set xv2 [expr {$yc - $s*0.18}]
    set yv1 [expr {$yc + $s*0.18}]; set yv2 [expr {$yc + $s*0.92}]
    set xmin 1e9; set xmax -1e9
    foreach {dx par} [list [expr {$xc - $d}] 0 [expr {$xc + $d}] 1] {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$dx + ($k - $nf/2.0) * $p}]
            if {($k % 2) == $par} {set v1 $xv1; set v2 $xv2} else {set v1 $yv1; set v2 $yv2}
            gtc_rect metal1 [expr {$x-0.13}] [expr {min($v1,$v2)-0.03}] [expr {$x+0.13}] [expr {max($v1,$v2)+0.03}]
            gtc_rect via1 [expr {$x-0.13}] $v1 [expr {$x+0.13}] $v2
            set xmin [expr {min($xmin,$x)}]; set xmax [expr {max($xmax,$x)}]
        }
    }
    set c1 [expr {$xc - $gtc(col) - 1.6}]; set c2 [expr {$xc + $gtc(col) + 1.6}]
    gtc_rect metal2 $c1 $xb1 [expr {$xmax - $p + 0.16}] $xb2
    gtc_rect metal2 [expr {$xmin + $p - 0.16}] $yb1 $c2 $yb2
    gtc_stack $c1 $xb1 [expr {$xc - $gtc(col) - 0.2}] $xb2 2 3
    gtc_stack [expr {$xc + $gtc(col) + 0.2}] $yb1 $c2 $yb2 2 3
    foreach sg {1 -1} {
        gtc_rect metal1 [expr {min($xmin - 0.1, $gx - 0.3)}] [expr {$yc + $sg*1.16}] \
                        [expr {max($xmax + 0.1, $gx + 0.3)}] [expr {$yc + $sg*1.47}]
        gtc_drop $gx [expr {$yc + $sg*1.305}]
        # guard ring (tap) lines joined across the pair, tied to the spine
        gtc_rect metal1 [expr {$xc - 2*$d}] [expr {$yc + $sg*$ring - 0.115}] \
                        [expr {$xc + 2*$d}] [expr {$yc + $sg*$ring + 0.115}]
        gtc_drop [gtc_spx $rail] [expr {$yc + $sg*$ring}]
    }
}

# --- one fine path, centred at y0; s = 1 for p, -1 for n (mirrored in y)
proc gtc_path {y0 s a b r1 r2 x y} {
    global gtc
    set xc $gtc(xc)
    # Rf/2 (horizontal): outer pad to the tank port (m5), inner pad to the Cs top plate (m4)
    foreach {sx rn nm} [list -1 $r1 X${a}f 1 $r2 X${b}f] {
        set rx [expr {$xc + $sx*$gtc(rf_dx)}]
        set bb [gtc_place sky130_fd_pr__res_high_po_5p73 $nm [list l $gtc(rf_l) nx $gtc(rf_nx) viagl 100 viagr 100] $rx $y0 {{rotate 90}}]
        set ho [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0 - 0.89}]
        set hi [expr {$ho - 2.045}]
        # pads across every unit's contacts: the units in parallel
        set hp [expr {2.845 + ($gtc(rf_nx) - 1) * $gtc(rf_py) / 2.0}]
        gtc_stack [expr {$rx + $sx*$ho}] [expr {$y0-$hp}] [expr {$rx + $sx*$hi}] [expr {$y0+$hp}] 1 5
        gtc_stack [expr {$rx - $sx*$hi}] [expr {$y0-$hp}] [expr {$rx - $sx*$ho}] [expr {$y0+$hp}] 1 4
        gtc_rect metal5 [expr {$xc + $sx*$xc}] [expr {$y0-3}] [expr {$rx + $sx*$hi}] [expr {$y0+3}]
        set cx [expr {$xc + $sx*$gtc(cs_dx)}]
        gtc_label $rn metal4 [expr {$rx - $sx*$hi}] [expr {$y0-2.845}] \
                  [expr {$cx + $sx*9.7}] [expr {$y0+2.845}]
    }
    # Rf/2 guard rings: tied to vss by an m1 line just inside the band
    set yt [expr {$y0 - $s*($gtc(cs_w) + 2.25)}]
    gtc_rect metal1 [expr {$xc - $gtc(rf_dx) - 0.3}] [expr {$yt-0.15}] [expr {$xc + $gtc(rf_dx) + 0.3}] [expr {$yt+0.15}]
    foreach sx {-1 1} {
        set rx [expr {$xc + $sx*$gtc(rf_dx)}]
        gtc_rect metal1 [expr {$rx-0.3}] $yt [expr {$rx+0.3}] [expr {$y0 - $s*(3.43 + ($gtc(rf_nx) - 1) * $gtc(rf_py) / 2.0)}]
    }
    gtc_drop [gtc_spx vss] $yt
    # Cs: two stacked units each side, bottom-plate contact facing the switch
    set prm [list w $gtc(cs_w) l $gtc(cs_w) ny 2]
    set hw [expr {$gtc(cs_w)/2.0 + 0.93}]
    gtc_place sky130_fd_pr__cap_mim_m3_1 X${x}c $prm [expr {$xc - $gtc(cs_dx)}] $y0
    gtc_place sky130_fd_pr__cap_mim_m3_1 X${y}c $prm [expr {$xc + $gtc(cs_dx)}] $y0 {sideways}
    # collectors (m3): join both bottom plates, take the switch and the bias resistor
    set hh [expr {$gtc(cs_w) + 1.0}]
    gtc_label $x metal3 [expr {$xc - $gtc(cs_dx) + $hw - 0.1}] [expr {$y0-$hh}] \
              [expr {$xc - $gtc(col)}] [expr {$y0+$hh}]
    gtc_label $y metal3 [expr {$xc + $gtc(cs_dx) - $hw + 0.1}] [expr {$y0-$hh}] \
              [expr {$xc + $gtc(col)}] [expr {$y0+$hh}]
    # gate drives: nfet gate (left) on rangei, pfet gate (right) on rangeb; a riser (m3) from each
    # gate bar down to an m2 jog onto its spine line (no gate resistor: see design/gt_coupler.spice)
    set yg [expr {$y0 + $s*($gtc(rg_top) - $gtc(rg_l)/2.0 - 2.91)}]
    set yi [expr {$yg - $s*($gtc(rg_l)/2.0 + 2.91 - 0.86 - 2.105/2.0)}]
    set ygi $yi
    foreach {sx drive top} [list -1 rangei $gtc(tn_dy) 1 rangeb $gtc(tp_dy)] {
        set rx [expr {$xc + $sx*$gtc(rg_dx)}]
        gtc_rect metal3 [expr {$rx-0.2}] [expr {$yi-0.4}] [expr {$rx+0.2}] [expr {$y0 + $s*($top + 1.47)}]
        gtc_stack [expr {$rx-0.2}] [expr {$yi-0.4}] [expr {$rx+0.2}] [expr {$yi+0.4}] 2 3
        set xd [gtc_spx $drive]
        gtc_rect metal2 $rx [expr {$yi-0.4}] $xd [expr {$yi+0.4}]
        gtc_stack [expr {$xd-0.3}] [expr {$yi-0.4}] [expr {$xd+0.3}] [expr {$yi+0.4}] 2 3
    }
    # switch: pfet row (outer), nfet row
    gtc_tgrow sky130_fd_pr__pfet_01v8 $gtc(tp_nf) [expr {$y0 + $s*$gtc(tp_dy)}] $s X${x}tp $x $y \
        [expr {$xc + $gtc(rg_dx)}] vdd 1.83
    gtc_tgrow sky130_fd_pr__nfet_01v8 $gtc(tn_nf) [expr {$y0 + $s*$gtc(tn_dy)}] $s X${x}tn $x $y \
        [expr {$xc - $gtc(rg_dx)}] vss 1.785
    # bias resistors (vertical): outer ends to the collectors, inner ends to vbs
    set yc [expr {$y0 + $s*($gtc(rb_top) - $gtc(rb_l)/2.0 - 2.91)}]
    foreach {sx nm} [list -1 X${x}b 1 X${y}b] {
        set rx [expr {$xc + $sx*$gtc(rb_dx)}]
        lassign [gtc_res035 $nm $gtc(rb_l) $rx $yc $s 2] yo yi
        set xe [expr {$xc + $sx*($gtc(col) + 1.6)}]
        gtc_rect metal2 [expr {$rx - $sx*0.2}] [expr {$yo-0.4}] $xe [expr {$yo+0.4}]
        gtc_stack [expr {$xc + $sx*($gtc(col) + 0.2)}] [expr {$yo-0.4}] $xe [expr {$yo+0.4}] 2 3
    }
    gtc_ringtie $gtc(rb_top) $gtc(rb_dx) $y0 $s
    gtc_rect metal2 [expr {$xc - $gtc(rb_dx) - 0.2}] [expr {$yi-0.4}] [expr {$xc + $gtc(rb_dx) + 0.2}] [expr {$yi+0.4}]
    set xv [gtc_spx vbs]
    gtc_stack [expr {$xv-0.3}] [expr {$yi-0.4}] [expr {$xv+0.3}] [expr {$yi+0.4}] 2 3
    # where each spine line must reach in this path
    return [dict create vdd [expr {$y0 + $s*($gtc(tp_dy) + 2.0)}] vss [expr {$y0 + $s*($gtc(tn_dy) + 1.95)}] \
                vbs [expr {$yi + $s*0.4}] rangei [expr {$ygi + $s*0.4}]]
}

proc gt_coupler_draw {} {
    global gtc gtc_sp gtc_pt
    if {![info exists ::YP]} {set ::YP 170}
    if {![info exists ::YN]} {set ::YN 50}
    set yp $::YP; set yn $::YN; set ym [expr {($yp + $yn) / 2.0}]
    set xc $gtc(xc); set w [expr {2*$xc}]
    # the decaps sit below the n path, and the Rw runs between the paths
    if {$yn < 51 || $yp - $yn < 70} { error "gt_coupler: needs YN >= 51 and YP - YN >= 70 (got $yp, $yn)" }

    load gt_coupler -silent
    select top cell
    select area; delete; select clear

    # --- the two fine paths
    set ep [gtc_path $yp 1 ap bp rp1 rp2 xp yp]
    gtc_path $yn -1 an bn rn1 rn2 xn yn

    # --- wide path: Rw p and Rw n side by side with dummies, horizontal, in one ring
    set prm [list l $gtc(rw_l) nx 4 viagl 100 viagr 100]
    set bb [gtc_place sky130_fd_pr__res_high_po_2p85 XRW $prm $xc $ym {{rotate 90}}]
    set ho [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0 - 0.89}]
    set hi [expr {$ho - 2.045}]
    foreach dy {1.665 -1.665} {
        set y [expr {$ym + $dy}]
        foreach sx {-1 1} {
            gtc_stack [expr {$xc + $sx*$ho}] [expr {$y-1.405}] [expr {$xc + $sx*$hi}] [expr {$y+1.405}] 1 4
            gtc_stack [expr {$xc + $sx*$ho}] [expr {$y-0.8}] [expr {$xc + $sx*$hi}] [expr {$y+0.8}] 4 5
            # m5 run to the trunk at the cell edge
            gtc_rect metal5 [expr {$xc + $sx*$xc}] [expr {$y-0.8}] [expr {$xc + $sx*$hi}] [expr {$y+0.8}]
        }
    }
    foreach {x1 x2} [list 0 3 [expr {$w-3}] $w] {
        gtc_rect metal5 $x1 [expr {$ym+0.865}] $x2 $yp
        gtc_rect metal5 $x1 [expr {$ym-0.865}] $x2 $yn
    }
    # dummies: both ends to the ring (vss)
    foreach sy {1 -1} {
        foreach sx {1 -1} {
            gtc_rect metal1 [expr {$xc + $sx*$hi}] [expr {$ym + $sy*4.495}] \
                            [expr {$xc + $sx*$ho}] [expr {$ym + $sy*7.0}]
        }
        gtc_drop $xc [expr {$ym + $sy*6.985}]
    }

    # --- gate-drive decaps (top plates rangei, rangeb; bottom plates vss), below the n path
    set yd [expr {0.6 + $gtc(cd_w)/2.0 + 0.2}]
    set hc [expr {$gtc(cd_w)/2.0 + 0.2}]
    set prm [list w $gtc(cd_w) l $gtc(cd_w)]
    foreach {sx nm net or} {-1 XCDI rangei {} 1 XCDB rangeb sideways} {
        set cx [expr {$xc + $sx*$gtc(cd_dx)}]
        gtc_place sky130_fd_pr__cap_mim_m3_1 $nm $prm $cx $yd $or
        # top plate (m4) up and over to the spine
        set xt [expr {$cx + $sx*0.73}]
        gtc_rect metal4 [expr {$xt-0.5}] [expr {$yd+$hc-1.0}] [expr {$xt+0.5}] [expr {$yd+$hc+1.6}]
        gtc_rect metal4 [expr {$xt-0.5}] [expr {$yd+$hc+0.8}] [gtc_spx $net] [expr {$yd+$hc+1.6}]
        set xs [gtc_spx $net]
        gtc_stack [expr {$xs-0.35}] [expr {$yd+$hc+0.8}] [expr {$xs+0.35}] [expr {$yd+$hc+1.6}] 3 4
    }
    # bottom plates: m4 across the spine, down to vss
    set xb [expr {$gtc(cd_w)/2.0 + 0.93 - 0.5}]
    gtc_rect metal4 [expr {$xc - $gtc(cd_dx) + $xb}] [expr {$yd-0.5}] [expr {$xc + $gtc(cd_dx) - $xb}] [expr {$yd+0.5}]
    gtc_stack [expr {$xc-0.35}] [expr {$yd-0.5}] [expr {$xc+0.35}] [expr {$yd+0.5}] 3 4

    # --- spine: from the bottom ports through the n path and the band to the p path
    foreach n {rangei vdd vss vbs rangeb} {
        set k [expr {$n eq "rangeb" ? "rangei" : $n}]
        lassign $gtc_pt($n) dx yj
        set y0 [expr {$n eq "vss" ? 1.2 : $yj - 0.4}]
        gtc_spine $n $y0 [dict get $ep $k]
        # bottom port (m2, 2 um wide, to y = 0), jogged on m2 to its spine line
        set xp [expr {$xc + $dx}]; set xs [gtc_spx $n]
        set yt [expr {$n eq "vss" ? 2.2 : $yj + 0.4}]
        gtc_rect metal2 [expr {$xp-1}] 0 [expr {$xp+1}] $yt
        set prect($n) [list metal2 [expr {$xp-1}] 0 [expr {$xp+1}] $yt]
        if {$n ne "vss"} {
            gtc_rect metal2 $xp [expr {$yj-0.4}] [expr {$xs + ($dx > 0 ? 0.3 : -0.3)}] [expr {$yj+0.4}]
            gtc_stack [expr {$xs-0.3}] [expr {$yj-0.4}] [expr {$xs+0.3}] [expr {$yj+0.4}] 2 3
        } else {
            gtc_stack [expr {$xs-0.3}] 1.3 [expr {$xs+0.3}] 2.1 2 3
        }
    }

    # --- tank ports (m5, 6 um, at the edges), then port order as in the schematic
    foreach {n x1 x2 y} [list ap 0 3 $yp an 0 3 $yn bp [expr {$w-3}] $w $yp bn [expr {$w-3}] $w $yn] {
        set prect($n) [list metal5 $x1 [expr {$y-3}] $x2 [expr {$y+3}]]
    }
    set i 0
    foreach n {ap an bp bn rangei rangeb vbs vdd vss} {
        gtc_label $n {*}$prect($n) [incr i]
    }

    # --- check and save
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "gt_coupler: DRC errors = $n"
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes]) first at [lindex $boxes 0]"
    }
    # back to the default style: after a drc(full) check, Magic 8.3 writes GDS without RPM (86/20),
    # and the high-po resistors would extract as res_generic_po
    drc style drc(fast)
    drc check
    drc catchup
    writeall force gt_coupler {*}[cellname list children gt_coupler]
    return $n
}
