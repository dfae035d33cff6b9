* ---------------------------------------------------------------------------
* hoylc.spice  5.7 GHz LC VCO top level
* ---------------------------------------------------------------------------
* The blocks come from their own files and the coil from inductor.spice,
* which every bench includes beside this file.

.subckt hoylc vdd vss en band0 band1 band2 vtune iref outp outn

* bias and enable
xbias vdd vss iref en en_n vbp vbn vbv bias

* oscillator core and tank
xcore vdd vss vbp en_n ct tankp tankn vco_core
xcoil tankp tankn ct vss inductor
xbank vdd vss tankp tankn band0 band1 band2 band_bank
xvaractor tankp tankn vtune vbv vss varactor

* output buffer
xbuffer vdd vss tankp tankn vbn outp outn buffer

* inter-block wire loads
* Tank routing from the core to the coil ports and along the bank, varactor
* and buffer taps, 150 um of TopMetal1 per side at about 0.13 fF/um.
xwire_tankp tankp vss cparasitic c=20f
xwire_tankn tankn vss cparasitic c=20f
xwire_ct    ct    vss cparasitic c=10f
xwire_vbp   vbp   vss cparasitic c=5f
xwire_vbn   vbn   vss cparasitic c=10f
xwire_vbv   vbv   vss cparasitic c=5f
xwire_en_n  en_n  vss cparasitic c=5f

.ends hoylc
