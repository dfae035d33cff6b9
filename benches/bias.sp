* ---------------------------------------------------------------------------
* bias.sp  bias block enable and supply current testbench
* ---------------------------------------------------------------------------

* supplies and pins
vdd vdd 0 {vdd}
vss vss 0 0
ven ein 0 pulse(0 {vdd} 0 100p 100p 1 2)
ren ein en 1k
iref iref 0 50u
riref iref 0 100k

* bias and core, coil replaced by a DC path
xbias vdd vss iref en en_n vbp vbn vbv bias
xdut vdd vss vbp en_n ctd tankp tankn vco_core
vtail ctd ct 0
rcoilp ct tankp 5
rcoiln ct tankn 5

.control
save i(vdd) i(vtail) v(vdd) v(en) v(vbp) v(vbn) v(vbv)
option method=gear reltol=1e-4 noinit

* en low
op
let idd_off_ua = -i(vdd)*1e6
print idd_off_ua

* en rising at t = 0
tran 10p 60n
let itail_ma = i(vtail)*1e3
let idd_ma = -i(vdd)*1e3
let en50 = v(vdd)[0]/2
meas tran tail_ma avg itail_ma from=50n to=60n
meas tran idd_en_ma avg idd_ma from=50n to=60n
let tail90 = 0.9*tail_ma
meas tran tail_delay trig v(en) val=$&en50 rise=1 targ itail_ma val=$&tail90 rise=1
meas tran vbp_v find v(vbp) at=60n
meas tran vbn_v find v(vbn) at=60n
meas tran vbv_v find v(vbv) at=60n

let t_tail90_ns = tail_delay*1e9
print t_tail90_ns
.endc

.end
