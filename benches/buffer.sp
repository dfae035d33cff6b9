* ---------------------------------------------------------------------------
* buffer.sp  output buffer gain and supply current
* ---------------------------------------------------------------------------

* The gate bias follows the tank's DC level, so vcm is that of the running
* tank (0.43 to 0.45 V over the corners), not of the idle one.
.param fosc=5.7g vcm=0.44 amp=0.3 rtank=300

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
save tankp tankn outp outn srcp vdd#branch

* tank load per side
ac lin 1 5.7g 5.7g
let iside = (v(srcp) - v(tankp))/300
let scratch = imag(iside/v(tankp))/$omega*1e15
echo "tank_load_ff = $&scratch"

* Gain at 0.3 V peak per side. The gate biases return from the swing's start
* within about 10 ns, long before the window at 1 us.
tran 2p 1000n 996n 2p
let vin  = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
meas tran in_pp  pp vin  from=996n to=1000n
meas tran out_pp pp vout from=996n to=1000n
let isupply = -i(vdd)
meas tran idd    avg isupply from=996n to=1000n
let in_mvpp  = in_pp*1e3
let out_mvpp = out_pp*1e3
let gain     = out_pp/in_pp
let idd_ma   = idd*1e3
print in_mvpp out_mvpp gain idd_ma
.endc

.end
