* ---------------------------------------------------------------------------
* buffer.spice  AC-coupled NMOS source-follower output buffer
* ---------------------------------------------------------------------------
* The follower gates are biased from a resistor and two stacked NMOS diodes
* rather than a resistor divider. The stack tracks the follower's threshold,
* so the gate level holds near 1 V from 1.08 V to 1.32 V. A plain divider
* either starves the sink at slow_cold or lifts the gate peak above 1.6 V to
* vss at fast.

.subckt buffer vdd vss tankp tankn vbn outp outn

* ---------------------------------------------------------------------------
* Gate bias
* ---------------------------------------------------------------------------
XRGB  vdd vgb vss rppd w=0.5u l=58u b=0            ; 30 kohm, 3 to 10 uA into the stack
XMGT  vgb vgb stk vss sg13_lv_nmos w=1u l=1u       ; threshold replica, upper
XMGB  stk stk vss vss sg13_lv_nmos w=1u l=1u       ; threshold replica, lower
XCGB  vgb vss cap_cmim w=14u l=14u                 ; holds vgb against the common-mode ripple

* ---------------------------------------------------------------------------
* Coupling
* ---------------------------------------------------------------------------
XCCP  tankp gp cap_cmim w=18u l=18u                ; coupling ratio 0.96
XCCN  tankn gn cap_cmim w=18u l=18u
XRBP  gp vgb vss rppd w=0.5u l=48u b=0             ; 25 kohm, 2% of the tank loss
XRBN  gn vgb vss rppd w=0.5u l=48u b=0

* ---------------------------------------------------------------------------
* Followers and sinks
* ---------------------------------------------------------------------------
XMFP  vdd gp outp vss sg13_lv_nmos w=24u l=0.13u ng=12   ; gain against the 20 fF tank load budget
XMFN  vdd gn outn vss sg13_lv_nmos w=24u l=0.13u ng=12
XMSP  outp vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=20   ; 20 bias units, 1.0 mA
XMSN  outn vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=20

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCWTP tankp vss cparasitic c=2f
XCWTN tankn vss cparasitic c=2f
XCWGP gp    vss cparasitic c=1f
XCWGN gn    vss cparasitic c=1f
XCWOP outp  vss cparasitic c=3f
XCWON outn  vss cparasitic c=3f
XCWB  vgb   vss cparasitic c=1f

.ends buffer
