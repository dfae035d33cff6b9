.. ---------------------------------------------------------------------------
.. buffer_drive_5.rst  record of the fifth look at the row buffer_drive
.. ---------------------------------------------------------------------------

==========================================================================
buffer_drive, look 5: sinks driven from the opposite tank node (push-pull)
==========================================================================

Row
===

buffer_drive, a project row: differential output swing into 40 fF a side
over the tank swing, band code 4, at least 0.8 at every corner.

Circuit
=======

Each follower's sink is split: half of the mirrored sink stays (20 um /
0.5 um, 0.5 mA), and a short-channel sink (sg13_lv_nmos, L 0.13 um) is added
whose gate is AC-coupled from the opposite tank node through 14 um x 14 um of
cap_cmim and biased from vbn through 100 kohm of rhigh, so that it sinks more
current as its own output must fall. It is driven from the tank, not from the
other output, so the two halves form no loop. The changes to the buffer
netlist, not kept, were::

    XMSP  outp vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=10
    XMSN  outn vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=10
    XMAP  outp ap vss vss sg13_lv_nmos w=24u l=0.13u ng=12
    XMAN  outn an vss vss sg13_lv_nmos w=24u l=0.13u ng=12
    XCAP  tankn ap cap_cmim w=14u l=14u
    XCAN  tankp an cap_cmim w=14u l=14u
    XRAP  ap vbn vss rhigh w=0.5u l=33.7u b=0
    XRAN  an vbn vss rhigh w=0.5u l=33.7u b=0

Runs and figures
================

The deck of the buffer alone of the fourth look, with the short sinks 16 um
or 24 um wide:

.. list-table::
   :header-rows: 1

   * - Corner, short sink
     - Small-signal gain
     - Ratio at 1.2 Vpp
     - Supply current (mA)
     - Load on the tank (fF a side)
   * - slow, as built
     - 0.704
     - 0.655
     - 1.62
     - 22
   * - slow, 16 um
     - 1.017
     - 0.850
     - 1.43
     - 43
   * - slow, 24 um
     - 1.096
     - 0.884
     - 1.61
     - 54
   * - typical, 24 um
     - 1.097
     - 0.947
     - 1.75
     - 54
   * - fast, 24 um
     - 1.077
     - 0.982
     - 1.83
     - 54

The osc bench of the whole oscillator on a scratch copy (``signoff sim``, drawn
blocks extracted, the buffer on this schematic):

- 16 um at fast: out_ratio 0.822 (0.705 as built), and the frequency at band
  code 4 5.636 GHz, 123 MHz under the built 5.759 GHz.
- 16 um at slow_bcs, and 24 um at slow_bcs and fast: no figures, because the
  frequency had not settled (5.685 then 5.684 GHz over 10 ns for 24 um at
  slow_bcs, against the built 5.860 GHz). The short sinks' gate bias, 100 kohm
  behind the coupling capacitor, settles over about 30 ns.

Outcome
=======

This form reaches 0.85 and more in the buffer alone at slow, at the built
supply current, so the row is not out of reach of every buffer. It doubles to
triples the buffer's load on the tank, which moves the bands down by 2 to 3%.
The landed band plan keeps 147 MHz over the 5.9 GHz limit at the top at the
fast_wcs crossing and 192 MHz at slow, so the bank's fixed capacitance would
have to be cut by about the added load and the bank redrawn, and the short
sinks' gate bias made to settle within the benches' windows. That is a change
of the band plan and the drawn bank, not of the buffer alone, and was not
made in this release.
