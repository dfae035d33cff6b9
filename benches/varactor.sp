* ---------------------------------------------------------------------------
* varactor.sp  large-signal varactor capacitance and bias time constant
* ---------------------------------------------------------------------------

.param fosc=5.7g amp=0.3 vcm=0.65

* ---------------------------------------------------------------------------
* Supplies, bias and tuning
* ---------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbv   vbv   0 dc {vdd/2+0.4} ac 1
vtn   vtns  0 {vdd/2}
rvt   vtns  vtune 1k
cvt   vtune 0 10p

* ---------------------------------------------------------------------------
* Differential tank drive
* ---------------------------------------------------------------------------
vtp   tankp 0 dc {vcm} sin({vcm} {amp} {fosc} 0 0 0)
vtm   tankn 0 dc {vcm} sin({vcm} {amp} {fosc} 0 0 180)

xdut  tankp tankn vtune vbv 0 varactor

.control
set noaskquit
save v(vdd) i(vtp) v(xdut.gp) v(vbv)
op
let scratch = v(vdd)
set vddv = $&scratch
set omega = 35.814156e9
set period = 175.438596e-12
set amplitude = 0.3

* Run 60 ns so that the gate average has settled through the bias network,
* then take the fundamental over the last 20 cycles.
set tstop = 60e-9
let scratch = $tstop - 20*$period
set tfrom = $&scratch

foreach fraction 0 0.5 1
  set point = vtmid
  if $fraction = 0
    set point = vt0
  end
  if $fraction = 1
    set point = vtvdd
  end
  let vtune_set = $fraction*$vddv
  alter vtn dc = $&vtune_set
  tran 1p $tstop $tfrom 1p
  linearize i(vtp)
  let quadrature = mean(-i(vtp)*cos($omega*(time - 0)))
  let scratch = 2*quadrature/($omega*$amplitude)*1e15
  set c_$point = $&scratch
  echo "c_{$point}_ff = $&scratch"
end

let dc_ff = $c_vt0 - $c_vtvdd
print dc_ff

* Gate bias pole from vbv at vtune = 0, where the gate capacitance is largest.
alter vtn dc = 0
ac dec 50 1meg 10g
let gain_db = db(v(xdut.gp)/v(vbv))
meas ac f3db when gain_db=-3.0103 fall=1
let tau_ns = 1e9/(2*pi*f3db)
print tau_ns
.endc

.end
