# ---------------------------------------------------------------------------
# varactor.tcl  layout of the AC-coupled MOS varactor pair
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes (netlist/varactor.spice)
# ---------------------------------------------------------------------------
set cc_w    20.0   ;# coupling MIM side, 8.7x the largest varactor C
set rb_w    0.5    ;# gate bias rppd, 5.0 kohm at bcs and -20 C
set rb_l    10.7
set mv_w    9.3    ;# varactor total width over all fingers
set mv_l    0.5
set mv_nf   5
set rt_w    1.0    ;# tuning filter rppd, about 1 kohm
set rt_l    3.5
set ct_w    26.0   ;# tuning filter MIM, about 1 pF

# ---------------------------------------------------------------------------
# Floorplan, um, differential axis at x = 0
# ---------------------------------------------------------------------------
set ring      1.0    ;# substrate-tie ring width
set tank_w    6.0    ;# TopMetal1 tank strap width
set x_mv      6.0
set x_stack   2.0    ;# vtf risers to the filter MIM top plate

# Stacked from the bottom: filter MIM, filter resistor, varactors, coupling
# MIMs. The gate bias resistors sit beside the coupling MIMs with their gate
# ends level with the plates' top edge.
set cc_half   [expr {$cc_w / 2 + 0.6}]
set ct_half   [expr {$ct_w / 2 + 0.6}]
set finger    [expr {$mv_w / $mv_nf}]
set y_ct      [expr {3.4 + $ct_half}]
set y_rt      [expr {$y_ct + $ct_half + 1.0 + $rt_l / 2}]
set y_mv      [expr {$y_rt + $rt_l / 2 + 0.28}]
set y_gp      [expr {$y_mv + $finger / 2 + 1.67}]
set y_cc      [expr {$y_gp + 0.6 + $cc_half}]
set y_top     [expr {$y_cc + $cc_half - 0.45}]
set y_rb      [expr {$y_top - 0.28 - $rb_l / 2}]
set y_low     [expr {$y_rb - $rb_l / 2 - 0.28}]
set x_cc      [expr {$cc_half + 1.5}]
set x_rb      [expr {$x_cc + $cc_half + 2.8}]
set x_ring    [expr {$x_rb + 1.7}]
set height    [expr {$y_top + 1.52 + $ring}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device centred at (x, y), mirrored if asked.
proc place {name device x y mirror args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    if {$mirror} {sideways}
    select clear
}

# Via stack from metal<from> up to metal<to>, pads centred at (x, y).
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set next [expr {$level + 1}]
        if {$level == 5} {
            rect metal5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
            rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
            rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            rect metal$level [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
            rect metal$next  [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
            rect via$level   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
}

set extblock {}
proc resistor {name x y w l} {
    place $name rppd $x $y 0 w $w l $l bar 0 guard 0
    lappend ::extblock [expr {floor(($x - $w / 2 - 0.2) * 200) / 200.0}] \
                       [expr {floor(($y - $l / 2 - 0.63) * 200) / 200.0}] \
                       [expr {ceil(($x + $w / 2 + 0.2) * 200) / 200.0}] \
                       [expr {ceil(($y + $l / 2 + 0.63) * 200) / 200.0}]
}

proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
box 0 0 0 0
load varactor -silent
snap internal

place xccp cap_cmim [expr {-$x_cc}] $y_cc 0 w $cc_w l $cc_w
place xccn cap_cmim $x_cc           $y_cc 1 w $cc_w l $cc_w
resistor xrbp [expr {-$x_rb}] $y_rb $rb_w $rb_l
resistor xrbn $x_rb           $y_rb $rb_w $rb_l
resistor xrt  0               $y_rt $rt_w $rt_l
place xct cap_cmim 0 $y_ct 0 w $ct_w l $ct_w

# The generator's own gate strap (conn_gates) puts Metal2 0.1 um from the
# drain stripes (M2.b), and a gate contact at one end only brings the poly
# within pSD.j of the guard ring. Both ends are contacted and the pads are
# joined in the wiring below.
place xmvp sg13_lv_nmos [expr {-$x_mv}] $y_mv 0 w $finger l $mv_l nf $mv_nf \
    guard 1 conn_gates 0 topc 1 botc 1
place xmvn sg13_lv_nmos $x_mv           $y_mv 1 w $finger l $mv_l nf $mv_nf \
    guard 1 conn_gates 0 topc 1 botc 1

# ---------------------------------------------------------------------------
# Substrate-tie ring
# ---------------------------------------------------------------------------
foreach {x1 y1 x2 y2} [list \
        [expr {-$x_ring - $ring}] 0 [expr {$x_ring + $ring}] $ring \
        [expr {-$x_ring - $ring}] [expr {$height - $ring}] [expr {$x_ring + $ring}] $height \
        [expr {-$x_ring - $ring}] 0 [expr {-$x_ring}] $height \
        $x_ring 0 [expr {$x_ring + $ring}] $height] {
    rect psd    $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# ---------------------------------------------------------------------------
# Wiring of each half, left drawn and right mirrored
# ---------------------------------------------------------------------------
foreach side {-1 1} {
    set xm [expr {$side * $x_mv}]
    set xr [expr {$side * $x_rb}]
    set xv [expr {$side * ($ct_half + 1.0)}]

    # gate pads joined in Metal2 above and below, source and drain in Metal3
    foreach sign {-1 1} {
        rect metal2 [expr {$xm - $finger / 2 - 0.9}] [expr {$y_mv + $sign * ($finger / 2 + 0.2)}] \
                    [expr {$xm + $finger / 2 + 0.9}] [expr {$y_mv + $sign * ($finger / 2 + 0.65)}]
    }
    rect metal3 [expr {$xm - $mv_nf * 0.44 - 0.15}] [expr {$y_mv - 0.3}] \
                [expr {$xm + $mv_nf * 0.44 + 0.15}] [expr {$y_mv + 0.3}]
    for {set stripe 0} {$stripe <= $mv_nf} {incr stripe} {
        set xd [expr {$xm - $mv_nf * 0.44 + $stripe * 0.88}]
        rect via2 [expr {$xd - 0.1}] [expr {$y_mv - 0.2}] [expr {$xd + 0.1}] [expr {$y_mv + 0.2}]
    }

    # gate to coupling cap bottom plate
    rect metal2 [expr {$xm - 0.25}] [expr {$y_mv + $finger / 2 + 0.4}] [expr {$xm + 0.25}] $y_gp
    stack $xm $y_gp 2 5
    rect metal5 [expr {$xm - 0.45}] $y_gp [expr {$xm + 0.45}] [expr {$y_cc - $cc_half + 0.3}]

    # gate bias resistor, top end to the plate and bottom end to vbv
    stack $xr $y_top 2 5
    rect metal5 [expr {$side * ($x_cc + $cc_half - 0.3)}] [expr {$y_top - 0.45}] $xr [expr {$y_top + 0.45}]
    rect metal2 [expr {$xr - 0.25}] 2.0 [expr {$xr + 0.25}] [expr {$y_low + 0.15}]
    rect metal3 [expr {$xr - 0.25}] 2.0 [expr {$xr + 0.25}] 2.6
    rect via2   [expr {$xr - 0.15}] 2.15 [expr {$xr + 0.15}] 2.45

    # varactor guard ring and filter cap bottom plate to the ring
    rect metal1 [expr {$xm + $side * 2.2 - 0.25}] $y_ct [expr {$xm + $side * 2.2 + 0.25}] [expr {$y_mv - $finger / 2 - 0.55}]
    rect metal1 [expr {min($xm + $side * 2.2, $xv) - 0.25}] [expr {$y_ct - 0.25}] \
                [expr {max($xm + $side * 2.2, $xv) + 0.25}] [expr {$y_ct + 0.25}]
    stack $xv $y_ct 1 5
    rect metal5 [expr {min($xv, $side * ($ct_half - 0.3))}] [expr {$y_ct - 0.45}] \
                [expr {max($xv, $side * ($ct_half - 0.3))}] [expr {$y_ct + 0.45}]
    rect metal1 [expr {$xv - 0.25}] 0.5 [expr {$xv + 0.25}] $y_ct

    # tank strap to the block edge
    rect metal6 [expr {$side * $x_cc - $tank_w / 2}] [expr {$y_cc + 2.0}] \
                [expr {$side * $x_cc + $tank_w / 2}] $height

    # filtered tuning node to the filter cap top plate
    stack [expr {$side * $x_stack}] $y_mv 3 6
}

# ---------------------------------------------------------------------------
# Common wiring on the axis
# ---------------------------------------------------------------------------
rect metal3 [expr {-$x_mv}] [expr {$y_mv - 0.3}] $x_mv [expr {$y_mv + 0.3}]
rect via2   -0.15 [expr {$y_mv - 0.1}] 0.15 [expr {$y_mv + 0.1}]
rect metal6 [expr {-$x_stack - 0.85}] [expr {$y_ct + $ct_half - 1.2}] \
            [expr {$x_stack + 0.85}] [expr {$y_mv + 0.85}]
rect metal2 -0.25 0.2 0.25 [expr {$y_rt - $rt_l / 2 - 0.28}]
rect metal3 [expr {-$x_rb - 0.25}] 2.05 [expr {$x_rb + 0.25}] 2.55

# Magic writes rppd without EXTBlock, so it is added as a mask hint over each
# resistor.
property MASKHINTS_EXTBLOCK $extblock

# ---------------------------------------------------------------------------
# Ports and probed nets
# ---------------------------------------------------------------------------
pin tankp metal6 [expr {-$x_cc}] [expr {$height - 1.0}] 1
pin tankn metal6 $x_cc           [expr {$height - 1.0}] 2
pin vtune metal2 0 0.6 3
pin vbv   metal3 [expr {-$x_cc}] 2.3 4
pin vss   metal1 [expr {-$x_ring - $ring / 2}] [expr {$height / 2}] 5
foreach {name side} {gp -1 gn 1} {
    set x [expr {$side * ($x_rb - 1.0)}]
    box ${x}um ${y_top}um ${x}um ${y_top}um
    label $name c metal5
}
box -1.0um ${y_mv}um -1.0um ${y_mv}um
label vtf c metal3

# Magic's own rule check, logged
select top cell
drc check
drc catchup
puts "varactor size [box values] drc [drc listall count total]"
foreach {why boxes} [drc listall why] {puts "DRC $why [llength $boxes] [lrange $boxes 0 1]"}
gds write varactor
quit -noprompt
