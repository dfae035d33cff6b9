# hoylc

hoylc is a 5.7 GHz LC voltage-controlled oscillator for the 5 GHz WLAN uplink synthesizer of a wireless image-sensor chip, in IHP SG13G2 on the 1.2 V sg13_lv devices. It runs from 1.08 to 1.32 V over -20 to 85 C. A cross-coupled NMOS pair cancels the loss of a centre-tapped spiral, fed at its centre tap by a switched PMOS tail. A 3-bit switched cap_cmim bank selects one of eight bands and an AC-coupled nMOS varactor tunes within the band. NMOS source followers, AC-coupled from the tank and pulled down by sinks driven from the opposite tank node (push-pull), drive a divider input of 40 fF per side. A mirror bias from a bench reference current sets every current and powers the oscillator down when `en` is low.

```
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
```

## Results

Every figure below comes from the release run, `make release` (`signoff run --release` of every configuration) on a clean clone of commit 1047afb with an empty HOME. It ended SIGNOFF PASS for each drawn block and for the whole oscillator, with every row met and nothing open, and `make release` exited 0. CI repeats the same runs without the release bars. The four logic rows of the controller were added after the release, and their figures come from the clean-clone CI run given below. The core (vco_core), the band bank and the varactor are simulated from their layouts, drawn in Magic and extracted with capacitance only, and the bias block, the buffer and the coil model from their netlists. The model rows come from the Python model of frequency, amplitude and phase noise (`python3 -m hoylc.model`), whose phase noise is an estimate built from .noise. Each figure is the worst over the corners that its row names: typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, -20 C, bcs) and slow_bcs (ss, 1.08 V, 85 C, bcs).

| Row | Limit | Figure (worst corner) | Bench | Netlist | Status |
|---|---|---|---|---|---|
| function_typical, settled tank swing at code 4 | at least 400 mVpp | 1410 mVpp | osc | extracted | met |
| function, the same at every corner | at least 400 mVpp | 1018 mVpp (slow) | osc | extracted | met |
| startup, t90 after enable at code 0 | at most 40 ns | 7.13 ns (slow) | startup | extracted | met |
| startup_mismatch, 10 seeds a corner | at most 40 ns | 7.81 ns (slow) | startup | extracted | met |
| band_overlap, least adjacent overlap | at least 20 MHz | 58.1 MHz (slow) | bands | extracted | met |
| band_low, lowest frequency | at most 5.5 GHz | 5.406 GHz (slow_bcs) | bands | extracted | met |
| band_high, highest frequency | at least 5.9 GHz | 6.105 GHz (slow) | bands | extracted | met |
| swing, least over codes and vtune ends | at least 400 mVpp | 779 mVpp (slow) | bands | extracted | met |
| power at typical | at most 10 mW | 2.50 mW | osc | extracted | met |
| phase_noise at slow, code 4 | at most -96 dBc/Hz | -104.2 dBc/Hz | model | model estimate from .noise | met |
| phase_noise_stretch | at most -102 dBc/Hz | -104.2 dBc/Hz | model | model estimate from .noise | met, printed only |
| model_frequency, model against transistors | at most 1% | 0.18% (typical), 0.19% (slow) | model | model and extracted | met |
| model_amplitude (project), describing function against transistors | at most 5% | 0.36% (typical), 0.70% (slow) | model | model and extracted | met |
| gate_noise (project), varactor gate resistors at slow | at most -110 dBc/Hz | -112.1 dBc/Hz | model | model estimate from .noise | met |
| vbv_noise (project), filtered vbv at slow | at most -118 dBc/Hz | -128.7 dBc/Hz | model | model estimate from .noise | met |
| pushing_noise (project), tail noise through the pushing at slow | at most -112 dBc/Hz | -132.4 dBc/Hz | model | model estimate from .noise | met |
| vbv_leakage (project), drop across the vbv filter resistor | at most 2 mV | 0.0004 mV (slow_cold) | bias | schematic | met |
| buffer_drive (project), output over tank swing | at least 0.8 | 0.853 (slow_bcs) | osc | extracted | met |
| buffer_swing (project), output swing | at least 400 mVpp | 1004 mVpp (slow) | osc | extracted | met |
| device_stress (project), any two MOS terminals, settled runs | at most 1.6 V | 1.45 V (fast) | osc | extracted | met |
| enable_stress (project), the same through enable | at most 1.6 V | 1.40 V (fast) | startup | extracted | met |
| vtune_ripple (project), vtune pin behind 1 kohm | at most 10 mVpp | 6.3 mVpp (fast) | osc | extracted | met |
| powerdown_swing (project), en held low, code 7 | at most 1 mVpp | 1e-8 mVpp (slow_cold) | pd | extracted | met |
| reference_step (project), model reference with its step halved | at most 0.05% | 0.0016% (slow) | model | extracted | met |
| coil_netlist (project), coil netlist's L and Q against the spiral model, 5.3 to 6.2 GHz | at most 0.5% | 5.2e-5% (every corner) | coil | coil netlist in .ac | met |
| logic_failures (project), failed checks of the controller's self-checking bench | at most 0 | 0 | logic_rtl | RTL in Icarus | met |
| logic_reset_unknowns (project), unknown outputs with aac low and no clock | at most 0 | 0 | logic_rtl | RTL in Icarus | met |
| gates_failures (project), the same bench on the gate-level netlist | at most 0 | 0 | logic_gates | kit cells in Icarus | met |
| gates_reset_unknowns (project), the reset bench on the gate-level netlist | at most 0 | 0 | logic_gates | kit cells in Icarus | met |

In this table "extracted" means that the core, the band bank and the varactor are their extracted layouts, while the bias block, the buffer and the coil are netlists.

At slow the phase-noise terms are, in dBc/Hz at 1 MHz: pair -108.1, tank -110.3, varactor gates -112.1, tail -113.9, tuning filter -116.7, vbv -128.7 and pushing -132.4 (model, same run). Away from slow the pushing grows as the swing nears its voltage limit: -112.8 dBc/Hz at typical in the same run, and -109.9 at slow_bcs and -103.5 at fast in model runs at those corners outside CI on commit eac086b, before the bank and buffer settling change (datasheet, known limits).

The datasheet, `doc/datasheet.rst`, gives every row at each corner, the model and its phase-noise contributions, power-down current, tuning range and slope at each code, output swing, the coil at each corner, the curves, the layouts, the corner crossings and mismatch, and the known limits. The design notes (`doc/design_notes.rst`) keep each failure met with its cause and fix, and the design review (`doc/design_review.rst`) each finding with the run that covers it.

The release run took 1535 s of wall time and 7240 s of CPU time on 8 cores for the four configurations side by side, of which the whole oscillator's rows took 1336 s and its two planted faults 195 s. `make crossings` ran beside it on five more processes for the whole of that time, so it took longer than it would alone. The whole of `.ci/run` on the clean clone of commit a70bb2b, with nothing else running beside it, took 1467 s of wall time and 7982 s of CPU time (user and system, children included) on 8 cores: the README's run command, pytest (270 passed), and the sign-off of every configuration, the four side by side, each ending SIGNOFF PASS, of which the whole oscillator's rows took 1071 s and its three planted faults 270 s. Every datasheet table of sections 4 to 7 printed from the CI run of commit ba47d38, whose circuits are the release's, equals the release run's, and the new blocks and the controller leave those circuits as they are. Both runs are within the aims of 25 minutes and 3 CPU-hours. `.ci/run` prints its wall and CPU time at its end. Nothing is open: `signoff/pending` is empty, and CI prints it. The corner crossings (`make crossings`, `doc/crossings.rst`) and the mismatch runs (`make mismatch`, 40 start-up seeds at four corners and 10 band seeds at slow) were run on commit 1047afb, the release's: every row held at every crossing, and every seed met its rows (datasheet, section 11).

The amplitude-control mode is being built (datasheet, section 12). Its controller, `rtl/aac_ctrl.sv`, is synthesisable SystemVerilog, mapped by Yosys to 31 of the kit's standard cells (`make gates` writes `rtl/aac_ctrl_gates.v`). Its self-checking Icarus bench and its reset bench with no clock run on the RTL and on the gate-level netlist as the rows logic_failures, logic_reset_unknowns, gates_failures and gates_reset_unknowns, all met with no failed check and no unknown output in the CI run. The tail DAC, the peak detector and the comparator are first cuts with printed benches, not yet in the top level. The planted faults are `vbn_pulldown_inverted` (a polarity slip in the bias block, caught by buffer_swing), `coil_shunt_miswired` (a node slip in the coil netlist, caught by coil_netlist at 7.1 to 7.2%, because it parts the netlist from the spiral equations that the model uses), `aac_cmp_polarity` (the controller stepping on the wrong polarity of cmp, caught by logic_failures with 27 failed checks), and in the core's own configuration `core_pair_miswired` (LVS) and the layout slip `core_drain_strap_swapped` (LVS).

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

    make install run     # installs the Python package, draws the blocks, simulates the oscillator at typical and prints its figures
    make install test    # installs the Python package, then runs pytest and the sign-off of every configuration

`make test` is the test command that CI runs. Other targets are `make layout` (writes the GDS of the drawn blocks under `build/layout`), `make release` (the sign-off of every configuration at the release bars, where only SIGNOFF PASS passes), `make crossings` (every bench at the corner crossings, recorded in `doc/crossings.rst`), `make mismatch` (start-up over 40 mismatch seeds at each corner of its row, and the bands over 10 seeds at slow, each with its spread), `make seed` (start-up with the seed halved and doubled), `make tune` (frequency against vtune at every band code, typical and slow), `make model-codes` (the model against the transistors at band codes 0 and 7) and `make inductor` (regenerates `netlist/inductor.spice` from the spiral model) and `make gates` (regenerates the controller's gate-level netlist with Yosys).

The project needs ngspice 45, Magic 8.3, Yosys with read_slang, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with NumPy and the klayout module, and the sign-off command `signoff`. `signoff run` is the project's sign-off, and its last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, the top level `hoylc.spice`, and `inductor.spice`, which `python3 -m hoylc.spiral` generates |
| `rtl/` | the amplitude-control controller in SystemVerilog, and its gate-level netlist, which `make gates` generates |
| `benches/` | ngspice decks of the whole oscillator (osc, pd, startup, bands, tune), of each block and of the coil, and the controller's Icarus benches; the model bench and the logic benches are commands (`python3 -m hoylc.model`, `python3 -m hoylc.logic`) |
| `layout/` | one Magic Tcl script a drawn block (vco_core, band_bank, varactor) |
| `hoylc/` | spiral model, L and Q extraction, oscillator model, waveform measures of the benches, terminal stress, the layout rule script, datasheet curves and tables, layout plots, the crossings record and the Icarus bench runner |
| `signoff/` | sign-off configurations (the whole oscillator, each drawn block, the crossings), the copy of the locked limits, and the open items |
| `tests/` | pytest known-answer tests, test cases and planted faults |
| `doc/` | datasheet, design review, design notes, crossings record, curves and layout plots |
