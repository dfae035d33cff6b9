* ---------------------------------------------------------------------------
* core.sp  vco_core bias point and pair gm testbench
* ---------------------------------------------------------------------------

.include netlist/bias.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
ven   ein  0 {vdd}
ren   ein  en 1k
iref  iref 0 50u
riref iref 0 100k

xbias vdd vss iref en en_n vbp vbn vbv bias

* ---------------------------------------------------------------------------
* Core with the coil replaced by a DC path
* ---------------------------------------------------------------------------
* The tail current returns from ct through the ammeter vtail to cm, and the
* two tank sources hold tankp and tankn at cm + dv/2 and cm - dv/2. The pair
* sets cm itself, so the tank common mode sits where the tail puts it.
xdut  vdd vss vbp en_n ct tankp tankn vco_core
vtail ct    cm    0
vdp   tankp cm    0
vdn   cm    tankn 0

.control
option noinit
save vdd xdut.src vtail#branch vdp#branch vdn#branch

* tank loss at band code 0
* 2/Rp with Rp = 0.72 kohm differential, from the least settled swing at slow
* (766 mVpp, bands on the extracted blocks with the wcs coil) and the 0.84 mA
* tail, through Vpp = (4/pi) I Rp.
set loss = 2.8e-3
set dv = 0.01

* bias point
op
let scratch = i(vtail)
set tail = $&scratch
let scratch = v(vdd) - v(xdut.src)
set switch_drop = $&scratch

* pair conductance, one step each way
* The drain current of XM1 enters tankp and that of XM2 leaves tankn through
* the sources, so (i1 - i2)/2 is the differential current. The gm read here
* is each device's gm less its gds, the part that cancels the tank loss.
let step = $dv/2
alter vdp dc = $&step
alter vdn dc = $&step
op
let scratch = (-i(vdp) - i(vdn))/2
set id_up = $&scratch
let step = -$dv/2
alter vdp dc = $&step
alter vdn dc = $&step
op
let scratch = (-i(vdp) - i(vdn))/2
set id_down = $&scratch
alter vdp dc = 0
alter vdn dc = 0

* tail headroom
* ct is moved 0.1 V each way. At slow_cold a tail with exactly 0.1 V over its
* Vdsat changes its current by about 7 %, and one at the edge of saturation by
* about 17 %.
alter vtail dc = 0.1
op
let scratch = i(vtail)
set tail_high = $&scratch
alter vtail dc = -0.1
op
let scratch = i(vtail)
set tail_low = $&scratch

let gm_ms = -($id_up - $id_down)/$dv*1e3
let gm_ratio = gm_ms*1e-3/$loss
let tail_ma = $tail*1e3
let switch_drop_mv = $switch_drop*1e3
let tail_shift_pct = ($tail_low - $tail_high)/$tail*100
print gm_ms gm_ratio tail_ma switch_drop_mv tail_shift_pct
.endc

.end
