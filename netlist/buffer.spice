* ---------------------------------------------------------------------------
* buffer.spice  AC-coupled NMOS source-follower output buffer, push-pull sinks
* ---------------------------------------------------------------------------
* The follower gates sit one PMOS level shift above the tank's own DC level
* rather than at a fixed bias. As the swing builds, the tank's common mode
* falls by about 120 mV at slow, and a fixed bias would leave the gates that
* far low, to return through the gate resistors over tens of nanoseconds
* while the follower's input capacitance, and with it the frequency, drifts.
* With the bias following the tank, the gate step and the bias step nearly
* cancel.

.subckt buffer vdd vss tankp tankn vbn outp outn

* ---------------------------------------------------------------------------
* Gate bias
* ---------------------------------------------------------------------------
XRSP  tankp tcm vss rhigh w=0.5u l=16.8u b=0        ; 50 kohm common-mode sense, 20 uS a side
XRSN  tankn tcm vss rhigh w=0.5u l=16.8u b=0
XMLS  vss tcm vls vls sg13_lv_pmos w=10u l=0.5u     ; level shift, own well
XRLS  vls vgb vss rppd w=0.5u l=15u b=0            ; 7.5 kohm, lifts vgb off the followers' knee at slow
XMBS  vgb vpb vdd vdd sg13_lv_pmos w=32u l=1u       ; weak inversion, for headroom under vdd at slow
XMBD  vpb vpb vdd vdd sg13_lv_pmos w=32u l=1u
XRBR  vpb vss vss rppd w=0.5u l=85u b=0            ; 10 uA at slow, 20 uA at fast
XCGB  vgb vss cap_cmim w=14u l=14u                 ; holds vgb against the common-mode ripple

* ---------------------------------------------------------------------------
* Coupling
* ---------------------------------------------------------------------------
* Before the swing starts the tank's DC level is 120 mV higher, and vgb
* cannot follow it that close to vdd at slow, so the gates start about 40 mV
* low. A slow return (200 ns) would leave them low through every settled
* window and cost the followers that much headroom, so the gates return in
* about 10 ns instead, before the first window, at the cost of about 1.5% of
* the tank swing through the gate resistors.
XCCP1 tankp gp cap_cmim w=18u l=18u                ; 0.49 pF a side, coupling ratio 0.96
XCCN1 tankn gn cap_cmim w=18u l=18u
XRBP  gp vgb vss rhigh w=0.5u l=6.66u b=0          ; 20 kohm, 10 ns with the coupling capacitor
XRBN  gn vgb vss rhigh w=0.5u l=6.66u b=0

* ---------------------------------------------------------------------------
* Followers and sinks
* ---------------------------------------------------------------------------
* Each sink is mostly a short-channel device whose gate is AC-coupled from
* the opposite tank node, so that it pulls hardest as its own output must
* fall and lets go at the top of the output (push-pull), where the follower
* then carries only the small mirrored floor and keeps its Vgs low. It is
* driven from the tank, not from the other output, so the two sides form no
* loop.
XMFP  vdd gp outp vss sg13_lv_nmos w=24u l=0.13u ng=12   ; gain against the tank load
XMFN  vdd gn outn vss sg13_lv_nmos w=24u l=0.13u ng=12
XMSP  outp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2     ; 2 bias units, 0.1 mA, a floor under the short sink
XMSN  outn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMAP  outp ap vss vss sg13_lv_nmos w=16u l=0.13u ng=8    ; short sink, pulls outp as tankn rises
XMAN  outn an vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XCAP  tankn ap cap_cmim w=10u l=10u                ; 0.15 pF, coupling ratio about 0.83
XCAN  tankp an cap_cmim w=10u l=10u
XRAP  ap vbn vss rhigh w=0.5u l=6.66u b=0          ; 20 kohm, 3 ns, so the tank's common-mode step has gone before the windows
XRAN  an vbn vss rhigh w=0.5u l=6.66u b=0

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCWTP tankp vss cparasitic c=2f
XCWTN tankn vss cparasitic c=2f
XCWGP gp    vss cparasitic c=1f
XCWGN gn    vss cparasitic c=1f
XCWAP ap    vss cparasitic c=1f
XCWAN an    vss cparasitic c=1f
XCWOP outp  vss cparasitic c=3f
XCWON outn  vss cparasitic c=3f
XCWB  vgb   vss cparasitic c=1f

.ends buffer
