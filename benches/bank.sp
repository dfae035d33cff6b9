* ---------------------------------------------------------------------------
* bank.sp  band bank capacitance and Q per code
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
* Differential tank drive
* ---------------------------------------------------------------------------
vtp   tankp 0 dc 0.65 ac 0.5
vtn   tankn 0 dc 0.65 ac 0.5 180

xdut  vdd 0 tankp tankn band0 band1 band2 band_bank

.control
set noaskquit
save v(vdd) v(tankp) i(vtp)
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
.endc

.end
