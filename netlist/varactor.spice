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
XCCP  tankp gp cap_cmim w=20u l=20u                ; 543 fF at bcs, 8.7x the varactor's 63 fF at fast
XCCN  tankn gn cap_cmim w=20u l=20u
XRBP  gp vbv vss rppd w=0.5u l=10.7u b=0           ; 5.0 kohm at bcs and -20 C, 6.2 kohm and 4.5 ns at slow
XRBN  gn vbv vss rppd w=0.5u l=10.7u b=0

* ---------------------------------------------------------------------------
* Tuning filter
* ---------------------------------------------------------------------------
* The varactors draw an even-order current at twice the oscillation frequency,
* which would ripple the loop filter. XCT returns it to vss, and XRT keeps it
* off the pin. XRT is common to both sides, so its noise is weighed against
* the two gate resistors together (2.5 kohm at bcs and -20 C). Holding it
* 10 dB under them would take 250 ohm.
XRT   vtune vtf vss rppd w=1u l=3.5u b=0           ; about 1 kohm, 4.5 dB under the gate resistors
XCT   vtf vss cap_cmim w=26u l=26u                 ; 1 pF, 14 ohm at 11.4 GHz

* ---------------------------------------------------------------------------
* Varactors, source and drain on the filtered vtune
* ---------------------------------------------------------------------------
XMVP  vtf gp vtf vss sg13_lv_nmos w=9.3u l=0.5u ng=5  ; block C within 1 fF of the band plan's at 0, vdd/2 and vdd
XMVN  vtf gn vtf vss sg13_lv_nmos w=9.3u l=0.5u ng=5

.ends varactor
