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

RESULTS_TABLE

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
