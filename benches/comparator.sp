* ---------------------------------------------------------------------------
* comparator.sp  comparator offset, decision time and supply current
* ---------------------------------------------------------------------------

* The comparator decides from each falling clk edge, at tedge + period/2 +
* k*period. vpk ramps by 2*span over tramp from tstart, 0.25 mV per 25 ns
* clock period. The span of 20 mV each side covers four sigma of the offset
* over mismatch, and the ramp starts half a period after the first falling
* edge, so that no decision meets vpk exactly at vthr.
.param cm=0.35 span=0.02 tstart=30n tramp=4u
.param period=25n tedge=5n rclk=4k

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
* rclk is the output resistance of sg13g2_buf_1, the kit's smallest buffer,
* whose rising delay grows by 2.8 ns/pF at typical (2.8 ns/pF over ln 2).
* A clock from any larger cell has faster edges.
vdd   vdd   0 {vdd}
vss   vss   0 0
vclk  clks  0 pulse(0 {vdd} {tedge} 100p 100p {period/2-100p} {period})
rclk  clks  clk {rclk}

* ---------------------------------------------------------------------------
* Inputs behind the detector's hold capacitance
* ---------------------------------------------------------------------------
* Both inputs see the same 5 kohm and 300 fF, so the kickback is equal on
* the two sides and settles (1.5 ns time constant) long before the next
* decision. vpkref is the same network without the comparator, so that the
* kickback can be read apart from the step of vpk.
vpks  vpks  0 pwl(0 {cm-span} {tstart} {cm-span} {tstart+tramp} {cm+span})
vthrs vthrs 0 {cm}
rpk   vpks  vpk    5k
rthr  vthrs vthr   5k
rref  vpks  vpkref 5k
chpk  vpk    0 300f
chthr vthr   0 300f
cref  vpkref 0 300f

xdut  vdd vss clk vpk vthr cmp comparator
cload cmp 0 10f

.control
set noaskquit
save vdd clk cmp vpk vthr vpks vthrs vpkref vdd#branch
op
let scratch = v(vdd)/2
set vhalf = $&scratch

* first falling edge and period of vclk
set tfirst = 17.5e-9
set period = 25e-9

* ---------------------------------------------------------------------------
* Offset from the ramp at three common modes
* ---------------------------------------------------------------------------
* The falling edge that made the last rise of cmp is the last one before
* it, and the input is read there from the source, ahead of the kickback
* on the hold node. A failed measure keeps its old value, so each one is
* preset and checked.
foreach point 350 250 500
  let scratch = $point*1e-3
  alterparam cm = $&scratch
  reset
  tran 10p 4045n 0 50p

  let cmp_start = 0
  let cmp_end = 0
  let tlast = 0
  meas tran cmp_start find v(cmp) at=40n
  meas tran cmp_end find v(cmp) at=4040n
  meas tran tlast when v(cmp)=$vhalf rise=last
  if cmp_start > $vhalf
    echo "Error: cmp is high at the start of the ramp at a common mode of $point mV"
    quit 1
  end
  if cmp_end < $vhalf
    echo "Error: cmp is low at the end of the ramp at a common mode of $point mV"
    quit 1
  end
  if tlast < 40e-9
    echo "Error: no rise of cmp on the ramp at a common mode of $point mV"
    quit 1
  end

  let edge = $tfirst + $period*floor((tlast - $tfirst)/$period)
  meas tran vin_edge find v(vpks) at=edge
  let scratch = (vin_edge - $point*1e-3)*1e3
  if $point = 350
    echo "offset_mv = $&scratch"

    * decision at the last crossing, under one ramp step of overdrive
    let edge_search = edge - 1e-9
    let tfall = 0
    let trise = 0
    meas tran tfall when v(clk)=$vhalf fall=1 from=$&edge_search
    meas tran trise when v(clk)=$vhalf rise=1 from=$&tlast
    if tfall = 0 | trise = 0
      echo "Error: no clk edge around the last rise of cmp"
      quit 1
    end
    let scratch = (tlast - tfall)*1e12
    echo "decision_ramp_ps = $&scratch"
    let scratch = (trise - tlast)*1e9
    echo "margin_ramp_ns = $&scratch"

    let isupply = -i(vdd)
    meas tran idd avg isupply from=5n to=4005n
    let scratch = idd*1e6
    echo "idd_ua = $&scratch"
  else
    echo "offset_cm{$point}_mv = $&scratch"
  end
end

* ---------------------------------------------------------------------------
* Decision time for +10 mV
* ---------------------------------------------------------------------------
* vpk steps from 10 mV below vthr to 10 mV above while clk is high, between
* the rising edge at 55 ns and the falling edge at 67.5 ns. cmp must stay
* low through the rest of that reset phase and rise after the falling edge,
* well before the rising edge at 80 ns, where the controller samples it.
alterparam cm = 0.35
alterparam span = 0.01
alterparam tstart = 57n
alterparam tramp = 1n
reset
tran 2p 105n 0 10p

let tclk = 0
let tcmp = 0
let tnext = 0
meas tran tclk when v(clk)=$vhalf fall=3
meas tran tcmp when v(cmp)=$vhalf rise=1 from=55n
meas tran tnext when v(clk)=$vhalf rise=4
if tclk = 0 | tcmp = 0 | tnext = 0
  echo "Error: no decision on the step of vpk"
  quit 1
end
if tcmp < tclk
  echo "Error: cmp rose before the falling edge"
  quit 1
end
let scratch = (tcmp - tclk)*1e12
echo "decision_ps = $&scratch"
let scratch = (tnext - tcmp)*1e9
echo "margin_ns = $&scratch"

* ---------------------------------------------------------------------------
* Kickback on the hold nodes
* ---------------------------------------------------------------------------
* The window starts at the second rising edge, because the first reset
* starts from the operating point, where the latch sits balanced.
let kick_pk = abs(v(vpk) - v(vpkref))
let kick_thr = abs(v(vthr) - v(vthrs))
meas tran peak_pk max kick_pk from=28n to=105n
meas tran peak_thr max kick_thr from=28n to=105n
let scratch = 1e3*peak_pk
if peak_thr > peak_pk
  let scratch = 1e3*peak_thr
end
echo "kickback_mv = $&scratch"
.endc

.end
