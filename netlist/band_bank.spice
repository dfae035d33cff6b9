* ---------------------------------------------------------------------------
* band_bank.spice  3-bit switched MIM band capacitor bank
* ---------------------------------------------------------------------------
* A unit is switched in while its band bit is low, so code 0 gives the lowest
* band. Off switch nodes are held near vdd/2 so that the tank swing neither
* forward-biases a junction nor over-stresses the off switch.

.subckt band_bank vdd vss tankp tankn band0 band1 band2

* ---------------------------------------------------------------------------
* Mid-rail reference for the off switch nodes
* ---------------------------------------------------------------------------
XRMT  vdd  vmid vss rppd w=0.5u l=385u b=0         ; 200 kohm, 3 uA at 1.2 V
XRMB  vmid vss  vss rppd w=0.5u l=385u b=0         ; 200 kohm, equal split

* ---------------------------------------------------------------------------
* Bit complements (on<N> high switches unit N in)
* ---------------------------------------------------------------------------
XMIP0 on0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; static gate drive
XMIN0 on0 band0 vss vss sg13_lv_nmos w=1u l=0.13u
XMIP1 on1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMIN1 on1 band1 vss vss sg13_lv_nmos w=1u l=0.13u
XMIP2 on2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMIN2 on2 band2 vss vss sg13_lv_nmos w=1u l=0.13u

* ---------------------------------------------------------------------------
* Unit 0, 23 fF step per side
* ---------------------------------------------------------------------------
XC0P  tankp sp0 cap_cmim w=4.6u l=4.6u             ; step 23 fF through the off residue
XC0N  tankn sn0 cap_cmim w=4.6u l=4.6u
XMS0  sp0 on0 sn0 vss sg13_lv_nmos w=14.3u l=0.13u ng=7 ; unit Q above 20 at slow, odd ng keeps sp0 and sn0 alike
XMD0P sp0 on0 vss vss sg13_lv_nmos w=1u l=0.13u    ; DC pull-down only
XMD0N sn0 on0 vss vss sg13_lv_nmos w=1u l=0.13u
XRB0P sp0 mid0 vss rppd w=0.655u l=50.6u b=0       ; 20 kohm, end capacitance of the former 30 kohm
XRB0N sn0 mid0 vss rppd w=0.655u l=50.6u b=0
* The mid-rail reference is switched per unit because six bias resistors
* pulled to vss would drag a 200 kohm divider far below vdd/2.
XMT0N mid0 band0 vmid vss sg13_lv_nmos w=0.5u l=0.13u   ; pass gate, no DC load
XMT0P mid0 on0   vmid vdd sg13_lv_pmos w=0.5u l=0.13u
* As the swing builds, the tank's common mode falls by about 120 mV, and the
* unit MIMs carry most of that step onto the off nodes. XCM<N> holds the mid
* node at about twice the unit's common-mode capacitance, so the off nodes
* return through their own bias resistors in about 3 ns. The pass gates at
* mid-rail reach 50 to 230 kohm at slow and slow_cold, and the small remainder
* that leaves through them settles over some hundreds of nanoseconds.
XCM0  mid0 vss cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Unit 1, 46 fF step per side
* ---------------------------------------------------------------------------
XC1P  tankp sp1 cap_cmim w=6.38u l=6.38u           ; step 46 fF through the off residue
XC1N  tankn sn1 cap_cmim w=6.38u l=6.38u
XMS1  sp1 on1 sn1 vss sg13_lv_nmos w=28.6u l=0.13u ng=13 ; twice unit 0
XMD1P sp1 on1 vss vss sg13_lv_nmos w=1u l=0.13u
XMD1N sn1 on1 vss vss sg13_lv_nmos w=1u l=0.13u
XRB1P sp1 mid1 vss rppd w=0.655u l=50.6u b=0
XRB1N sn1 mid1 vss rppd w=0.655u l=50.6u b=0
XMT1N mid1 band1 vmid vss sg13_lv_nmos w=0.5u l=0.13u
XMT1P mid1 on1   vmid vdd sg13_lv_pmos w=0.5u l=0.13u
XCM1  mid1 vss cap_cmim w=14u l=14u

* ---------------------------------------------------------------------------
* Unit 2, 93 fF step per side
* ---------------------------------------------------------------------------
XC2P  tankp sp2 cap_cmim w=8.97u l=8.97u           ; step 93 fF through the off residue
XC2N  tankn sn2 cap_cmim w=8.97u l=8.97u
XMS2  sp2 on2 sn2 vss sg13_lv_nmos w=57.2u l=0.13u ng=25 ; four times unit 0
XMD2P sp2 on2 vss vss sg13_lv_nmos w=1u l=0.13u
XMD2N sn2 on2 vss vss sg13_lv_nmos w=1u l=0.13u
XRB2P sp2 mid2 vss rppd w=0.655u l=50.6u b=0
XRB2N sn2 mid2 vss rppd w=0.655u l=50.6u b=0
XMT2N mid2 band2 vmid vss sg13_lv_nmos w=0.5u l=0.13u
XMT2P mid2 on2   vmid vdd sg13_lv_pmos w=0.5u l=0.13u
XCM2  mid2 vss cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* Fixed band origin, 86 fF per side
* ---------------------------------------------------------------------------
* Two capacitors in opposite senses keep the plate parasitics alike on both
* tank nodes. The pair gives up about the 17 fF a side that the buffer's
* push-pull sinks add to the tank, so the bands stay where the crossings
* put them.
XCFA  tankp tankn cap_cmim w=3.74u l=3.74u         ; centres the extracted bands between the crossings
XCFB  tankn tankp cap_cmim w=3.74u l=3.74u

.ends band_bank
