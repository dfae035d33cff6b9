* ---------------------------------------------------------------------------
* core.sp  vco_core bias point testbench
* ---------------------------------------------------------------------------

* supplies and pins
vdd vdd 0 {vdd}
vss vss 0 0
ven ein 0 {vdd}
ren ein en 1k
iref iref 0 50u
riref iref 0 100k

* core with its bias, coil replaced by a DC path
xbias vdd vss iref en en_n vbp vbn vbv bias
xdut vdd vss vbp en_n ctd tankp tankn vco_core
vtail ctd ct 0
rcoilp ct tankp 5
rcoiln ct tankn 5

.control
option noinit
op

let tail_ma = i(vtail)*1e3
let gm_ms = @n.xdut.xm1.nsg13_lv_nmos[gm]*1e3
print tail_ma gm_ms
let gm_ms = @n.xdut.xm2.nsg13_lv_nmos[gm]*1e3
print gm_ms

let switch_drop_mv = (v(vdd)-v(xdut.src))*1e3
let tail_vds_margin_mv = (v(xdut.src)-v(ctd)-abs(@n.xdut.xm3.nsg13_lv_pmos[vdss]))*1e3
let ct_v = v(ct)
print switch_drop_mv tail_vds_margin_mv ct_v
.endc

.end
