.. ---------------------------------------------------------------------------
.. datasheet.rst  hoylc 5.7 GHz LC VCO datasheet
.. ---------------------------------------------------------------------------

============================================
hoylc, 5.7 GHz LC VCO in IHP SG13G2
============================================

1. Description
==============

hoylc is a 5.7 GHz LC voltage-controlled oscillator for a 5 GHz WLAN
synthesizer, built on the 1.2 V sg13_lv devices of IHP SG13G2. A cross-coupled
NMOS pair cancels the loss of a symmetric centre-tapped TopMetal2 spiral, and
a switched PMOS tail feeds the pair through the centre tap. A 3-bit bank of
cap_cmim units selects one of eight bands, and an AC-coupled nMOS varactor
tunes within the band. NMOS source followers, AC-coupled from the tank, drive
a divider input of 40 fF per side. A mirror bias from a reference current
sets every current. With ``en`` low the tail opens and the buffer sinks are
turned off, while the mirror stays biased so that the oscillator has gain
within about a nanosecond of enable.

.. code-block:: text

                          vdd
                           |
   iref --->[ bias ]--vbp, en_n-->[ PMOS tail + series switch ] (vco_core)
   en   --->[      ]--vbn, vbv          | ct
                           |   [ inductor: symmetric spiral, lumped pi ]
                           |     tankp |                     | tankn
                           |           +--[ NMOS cross pair ]-+   (vco_core)
   band0..2 -------------------------->+--[ band_bank     ]--+
   vtune, vbv ------------------------>+--[ varactor      ]--+
                           +---------->+--[ buffer        ]--+--> outp, outn (40 fF each)

The eight band codes ascend in frequency: code 0 switches every bank unit in
and gives the lowest band. The core, the band bank and the varactor are drawn
in Magic and simulated from their layouts, extracted with capacitance only.
The bias block and the buffer are simulated from their netlists, and the coil
from its lumped model (``python3 -m hoylc.spiral``), which stays outside the
drawn blocks. hoylc has no logic.

2. Pins
=======

The top-level subcircuit is ``hoylc`` in ``netlist/hoylc.spice``, with the
ports in the order of the next table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - also the substrate
   * - en
     - input
     - high runs the oscillator, low opens the tail and turns off the buffer sinks
   * - band0, band1, band2
     - input
     - band code, band0 the LSB, static CMOS levels
   * - vtune
     - input
     - fine tuning, 0 V to vdd, filtered inside by 1 kohm and 1 pF
   * - iref
     - input
     - 50 uA drawn out of the pin in both states of en
   * - outp, outn
     - output
     - buffered tank voltage into the divider input, 40 fF per side

3. Operating conditions
=======================

The conditions under which every figure of this datasheet holds are given in
the next table.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 50 uA out of iref, with 100 kohm beside the source in every bench
   * - Pin drive
     - en, band0 to band2 and vtune through 1 kohm, 100 ps edges
   * - Load
     - 40 fF from each of outp and outn to vss

Figures are given at five corners of process, supply, temperature and
passives, listed in the next table. The coil's TopMetal2 sheet resistance
follows the passives (0.011, 0.015 and 0.007 ohm per square, from the kit's
extraction rules).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - typical
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - 85
     - wcs
   * - slow_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - fast
     - ff
     - 1.32
     - -20
     - bcs
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs

4. Electrical characteristics
=============================

4.1 Specification rows
----------------------

Every row of the specification and of the project is given in the next table
with its limit and its figure at each corner, from the clean-clone CI run of
commit 0ed78f9 (``signoff run signoff/hoylc.toml`` in ``.ci/run``). A row
held at fewer
corners reads "not run" at the others, and a mismatch row gives its worst
seed. The model rows come from the Python model (section 5), whose block
simulations and reference transient use the same netlists as the other rows.
signoff labels a figure "schematic" while any block is simulated from its
netlist: in every such run the core, the band bank and the varactor are their
extracted layouts, and only the bias block, the buffer and the coil are
netlists. The table is printed by ``python3 -m hoylc.tables rows`` from the
run's ``values.csv``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - slow_cold
     - fast
     - slow_bcs
     - Netlist
   * - function_typical
     - at least 400 mVpp
     - 1512
     - not run
     - not run
     - not run
     - not run
     - schematic
   * - function
     - at least 400 mVpp
     - 1512
     - 1103
     - 1439
     - 1779
     - 1634
     - schematic
   * - startup
     - at most 40 ns
     - 3.529
     - 6.182
     - 3.918
     - 2.596
     - 3.678
     - schematic
   * - startup_mismatch
     - at most 40 ns
     - 3.625 (10 seeds)
     - 6.382 (10 seeds)
     - 3.926 (10 seeds)
     - 2.68 (10 seeds)
     - not run
     - schematic
   * - band_overlap
     - at least 20 MHz
     - 75.99
     - 55.65
     - 59.85
     - 93.65
     - 82.3
     - schematic
   * - band_low
     - at most 5.5 GHz
     - 5.242
     - 5.097
     - 5.114
     - 5.332
     - 5.414
     - schematic
   * - band_high
     - at least 5.9 GHz
     - 6.158
     - 6.094
     - 6.091
     - 6.149
     - 6.269
     - schematic
   * - swing
     - at least 400 mVpp
     - not run
     - 837.4
     - not run
     - not run
     - not run
     - schematic
   * - power
     - at most 10 mW
     - 3.412
     - not run
     - not run
     - not run
     - not run
     - schematic
   * - phase_noise
     - at most -96 dBc/Hz
     - not run
     - -100.3
     - not run
     - not run
     - not run
     - model and schematic
   * - phase_noise_stretch
     - at most -102 dBc/Hz, stretch
     - not run
     - -100.3
     - not run
     - not run
     - not run
     - model and schematic
   * - model_frequency
     - at most 1 %
     - 0.5498
     - 0.204
     - not run
     - not run
     - not run
     - model and schematic
   * - buffer_drive
     - at least 0.8
     - 0.6574
     - 0.6118
     - 0.6149
     - 0.6923
     - 0.5876
     - schematic
   * - buffer_swing
     - at least 400 mVpp
     - 993.9
     - 674.7
     - 884.8
     - 1231
     - 960.2
     - schematic
   * - device_stress
     - at most 1.6 V
     - 1.349
     - 1.199
     - 1.312
     - 1.489
     - 1.354
     - schematic
   * - vtune_ripple
     - at most 10 mVpp
     - 4.344
     - 2.289
     - 3.613
     - 7.372
     - 5.17
     - schematic
   * - powerdown_swing
     - at most 1 mVpp
     - 2e-08
     - 0
     - 1e-08
     - 5.9e-07
     - 6e-08
     - schematic
   * - reference_step
     - at most 0.05 %
     - 0.001359
     - 0.001386
     - not run
     - not run
     - not run
     - model and schematic
   * - enable_stress
     - at most 1.6 V
     - 1.304
     - 1.178
     - 1.24
     - 1.437
     - 1.305
     - schematic

Where a row is missed, section 11 gives its reason. The rows phase_noise and
model_frequency are met, and the stretch goal phase_noise_stretch is printed
only and is not met (section 5.3).

4.2 Running figures at each corner
----------------------------------

The figures of the running oscillator at band code 4 and vtune = vdd/2 (osc
bench), and of start-up from enable at band code 0 (startup bench), are given
in the next table, from the same run. The output swing is differential, into
40 fF per side.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - slow_bcs
   * - freq_ghz
     - 5.707
     - 5.605
     - 5.613
     - 5.743
     - 5.854
   * - swing_mvpp
     - 1512
     - 1103
     - 1439
     - 1779
     - 1634
   * - out_mvpp
     - 993.9
     - 674.7
     - 884.8
     - 1231
     - 960.2
   * - out_ratio
     - 0.6574
     - 0.6118
     - 0.6149
     - 0.6923
     - 0.5876
   * - power_mw
     - 3.412
     - 2.768
     - 2.673
     - 4.109
     - 2.753
   * - vtune_ripple_mvpp
     - 4.344
     - 2.289
     - 3.613
     - 7.372
     - 5.17
   * - stress_v
     - 1.349
     - 1.199
     - 1.312
     - 1.489
     - 1.354

The start-up figures are given in the next table (startup bench, band code 0).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - slow_bcs
   * - t90_ns
     - 3.529
     - 6.182
     - 3.918
     - 2.596
     - 3.678
   * - settled_mvpp
     - 1366
     - 870.8
     - 1214
     - 1683
     - 1487
   * - seed_uv
     - 3693
     - 690.5
     - 2006
     - 1.503e+04
     - 2787
   * - growth_ns
     - 0.3795
     - 0.7635
     - 0.4398
     - 0.2657
     - 0.4108
   * - stress_v
     - 1.304
     - 1.178
     - 1.24
     - 1.437
     - 1.305

5. Phase noise and the oscillator model
=======================================

5.1 Model
---------

``python3 -m hoylc.model`` estimates the frequency, amplitude and phase noise
from block simulations at the corner, and runs as the command bench
``model``. It drives the loaded tank without its coil at the model's own
frequency and amplitude in one transient, reads each block's current in a
0 V source of its own, and takes each block's capacitance and conductance at
the fundamental. The frequency is the zero of the susceptance of the coil's
own two-port admittance (spiral model at the corner's temperature and sheet
resistance) plus the blocks'. The amplitude is (2/pi) I_tail R_p, or twice the
centre-tap level where that is smaller. The phase noise adds Leeson's formula,
with a noise factor from .noise densities of the pair and the tail at their
bias point, to the frequency noise of the tuning path: the varactor gate
resistors, vbv and the vtune filter, from .noise of the varactor and bias
times the model's own tuning slope. Because ngspice has no periodic noise
analysis, the phase noise is an estimate built from .noise, and flicker noise
of the core, AM-to-PM conversion and the Groszkowski shift are left out. The
reference is a transistor transient of the whole oscillator on the extracted
blocks, trapezoidal with steps of at most 1 ps in its 6 ns window from 80 ns,
run again with the window step halved.

5.2 Model figures
-----------------

The model's figures at band code 4 and vtune = vdd/2 are given in the next
table, from the model bench at typical and slow in the same CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
   * - freq_ghz
     - 5.749
     - 5.626
   * - ref_freq_ghz
     - 5.717
     - 5.614
   * - freq_error_pct
     - 0.5498
     - 0.204
   * - step_shift_pct
     - 0.001359
     - 0.001386
   * - amplitude_mvpp
     - 1339
     - 894.8
   * - ref_swing_mvpp
     - 1515
     - 1105
   * - tail_ma
     - 0.8989
     - 0.851
   * - rp_ohm
     - 1170
     - 825.9
   * - q_loaded
     - 10.64
     - 7.577
   * - excess_gain
     - 1.212
     - 1.177
   * - signal_power_mw
     - 0.1915
     - 0.1212
   * - noise_factor_db
     - 6.497
     - 5.1
   * - tuning_slope_mhz_per_v
     - 417.5
     - 497.4
   * - pn_1mhz_dbc
     - -103.5
     - -100.3
   * - fom_dbc
     - -178.4
     - -175.7
   * - c_core_ff
     - 65.52
     - 63.82
   * - c_bank_ff
     - 126.2
     - 136.7
   * - c_varactor_ff
     - 22.22
     - 21.32
   * - c_buffer_ff
     - 10.69
     - 11.13
   * - c_wiring_ff
     - 10
     - 11
   * - g_core_us
     - -1036
     - -1425
   * - g_bank_us
     - 53.31
     - 80.34
   * - g_varactor_us
     - 4.497
     - 2.09
   * - g_buffer_us
     - -45.87
     - -47.71
   * - g_wiring_us
     - 0.01456
     - 0.007027

The figures carry the benches' names, with the unit as the suffix. The
frequency error is 0.55% at typical and 0.20% at slow, inside the row's 1%,
and halving the reference's window step moves its frequency by 0.0014%. The
model's amplitude is the current-limited estimate, which reads 12% (typical)
and 19% (slow) below the reference transient's swing. The pair does not steer
a square wave of the tail current: it draws part of its current from the
tank's common-mode capacitance, and the core's conductance at the model's
amplitude is still 1.2 times the tank loss (excess_gain), so the real swing
grows past the estimate. The phase-noise estimate, whose signal power goes as
the square of the amplitude, is pessimistic by 1 to 2 dB for that reason.
The figure of merit (fom_dbc) takes the core's tail current times vdd as its
power.

5.3 Phase-noise contributions
-----------------------------

The contributions at 1 MHz offset are given in the next table, in dBc/Hz,
from the same runs. tank is the loss of the coil and the passive blocks,
pair and tail are the core's shares of the noise factor, varactor_gates is
the noise of each gate on its own (the gate resistors and the varactor
channels), vbv is the noise common to both gates from the bias block, and
tuning_filter is the noise of the vtune filter and the rest of the common
path.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
   * - pn_tank_dbc
     - -115
     - -109.5
   * - pn_pair_dbc
     - -110.7
     - -107
   * - pn_tail_dbc
     - -116.3
     - -112.8
   * - pn_varactor_gates_dbc
     - -106.1
     - -103.4
   * - pn_vbv_dbc
     - -113
     - -110.4
   * - pn_tuning_filter_dbc
     - -118.5
     - -115.8
   * - pn_1mhz_dbc
     - -103.5
     - -100.3

At slow the estimate of -100.3 dBc/Hz meets the row's -96 dBc/Hz, and the
stretch goal of -102 dBc/Hz is not met. The varactor gate resistors are the
largest term, because the tuning slope at vdd/2 is steep. Phase noise against
offset, with each contribution, is drawn in ``doc/phase_noise.png``
(``python3 -m hoylc.plots noise``, from the model's ``model.json`` of
the CI run at slow).

.. image:: phase_noise.png

5.4 Other band codes
--------------------

``make model-codes`` runs the model against the transistors at band codes 0
and 7 and vtune = vdd/2, once outside CI. The results are given in the next
table, from ``make model-codes`` on commit 0ed78f9 with the drawn blocks
extracted. The model holds within 1% of the transistors at both ends of the
band plan, and its phase-noise estimate stays within 0.6 dB of code 4 at each
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model (GHz)
     - Transistors (GHz)
     - Error (%)
     - Model amplitude (mVpp)
     - Transistor swing (mVpp)
     - Tuning slope (MHz/V)
     - Phase noise at 1 MHz (dBc/Hz)
   * - typical
     - 0
     - 5.3523
     - 5.3319
     - 0.38
     - 1132
     - 1361
     - 384
     - -103.8
   * - typical
     - 7
     - 6.0929
     - 6.0580
     - 0.58
     - 1548
     - 1638
     - 442
     - -103.3
   * - slow
     - 0
     - 5.1908
     - 5.1859
     - 0.10
     - 737
     - 865
     - 439
     - -100.6
   * - slow
     - 7
     - 6.0275
     - 6.0045
     - 0.38
     - 1081
     - 1325
     - 537
     - -100.1

6. Power-down
=============

With en held low the tail is open and the buffer sinks are off, while the
mirror, the varactor bias and one tail unit stay biased. The supply current
and the tank's swing with the seed applied (band code 7, vtune = vdd) are
given in the next table, from the pd bench of the same CI run. The supply
current includes the 50 uA reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - slow_bcs
   * - idd_ua
     - 179.5
     - 161
     - 150.4
     - 206
     - 166.4
   * - swing_mvpp
     - 2e-08
     - 0
     - 1e-08
     - 5.9e-07
     - 6e-08

7. Tuning
=========

The range of each band code over vtune from 0 to vdd is given in the next
table in GHz, from the bands bench of the same CI run, with its mean tuning
slope (the span over vdd).

.. list-table::
   :header-rows: 1

   * - Code
     - typical
     - slow
     - slow_cold
     - fast
     - slow_bcs
   * - 0
     - 5.242 to 5.403 (134 MHz/V)
     - 5.097 to 5.246 (138 MHz/V)
     - 5.114 to 5.265 (140 MHz/V)
     - 5.332 to 5.501 (127 MHz/V)
     - 5.414 to 5.576 (150 MHz/V)
   * - 1
     - 5.327 to 5.496 (141 MHz/V)
     - 5.190 to 5.347 (145 MHz/V)
     - 5.205 to 5.364 (147 MHz/V)
     - 5.407 to 5.582 (132 MHz/V)
     - 5.494 to 5.662 (156 MHz/V)
   * - 2
     - 5.416 to 5.593 (147 MHz/V)
     - 5.288 to 5.454 (153 MHz/V)
     - 5.301 to 5.468 (155 MHz/V)
     - 5.485 to 5.667 (138 MHz/V)
     - 5.577 to 5.753 (163 MHz/V)
   * - 3
     - 5.511 to 5.696 (154 MHz/V)
     - 5.393 to 5.568 (162 MHz/V)
     - 5.403 to 5.580 (164 MHz/V)
     - 5.566 to 5.755 (143 MHz/V)
     - 5.664 to 5.848 (170 MHz/V)
   * - 4
     - 5.609 to 5.803 (162 MHz/V)
     - 5.504 to 5.689 (171 MHz/V)
     - 5.511 to 5.698 (173 MHz/V)
     - 5.651 to 5.849 (150 MHz/V)
     - 5.756 to 5.947 (177 MHz/V)
   * - 5
     - 5.711 to 5.915 (170 MHz/V)
     - 5.619 to 5.815 (182 MHz/V)
     - 5.623 to 5.821 (183 MHz/V)
     - 5.738 to 5.944 (156 MHz/V)
     - 5.849 to 6.049 (185 MHz/V)
   * - 6
     - 5.819 to 6.034 (179 MHz/V)
     - 5.742 to 5.951 (193 MHz/V)
     - 5.743 to 5.952 (194 MHz/V)
     - 5.830 to 6.045 (163 MHz/V)
     - 5.949 to 6.158 (193 MHz/V)
   * - 7
     - 5.933 to 6.158 (188 MHz/V)
     - 5.873 to 6.094 (205 MHz/V)
     - 5.870 to 6.091 (205 MHz/V)
     - 5.925 to 6.149 (169 MHz/V)
     - 6.051 to 6.269 (202 MHz/V)

Frequency against vtune at every code, at typical and slow, is drawn in
``doc/tune.png``, from ``make tune`` on commit 0ed78f9 with the drawn blocks
extracted. Inside 0.2 V to vdd - 0.2 V, the span a charge pump can reach,
the fine tuning covers the amounts in the next table. The slope is steepest
near vdd/2, where the model reads 417 MHz/V at typical and 497 MHz/V at slow
(section 5.2).

.. list-table::
   :header-rows: 1

   * - Code
     - typical, inner span (MHz)
     - slow, inner span (MHz)
     - typical, whole span (MHz)
     - slow, whole span (MHz)
   * - 0
     - 155
     - 139
     - 161
     - 149
   * - 1
     - 162
     - 146
     - 169
     - 157
   * - 2
     - 169
     - 154
     - 177
     - 165
   * - 3
     - 177
     - 161
     - 185
     - 175
   * - 4
     - 185
     - 170
     - 194
     - 185
   * - 5
     - 194
     - 178
     - 204
     - 196
   * - 6
     - 203
     - 187
     - 214
     - 208
   * - 7
     - 213
     - 197
     - 225
     - 221

.. image:: tune.png

8. Start-up
===========

Start-up from the rising edge of en at band code 0 and slow, on the
extracted blocks, is drawn in ``doc/startup_slow.png``
(``python3 -m hoylc.plots startup``, from the startup waveform of the CI run
at slow). Every oscillating bench starts from the same 1 mV differential
seed.

.. image:: startup_slow.png

9. Coil
=======

The coil is a symmetric centre-tapped TopMetal2 spiral of 3 turns, 6.2 um
wide with 2 um spacing and 132.5 um inner diameter, modelled as two coupled
pi sections with skin-effect series resistance, oxide and substrate networks.
Its figures at each corner are given in the next table (spiral model,
``python3 -m hoylc.plots coil-table``), and its curves in
``doc/coil_corners.png``. The 27 C curves single-ended and differential are in
``doc/inductor_lq.png``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - TopMetal2 sheet (ohm/sq)
     - L0_diff at 1 GHz (nH)
     - L_diff at 5.7 GHz (nH)
     - Q_diff at 5.7 GHz
     - Self-resonance (GHz)
   * - typical
     - 27
     - 0.011
     - 2.999
     - 3.230
     - 10.00
     - 21.05
   * - slow
     - 85
     - 0.015
     - 2.997
     - 3.226
     - 7.40
     - 21.05
   * - slow_cold
     - -20
     - 0.015
     - 2.999
     - 3.230
     - 9.36
     - 21.05
   * - fast
     - -20
     - 0.007
     - 3.001
     - 3.233
     - 13.94
     - 21.05
   * - slow_bcs
     - 85
     - 0.007
     - 3.000
     - 3.232
     - 11.43
     - 21.05

.. image:: coil_corners.png

10. Layout
==========

Each drawn block is signed off in its own configuration of kind analog, with
zero errors in the kit's KLayout DRC deck, an LVS match in netgen and one row
on the block alone, at the same five corners. The project's own script
(``python3 -m hoylc.rules``) measures rule LU.b and the wide-metal spacing on
each GDS, because the kit's deck does not see two wide lines too close
together. The results are given in the next table, from ``signoff run`` of
each block's configuration in the same CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Own row, worst corner
     - LU.b tie distance (um)
     - Wide-metal spacing violations
   * - vco_core
     - 19.3 x 21.3
     - gm less gds over the 2.8 mS tank loss, at least 1.5: 1.70 (slow)
     - 6.17
     - 0
   * - band_bank
     - 54.5 x 96.7
     - Q with every unit in, at least 20: 38.6 (slow)
     - 8.61
     - 0
   * - varactor
     - 48.1 x 73.0
     - capacitance change over vtune, at least 33 fF: 33.4 fF (slow_bcs)
     - 1.44
     - 0

The layouts are drawn below (``python3 -m hoylc.layout_plot``).

.. image:: layout_vco_core.png

.. image:: layout_band_bank.png

.. image:: layout_varactor.png

11. Corner crossings and mismatch
=================================

The corner crossings that the five corners leave out were run once outside
CI with ``make crossings``: every block bench and the whole oscillator's osc,
pd, startup and bands, with the drawn blocks extracted. The run was made on
commit cdb5050, with osc's vtune-end runs at 70 ns and each bands point at
80 ns (since lengthened to 90 ns, design notes 1.24), and before the coil's
temperature coefficient was corrected (design notes, 1.25). The hot
crossings therefore carry a coil with less Q than the present model, and the
cold ones a coil with more. Every row held at every crossing except
buffer_drive. The main figures are given in the next table, and the whole
record is ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Lowest, highest frequency (GHz)
     - Least overlap (MHz)
     - t90 (ns)
     - Least swing at code 4 and over the bands (mVpp)
     - Largest stress, settled and through enable (V)
   * - ss_cold_typ
     - ss, 1.08 V, -20 C, typical passives
     - 5.258, 6.158
     - 72.2
     - 3.23
     - 1707, 1523
     - 1.38, 1.32
   * - ff_hot_low
     - ff, 1.08 V, 85 C, typical passives
     - 5.217, 6.140
     - 76.9
     - 4.60
     - 1211, 1037
     - 1.15, 1.15
   * - tt_high_cold
     - tt, 1.32 V, -20 C, typical passives
     - 5.232, 6.124
     - 77.2
     - 2.95
     - 1725, 1584
     - 1.50, 1.42
   * - slow_bcs
     - ss, 1.08 V, 85 C, bcs passives
     - 5.416, 6.280
     - 82.8
     - 3.78
     - 1576, 1401
     - 1.33, 1.29
   * - fast_wcs
     - ff, 1.32 V, -20 C, wcs passives
     - 5.079, 6.026
     - 69.0
     - 3.16
     - 1483, 1322
     - 1.39, 1.35

Start-up over mismatch was run once outside CI with ``make mismatch``, 40
fixed seeds at each corner of the row startup_mismatch with the drawn blocks
extracted, on commit 43d5d71 (the same circuits, with the earlier coil
temperature coefficient). CI runs the first 10 seeds. The spread of t90 is
given in the next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least (ns)
     - Mean (ns)
     - Greatest (ns)
     - Standard deviation (ns)
   * - typical
     - 3.33
     - 3.50
     - 3.63
     - 0.070
   * - slow
     - 6.50
     - 6.71
     - 6.98
     - 0.114
   * - slow_cold
     - 3.63
     - 3.74
     - 3.82
     - 0.052
   * - fast
     - 2.50
     - 2.57
     - 2.68
     - 0.040

12. Known limits
================

The limits known at this release are listed below. Each design failure met
on the way, with its cause and fix, is kept in the design notes.

1. **Buffer output ratio.** The plan asks the buffer for an output swing of at
   least 0.8 of the tank swing into 40 fF per side, held as the project's row
   buffer_drive. It reads 0.588 at slow_bcs and 0.588 to 0.692 over the five
   corners (section 4.1), and stays open in ``signoff/pending``.
   Three recorded attempts (design notes, 1.11) reached at best 0.673 at slow:
   NMOS followers sized in a scratch deck (small-signal gain 0.63 to 0.75),
   plain PMOS followers in their own n-wells (0.725 typical, 0.673 slow), and
   PMOS followers with cross-driven sources (0.758 typical, 0.662 slow, with a
   positive-feedback loop that would need its own stability row). A tank swing
   of 1.0 to 1.8 Vpp differential on a 1.08 V supply leaves a follower too
   little headroom. The planned NMOS followers were kept, and the row
   buffer_swing holds the output to the tank's own 400 mVpp floor at every
   corner. Because the row is open, ``signoff run --release`` of the
   clean clone of commit 0ed78f9 ended SIGNOFF FAIL, with every other check
   passed.
2. **Phase-noise stretch goal.** The estimate at slow is -100.3 dBc/Hz
   against the stretch goal of -102 dBc/Hz, which is printed only. The
   varactor gate resistors are the largest term (section 5.3), because the
   tuning slope at vdd/2 is near 500 MHz/V at slow. No attempt at the stretch
   goal was made.
3. **Model amplitude.** The model's current-limited amplitude reads 5% to 19%
   below the transistors' swing (sections 5.2 and 5.4), so its phase-noise
   estimate is pessimistic by up to 2 dB. The model leaves out flicker noise
   of the core, AM-to-PM conversion and the Groszkowski shift, and counts all
   of the tail's noise near twice the oscillation frequency.
4. **Core gain margin.** The pair's gm less gds is 1.7 times the 2.8 mS tank
   loss at slow with the wcs coil, against the plan's factor of 3 (design
   notes, 1.20). The core's own row is set at 1.5.
5. **Blocks on their netlists.** The bias block and the buffer are not drawn,
   and are simulated from their netlists with estimated wire loads. The coil
   is the project's lumped model, because the kit has no inductor model and
   extraction gives no inductance.
6. **Kit models.** The kit's nMOS model carries no channel resistance for a
   device used as a varactor, so the varactor's simulated Q (about 170) is too
   high. The coil's substrate network keeps one value at every corner,
   because the kit gives no corner for the substrate resistivity.
