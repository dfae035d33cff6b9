* ---------------------------------------------------------------------------
* tail_dac.sp  tail DAC current per code and vbp kick
* ---------------------------------------------------------------------------

.include netlist/bias.spice

* Code bits before (b) and after (a) the step at tstep. The DC sweep sets
* both to the same code.
.param b0=0 b1=0 b2=0 b3=0
.param a0=0 a1=0 a2=0 a3=0
.param tstep=10n vct=0.45

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
ven   ein  0 {vdd}
ren   ein  en 1k
iref  iref 0 50u
riref iref 0 100k

xbias vdd vss iref en en_n vbp vbn vbv bias

* ---------------------------------------------------------------------------
* DAC into the running centre tap
* ---------------------------------------------------------------------------
vc0   code0_n 0 pulse({vdd*(1-b0)} {vdd*(1-a0)} {tstep} 100p 100p 1 2)
vc1   code1_n 0 pulse({vdd*(1-b1)} {vdd*(1-a1)} {tstep} 100p 100p 1 2)
vc2   code2_n 0 pulse({vdd*(1-b2)} {vdd*(1-a2)} {tstep} 100p 100p 1 2)
vc3   code3_n 0 pulse({vdd*(1-b3)} {vdd*(1-a3)} {tstep} 100p 100p 1 2)

xdut  vdd vbp ct code0_n code1_n code2_n code3_n tail_dac
vct   ct   0 {vct}

* unit reference
* One tail unit behind one switch finger, as in every DAC unit, with its
* drain held at the same level as ct.
xsu   su   en_n vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
xtu   ctu  vbp  su  vdd sg13_lv_pmos w=4u   l=0.26u ng=1
vctu  ctu  0 {vct}

.control
set noaskquit
option noinit
save v(vbp) vct#branch vctu#branch

* ---------------------------------------------------------------------------
* Current per code
* ---------------------------------------------------------------------------
* The error is taken against the unit reference at the same point.
set worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam a0 = $&bit0
  alterparam a1 = $&bit1
  alterparam a2 = $&bit2
  alterparam a3 = $&bit3
  reset
  op
  let scratch = i(vct)*1e6
  echo "i_code{$code}_ua = $&scratch"
  let scratch = i(vctu)*1e6
  set unit = $&scratch
  if $code > 0
    let error = abs(i(vct) - $code*i(vctu))/($code*i(vctu))*100
    if error > $worst
      set worst = $&error
    end
  end
end

let i_unit_ua = $unit
let dac_error_pct = $worst
print i_unit_ua dac_error_pct

* ---------------------------------------------------------------------------
* vbp kick at the code steps
* ---------------------------------------------------------------------------
* Each step starts from its own operating point, so vbp holds its DC value
* until tstep. The kick is read over the whole 50 ns window and again from
* 1 ns after the step, past the spike of the edges themselves. vbp recovers
* through the bias filter over microseconds, so the window holds the settled
* part as well.
set worst = 0
set worst_settled = 0
foreach code 0 7 14
  let next = $code + 1
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  let step0 = next - 2*floor(next/2)
  let step1 = floor(next/2) - 2*floor(next/4)
  let step2 = floor(next/4) - 2*floor(next/8)
  let step3 = floor(next/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam a0 = $&step0
  alterparam a1 = $&step1
  alterparam a2 = $&step2
  alterparam a3 = $&step3
  reset
  tran 5p 60n 0 5p
  let excursion = abs(v(vbp) - v(vbp)[0])*1e3
  let kick = vecmax(excursion)
  let settled = vecmax(excursion*(time gt 11n))
  echo "kick_code{$code}_mv = $&kick"
  if kick > $worst
    set worst = $&kick
  end
  if settled > $worst_settled
    set worst_settled = $&settled
  end
end

let dac_kick_mv = $worst
let dac_kick_settled_mv = $worst_settled
print dac_kick_mv dac_kick_settled_mv
.endc

.end
