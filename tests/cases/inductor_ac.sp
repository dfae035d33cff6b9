* ---------------------------------------------------------------------------
* inductor_ac.sp  two-port .ac of the tank coil
* ---------------------------------------------------------------------------
* The netlist is copied next to this deck before the run, with sheet.spice,
* which sets topmetal2_sheet.  Each port is driven in its own copy of the coil
* so one sweep gives all four Y terms.  ct is left open in both copies.

.include sheet.spice
.include inductor.spice

* port 1 driven
xa      a1  a2  cta  0  inductor
va1     a1  0   dc 0 ac 1
va2     a2  0   dc 0 ac 0

* port 2 driven
xb      b1  b2  ctb  0  inductor
vb1     b1  0   dc 0 ac 0
vb2     b2  0   dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 800 50meg 40g
let y11 = -i(va1)
let y21 = -i(va2)
let y12 = -i(vb1)
let y22 = -i(vb2)
wrdata inductor_ac.txt y11 y12 y21 y22
.endc

.end
