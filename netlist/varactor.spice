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
XRBP  gp vbv vss rppd w=0.5u l=66.5u b=0           ; 30.5 kohm at bcs and 27 C, the least allowed is 30
XRBN  gn vbv vss rppd w=0.5u l=66.5u b=0

* ---------------------------------------------------------------------------
* Tuning filter
* ---------------------------------------------------------------------------
* The varactors draw an even-order current at twice the oscillation frequency,
* which would ripple the loop filter. XCT returns it to vss, and XRT keeps it
* off the pin. XRT is common to both sides, so its noise must stay 10 dB under
* the two gate resistors together (Rt at most 30k / 2 / 10 = 1.5 kohm).
XRT   vtune vtf vss rppd w=1u l=3.5u b=0           ; about 1 kohm, 12 dB under the gate resistors
XCT   vtf vss cap_cmim w=26u l=26u                 ; 1 pF, 14 ohm at 11.4 GHz

* ---------------------------------------------------------------------------
* Varactors, source and drain on the filtered vtune
* ---------------------------------------------------------------------------
XMVP  vtf gp vtf vss sg13_lv_nmos w=10u l=0.5u ng=5  ; 33 fF large-signal swing at slow
XMVN  vtf gn vtf vss sg13_lv_nmos w=10u l=0.5u ng=5

.ends varactor
