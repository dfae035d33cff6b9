* ---------------------------------------------------------------------------
* tail_dac.spice  binary-weighted PMOS tail DAC for amplitude control
* ---------------------------------------------------------------------------
.subckt tail_dac vdd vbp ct code0_n code1_n code2_n code3_n

* Every unit is a tail unit behind one 3.2 um switch finger, as in the core
* and the bias copy, so each unit sees the same switch drop. A segment's
* switch raises its tail source at turn-on and pulls vbp up through the
* tail's gate. The capacitor from its code line returns that charge as the
* line falls, at 2 fF a unit, which brings vbp back within 0.01 mV after a
* one-unit step (each fF a unit moves it by about 0.2 mV).
*
* A segment that turns off lets its tail source fall in weak inversion over
* tens of nanoseconds, so its own charge comes back late. At a carry (7 to
* 8) vbp therefore peaks at about 1.8 mV during the edges and is still
* 0.5 mV off 1 ns later.

* segment 0, one unit
XS0 s0  code0_n vdd vdd sg13_lv_pmos w=3.2u  l=0.13u ng=1   ; one core switch finger per unit
XT0 ct  vbp     s0  vdd sg13_lv_pmos w=4u    l=0.26u ng=1   ; one tail unit, 50 uA
XC0 vbp code0_n cap_cmim w=1.14u l=1.14u                    ; 2.1 fF, smallest MIM plate

* segment 1, two units
XS1 s1  code1_n vdd vdd sg13_lv_pmos w=6.4u  l=0.13u ng=2
XT1 ct  vbp     s1  vdd sg13_lv_pmos w=8u    l=0.26u ng=2
XC1 vbp code1_n cap_cmim w=1.58u l=1.58u                    ; 4 fF

* segment 2, four units
XS2 s2  code2_n vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=4
XT2 ct  vbp     s2  vdd sg13_lv_pmos w=16u   l=0.26u ng=4
XC2 vbp code2_n cap_cmim w=2.26u l=2.26u                    ; 8 fF

* segment 3, eight units
XS3 s3  code3_n vdd vdd sg13_lv_pmos w=25.6u l=0.13u ng=8
XT3 ct  vbp     s3  vdd sg13_lv_pmos w=32u   l=0.26u ng=8
XC3 vbp code3_n cap_cmim w=3.21u l=3.21u                    ; 16 fF

.ends tail_dac
