.. ---------------------------------------------------------------------------
.. buffer_drive_6.rst  record of the sixth attempt at the row buffer_drive
.. ---------------------------------------------------------------------------

=========================================================================
buffer_drive, attempt 6: push-pull sinks, light mirror floor, fast gates
=========================================================================

Row
===

buffer_drive, a project row: differential output swing into 40 fF a side
over the tank swing, band code 4, at least 0.8 at every corner. The buffer
of commit 8f40791 read 0.591 at slow_bcs and 0.591 to 0.705 over the five
corners (release run of commit aa3e8e6).

Runs
====

Each case is the osc bench of the whole oscillator at slow_bcs (``signoff
sim signoff/hoylc.toml osc --corner slow_bcs``, one thread), on a scratch copy
of commit 8f40791 with the drawn blocks extracted and the buffer changed as
the table says. The fixed pair of the bank was still the landed 4.1 um one,
so the frequency column shows the load that each case adds (5.860 GHz as
built). The short sinks (sg13_lv_nmos, L 0.13 um) have their gates
AC-coupled from the opposite tank node through 0.3 pF and biased from vbn
through 20 kohm, as in the fifth look but with a 6 ns return instead of
30 ns. "Mirror" is the width of the mirrored sink (L 0.5 um, 25 uA per um),
"follower" the follower width, "level shift" the resistor that sets the
follower gate bias above the PMOS level shift, and "gates" the coupling
capacitor and resistor of the follower gates.

.. list-table::
   :header-rows: 1

   * - Case
     - Mirror, short sink, follower (um)
     - Level shift, gates
     - out_ratio
     - Frequency (GHz)
     - Tank swing (mVpp)
   * - 6a
     - 20, 16, 24
     - 5 kohm, 2 pF and 100 kohm
     - 0.733
     - 5.740
     - 1474
   * - 6b
     - 20, 24, 24
     - 5 kohm, 2 pF and 100 kohm
     - 0.743
     - 5.685
     - 1445
   * - 6c
     - 10, 24, 24
     - 5 kohm, 2 pF and 100 kohm
     - 0.796
     - 5.688
     - 1444
   * - 6d
     - 10, 24, 32
     - 5 kohm, 2 pF and 100 kohm
     - 0.817
     - 5.665
     - 1467
   * - 6e
     - 10, 24, 32
     - 7.5 kohm, 2 pF and 100 kohm
     - 0.825
     - 5.666
     - 1468
   * - 6f
     - 20, 24, 32
     - 7.5 kohm, 2 pF and 100 kohm
     - 0.779
     - 5.662
     - 1466
   * - 6g
     - 6, 24, 32
     - 7.5 kohm, 2 pF and 100 kohm
     - 0.847
     - 5.668
     - 1469
   * - 6h
     - 10, 32, 32
     - 7.5 kohm, 2 pF and 100 kohm
     - 0.833
     - 5.615
     - 1441
   * - 6i
     - 10, 24, 32
     - 7.5 kohm, 0.49 pF and 10 kohm
     - 0.863
     - 5.688
     - 1409
   * - 6j
     - 6, 16, 32
     - 7.5 kohm, 2 pF and 100 kohm
     - 0.834
     - 5.722
     - 1500
   * - 6k
     - 6, 16, 24
     - 7.5 kohm, 2 pF and 100 kohm
     - 0.819
     - 5.746
     - 1477
   * - 6l
     - 4, 16, 24
     - 7.5 kohm, 2 pF and 100 kohm
     - 0.834
     - 5.747
     - 1477
   * - 6m
     - 4, 16, 24
     - 7.5 kohm, 0.49 pF and 10 kohm
     - 0.874
     - 5.767
     - 1419
   * - 6n
     - 4, 16, 24
     - 7.5 kohm, 0.49 pF and 20 kohm
     - 0.865
     - 5.763
     - 1452
   * - 6o
     - 4, 16, 24
     - 7.5 kohm, 0.49 pF and 20 kohm, short-sink gates 0.15 pF
     - 0.853
     - 5.861
     - 1483

Case 6o was run with the bank's fixed pair already cut (below), so its
frequency is not comparable with the others. Case 6n at the other corners, same bench and copy: 0.936 at typical, 1.014
at slow, 0.893 at slow_cold and 0.925 at fast. At fast, 6a read 0.824, 6b
0.833, 6e 0.924 and 6m 0.927, and 6e read 0.990 at slow.

What the waveforms showed
=========================

In 6a at slow_bcs each output ran from 0.018 to 0.558 V. Its bottom sits on
vss, where the follower is off and the short sink in triode, and its top is
the follower gate's peak (1.28 V) less a Vgs of 0.72 V. Two things held the
top down. The follower carried the mirrored sink's 0.5 mA at the top, where
the short sink is off, so a lighter mirror floor lowers the Vgs there (6c, 6g,
6l). And the follower gates ran 46 mV under their bias vgb in the last window
(6e). They start low when the swing begins, and their 200 ns return leaves
them low at 30 to 45 ns. A 0.49 pF coupling capacitor with 20 kohm returns
them in about 10 ns (6n), and the gate mean then reads 0.979 V against a vgb
of 0.980 V. In 6n each output ran from 0.035 to 0.667 V. The gate resistors
cost about 1.5% of the tank swing (1477 to 1452 mVpp). The level-shift
resistor lifts vgb by only 16 mV at slow_bcs, because the current source above
it nears vdd there.

Outcome
=======

Case 6n was taken first: mirror floor 4 um (0.1 mA), short sink 16 um,
follower 24 um, level shift 7.5 kohm, follower gates 0.49 pF and 20 kohm. It
adds about 17 fF a side to the tank (about 97 MHz at every corner), and the
bank's fixed pair was cut from 4.1 um to 3.74 um square (104 to 86 fF a side)
to give that back. The frequency at band code 4 then read 5.705 GHz at
typical, against 5.712 GHz before the change, and the bands bench read 5.320
to 6.173 GHz with 102 MHz of least overlap at fast and 5.399 to 6.280 GHz
with 88 MHz at slow_bcs, against 5.335 to 6.179 GHz and 5.409 to 6.283 GHz
before (``signoff sim``, drawn blocks extracted, on the tree committed as
d36eed1). Its release run then stopped the bands at typical, slow and
slow_cold, whose points drifted by up to 1.61 MHz over 10 ns, because the
short sinks' gates were still returning from the tank's common-mode step
(design notes, 1.42). Case 6o, with the short sinks' coupling capacitors cut
from 0.3 to 0.15 pF so that their gates return in about 3 ns, is the one
that landed. The row's figures at every corner come from the release run,
given in the datasheet.
