* ---------------------------------------------------------------------------
* buffer.sp  output buffer gain, supply current and stress
* ---------------------------------------------------------------------------

.param fosc=5.7g vcm=0.65 amp=0.3 rtank=300

* ---------------------------------------------------------------------------
* Supply and sink bias (the bias block's 50 uA diode)
* ---------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ibn   0     vbn 50u
xmbn  vbn   vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* ---------------------------------------------------------------------------
* Differential tank drive through the tank's source impedance
* ---------------------------------------------------------------------------
vsp   srcp  0 dc {vcm} ac 0.5     sin({vcm} {amp} {fosc} 0 0 0)
vsn   srcn  0 dc {vcm} ac 0.5 180 sin({vcm} {amp} {fosc} 0 0 180)
rsp   srcp  tankp {rtank}
rsn   srcn  tankn {rtank}

xdut  vdd 0 tankp tankn vbn outp outn buffer
clp   outp  0 40f
cln   outn  0 40f

.control
set noaskquit
set omega = 35.814156e9
set period = 175.438596e-12

* tank load per side
ac lin 1 5.7g 5.7g
let iside = (v(srcp) - v(tankp))/300
let scratch = imag(iside/v(tankp))/$omega*1e15
echo "tank_load_ff = $&scratch"

* Gain at 0.3 V peak per side, after the gate bias has settled
tran 1p 40n 36n 2p
let vin  = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
meas tran in_pp  pp vin  from=36n to=40n
meas tran out_pp pp vout from=36n to=40n
let isupply = -i(vdd)
meas tran idd    avg isupply from=36n to=40n
let in_mvpp  = in_pp*1e3
let out_mvpp = out_pp*1e3
let gain     = out_pp/in_pp
let idd_ma   = idd*1e3
print in_mvpp out_mvpp gain idd_ma

* Stress at 0.6 V peak per side, the swing expected at fast
alter @vsp[sin] = [ 0.65 0.6 5.7g 0 0 0 ]
alter @vsn[sin] = [ 0.65 0.6 5.7g 0 0 180 ]
tran 1p 40n 36n 2p
let vg   = v(xdut.gp)
let vo   = v(outp)
let vb   = v(vbn)
let vs   = v(vdd)
let vr   = v(xdut.vgb)
let vk   = v(xdut.stk)
let worst = 0
* follower
let pair = vecmax(abs(vg - vs))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let pair = vecmax(abs(vg - vo))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let pair = vecmax(abs(vg))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let pair = vecmax(abs(vs - vo))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let pair = vecmax(abs(vs))
let worst = (pair gt worst)*pair + (pair le worst)*worst
* sink
let pair = vecmax(abs(vo - vb))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let pair = vecmax(abs(vo))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let pair = vecmax(abs(vb))
let worst = (pair gt worst)*pair + (pair le worst)*worst
* bias stack
let pair = vecmax(abs(vr - vk))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let pair = vecmax(abs(vr))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let pair = vecmax(abs(vk))
let worst = (pair gt worst)*pair + (pair le worst)*worst
let stress_v = worst
let gate_max_v = vecmax(vg)
print stress_v gate_max_v
.endc

.end
