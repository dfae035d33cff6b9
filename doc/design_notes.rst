.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==================
hoylc design notes
==================

1. Design failures
==================

Each failure met while designing hoylc is kept here with its cause and fix.
Figures are from schematic simulations at the corner named, run with
``signoff sim`` or with a scratch deck of the block, as each note says.

1.1 Slow tail start
-------------------

The first bias block started the tail in 23 ns at typical. With en low the tail
source node droops to about 0.62 V and ct to about 0.04 V. At enable both rise
and push vbp up by 77 mV through the tail's gate capacitance, and the first
version (8u/0.5u tail units, 2 kohm and 2.4 pF on vbp) recovered with a time
constant of about 19 ns. The fix was tail units of 4u/0.26u (a quarter of the
gate area), no series resistor and 5.4 pF on vbp.

1.2 Enable kick on vbp
----------------------

A large vbp capacitor alone left the tail at 94.6% of its current 1 ns after
enable at slow. A 75 fF capacitor from en_n to vbp now returns a matching charge
as en_n falls, and the tail is within 0.6% of its final current at 1 ns at every
corner (scratch deck of bias and core).

1.3 First coil geometry
-----------------------

The first trial geometry (3 um trace, 150 um inner diameter) gave L0_diff of
3.84 nH and Q_diff of 6.0 in the spiral model, from too long and narrow a trace.
The model now solves the inner diameter for L0_diff = 3.0 nH at each width, and
the turns and width were swept. Two turns reach Q_diff = 10 at 7.7 um width but
have 29 fF of differential self-capacitance. Three turns have 19 fF, so three
turns were chosen.

1.4 Differential impedance sign
-------------------------------

The first form of the differential impedance, (Y11 + Y22 - Y12 - Y21) / det(Y),
returns 2/Ya for a plain pi network instead of Zs in parallel with 2/Ya. The
correct form is (Y11 + Y22 + Y12 + Y21) / det(Y), which equals
Z11 + Z22 - Z12 - Z21. A known-answer test now catches the wrong sign.

1.5 ngspice complex tables
--------------------------

The first reader of ngspice ``wrdata`` output rejected real files, because
``wrdata`` repeats the name of each complex vector over its real and imaginary
columns. The reader now expects the names in pairs.

1.6 Shared mid-rail bias of the bank
------------------------------------

With units switched in, their pulled-down bias resistors dragged a shared 200
kohm divider far below vdd/2. A small pass gate per unit now disconnects its bias
while the unit is in.

1.7 Follower gate bias from a divider
-------------------------------------

A plain resistor divider for the buffer gates could not keep the gate within
1.6 V of vss at fast and still leave headroom for the sink at slow_cold. A
resistor into two stacked NMOS diodes holds the gate near 0.95 to 1.0 V at every
corner.

1.8 Bands far too high
----------------------

The first whole oscillator ran at 6.71 GHz at band code 4 and vtune = vdd/2
(osc, typical). The blocks together put 0.34 pF per side on the tank, against
the 0.52 pF that code 4 needs. A fixed pair of cap_cmim across the tank, placed
in the band bank, now sets the band origin.

1.9 Tank swing in the voltage-limited region
--------------------------------------------

With a 1.5 mA tail the tank swung 2.2 to 2.4 Vpp differential at typical and
slow (osc), with ct at 0.52 V, so each side swung from near vss to twice ct. The
NMOS followers could then give only 0.5 to 0.6 of that swing. The tail was cut
to 1.0 mA (20 bias units), which gives 1.8 Vpp at typical and 1.5 Vpp at slow.

1.10 Slow frequency drift after start
-------------------------------------

The osc bench at 20 ns failed its own settling rule at typical and slow. The
frequency drifts by 10 to 15 MHz after the oscillation builds, with a time
constant of about 16 ns, because the varactor gate average is moved by the
large swing on its nonlinear capacitance and returns through the 30 kohm bias
resistors. The osc and bands runs were lengthened to 70 ns so that two windows
18 ns apart agree within 1 MHz.

1.11 Buffer output below 0.8 of the tank swing
----------------------------------------------

The plan gives the buffer an output swing of at least 0.8 of the tank swing
into 40 fF per side, kept as the project's row buffer_drive. It was missed by
the first three attempts and held out of reach after two looks, and the sixth
attempt meets it. The attempts and their figures are listed below (out_ratio
from osc unless a note says otherwise).

1. NMOS followers as planned, with the 1.5 mA tail: 0.60 at typical and 0.49
   at slow. Sizing in a scratch AC deck of the buffer alone (follower 24 um to
   48 um, sink length 0.5 um to 0.26 um, a higher gate stack) moved the
   small-signal gain only between 0.63 and 0.75. Body effect with the bulk at
   vss, the sink's output conductance at a 0.24 to 0.30 V output level, and the
   40 fF load at 5.7 GHz hold an NMOS follower near 0.75.
2. Plain PMOS followers, each in its own n-well tied to its output, with the
   1.0 mA tail: 0.725 at typical, 0.673 at slow and 0.653 at slow_cold. With the
   gate returned to vss the output sits at the follower's Vsg (0.60 to 0.73 V),
   so the sources run out of headroom on the rising half at 1.08 V.
3. PMOS followers whose current sources are two thirds driven from the
   opposite output, with the 1.0 mA tail: 0.758 at typical, 0.662 at slow, 0.620
   at slow_cold and 0.847 at fast. The cross-driven pair is a positive-feedback
   loop with a loop gain up to 0.5, which would need its own stability row.

The cause common to all three is a tank swing of 1.5 to 2 Vpp differential on
a 1.08 V supply, which leaves a follower too little headroom, together with
the small-signal limits above. The tail was then cut to 0.75 mA, which lowers
the swing, and the planned NMOS followers were kept because neither PMOS form
reached 0.8 at slow. A buffer that drives the divider is still judged at every
corner by the project's row buffer_swing, which holds the output to the same
400 mVpp floor as the tank, so a buffer that stops following fails it.

A fourth look was taken in a scratch deck of the buffer alone at slow, to see
whether a fourth attempt in the oscillator could reach 0.85 there. With the
followers' bulk tied to their outputs in the kit's isolbox (an isolated
p-well) the ratio at 1.2 Vpp read 0.663, against 0.655 as built, because the
well's junction adds about 36 fF to each output. With the gate bias also
lifted to vdd it read 0.718, and even a bound that cannot be built (no well
capacitance, gate bias at 1.2 V) stopped at 0.814, so no fourth attempt was
made.

A fifth look split each sink and drove a short-channel half from the opposite
tank node through a coupling capacitor (a push-pull follower, with no loop
because it is driven from the tank). In the buffer alone at slow it reached
0.850 to 0.884 at the built supply current, and in the whole oscillator at
fast 0.822, so the row is within reach of a buffer of this form. It adds 21
to 32 fF a side to the tank, which moved the frequency at band code 4 down by
123 MHz at fast, while the landed band plan keeps only 147 MHz over the top
limit at the fast_wcs crossing; and its gate bias did not settle within the
osc bench's windows at slow_bcs. Taking it needs the bank's fixed capacitance
cut and the bank redrawn, a change of the band plan that was not made in that
release.

The sixth attempt took the push-pull form into the oscillator, with the short
sinks' gate bias returning in 6 ns, and first read 0.733 at slow_bcs (16 um)
and 0.743 (24 um), short again. The slow_bcs waveform gave two causes. The
follower still carried the mirrored half-sink's 0.5 mA at the top of its
output, where the short sink is off, so its Vgs there stayed at 0.72 V. And
its gate ran 46 mV under its bias in the settled windows. The gates start low
when the swing begins, and the 2 pF and 100 kohm of note 1.36 return them over
200 ns, long after the windows at 30 to 45 ns. The mirror floor was cut to 4
um (0.1 mA), the short sink does the rest of the pulling down, and the
follower gates now couple through 0.49 pF with 20 kohm, which returns them in
about 10 ns, before the windows, at the cost of about 1.5% of the tank swing.
The level-shift resistor went from 5 to 7.5 kohm. The row then read 0.865 at
slow_bcs and 0.893 to 1.014 at the other corners (scratch copy), and 0.853 at
slow_bcs once the short sinks' coupling was cut for the bands' settling
(note 1.42). The buffer
adds about 17 fF a side more than before, which moved the band code 4
frequency down by about 97 MHz at every corner, and the bank's fixed pair was
cut from 104 to 86 fF a side (3.74 um square, bank redrawn) to give it back.
Band code 4 then ran at 5.705 GHz at typical against 5.712 GHz, and 5.399 GHz
at the bottom of slow_bcs and 6.173 GHz at the top of fast. The buffer draws
less than before, about 1 mA in all at slow instead of 1.6 mA. Each attempt
and look has its own record in ``doc/attempts``, the sixth with every case
that was run.

1.12 Core gain margin below the planned factor of 3
---------------------------------------------------

With the tail at 0.75 mA each device of the pair has a gm of 5.1 mS at slow
(core bench, slow). The least settled swing at slow, 1035 mVpp at band code 0
(bands, slow), puts the differential tank resistance near 1.0 kohm, so the
loss 2/Rp is about 2.0 mS and the margin is about 2.6 rather than the planned
3. The start-up rows keep a wide margin (5.2 ns at most at slow over ten
mismatch seeds, against 40 ns), so the pair was not widened, which would have
added capacitance that the band plan does not have.

1.13 Tune figure named by a negative voltage
--------------------------------------------

The first tune measure named each point by the median of its vtune node, which
reads -2 mV at the 0 V step behind its 1 kohm feed, so the point was printed
as ``f_c0_-002mv_ghz`` and the plot generator could not read it. Points are
now named by the step in their file name. The typical and slow tune runs were
measured again from their waveforms with the fixed code.

1.14 Planted fault that did not apply
-------------------------------------

The patch of the fault core_pair_miswired was first made against an older
vco_core.spice. A later change to the comment of the line above its hunk left
the patch without its context, so the faults check reported an error instead of
a catch (whole sign-off run before CI). The patch was made again from the
current netlist, and the faults check then caught both planted faults.

1.15 Band plan short at the passive crossings
---------------------------------------------

With the coil on its corner sheet resistance and the tuning filter in the
varactor, code 0 at vtune = 0 ran at 5.521 GHz at slow_bcs, above the
specification's 5.5 GHz, and code 7 at vtune = vdd reached 5.974 GHz at
fast_wcs (bands, schematic). The bank was reworked against the 1% margin that
both crossings must keep after extraction. The attempts and their figures are
listed below (lowest frequency at slow_bcs, highest at fast_wcs, least overlap
at slow).

1. Units 1.32 times larger in area with their switches (steps of 23, 46 and
   93 fF per side) and the fixed pair cut from 170 to 140 fF per side, then to
   135 fF: 5.367 GHz, 6.083 GHz and 53.5 MHz with the core extracted and the
   bank and varactor still schematic.
2. The same with every drawn block extracted: 5.284 GHz, 5.819 GHz and
   51.3 MHz. The highest frequency missed 5.9 GHz at fast_wcs and at slow
   (5.867 GHz). The extracted bank holds 225 fF per side at code 7 against
   188 fF on its schematic, because the interleaved source and drain strips of
   each off switch couple spN to snN (9.5, 4.8 and 2.4 fF for units 2, 1 and
   0), which the differential swing doubles, and the tank lines add 8 fF. Code
   0 gains only 7 fF, so the step per bit falls from 23.5 to 20.0 fF.
3. The fixed pair cut to 104 fF per side, which moves the highest frequency
   at fast_wcs up by about 3.4% and the lowest at slow_bcs by about 2.3%. The
   figures on the extracted blocks are in the README.

1.16 Bands not settled at slow
------------------------------

With the coil at its wcs sheet resistance the tank Q at slow falls from 8.3 to
7.0, and one bands point at slow drifted 1.02 MHz between its two windows
18 ns apart, against the 1 MHz rule (bands, slow, schematic). Each bands point
now runs for 80 ns instead of 70 ns.

1.17 Device-internal vectors in the saved waveforms
---------------------------------------------------

``save allv`` kept every vector of the run in ngspice 45, 210 of the osc
bench's 299 being internal nodes of the PSP devices (134 MB for one osc run).
``save nointernals`` keeps node voltages and source currents only, 99 vectors
in all. osc also keeps only the last 25 ns of each run, which hold its
settling windows, and one startup run now writes 22 MB instead of 65 MB.

1.18 Rule script refused as a command bench
-------------------------------------------

signoff voids the figures of a command bench that never reads
``$SIGNOFF_NETLIST``, so the first rules bench gave no value on any drawn
block. ``python3 -m hoylc.rules`` now takes ``--netlist`` and fails unless the
top cell of the GDS carries a label for every port of the subcircuit of the
same name in that netlist, so its figures belong to the circuit that is
signed off.

1.19 Planted fault on the schematic of a drawn block
----------------------------------------------------

Once vco_core is simulated from its extracted layout, the fault
core_pair_miswired, a patch of its schematic, no longer reaches the whole
oscillator's rows, and a whole sign-off run reported that no item of
function_typical went from pass to fail under it. The same slip in the
layout script (the stub of one gate run to the wrong strap) crosses other straps
and shorts the tank ports to vss, and signoff then simulates nothing, which is
no catch. The schematic slip is kept and is now caught by the LVS of the core's
own configuration, beside the layout fault core_drain_strap_swapped.

1.20 Core gain margin with the corner coil
------------------------------------------

With the wcs coil the least settled swing at slow is 766 mVpp (bands on the
extracted blocks, whole sign-off run) with a 0.84 mA tail, so the differential
tank resistance of code 0 is about 0.72 kohm and the loss 2/Rp about 2.8 mS.
The pair's gm less gds is 4.8 mS at slow (core bench), 1.7 times the loss,
against the plan's 3 and the first cut's 2.6 (note 1.12). The core's own row
holds the ratio to at least 1.5 on the 2.8 mS loss, which asks for more gm
(4.2 mS) than a ratio of 2 on the first cut's 2.0 mS loss would. Start-up stays far
inside its limit (6.98 ns at most at slow over ten mismatch seeds, growth time
constant 0.77 ns), so the tail and the pair were not enlarged.

1.21 Wide-metal spacing not seen by the kit's deck
--------------------------------------------------

The kit's KLayout deck reports the wide-metal spacing rules (M1.e, M1.f, Mx.e,
Mx.f, TM2.bR) only where a narrow line faces a wide one. Two wide Metal1 lines
0.2 um apart, two 12 um Metal2 lines 0.3 um apart and two 6 um TopMetal2 lines
4 um apart all passed the kit's run_drc.py and signoff's drc check. The
project's own rule script measures every wide edge against all metal of its
layer, so the rows wide_spacing of the three drawn blocks catch these cases.

1.22 Varactor gate resistors under 30 kohm at bcs
-------------------------------------------------

The extracted gate bias resistors read 29.85 kohm at bcs and 27 C and
29.64 kohm at -20 C, under the 30 kohm that the tuning path's noise budget
allows. They were lengthened from 65 um to 66.5 um.

1.23 Tune sweep over its time limit
-----------------------------------

On the extracted blocks the typical tune sweep (39 runs of 100 ns) had not
finished after the bench's 40 minutes, while the slow sweep (33 runs) had.
The tune bench, which runs outside CI only, now has 60 minutes.

1.24 Frequency drift at the clean-clone CI run
----------------------------------------------

The first CI run on the finished blocks failed osc at slow_cold: the vtune = vdd
run, which must settle before its stress counts, drifted 1.01 MHz between its
windows at 70 ns, after the gate resistors of note 1.22 had lengthened the
varactor bias time constant by 2%. The same run read 0.61 MHz at 90 ns, so the
decay has a slower part than the 16 to 18 ns time constant. The bands points,
at 80 ns, drifted up to 0.84 MHz at slow (CI run's waveforms). The vtune-end
runs of osc and every bands point now run for 90 ns. The same CI run also
stopped two bands runs at the bench's 20 minute limit with every core busy,
so bands now has 45 minutes and osc 20.

1.25 Coil temperature coefficient
---------------------------------

The coil netlist and the spiral model applied TopMetal2's whole temperature
coefficient (3800 ppm/K) to the skin-effect Rs. With a skin depth of 1.2 um in
a 3 um trace, Rs grows only as rho to the power 0.61, so the coil lost too
much Q when hot: Q_diff read 6.96 at slow (wcs sheet, 85 C) instead of 7.40.
The netlist and the model now apply tc1 times d ln Rs / d ln rho, written as
an expression of topmetal2_sheet, and known-answer tests hold the netlist to
the model at 85 C and -20 C. Every figure at slow and slow_bcs moved with it.

1.26 Core driven alone in the model
-----------------------------------

The first model drove each block in a deck of its own. The core alone, with
no other load on the tank's common mode, read 3.6 fF less differential
capacitance than inside the loaded tank, because the common-mode swing at
twice the oscillation frequency then differs. The model ran at 5.662 GHz at
slow against 5.600 GHz for the transistors (osc, CI run), 1.1% high, outside
the row. The model now drives the whole tank without its coil in one
transient and reads each block's current in a 0 V source of its own. The
error at slow fell to 0.20% against the model's own reference transient
(scratch run on the slow corner's extracted netlists, with the coil of note
1.25).

1.27 Step limit with a zero-width pulse
---------------------------------------

The reference transient holds its window to 1 ps steps with a pulse source,
whose corners are breakpoints. With zero pulse width ngspice set no
breakpoint after the first edge, and the window ran at the coarse 4 ps step
while looking fine. The pulse now has equal rise, width and fall, and a test
of a small RC deck checks the largest step inside and before the window.

1.28 Band code from signoff's parameter
---------------------------------------

The first ``make model-codes`` run failed at every corner, because signoff
hands a parameter given with ``--at code=0`` to a command bench as
SIGNOFF_CODE=0.0, which the model read as an integer. The model now takes a
band code written as a whole number in either form and rejects any other.

1.29 Varactor gate bias
-----------------------

The varactor gates were biased through 30 kohm of rppd (30.3 kohm at bcs and
-20 C, 37.7 kohm at slow) behind 15.8 um coupling capacitors of about 5 times
the varactor's largest capacitance. That resistor was the largest phase-noise
term at slow (-103.4 dBc/Hz of -100.3), and its 15 to 18 ns time constant set
the length of every oscillating bench. The gates are now biased through rppd
of 0.5 um by 10.7 um, 5.0 kohm at bcs and -20 C and 6.2 kohm at slow, behind
20 um coupling capacitors of 543 fF at bcs, 8.7 times the varactor's largest
capacitance of 63 fF (fast). The varactor was narrowed from 10 um to 9.3 um
(L 0.5 um, 5 fingers), so that the extracted capacitance per side at
vtune = 0, vdd/2 and vdd stays within 0.6 fF of the earlier block at typical
and slow, and the band plan holds. At slow the block loads each tank side
with at most 151 uS (``g_side_us``), 6.2% of the tank's 1.21 mS differential
loss. The gate bias time constant is 3.1 to 4.5 ns over the corners, held to
5 ns by the row varactor_bias_tau of the varactor's own configuration
(``signoff run signoff/varactor.toml``, extracted).

The 1 kohm tuning-filter resistor, common to both sides, is now only about
4.5 dB under the two gate resistors together instead of 12 dB. Its term is
kept in the model as tuning_filter.

1.30 Phase of the varactor bench
--------------------------------

The varactor bench formed its reference phase from ``set omega = 35.814156e9``,
which a control variable keeps to six digits, so the phase error grew with
time and moved part of the capacitive current into the in-phase component.
The conductance read 4% high at 60 ns while the capacitance hardly moved. The
phase is now a vector, ``2*pi*5.7e9*time``, and the conductance agrees at 20,
30 and 60 ns.

1.31 Varactor sized on the extracted netlist
--------------------------------------------

Magic extracts the varactor as one device per finger, which reads about 3 fF
per side lower at the gate than the schematic's five-finger device, and the
drawn wiring adds about 11 fF of fixed capacitance per side. The schematic
(56 fF at vtune = 0, typical) is therefore no guide to the band plan (64 fF
extracted), and the varactor was sized on the extracted netlist.

1.32 Thermal noise of the poly resistors
----------------------------------------

The vbv filter's noise figure rests on ngspice's .noise of the kit's poly
resistors. The deck ``benches/resistor_noise.sp`` runs a lone rhigh
(0.48 Mohm) and a lone rppd (5 kohm), each fed from a current source, and
reads their density at 1 MHz against 4kTR with R from each one's own operating
point. With 10 mV across them the ratios are 0.9995 (rhigh) and 1.000 (rppd)
at typical and at slow, so the kit's resistors do give 4kTR here. A flicker
term shows only with DC current: 1.008 for rppd with 300 mV across it. rhigh
therefore suits positions that carry no DC, such as the vbv filter. The deck
is listed in ``signoff/hoylc.toml`` as a printed bench, which ``signoff
run`` leaves out because no row reads it, so it runs with ``signoff sim``
only.

1.33 vbv noise
--------------

The 5 kohm divider with 0.9 pF gave vbv the noise of 3.55 kohm at typical and
3.90 kohm at slow (scratch deck), which reached both varactor gates at once.
A low-pass with a small resistor cannot help, because above its corner the
resistor's own noise remains. vbv now leaves the divider through rhigh of
0.5 um by 18 um (0.316 Mohm at bcs and 85 C) into 20.7 pF of cap_cmim at bcs
(17 units of 30 um, the largest that Magic's generator draws). Above its
corner the noise falls as 1/(omega^2 R C^2), which gives 74 ohm at slow and
185 ohm at slow_bcs (bias bench, ``vbv_noise_ohm``). A thin-oxide nMOS
capacitor would be denser, but a 20 pF one leaks 48 nA at ss and 0.5 uA at ff
at 85 C, which would drop 17 to 160 mV across the filter resistor, so
cap_cmim was chosen. The bias block's own drop across the resistor is under
1 uV (row vbv_leakage).

1.34 Varactor gate leakage through the vbv filter
-------------------------------------------------

The varactor's thin-oxide gates tunnel. At vtune = 0 with no swing they draw
up to 9 nA at ff and 85 C, which drops 2.4 mV across the vbv filter resistor
at fast and 2.9 mV at ff and 85 C (bias bench, ``vbv_load_drop_mv``). Under a
1.5 Vpp swing the gates push 3 to 4 nA back into vbv (scratch deck). The
static shift moves the band by under 1 MHz. Because vbv settles with a time
constant of about 11 us, the frequency also drifts by up to about 1 MHz over
some 50 us after each start, which the oscillating benches are too short to
see. The datasheet states it among the known limits.

1.35 Tail noise through the pushing
-----------------------------------

The model's pushing term reads the frequency's slope against the
tail current from two solves at plus and minus 2% of the tail. At typical the
slope is about -100 MHz/mA (model -105.6, and -98.4 from a transistor run of
the whole oscillator with 20 uA stepped into ct each way), while at slow it is
only +6.7 to +10.7 MHz/mA. The tail's density at 1 MHz was 135 pA/sqrt(Hz)
at typical (bias bench), 83% of it the flicker of the reference diode XM4 and
16% that of its switch copy XM3, both mirrored 15 times, because the 0.3 kohm
link into 5.4 pF did not filter at 1 MHz. That gave about -100 dBc/Hz at
typical, over the -112 dBc/Hz that the budget allows. A larger reference
device could not cut it, because a longer channel moves the tail current by 8
to 11% (8u/0.52u gave -110.1 dBc/Hz for 50 MHz/mA at slow, scratch runs). vbp
is now filtered by its parts as vbv is: XR1 is 0.48 Mohm of rhigh into the
existing 5.4 pF, and the kick capacitor XC3 went from 75 fF to 30 fF to match
the new source impedance. The tail's density fell to 42.4 pA/sqrt(Hz) at
typical and 38.9 at slow, where the reference's share is 2 to 6% and the
core's own tail devices now dominate. The tail still reaches 90% of its
current 0.12 to 0.22 ns after enable (bias bench, every corner), and comes
within 1% of it from 0.3 ns on, but the last 0.5 to 0.8% settles with the
filter's time constant of about 2.6 us. The next stage, which switches tail
segments on vbp, must allow for that recovery.

After the cut the model (``signoff sim signoff/hoylc.toml model`` at each
corner, commit eac086b) reads the pushing term as -127.1 dBc/Hz at slow
(+16.0 MHz/mA), -121.5 at slow_cold (-33.9 MHz/mA), -111.5 at typical
(-88.6 MHz/mA), -109.9 at slow_bcs (-99.5 MHz/mA) and -103.5 at fast
(-197 MHz/mA). The slope grows as the swing nears its voltage limit, which it
reaches at fast. The budget of -112 dBc/Hz is set at slow, where it is met
with 15 dB to spare. At the other corners the remaining density, 35 to
48 pA/sqrt(Hz), is that of the core's own tail devices, which the bias block
cannot filter, so the term stays over -112 dBc/Hz at typical, slow_bcs and
fast, and the total there is -106.2, -105.6 and -102.6 dBc/Hz. The slope is
AM-to-PM conversion: the core's capacitance rises with the swing as the tank's
troughs near vss (about 0.26 MHz per mV of peak at typical), so a change of
tail current moves the amplitude and then the frequency. At slow the direct
and the amplitude effects nearly cancel. A transient of the whole oscillator
with 2% of the tail stepped into ct each way (scratch run, the varactor and
bias before this change) gave -119.8 MHz/mA at typical and -257.7 MHz/mA at
fast against the model's -105.5 and -215.0, so the model's term reads 1.1 to
1.6 dB low there.

1.36 Frequency drift of a 30 ns run
-----------------------------------

With the varactor's gate bias cut to a 4.5 ns time constant, the bands points
still drifted by up to 1.21 MHz at slow and 0.81 MHz at fast between windows
10 ns apart (bands, 30 ns, extracted blocks), and a schematic run at slow
still drifted by 0.05 MHz/ns at 70 ns. Taking blocks out of scratch runs put
most of it on the band bank and the rest on the buffer. As the swing builds,
the tank's common mode falls within about 3 ns, from 549 mV to 427 mV at
slow, and every block that is AC-coupled to the tank carries that step onto
its bias nodes. The band bank's off nodes fell by 70 to 85 mV and returned
through the mid-rail pass gates (about 50 kohm each at slow) and the 200 kohm
divider, whose time constant with the six off nodes was about 80 ns, so a
divider of 20 kohm alone barely helped. The buffer's follower gates fell by
about 115 mV against their fixed bias and returned in about 40 ns, and the
follower's input capacitance follows its gate level. Presetting the off nodes
to their running level cut the drift between the 17 and 27 ns windows from
1.59 to 1.11 MHz, and presetting the buffer gates as well cut it to 0.34 MHz
(schematic, slow, band code 7, vtune = vdd). A stiffer gate bias alone cannot
help the buffer, because a 3 ns return through the gate resistors would load
the tank by about 160 uS a side.

Each bank unit's mid node now holds a MIM of about twice the unit's
common-mode capacitance, and the off-node resistors were cut from 30 to
20 kohm and widened to keep their end capacitance, so the off nodes return in
about 3 ns. The buffer's gate bias now follows the tank's own DC level
through a PMOS level shift. Because at slow the idle tank level is too close
to vdd for the bias to follow, the gates start about 35 mV low, and 2 pF
coupling with 100 kohm gate resistors spreads that remainder over about
200 ns, where it moves the frequency by under 0.1 MHz in 10 ns (since
replaced by a 10 ns return, which ends before the windows, note 1.11). The
worst drift is now 0.17 MHz at slow, 0.15 MHz at fast and 0.29 MHz at slow_cold over
every code and both vtune ends (bands, 30 ns, extracted), so the bands and
tune points run 30 ns and the osc runs 45 ns and 40 ns. The bank's capacitance
moved by at most 0.32 fF (code 7), the loss that the bank and buffer add at
slow fell by up to 9.7 uS, and the buffer's output ratio rose at every
corner. The always-on bias of the buffer adds 14 to 28 uA with en low. The
small remainders that leave through the pass gates and the buffer's gate
resistors still settle over some hundreds of nanoseconds, which the benches
do not reach. At slow_cold the pass gates reach 230 kohm, so a band switch
settles slowly there (not simulated).

1.37 Pushing solve at its drive frequency
-----------------------------------------

The first pushing solve ran one pass at the nominal solution's frequency. At
typical the 2% push moved the frequency by 3.5e-4, more than the passes'
agreement of 2e-4, so the model stopped with an error (model, typical). Each
pushing solve now repeats its pass at its own frequency on the same
amplitudes until two passes agree, which takes two passes at typical, fast
and slow_bcs and one at slow and slow_cold.

1.38 Current-limited amplitude
------------------------------

The model's amplitude (2/pi) I_tail R_p read 19% under the transistors at
slow (CI run of commit 0ed78f9). At the true swing the pair delivers 23% more
fundamental current than a square wave of the tail current, because the
tank's common-mode capacitance on the centre tap supplies part of each
current peak. The describing-function amplitude includes this, and read within
0.5% of the reference transient at typical and slow and within 0.9% at every
corner (model, the varactor and bias before this change).

1.39 CI time of the coil fault
------------------------------

The clean-clone CI run of commit f45d5da took 1811 s on 8 cores, over its 25
minutes. Its faults stage took 657 s, most of it the coil fault
coil_shunt_miswired, which failed the row model_frequency and so reran the
whole model with both reference transients at typical and slow. The coil
netlist is now held directly against the spiral equations that the model uses:
the coil bench runs an .ac of the committed netlist from 5.3 to 6.2 GHz at each
corner and prints the largest difference of its differential L and Q from the
model (row coil_netlist, at most 0.5%). The committed netlist reads 5.2e-5% at
every corner, and the planted slip reads 7.1% at slow (``signoff sim`` on a
copy with the patch). The fault now fails that row, and each of its five runs
takes under a second. The configurations of the whole oscillator and of the
drawn blocks also run side by side, so the drawn blocks' short runs use the
cores that the long benches leave idle.

The first clean-clone run with the coil bench (commit e71a8b0) ended SIGNOFF
FAIL. signoff stops a row whose deck never uses the corner's supply, and the
coil has none, so the fault could catch nothing either. The row now gives that
reason, and signoff then runs it. That run took 1349 s of wall time and 8043 s
of CPU time, with the whole oscillator's rows at 1054 s and its faults at 174 s.

1.40 Crossings record stopped at the coil row
---------------------------------------------

The first ``make crossings`` with the coil bench among the crossings' benches
(commit 636e58d) simulated every bench at every crossing, but its record step
stopped with ``Error: ... line 24 is not a figure, failure or row``. signoff
prints a row whose bench simulates no cell as ``row coil_netlist, met: ...``,
without the ``on the schematic`` that the record's pattern required, and the
record refuses any line that it cannot read. The pattern now takes the netlist
as optional, a test feeds it such a row, and the record was written again from
the same logs.

1.41 Release run stopped at the out-of-reach records
----------------------------------------------------

The first ``make release`` on a clean clone (commit 88e6231, 1192 s) passed
every check of every configuration but one: signoff could not run the spec
check of the oscillator, because the row buffer_drive gave its attempts as
sentences in out_of_reach, where signoff reads each entry as the file of one
attempt's record and wants three that differ. The records are now files
under ``doc/attempts``, one an attempt or look, and the row names them. The
release run of commit aa3e8e6 then ran that check and ended SIGNOFF OPEN for
the whole oscillator, in 1226 s: signoff lets a row held out of reach stand
at a release only as open, so the whole oscillator is not signed off while
buffer_drive is unmet. ``make release`` fails unless every configuration
ends SIGNOFF PASS, and it failed there.

1.42 Bands drift from the short sinks' gate bias
------------------------------------------------

The release run of commit d36eed1 stopped the bands bench at typical, slow
and slow_cold, and the crossings of the same commit stopped it at fast_wcs
and tt_high_cold. Points drifted by up to 1.21 MHz at typical and slow and
1.61 MHz at slow_cold over the 10 ns between their windows, against 0.29 MHz
before the buffer change (read from the run's waveforms). One bands point
(code 7, vtune = vdd, 40 ns) at slow_cold on scratch copies placed the cause.
Cutting the follower gate resistors to 10 kohm left the drift at 1.61 MHz,
while cutting the short sinks' gate resistors to 10 kohm brought it to
0.40 MHz. Those gates took the tank's common-mode step through 0.3 pF and
returned through 20 kohm, a time constant of 6 ns and more at the cold wcs
corner, and the sinks' current and the followers' operating point moved with
them through the windows. Their coupling capacitors were cut to 0.15 pF,
which returns them in about 3 ns, and the drift fell to 0.16 MHz. The same
point with 0.15 pF and 10 kohm drifted the other way by 0.67 MHz, so the
resistor was kept at 20 kohm. The smaller capacitor drives the short sink
through a ratio of 0.83 instead of 0.9, and buffer_drive read 0.853 at
slow_bcs instead of 0.865 (osc, scratch copy).

1.43 Controller outputs unknown at time zero
--------------------------------------------

The first run of the controller's self-checking bench in Icarus failed two
of its checks: with aac and en declared low from the start, done and the
code lines read unknown until the first clock. The synchronizers and the
search register are cleared by the falling edge of aac or en, and a pin that
is low from the start gives no edge. The pins are now left unknown at time
zero and then driven low, as they are at power-up, and the reset bench
counts every unknown output bit with aac low and the clock stopped (RTL and
gate-level netlist, none).

1.44 vbp kick at a carry of the tail DAC
----------------------------------------

The tail DAC's own bench moves vbp by at most 0.3 mV at a one-unit step
(0 to 1 and 14 to 15) but by 1.81 mV at the carry from 7 to 8 at typical,
1.50 mV at slow and 2.15 mV at fast, against the 1 mV of the plan. A segment
that turns on couples its switch's edge into vbp through the tail units'
gates, which its code-line capacitor (2 fF a unit) returns, while a segment
that turns off lets its tail source fall in weak inversion over tens of
nanoseconds, so its charge comes back late. At a carry the two do not
cancel during the edges, and vbp is still 0.47 mV off 1 ns later. An NMOS
from each segment's source to ct, gated by its code line, cut every step
under 0.6 mV in scratch decks, but it needs vss at the block and was not
taken into this first cut. The figure is printed only, and its row comes
with the mode's corners.

1.45 Detector threshold set on an ideal vbn
-------------------------------------------

The detector's first threshold crossed at 1.558 Vpp instead of 1.45 Vpp at
typical, because its offset had been sized on an ideal vbn of 0.564 V, while
the bias block gives 0.575 V, which raises the offset current. The
filter resistor that carries the offset was shortened from 107 um to
98.6 um, about 2.4 mV of threshold per um, and the crossing then read
1.450 Vpp. Over the corners it reads 1.384 Vpp at slow and 1.513 Vpp at
fast, so the threshold falls where the plan wants it to rise (at least
1.5 Vpp of settled swing at slow), because the offset current comes from a
long-channel copy of vbn whose ratio follows the threshold voltage. This is
left for the corner stage of the mode.

1.46 Comparator offset set by its latch
---------------------------------------

The comparator's first sizes gave an offset sigma of about 6.4 mV over 16
mismatch seeds at typical (scratch copy of its bench, outside CI), against
the 5 mV of the plan, and a larger input pair did not help. With three
devices stacked, the input pair reached triode before the NMOS latch turned
on, so the latch devices set the offset (about 5.7 mV from the NMOS latch
alone). The NMOS latch was made four times and the PMOS latch twice as large
in area, and the tail switch weak, so that the pair stays in saturation
longer. Sigma fell to about 1.7 mV at a common mode of 0.35 V over 12 seeds,
and the decision time rose from 0.9 to about 3.2 ns at typical. The same
first sizes kicked 67 mV onto a 300 fF input, because the pair's channel
charge forms as it enters triode at the end of each decision and leaves at
reset. Smaller devices and a PMOS dummy of the pair's size on each input,
driven in antiphase from a slowed inverter, cut it to about 32 mV at
typical.

1.47 Comparator deciding on the sampling edge
---------------------------------------------

The first comparator drove its tail and reset switches from clkb, so it reset
while clk was low and decided while clk was high. Its decision therefore
started on the rising edge on which the controller samples cmp and steps the
code, and the decision sampled on the next rising edge judged the code set
two edges earlier, so every search past code 0 would end one step high. A
vpk step placed between a rising and a falling edge at typical showed cmp
rising 3.0 ns after the next rising edge. The tail and reset switches now
run from a second inverter (clkbuf), so the latch resets while clk is high
and decides from the falling edge. The kick dummies had to change with it.
Left on the old inverter from clk, they ran in antiphase to the new tail and
raised the kickback on a 300 fF input to 72 and 98 mV at the two edges
(scratch deck at typical), against 67 and 28 mV with no dummies, so they now
hang off clkb, and kick follows clk. With the bench's clock behind 4 kohm,
the output resistance of the kit's smallest buffer, cmp rises 3.3 ns after
the falling edge at typical, 5.0 ns at slow and 2.4 ns at fast for 10 mV,
and settles 7.5 to 10.1 ns before the next rising edge (``signoff sim`` of
the comparator bench at each corner). The controller bench's comparator
model decides on the falling edge as before, and a test applies a patch to
a copy of the bench that moves it to the rising edge, which ends the
searches for thresholds at codes 1 to 14 one step high (22 failed checks).

Two faults of the first edit of the bench were met on the way. The edge
times were held in vectors made with ``let`` before the first transient,
which ngspice no longer sees once the transient opens a new plot, so the
offset came out empty. They are now ``set`` variables. The first reset
starts from the operating point, where the latch sits balanced, and read a
false kickback of 48.6 mV, so the kickback window starts at the second
rising edge.

1.48 Controller faults found at the join
----------------------------------------

Three faults of the controller's first cut were found by reading it against
the comparator and the top level, and each is now covered by a case of the
self-checking bench on the RTL and on the gate-level netlist.

- The second flop of the en synchronizer was cleared by en, as the first
  was, and fed the search logic. In the gate-level netlist en reached
  code[3]'s input through one gate and done's through two, so en falling
  within that skew before the last edge of a search could clear the code
  while done set, and code 1 would be held with done high until aac
  toggled. Only the first flop is now cleared by en. The search reads the
  second, which changes only on a clock edge, while en still cuts every
  code line at once through code_n. A check of the gate-level netlist
  counts the flops whose asynchronous clear is driven from en through
  buffers and inverters, and finds one.
- done rose one period after the step to code 15, so a search that started
  just after an edge ended 450 ns after en plus the flop's delay, a fraction
  of a nanosecond over the row aac_time. done now rises on the edge that
  steps the code to 15, 16 periods after the first edge that follows en
  (424.8 ns from en in the bench, against 449.8 ns before).
- aac was the only clear of the code and done, so a system that tied aac
  high from power-up left them in their power-up state, unknown in Icarus
  for good. aac is now the controller's reset and must be low while vdd
  rises. The reset bench holds it low first with the clock stopped and
  then running, raises it after the supply, and counts unknown outputs
  through a search.

A first edit of the bench waited on a rising done with no bound, so the
planted polarity fault, which never reaches code 5, hung the bench. Every
wait of the bench is now bounded by a count of clock edges.

1.49 CI time spent behind the model and in the bias fault
---------------------------------------------------------

A clean-clone CI run of commit c7707fc took 1683 s of wall time and 9168 s
of CPU time. The model, the longest bench (871 s at typical), started 342 s
into the spec stage and alone ended it at 1213 s, and the faults stage took
321 s, nearly all of it the bias block's polarity fault rerunning osc at five
corners to fail buffer_swing. The benches were then listed longest first,
but that did not move the model. In the next clean-clone run (commit
5aa1631) the runs started in the order of the rows that first use each
bench, the locked rows first: osc and the start-up seeds, then the bands,
then the model at 312 s, which ended the 1171 s stage. The order of the
locked rows is fixed, so the model's start is left where it is. The bias
fault now fails a row of its own, vbn_running, which holds vbn 60 ns after
enable at 0.45 V or more in the bias bench. The slip pulls vbn to 35 to
58 mV, against 531 to 621 mV without it, and the faults stage took 14 s.
The whole CI run took 1331 s of wall time and 8467 s of CPU time, within
the aims of 1500 s and 10,800 s.

1.50 Flow constraints of the controller
---------------------------------------

The first constraints cut every path from en and aac as false, which left
en's cut of the code lines unbounded, although the tail DAC depends on it
with no clock. en and aac now carry a bound of 5 ns in place of a clock
check, with no hold check, as asynchronous inputs should. That path is the
worst setup path of the routed block, with 2.60 ns of slack at slow and
2.83 ns at fast, against 11.2 ns for the worst clocked path. A die of 90 by
90 um stopped in the power grid (PDN-0185), so the die stays 150 by 150 um,
mostly fill. The flow is deterministic on one core (seven runs gave the same
routed netlist and DEF, and their SPEF differed only in its date line), so
the flow bench compares its routed netlist with the committed gate-level
view and fails when they differ.

2. Known model limits
=====================

The kit's nMOS model carries no channel resistance for a device used as a
varactor, so the varactor's simulated Q (about 170) is too high. The varactor
length was kept at 0.5 um rather than 1 um to hold its real Q near 20, at the
cost of a smaller capacitance ratio.

The coil model takes the TopMetal2 sheet resistance of each corner (0.011,
0.015 and 0.007 ohm per square) with its temperature coefficient. Its
substrate network keeps one value at every corner, because the kit gives no
corner for the substrate resistivity.

Where the source and drain of a device are one net, as in the varactors,
Magic's extraction puts the whole junction area on one finger and writes
``as=0`` on the others, for which the kit's model then computes its own areas.
That junction is counted about twice on the extracted varactor. It sits on the
filtered tuning node behind the 1 pF capacitor, so the tank does not see it.

The oscillator model's amplitude comes from the core's describing function,
driven at three amplitudes a pass with the tail as the circuit has it. It
reads within 0.6% of the transistors' swing at typical and slow, where the
current-limited estimate (2/pi) I_tail R_p read 12% and 19% below it. Flicker
noise reaches the model only through the pushing, so the pair's own flicker,
the varactor's AM-to-PM conversion and the Groszkowski shift are left out.
