# ---------------------------------------------------------------------------
# vco_core.tcl  layout of the cross-coupled core and tail
# ---------------------------------------------------------------------------

box 0 0 0 0
load vco_core -silent

# ---------------------------------------------------------------------------
# Device sizes (width per finger, fingers)
# ---------------------------------------------------------------------------

set pair_w    5.0    ;# XM1, XM2 40u in 8 fingers
set pair_l    0.13   ;# minimum length for gm
set pair_nf   4      ;# fingers in each half of the quad
set dummy_nf  2      ;# shorted dummies at the row ends
set tail_w    4.0    ;# XM3 60u in 15 fingers, one bias unit a finger
set tail_l    0.26   ;# bias unit length, as in the mirror
set tail_nf   15     ;# 15 units for the tail current
set keep_nf   1      ;# XM5 one tail unit
set switch_w  3.2    ;# XM4 48u in 15 fingers, as the bias copies
set switch_l  0.13   ;# minimum length for the least drop
set switch_nf 15

# ---------------------------------------------------------------------------
# Placement and wiring rules
# ---------------------------------------------------------------------------

set gap        0.6   ;# between devices in a row
set strap_w    0.4   ;# Metal3 straps across the fingers
set strap_off  1.4   ;# tank straps above and below the pair's vss strap
set tank_w     2.0   ;# TopMetal1 tank and ct lines
set ring_w     0.6   ;# substrate tie ring
set ring_in    9.0   ;# ring inner edge from the axis

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One minimum cut, centred. The caller paints the metal around it, because
# Magic may place the cut of a larger via box off centre.
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 to TopMetal1 over a 1.2 um landing
proc stack {x y} {
    foreach layer {m3 m4 m5} {
        rect $layer [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
    foreach dx {-0.205 0.205} {
        foreach dy {-0.205 0.205} {
            cut via3 [expr {$x + $dx}] [expr {$y + $dy}]
            cut via4 [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Finger pitch and strip positions of the generated devices, strips counted
# from the left. The generator names the even strips drains, but either side
# of a finger can be wired as its source.
proc pitch {l} { expr {$l + 0.38} }
proc nmos_width {nf l} { expr {0.3 + $nf * [pitch $l]} }
proc pmos_width {nf l} { expr {1.02 + $nf * [pitch $l]} }
proc nmos_strip {x0 i l} { expr {$x0 + 0.15 + $i * [pitch $l]} }
proc pmos_strip {x0 i l} { expr {$x0 + 0.51 + $i * [pitch $l]} }

proc place {kind name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name {*}$args
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# Switch at the bottom, tail and keep-alive unit above it, the quad above
# them, and tankp, ct, tankn leaving at the top edge for the coil.

set switch_width [pmos_width $switch_nf $switch_l]
set switch_height [expr {$switch_w + 1.18}]
set tail_width [pmos_width $tail_nf $tail_l]
set tail_height [expr {$tail_w + 1.18}]

set switch_x [expr {-$switch_width / 2.0}]
set switch_y 0.0
set tail_x [expr {-$tail_width / 2.0}]
set tail_y [expr {$switch_height + $gap}]
set keep_x [expr {$tail_x + $tail_width + $gap}]

set unit_width [nmos_width $pair_nf $pair_l]
set dummy_width [nmos_width $dummy_nf $pair_l]
set pair_height [expr {$pair_w + 0.74}]
set pair_y [expr {$tail_y + $tail_height + 1.8}]
set pair_mid [expr {$pair_y + $pair_height / 2.0}]

set row_width [expr {2 * $dummy_width + 4 * $unit_width + 5 * $gap}]
set x [expr {-$row_width / 2.0}]
set pair_order {dummy a b b a dummy}
set pair_x {}
foreach kind $pair_order {
    lappend pair_x $x
    set x [expr {$x + ($kind eq "dummy" ? $dummy_width : $unit_width) + $gap}]
}

# tank lines over the outer halves, mirrored about the axis
set tank_x [expr {-([lindex $pair_x 1] + $unit_width / 2.0)}]

set bottom [expr {$switch_y - 2.1}]
set top [expr {$pair_y + $pair_height + 1.4}]
set edge [expr {$ring_in + $ring_w}]

# ---------------------------------------------------------------------------
# Cross-coupled quad
# ---------------------------------------------------------------------------
# XM1 halves (a) sit outside, XM2 halves (b) inside, so the pair shares one
# centroid on the axis. Drains of a go to the upper strap (tankp), drains of
# b to the lower one (tankn). Each gate is fed from the bar nearest its strap,
# so both tank nets carry the same stub length.

set tankp_y [expr {$pair_mid + $strap_off}]
set tankn_y [expr {$pair_mid - $strap_off}]
set bar_low [expr {$pair_y + 0.15}]
set bar_high [expr {$pair_y + $pair_height - 0.15}]

set count(a) 0
set count(b) 0
set count(dummy) 0
foreach kind $pair_order x0 $pair_x {
    if {$kind eq "dummy"} {
        set nf $dummy_nf
        set name xdummy[incr count(dummy)]
    } else {
        set nf $pair_nf
        set name [expr {$kind eq "a" ? "xm1" : "xm2"}][incr count($kind)]
    }
    place sg13_lv_nmos $name $x0 $pair_y w $pair_w l $pair_l nf $nf guard 0 conn_gates 1

    # The outer and centre strips are wired as sources, so every half is
    # bounded by vss and each tank net has only the two shared inner strips.
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [nmos_strip $x0 $i $pair_l]
        if {$i % 2 == 0 || $kind eq "dummy"} {
            cut via2 $xs $pair_mid
        } elseif {$kind eq "a"} {
            cut via2 $xs $tankp_y
        } else {
            cut via2 $xs $tankn_y
        }
    }

    # gates: a from the low bar to tankn, b from the high bar to tankp,
    # dummies from the high bar to vss, each over a source strip
    set xs [nmos_strip $x0 [expr {$nf / 2}] $pair_l]
    switch $kind {
        a     { set from $bar_low;  set to $tankn_y }
        b     { set from $bar_high; set to $tankp_y }
        dummy { set from $bar_high; set to $pair_mid }
    }
    cut via2 $xs $from
    rect m3 [expr {$xs - 0.15}] [expr {min($from, $to) - 0.1}] \
            [expr {$xs + 0.15}] [expr {max($from, $to) + 0.1}]
}

# straps: both tank straps span the four halves, vss the whole row and the ring
set first [nmos_strip [lindex $pair_x 1] 0 $pair_l]
set last [nmos_strip [lindex $pair_x 4] $pair_nf $pair_l]
set half [expr {$strap_w / 2.0}]
rect m3 [expr {$first - 0.25}] [expr {$tankp_y - $half}] [expr {$last + 0.25}] [expr {$tankp_y + $half}]
rect m3 [expr {$first - 0.25}] [expr {$tankn_y - $half}] [expr {$last + 0.25}] [expr {$tankn_y + $half}]
rect m3 [expr {-$edge + 0.1}] [expr {$pair_mid - $half}] [expr {$edge - 0.1}] [expr {$pair_mid + $half}]

# ---------------------------------------------------------------------------
# Tail, keep-alive unit and switch
# ---------------------------------------------------------------------------

place sg13_lv_pmos xm4 $switch_x $switch_y w $switch_w l $switch_l nf $switch_nf guard 1 conn_gates 1
place sg13_lv_pmos xm3 $tail_x $tail_y w $tail_w l $tail_l nf $tail_nf guard 1 conn_gates 1
place sg13_lv_pmos xm5 $keep_x $tail_y w $tail_w l $tail_l nf $keep_nf guard 1 conn_gates 1

set vdd_y    [expr {$switch_y + 1.5}]
set src_low  [expr {$switch_y + 2.9}]
set src_high [expr {$tail_y + 1.7}]
set ct_y     [expr {$tail_y + 3.5}]

# switch: sources on vdd, drains on src
for {set i 0} {$i <= $switch_nf} {incr i} {
    cut via2 [pmos_strip $switch_x $i $switch_l] [expr {$i % 2 ? $vdd_y : $src_low}]
}
set switch_first [pmos_strip $switch_x 0 $switch_l]
set switch_last [pmos_strip $switch_x $switch_nf $switch_l]
rect m3 [expr {$switch_first - 0.25}] [expr {$src_low - $half}] [expr {$switch_last + 0.25}] [expr {$src_low + $half}]

# tail: sources on src, drains on ct
for {set i 0} {$i <= $tail_nf} {incr i} {
    cut via2 [pmos_strip $tail_x $i $tail_l] [expr {$i % 2 ? $src_high : $ct_y}]
}
set tail_first [pmos_strip $tail_x 0 $tail_l]
set tail_last [pmos_strip $tail_x $tail_nf $tail_l]
rect m3 [expr {$tail_first - 0.25}] [expr {$src_high - $half}] [expr {$tail_last + 0.25}] [expr {$src_high + $half}]

# keep-alive unit: source on vdd, drain on ct
set keep_drain [pmos_strip $keep_x 0 $tail_l]
set keep_source [pmos_strip $keep_x 1 $tail_l]
cut via2 $keep_drain $ct_y
cut via2 $keep_source $src_high
rect m3 [expr {$tail_first - 0.25}] [expr {$ct_y - $half}] [expr {$keep_drain + 0.25}] [expr {$ct_y + $half}]

# src from switch drains up to tail sources
foreach xs {-3.0 0.0 3.0} {
    cut via3 $xs $src_low
    cut via3 $xs $src_high
    rect m4 [expr {$xs - 0.2}] [expr {$src_low - 0.2}] [expr {$xs + 0.2}] [expr {$src_high + 0.2}]
}

# vdd strap under the switch, up to the keep-alive source
set vdd_x [expr {$ring_in - 0.8}]
rect m3 [expr {-$ring_in + 0.4}] [expr {$vdd_y - $half}] [expr {$vdd_x + 0.2}] [expr {$vdd_y + $half}]
rect m3 [expr {$keep_source - 0.25}] [expr {$src_high - $half}] [expr {$vdd_x + 0.2}] [expr {$src_high + $half}]
cut via3 $vdd_x $vdd_y
cut via3 $vdd_x $src_high
rect m4 [expr {$vdd_x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$src_high + 0.2}]

# well ties: the three n-tap rings joined on Metal1, then to the vdd strap
set switch_top [expr {$switch_y + $switch_height}]
foreach xs {-3.0 3.0} {
    rect m1 [expr {$xs - 0.3}] [expr {$switch_top - 0.08}] [expr {$xs + 0.3}] [expr {$tail_y + 0.08}]
}
set tail_right [expr {$tail_x + $tail_width}]
rect m1 [expr {$tail_right - 0.08}] [expr {$tail_y + 2.3}] [expr {$keep_x + 0.08}] [expr {$tail_y + 2.9}]
set tie_x [expr {$switch_x + $switch_width + 0.11}]
rect m1 [expr {$tie_x - 0.19}] [expr {$vdd_y - 0.15}] [expr {$tie_x + 0.19}] [expr {$vdd_y + 0.15}]
rect m2 [expr {$tie_x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$tie_x + 0.2}] [expr {$vdd_y + 0.2}]
cut via1 $tie_x $vdd_y
cut via2 $tie_x $vdd_y

# gate bars: vbp to the tail and keep-alive unit, en_n to the switch
set vbp_y [expr {$tail_y + 0.37}]
set en_y [expr {$switch_y + 0.37}]
rect m2 [expr {-$ring_in + 0.4}] [expr {$vbp_y - 0.1}] [expr {$keep_x + 0.93}] [expr {$vbp_y + 0.1}]
rect m2 [expr {-$ring_in + 0.4}] [expr {$en_y - 0.1}] [expr {$switch_x + 0.61}] [expr {$en_y + 0.1}]

# ---------------------------------------------------------------------------
# Tank and ct lines on TopMetal1
# ---------------------------------------------------------------------------

stack [expr {-$tank_x}] $tankp_y
stack $tank_x $tankn_y
stack 0.0 $ct_y
set line_low [expr {$tankn_y - 0.8}]
set w2 [expr {$tank_w / 2.0}]
rect m6 [expr {-$tank_x - $w2}] $line_low [expr {-$tank_x + $w2}] $top
rect m6 [expr {$tank_x - $w2}] $line_low [expr {$tank_x + $w2}] $top
rect m6 [expr {-$w2}] [expr {$ct_y - 0.8}] $w2 $top

# ---------------------------------------------------------------------------
# Substrate tie ring
# ---------------------------------------------------------------------------

# psd and Metal1 fill the ring, the contacts run 0.15 um inside its edges
foreach {layer inset} {psd 0 m1 0 psc 0.15} {
    set outer [expr {$edge - $inset}]
    set inner [expr {$ring_in + $inset}]
    set low [expr {$bottom + $inset}]
    set high [expr {$top - $inset}]
    rect $layer -$outer $low $outer [expr {$bottom + $ring_w - $inset}]
    rect $layer -$outer [expr {$top - $ring_w + $inset}] $outer $high
    rect $layer -$outer $low -$inner $high
    rect $layer $inner $low $outer $high
}

# vss strap down to the ring on both sides
foreach side {-1 1} {
    set xs [expr {$side * ($ring_in + $ring_w / 2.0)}]
    rect m2 [expr {$xs - 0.2}] [expr {$pair_mid - 0.2}] [expr {$xs + 0.2}] [expr {$pair_mid + 0.2}]
    cut via1 $xs $pair_mid
    cut via2 $xs $pair_mid
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set west [expr {-$ring_in + 0.4}]
port_label tankp m6 [expr {-$tank_x - 0.5}] [expr {$top - 1.0}] [expr {-$tank_x + 0.5}] [expr {$top - 0.2}]
port_label tankn m6 [expr {$tank_x - 0.5}] [expr {$top - 1.0}] [expr {$tank_x + 0.5}] [expr {$top - 0.2}]
port_label ct    m6 -0.5 [expr {$top - 1.0}] 0.5 [expr {$top - 0.2}]
port_label vss   m3 [expr {-$edge + 0.1}] [expr {$pair_mid - 0.15}] [expr {-$edge + 0.5}] [expr {$pair_mid + 0.15}]
port_label vdd   m3 $west [expr {$vdd_y - 0.15}] [expr {$west + 0.4}] [expr {$vdd_y + 0.15}]
port_label vbp   m2 $west [expr {$vbp_y - 0.1}] [expr {$west + 0.4}] [expr {$vbp_y + 0.1}]
port_label en_n  m2 $west [expr {$en_y - 0.1}] [expr {$west + 0.4}] [expr {$en_y + 0.1}]
port_label src   m3 -2.0 [expr {$src_high - 0.15}] -1.6 [expr {$src_high + 0.15}]

gds write vco_core
quit -noprompt
