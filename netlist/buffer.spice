* ---------------------------------------------------------------------------
* buffer.spice  AC-coupled NMOS source-follower output buffer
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
XRLS  vls vgb vss rppd w=0.5u l=10u b=0            ; 5 kohm, lifts vgb with the current at fast
XMBS  vgb vpb vdd vdd sg13_lv_pmos w=32u l=1u       ; weak inversion, for headroom under vdd at slow
XMBD  vpb vpb vdd vdd sg13_lv_pmos w=32u l=1u
XRBR  vpb vss vss rppd w=0.5u l=85u b=0            ; 10 uA at slow, 20 uA at fast
XCGB  vgb vss cap_cmim w=14u l=14u                 ; holds vgb against the common-mode ripple

* ---------------------------------------------------------------------------
* Coupling
* ---------------------------------------------------------------------------
* Before the swing starts the tank's DC level is 120 mV higher, and vgb
* cannot follow it that close to vdd at slow, so the gates start about 35 mV
* low. The 2 pF coupling and 100 kohm gate resistors slow their return to
* about 200 ns, so that it moves the frequency by under 0.1 MHz in 10 ns.
XCCP1 tankp gp cap_cmim w=26u l=26u                ; 2 pF a side, coupling ratio 0.99
XCCP2 tankp gp cap_cmim w=26u l=26u
XCCN1 tankn gn cap_cmim w=26u l=26u
XCCN2 tankn gn cap_cmim w=26u l=26u
XRBP  gp vgb vss rhigh w=0.5u l=33.7u b=0          ; 100 kohm, light end capacitance on the gate
XRBN  gn vgb vss rhigh w=0.5u l=33.7u b=0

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
