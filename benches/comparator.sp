* ---------------------------------------------------------------------------
* comparator.sp  comparator offset, decision time and supply current
* ---------------------------------------------------------------------------

* vpk ramps by 2*span over tramp from tstart, 0.25 mV per 25 ns clock period.
* The span of 20 mV each side covers four sigma of the offset over mismatch,
* and the ramp starts half a period after the first edge, so that no edge
* meets vpk exactly at vthr.
.param cm=0.35 span=0.02 tstart=17.5n tramp=4u
.param period=25n tedge=5n

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
vclk  clk  0 pulse(0 {vdd} {tedge} 100p 100p {period/2-100p} {period})

* ---------------------------------------------------------------------------
* Inputs behind the detector's hold capacitance
* ---------------------------------------------------------------------------
* Both inputs see the same 5 kohm and 300 fF, so the kickback is equal on
* the two sides and settles (1.5 ns time constant) long before the next
* decision.
vpks  vpks  0 pwl(0 {cm-span} {tstart} {cm-span} {tstart+tramp} {cm+span})
vthrs vthrs 0 {cm}
rpk   vpks  vpk  5k
rthr  vthrs vthr 5k
chpk  vpk   0 300f
chthr vthr  0 300f

xdut  vdd vss clk vpk vthr cmp comparator
cload cmp 0 10f

.control
set noaskquit
save vdd clk cmp vpk vthr vpks vthrs vdd#branch
op
let scratch = v(vdd)/2
set vhalf = $&scratch

* offset from the ramp at three common modes
* The edge that made the last rise of cmp is the first one after which cmp
* stays high, and the input is read there from the source, ahead of the
* kickback on the hold node.
foreach point 350 250 500
  let scratch = $point*1e-3
  alterparam cm = $&scratch
  reset
  tran 10p 4030n 0 50p
  meas tran tlast when v(cmp)=$vhalf rise=last
  meas tran cmp_end find v(cmp) at=4020n
  if cmp_end < $vhalf
    echo "error: cmp is low at the end of the ramp at a common mode of $point mV"
    quit 1
  end
  let edge = 5e-9 + 25e-9*floor((tlast - 5e-9)/25e-9)
  meas tran vin_edge find v(vpks) at=edge
  let scratch = (vin_edge - $point*1e-3)*1e3
  if $point = 350
    echo "offset_mv = $&scratch"
    let isupply = -i(vdd)
    meas tran idd avg isupply from=5n to=4005n
    let scratch = idd*1e6
    echo "idd_ua = $&scratch"
  else
    echo "offset_cm{$point}_mv = $&scratch"
  end
end

* decision time for +10 mV
* vpk steps from 10 mV below vthr to 10 mV above in the reset phase before
* the edge at 55 ns, so cmp rises from low on that edge.
alterparam cm = 0.35
alterparam span = 0.01
alterparam tstart = 43n
alterparam tramp = 1n
reset
tran 2p 80n 0 10p
meas tran tclk when v(clk)=$vhalf rise=3
meas tran tcmp when v(cmp)=$vhalf rise=1 from=55n
let scratch = (tcmp - tclk)*1e12
echo "decision_ps = $&scratch"

* kickback on the hold node
let kick = abs(v(vpk) - v(vpks))
meas tran kick_peak max kick from=1n to=80n
let scratch = kick_peak*1e3
echo "kickback_mv = $&scratch"
.endc

.end
