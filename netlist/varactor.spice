* ---------------------------------------------------------------------------
* varactor.spice  AC-coupled inversion-mode MOS varactor pair
* ---------------------------------------------------------------------------
* The gates sit at vbv, about vdd/2 + Vth, which puts the C-V edge near the
* middle of vtune. The bias time constant is kept short because the tank's DC
* level moves at start-up and the gate average must follow it back quickly.

.subckt varactor tankp tankn vtune vbv vss

* ---------------------------------------------------------------------------
* Coupling and gate bias
* ---------------------------------------------------------------------------
XCCP  tankp gp cap_cmim w=15.8u l=15.8u            ; 5x the largest varactor C at every corner
XCCN  tankn gn cap_cmim w=15.8u l=15.8u
XRBP  gp vbv vss rppd w=0.5u l=65u b=0             ; 30 kohm at bcs, the least allowed
XRBN  gn vbv vss rppd w=0.5u l=65u b=0

* ---------------------------------------------------------------------------
* Varactors, source and drain on vtune
* ---------------------------------------------------------------------------
XMVP  vtune gp vtune vss sg13_lv_nmos w=10u l=0.5u ng=5  ; 33 fF large-signal swing at slow
XMVN  vtune gn vtune vss sg13_lv_nmos w=10u l=0.5u ng=5

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCWTP tankp vss cparasitic c=2f
XCWTN tankn vss cparasitic c=2f
XCWGP gp    vss cparasitic c=1f
XCWGN gn    vss cparasitic c=1f
XCWVT vtune vss cparasitic c=3f

.ends varactor
