* ---------------------------------------------------------------------------
* comparator.spice  PMOS-input StrongARM latch with NAND SR output
* ---------------------------------------------------------------------------
* The input pair is PMOS because the peak detector holds its output as low
* as 0.2 V, where an NMOS pair would sit near or below threshold. The PMOS
* pair still resolves at 0.5 V of common mode on the 1.08 V supply at slow.

.subckt comparator vdd vss clk vpk vthr cmp

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
* The latch resets while clk is high and decides from the falling edge, so
* cmp has settled half a period before the rising edge on which the
* controller samples it and steps the code. clkbuf and kick are both driven
* from clkb, so the dummies switch with the tail.
XMCP  clkb   clk  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; small, the only load on clk
XMCN  clkb   clk  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMBP  clkbuf clkb vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; drives the tail and the four reset gates
XMBN  clkbuf clkb vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
XMDP  kick   clkb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; rises as fast as dp and dn reset
XMDN  kick   clkb vss vss sg13_lv_nmos w=0.3u l=2u    ng=1   ; falls over the 3 ns the pair's drains take to reach vdd

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------
* Every internal node is reset to vss while clk is high. The side whose
* input is the lower voltage draws more current and wins, so outp rises
* when vpk is above vthr.
*
* With three devices stacked under vdd the pair reaches triode before the
* outputs turn the NMOS latch on, so it gives little gain ahead of the latch
* and the latch devices set most of the offset. The tail switch is made weak
* to hold the pair's source lower and keep it in saturation longer. With an
* 8u/0.13u switch the offset sigma was about 6 mV, and with this one it is
* about 2.6 mV at 0.25 V of common mode and 1.7 mV at 0.35 V.
XMT   tail clkbuf vdd  vdd  sg13_lv_pmos w=1u l=0.26u ng=1   ; weak, to keep the pair in saturation
XMIP  dp   vthr   tail tail sg13_lv_pmos w=8u l=0.5u  ng=4   ; 4 um^2 for 1.6 mV sigma of the pair
XMIN  dn   vpk    tail tail sg13_lv_pmos w=8u l=0.5u  ng=4   ; matches XMIP
XMLP  outp outn   dp   tail sg13_lv_pmos w=8u l=0.5u  ng=4   ; 4 um^2, L held at 0.5u for headroom
XMLN  outn outp   dn   tail sg13_lv_pmos w=8u l=0.5u  ng=4
XMKP  outp outn   vss  vss  sg13_lv_nmos w=8u l=1u    ng=4   ; 8 um^2, the largest share of the offset
XMKN  outn outp   vss  vss  sg13_lv_nmos w=8u l=1u    ng=4

* kickback compensation
* At the end of every decision the pair sits in triode with its drains at
* vdd, and its channel charge leaves the inputs again at reset. Each dummy
* holds the same channel while clk is high, so kick must follow clk. It
* rises with the reset and falls slowly as the pair's drains climb through
* the decision. Driven the other way round, the dummies add to the kickback
* instead of cancelling it.
XMCKP kick vpk    kick kick sg13_lv_pmos w=8u l=0.5u  ng=4   ; channel charge equal to XMIN
XMCKN kick vthr   kick kick sg13_lv_pmos w=8u l=0.5u  ng=4   ; equal to XMIP

* reset switches
XMRDP dp   clkbuf vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMRDN dn   clkbuf vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMROP outp clkbuf vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMRON outn clkbuf vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Output inverters
* ---------------------------------------------------------------------------
* Both outputs rise together by about a threshold before the latch
* separates them. The inverters are skewed high to keep that common rise
* from reaching the SR latch as a glitch.
XMSP  setb   outp vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; skewed high, PMOS four times the NMOS
XMSN  setb   outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP  resetb outn vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; matches the set side, so the latch sees equal loads
XMQN  resetb outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* NAND SR latch
* ---------------------------------------------------------------------------
XMA1  cmp  setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMA2  cmp  cmpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMA3  cmp  setb na  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMA4  na   cmpb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1  cmpb resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB2  cmpb cmp    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB3  cmpb resetb nb  vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB4  nb   cmp    vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCWK  clkbuf vss cparasitic c=3f
XCWKB clkb   vss cparasitic c=1f
XCWKK kick   vss cparasitic c=1f
XCWT  tail   vss cparasitic c=2f
XCWDP dp     vss cparasitic c=1f
XCWDN dn     vss cparasitic c=1f
XCWOP outp   vss cparasitic c=1f
XCWON outn   vss cparasitic c=1f
XCWS  setb   vss cparasitic c=1f
XCWR  resetb vss cparasitic c=1f
XCWQ  cmp    vss cparasitic c=2f
XCWQB cmpb   vss cparasitic c=1f

.ends comparator
