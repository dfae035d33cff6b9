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

## Pins

The top-level subcircuit `hoylc` in `netlist/hoylc.spice` has the first eight pins of the next table. clk, aac and done belong to the amplitude-control controller (`rtl/aac_ctrl.sv`), which is not yet joined to the top level.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | also the substrate |
| en | input | high runs the oscillator, low opens the tail and turns off the buffer sinks |
| band0, band1, band2 | input | band code, band0 the LSB, code 0 the lowest band |
| vtune | input | fine tuning, 0 V to vdd |
| iref | input | 50 uA drawn out of the pin in both states of en |
| outp, outn | output | buffered tank voltage into the divider input, 40 fF per side |
| clk | input | 40 MHz reference clock, used only with aac high |
| aac | input | high selects amplitude control. aac is the controller's reset and must be low while vdd rises. Held high from power-up, it leaves the code and done in their power-up state, and done can stand high over any code up to 31 tail units |
| done | output | high while a found code is held |

## Results

Every figure below comes from the release run, `make release` (`signoff run --release` of every configuration) on a clean clone of commit 1047afb with an empty HOME. It ended SIGNOFF PASS for each drawn block and for the whole oscillator, with every row met and nothing open at that time, and `make release` exited 0. CI repeats the same runs without the release bars. The logic, flow and vbn_running rows were added after the release, and their figures come from the clean-clone CI run of commit 5aa1631 given below, in which every row that the release held read the same as in the release. The core (vco_core), the band bank and the varactor are simulated from their layouts, drawn in Magic and extracted with capacitance only, and the bias block, the buffer and the coil model from their netlists. The model rows come from the Python model of frequency, amplitude and phase noise (`python3 -m hoylc.model`), whose phase noise is an estimate built from .noise. Each figure is the worst over the corners that its row names: typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, -20 C, bcs) and slow_bcs (ss, 1.08 V, 85 C, bcs).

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
| vbn_running (project), buffer sink bias 60 ns after enable | at least 0.45 V | 0.531 V (fast) | bias | schematic | met |
| buffer_drive (project), output over tank swing | at least 0.8 | 0.853 (slow_bcs) | osc | extracted | met |
| buffer_swing (project), output swing | at least 400 mVpp | 1004 mVpp (slow) | osc | extracted | met |
| device_stress (project), any two MOS terminals, settled runs | at most 1.6 V | 1.45 V (fast) | osc | extracted | met |
| enable_stress (project), the same through enable | at most 1.6 V | 1.40 V (fast) | startup | extracted | met |
| vtune_ripple (project), vtune pin behind 1 kohm | at most 10 mVpp | 6.3 mVpp (fast) | osc | extracted | met |
| powerdown_swing (project), en held low, code 7 | at most 1 mVpp | 1e-8 mVpp (slow_cold) | pd | extracted | met |
| reference_step (project), model reference with its step halved | at most 0.05% | 0.0016% (slow) | model | extracted | met |
| coil_netlist (project), coil netlist's L and Q against the spiral model, 5.3 to 6.2 GHz | at most 0.5% | 5.2e-5% (every corner) | coil | coil netlist in .ac | met |
| logic_failures, failed checks of the controller's self-checking bench | at most 0 | 0 | logic_rtl | RTL in Icarus | met |
| logic_reset_unknowns, unknown outputs of the reset bench | at most 0 | 0 | logic_rtl | RTL in Icarus | met |
| gates_failures (project), the same bench on the gate-level netlist | at most 0 | 0 | logic_gates | routed netlist, kit cells in Icarus | met |
| gates_reset_unknowns (project), the reset bench on the gate-level netlist | at most 0 | 0 | logic_gates | routed netlist, kit cells in Icarus | met |
| flow_violations (project), detailed router's violations | at most 0 | 0 | flow | OpenROAD flow | met |
| flow_antenna (project), antenna violations | at most 0 | 0 | flow | OpenROAD flow | met |
| flow_setup_slow (project), worst setup slack at 40 MHz, slow cells, 5% derate | at least 0 ns | 2.602 ns | flow | routed, OpenSTA with parasitics | met |
| flow_hold_slow (project), worst hold slack, slow cells, 5% derate | at least 0 ns | 0.296 ns | flow | routed, OpenSTA with parasitics | met |
| flow_setup_fast (project), worst setup slack at 40 MHz, fast cells, 5% derate | at least 0 ns | 2.832 ns | flow | routed, OpenSTA with parasitics | met |
| flow_hold_fast (project), worst hold slack, fast cells, 5% derate | at least 0 ns | 0.125 ns | flow | routed, OpenSTA with parasitics | met |

In this table "extracted" means that the core, the band bank and the varactor are their extracted layouts, while the bias block, the buffer and the coil are netlists.

At slow the phase-noise terms are, in dBc/Hz at 1 MHz: pair -108.1, tank -110.3, varactor gates -112.1, tail -113.9, tuning filter -116.7, vbv -128.7 and pushing -132.4 (model, same run). Away from slow the pushing grows as the swing nears its voltage limit: -112.8 dBc/Hz at typical in the same run, and -109.9 at slow_bcs and -103.5 at fast in model runs at those corners outside CI on commit eac086b, before the bank and buffer settling change (datasheet, known limits).

The datasheet, `doc/datasheet.rst`, gives every row at each corner, the model and its phase-noise contributions, power-down current, tuning range and slope at each code, output swing, the coil at each corner, the curves, the layouts, the corner crossings and mismatch, and the known limits. The design notes (`doc/design_notes.rst`) keep each failure met with its cause and fix, and the design review (`doc/design_review.rst`) each finding with the run that covers it.

The release run took 1535 s of wall time and 7240 s of CPU time on 8 cores for the four configurations side by side, of which the whole oscillator's rows took 1336 s and its two planted faults 195 s. `make crossings` ran beside it on five more processes for the whole of that time, so it took longer than it would alone. The whole of `.ci/run` on the clean clone of commit 5aa1631, with an empty HOME and nothing else running beside it, took 1331 s of wall time and 8467 s of CPU time (user and system, children included) on 8 cores: the README's run command, pytest (298 passed), and the sign-off of every configuration, the four side by side, each ending SIGNOFF PASS, of which the whole oscillator's rows took 1171 s and its three planted faults 14 s. Both runs are within the aims of 25 minutes and 3 CPU-hours. signoff starts the runs in the order of the rows that first use each bench, the locked rows first, so the model, the longest bench (849 s at typical), starts about 310 s in, behind osc, the start-up seeds and the bands, and ends the stage (design notes, 1.49). `.ci/run` prints its wall and CPU time at its end. The corner crossings (`make crossings`, `doc/crossings.rst`) and the mismatch runs (`make mismatch`, 40 start-up seeds at four corners and 10 band seeds at slow) were run on commit 1047afb, the release's: every row held at every crossing, and every seed met its rows (datasheet, section 11). They were not rerun since, because the oscillator's circuits have not changed.

The amplitude-control mode is being built (datasheet, section 12). Its controller, `rtl/aac_ctrl.sv`, is synthesisable SystemVerilog. It is placed and routed by the kit's stock OpenROAD flow at 40 MHz (`python3 -m hoylc.flow`, about 52 s on one core), into 51 of the kit's standard cells with no route or antenna violation and positive setup and hold slack at the slow and fast cell corners with a 5% derate, and its routed netlist is the committed gate-level view (`make gates` writes `rtl/aac_ctrl_gates.v`). Its self-checking Icarus bench and its reset bench run on the RTL and on the gate-level netlist as the rows logic_failures, logic_reset_unknowns, gates_failures and gates_reset_unknowns, all met with no failed check and no unknown output in the CI run. The comparator now resets while clk is high and decides from the falling edge, half a period after each code step. The tail DAC, the peak detector and the comparator are first cuts with printed benches, not yet in the top level. The planted faults are `vbn_pulldown_inverted` (a polarity slip in the bias block, caught by vbn_running at 35 to 58 mV in the bias bench), `coil_shunt_miswired` (a node slip in the coil netlist, caught by coil_netlist at 7.1 to 7.2%, because it parts the netlist from the spiral equations that the model uses), `aac_cmp_polarity` (the controller stepping on the wrong polarity of cmp, caught by logic_failures with 34 failed checks), and in the core's own configuration `core_pair_miswired` (LVS) and the layout slip `core_drain_strap_swapped` (LVS).

## Open items

Everything that is not built or not met yet is listed in `signoff/pending`, which CI prints. It holds the following items, all of the amplitude-control mode.

| Item | What is open |
|---|---|
| aac_top | the top level holds neither the tail DAC, the detector, the comparator nor the controller, and has no clk, aac or done pin |
| aac_bench | the whole-oscillator bench of the mode at typical, with the controller in d_cosim |
| aac_swing, aac_time, aac_startup, aac_stress | the rows of that bench, not built |
| aac_held_stress | the code found at 1.08 V and 85 C held at 1.32 V and -20 C, on ss and on ff transistors, not built |
| aac_slow_run | that bench once at slow, not run |
| dac_kick | the tail DAC moves vbp by up to 2.15 mV (fast) at the carry from 7 to 8, against 1 mV |
| detector_threshold | the detector's zero reads 1.384 Vpp at slow and 1.513 Vpp at fast, the wrong way round |
| comparator_kickback | the comparator kicks a 300 fF input behind 5 kohm by up to 39.8 mV (fast), not yet judged on the detector's hold node |
| comparator_mismatch | the offset over mismatch is not run on the comparator that decides from the falling edge |

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

    make install run     # installs the Python package, draws the blocks, simulates the oscillator at typical and prints its figures
    make install test    # installs the Python package, then runs pytest and the sign-off of every configuration

`make test` is the test command that CI runs. Other targets are `make layout` (writes the GDS of the drawn blocks under `build/layout`), `make release` (the sign-off of every configuration at the release bars, where only SIGNOFF PASS passes), `make crossings` (every bench at the corner crossings, recorded in `doc/crossings.rst`), `make mismatch` (start-up over 40 mismatch seeds at each corner of its row, and the bands over 10 seeds at slow, each with its spread), `make seed` (start-up with the seed halved and doubled), `make tune` (frequency against vtune at every band code, typical and slow), `make model-codes` (the model against the transistors at band codes 0 and 7) and `make inductor` (regenerates `netlist/inductor.spice` from the spiral model), `make gates` (runs the controller through the OpenROAD flow in `build/flow`, and writes its routed netlist to `rtl/aac_ctrl_gates.v` and its picture to `doc/layout_aac_ctrl.png`) and `make flow` (the same flow and its timing figures, writing nothing into the tree).

The project needs ngspice 45, Magic 8.3, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenSTA and KLayout, OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with NumPy and the klayout module, and the sign-off command `signoff`. `signoff run` is the project's sign-off, and its last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, the top level `hoylc.spice`, and `inductor.spice`, which `python3 -m hoylc.spiral` generates |
| `rtl/` | the amplitude-control controller in SystemVerilog, its OpenROAD flow settings and constraints (`rtl/flow/`), and its routed gate-level netlist, which `make gates` generates |
| `benches/` | ngspice decks of the whole oscillator (osc, pd, startup, bands, tune), of each block and of the coil, and the controller's Icarus benches; the model bench and the logic benches are commands (`python3 -m hoylc.model`, `python3 -m hoylc.logic`) |
| `layout/` | one Magic Tcl script a drawn block (vco_core, band_bank, varactor) |
| `hoylc/` | spiral model, L and Q extraction, oscillator model, waveform measures of the benches, terminal stress, the layout rule script, datasheet curves and tables, layout plots, the crossings record, the Icarus bench runner and the controller's OpenROAD flow script |
| `signoff/` | sign-off configurations (the whole oscillator, each drawn block, the crossings), the copy of the locked limits, and the open items |
| `tests/` | pytest known-answer tests, test cases and planted faults |
| `doc/` | datasheet, design review, design notes, crossings record, curves and layout plots |
