* ---------------------------------------------------------------------------
* vco_core.spice  cross-coupled NMOS core with switched PMOS tail
* ---------------------------------------------------------------------------
.subckt vco_core vdd vss vbp en_n ct tankp tankn

* cross-coupled pair
XM1 tankp tankn vss vss sg13_lv_nmos w=40u l=0.13u ng=8   ; 4.8 mS less gds at slow, 1.7 times the loss of code 0
XM2 tankn tankp vss vss sg13_lv_nmos w=40u l=0.13u ng=8   ; matches XM1

* tail and power switch
XM3 ct  vbp  src vdd sg13_lv_pmos w=60u l=0.26u ng=15    ; 15 bias units for 0.75 mA, short L for headroom at slow_cold
XM4 src en_n vdd vdd sg13_lv_pmos w=48u  l=0.13u ng=15    ; under 55 mV at slow, 3.2u fingers match the bias copies

* keep-alive
* One tail unit stays on while en is low, so the tank common mode sits near its
* running level. Without it the common mode steps by about 0.4 V at enable and
* kicks the AC-coupled varactor gates past 1.6 V to vss at fast.
XM5 ct  vbp  vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1       ; one bias unit, 50 uA

.ends vco_core
