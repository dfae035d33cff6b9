* ---------------------------------------------------------------------------
* resistor_noise.sp  poly resistor noise density against 4kTR
* ---------------------------------------------------------------------------

* Each resistor hangs from a supply at vdd/2 and is fed at its lower end by a
* current source, so the lower node carries the resistor's own noise alone.
* rhigh is the vbv filter resistor, rppd the divider resistor of the bias.
vhigh top_high 0 dc {vdd/2} ac 1
xhigh top_high end_high 0 rhigh w=0.5u l=18u b=7
ihigh end_high 0 dc 10n

vppd  top_ppd  0 dc {vdd/2} ac 1
xppd  top_ppd  end_ppd  0 rppd w=1u l=19u b=0
ippd  end_ppd  0 dc 1u

btemp kelvin 0 v=temper+273.15

.control
let boltzmann = 1.380649e-23

* resistance at a small current
op
let scratch = v(kelvin)
set kelvin = $&scratch
let scratch = (v(top_high) - v(end_high))/10n
set r_high = $&scratch
let scratch = (v(top_ppd) - v(end_ppd))/1u
set r_ppd = $&scratch
let rhigh_kohm = $r_high/1e3
let rppd_kohm = $r_ppd/1e3
print rhigh_kohm rppd_kohm

* Each resistor is run twice: with 10 mV across it, near the vbv filter's
* own DC, and with 300 mV across it, where the kit's flicker term shows.
* R is read again from each operating point.
foreach drop 0.01 0.3
  let scratch = $drop/$r_high
  alter ihigh dc = $&scratch
  let scratch = $drop/$r_ppd
  alter ippd dc = $&scratch
  op
  let scratch = (v(top_high) - v(end_high))/@ihigh[dc]
  set r_high_now = $&scratch
  let scratch = (v(top_ppd) - v(end_ppd))/@ippd[dc]
  set r_ppd_now = $&scratch

  noise v(end_high) vhigh lin 1 1e6 1e6
  let scratch = onoise_spectrum^2/(4*boltzmann*$kelvin*$r_high_now)
  set ratio_high = $&scratch

  noise v(end_ppd) vppd lin 1 1e6 1e6
  let scratch = onoise_spectrum^2/(4*boltzmann*$kelvin*$r_ppd_now)
  set ratio_ppd = $&scratch

  if $drop < 0.1
    echo "rhigh_noise_ratio = $ratio_high"
    echo "rppd_noise_ratio = $ratio_ppd"
  else
    echo "rhigh_noise_ratio_300mv = $ratio_high"
    echo "rppd_noise_ratio_300mv = $ratio_ppd"
  end
end
.endc

.end
