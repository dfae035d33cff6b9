* ---------------------------------------------------------------------------
* bias.spice  mirror bias with power-down
* ---------------------------------------------------------------------------
.subckt bias vdd vss iref en en_n vbp vbn vbv

* enable inverter
XM1 en_n en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2        ; slews the 0.2 pF switch gate in about 100 ps
XM2 en_n en vss vss sg13_lv_nmos w=4u l=0.13u ng=1        ; balances XM1

* reference diode
XM3 rs   vss  vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1    ; one finger of the core switch, always on
XM4 iref iref rs  vdd sg13_lv_pmos w=4u   l=0.26u ng=1    ; one tail unit
XR1 iref vbp vss rppd w=2u l=2u b=0                       ; 0.3 kohm link from the diode to the vbp pin
XC1 vbp vdd  cap_cmim w=60u l=60u                         ; 5.4 pF holds vbp and filters diode noise
* At enable the tail source and ct rise and pull vbp up through the tail's
* Cgs and Cgd. XC3 returns about the same charge from the falling en_n, so the
* tail reaches its current within a fraction of a nanosecond at every corner.
XC3 vbp en_n cap_cmim w=7u  l=7u                          ; 75 fF, matched to the tail kick

* buffer sink reference
XM5 ns  en_n vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1     ; switch copy, cuts the branch when off
XM6 vbn vbp  ns  vdd sg13_lv_pmos w=4u   l=0.26u ng=1     ; one tail unit, 50 uA
XM7 vbn vbn  vss vss sg13_lv_nmos w=2u   l=0.5u  ng=1     ; diode unit shared with the buffer sinks
XM8 vbn en_n vss vss sg13_lv_nmos w=1u   l=0.13u ng=1     ; holds vbn at vss when off

* varactor gate bias
* The equal resistors split vdd - 2 Vgs evenly, so vbv sits at vdd/2 + Vgs.
XR2 vdd vbv vss rppd w=1u l=19u b=0                       ; 5 kohm sets the output impedance
XR3 vbv vst vss rppd w=1u l=19u b=0                       ; equal to XR2 for vdd/2
XM9  vst vst vmid vss sg13_lv_nmos w=16u l=0.26u ng=4     ; wide, so that the varactor gate peak stays under 1.6 V at fast
XM10 vmid vmid vss vss sg13_lv_nmos w=16u l=0.26u ng=4    ; matches XM9
XC2 vbv vss  cap_cmim w=25u l=25u                         ; 0.9 pF holds vbv against tank coupling

* wire loads
XCW1 vbp  vss cparasitic c=10f
XCW2 vbn  vss cparasitic c=15f
XCW3 vbv  vss cparasitic c=10f
XCW4 en_n vss cparasitic c=10f

.ends bias
