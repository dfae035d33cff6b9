# hoylc

hoylc is a 5.7 GHz LC voltage-controlled oscillator for the 5 GHz WLAN uplink synthesizer of a wireless image-sensor chip, in IHP SG13G2 on the 1.2 V sg13_lv devices. It runs from 1.08 to 1.32 V over -20 to 85 C. A cross-coupled NMOS pair cancels the loss of a centre-tapped spiral, fed at its centre tap by a switched PMOS tail. A 3-bit switched cap_cmim bank selects one of eight bands and an AC-coupled nMOS varactor tunes within the band. NMOS source followers, AC-coupled from the tank, drive a divider input of 40 fF per side. A mirror bias from a bench reference current sets every current and powers the oscillator down when `en` is low.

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

Every figure below comes from one whole `signoff run signoff/hoylc.toml` in the `.ci/run` of commit ead8810 on a clean clone, the run that CI repeats. The core (vco_core), the band bank and the varactor are simulated from their layouts, drawn in Magic and extracted with capacitance only, and the bias block, the buffer and the coil model from their netlists. Each figure is the worst over the corners that its row names: typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, -20 C, bcs) and slow_bcs (ss, 1.08 V, 85 C, bcs). The coil's TopMetal2 sheet resistance follows the passives (0.011, 0.015 and 0.007 ohm per square).

| Row | Limit | Figure (worst corner) | Bench | Netlist | Status |
|---|---|---|---|---|---|
| function_typical, settled tank swing at code 4 | at least 400 mVpp | 1512 mVpp | osc | extracted | met |
| function, the same at every corner | at least 400 mVpp | 1027 mVpp (slow) | osc | extracted | met |
| startup, t90 after enable at code 0 | at most 40 ns | 6.78 ns (slow) | startup | extracted | met |
| startup_mismatch, 10 seeds a corner | at most 40 ns | 6.98 ns (slow) | startup | extracted | met |
| band_overlap, least adjacent overlap | at least 20 MHz | 55.7 MHz (slow) | bands | extracted | met |
| band_low, lowest frequency | at most 5.5 GHz | 5.416 GHz (slow_bcs) | bands | extracted | met |
| band_high, highest frequency | at least 5.9 GHz | 6.084 GHz (slow_cold) | bands | extracted | met |
| swing, least over codes and vtune ends | at least 400 mVpp | 766 mVpp (slow) | bands | extracted | met |
| power at typical | at most 10 mW | 3.41 mW | osc | extracted | met |
| phase_noise at slow, code 4 | at most -96 dBc/Hz | none | model | model | open, model not built |
| phase_noise_stretch | at most -102 dBc/Hz | none | model | model | printed only, model not built |
| model_frequency | at most 1% | none | model | model | open, model not built |
| buffer_drive (project), output over tank swing | at least 0.8 | 0.590 (slow_bcs) | osc | extracted | open, unmet after three attempts |
| buffer_swing (project), output swing | at least 400 mVpp | 634 mVpp (slow) | osc | extracted | met |
| device_stress (project), any two MOS terminals, settled runs | at most 1.6 V | 1.51 V (fast) | osc | extracted | met |
| enable_stress (project), the same through enable | at most 1.6 V | 1.46 V (fast) | startup | extracted | met |
| vtune_ripple (project), vtune pin behind 1 kohm | at most 10 mVpp | 7.8 mVpp (fast) | osc | extracted | met |
| powerdown_swing (project), en held low, code 7 | at most 1 mVpp | 1.5e-5 mVpp (fast) | pd | extracted | met |

The figures at each corner are given in the next table, from the same run.

| Figure | typical | slow | slow_cold | fast | slow_bcs |
|---|---|---|---|---|---|
| osc tank swing (mVpp) | 1512 | 1027 | 1508 | 1828 | 1576 |
| osc frequency at code 4, vtune = vdd/2 (GHz) | 5.707 | 5.601 | 5.611 | 5.729 | 5.861 |
| osc output swing (mVpp) | 994 | 634 | 919 | 1262 | 931 |
| osc supply power (mW) | 3.41 | 2.78 | 2.66 | 4.10 | 2.76 |
| osc vtune ripple (mVpp) | 4.3 | 2.1 | 3.9 | 7.8 | 4.9 |
| startup t90 (ns) | 3.53 | 6.78 | 3.72 | 2.59 | 3.78 |
| bands lowest and highest frequency (GHz) | 5.242, 6.158 | 5.089, 6.093 | 5.116, 6.084 | 5.322, 6.130 | 5.416, 6.281 |
| bands least overlap (MHz) | 76.0 | 55.7 | 59.6 | 93.2 | 82.8 |
| bands least swing (mVpp) | 1340 | 766 | 1257 | 1740 | 1401 |
| pd supply current with en low (uA) | 180 | 161 | 150 | 206 | 166 |

Each drawn block is signed off in its own configuration of kind analog, with zero errors in the kit's KLayout DRC deck, an LVS match in netgen and one row on the block alone, at the same five corners. The project's own script (`python3 -m hoylc.rules`) measures rule LU.b and the wide-metal spacing on each GDS, because the kit's deck does not see two wide lines too close together (design notes, 1.21). The results are given in the next table, from `signoff run` of each configuration in the same CI run.

| Block | Size (um) | Wiring C (fF) | Own row, worst corner | LU.b tie distance (um) | Wide-metal spacing violations |
|---|---|---|---|---|---|
| vco_core | 19.3 x 21.3 | 95 | gm over the 2.8 mS tank loss, at least 1.5: 1.70 (slow) | 6.17 | 0 |
| band_bank | 54.5 x 96.7 | 273 | Q with every unit in, at least 20: 38.6 (slow) | 8.61 | 0 |
| varactor | 48.1 x 73.0 | 65 | capacitance change over vtune, at least 33 fF: 33.4 fF (slow_bcs) | 1.44 | 0 |

The layouts are drawn in `doc/layout_vco_core.png`, `doc/layout_band_bank.png` and `doc/layout_varactor.png` (`python3 -m hoylc.layout_plot`).

The corner crossings that the locked corners leave out were run once outside CI with `make crossings`, every block bench and the whole oscillator's osc, pd, startup and bands, with the drawn blocks extracted. Every row holds at every crossing except buffer_drive, which is open at every corner. The main figures are given in the next table, and the whole record is `doc/crossings.rst`.

| Crossing | Conditions | Lowest, highest frequency (GHz) | Least overlap (MHz) | t90 (ns) | Least swing at code 4 and over the bands (mVpp) | Largest stress, settled and through enable (V) |
|---|---|---|---|---|---|---|
| ss_cold_typ | ss, 1.08 V, -20 C, typical passives | 5.258, 6.158 | 72.2 | 3.23 | 1707, 1523 | 1.38, 1.32 |
| ff_hot_low | ff, 1.08 V, 85 C, typical passives | 5.217, 6.140 | 76.9 | 4.60 | 1211, 1037 | 1.15, 1.15 |
| tt_high_cold | tt, 1.32 V, -20 C, typical passives | 5.232, 6.124 | 77.2 | 2.95 | 1725, 1584 | 1.50, 1.42 |
| slow_bcs | ss, 1.08 V, 85 C, bcs passives | 5.416, 6.280 | 82.8 | 3.78 | 1576, 1401 | 1.33, 1.29 |
| fast_wcs | ff, 1.32 V, -20 C, wcs passives | 5.079, 6.026 | 69.0 | 3.16 | 1483, 1322 | 1.39, 1.35 |

The crossings were run on commit cdb5050 and the mismatch run below on commit 43d5d71, with the same circuits as the CI run but osc's vtune-end runs at 70 ns and each bands point at 80 ns, before both were lengthened to 90 ns (design notes, 1.24). Both passive crossings keep more than 1% of margin on the extracted blocks: 5.416 GHz against 5.5 GHz at slow_bcs (1.5%) and 6.026 GHz against 5.9 GHz at fast_wcs (2.1%).

Start-up over mismatch was run once outside CI with `make mismatch`, 40 fixed seeds at each corner of the row startup_mismatch, with the drawn blocks extracted (CI runs the first 10 seeds). The spread of t90 is given in the next table.

| Corner | Least (ns) | Mean (ns) | Greatest (ns) | Standard deviation (ns) |
|---|---|---|---|---|
| typical | 3.33 | 3.50 | 3.63 | 0.070 |
| slow | 6.50 | 6.71 | 6.98 | 0.114 |
| slow_cold | 3.63 | 3.74 | 3.82 | 0.052 |
| fast | 2.50 | 2.57 | 2.68 | 0.040 |

The coil model gives L0_diff = 3.00 nH at 1 GHz, Q_diff = 10.0 at 5.7 GHz and 27 C on the typical sheet resistance (7.0 at wcs and 85 C, 15.0 at bcs and -20 C), and a differential self-resonance of 21.1 GHz (`python3 -m hoylc.spiral`, model, checked by ngspice .ac in the tests at three sheet resistances). Its curves are in `doc/inductor_lq.png`. The frequency against vtune at band codes 0, 4 and 7, from `make tune` at typical and slow with the drawn blocks extracted (commit 9cbe29d for slow and the final tune bench for typical, same circuits), is in `doc/tune.png`. Inside 0.2 V to vdd - 0.2 V the fine tuning spans 155, 185 and 213 MHz at typical and 140, 172 and 200 MHz at slow, for codes 0, 4 and 7.

The whole of `.ci/run` on a clean clone of commit ead8810 took 2359 s of wall time on 8 cores, with one other simulation running beside it. Most of it is the main configuration's spec check (1973 s), whose longest runs are the five bands benches of about 25 minutes each on the extracted blocks. `.ci/run` prints its own wall time at its end.

Open items, each with its reason, are listed in `signoff/pending`: the oscillator model and its two rows, the buffer's 0.8 output ratio, the fault that must move a figure of the model, and the datasheet.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

    make install run     # installs the Python package, simulates the oscillator at typical and prints its figures
    make install test    # installs the Python package, then runs pytest and the sign-off of every configuration

`make test` is the test command that CI runs. Other targets are `make layout` (writes the GDS of the drawn blocks under `build/layout`), `make crossings` (every bench at the corner crossings, recorded in `doc/crossings.rst`), `make mismatch` (start-up over 40 mismatch seeds at each corner of its row), `make seed` (start-up with the seed halved and doubled), `make tune` (frequency against vtune at band codes 0, 4 and 7) and `make inductor` (regenerates `netlist/inductor.spice` from the spiral model).

The project needs ngspice 45, Magic 8.3, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with NumPy and the klayout module, and the sign-off command `signoff`. `signoff run` is the project's sign-off, and its last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, the top level `hoylc.spice`, and `inductor.spice`, which `python3 -m hoylc.spiral` generates |
| `benches/` | ngspice decks of the whole oscillator (osc, pd, startup, bands, tune) and of each block |
| `layout/` | one Magic Tcl script a drawn block (vco_core, band_bank, varactor) |
| `hoylc/` | spiral model, L and Q extraction, waveform measures of the benches, terminal stress, the layout rule script, layout plots and the crossings record |
| `signoff/` | sign-off configurations (the whole oscillator, each drawn block, the crossings), the copy of the locked limits, and the open items |
| `tests/` | pytest known-answer tests, test cases and planted faults |
| `doc/` | design review, design notes, crossings record, curves and layout plots |
