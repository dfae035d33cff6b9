.. ---------------------------------------------------------------------------
.. buffer_drive_3.rst  record of the third attempt at the row buffer_drive
.. ---------------------------------------------------------------------------

=================================================================
buffer_drive, attempt 3: PMOS followers with cross-driven sources
=================================================================

Row
===

buffer_drive, a project row: differential output swing into 40 fF a side
over the tank swing, band code 4, at least 0.8 at every corner.

Circuit
=======

The PMOS followers of the second attempt, whose current sources were two
thirds driven from the opposite output, so that each source pushes more
current as its own output must rise, on the 1.0 mA tail. The netlist of this
attempt was not kept.

Runs and figures
================

- osc (whole oscillator, schematic): out_ratio 0.758 at typical, 0.662 at
  slow, 0.620 at slow_cold and 0.847 at fast.

Why it falls short
==================

The cross-driven sources help only where there is headroom, at fast, and at
slow the ratio fell below the plain PMOS followers'. The cross-driven pair is
also a positive-feedback loop with a loop gain of up to 0.5, which would need
its own stability row. Neither PMOS form reached 0.8 at slow, so the planned
NMOS followers were kept and the tail cut to 0.75 mA.
