* top.spice  included part of the stress test deck
.subckt top vdd a b
xpair a b tail pair
xtail tail vdd vdd vdd sg13_lv_pmos w=2u l=0.13u
+ ng=2 ; continued line
.ends top
xdut vdd outa outb top
