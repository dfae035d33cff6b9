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
set amplitude = 0.3

* The gate average is moved by the swing and returns through the bias
* resistor, so the fundamental is taken over the last 20 cycles of a run six
* times the 5 ns limit of the bias time constant.
set tstop = 30e-9
let scratch = $tstop - 20/5.7e9
set tfrom = $&scratch

* capacitance and conductance per side at three tuning points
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

  * A phase written through a set variable keeps only six digits, which
  * turns part of the capacitive current into conductance, so it is a vector.
  let phase = 2*pi*5.7e9*time
  let quadrature = mean(-i(vtp)*cos(phase))
  let inphase = mean(-i(vtp)*sin(phase))
  let scratch = 2*quadrature/(2*pi*5.7e9*$amplitude)*1e15
  set c_$point = $&scratch
  echo "c_{$point}_ff = $&scratch"
  let scratch = 2*inphase/$amplitude*1e6
  set g_$point = $&scratch
  echo "g_{$point}_us = $&scratch"
end

let dc_ff = $c_vt0 - $c_vtvdd
print dc_ff

* Largest per-side conductance of the three points. The tank's differential
* admittance sees half of it.
let g_side_us = max($g_vt0, max($g_vtmid, $g_vtvdd))
print g_side_us

* Gate bias pole from vbv at vtune = 0, where the gate capacitance is largest.
alter vtn dc = 0
ac dec 50 1meg 10g
let gain_db = db(v(xdut.gp)/v(vbv))
meas ac f3db when gain_db=-3.0103 fall=1
let tau_ns = 1e9/(2*pi*f3db)
print tau_ns
.endc

.end
