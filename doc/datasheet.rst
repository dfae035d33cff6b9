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
a divider input of 40 fF per side, each pulled down by a sink whose gate is
AC-coupled from the opposite tank node (push-pull). A mirror bias from a reference current
sets every current. The tail's gate bias vbp and the varactor's gate bias vbv
are each filtered by a resistor of about 0.5 Mohm into a MIM capacitor, so
that neither the reference diode's flicker nor the divider's noise reaches
the phase. With ``en`` low the tail opens and the buffer sinks are turned off,
while the mirror stays biased so that the oscillator has gain within about a
nanosecond of enable.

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
   * - Power-up
     - en low or held off for at least 60 us after vdd and iref are applied,
       while the filtered vbv and vbp settle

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
with its limit and its figure at each corner, from the release run of commit
aa3e8e6 (``make release``, ``signoff run signoff/hoylc.toml --release`` on a
clean clone). Every table of sections 4 to 7 was printed again from that run
and compared with the one printed from the clean-clone CI run of commit
e128c76, and they are the same, because the circuits have not changed since
commit f45d5da. A row held at fewer corners reads "not run" at
the others, and a mismatch row gives its worst seed. The model rows come from
the Python model (section 5), whose block simulations and reference transient
use the same netlists as the other rows. signoff labels a figure "schematic"
while any block is simulated from its netlist: in every such run the core, the
band bank and the varactor are their extracted layouts, and only the bias
block, the buffer and the coil are netlists. The table is printed by
``python3 -m hoylc.tables rows`` from the run's ``values.csv``.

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
     - 1454
     - not run
     - not run
     - not run
     - not run
     - schematic
   * - function
     - at least 400 mVpp
     - 1454
     - 1048
     - 1377
     - 1707
     - 1555
     - schematic
   * - startup
     - at most 40 ns
     - 3.817
     - 6.95
     - 4.206
     - 2.783
     - 3.954
     - schematic
   * - startup_mismatch
     - at most 40 ns
     - 3.917 (10 seeds)
     - 7.626 (10 seeds)
     - 4.59 (10 seeds)
     - 2.955 (10 seeds)
     - not run
     - schematic
   * - band_overlap
     - at least 20 MHz
     - 81.08
     - 58.18
     - 62.72
     - 102.9
     - 88.55
     - schematic
   * - band_low
     - at most 5.5 GHz
     - 5.238
     - 5.094
     - 5.11
     - 5.335
     - 5.409
     - schematic
   * - band_high
     - at least 5.9 GHz
     - 6.169
     - 6.092
     - 6.093
     - 6.179
     - 6.283
     - schematic
   * - swing
     - at least 400 mVpp
     - not run
     - 799.1
     - not run
     - not run
     - not run
     - schematic
   * - power
     - at most 10 mW
     - 3.407
     - not run
     - not run
     - not run
     - not run
     - schematic
   * - phase_noise
     - at most -96 dBc/Hz
     - not run
     - -104.5
     - not run
     - not run
     - not run
     - model and schematic
   * - phase_noise_stretch
     - at most -102 dBc/Hz, stretch
     - not run
     - -104.5
     - not run
     - not run
     - not run
     - model and schematic
   * - model_frequency
     - at most 1 %
     - 0.1811
     - 0.1927
     - not run
     - not run
     - not run
     - model and schematic
   * - buffer_drive
     - at least 0.8
     - 0.6671
     - 0.6371
     - 0.6111
     - 0.7048
     - 0.5909
     - schematic
   * - buffer_swing
     - at least 400 mVpp
     - 969.7
     - 667.6
     - 841.2
     - 1203
     - 918.6
     - schematic
   * - device_stress
     - at most 1.6 V
     - 1.335
     - 1.198
     - 1.299
     - 1.474
     - 1.317
     - schematic
   * - vtune_ripple
     - at most 10 mVpp
     - 4.234
     - 2.193
     - 3.502
     - 7.111
     - 4.957
     - schematic
   * - powerdown_swing
     - at most 1 mVpp
     - 0
     - 0
     - 0
     - 0
     - 4e-08
     - schematic
   * - reference_step
     - at most 0.05 %
     - 0.0008086
     - 0.001503
     - not run
     - not run
     - not run
     - model and schematic
   * - model_amplitude
     - at most 5 %
     - 0.1003
     - 0.5369
     - not run
     - not run
     - not run
     - model and schematic
   * - gate_noise
     - at most -110 dBc/Hz
     - not run
     - -112.3
     - not run
     - not run
     - not run
     - model and schematic
   * - vbv_noise
     - at most -118 dBc/Hz
     - not run
     - -128.9
     - not run
     - not run
     - not run
     - model and schematic
   * - pushing_noise
     - at most -112 dBc/Hz
     - not run
     - -130.3
     - not run
     - not run
     - not run
     - model and schematic
   * - coil_netlist
     - at most 0.5 %
     - 5.197e-05
     - 5.208e-05
     - 5.2e-05
     - 5.189e-05
     - 5.194e-05
     - configured
   * - vbv_leakage
     - at most 2 mV
     - 0.0003475
     - 0.000326
     - 0.0004026
     - 0.0003262
     - 0.0001981
     - schematic
   * - enable_stress
     - at most 1.6 V
     - 1.279
     - 1.206
     - 1.295
     - 1.414
     - 1.304
     - schematic

Where a row is missed, section 12 gives its reason. The rows phase_noise,
model_frequency and model_amplitude are met, and so is the stretch goal
phase_noise_stretch, which is printed only (section 5.3).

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
     - 5.712
     - 5.605
     - 5.614
     - 5.759
     - 5.86
   * - swing_mvpp
     - 1454
     - 1048
     - 1377
     - 1707
     - 1555
   * - out_mvpp
     - 969.7
     - 667.6
     - 841.2
     - 1203
     - 918.6
   * - out_ratio
     - 0.6671
     - 0.6371
     - 0.6111
     - 0.7048
     - 0.5909
   * - power_mw
     - 3.407
     - 2.805
     - 2.631
     - 4.115
     - 2.735
   * - vtune_ripple_mvpp
     - 4.234
     - 2.193
     - 3.502
     - 7.111
     - 4.957
   * - stress_v
     - 1.335
     - 1.198
     - 1.299
     - 1.474
     - 1.317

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
     - 3.817
     - 6.95
     - 4.206
     - 2.783
     - 3.954
   * - settled_mvpp
     - 1302
     - 820
     - 1156
     - 1620
     - 1402
   * - seed_uv
     - 2910
     - 649.4
     - 1858
     - 1.04e+04
     - 2359
   * - growth_ns
     - 0.4286
     - 0.7724
     - 0.4889
     - 0.2679
     - 0.4152
   * - stress_v
     - 1.279
     - 1.206
     - 1.295
     - 1.414
     - 1.304

5. Phase noise and the oscillator model
=======================================

5.1 Model
---------

``python3 -m hoylc.model`` estimates the frequency, amplitude and phase noise
from block simulations at the corner, and runs as the command bench
``model``. It drives the loaded tank without its coil in one transient, with
the centre tap left to the tail, reads each block's current in a 0 V source
of its own, and takes each block's capacitance and conductance at the
fundamental. Each pass drives three amplitudes, and the amplitude is the one
at which the total conductance, the core's negative conductance included,
crosses zero (the core's describing function). The frequency is the zero of
the susceptance of the coil's own two-port admittance (spiral model at the
corner's temperature and sheet resistance) plus the blocks'. The passes stop
when two agree, and the model fails with each pass printed when six do not.

The phase noise adds Leeson's formula, with a noise factor from .noise
densities of the pair and the tail at their bias point, to the frequency
noise of the tuning path (the varactor gate resistors, vbv and the vtune
filter, from .noise of the varactor and bias times the model's own tuning
slope) and of the pushing. The pushing term takes the slope of the frequency
against the tail current from two more solves with the tail moved by 2% each
way, and the tail's noise density at 1 MHz from .noise of the bias block and
core together, flicker included. Because ngspice has no periodic noise
analysis, the phase noise is an estimate built from .noise. The pair's own
flicker, the varactor's AM-to-PM conversion and the Groszkowski shift are
left out. The reference is a transistor transient of the whole oscillator on
the extracted blocks, trapezoidal with steps of at most 1 ps in its 6 ns
window from 40 ns, run again with the window step halved.

5.2 Model figures
-----------------

The model's figures at band code 4 and vtune = vdd/2 are given in the next
table, from the model bench at typical and slow in the same release run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
   * - freq_ghz
     - 5.732
     - 5.625
   * - ref_freq_ghz
     - 5.722
     - 5.614
   * - freq_error_pct
     - 0.1811
     - 0.1927
   * - step_shift_pct
     - 0.0008086
     - 0.001503
   * - amplitude_mvpp
     - 1455
     - 1045
   * - ref_swing_mvpp
     - 1457
     - 1050
   * - amplitude_error_pct
     - 0.1003
     - 0.5369
   * - current_limit_mvpp
     - 1242
     - 858.9
   * - voltage_limit_mvpp
     - 1651
     - 1812
   * - tail_ma
     - 0.9007
     - 0.8546
   * - rp_ohm
     - 1083
     - 789.3
   * - q_loaded
     - 9.888
     - 7.242
   * - excess_gain
     - 0.9998
     - 1
   * - signal_power_mw
     - 0.2444
     - 0.1728
   * - noise_factor_db
     - 6.241
     - 4.965
   * - tuning_slope_mhz_per_v
     - 382
     - 441.2
   * - pushing_mhz_per_ma
     - -87.3
     - 11.13
   * - tail_noise_1mhz_pa
     - 42.46
     - 38.94
   * - pn_1mhz_dbc
     - -106.3
     - -104.5
   * - fom_dbc
     - -181.1
     - -179.9
   * - c_core_ff
     - 66.58
     - 63.72
   * - c_bank_ff
     - 126.3
     - 136.8
   * - c_varactor_ff
     - 22.04
     - 21.06
   * - c_buffer_ff
     - 11.18
     - 11.48
   * - c_wiring_ff
     - 10
     - 11
   * - g_core_us
     - -922.9
     - -1267
   * - g_bank_us
     - 56.54
     - 83.91
   * - g_varactor_us
     - 73.07
     - 62.16
   * - g_buffer_us
     - -53.91
     - -55.52
   * - g_wiring_us
     - 0.01453
     - 0.01806

The figures carry the benches' names, with the unit as the suffix. The
frequency error is 0.18% at typical and 0.19% at slow, inside the row's 1%,
and halving the reference's window step moves its frequency by at most
0.0015%. The describing-function amplitude reads 0.10% (typical) and 0.54%
(slow) from the reference transient's swing, inside the row's 5%. The
current-limited (2/pi) I_tail R_p and voltage-limited (2 V_ct) swings are
printed as cross-checks, and at both corners the swing is current-limited. At
the model's amplitude the core's conductance cancels the tank loss, so
excess_gain reads 1. The pushing slope is -87.3 MHz/mA at typical and
+11.1 MHz/mA at slow, and the tail's density at 1 MHz is 42.5 and
38.9 pA/sqrt(Hz). The figure of merit (fom_dbc) takes the core's tail current
times vdd as its power.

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
     - -115.5
     - -110.6
   * - pn_pair_dbc
     - -111.5
     - -108.3
   * - pn_tail_dbc
     - -117
     - -114.2
   * - pn_varactor_gates_dbc
     - -114.7
     - -112.3
   * - pn_vbv_dbc
     - -129.7
     - -128.9
   * - pn_tuning_filter_dbc
     - -119.3
     - -116.9
   * - pn_pushing_dbc
     - -111.6
     - -130.3
   * - pn_1mhz_dbc
     - -106.3
     - -104.5

At slow the estimate of -104.5 dBc/Hz meets the row's -96 dBc/Hz and the
stretch goal of -102 dBc/Hz. The pair is now the largest term. The varactor
gate resistors, at -112.3 dBc/Hz, are held to -110 dBc/Hz by the row
gate_noise, vbv to -118 dBc/Hz by vbv_noise and the pushing to -112 dBc/Hz by
pushing_noise, each at slow. vbv's term is the summed share of the bias
block's devices in one .noise run of the tuning path. At typical the pushing
(-111.6 dBc/Hz) is the second term after the pair (section 12). Phase noise against
offset, with each contribution, is drawn in ``doc/phase_noise.png``
(``python3 -m hoylc.plots noise``, from the model's ``model.json`` of
the release run of commit aa3e8e6 at slow, which draws the same file as those
of the CI runs of commits e128c76 and f45d5da).

.. image:: phase_noise.png

5.4 Other band codes
--------------------

``make model-codes`` runs the model against the transistors at band codes 0
and 7 and vtune = vdd/2, once outside CI. The results are given in the next
table, from ``make model-codes`` on commit aa3e8e6 with the drawn blocks
extracted (model, and the reference transient on the extracted blocks). The
model held within 0.25% of the transistors' frequency and 0.9% of their swing
at both ends of the band plan. The pushing term reads -107.5 dBc/Hz at
typical and code 7, where the swing is largest and nearest its voltage limit;
the row pushing_noise holds it at slow and code 4 only (section 12).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model (GHz)
     - Transistors (GHz)
     - Error (%)
     - Model amplitude (mVpp)
     - Transistor swing (mVpp)
     - Amplitude error (%)
     - Tuning slope (MHz/V)
     - Phase noise at 1 MHz (dBc/Hz)
     - Pushing term (dBc/Hz)
   * - typical
     - 0
     - 5.3419
     - 5.3336
     - 0.16
     - 1300
     - 1306
     - 0.46
     - 339
     - -107.7
     - -118.1
   * - typical
     - 7
     - 6.0823
     - 6.0679
     - 0.24
     - 1574
     - 1572
     - 0.15
     - 428
     - -104.4
     - -107.5
   * - slow
     - 0
     - 5.1945
     - 5.1864
     - 0.16
     - 817
     - 824
     - 0.88
     - 410
     - -103.7
     - -118.2
   * - slow
     - 7
     - 6.0175
     - 6.0048
     - 0.21
     - 1257
     - 1259
     - 0.20
     - 470
     - -104.8
     - -120.6

6. Power-down
=============

With en held low the tail is open and the buffer sinks are off, while the
mirror, the varactor bias and one tail unit stay biased. The supply current
and the tank's swing with the seed applied (band code 7, vtune = vdd) are
given in the next table, from the pd bench of the same release run. The supply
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
     - 201.4
     - 177.8
     - 164.5
     - 233.8
     - 186.8
   * - swing_mvpp
     - 0
     - 0
     - 0
     - 0
     - 4e-08

7. Tuning
=========

The range of each band code over vtune from 0 to vdd is given in the next
table in GHz, from the bands bench of the same release run, with its mean tuning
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
     - 5.238 to 5.404 (139 MHz/V)
     - 5.094 to 5.245 (140 MHz/V)
     - 5.110 to 5.263 (142 MHz/V)
     - 5.335 to 5.513 (135 MHz/V)
     - 5.409 to 5.577 (156 MHz/V)
   * - 1
     - 5.323 to 5.497 (145 MHz/V)
     - 5.187 to 5.345 (147 MHz/V)
     - 5.201 to 5.362 (149 MHz/V)
     - 5.410 to 5.596 (141 MHz/V)
     - 5.489 to 5.664 (163 MHz/V)
   * - 2
     - 5.412 to 5.595 (152 MHz/V)
     - 5.285 to 5.452 (155 MHz/V)
     - 5.296 to 5.466 (158 MHz/V)
     - 5.489 to 5.683 (147 MHz/V)
     - 5.573 to 5.756 (170 MHz/V)
   * - 3
     - 5.507 to 5.699 (160 MHz/V)
     - 5.388 to 5.566 (164 MHz/V)
     - 5.398 to 5.578 (167 MHz/V)
     - 5.572 to 5.774 (153 MHz/V)
     - 5.661 to 5.852 (177 MHz/V)
   * - 4
     - 5.606 to 5.808 (168 MHz/V)
     - 5.500 to 5.687 (174 MHz/V)
     - 5.506 to 5.696 (176 MHz/V)
     - 5.658 to 5.869 (160 MHz/V)
     - 5.753 to 5.954 (186 MHz/V)
   * - 5
     - 5.709 to 5.921 (177 MHz/V)
     - 5.614 to 5.812 (184 MHz/V)
     - 5.618 to 5.820 (187 MHz/V)
     - 5.746 to 5.967 (167 MHz/V)
     - 5.848 to 6.057 (194 MHz/V)
   * - 6
     - 5.819 to 6.042 (186 MHz/V)
     - 5.737 to 5.949 (196 MHz/V)
     - 5.739 to 5.953 (198 MHz/V)
     - 5.840 to 6.071 (175 MHz/V)
     - 5.949 to 6.169 (204 MHz/V)
   * - 7
     - 5.933 to 6.169 (196 MHz/V)
     - 5.867 to 6.092 (208 MHz/V)
     - 5.866 to 6.093 (210 MHz/V)
     - 5.938 to 6.179 (183 MHz/V)
     - 6.053 to 6.283 (213 MHz/V)

Frequency against vtune at every code, at typical and slow, is drawn in
``doc/tune.png``, from ``make tune`` on commit aa3e8e6 with the drawn blocks
extracted (30 ns a point, vtune in 0.2 V steps). Inside 0.2 V to vdd - 0.2 V,
the span a charge pump can reach, the fine tuning covered the amounts in the
next table. The slope is steepest near vdd/2, where the model reads
382 MHz/V at typical and 441 MHz/V at slow (section 5.2).

.. list-table::
   :header-rows: 1

   * - Code
     - typical, inner span (MHz)
     - slow, inner span (MHz)
     - typical, whole span (MHz)
     - slow, whole span (MHz)
   * - 0
     - 159
     - 141
     - 166
     - 150
   * - 1
     - 166
     - 148
     - 174
     - 159
   * - 2
     - 174
     - 156
     - 183
     - 167
   * - 3
     - 183
     - 164
     - 192
     - 177
   * - 4
     - 192
     - 172
     - 202
     - 187
   * - 5
     - 202
     - 181
     - 212
     - 198
   * - 6
     - 212
     - 191
     - 223
     - 211
   * - 7
     - 223
     - 201
     - 236
     - 225

.. image:: tune.png

8. Start-up
===========

Start-up from the rising edge of en at band code 0 and slow, on the
extracted blocks, is drawn in ``doc/startup_slow.png``
(``python3 -m hoylc.plots startup``, from the startup waveform of the release
run of commit aa3e8e6 at slow, which draws the same file as those of the CI
runs of commits e128c76 and f45d5da). Every oscillating bench starts from the same 1 mV differential seed.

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

The committed netlist is held to this model by the row coil_netlist. The coil
bench runs an .ac of the netlist from 5.3 to 6.2 GHz at each corner, and the
largest difference of its differential L and Q from the model's reads
5.2e-5% at every corner (limit 0.5%, release run of commit aa3e8e6).

.. image:: coil_corners.png

10. Layout
==========

Each drawn block is signed off in its own configuration of kind analog, with
zero errors in the kit's KLayout DRC deck, an LVS match in netgen and one row
on the block alone, at the same five corners. The project's own script
(``python3 -m hoylc.rules``) measures rule LU.b and the wide-metal spacing on
each GDS, because the kit's deck does not see two wide lines too close
together. The results are given in the next table, from ``signoff run`` of
each block's configuration in the same release run.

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
     - 61.3 x 113.0
     - Q with every unit in, at least 20: 38.6 (slow)
     - 8.61
     - 0
   * - varactor
     - 56.5 x 61.9
     - capacitance change over vtune, at least 33 fF: 34.4 fF (slow_bcs);
       gate bias time constant, at most 5 ns: 4.51 ns (slow)
     - 1.37
     - 0

The layouts are drawn below (``python3 -m hoylc.layout_plot``).

.. image:: layout_vco_core.png

.. image:: layout_band_bank.png

.. image:: layout_varactor.png

11. Corner crossings and mismatch
=================================

The corner crossings that the five corners leave out were run once outside
CI with ``make crossings`` on commit 636e58d, whose circuits are those of this
release: every block bench, the coil's .ac and the whole oscillator's osc, pd,
startup and bands, with the drawn blocks extracted and the bias and buffer on
their schematics. Every row held at every crossing except buffer_drive (0.591
to 0.704, section 12). The worst figures are a highest band_low of 5.409 GHz
at slow_bcs (at most 5.5), a lowest band_high of 6.047 GHz and a least overlap
of 73.7 MHz at fast_wcs (at least 5.9 GHz and 20 MHz), and a largest device
stress of 1.47 V at tt_high_cold (at most 1.6 V). The main figures are given in
the next table (drawn blocks extracted, bias and buffer on their schematics),
and the whole record is ``doc/crossings.rst``.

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
     - 5.253, 6.181
     - 77.2
     - 3.61
     - 1580, 1386
     - 1.35, 1.33
   * - ff_hot_low
     - ff, 1.08 V, 85 C, typical passives
     - 5.213, 6.139
     - 81.4
     - 4.87
     - 1212, 1053
     - 1.14, 1.10
   * - tt_high_cold
     - tt, 1.32 V, -20 C, typical passives
     - 5.234, 6.156
     - 83.5
     - 3.24
     - 1611, 1466
     - 1.47, 1.41
   * - slow_bcs
     - ss, 1.08 V, 85 C, bcs passives
     - 5.409, 6.283
     - 88.6
     - 3.95
     - 1555, 1397
     - 1.32, 1.30
   * - fast_wcs
     - ff, 1.32 V, -20 C, wcs passives
     - 5.076, 6.047
     - 73.7
     - 3.65
     - 1386, 1218
     - 1.37, 1.34

Mismatch was run once outside CI with the commands of ``make mismatch``, on
the circuits and benches of commit 636e58d with the drawn blocks extracted:
start-up over 40 fixed seeds at each corner of the row startup_mismatch, and
the bands over 10 fixed seeds at slow. CI runs the first 10 start-up seeds.
Every seed met its row. The spread of t90 over the seeds is given in the next
table, in ns (extracted layout, bias and buffer on their schematics).

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Least
     - Mean
     - Greatest
     - Standard deviation
   * - typical
     - 40
     - 3.729
     - 3.845
     - 3.917
     - 0.0554
   * - slow
     - 40
     - 6.658
     - 7.002
     - 7.63
     - 0.27
   * - slow_cold
     - 40
     - 4.01
     - 4.245
     - 4.698
     - 0.174
   * - fast
     - 40
     - 2.691
     - 2.794
     - 2.955
     - 0.0758

At slow the least overlap of adjacent band codes over the 10 seeds was 57.6 to
58.5 MHz, mean 58.1 MHz and standard deviation 0.25 MHz, against 58.2 MHz
without mismatch and the limit of at least 20 MHz. It lies between codes 0
and 1 at every seed. The overlap that mismatch moves most is that of codes 3
and 4, 64.9 to 68.1 MHz (standard deviation 0.95 MHz). The lowest frequency
moved by at most 2.1 MHz and the highest by at most 4.0 MHz from the run
without mismatch.

12. Known limits
================

The limits known at this release are listed below. Each design failure met
on the way, with its cause and fix, is kept in the design notes.

1. **Buffer output ratio.** The plan asks the buffer for an output swing of at
   least 0.8 of the tank swing into 40 fF per side, held as the project's row
   buffer_drive. It is not met: it reads 0.591 at slow_bcs and 0.591 to 0.705
   over the five corners (section 4.1), and 0.591 to 0.704 at the crossings
   (section 11). Three recorded attempts in the whole oscillator reached at
   best 0.673 at slow: NMOS followers sized in a scratch deck (small-signal
   gain 0.63 to 0.75), plain PMOS followers in their own n-wells (0.725
   typical, 0.673 slow), and PMOS followers with cross-driven sources (0.758
   typical, 0.662 slow, with a positive-feedback loop that would need its own
   stability row). A fourth look, in a deck of the buffer alone at slow, found
   no follower of the planned form that reaches the 0.85 that a fourth
   attempt would need: 0.718 with the followers in an isolated p-well and
   their gate bias at vdd. A tank swing of 1.0 to 1.8 Vpp differential on a
   1.08 V supply leaves a follower too little headroom. A fifth look found a
   push-pull form, whose sinks are partly driven from the opposite tank node,
   that reaches 0.884 in the buffer alone at slow and 0.822 in the whole
   oscillator at fast, but adds 21 to 32 fF a side to the tank and moves the
   bands down by 2 to 3%, more than the band plan's margin at the top; it
   needs the bank's fixed capacitance cut and the bank redrawn, and was not
   taken in this release. The row is held out of reach of the buffer within
   the landed band plan: it names the five records (``doc/attempts``, design
   notes 1.11), stays printed as unmet with its best figure, and stays in
   ``signoff/pending``. Because of it, the release run of commit aa3e8e6
   ended SIGNOFF OPEN for the whole oscillator, which is therefore not signed
   off; every other check passed. The planned NMOS
   followers were kept, and the row buffer_swing holds the output to the
   tank's own 400 mVpp floor at every corner, so a buffer that stops
   following the tank fails CI. The buffer gives at least 668 mVpp
   differential into 40 fF a side, at slow (section 4.1); a divider input that
   needs more needs gain of its own.
2. **Pushing away from slow.** The tail's low-frequency noise reaches the
   phase through the pushing, whose slope grows as the swing nears its
   voltage limit. After vbp was filtered, the term reads -130.3 dBc/Hz at
   slow but -111.6 at typical in the CI run of commit e128c76, and -109.9 at
   slow_bcs and -103.5 at fast in model runs on commit eac086b (design notes,
   1.35), and -107.5 at typical and band code 7 in ``make model-codes`` on
   commit aa3e8e6 (section 5.4), from the core's own tail devices. The
   phase-noise budget and its row are set at slow.
3. **Model.** The model's amplitude comes from the core's describing
   function. Flicker noise reaches it only through the pushing, so the pair's
   own flicker, the varactor's AM-to-PM conversion and the Groszkowski shift
   are left out, and the pushing slope read 1.1 to 1.6 dB low against a
   transistor check at typical and fast (design notes, 1.35).
4. **Core gain margin.** The pair's gm less gds is 1.7 times the 2.8 mS tank
   loss at slow with the wcs coil, against the plan's factor of 3 (design
   notes, 1.20). The core's own row is set at 1.5.
5. **Blocks on their netlists.** The bias block and the buffer are not drawn,
   and are simulated from their netlists with estimated wire loads. The coil
   is the project's lumped model, because the kit has no inductor model and
   extraction gives no inductance.
6. **Slow bias recovery.** vbv and vbp are filtered by 0.3 to 0.5 Mohm into
   20.7 pF and 5.4 pF, so after power-up they settle with time constants of
   about 11 us and 2.6 us, and en should rise no sooner than about 60 us
   after vdd and iref are applied. The varactor gates' own leakage and the
   charge that the swing pumps into them move vbv by up to 3 mV after each
   start, which moves the frequency by up to about 1 MHz over some 50 us
   (design notes, 1.34). The tail comes within 1% of its current 0.3 ns after
   enable, and its last 0.5 to 0.8% settles over some microseconds (design
   notes, 1.35). The bank's off nodes and the buffer's gates keep small
   remainders that settle over some hundreds of nanoseconds (design notes,
   1.36). None of these is reached by the oscillating benches.
7. **Kit models.** The kit's nMOS model carries no channel resistance for a
   device used as a varactor, so the varactor's simulated Q (about 170) is too
   high. The coil's substrate network keeps one value at every corner,
   because the kit gives no corner for the substrate resistivity.
