.. ---------------------------------------------------------------------------
.. buffer_drive_4.rst  record of the fourth look at the row buffer_drive
.. ---------------------------------------------------------------------------

========================================================================
buffer_drive, look 4: isolated p-well and lifted gate bias, buffer alone
========================================================================

Row
===

buffer_drive, a project row: differential output swing into 40 fF a side
over the tank swing, band code 4, at least 0.8 at every corner. The built
buffer reads 0.591 at slow_bcs and 0.591 to 0.705 over the five corners (osc,
CI runs of commits f45d5da and e128c76).

Question
========

Does any form of the NMOS follower reach 0.85 at slow in a deck of the buffer
alone? Only then would a fourth attempt in the whole oscillator be worth its
run, since the oscillator reads lower than the buffer alone.

Deck
====

A scratch ngspice deck with the drive of the buffer bench, not kept: the kit's
models at slow (ss, 1.08 V, 85 C, wcs passives), the bias block's 50 uA diode
on vbn, 0.6 V peak a side at 5.7 GHz around 0.44 V through 300 ohm, 40 fF a
side, a 300 ns transient read over its last 4 ns, and a 5.7 GHz .ac for the
small-signal gain. The buffer netlist was changed as follows for each case::

    * bulk tied to the output
    XMFP  vdd gp outp outp sg13_lv_nmos w=24u l=0.13u ng=12
    XMFN  vdd gn outn outn sg13_lv_nmos w=24u l=0.13u ng=12
    * the well of each follower: p-well in nBuLay, its n-well at vdd
    XISOP outp vdd vss isolbox w=11u l=6.1u
    XISON outn vdd vss isolbox w=11u l=6.1u
    * gate bias lifted: the gate resistors return to an ideal source
    XRBP  gp vgi vss rhigh w=0.5u l=33.7u b=0
    XRBN  gn vgi vss rhigh w=0.5u l=33.7u b=0
    VLIFT vgi vss 1.08

The ideal source and the case without a well are bounds, not circuits that
the IP could use.

Figures at slow
===============

.. list-table::
   :header-rows: 1

   * - Follower
     - Small-signal gain
     - Ratio at 1.2 Vpp
   * - as built (bulk at vss, gate bias 0.965 V)
     - 0.704
     - 0.655
   * - bulk tied to the output in the kit's isolbox, 11 um x 6.1 um a side
     - 0.732
     - 0.663
   * - bulk tied, the well's capacitance left out
     - 0.785
     - 0.721
   * - gate bias at vdd (1.08 V), bulk at vss
     - 0.754
     - 0.714
   * - isolbox and gate bias at vdd
     - 0.771
     - 0.718
   * - bulk tied, no well, gate bias at 1.2 V, above the supply
     - 0.836
     - 0.814

Outcome
=======

Tying the bulk removes the body effect, but the isolated well's junction adds
about 36 fF to each output, nearly the 40 fF load again. Lifting the gate bias
moves the bottom of the output off the sink's knee (0.094 V as built, 0.19 V
with the gate bias at vdd), but the built gate bias already sits 0.115 V under
vdd at slow. Even the bound that cannot be built stops at 0.81, under 0.85, so
no fourth attempt was made in the oscillator.
