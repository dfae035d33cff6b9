.. ---------------------------------------------------------------------------
.. design_review.rst  design review findings and their coverage
.. ---------------------------------------------------------------------------

=====================
hoylc design review
=====================

1. Method
=========

The plan was reviewed before any design work by reviewers who had no part in it
and read only the specification and the plan. Each finding below is a failing
case worked by hand through the plan, with no simulation. A second set of cases
(R1 to R3) was found later by reading the plan and the specification. The first
cut was then reviewed by reading its netlists, benches and saved waveforms, with
short simulations of the failing cases (F1 to F9, section 3). Each table gives
the case, its severity, the fix taken, and the test or run that covers it.
Figures in the first table come from schematic simulations of the runs named.

The first stage had no clocked or other logic. The amplitude-control
controller of the second stage brings the logic rows and a planted logic
fault (section 6).

2. Findings
===========

The findings and their coverage are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The 1 mV seed decays in the idle tank (0.47 ns) while a slewing tail
       gate holds the core off for 9 to 27 ns, so the start rests on round-off.
       The oscillating benches had no seed and windows shorter than the start.
     - high
     - The tail is switched by a series PMOS on a mirror that stays biased.
       Every oscillating bench is seeded. Settled figures need two windows
       that agree.
     - startup prints ``seed_uv`` and fails below 30 uV. osc, startup and
       bands fail when not settled. ``make seed`` at slow gave t90 of 5.414,
       5.026 and 4.638 ns for kicks of 0.15, 0.3 and 0.6 V, steps of 0.388 ns
       against a growth time constant times ln 2 of 0.412 ns (schematic).
   * - D2
     - A long-channel tail puts about 2 pF on vbp, which slews 0.7 V at 50 uA
       in 27 to 40 ns, so t90 reaches 40 to 46 ns at slow.
     - high
     - vbp stays biased while en is low and a PMOS switch in series with the
       tail turns it on.
     - startup row at every corner and seed. The bias bench gave 0.13 to
       0.26 ns from en to 90% of the tail current over the four corners
       (schematic).
   * - D3
     - A varactor gate at the tank common mode inverts only for vtune below
       about 0.45 V, so most of the vtune range is flat.
     - high
     - Varactor gates AC-coupled through cap_cmim and biased from vbv near
       vdd/2 + Vth through rppd.
     - ``make tune`` sweeps vtune in 0.2 V steps at every code. Inside
       0.2 V to vdd - 0.2 V the span was 172, 202 and 229 MHz at typical and
       152, 179 and 203 MHz at slow for codes 0, 4 and 7 on the first cut
       (schematic), and 159 to 226 MHz at typical and 141 to 204 MHz at slow
       over codes 0 to 7 with the drawn blocks extracted (``doc/tune.png``,
       ``make tune`` on commit 1047afb).
   * - D4
     - The coil's own capacitance was counted twice, which moves the bands up
       by about 4%.
     - high
     - L0_diff of 3.0 nH is read at 1 GHz or below and the coil's capacitance
       is counted once.
     - Known-answer tests of the coil netlist at 1 GHz and 5.7 GHz, and the
       row coil_netlist at every corner. The model_frequency row: 0.18% at
       typical and 0.19% at slow (release run of commit 1047afb, model and
       extracted).
   * - D5
     - Off bank switch nodes biased at vdd follow the tank up to 1.65 V at
       fast, above the 1.6 V of the sg13_lv model card.
     - medium
     - Off nodes return through rppd to a mid-rail bias.
     - The project's rows device_stress (osc) and enable_stress (startup)
       hold ``stress_v`` over every MOS device to 1.6 V at every corner. The
       crossings run of commit 1047afb (``doc/crossings.rst``) gave at most
       1.45 V settled and 1.40 V through enable, at tt, 1.32 V and -20 C
       (drawn blocks extracted).
   * - D6
     - A ``.ic`` of 1 mV on the tank drives a DC current through the coil and
       rings the tank at 10 to 60 mV on release.
     - medium
     - The seed is a step coupled through 1 fF bench capacitors, with no coil
       current.
     - ``seed_uv`` printed by startup at every corner.
   * - D7
     - A start-up trigger on a device current has no vector on an extracted
       netlist.
     - medium
     - Every start-up measure reads node voltages of the top level.
     - The rows startup and startup_mismatch on the extracted core at every
       corner of their rows: t90 of at most 7.13 ns, and 7.81 ns over 10
       seeds (release run of commit 1047afb, extracted).
   * - D8
     - The 1% model budget left out the reference transient's own integration
       error and the large-signal capacitance of the core and varactor.
     - medium
     - Effective C and loss from driven transients at the model's amplitude,
       and a trapezoidal reference with steps of 1 ps or less.
     - model_frequency row at typical and slow, 0.18% and 0.19%. The project
       row reference_step reruns the reference with its window step halved:
       0.0007% at typical and 0.0016% at slow (release run of commit
       1047afb).
   * - D9
     - The CI budget summed to 84 to 95 CPU-minutes.
     - medium
     - Seeded, shorter windows, faults only on short rows.
     - CI wall and CPU time are printed by ``.ci/run`` and kept in the
       README (350 s on 8 cores for the first cut, 2359 s with the drawn
       blocks extracted, and 1467 s of wall time and 7982 s of CPU
       time on commit a70bb2b, each on a clean clone).
   * - D10
     - The core needs about 0.15 pF per side, and the least overlap lies
       between codes 0, 1 and 2 at wcs.
     - low
     - Fixed capacitance re-estimated at 0.35 pF per side, varactor change of
       at least 33 fF per side.
     - bands prints each adjacent overlap under its own name. The least lies
       between codes 0 and 1 at slow: 58.1 MHz in the release run of commit
       1047afb, and 57.9 to 58.5 MHz over 10 mismatch seeds in ``make
       mismatch`` on the same commit (extracted).
   * - R1
     - With the buffer sinks dead, the followers stop following and the
       divider sees no swing, yet every row reads only the tank and passes.
     - high
     - The planned 0.8 ratio is the project's row buffer_drive, and the
       row buffer_swing holds the output to the tank's own 400 mVpp floor, so
       a buffer that stops following fails it.
     - buffer_swing and buffer_drive (osc) at every corner. buffer_drive
       reads at least 0.853 (slow_bcs) with push-pull sinks, after three
       missed attempts and two looks (design notes, 1.11), and buffer_swing
       at least 1004 mVpp (slow), release run of commit 1047afb. The planted
       fault vbn_pulldown_inverted fails buffer_swing.
   * - R2
     - Buffer and varactor gates can pass 1.6 V to the grounded bulk at fast,
       and the stress figure covered only the core and the bank switches.
     - medium
     - ``stress_v`` covers every terminal pair of every MOS device, bulk
       included, at both vtune ends and through enable, and is held to 1.6 V
       by the project's rows device_stress and enable_stress. The first whole
       oscillator reached 1.75 V on a varactor gate through enable at fast. A
       keep-alive tail unit and a lower vbv fixed it.
     - osc (at vtune = 0, vdd/2 and vdd) and startup (through enable) at
       every corner.
   * - R3
     - The varactor gate bias settles with a time constant of 16 ns or more,
       so a 1% settling rule lets 55 MHz of drift through a 20 MHz overlap
       row.
     - medium
     - A frequency is settled only when two windows 18 ns apart (more than
       the 12 to 18 ns bias time constant) agree within 1 MHz. The osc run was
       lengthened to 100 ns and each bands point to 70 ns (90 ns since the blocks were drawn, design notes 1.24).
     - bands and osc fail themselves when a frequency is not settled, and a
       measure test feeds a drifting tone that must fail.

3. Review of the first cut
==========================

The findings on the first cut and their coverage are listed in the next table.
Figures marked extracted come from the drawn core, bank and varactor, extracted
with capacitance only, and the rest of the oscillator on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Slow transistors with bcs passives put code 0 at vtune = 0 at
       5.526 GHz, over the 5.5 GHz limit, and fast transistors at 1.32 V and
       -20 C with wcs passives reached only 5.937 GHz at code 7.
     - high
     - The fifth corner slow_bcs holds every row there. The bank units were
       made 1.32 times larger and the fixed pair cut from 170 to 104 fF per
       side, the last step after extraction (design notes, 1.15).
     - band_low and band_high at slow_bcs in CI, and the fast_wcs crossing in
       ``make crossings`` (doc/crossings.rst), both on the extracted blocks.
       The crossings run of commit 1047afb gave 5.406 GHz at the bottom at
       slow_bcs and 6.052 GHz at the top at fast_wcs, after the fixed pair
       was cut to 86 fF per side to give back the push-pull buffer's load
       (design notes, 1.11).
   * - F2
     - The coil kept the typical TopMetal2 sheet resistance at every corner,
       so its Q at wcs and 85 C read 8.3 instead of about 7.
     - medium
     - Every corner sets ``topmetal2_sheet``. ``python3 -m hoylc.spiral``
       writes Rs as an expression of it and the model takes it as an input.
     - Known-answer tests of the coil netlist against the model in ngspice at
       0.007 and 0.015 ohm per square. Q_diff at 5.7 GHz is 12.7 and 8.4 at
       27 C, 7.0 at wcs and 85 C (model).
   * - F3
     - The 1% model-frequency budget had no share for the coil's series loss.
     - medium
     - The model solves Im(Y) = 0 with the coil's own two-port Y.
     - A known-answer test on a series-R LC tank (5.787 GHz against 5.812 GHz
       lossless). model_frequency at typical and slow.
   * - F4
     - A core-only Leeson estimate misses the tuning path's frequency noise.
     - medium
     - The model adds the varactor gate resistors and vbv times the tuning
       slope.
     - A known-answer test of the frequency-noise term. At slow the gate
       resistors give -112.1 dBc/Hz and vbv -128.7 dBc/Hz on their own, held
       by the rows gate_noise and vbv_noise, and the total is -104.2 dBc/Hz,
       which meets phase_noise and the stretch row (release run of commit
       1047afb, model estimate from .noise).
   * - F5
     - The core bench read gm and vdss from device probes, which an extracted
       netlist renumbers.
     - medium
     - The core bench steps the tank differentially through bench sources and
       reads gm less gds and the tail's headroom from node voltages and source
       currents.
     - core bench on the extracted vco_core at five corners, with the row
       core_gm of the core's own configuration.
   * - F6
     - vtune carried 134 mVpp at twice the oscillation frequency behind the
       bench's 1 kohm feed.
     - medium
     - A 1 kohm rppd and a 1 pF cap_cmim at the varactor hold the varactors'
       tuning node. The resistor is common to both sides, and its noise is counted
       in the model's tuning-filter term, -116.7 dBc/Hz at slow (release run of
       commit 1047afb, model estimate from .noise).
     - osc prints ``vtune_ripple_mvpp``, held to 10 mVpp by the project's row
       vtune_ripple at every corner: at most 6.3 mVpp, at fast (release run
       of commit 1047afb, extracted).
   * - F7
     - The vtune-end stress runs lasted 12 ns, while the varactor and buffer
       gates settle with a time constant near 16 ns.
     - medium
     - The vtune-end runs must pass the same swing and frequency settling
       rules as the running point before their stress counts. They lasted
       90 ns until the varactor gate bias was cut to a time constant of 3.1
       to 4.5 ns (H1), and now last 40 ns.
     - device_stress at every corner, and osc at typical transistors, 1.32 V
       and -20 C in ``make crossings`` (1.45 V on commit 1047afb, drawn blocks
       extracted).
   * - F8
     - With en held low nothing showed that the tank stays quiet. The README
       called the followers PMOS.
     - low
     - The bench pd holds en low with the seed applied at code 7 and
       vtune = vdd. The README describes the NMOS followers.
     - The project's row powerdown_swing (at most 1 mVpp) at every corner,
       and pd's ``idd_ua``.
   * - F9
     - ``wrdata ... all`` wrote every device-internal vector, 65 MB for one
       startup run.
     - low
     - The decks save node voltages and source currents only, and the
       oscillating decks keep only the window that their measures read (H5).
       bank.sp and buffer.sp lost their own stress code.
     - At slow the startup run's folder holds 41 MB and the osc run's 47 MB
       (release run of commit 1047afb). The CI run's wall time is in the
       README.


4. Review of the drawn stage and the phase-noise budget
=======================================================

The plan's budgets for the second stage and the drawn stage with its model
were reviewed by reading the plan, the netlists, the benches and saved
waveforms, and by short simulations of the failing cases. The findings that
the fixed mode has closed, and those still open, are listed in the next table.
Figures marked CI come from the clean-clone CI run named in the README; the
others name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The detector's threshold moves with rppd over the corners, and a
       window of 1.35 to 1.85 Vpp cannot hold the spread of the search.
     - medium
     - The DAC adds up to 15 units to the core's 16 and the search counts up
       from code 0, so the swing ends at most one step over the threshold.
       The threshold's zero is 1.45 Vpp at typical.
     - Open. The detector bench reads its zero at 1.450 Vpp at typical, but
       1.384 Vpp at slow and 1.513 Vpp at fast, where the plan wants it
       highest at slow (design notes, 1.45, and ``signoff/pending``). The
       rows aac_swing and the comparator's mismatch run are not built.
   * - G2
     - With 10 units left in vco_core, core_gm falls to 1.2 to 1.35.
     - high
     - vco_core keeps its 16 units and is not redrawn, and tail_dac adds to
       them.
     - vco_core is unchanged, and its row core_gm reads 1.70 at slow in the
       CI run. The code that the search finds at each corner needs the
       amplitude-control bench, which is not built.
   * - G3
     - With the controller reset by en, every enable restarts the search, so
       start-up fails in the mode at typical, slow and slow_cold.
     - medium
     - The found code is held through power-down, aac low resets the
       controller, and a rising aac asks for a new search.
     - The controller's self-checking bench checks the found code through a
       power-down, its return with no clock at the next enable and a new
       search after aac toggles, on the RTL and on the gate-level netlist
       (rows logic_failures and gates_failures, CI). The row aac_startup
       needs the amplitude-control bench, which is not built.
   * - G5
     - One 450 ns run of the whole oscillator takes about 7 minutes on one
       core at fast, and a controller of 500 to 700 transistors would
       multiply it.
     - high
     - The controller runs in Icarus through d_cosim, with only the cells
       that drive code_n and done and the flop that samples cmp at
       transistor level, and the logic's planted fault is aimed at the
       Icarus bench.
     - The planted fault aac_cmp_polarity fails logic_failures in the
       Icarus bench, which takes about a second (CI). The amplitude-control
       bench with d_cosim is not built, so its time is not known yet.
   * - G4
     - vbv filtered by an RC with a 200 kHz corner gains nothing at 1 MHz,
       because above the corner the filter resistor's own noise stays. The
       lower gate bias adds loss to the tank.
     - medium
     - vbv leaves the bias block through 0.316 Mohm of rhigh (bcs, 85 C)
       into 20.7 pF of cap_cmim (bcs). The added loss is counted in the model
       (design notes, 1.29 and 1.33).
     - The bias bench prints ``vbv_noise_ohm`` (74 ohm at slow, at most 185
       ohm at slow_bcs). The model's vbv term is held to -118 dBc/Hz at slow
       by the row vbv_noise, and the filter's own drop by the row
       vbv_leakage (CI).
   * - H1
     - The 30 kohm varactor gate bias was the largest phase-noise term at
       slow, and its 16 ns time constant lengthened every bench.
     - high
     - 5.0 kohm of rppd at bcs and -20 C behind 543 fF coupling capacitors,
       time constant 3.1 to 4.5 ns (design notes, 1.29).
     - The row varactor_bias_tau of the varactor's own configuration, the
       model's varactor term held by the row gate_noise, and the CI wall
       time (1274 s on a clean clone of commit e128c76). The bands points fell
       from 90 ns to 30 ns once the bank's off nodes and the buffer's gate
       bias were made to settle as well (design notes, 1.36).
   * - H2
     - The model's current-limited amplitude read 19% under the
       transistors' swing at slow, and the model had no pushing term.
     - medium
     - Amplitude from the core's describing function; pushing term from
       .noise of the tail times the model's own df/dI_tail.
     - The row model_amplitude at typical and slow, the row pushing_noise at
       slow, and known-answer tests of a cubic conductance law and of the
       pushing term.
   * - H3
     - The crossings record and the 40-seed mismatch run predate the coil's
       temperature coefficient and the new varactor and bias.
     - medium
     - Both were rerun on the circuits of commit 1047afb, the release's, and
       the crossings record names its commit.
     - ``make crossings`` (``doc/crossings.rst``): every row held at every
       crossing, buffer_drive at least 0.833 (ss_cold_typ). ``make
       mismatch``: t90 of at most 7.81 ns over 40 seeds at four corners, and
       a least overlap of at least 57.9 MHz over 10 seeds at slow (datasheet,
       section 11).
   * - H4
     - The release run ends SIGNOFF FAIL on buffer_drive.
     - medium
     - The followers' sinks are mostly short-channel devices driven from the
       opposite tank node (push-pull) over a 0.1 mA mirrored floor, and the
       follower gates return from the swing's start in about 10 ns. The
       bank's fixed pair was cut from 104 to 86 fF per side and the bank
       redrawn, to give back the 17 fF per side that the buffer adds (design
       notes, 1.11 and 1.42, record ``doc/attempts/buffer_drive_6.rst``).
     - ``make release`` on a clean clone of commit 1047afb: SIGNOFF PASS for
       each drawn block and for the whole oscillator, buffer_drive at least
       0.853 (slow_bcs). The release run of commit d36eed1 had failed the
       bands at three corners on frequency drift (design notes, 1.42).
   * - H5
     - One osc run saved 86 MB.
     - low
     - The oscillating decks keep only the last 14 to 15 ns of each run, the
       window that their measures read.
     - The size of the CI run's folder.
   * - H6
     - The tail's density at 1 MHz is mostly the reference diode's flicker,
       mirrored 15 times, and reaches the phase through the pushing.
     - medium
     - vbp is filtered by 0.48 Mohm of rhigh into its 5.4 pF, which cut the
       tail's density at 1 MHz from 135 to 42 pA/sqrt(Hz) at typical (design
       notes, 1.35).
     - The bias bench prints the tail's density and the reference's share.
       ``pn_pushing_dbc`` is printed at every corner that the model runs and
       held at slow by the row pushing_noise. At typical, slow_bcs and fast
       it stays over -112 dBc/Hz, from the core's own tail devices.
   * - H7
     - On a fresh clone ``make install run`` stopped for want of the drawn
       blocks' GDS.
     - medium
     - The run and seed targets build the layouts first, and ``.ci/run``
       runs ``make install run`` before ``make test``.
     - ``.ci/run`` on a clean clone (CI).

The findings G1, G2, G3 and G5 concern the amplitude-control mode, which is not
built yet, and stay open.

5. Review of the landed fixed mode
==================================

The landed fixed mode and the plan of the amplitude-control mode were read
again, with a clean-clone run measured for its CPU time. Of the findings of
that reading, J1, J3, J4 and J5 concern the amplitude-control mode, which is
not built yet, and stay open. J2 is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J2
     - CI took 1811 s of wall time on 8 cores and 3.0 CPU-hours, because the
       coil's planted fault reran the whole model with its reference
       transients at typical and slow.
     - medium
     - The coil fault fails the row coil_netlist, an .ac of the coil netlist
       against the spiral equations that the model uses, in about a second
       (design notes, 1.39). ``.ci/run`` prints its CPU time beside its wall
       time. The model is not split into two command benches yet. The locked
       rows phase_noise and model_frequency both read the bench ``model``,
       so the split needs the lock to name the reference bench in
       model_frequency, and it stays open with the amplitude-control work.
     - ``.ci/run`` on a clean clone of commit e128c76: 1274 s of wall time
       and 7342 s of CPU time, faults stage 174 s (CI).

6. Review of the amplitude-control first cuts
=============================================

The first cuts of the controller, the tail DAC, the peak detector and the
comparator were read against the plan before they were joined in the top
level, and each case was worked by hand. A fixed-code sweep of the whole
oscillator at slow and fast followed and gave K6. The findings and the run
or test that covers each are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The comparator's tail and reset switches ran from clkb, so it decided
       while clk was high, starting on the rising edge on which the
       controller samples cmp. Each sampled decision judged the code set two
       edges earlier, and every search past code 0 would end one step high.
     - high
     - The latch resets while clk is high and decides from the falling edge,
       with its kick dummies switched from clkb (design notes, 1.47).
     - The comparator bench times the decision from the falling edge: 3.31,
       5.02 and 2.38 ns at typical, slow and fast for 10 mV, settled 9.20,
       7.48 and 10.13 ns before the next rising edge (``signoff sim`` of
       the comparator bench on commit f71417b). A test applies a patch to a
       copy of the controller bench whose comparator model decides on the
       rising edge, and 14 searches end one step high. The amplitude-control
       bench that prints the found code beside a fixed-code run is not
       built yet, and stays open in the list of open items.
   * - K2
     - The code and done were cleared only by a falling aac, so aac tied
       high from power-up left them in their power-up state, done high over
       any code in the worst case.
     - medium
     - aac is the controller's reset and must be low while vdd rises. The
       pin tables of the README and the datasheet say so, and what happens
       otherwise.
     - The reset bench holds aac low with the clock stopped and then
       running, raises it after the supply, and counts unknown outputs
       through a search, on the RTL and the gate-level netlist (rows
       logic_reset_unknowns and gates_reset_unknowns, CI).
   * - K3
     - The second en flop, which the search reads, was cleared by en, so en
       falling within a gate skew of the last edge of a search could clear
       the code while done set.
     - medium
     - Only the first en flop is cleared by en, and the search sees en only
       on a clock edge (design notes, 1.48).
     - Bench cases on the RTL and the gate-level netlist for en falling
       just before the last edge and for an en pulse shorter than a period
       (rows logic_failures and gates_failures, CI). The gate-level view
       prints the count of flops cleared from en, which a test holds at 1.
   * - K4
     - Five whole-oscillator searches, a held-code run and mismatch seeds
       would take CI past 3 CPU-hours and 25 minutes.
     - medium
     - The bias fault fails the new row vbn_running in the seconds-long
       bias bench instead of buffer_swing in osc at five corners. signoff
       starts the runs in the order of the locked rows, so listing the
       benches longest first did not move the model. The amplitude-control
       runs are not built yet.
     - ``.ci/run`` on a clean clone of commit 5aa1631 printed 1331 s of
       wall time and 8467 s of CPU time, with a spec stage of 1171 s and a
       faults stage of 14 s (design notes, 1.49). The whole-oscillator runs
       of the mode will add to it when they are built.
   * - K5
     - done rose one period after the step to code 15, so a search that
       began just after an edge ended 450 ns after en plus a flop's delay,
       over the row aac_time.
     - low
     - done rises on the edge that steps the code to 15 (design notes,
       1.48).
     - A bench case with en rising 0.2 ns after an edge and a threshold
       never reached times done at 400 ns after the first edge and 424.8 ns
       after en, against 425 (rows logic_failures and gates_failures, CI).
   * - K6
     - A held-code stress case that applies slow's code to a fast die
       cannot be met together with the swing at slow.
     - high
     - The case is one die at both ends of supply and temperature: on ss
       and on ff transistors, the code found at 1.08 V and 85 C, held at
       1.32 V and -20 C.
     - Not built. The row aac_held_stress stands in the list of open items.

