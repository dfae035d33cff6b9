* ---------------------------------------------------------------------------
* bias.sp  bias block enable, supply current and noise testbench
* ---------------------------------------------------------------------------

* supplies and pins
vdd vdd 0 dc {vdd} ac 1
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

* noise probes
* htail gives the tail current as a voltage (1 V/A) for .noise, and btemp
* gives the corner's temperature in kelvin.
htail tail_sense 0 vtail 1
btemp kelvin 0 v=temper+273.15

* varactor load on vbv
* The varactor gates are thin oxide and leak, so their current is drawn
* through the vbv filter resistor in a last operating point, at vtune = 0
* where the gate voltage is largest. rvload keeps the load off every
* earlier analysis, and the tank pins sit on vss, which leaves the gates'
* DC unchanged and keeps the coupling capacitors off ct.
xvar vss vss vtune vbv_load vss varactor
vtune vtune 0 0
rvload vbv vbv_load 1e12

.control
save i(vdd) i(vtail) v(vdd) v(en) v(vbp) v(vbn) v(vbv) v(xbias.vdiv) v(kelvin)
option method=gear reltol=1e-4 noinit
let boltzmann = 1.380649e-23
let offset = 1e6

* en low
op
let idd_off_ua = -i(vdd)*1e6
let vbv_drop_mv = (v(xbias.vdiv) - v(vbv))*1e3
let scratch = v(kelvin)
set kelvin = $&scratch
let scratch = v(vdd)
set supply = $&scratch
print idd_off_ua vbv_drop_mv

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

* ---------------------------------------------------------------------------
* Noise at 1 MHz, en high
* ---------------------------------------------------------------------------
* The save list above would leave .noise with no output, so it is dropped.
delete all
alter ven dc = $supply
op

* tail current into ct
* With a summary point, ngspice 45 adds each device's share of the output
* density to the noise plot (onoise_<device>, V/sqrt(Hz)), for the PSP
* devices as well. The shares add in power to onoise_spectrum. The name
* below holds for the schematic of the bias block only.
noise v(tail_sense) vdd lin 1 $&offset $&offset 1
let tail_noise_pa = onoise_spectrum*1e12
let reference = onoise_n.xbias.xm4.nsg13_lv_pmos
let tail_noise_ref_pct = 100*(reference/onoise_spectrum)^2
print tail_noise_pa tail_noise_ref_pct

* phase noise through the pushing
* L = K^2 S_I / (2 f^2), for 50 MHz/mA (schematic, slow) and 5 MHz/mA
* (extracted blocks).
let density = onoise_spectrum^2
let pn_pushing_50_dbc = 10*log10((50e9)^2*density/(2*offset^2))
let pn_pushing_5_dbc = 10*log10((5e9)^2*density/(2*offset^2))
print pn_pushing_50_dbc pn_pushing_5_dbc

* vbv
noise v(vbv) vdd lin 1 $&offset $&offset
let vbv_noise_nv = onoise_spectrum*1e9
let vbv_noise_ohm = onoise_spectrum^2/(4*boltzmann*$kelvin)
print vbv_noise_nv vbv_noise_ohm

* ---------------------------------------------------------------------------
* Filter drop with the varactor gates attached
* ---------------------------------------------------------------------------
alter rvload resistance = 1
op
let vbv_load_drop_mv = (v(xbias.vdiv) - v(vbv))*1e3
print vbv_load_drop_mv
.endc

.end
