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
drawn blocks. The controller of the amplitude-control mode, which is being
built, is synthesisable SystemVerilog (section 12).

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
with its limit and its figure at each corner, from the clean-clone CI run of
commit 5aa1631 (``signoff run signoff/hoylc.toml``), which ended SIGNOFF
PASS. Every figure of a row that the release run of commit 1047afb (``make
release``) also held reads the same in both runs to the digits printed, and
every table of sections 4 to 7 was printed from the release run. The rows
vbn_running and the six flow rows are new in the CI run. A row held at
fewer corners reads "not run" at the others, and a mismatch row gives its
worst seed. The model rows come from the Python model (section 5), whose
block simulations and reference transient use the same netlists as the
other rows. signoff labels a figure "schematic" while any block is
simulated from its netlist: in every such run the core, the band bank and
the varactor are their extracted layouts, and only the bias block, the
buffer and the coil are netlists. The table is printed by ``python3 -m
hoylc.tables rows`` from the run's ``values.csv``.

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
     - 1410
     - not run
     - not run
     - not run
     - not run
     - schematic
   * - function
     - at least 400 mVpp
     - 1410
     - 1018
     - 1349
     - 1649
     - 1482
     - schematic
   * - startup
     - at most 40 ns
     - 3.905
     - 7.134
     - 4.198
     - 2.783
     - 4.046
     - schematic
   * - startup_mismatch
     - at most 40 ns
     - 4.005 (10 seeds)
     - 7.806 (10 seeds)
     - 4.582 (10 seeds)
     - 2.955 (10 seeds)
     - not run
     - schematic
   * - band_overlap
     - at least 20 MHz
     - 80.81
     - 58.13
     - 62.73
     - 102.3
     - 88.5
     - schematic
   * - band_low
     - at most 5.5 GHz
     - 5.235
     - 5.101
     - 5.115
     - 5.327
     - 5.406
     - schematic
   * - band_high
     - at least 5.9 GHz
     - 6.172
     - 6.105
     - 6.105
     - 6.182
     - 6.289
     - schematic
   * - swing
     - at least 400 mVpp
     - not run
     - 779.2
     - not run
     - not run
     - not run
     - schematic
   * - power
     - at most 10 mW
     - 2.504
     - not run
     - not run
     - not run
     - not run
     - schematic
   * - phase_noise
     - at most -96 dBc/Hz
     - not run
     - -104.2
     - not run
     - not run
     - not run
     - model and schematic
   * - phase_noise_stretch
     - at most -102 dBc/Hz, stretch
     - not run
     - -104.2
     - not run
     - not run
     - not run
     - model and schematic
   * - model_frequency
     - at most 1 %
     - 0.1846
     - 0.1866
     - not run
     - not run
     - not run
     - model and schematic
   * - logic_failures
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - not run
     - configured
   * - logic_reset_unknowns
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - not run
     - configured
   * - buffer_drive
     - at least 0.8
     - 0.9216
     - 0.9862
     - 0.8749
     - 0.9151
     - 0.8533
     - schematic
   * - buffer_swing
     - at least 400 mVpp
     - 1300
     - 1004
     - 1180
     - 1509
     - 1265
     - schematic
   * - device_stress
     - at most 1.6 V
     - 1.342
     - 1.231
     - 1.319
     - 1.447
     - 1.335
     - schematic
   * - vtune_ripple
     - at most 10 mVpp
     - 3.808
     - 1.998
     - 3.229
     - 6.323
     - 4.379
     - schematic
   * - powerdown_swing
     - at most 1 mVpp
     - 0
     - 0
     - 1e-08
     - 0
     - 0
     - schematic
   * - reference_step
     - at most 0.05 %
     - 0.000709
     - 0.001627
     - not run
     - not run
     - not run
     - model and schematic
   * - model_amplitude
     - at most 5 %
     - 0.3615
     - 0.7012
     - not run
     - not run
     - not run
     - model and schematic
   * - gate_noise
     - at most -110 dBc/Hz
     - not run
     - -112.1
     - not run
     - not run
     - not run
     - model and schematic
   * - vbv_noise
     - at most -118 dBc/Hz
     - not run
     - -128.7
     - not run
     - not run
     - not run
     - model and schematic
   * - pushing_noise
     - at most -112 dBc/Hz
     - not run
     - -132.4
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
   * - vbn_running
     - at least 0.45 V
     - 0.5751
     - 0.6213
     - 0.6178
     - 0.5313
     - 0.6204
     - schematic
   * - enable_stress
     - at most 1.6 V
     - 1.293
     - 1.198
     - 1.288
     - 1.395
     - 1.291
     - schematic
   * - gates_failures
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - not run
     - configured
   * - gates_reset_unknowns
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - not run
     - configured
   * - flow_violations
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - not run
     - configured
   * - flow_antenna
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - not run
     - configured
   * - flow_setup_slow
     - at least 0 ns
     - 2.602
     - not run
     - not run
     - not run
     - not run
     - configured
   * - flow_hold_slow
     - at least 0 ns
     - 0.296
     - not run
     - not run
     - not run
     - not run
     - configured
   * - flow_setup_fast
     - at least 0 ns
     - 2.832
     - not run
     - not run
     - not run
     - not run
     - configured
   * - flow_hold_fast
     - at least 0 ns
     - 0.125
     - not run
     - not run
     - not run
     - not run
     - configured

Every row is met at every corner that it names, and so is the stretch goal
phase_noise_stretch, which is printed only (section 5.3). The logic and flow
rows run once, in Icarus and in the OpenROAD flow, so their figure stands in
the typical column, and their netlist column reads "configured", because
they simulate no analog netlist. The flow's own slow and fast cell corners
are given in section 12.1.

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
     - 5.615
     - 5.623
     - 5.755
     - 5.861
   * - swing_mvpp
     - 1410
     - 1018
     - 1349
     - 1649
     - 1482
   * - out_mvpp
     - 1300
     - 1004
     - 1180
     - 1509
     - 1265
   * - out_ratio
     - 0.9216
     - 0.9862
     - 0.8749
     - 0.9151
     - 0.8533
   * - power_mw
     - 2.504
     - 2.069
     - 1.916
     - 3.044
     - 2.086
   * - vtune_ripple_mvpp
     - 3.808
     - 1.998
     - 3.229
     - 6.323
     - 4.379
   * - stress_v
     - 1.342
     - 1.231
     - 1.319
     - 1.447
     - 1.335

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
     - 3.905
     - 7.134
     - 4.198
     - 2.783
     - 4.046
   * - settled_mvpp
     - 1267
     - 798.9
     - 1132
     - 1565
     - 1336
   * - seed_uv
     - 2857
     - 621.7
     - 1800
     - 9852
     - 2177
   * - growth_ns
     - 0.4309
     - 0.826
     - 0.4889
     - 0.3125
     - 0.4175
   * - stress_v
     - 1.293
     - 1.198
     - 1.288
     - 1.395
     - 1.291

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
     - 5.635
   * - ref_freq_ghz
     - 5.722
     - 5.625
   * - freq_error_pct
     - 0.1846
     - 0.1866
   * - step_shift_pct
     - 0.000709
     - 0.001627
   * - amplitude_mvpp
     - 1408
     - 1013
   * - ref_swing_mvpp
     - 1413
     - 1021
   * - amplitude_error_pct
     - 0.3615
     - 0.7012
   * - current_limit_mvpp
     - 1201
     - 844
   * - voltage_limit_mvpp
     - 1652
     - 1830
   * - tail_ma
     - 0.9007
     - 0.854
   * - rp_ohm
     - 1047
     - 776.2
   * - q_loaded
     - 9.555
     - 7.11
   * - excess_gain
     - 0.9999
     - 1
   * - signal_power_mw
     - 0.2368
     - 0.1654
   * - noise_factor_db
     - 6.128
     - 4.915
   * - tuning_slope_mhz_per_v
     - 391.5
     - 452
   * - pushing_mhz_per_ma
     - -76.63
     - 8.731
   * - tail_noise_1mhz_pa
     - 42.46
     - 38.94
   * - pn_1mhz_dbc
     - -106.4
     - -104.2
   * - fom_dbc
     - -181.2
     - -179.6
   * - c_core_ff
     - 66.22
     - 63.82
   * - c_bank_ff
     - 117.5
     - 127.2
   * - c_varactor_ff
     - 21.97
     - 21.02
   * - c_buffer_ff
     - 20.38
     - 20.14
   * - c_wiring_ff
     - 10
     - 11
   * - g_core_us
     - -955
     - -1288
   * - g_bank_us
     - 56.56
     - 84.1
   * - g_varactor_us
     - 72.25
     - 62.59
   * - g_buffer_us
     - -20.95
     - -30.95
   * - g_wiring_us
     - 0.01453
     - 0.01545

The figures carry the benches' names, with the unit as the suffix. The
frequency error is 0.18% at typical and 0.19% at slow, inside the row's 1%,
and halving the reference's window step moves its frequency by at most
0.0016%. The describing-function amplitude reads 0.36% (typical) and 0.70%
(slow) from the reference transient's swing, inside the row's 5%. The
current-limited (2/pi) I_tail R_p and voltage-limited (2 V_ct) swings are
printed as cross-checks, and at both corners the swing is current-limited. At
the model's amplitude the core's conductance cancels the tank loss, so
excess_gain reads 1. The pushing slope is -76.6 MHz/mA at typical and
+8.7 MHz/mA at slow, and the tail's density at 1 MHz is 42.5 and
38.9 pA/sqrt(Hz). The buffer's conductance is negative (about -21 and
-31 uS), because a source follower with a capacitive load gives a negative
input conductance, so it adds no loss to the tank. The figure of merit (fom_dbc) takes the core's tail current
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
     - -115
     - -110.3
   * - pn_pair_dbc
     - -111.2
     - -108.1
   * - pn_tail_dbc
     - -116.7
     - -113.9
   * - pn_varactor_gates_dbc
     - -114.5
     - -112.1
   * - pn_vbv_dbc
     - -129.5
     - -128.7
   * - pn_tuning_filter_dbc
     - -119.1
     - -116.7
   * - pn_pushing_dbc
     - -112.8
     - -132.4
   * - pn_1mhz_dbc
     - -106.4
     - -104.2

At slow the estimate of -104.2 dBc/Hz meets the row's -96 dBc/Hz and the
stretch goal of -102 dBc/Hz. The pair is the largest term. The varactor
gate resistors, at -112.1 dBc/Hz, are held to -110 dBc/Hz by the row
gate_noise, vbv to -118 dBc/Hz by vbv_noise and the pushing to -112 dBc/Hz by
pushing_noise, each at slow. vbv's term is the summed share of the bias
block's devices in one .noise run of the tuning path. At typical the pushing
(-112.8 dBc/Hz) is the second term after the pair (section 13). Phase noise
against offset, with each contribution, is drawn in ``doc/phase_noise.png``
(``python3 -m hoylc.plots noise``, from the model's ``model.json`` of the
release run of commit 1047afb at slow).

.. image:: phase_noise.png

5.4 Other band codes
--------------------

``make model-codes`` runs the model against the transistors at band codes 0
and 7 and vtune = vdd/2, once outside CI. The results are given in the next
table, from ``make model-codes`` on commit 1047afb with the drawn blocks
extracted (model, and the reference transient on the extracted blocks). The
model held within 0.25% of the transistors' frequency and 1.0% of their swing
at both ends of the band plan. The pushing term reads -109.1 dBc/Hz at
typical and code 7, where the swing is largest and nearest its voltage limit.
The row pushing_noise holds it at slow and code 4 only (section 13).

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
     - 5.3401
     - 5.3319
     - 0.15
     - 1260
     - 1268
     - 0.65
     - 346
     - -107.5
     - -118.5
   * - typical
     - 7
     - 6.0865
     - 6.0714
     - 0.25
     - 1520
     - 1523
     - 0.19
     - 440
     - -104.9
     - -109.1
   * - slow
     - 0
     - 5.2015
     - 5.1938
     - 0.15
     - 795
     - 803
     - 1.00
     - 417
     - -103.4
     - -118.7
   * - slow
     - 7
     - 6.0309
     - 6.0182
     - 0.21
     - 1218
     - 1222
     - 0.37
     - 484
     - -104.5
     - -120.4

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
     - 201.2
     - 177.5
     - 163.8
     - 233.6
     - 186.2
   * - swing_mvpp
     - 0
     - 0
     - 1e-08
     - 0
     - 0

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
     - 5.235 to 5.401 (138 MHz/V)
     - 5.101 to 5.252 (140 MHz/V)
     - 5.115 to 5.269 (142 MHz/V)
     - 5.327 to 5.505 (135 MHz/V)
     - 5.406 to 5.575 (156 MHz/V)
   * - 1
     - 5.321 to 5.495 (145 MHz/V)
     - 5.194 to 5.353 (147 MHz/V)
     - 5.206 to 5.368 (150 MHz/V)
     - 5.403 to 5.589 (141 MHz/V)
     - 5.486 to 5.662 (163 MHz/V)
   * - 2
     - 5.410 to 5.593 (152 MHz/V)
     - 5.292 to 5.461 (156 MHz/V)
     - 5.302 to 5.473 (158 MHz/V)
     - 5.482 to 5.676 (147 MHz/V)
     - 5.571 to 5.754 (170 MHz/V)
   * - 3
     - 5.505 to 5.697 (160 MHz/V)
     - 5.397 to 5.575 (165 MHz/V)
     - 5.404 to 5.585 (167 MHz/V)
     - 5.566 to 5.769 (154 MHz/V)
     - 5.659 to 5.851 (178 MHz/V)
   * - 4
     - 5.605 to 5.807 (169 MHz/V)
     - 5.508 to 5.697 (174 MHz/V)
     - 5.513 to 5.704 (177 MHz/V)
     - 5.652 to 5.865 (161 MHz/V)
     - 5.752 to 5.954 (187 MHz/V)
   * - 5
     - 5.708 to 5.921 (178 MHz/V)
     - 5.623 to 5.823 (185 MHz/V)
     - 5.626 to 5.829 (188 MHz/V)
     - 5.742 to 5.964 (168 MHz/V)
     - 5.847 to 6.059 (196 MHz/V)
   * - 6
     - 5.819 to 6.044 (187 MHz/V)
     - 5.748 to 5.960 (197 MHz/V)
     - 5.747 to 5.963 (200 MHz/V)
     - 5.837 to 6.070 (177 MHz/V)
     - 5.950 to 6.172 (206 MHz/V)
   * - 7
     - 5.934 to 6.172 (198 MHz/V)
     - 5.879 to 6.105 (210 MHz/V)
     - 5.876 to 6.105 (212 MHz/V)
     - 5.937 to 6.182 (185 MHz/V)
     - 6.055 to 6.289 (216 MHz/V)

Frequency against vtune at every code, at typical and slow, is drawn in
``doc/tune.png``, from ``make tune`` on commit 1047afb with the drawn blocks
extracted (30 ns a point, vtune in 0.2 V steps). Inside 0.2 V to vdd - 0.2 V,
the span a charge pump can reach, the fine tuning covered the amounts in the
next table. The slope is steepest near vdd/2, where the model reads
392 MHz/V at typical and 452 MHz/V at slow (section 5.2).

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
     - 151
   * - 1
     - 166
     - 149
     - 174
     - 159
   * - 2
     - 175
     - 156
     - 183
     - 168
   * - 3
     - 184
     - 165
     - 192
     - 178
   * - 4
     - 193
     - 174
     - 202
     - 188
   * - 5
     - 203
     - 183
     - 213
     - 200
   * - 6
     - 214
     - 193
     - 225
     - 212
   * - 7
     - 226
     - 204
     - 238
     - 226

.. image:: tune.png

8. Start-up
===========

Start-up from the rising edge of en at band code 0 and slow, on the
extracted blocks, is drawn in ``doc/startup_slow.png``
(``python3 -m hoylc.plots startup``, from the startup waveform of the release
run of commit 1047afb at slow). Every oscillating bench starts from the same
1 mV differential seed.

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
5.2e-5% at every corner (limit 0.5%, release run of commit 1047afb).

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
     - 61.3 x 112.6
     - Q with every unit in, at least 20: 36.6 (slow)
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
CI with ``make crossings`` on commit 1047afb, whose circuits are those of this
release: every block bench, the coil's .ac and the whole oscillator's osc, pd,
startup and bands, with the drawn blocks extracted and the bias and buffer on
their schematics. Every row held at every crossing. The worst figures are a
highest band_low of 5.406 GHz at slow_bcs (at most 5.5), a lowest band_high of
6.052 GHz and a least overlap of 73.3 MHz at fast_wcs (at least 5.9 GHz and
20 MHz), a largest device stress of 1.45 V at tt_high_cold (at most 1.6 V),
and a least buffer_drive of 0.833 at ss_cold_typ (at least 0.8). The main
figures are given in the next table (drawn blocks extracted, bias and buffer
on their schematics), and the whole record is ``doc/crossings.rst``.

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
     - 5.254, 6.188
     - 77.1
     - 3.60
     - 1537, 1348
     - 1.37, 1.33
   * - ff_hot_low
     - ff, 1.08 V, 85 C, typical passives
     - 5.210, 6.140
     - 81.1
     - 4.97
     - 1173, 1018
     - 1.16, 1.10
   * - tt_high_cold
     - tt, 1.32 V, -20 C, typical passives
     - 5.230, 6.160
     - 83.2
     - 3.24
     - 1568, 1430
     - 1.45, 1.40
   * - slow_bcs
     - ss, 1.08 V, 85 C, bcs passives
     - 5.406, 6.289
     - 88.5
     - 4.05
     - 1482, 1330
     - 1.33, 1.29
   * - fast_wcs
     - ff, 1.32 V, -20 C, wcs passives
     - 5.075, 6.052
     - 73.3
     - 3.74
     - 1360, 1198
     - 1.36, 1.34

Mismatch was run once outside CI with the commands of ``make mismatch``, on
the circuits and benches of commit 1047afb with the drawn blocks extracted:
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
     - 3.804
     - 3.895
     - 4.005
     - 0.0603
   * - slow
     - 40
     - 6.938
     - 7.224
     - 7.814
     - 0.248
   * - slow_cold
     - 40
     - 4.098
     - 4.273
     - 4.678
     - 0.16
   * - fast
     - 40
     - 2.691
     - 2.8
     - 2.955
     - 0.0752

At slow the least overlap of adjacent band codes over the 10 seeds was 57.9 to
58.5 MHz, mean 58.2 MHz and standard deviation 0.24 MHz, against 58.1 MHz
without mismatch and the limit of at least 20 MHz. It lies between codes 0
and 1 at every seed. The overlap that mismatch moves most is that of codes 5
and 6, 74.4 to 77.0 MHz (standard deviation 0.77 MHz). The lowest frequency
moved by at most 1.6 MHz and the highest by at most 4.3 MHz from the run
without mismatch.

12. Amplitude-control blocks
============================

The amplitude-control mode gives the slow corners more tail current. A tail
DAC adds up to 15 tail units beside the core's 16, a peak detector and a
clocked comparator tell whether the tank swing has reached its threshold,
and a controller counts the code up from 0, one step a clock period, until
it has, then raises done and keeps the code through later power-downs. With
aac low the code stays 0, which is the fixed mode of this release, and no
clock is needed. The controller is finished, routed and held by its rows.
The tail DAC, the peak detector and the comparator are first cuts. None of
the four is yet in the top level, which has no clk, aac or done pin yet, so
nothing of the mode reaches the rows of sections 4 to 11.

12.1 Controller
---------------

``rtl/aac_ctrl.sv`` has the ports given in the next table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 40 MHz reference clock, used only with aac high
   * - en
     - input
     - low forces every code line high at once, with no clock
   * - aac
     - input
     - the controller's reset, which must be low while vdd rises. Low clears
       the code to 0 and done at once, with no clock
   * - cmp
     - input
     - comparator decision, sampled on the rising clock edge
   * - code_n[3:0]
     - output
     - tail DAC code lines, low turns a segment on
   * - done
     - output
     - high while a found code is held

aac is the controller's reset and must be held low while vdd rises, as a
configuration register that resets to 0 holds it. Nothing else clears the
flops, so with aac high from power-up the code and done keep their power-up
state, and done can read high over any code, up to 31 tail units. aac and en
pass through two-flop synchronizers, so a search starts two clock periods
after en rises. Only the first en flop is cleared by en. The search reads
the second, which changes only on a clock edge, while en low cuts every code
line at once through code_n. An en pulse shorter than a clock period still
ends a search, which then starts again from code 0. On each rising edge of
the search a low cmp steps the code up by one and a high cmp ends it and
raises done. The step to code 15 ends it on the same edge, so the longest
search ends 16 clock periods after the first edge that follows en, at most
425 ns from en at 40 MHz. The comparator resets while clk is high and
decides from the falling edge, half a period after each code step, so the
decision sampled on a rising edge is the one made on the code already
applied, and the search keeps the smallest code that reaches the threshold.
A found code is held through en low, and comes back at the next enable with
no clock. A search cut short by en low returns to code 0 and starts again at
the next enable. A clock that stops during a search holds the code reached
so far with done low. A rising aac asks for a new search.

The self-checking bench ``benches/aac_ctrl_tb.sv`` runs the controller
around a model tank whose swing rises by one unit a code, with a comparator
model that decides on the falling edge as the comparator netlist does. It
checks the found code and done within 17 clock periods for a threshold at
each code from 0 to 15 and for one never reached, done within 425 ns of an
en that rises just after an edge, the reset with no clock, the found code
through a power-down, a new search after aac toggles, en falling during a
search, an en pulse shorter than a period during a search, en falling just
before the last edge of a search, and the clock stopping during one.
Zero-delay simulation cannot show the race of en against the last edge, so
the gate-level netlist is also read for the flops whose asynchronous clear
is driven from en, and only the first en flop is. The reset bench
``benches/aac_ctrl_reset_tb.sv`` counts unknown output bits with aac low,
first with no clock and then with the clock running, and after aac rises
through a search. Both run in Icarus on the RTL and on the gate-level
netlist with the kit's cell models (``python3 -m hoylc.logic``), as the
locked rows logic_failures and logic_reset_unknowns and the project's rows
gates_failures and gates_reset_unknowns. The planted fault
aac_cmp_polarity, the counter stepping on a high cmp, must fail
logic_failures.

The controller is placed and routed by the kit's stock OpenROAD flow
(``python3 -m hoylc.flow``, settings in ``rtl/flow/``) at 40 MHz, on a die
of 150 by 150 um whose core of 110 by 110 um holds 51 cells, 9 of them
flip-flops, and is mostly fill, because a smaller die leaves no room for
the power ring. The flow repairs timing at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) cell corners. cmp is constrained as arriving half a period
plus 0.5 ns after the rising edge, because the comparator decides while clk
is low, and code_n and done carry an output delay of 2 ns. en and aac are
asynchronous, so their paths carry a bound of 5 ns in place of a clock
check and no hold check. The bound also holds en's cut of the code lines.
After routing, OpenSTA reads the routed netlist with its parasitics at one
corner a session, with cell and net delays derated by 1.05 late and 0.95
early. The flow's figures are given in the next table (``signoff sim`` of
the flow bench on commit 3a7177d, and the same in the CI run named in the
README).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Row
   * - Detailed router's violations
     - 0
     - 0
     - flow_violations
   * - Antenna violations (pins)
     - 0
     - 0
     - flow_antenna
   * - Worst setup slack (ns)
     - 2.602
     - 2.832
     - flow_setup_slow, flow_setup_fast
   * - Worst hold slack (ns)
     - 0.296
     - 0.125
     - flow_hold_slow, flow_hold_fast

The worst setup path at both corners is en's cut of a code line against its
5 ns bound, and the worst clocked path, cmp into the code register, has
11.2 ns of slack at slow. The flow takes about 52 s of wall time and 58 s of
CPU time on one core. It is deterministic, so its routed netlist is
committed as the gate-level view ``rtl/aac_ctrl_gates.v`` (``make gates``),
and the flow bench fails when the committed view differs from a fresh run.
The routed block is drawn below.

.. image:: layout_aac_ctrl.png

12.2 Analog blocks
------------------

The tail DAC has four segments of 1, 2, 4 and 8 tail units, each behind its
own PMOS supply switch at the core switch's current density, whose gate is
its code line. Each segment returns the charge that its switch couples into
vbp through a cap_cmim of 2 fF a unit from its code line. The peak detector
follows the larger tank peak on a 0.1 pF hold node through two 1 um NMOS,
against a replica whose gate sits 0.29 V above the filtered centre tap. The
comparator is a StrongARM latch with a PMOS input pair, because the
detector's outputs sit as low as 0.2 V, followed by a NAND SR latch. It
resets while clk is high and decides from the falling edge. The blocks' own
benches gave the figures in the next table (``signoff sim`` of each bench at
each corner, schematic, printed only and outside CI). The comparator's come
from its netlist and bench of commit f71417b, with the clock behind 4 kohm,
and the others from the netlists first committed with this section.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Tail DAC, added current at code 15 (uA)
     - 823.8
     - 782.0
     - 869.5
   * - Tail DAC, one unit (uA)
     - 54.92
     - 52.14
     - 57.97
   * - Tail DAC, largest error from the unit sum (%)
     - 0.0017
     - 0.0036
     - 0.0014
   * - Tail DAC, largest vbp kick at a code step (mV)
     - 1.81
     - 1.50
     - 2.15
   * - Detector, swing at the zero of vpk - vthr (Vpp)
     - 1.450
     - 1.384
     - 1.513
   * - Detector, time to follow a step from 1.3 to 1.5 Vpp (ns)
     - 4.33
     - 5.38
     - 3.54
   * - Detector, load on each tank node (fF, uS)
     - 1.76, 0.20
     - 1.79, 0.20
     - 1.74, 0.21
   * - Detector, supply current (uA)
     - 12.3
     - 10.3
     - 14.5
   * - Comparator, offset from a slow ramp (mV)
     - 0.125
     - 0.125
     - 0.125
   * - Comparator, decision time for 10 mV from the falling edge (ns)
     - 3.31
     - 5.02
     - 2.38
   * - Comparator, cmp settled before the next rising edge, 10 mV (ns)
     - 9.20
     - 7.48
     - 10.13
   * - Comparator, the same under 0.25 mV (ns)
     - 7.77
     - 5.23
     - 9.16
   * - Comparator, supply current at 40 MHz (uA)
     - 16.5
     - 13.3
     - 20.6
   * - Comparator, largest kickback on a 300 fF input behind 5 kohm (mV)
     - 31.7
     - 22.0
     - 39.8

The tail DAC's steps are within 0.004% of the unit sum at every code, but
vbp moves by up to 2.15 mV at the carry from 7 to 8, against the 1 mV that
the mode's later row allows (design notes, 1.44). The detector's threshold
reads 1.450 Vpp at typical, but falls to 1.384 Vpp at slow, where the mode
needs it highest (design notes, 1.45). The comparator's offset is
read from a ramp of 0.25 mV a clock period, so 0.125 mV means that it lies
within one step of zero without mismatch, at common modes of 0.25, 0.35 and
0.5 V alike. Its kickback settles within about 3 ns behind the bench's
5 kohm, but a hold node driven only by the detector's 2.5 uA sink would take
far longer, so the comparator's load on the detector must be looked at when
the two are joined. These are left for the mode's corner stage.

12.3 Open items
---------------

The parts of the mode that are not built or not met yet are listed in the
next table, as ``signoff/pending`` lists them, and CI prints that list.

.. list-table::
   :header-rows: 1

   * - Item
     - What is open
   * - aac_top
     - The top level holds neither the tail DAC, the detector, the
       comparator nor the controller, and has no clk, aac or done pin.
   * - aac_bench
     - The whole-oscillator bench of the mode at typical, with the
       controller in d_cosim, is not built.
   * - aac_swing, aac_time, aac_startup, aac_stress
     - The rows of that bench are not built.
   * - aac_held_stress
     - The code found at 1.08 V and 85 C, held at 1.32 V and -20 C on ss and
       on ff transistors, is not built.
   * - aac_slow_run
     - The mode's bench has not been run at slow.
   * - dac_kick
     - The tail DAC moves vbp by up to 2.15 mV (fast) at the carry from 7 to
       8, against 1 mV (section 12.2).
   * - detector_threshold
     - The detector's zero reads 1.384 Vpp at slow and 1.513 Vpp at fast,
       where the mode needs it highest at slow (section 12.2).
   * - comparator_kickback
     - The comparator kicks a 300 fF input behind 5 kohm by up to 39.8 mV
       (fast), which is not yet judged on the detector's hold node.
   * - comparator_mismatch
     - The offset over mismatch has not been run on the comparator that
       decides from the falling edge.

13. Known limits
================

The limits known at this release are listed below. Each design failure met
on the way, with its cause and fix, is kept in the design notes.

1. **Pushing away from slow.** The tail's low-frequency noise reaches the
   phase through the pushing, whose slope grows as the swing nears its
   voltage limit. After vbp was filtered, the term reads -132.4 dBc/Hz at
   slow but -112.8 at typical in the release run of commit 1047afb, -109.9
   at slow_bcs and -103.5 at fast in model runs on commit eac086b, before the
   buffer change (design notes, 1.35), and -109.1 at typical and band code 7
   in ``make model-codes`` on commit 1047afb (section 5.4), from the core's
   own tail devices. The phase-noise budget and its row are set at slow.
2. **Model.** The model's amplitude comes from the core's describing
   function. Flicker noise reaches it only through the pushing, so the pair's
   own flicker, the varactor's AM-to-PM conversion and the Groszkowski shift
   are left out, and the pushing slope read 1.1 to 1.6 dB low against a
   transistor check at typical and fast (design notes, 1.35).
3. **Core gain margin.** The pair's gm less gds is 1.7 times the 2.8 mS tank
   loss at slow with the wcs coil, against the plan's factor of 3 (design
   notes, 1.20). The core's own row is set at 1.5.
4. **Blocks on their netlists.** The bias block and the buffer are not drawn,
   and are simulated from their netlists with estimated wire loads. The coil
   is the project's lumped model, because the kit has no inductor model and
   extraction gives no inductance.
5. **Slow bias recovery.** vbv and vbp are filtered by 0.3 to 0.5 Mohm into
   20.7 pF and 5.4 pF, so after power-up they settle with time constants of
   about 11 us and 2.6 us, and en should rise no sooner than about 60 us
   after vdd and iref are applied. The varactor gates' own leakage and the
   charge that the swing pumps into them move vbv by up to 3 mV after each
   start, which moves the frequency by up to about 1 MHz over some 50 us
   (design notes, 1.34). The tail comes within 1% of its current 0.3 ns after
   enable, and its last 0.5 to 0.8% settles over some microseconds (design
   notes, 1.35). The bank's off nodes keep small remainders that settle
   over some hundreds of nanoseconds (design notes, 1.36). None of these is
   reached by the oscillating benches.
6. **Kit models.** The kit's nMOS model carries no channel resistance for a
   device used as a varactor, so the varactor's simulated Q (about 170) is too
   high. The coil's substrate network keeps one value at every corner,
   because the kit gives no corner for the substrate resistivity.
