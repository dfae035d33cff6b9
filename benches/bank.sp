* ---------------------------------------------------------------------------
* bank.sp  band bank capacitance, Q and stress per code
* ---------------------------------------------------------------------------

.param fosc=5.7g

* ---------------------------------------------------------------------------
* Supplies and band pins
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vb0   b0  0 0
vb1   b1  0 0
vb2   b2  0 0
rb0   b0  band0 1k
rb1   b1  band1 1k
rb2   b2  band2 1k

* ---------------------------------------------------------------------------
* Differential tank drive, AC for C and Q, sine for stress
* ---------------------------------------------------------------------------
vtp   tankp 0 dc 0.65 ac 0.5     sin(0.65 0.6 {fosc} 0 0 0)
vtn   tankn 0 dc 0.65 ac 0.5 180 sin(0.65 0.6 {fosc} 0 0 180)

xdut  vdd 0 tankp tankn band0 band1 band2 band_bank

.control
set noaskquit
op
let scratch = v(vdd)
set vddv = $&scratch
set omega = 35.814156e9

* per-side admittance of every code
foreach code 0 1 2 3 4 5 6 7
  let bit0 = ($code - 2*floor($code/2))*$vddv
  let bit1 = (floor($code/2) - 2*floor($code/4))*$vddv
  let bit2 = floor($code/4)*$vddv
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  ac lin 1 5.7g 5.7g
  let yside = -i(vtp)/v(tankp)
  let scratch = real(yside)
  set yre$code = $&scratch
  let scratch = imag(yside)
  set yim$code = $&scratch
  let scratch = imag(yside)/$omega*1e15
  echo "c_code{$code}_ff = $&scratch"
end

* whole bank Q with every unit in, and the residue with every unit out
let q_on = $yim0/$yre0
print q_on
let off_residue_ff = $yim7/$omega*1e15
print off_residue_ff

* stress at code 7 (all off) and code 2 (unit 1 off, others on)
set stress = 0
foreach code 7 2
  let bit0 = ($code - 2*floor($code/2))*$vddv
  let bit1 = (floor($code/2) - 2*floor($code/4))*$vddv
  let bit2 = floor($code/4)*$vddv
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  tran 1p 3n 1n 2p
  let worst = $stress
  foreach unit 0 1 2
    let vsp  = v(xdut.sp{$unit})
    let vsn  = v(xdut.sn{$unit})
    let von  = v(xdut.on{$unit})
    let vmd  = v(xdut.mid{$unit})
    let vbd  = v(band{$unit})
    let vref = v(xdut.vmid)
    let vsup = v(vdd)
*   switch and pull-downs
    let pair = vecmax(abs(vsp - von))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vsp - vsn))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vsn - von))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vsp))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vsn))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
*   reference pass gate
    let pair = vecmax(abs(vmd - vbd))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vmd - von))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vmd - vref))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vmd - vsup))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vmd))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vbd - vref))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(von - vref))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vref))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vref - vsup))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
*   inverter
    let pair = vecmax(abs(von))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vbd))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(von - vbd))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(von - vsup))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vbd - vsup))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
    let pair = vecmax(abs(vsup))
    let worst = (pair gt worst)*pair + (pair le worst)*worst
  end
  set stress = $&worst
end
let stress_v = $stress
print stress_v
.endc

.end
