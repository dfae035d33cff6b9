.. ---------------------------------------------------------------------------
.. buffer_drive_2.rst  record of the second attempt at the row buffer_drive
.. ---------------------------------------------------------------------------

==========================================================
buffer_drive, attempt 2: PMOS followers in their own wells
==========================================================

Row
===

buffer_drive, a project row: differential output swing into 40 fF a side
over the tank swing, band code 4, at least 0.8 at every corner.

Circuit
=======

Plain PMOS source followers in place of the NMOS ones, each in its own n-well
tied to its output so that it has no body effect, with the gates returned to
vss through their bias resistors, on the 1.0 mA tail. The netlist of this
attempt was not kept.

Runs and figures
================

- osc (whole oscillator, schematic): out_ratio 0.725 at typical, 0.673 at
  slow and 0.653 at slow_cold. 0.673 at slow is the best figure of any
  attempt at that corner.

Why it falls short
==================

With the gate returned to vss the output sits at the follower's Vsg, 0.60 to
0.73 V, so on a 1.08 V supply the follower's current source runs out of
headroom on the rising half of a 1.5 to 2 Vpp differential tank swing.
