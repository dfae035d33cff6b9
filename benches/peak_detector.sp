* ---------------------------------------------------------------------------
* peak_detector.sp  detector threshold, settling and tank load
* ---------------------------------------------------------------------------

.include netlist/bias.spice

.param fosc=5.7g vcm=0.43 ripple=20m

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The detector has its own supply source, so that idd_ua leaves out the
* bias block.
vdd   vdd   0 {vdd}
vdut  vddpd 0 {vdd}
vss   vss   0 0
ven   ein   0 {vdd}
ren   ein   en 1k
iiref iref  0 50u
riref iref  0 100k

xbias vdd vss iref en en_n vbp vbn vbv bias

* ---------------------------------------------------------------------------
* Tank drive and centre tap
* ---------------------------------------------------------------------------
* swing is the differential swing in Vpp. It climbs through seven 25 ns
* levels from 1.2 to 1.7 Vpp, drops to 1.3 Vpp at 175 ns, steps to 1.5 Vpp
* at 215 ns and ends at 1.9 Vpp from 255 ns for the stress check.
vswing swing 0 pwl(0 1.2  25n 1.2  25.1n 1.3  50n 1.3  50.1n 1.4
+                  75n 1.4  75.1n 1.45  100n 1.45  100.1n 1.5  125n 1.5
+                  125.1n 1.6  150n 1.6  150.1n 1.7  175n 1.7  175.1n 1.3
+                  215n 1.3  215.1n 1.5  255n 1.5  255.1n 1.9  275n 1.9)

btp   srcp  0 v = {vcm} + v(swing)/4*sin(2*pi*{fosc}*time)
btn   srcn  0 v = {vcm} - v(swing)/4*sin(2*pi*{fosc}*time)
vip   srcp  tankp 0
vin   srcn  tankn 0
bct   ct    0 v = {vcm} + {ripple}/2*cos(4*pi*{fosc}*time)

xdut  vddpd vss tankp tankn ct vbn vpk vthr peak_detector

.control
set noaskquit
save v(vpk) v(vthr) v(xdut.vref) v(ct) v(tankp) v(tankn) v(vddpd) i(vip) i(vin) vdut#branch

tran 1p 275n 0 2p
let margin = v(vpk) - v(vthr)

* ---------------------------------------------------------------------------
* Threshold
* ---------------------------------------------------------------------------
* Each level is read over its last 5 ns, and the zero is interpolated
* between the two levels that bracket it.
compose level values 1.2 1.3 1.4 1.45 1.5 1.6 1.7
let found = 0
let previous = 0
foreach step 0 1 2 3 4 5 6
  let t_end = ($step + 1)*25e-9
  let t_start = t_end - 5e-9
  set from = $&t_start
  set to = $&t_end
  meas tran settled avg margin from=$from to=$to
  let swing_now = level[$step]
  if $step > 0
    if found = 0
      if previous <= 0
        if settled > 0
          let zero_vpp = swing_before + (swing_now - swing_before)*(-previous)/(settled - previous)
          let found = 1
        end
      end
    end
  end
  let previous = settled
  let swing_before = swing_now
end
if found = 0
  echo "Error: vpk - vthr does not cross zero between 1.2 and 1.7 Vpp"
end
print zero_vpp

* ---------------------------------------------------------------------------
* Settling after the 1.3 to 1.5 Vpp step
* ---------------------------------------------------------------------------
meas tran final avg margin from=250n to=255n
let deviation = abs(margin - final) - 5m
meas tran t_settled when deviation=0 cross=last from=215n to=255n
let follow_ns = (t_settled - 215e-9)*1e9
print follow_ns

* ---------------------------------------------------------------------------
* Tank load at 1.45 Vpp
* ---------------------------------------------------------------------------
* The fundamental of each side's current is taken over the last 20 cycles
* of the 1.45 Vpp level. The phase is a vector, because a set variable
* keeps only six digits.
let amplitude = 1.45/4
let omega = 2*pi*5.7e9
let phase = omega*time
let p_quadrature = i(vip)*cos(phase)
let p_inphase = i(vip)*sin(phase)
let n_quadrature = -i(vin)*cos(phase)
let n_inphase = -i(vin)*sin(phase)
let window = 20/5.7e9
meas tran p_cos integ p_quadrature from=96.491228n to=100n
meas tran p_sin integ p_inphase from=96.491228n to=100n
meas tran n_cos integ n_quadrature from=96.491228n to=100n
meas tran n_sin integ n_inphase from=96.491228n to=100n
let tank_load_ff = (p_cos + n_cos)/window/(omega*amplitude)*1e15
let tank_g_us = (p_sin + n_sin)/window/amplitude*1e6
print tank_load_ff tank_g_us

let isupply = -i(vdut)
meas tran idd avg isupply from=95n to=100n
let idd_ua = idd*1e6
print idd_ua

* ---------------------------------------------------------------------------
* Device stress at 1.9 Vpp
* ---------------------------------------------------------------------------
* Only the followers see the swing. Their worst pairs are drain to gate at
* the tank's trough and gate to bulk at its crest.
meas tran p_low min v(tankp) from=260n to=275n
meas tran n_low min v(tankn) from=260n to=275n
meas tran p_high max v(tankp) from=260n to=275n
meas tran n_high max v(tankn) from=260n to=275n
meas tran pk_low min v(vpk) from=260n to=275n
meas tran vdd_high max v(vddpd) from=260n to=275n
let stress_v = max(vdd_high - min(p_low, n_low), max(p_high, n_high) - min(0, pk_low))
print stress_v
.endc

.end
