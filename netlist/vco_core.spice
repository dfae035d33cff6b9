* ---------------------------------------------------------------------------
* vco_core.spice  cross-coupled NMOS core with switched PMOS tail
* ---------------------------------------------------------------------------
.subckt vco_core vdd vss vbp en_n ct tankp tankn

* cross-coupled pair
XM1 tankp tankn vss vss sg13_lv_nmos w=40u l=0.13u ng=8   ; gm 3x tank loss at slow, code 0
XM2 tankn tankp vss vss sg13_lv_nmos w=40u l=0.13u ng=8   ; matches XM1

* tail and power switch
XM3 ct  vbp  src vdd sg13_lv_pmos w=120u l=0.26u ng=30    ; 30 bias units for 1.5 mA, short L for headroom at slow_cold
XM4 src en_n vdd vdd sg13_lv_pmos w=96u  l=0.13u ng=30    ; under 55 mV at slow, 3.2u fingers match the bias copies

* wire loads
XCW1 tankp vss cparasitic c=10f
XCW2 tankn vss cparasitic c=10f
XCW3 ct    vss cparasitic c=20f
XCW4 src   vss cparasitic c=5f

.ends vco_core
