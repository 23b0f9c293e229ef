# gt_core layout
# Magic script (make layout, run in build/layout): core 1 | coupler | core 2, core 2 the same
# gt_osc cell mirrored about the coupler's axis, then the bias rails below and the ports.
#   gt_osc      217.0 x 138.9 um, tank bars (met5) at y = 125 (tp) and 15 (tn), ports at its foot
#   gt_coupler   96.0 wide, drawn with its tank ports at 162 / 52 and lowered by 37 um to meet them
#   rails (met3) under the cells, one a shared net; each cell's port strip (met2) drops to its rail

set here [file dirname [file normalize [info script]]]
source [file join $here gt_osc.tcl]
source [file join $here gt_coupler.tcl]

# --- floor plan (um)
set W_OSC 217.0
set W_CPL 96.0
set W_ALL [expr {2*$W_OSC + $W_CPL}]
set Y_CPL -37.0                 ;# coupler's origin: its 162 / 52 meets the cores' 125 / 15
set Y_TP 125.0
set Y_TN 15.0
# rails: net {centre width}, top to bottom
set rails {vss {-43 6} vbn {-49 2} vbv {-53 2} vbs {-57 2} rangei {-61 2} rangeb {-65 2}
           vdd {-69 2}}
set Y_PIN -72.0                 ;# vtune pins end here
# port strips: core 1 x (left edge of 2 um met2), coupler x centre (local)
set osc_pins {vtune 2 en 7 vbs 12 vbv 17 vbn 22 vss 27}
set cpl_pins {rangei 38 vdd 43 vss 48 vbs 53 rangeb 58}
# schematic port order (design/gt_core.spice)
set ports {t1p t1n t2p t2n vtune1 vtune2 vbn vbv vbs rangei rangeb vdd vss}

proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
# met2 strip onto a met3 rail: via2 over the overlap, kept 0.15 inside both metals
proc drop {x1 x2 ytop yrail wrail} {
    set yb [expr {$yrail - $wrail/2.0}]
    rect metal2 $x1 $ytop $x2 $yb
    rect via2 [expr {$x1+0.15}] [expr {$yb+0.15}] [expr {$x2-0.15}] [expr {$yb+$wrail-0.15}]
}

# --- the blocks
set n_osc [gt_osc_draw]
set ::YP 162.0
set ::YN 52.0
set n_cpl [gt_coupler_draw]

load gt_core -silent
select top cell
select area; delete; select clear
box 0 0 0 0
getcell gt_osc
identify X1
box [um [expr {$W_OSC + $W_CPL}]] 0 [um [expr {$W_OSC + $W_CPL}]] 0
getcell gt_osc
identify X2
select cell X2
sideways
box [um $W_OSC] [um $Y_CPL] [um $W_OSC] [um $Y_CPL]
getcell gt_coupler
identify XC
select clear

# --- tank joints: the bars abut at both coupler edges; a short overlap on met5 makes sure
foreach x [list $W_OSC [expr {$W_OSC + $W_CPL}]] {
    foreach y [list $Y_TP $Y_TN] { rect metal5 [expr {$x-2}] [expr {$y-3}] [expr {$x+2}] [expr {$y+3}] }
}

# --- rails and drops
dict for {net r} $rails {
    lassign $r yc w
    rect metal3 0 [expr {$yc-$w/2.0}] $W_ALL [expr {$yc+$w/2.0}]
}
dict for {net x} $osc_pins {
    foreach {core xl} [list 1 $x 2 [expr {$W_ALL - $x - 2}]] {
        if {$net eq "vtune"} {
            rect metal2 $xl 0 [expr {$xl+2}] $Y_PIN
            continue
        }
        # the divider switch's gate (the core's en) runs on vbs
        lassign [dict get $rails [expr {$net eq "en" ? "vbs" : $net}]] yc w
        drop $xl [expr {$xl+2}] 0 $yc $w
    }
}
dict for {net xc} $cpl_pins {
    set x [expr {$W_OSC + $xc}]
    lassign [dict get $rails $net] yc w
    drop [expr {$x-1}] [expr {$x+1}] $Y_CPL $yc $w
}

# --- ports, labelled on metal in this cell, numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2     ;# the label's own metal, in this cell
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}
pin t1p metal5 0 [expr {$Y_TP-3}] 2 [expr {$Y_TP+3}]
pin t1n metal5 0 [expr {$Y_TN-3}] 2 [expr {$Y_TN+3}]
pin t2p metal5 [expr {$W_ALL-2}] [expr {$Y_TP-3}] $W_ALL [expr {$Y_TP+3}]
pin t2n metal5 [expr {$W_ALL-2}] [expr {$Y_TN-3}] $W_ALL [expr {$Y_TN+3}]
pin vtune1 metal2 2 $Y_PIN 4 [expr {$Y_PIN+2}]
pin vtune2 metal2 [expr {$W_ALL-4}] $Y_PIN [expr {$W_ALL-2}] [expr {$Y_PIN+2}]
dict for {net r} $rails {
    lassign $r yc w
    pin $net metal3 [expr {$W_ALL/2.0 - 1}] [expr {$yc-$w/2.0}] [expr {$W_ALL/2.0 + 1}] [expr {$yc+$w/2.0}]
}

# --- extraction (capacitance only, flat), as the sign-off's; merged by layout/merge.py next.
# Before the full DRC check, after which Magic 8.3 loses the poly resistors' marker.
select top cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o gt_core.pex.spice

# --- check and write
select top cell
drc style drc(full)
drc check
drc catchup
set n_top [drc list count total]
if {$n_top eq ""} { set n_top 0 }
# after a full check Magic 8.3 writes GDS without the poly resistor marker: back to the default
drc style drc(fast)
drc check
drc catchup
set n [expr {$n_osc + $n_cpl + $n_top}]
puts "gt_core: DRC $n"
save gt_core
gds write gt_core.gds

quit -noprompt
