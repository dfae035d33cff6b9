# ---------------------------------------------------------------------------
# band_bank.tcl  layout of the 3-bit switched MIM band bank
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes (netlist/band_bank.spice), lists by unit 0 1 2
# ---------------------------------------------------------------------------
set cap_w     {4.6 6.38 8.97}   ;# XC<N>P, XC<N>N unit MIMs
set switch_w  {14.3 28.6 57.2}  ;# XMS<N> total width
set switch_nf {7 13 25}         ;# odd, so sp and sn get equal diffusion
set fixed_w   3.74              ;# XCFA, XCFB fixed MIM pair
set mos_l     0.13
set pull_w    1.0               ;# XMD<N>P, XMD<N>N DC pull-downs
set pass_w    0.5               ;# XMT<N>N, XMT<N>P mid-rail pass gate
set inv_wp    2.0               ;# XMIP<N>
set inv_wn    1.0               ;# XMIN<N>
set bias_w    0.655             ;# XRB<N>P, XRB<N>N, 20 kohm
set bias_l    50.6
set hold_w    {10.0 14.0 20.0}  ;# XCM<N> mid-node hold MIMs
set mid_w     0.5               ;# XRMT, XRMB, 200 kohm each
set mid_l     385.0

# ---------------------------------------------------------------------------
# Floorplan, um, differential axis at x = 0 and tank edge at y = 0
# ---------------------------------------------------------------------------
set ring      1.0     ;# substrate-tie ring width
set row_gap   1.2     ;# between unit rows
set column    1.4     ;# resistor column pitch, EXTB.b at the bias width
set trunk_w   0.36    ;# Metal4 trunks, kept under the wide-metal width
set finger    0.51    ;# finger pitch at minimum length

# Metal4 trunks near the axis, clear of the unit caps
set x_on      {-2.6 -1.3 0.0}
set x_vmid    1.3
set x_vdd     2.6

# Control slice, device centres from the axis
set x_invp    -8.0
set x_invn    -5.0
set x_passn   5.0
set x_passp   8.0

proc half {w} {expr {$w / 2.0 + 0.6}}
proc grid {value} {expr {round($value * 200) / 200.0}}

set cap_max 0.0
set switch_max 0.0
foreach w $cap_w nf $switch_nf {
    set cap_max    [expr {max($cap_max, [half $w])}]
    set switch_max [expr {max($switch_max, $nf * 0.255 + 0.15)}]
}
set x_pull    [expr {$switch_max + 1.6}]
set x_tank    [expr {$x_pull + 1.8 + $cap_max}]
set tank_w    [expr {min(4.0, [lindex $cap_w 0] - 0.4, $fixed_w - 0.4)}]
set x_field   [expr {$x_tank + $cap_max + 2.0}]

# rows from the tank edge down, fixed pair first and then units 2, 1, 0
set fixed_half [half $fixed_w]
set y_fixed    [expr {-($ring + 2.2 + $fixed_half)}]
set y_next     [expr {$y_fixed - $fixed_half - 2.0}]
foreach unit {2 1 0} {
    set row_half($unit) [expr {max([half [lindex $cap_w $unit]], 2.9)}]
    set y_unit($unit)   [expr {$y_next - $row_half($unit)}]
    set y_mid($unit)    [expr {$y_unit($unit) - $bias_l - 0.56}]
    set y_next          [expr {$y_unit($unit) - $row_half($unit) - $row_gap}]
}

# divider segments fill the space between unit 0 and the top control slice
set y_divider_top [expr {$y_unit(0) - $row_half(0) - 1.8}]
set divider_room  [expr {$y_divider_top - ($y_mid(2) + 4.65) - 0.56}]
set segments      [expr {int(ceil($mid_l / $divider_room)) | 1}]
set segment_l     [grid [expr {$mid_l / $segments}]]
set y_divider_bot [expr {$y_divider_top - $segment_l - 0.56}]
set x_field       [expr {max($x_field, $segments * $column + 1.5)}]
set x_ring        [expr {$x_field + 2 * $column + 1.5}]

# hold MIMs in one row under the control slices, unit 2 on the left
set hold_half     [half [lindex $hold_w 2]]
set y_hold        [expr {$y_mid(0) - 4.5 - $hold_half}]
set x_next        [expr {-$x_ring + 1.5}]
foreach unit {2 1 0} {
    set x_hold($unit) [expr {$x_next + [half [lindex $hold_w $unit]]}]
    set x_next        [expr {$x_hold($unit) + [half [lindex $hold_w $unit]] + 2.0}]
}
set y_bottom      [expr {$y_hold - $hold_half - 1.5 - $ring}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a generated device centred at (x, y), mirrored if asked. A MOS with a
# gate contact at one end only gets a lopsided cell box, and its channel sits
# this far towards that contact's opposite end.
set lopsided [dict create sg13_lv_nmos 0.095 sg13_lv_pmos 0.03]

proc place {name device x y mirror args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set shift 0.0
    if {[dict exists $args topc] && [dict get $args topc] != [dict get $args botc]} {
        set shift [expr {[dict get $::lopsided $device] * ([dict get $args botc] ? 1 : -1)}]
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - $shift - ($y2 - $y1) / 2.0}]um
    if {$mirror} {sideways}
    select clear
}

# Via stack from metal<from> up to metal<to>, pads centred at (x, y).
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set next [expr {$level + 1}]
        if {$level == 5} {
            square metal5 $x $y 0.9
            square metal6 $x $y 1.7
            square via5   $x $y 0.62
        } else {
            square metal$level $x $y 0.9
            square metal$next  $x $y 0.9
            square via$level   $x $y 0.3
        }
    }
}

proc tie {x1 y1 x2 y2} {
    rect psd    $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

proc net {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Every MOS is drawn without the generator's Metal2 gate pads (viagate), which
# break M2.b and M2.d at these sizes, and without a guard ring, so that gates
# and ties can be wired freely. A single finger gets its gate contact below.
proc small {name device x y w mirror} {
    place $name $device $x $y $mirror w $w l $::mos_l nf 1 guard 0 \
        topc 0 botc 1 conn_gates 1 viagate 0
}

set extblock {}
proc resistor {name x y w l} {
    place $name rppd $x $y 0 w $w l $l bar 0 guard 0
    lappend ::extblock [expr {floor(($x - $w / 2 - 0.2) * 200) / 200.0}] \
                       [expr {floor(($y - $l / 2 - 0.63) * 200) / 200.0}] \
                       [expr {ceil(($x + $w / 2 + 0.2) * 200) / 200.0}] \
                       [expr {ceil(($y + $l / 2 + 0.63) * 200) / 200.0}]
}

box 0 0 0 0
load band_bank -silent
snap internal

# ---------------------------------------------------------------------------
# Fixed pair, bottom plates crossed over to the other tank line
# ---------------------------------------------------------------------------
place xcfa cap_cmim [expr {-$x_tank}] $y_fixed 0 w $fixed_w l $fixed_w
place xcfb cap_cmim $x_tank           $y_fixed 1 w $fixed_w l $fixed_w

foreach side {-1 1} {
    set xc  [expr {$side * $x_tank}]
    set yc  [expr {$y_fixed - $side * ($fixed_half + 0.9)}]
    rect metal5 [expr {$xc - 0.45}] [expr {$y_fixed - $side * ($fixed_half - 0.3)}] [expr {$xc + 0.45}] $yc
    rect metal5 [expr {-$x_tank - 0.45}] [expr {$yc - 0.3}] [expr {$x_tank + 0.45}] [expr {$yc + 0.3}]
    stack [expr {-$xc}] $yc 5 6
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
foreach unit {0 1 2} {
    set y   $y_unit($unit)
    set cw  [lindex $cap_w $unit]
    set ch  [half $cw]
    set nf  [lindex $switch_nf $unit]
    set wf  [grid [expr {[lindex $switch_w $unit] / $nf}]]
    set x0  [expr {-$nf * $finger / 2.0}]
    set xs  [expr {$x_tank - $ch - 0.6}]
    set xo  [expr {$x_tank + $ch + 0.9}]
    set xr  [expr {$x_field + (2 - $unit) * $column}]
    set y_rail [expr {$y - $wf / 2 - 1.0}]

    place xc${unit}p cap_cmim [expr {-$x_tank}] $y 0 w $cw l $cw
    place xc${unit}n cap_cmim $x_tank           $y 1 w $cw l $cw
    place xms$unit sg13_lv_nmos 0 $y 0 w $wf l $mos_l nf $nf guard 0 \
        topc 1 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0
    small xmd${unit}p sg13_lv_nmos [expr {-$x_pull}] $y $pull_w 0
    small xmd${unit}n sg13_lv_nmos $x_pull           $y $pull_w 1

    # switch drains to sp above the centre line, sources to sn below. The
    # generator's full-length Metal2 stripes are left out and each stripe
    # gets a short landing instead, which halves the sp to sn coupling.
    rect metal3 [expr {-$xs}] [expr {$y + 0.25}] [expr {-$x0 - $finger + 0.3}] [expr {$y + 0.85}]
    rect metal3 [expr {$x0 + $finger - 0.3}] [expr {$y - 0.85}] $xs [expr {$y - 0.25}]
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set xd [expr {$x0 + $stripe * $finger}]
        set sign [expr {$stripe % 2 ? -1 : 1}]
        rect metal2 [expr {$xd - 0.13}] [expr {$y + $sign * 0.2}] [expr {$xd + 0.13}] [expr {$y + $sign * 0.76}]
        rect via1  [expr {$xd - 0.1}] [expr {$y + $sign * 0.3}] [expr {$xd + 0.1}] [expr {$y + $sign * 0.6}]
        rect via2  [expr {$xd - 0.1}] [expr {$y + $sign * 0.35}] [expr {$xd + 0.1}] [expr {$y + $sign * 0.65}]
    }

    foreach side {-1 1} {
        set sign [expr {-$side}]
        set xp   [expr {$side * $x_pull}]

        # pull-down drain onto its strap, source to a tie above
        set xd [expr {$xp - $side * 0.255}]
        rect metal2 [expr {$xd - 0.1}] $y [expr {$xd + 0.1}] [expr {$y + $sign * 0.85}]
        rect via2   [expr {$xd - 0.1}] [expr {$y + $sign * 0.35}] [expr {$xd + 0.1}] [expr {$y + $sign * 0.75}]
        set xt [expr {$xp + $side * 0.255}]
        rect metal1 [expr {$xt - 0.15}] $y [expr {$xt + 0.15}] [expr {$y + 1.2}]
        tie [expr {$xt - 0.45}] [expr {$y + 0.95}] [expr {$xt + 0.45}] [expr {$y + 1.7}]
        rect metal1 $xt [expr {$y + 1.15}] [expr {$side * ($x_ring + 0.5)}] [expr {$y + 1.45}]

        # gates onto the rail
        rect metal1 [expr {$xp - 0.2}] [expr {$y_rail - 0.15}] [expr {$xp + 0.2}] [expr {$y - $pull_w / 2 - 0.2}]

        # strap to the cap bottom plate
        set ys [expr {$y + $sign * 0.55}]
        stack [expr {$side * $xs}] $ys 3 5
        rect metal5 [expr {$side * $xs}] [expr {$ys - 0.45}] [expr {$side * ($x_tank - $ch + 0.3)}] [expr {$ys + 0.45}]

        # bottom plate to the bias resistor
        stack [expr {$side * $xo}] $y 3 5
        rect metal5 [expr {$side * ($x_tank + $ch - 0.3)}] [expr {$y - 0.45}] [expr {$side * $xo}] [expr {$y + 0.45}]
        rect metal3 [expr {$side * $xo}] [expr {$y - 0.25}] [expr {$side * ($xr + 0.25)}] [expr {$y + 0.25}]
        resistor xrb${unit}[expr {$side < 0 ? "p" : "n"}] [expr {$side * $xr}] \
            [expr {$y - $bias_l / 2 - 0.28}] $bias_w $bias_l
        foreach yp [list $y $y_mid($unit)] {
            square metal2 [expr {$side * $xr}] $yp 0.5
            square via2   [expr {$side * $xr}] $yp 0.2
        }
    }

    # gate rail and its trunk
    rect metal1 -0.2 $y_rail 0.2 [expr {$y - $wf / 2 - 0.2}]
    rect metal1 [expr {-$x_pull - 0.3}] [expr {$y_rail - 0.15}] [expr {$x_pull + 0.3}] [expr {$y_rail + 0.15}]
    set xon [lindex $x_on $unit]
    stack $xon $y_rail 1 4
    rect metal4 [expr {$xon - $trunk_w / 2}] [expr {$y_mid($unit) + 1.4}] [expr {$xon + $trunk_w / 2}] $y_rail

    # inner nets
    net sp$unit metal3 [expr {-$xs}] [expr {$y + 0.55}]
    net sn$unit metal3 $xs [expr {$y - 0.55}]
    net on$unit metal1 [expr {$x_pull}] $y_rail
}

# tank lines over the top plates
foreach side {-1 1} {
    rect metal6 [expr {$side * $x_tank - $tank_w / 2}] [expr {$y_unit(0) - [half [lindex $cap_w 0]] + 0.8}] \
                [expr {$side * $x_tank + $tank_w / 2}] 0
}

# ---------------------------------------------------------------------------
# Control slices, each at the foot of its unit's bias resistors
# ---------------------------------------------------------------------------
foreach unit {0 1 2} {
    set y $y_mid($unit)

    small xmi${unit}p sg13_lv_pmos $x_invp  $y $inv_wp  0
    small xmi${unit}n sg13_lv_nmos $x_invn  $y $inv_wn  0
    small xmt${unit}n sg13_lv_nmos $x_passn $y $pass_w  0
    place xmt${unit}p sg13_lv_pmos $x_passp $y 0 w $pass_w l $mos_l nf 1 guard 0 \
        topc 1 botc 0 conn_gates 1 viagate 0

    # mid-rail node across the block
    rect metal3 [expr {-$x_field - (2 - $unit) * $column - 0.25}] [expr {$y - 0.25}] \
                [expr {$x_field + (2 - $unit) * $column + 0.25}] [expr {$y + 0.25}]
    foreach x [list [expr {$x_passn - 0.255}] [expr {$x_passp - 0.255}]] {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        rect via2   [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }

    # band bit to the three gates
    rect metal1 [expr {$x_invp - 0.3}] [expr {$y - 2.15}] [expr {$x_passn + 0.3}] [expr {$y - 1.85}]
    foreach x [list $x_invp $x_invn $x_passn] w [list $inv_wp $inv_wn $pass_w] {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 2.0}] [expr {$x + 0.2}] [expr {$y - $w / 2 - 0.2}]
    }

    # inverter output to the pass PMOS gate and the unit trunk
    rect metal2 [expr {$x_invp + 0.255 - 0.1}] $y [expr {$x_invp + 0.255 + 0.1}] [expr {$y + 1.45}]
    rect metal2 [expr {$x_invn - 0.255 - 0.1}] $y [expr {$x_invn - 0.255 + 0.1}] [expr {$y + 1.45}]
    rect metal2 [expr {$x_invp + 0.155}] [expr {$y + 1.15}] [expr {$x_passp + 0.2}] [expr {$y + 1.45}]
    rect metal1 [expr {$x_passp - 0.2}] [expr {$y + $pass_w / 2 + 0.2}] [expr {$x_passp + 0.2}] [expr {$y + 1.5}]
    square via1 $x_passp [expr {$y + 1.3}] 0.3
    stack [lindex $x_on $unit] [expr {$y + 1.4}] 2 4

    # pass gate sources to vmid
    foreach x [list [expr {$x_passn + 0.255}] [expr {$x_passp + 0.255}]] {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 1.15}] [expr {$x + 0.1}] $y
    }
    rect metal2 [expr {$x_vmid}] [expr {$y - 1.15}] [expr {$x_passp + 0.355}] [expr {$y - 0.85}]
    stack $x_vmid [expr {$y - 1.0}] 2 4

    # inverter NMOS source to a tie beside it and on to the ring
    set xt [expr {$x_invn + 1.4}]
    rect metal1 [expr {$x_invn + 0.255}] [expr {$y - 0.15}] $xt [expr {$y + 0.15}]
    tie [expr {$xt - 0.4}] [expr {$y - 0.8}] [expr {$xt + 0.4}] [expr {$y + 0.4}]
    stack $xt [expr {$y - 1.0}] 1 3
    rect metal3 [expr {-$x_ring - 0.5}] [expr {$y - 1.2}] $xt [expr {$y - 0.8}]
    stack [expr {-$x_ring - 0.5}] [expr {$y - 1.0}] 1 3

    # supply line, wells and well ties
    rect metal1 [expr {$x_invp - 0.9}] [expr {$y + 2.25}] [expr {$x_passp + 0.9}] [expr {$y + 2.55}]
    set xs [expr {$x_invp - 0.255}]
    rect metal1 [expr {$xs - 0.15}] $y [expr {$xs + 0.15}] [expr {$y + 2.4}]
    foreach x [list $x_invp $x_passp] {
        rect nwell [expr {$x - 1.2}] [expr {$y - 1.7}] [expr {$x + 1.2}] [expr {$y + 3.05}]
        rect nsd    [expr {$x - 0.8}] [expr {$y + 2.1}] [expr {$x + 0.8}] [expr {$y + 2.7}]
        rect nsc    [expr {$x - 0.6}] [expr {$y + 2.25}] [expr {$x + 0.6}] [expr {$y + 2.55}]
    }
    stack $x_vdd [expr {$y + 2.4}] 1 4

    pin band$unit metal1 $x_invn [expr {$y - 2.0}] [expr {5 + $unit}]
    net mid$unit metal3 [expr {$x_passn + 1.5}] $y
}

# ---------------------------------------------------------------------------
# Hold MIMs on the mid nodes, bottom plates to the ring
# ---------------------------------------------------------------------------
foreach unit {0 1 2} {
    set ch  [half [lindex $hold_w $unit]]
    set top [expr {$y_hold + $ch + 1.5}]
    place xcm$unit cap_cmim $x_hold($unit) $y_hold 0 w [lindex $hold_w $unit] l [lindex $hold_w $unit]

    # the drop keeps clear of the Metal4 trunks near the axis
    set xc $x_hold($unit)
    if {abs($xc) < 5.0} {set xc [expr {$xc + 4.0}]}

    # mid node down on Metal4 and onto the top plate
    stack $xc $y_mid($unit) 3 4
    rect metal4 [expr {$xc - $trunk_w / 2}] $top [expr {$xc + $trunk_w / 2}] $y_mid($unit)
    stack $xc $top 4 6
    rect metal6 [expr {$xc - 1.0}] $y_hold [expr {$xc + 1.0}] $top

    # bottom plate down to the ring
    set yb [expr {$y_hold - $ch + 0.3}]
    rect metal5 [expr {$xc - 0.45}] [expr {$y_bottom + $ring / 2}] [expr {$xc + 0.45}] $yb
    stack $xc [expr {$y_bottom + $ring / 2}] 1 5
}

# ---------------------------------------------------------------------------
# Mid-rail divider, straight segments in series
# ---------------------------------------------------------------------------
set y_divider [grid [expr {($y_divider_top + $y_divider_bot) / 2.0}]]
for {set index 0} {$index < 2 * $segments} {incr index} {
    set x [expr {($index - $segments + 0.5) * $column}]
    set name [expr {$index < $segments ? "xrmt$index" : "xrmb[expr {$index - $segments}]"}]
    resistor $name $x $y_divider $mid_w $segment_l
    if {$index < 2 * $segments - 1} {
        set yj [expr {$index % 2 ? $y_divider_top : $y_divider_bot}]
        rect metal2 [expr {$x - 0.18}] [expr {$yj - 0.185}] [expr {$x + $column + 0.18}] [expr {$yj + 0.185}]
    }
}

# vdd end to the supply trunk, vss end to the ring
set x_first [expr {(0.5 - $segments) * $column}]
square metal2 $x_first $y_divider_top 0.5
square via2   $x_first $y_divider_top 0.2
rect metal3 [expr {$x_first - 0.25}] [expr {$y_divider_top - 0.25}] $x_vdd [expr {$y_divider_top + 0.25}]
stack $x_vdd $y_divider_top 3 4
rect metal4 [expr {$x_vdd - $trunk_w / 2}] [expr {$y_mid(0) + 2.4}] [expr {$x_vdd + $trunk_w / 2}] $y_divider_top

square metal2 [expr {-$x_first}] $y_divider_top 0.5
square via2   [expr {-$x_first}] $y_divider_top 0.2
rect metal3 [expr {-$x_first - 0.25}] [expr {$y_divider_top - 0.25}] [expr {$x_ring + 0.5}] [expr {$y_divider_top + 0.25}]
stack [expr {$x_ring + 0.5}] $y_divider_top 1 3

# vmid from the centre joint to its trunk
rect metal2 -0.2 [expr {$y_divider_bot - 0.75}] 0.2 $y_divider_bot
rect metal2 -0.2 [expr {$y_divider_bot - 1.65}] [expr {$x_vmid + 0.45}] [expr {$y_divider_bot - 0.75}]
stack $x_vmid [expr {$y_divider_bot - 1.2}] 2 4
rect metal4 [expr {$x_vmid - $trunk_w / 2}] [expr {$y_mid(0) - 1.0}] [expr {$x_vmid + $trunk_w / 2}] [expr {$y_divider_bot - 1.2}]
net vmid metal4 $x_vmid [expr {$y_divider_bot - 3.0}]

# ---------------------------------------------------------------------------
# Substrate-tie ring
# ---------------------------------------------------------------------------
set x1 [expr {-$x_ring - $ring}]
set x2 [expr {$x_ring + $ring}]
foreach {a b c d} [list $x1 $y_bottom $x2 [expr {$y_bottom + $ring}] \
                        $x1 [expr {-$ring}] $x2 0 \
                        $x1 $y_bottom [expr {-$x_ring}] 0 \
                        $x_ring $y_bottom $x2 0] {
    tie $a $b $c $d
}

# Magic writes rppd without EXTBlock, so it is added as a mask hint over each
# resistor.
property MASKHINTS_EXTBLOCK $extblock

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
pin vdd   metal4 $x_vdd [expr {$y_mid(0) + 3.5}] 1
pin vss   metal1 [expr {-$x_ring - $ring / 2}] [expr {$y_bottom / 2}] 2
pin tankp metal6 [expr {-$x_tank}] -0.5 3
pin tankn metal6 $x_tank -0.5 4

# Magic's own rule check, logged
select top cell
drc check
drc catchup
puts "band_bank size [box values] drc [drc listall count total]"
foreach {why boxes} [drc listall why] {puts "DRC $why [llength $boxes] [lrange $boxes 0 1]"}
gds write band_bank
quit -noprompt
