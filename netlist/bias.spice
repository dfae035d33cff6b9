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
* The diode's flicker noise, mirrored 15 times, reaches the phase through
* the pushing, so vbp is filtered by its parts as vbv is. A kick on vbp now
* recovers through XR1 with a time constant of about 2.6 us.
XR1 iref vbp vss rhigh w=0.5u l=18u b=7                   ; 0.48 Mohm typical, carries no DC
XC1 vbp vdd  cap_cmim w=60u l=60u                         ; 5.4 pF, with XR1 a 60 kHz corner
* At enable the tail source and ct rise and pull vbp up through the tail's
* Cgs and Cgd. XC3 returns about the same charge from the falling en_n, so the
* tail reaches its current within a fraction of a nanosecond at every corner.
XC3 vbp en_n cap_cmim w=4.4u l=4.4u                       ; 30 fF, matched to the tail kick

* buffer sink reference
XM5 ns  en_n vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1     ; switch copy, cuts the branch when off
XM6 vbn vbp  ns  vdd sg13_lv_pmos w=4u   l=0.26u ng=1     ; one tail unit, 50 uA
XM7 vbn vbn  vss vss sg13_lv_nmos w=2u   l=0.5u  ng=1     ; diode unit shared with the buffer sinks
XM8 vbn en_n vss vss sg13_lv_nmos w=1u   l=0.13u ng=1     ; holds vbn at vss when off

* varactor gate bias
* The equal resistors split vdd - 2 Vgs evenly, so vbv sits at vdd/2 + Vgs.
XR2 vdd vdiv vss rppd w=1u l=19u b=0                      ; 5 kohm
XR3 vdiv vst vss rppd w=1u l=19u b=0                      ; equal to XR2 for vdd/2
XM9  vst vst vmid vss sg13_lv_nmos w=16u l=0.26u ng=4     ; wide, so that the varactor gate peak stays under 1.6 V at fast
XM10 vmid vmid vss vss sg13_lv_nmos w=16u l=0.26u ng=4    ; matches XM9

* vbv filter
* Above its corner (about 15 kHz) the filter leaves the resistor's own noise
* divided by (w R C)^2, so the density at 1 MHz is set by R and C, not by the
* corner. rhigh makes the 4kTR of its resistance as rppd does, in a fifth of
* the length, and carries no DC, so its larger flicker term stays idle.
* cap_cmim stands in for a denser thin-oxide nMOS capacitor, whose gate
* leakage at 85 C (48 nA at ss and 0.5 uA at ff for 20 pF) would drop 17 to
* 160 mV across XR4.
XR4 vdiv vbv vss rhigh w=0.5u l=18u b=7                   ; 0.32 Mohm at bcs and 85 C, 0.48 Mohm typical
XC10 vbv vss cap_cmim w=30u l=30u                         ; 17 units at Magic's 30 um limit, 20.7 pF at bcs
XC11 vbv vss cap_cmim w=30u l=30u
XC12 vbv vss cap_cmim w=30u l=30u
XC13 vbv vss cap_cmim w=30u l=30u
XC14 vbv vss cap_cmim w=30u l=30u
XC15 vbv vss cap_cmim w=30u l=30u
XC16 vbv vss cap_cmim w=30u l=30u
XC17 vbv vss cap_cmim w=30u l=30u
XC18 vbv vss cap_cmim w=30u l=30u
XC19 vbv vss cap_cmim w=30u l=30u
XC20 vbv vss cap_cmim w=30u l=30u
XC21 vbv vss cap_cmim w=30u l=30u
XC22 vbv vss cap_cmim w=30u l=30u
XC23 vbv vss cap_cmim w=30u l=30u
XC24 vbv vss cap_cmim w=30u l=30u
XC25 vbv vss cap_cmim w=30u l=30u
XC26 vbv vss cap_cmim w=30u l=30u

* wire loads
XCW1 vbp  vss cparasitic c=10f
XCW2 vbn  vss cparasitic c=15f
XCW3 vbv  vss cparasitic c=10f
XCW4 en_n vss cparasitic c=10f

.ends bias
