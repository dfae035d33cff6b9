# hoylc

hoylc is a 5.7 GHz LC voltage-controlled oscillator for the 5 GHz WLAN uplink synthesizer of a wireless image-sensor chip, in IHP SG13G2 on the 1.2 V sg13_lv devices. It runs from 1.08 to 1.32 V over -20 to 85 C. A cross-coupled NMOS pair cancels the loss of a centre-tapped spiral, fed at its centre tap by a switched PMOS tail. A 3-bit switched cap_cmim bank selects one of eight bands and an AC-coupled nMOS varactor tunes within the band. PMOS source followers drive a divider input of 40 fF per side. A mirror bias from a bench reference current sets every current and powers the oscillator down when `en` is low.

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

Every figure below comes from one whole `signoff run signoff/hoylc.toml` on the schematic netlists (no block is drawn yet), the run that CI repeats. Each figure is the worst over the corners that its row names: typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs) and fast (ff, 1.32 V, -20 C, bcs). The rows that the specification states on extracted transistors are held to the schematic until the core, bank and varactor are drawn.

| Row | Limit | Figure (worst corner) | Bench | Netlist | Status |
|---|---|---|---|---|---|
| function_typical, settled tank swing at code 4 | at least 400 mVpp | 1540 mVpp | osc | schematic | met |
| function, the same at every corner | at least 400 mVpp | 1274 mVpp (slow) | osc | schematic | met |
| startup, t90 after enable at code 0 | at most 40 ns | 5.03 ns (slow) | startup | schematic | met |
| startup_mismatch, 10 seeds a corner | at most 40 ns | 5.23 ns (slow) | startup | schematic | met |
| band_overlap, least adjacent overlap | at least 20 MHz | 84.7 MHz (slow) | bands | schematic | met |
| band_low, lowest frequency | at most 5.5 GHz | 5.429 GHz (fast) | bands | schematic | met |
| band_high, highest frequency | at least 5.9 GHz | 6.025 GHz (slow_cold) | bands | schematic | met |
| swing, least over codes and vtune ends | at least 400 mVpp | 1035 mVpp (slow) | bands | schematic | met |
| power at typical | at most 10 mW | 3.41 mW | osc | schematic | met |
| phase_noise at slow, code 4 | at most -96 dBc/Hz | none | model | model | open, model not built |
| phase_noise_stretch | at most -102 dBc/Hz | none | model | model | printed only, model not built |
| model_frequency | at most 1% | none | model | model | open, model not built |
| buffer_drive (project), output over tank swing | at least 0.8 | 0.598 (slow_cold) | osc | schematic | open, unmet after three attempts |
| buffer_swing (project), output swing | at least 400 mVpp | 764 mVpp (slow) | osc | schematic | met |
| device_stress (project), any two MOS terminals | at most 1.6 V | 1.44 V (fast) | osc | schematic | met |
| enable_stress (project), the same through enable | at most 1.6 V | 1.43 V (fast) | startup | schematic | met |

The figures at each corner are given in the next table, from the same run.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| osc tank swing (mVpp) | 1540 | 1274 | 1693 | 1711 |
| osc frequency at code 4, vtune = vdd/2 (GHz) | 5.766 | 5.635 | 5.651 | 5.846 |
| osc output swing (mVpp) | 1010 | 764 | 1013 | 1189 |
| osc supply power (mW) | 3.41 | 2.74 | 2.64 | 4.13 |
| startup t90 (ns) | 3.38 | 5.03 | 3.37 | 2.56 |
| bands lowest and highest frequency (GHz) | 5.319, 6.161 | 5.180, 6.065 | 5.181, 6.025 | 5.429, 6.217 |
| bands least overlap (MHz) | 105.5 | 84.7 | 86.6 | 125.8 |
| bands least swing (mVpp) | 1380 | 1035 | 1509 | 1601 |

The coil model gives L0_diff = 3.00 nH at 1 GHz, Q_diff = 10.0 at 5.7 GHz and 27 C (8.3 at 85 C), and a differential self-resonance of 21.1 GHz (`python3 -m hoylc.spiral`, model, checked by ngspice .ac in the tests). Its curves are in `doc/inductor_lq.png`. The frequency against vtune at band codes 0, 4 and 7, from `make tune` at typical and slow (schematic), is in `doc/tune.png`. Inside 0.2 V to vdd - 0.2 V the fine tuning spans 172 to 229 MHz at typical and 152 to 203 MHz at slow.

Open items, each with its reason, are listed in `signoff/pending`: the oscillator model and its two rows, the buffer's 0.8 output ratio, the three drawn blocks with their rule scripts, the model and layout faults, the crossings run and the datasheet.

The whole of `.ci/run` on a clean clone, faults included, took 350 s of wall time on 8 cores, and one `signoff run` takes about 30 CPU-minutes. `.ci/run` prints its own wall time at its end.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

    make install run     # installs the Python package, simulates the oscillator at typical and prints its figures
    make install test    # installs the Python package, then runs pytest and the sign-off of every configuration

`make test` is the test command that CI runs. Other targets are `make seed` (start-up with the seed halved and doubled), `make tune` (frequency against vtune at band codes 0, 4 and 7) and `make inductor` (regenerates `netlist/inductor.spice` from the spiral model).

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with NumPy, and the sign-off command `signoff`. `signoff run` is the project's sign-off, and its last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, the top level `hoylc.spice`, and `inductor.spice`, which `python3 -m hoylc.spiral` generates |
| `benches/` | ngspice decks of the whole oscillator (osc, startup, bands, tune) and of each block |
| `hoylc/` | spiral model, L and Q extraction, waveform measures of the benches, terminal stress |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the open items |
| `tests/` | pytest known-answer tests, test cases and planted faults |
| `doc/` | design review, design notes |
