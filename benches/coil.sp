* coil.sp  two-port .ac of the tank coil netlist over the bands
* ---------------------------------------------------------------------------

.include netlist/inductor.spice

* Each port is driven in its own copy of the coil, so one sweep gives all
* four Y terms. ct is left open in both, as the spiral model's Y has it.
xa  a1 a2 cta 0 inductor
va1 a1 0  dc 0 ac 1
va2 a2 0  dc 0 ac 0

xb  b1 b2 ctb 0 inductor
vb1 b1 0  dc 0 ac 0
vb2 b2 0  dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 91 5.3g 6.2g
let y11 = -i(va1)
let y21 = -i(va2)
let y12 = -i(vb1)
let y22 = -i(vb2)
wrdata coil.txt y11 y12 y21 y22
.endc

.end
