.. ---------------------------------------------------------------------------
.. buffer_drive_1.rst  record of the first attempt at the row buffer_drive
.. ---------------------------------------------------------------------------

=============================================================
buffer_drive, attempt 1: NMOS followers as planned, and sized
=============================================================

Row
===

buffer_drive, a project row: differential output swing into 40 fF a side
over the tank swing, band code 4, at least 0.8 at every corner.

Circuit
=======

The planned buffer: two NMOS source followers (sg13_lv_nmos, bulk at vss),
gates AC-coupled from the tank, each with an NMOS sink mirrored from vbn, on
the first cut's 1.5 mA tail. The followers and sinks were those that the
buffer netlist still carries (24 um / 0.13 um followers, 40 um / 0.5 um sinks
at 1.0 mA a side).

Runs and figures
================

- osc (whole oscillator, schematic): out_ratio 0.60 at typical and 0.49 at
  slow.
- A scratch AC deck of the buffer alone, not kept: follower widths from
  24 um to 48 um, sink lengths from 0.5 um to 0.26 um and a higher gate bias
  stack moved the small-signal gain only between 0.63 and 0.75.

Why it falls short
==================

Body effect with the bulk at vss, the sink's output conductance at an output
level of 0.24 to 0.30 V, and the 40 fF load at 5.7 GHz hold an NMOS follower
near 0.75 small-signal, and less at full swing.
