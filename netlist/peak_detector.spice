* ---------------------------------------------------------------------------
* peak_detector.spice  tank peak follower with replica threshold
* ---------------------------------------------------------------------------
* The threshold offset is placed in the replica's gate leg, as a bias
* current lifting the gate above ct through the ct filter resistor. The
* replica source is then vthr itself, so at the zero crossing (vpk = vthr)
* the replica and the followers see the same source voltage, the same body
* effect and the same sink drain voltage, and only the swing's own term is
* left to the offset. An offset in the source leg would leave the replica
* source about 50 mV above vss, with its sink in triode.

.subckt peak_detector vdd vss tankp tankn ct vbn vpk vthr

* ---------------------------------------------------------------------------
* Peak followers
* ---------------------------------------------------------------------------
XM1  vdd tankp vpk vss sg13_lv_nmos w=1u l=0.13u ng=1   ; small, for under 2 fF of tank load a side
XM2  vdd tankn vpk vss sg13_lv_nmos w=1u l=0.13u ng=1
XM3  vpk vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1      ; 2.5 uA sink, 1/20 of the bias diode
XC1  vpk vss cap_cmim w=8u l=8u                         ; 0.1 pF hold, 1 mV droop between peaks

* ---------------------------------------------------------------------------
* Replica and threshold offset
* ---------------------------------------------------------------------------
* XR1 both lifts the replica gate and filters the 2nd-harmonic ripple on ct
* (3 ns with XC2). Its 5.8 uA leaves through ct into the tail, which is well
* under 1 % of the tail current.
XR1  ct vref vss rppd w=0.5u l=98.6u b=0               ; 50 kohm, 0.29 V lift at 5.8 uA
XC2  vref vss cap_cmim w=6u l=6u                        ; 55 fF
XM4  vdd vref vthr vss sg13_lv_nmos w=1u l=0.13u ng=1   ; matches XM1
XM5  vthr vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1     ; matches XM3

* offset current
XM6  pg vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1       ; 1.5 uA, 1/34 of the bias diode
XM7  pg pg vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XM8  vref pg vdd vdd sg13_lv_pmos w=4u l=1u ng=4        ; four times XM7

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCWTP tankp vss cparasitic c=0.5f
XCWTN tankn vss cparasitic c=0.5f
XCWPK vpk   vss cparasitic c=2f
XCWTH vthr  vss cparasitic c=2f

.ends peak_detector
