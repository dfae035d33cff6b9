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
into 40 fF per side, kept as the project's row buffer_drive. It is not met. The
attempts and their figures are listed below (out_ratio from osc unless a note
says otherwise).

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

2. Known model limits
=====================

The kit's nMOS model carries no channel resistance for a device used as a
varactor, so the varactor's simulated Q (about 170) is too high. The varactor
length was kept at 0.5 um rather than 1 um to hold its real Q near 20, at the
cost of a smaller capacitance ratio.

The coil model keeps the typical TopMetal2 sheet resistance at every corner,
with only its temperature coefficient applied, so its Q does not follow the
kit's resistance corners. This is listed as open.
