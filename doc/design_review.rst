=========================
gmci_pixel design review
=========================

1 Design
========

gmci_pixel is a gated multi-cycle integrator pixel for modulated infrared
imaging on SKY130. It is the switched-capacitor integrator of the GMCI thesis,
section 3.2, built from four NMOS switches, two MiM capacitors, a
chopper-stabilised two-stage op-amp (gmci_opamp) and a PTAT bias, and it is
sized for each detector case by the gmci tool.

Of the three cells, gmci_opamp is built with its layout. It is a two-stage
Miller op-amp whose whole first stage lies inside a chopper: switches swap
the pair's gates, and further switches select which of the pair's drains sets
the mirror's gate and which drives the second stage. A MiM Miller capacitor
and an xhigh_po nulling resistor compensate it. Three benches hold it. The
loopgain bench measures the loop gain with a Tian probe at unity feedback and
0.5 pF, the offset bench the offset in both chopper states on one instance,
and the toggle bench the charge and settling of a chopper toggle in an
integrator. ``signoff run signoff/gmci_pixel.toml`` runs them on the
extracted cell at the five CI corners (tt, ss_cold, ss_hot, ff_hot and
ff_cold) and the offset bench over 20 mismatch samples. The op-amp figures
are given in doc/opamp.rst and the times in doc/ci_budget.md, so neither is
repeated here.

2 Findings of the plan review
=============================

The plan was reviewed before design work began, for ordinary operation, for
limits and mode changes, and for budgets. Each finding changed the plan as
stated and names the test or run that must show the fix. A finding is covered
where that test or run is in the repository now. An open finding names the
part of the project that will bring its test.

The fifteen findings and their status are listed in the table below.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 4 12 9 27 25 24 12

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 1
     - Op-amp offset pumped into C2
     - serious
     - C1 is zeroed against vref in tau4 and then dumped onto vm = vref + Vos,
       so a charge C1 Vos leaves C2 in every cycle. Over a 64-cycle sweep this
       amounts to some tenths of a volt per millivolt, and with 1.3 to 3 mV of
       mismatch sigma many Monte Carlo samples drive a sweep into the rail.
     - A chopper on the input pair and on the first-stage output, toggled in
       tau4 with m even, so the pumped charge alternates in sign and cancels.
       The tool budgets the residual at 3.5 sigma inside the range of both
       sweeps. Offset storage on a series capacitor is allowed only where a
       run at 125 C shows its node leaking less than 0.05 pA.
     - rejection_mc (20 samples in CI, 60 in the PVT set). The psi bench with
       the op-amp offset forced to +3 mV and to -3 mV, both sweeps staying
       linear. A Monte Carlo with a new seed at each design review.
     - covered on the schematic. tests/test_psi.py puts a 3 mV source at the
       gate of m1, inside the chopper, in a copy of the schematic: at +3 and
       -3 mV both sweeps stay within 0.611 to 0.763 V at tt and the rejection
       reads 77.4 dB, and the drift over a sweep is -12.8 mV for either sign,
       the op-amp's own residual. With the chopper held static the same
       +3 mV drifts -640 mV against m (C1/C2) 3 mV = 644 mV. rejection_mc is
       met over 20 samples at tt on the schematic (75.9 to 83.0 dB). The
       sizing budgets the residual at 3.5 sigma (doc/sizing.rst, section 5).
       A Monte Carlo with a new seed was not run at this review.
   * - 2
     - One-sided well
     - serious
     - The output resets to vref near 0.65 V and has only about 0.5 V below
       it. A C2 of 0.25 to 0.35 pF holds fewer than 1e6 electrons there at the
       low MiM corner, and a two-sided swing estimate overstates the well by a
       third or more.
     - C2 is sized for 1e6 electrons on the side with less room (at least
       0.36 pF, 0.45 pF planned). Capacity is the smaller of the two spans,
       INL is taken on the side with less room, and the tool predicts the
       one-sided swing.
     - Ramp bench in both directions at the five CI corners. The tool's proof
       on the one-sided swing.
     - covered on the schematic. benches/ramp.sp ramps down and up at 10 nA
       and takes the smaller side. ``signoff run`` on the tree of commit
       c1dde37 read 2.107e6 electrons least (ss_hot, below the reset level)
       and an INL of 0.488% worst (ss_cold), with C2 of 0.588 pF from the
       sizing. The proof's swing is in doc/sizing.rst, section 6.
   * - 3
     - CI overrun by the noise bench
     - serious
     - Full transient-noise sweeps at a 20 ns step need several thousand
       thread-seconds on the extracted pixel. That exceeds the 45-minute
       budget on two cores, and a single deck would pass the 30-minute limit
       of a run.
     - The CI form of the noise bench runs short seeded sweeps scaled by
       sqrt(m / cycles). The operating point moved from 10 to 20 kHz and the
       harmonic sweeps to 16 cycles, which halves the other transients.
     - doc/ci_budget.md with the wall time of ``signoff run -j 2`` after each
       bench lands. The reset-noise study, which checks the scaling once
       against full sweeps.
     - open (noise study). doc/ci_budget.md holds the times of the op-amp
       sign-off and of .ci/run.
   * - 4
     - Start-up figure passes a dead bias
     - serious
     - A bias that never starts draws a flat leakage current, which a figure
       taken against the last sample reads as a fast start. Device current
       probes are renamed by extraction, and a failed measure voids the run.
     - The time is taken from the vdd current against the same corner's
       operating point with the start-up forced. A bias that never comes
       within 5% of it prints the full simulated time.
     - startup row at the five CI corners. A patch in tests/faults that
       disables the start-up circuit must make the row fail.
     - covered on the schematic. benches/startup.sp judges the vdd current
       against the forced-start operating point and prints the full
       simulated time for a bias that never arrives. ``signoff run`` on the
       tree of commit 8ad4cfe read 10.1 to 13.1 us at the five corners.
       tests/test_ptat.py applies tests/faults/ptat_startup_removed.patch to
       a copy and reads 210 us, the full time, at ss_cold. The extracted item
       waits for the pixel layout.
   * - 5
     - No op-amp rows on the locked open-items list
     - serious as reported
     - No landing could pass CI until gmci_opamp is laid out and meets 60 dB
       and 55 degrees after extraction at the five corners.
     - None. The op-amp is the first cell to land, with its layout and both
       rows met, so the locked list carries no op-amp rows.
     - CI run of the op-amp landing, in which opamp_gain and
       opamp_phase_margin are met after extraction at the five corners.
     - covered
   * - 6
     - Supply current without margin at ff_hot
     - moderate
     - The current sum left out the NMOS bias leg of the tail and sink
       mirrors. With it, the PTAT spread of 2.07 and channel-length modulation
       at 125 C, the total reaches about 12.3 uA against a limit of 12 uA.
     - Every leg is counted, the spread is read from the installed resistor
       model at each corner, and the 27 C total is held at 5.5 uA or less.
       high_po (spread 1.63) remains an option.
     - supply row at ff_hot. The tool's predicted current compared with the
       supply bench at one corner.
     - covered on the schematic. gmci.sizing counts the op-amp's legs, the
       PTAT's legs and the spread of the high_po resistor at each corner.
       ``signoff run`` on the tree of commit 8ad4cfe read 6.16 uA at ff_hot
       and 6.47 uA at ss_hot, and tests/test_sizing.py holds the predicted
       4.25 uA against the bench's 4.24 uA at tt.
   * - 7
     - Bright background clips at the dump
     - moderate
     - An 8 nA background at 10 kHz gives a zigzag of about 1.08 V against
       0.82 V of room above reset. The differential signal halves, but the
       common mode barely moves and rejection still reads about 58 dB.
     - The tool bounds C2 or tau1 so that the zigzag and the well of sweep A
       fit above reset together, and refuses a case that cannot, naming the
       limiting field. The binding row background_error (change of V_A - V_B
       with background, at most 1%) was added.
     - background_error row of the psi bench. A tool test with a bright case
       that must be refused.
     - partly covered. tests/test_sizing.py refuses a 30 nA background,
       naming background.current_na and timing.tau1_us. The psi bench and
       its background_error row are open (sizing tool, part 3).
   * - 8
     - Build products shared between cases
     - moderate
     - Netlisting a new case overwrote the reference netlist that sign-off
       reads, so LVS fails or the wrong pixel is signed off.
     - Every product is written under build/CASE/, the sign-off configuration
       names build/reference, and the proof runs in a temporary folder.
     - A test that runs the tool on a second case and finds every reference
       product unchanged.
     - covered. tests/test_sizing.py sizes and renders the reference and
       then fast_bright in a temporary root, and finds every file under
       build/reference and design/reference unchanged.
   * - 9
     - Eta bench counts detector leakage
     - moderate
     - About 88 pA of leakage through Rd reaches the vref pin during the
       window, so a 5 us window reads 0.929 for a true 0.885 and a pixel at
       0.81 passes.
     - The same window of a run without the charge packet is subtracted, and
       the window is stated.
     - The eta bench on a pixel netlist with ideal capacitors of known value,
       matching C1 / (C1 + Cdet + Cp) within 1%.
     - covered on the schematic. benches/eta.sp subtracts the same window of
       a run without the packet. tests/test_eta.py runs it on a copy of the
       pixel with ideal capacitors and reads 0.90783 against 0.90796 by hand
       for C1 = 2 pF, and with a leaky detector 0.76098 against 0.76115,
       where the unsubtracted figure reads 1.52 or 0.001. ``signoff run`` on
       the tree of commit c1dde37 read 0.8955 least (ss_hot, ff_hot).
   * - 10
     - Reset loads the op-amp with C1
     - moderate (noted, not shown)
     - With S1, S3 and S4 closed in reset, the op-amp at unity gain drives the
       2 pF of C1 besides the 0.5 pF load, and a design that just meets
       55 degrees at 0.5 pF falls to about 30 degrees.
     - Reset opens S3 and closes S2, so C1 is reset against vref and the
       op-amp drives only C2 and the output load.
     - loopgain row at unity feedback with 0.5 pF. The first cycle of the psi
       bench at ss_cold.
     - open (sizing tool, part 3). The loopgain row is measured now.
   * - 11
     - PTAT loop amplifier range
     - moderate (noted)
     - The emitter common mode moves from 0.48 V at 125 C to 0.80 V at
       -40 C. A single NMOS pair needs about 0.55 V at ss and 125 C, and a
       single PMOS pair reaches only about 0.46 V at ss and -40 C.
     - Listed as a hazard of the PTAT design, to be met with a smaller
       emitter, a level shift or a complementary input.
     - startup and supply rows at ss_cold and ss_hot.
     - covered on the schematic. gmci_ptat uses pnp_05v5_W0p68L0p68, whose
       emitters span 0.55 to 0.84 V, and an NMOS pair in weak inversion
       (doc/ptat.rst). The startup and supply rows are met at ss_cold and
       ss_hot in ``signoff run`` on the tree of commit 8ad4cfe, and the loop
       error stays within 0.06 mV at seven corners.
   * - 12
     - Area closes only with MiM over circuitry
     - moderate (noted)
     - The MiM capacitors with keep-outs take about 2,000 um2 and the PNP
       array with dummies up to 1,100 um2, out of 3,600 um2.
     - The MiM layer is placed over circuitry, never over the input pair.
     - width and height rows.
     - open (layout of the pixel)
   * - 13
     - Low noise estimate
     - minor
     - eta sqrt(kT x 2.26 pF) / q gives 535 electrons per cycle rather than
       the 470 first stated.
     - Restated as about 500 electrons per cycle and 4,000 to 5,000 per
       sweep, which puts the 50-electron stretch row out of reach for the
       circuit as it stands.
     - noise bench (stretch row).
     - open (noise study)
   * - 14
     - Hold droop may miss by about four times
     - minor (noted)
     - About 0.65 pA of drain junction leakage at 125 C on each switch drain
       at vm moves 0.3 pF by about 4 mV in 1 ms, against a 1 mV stretch
       limit.
     - None. The stretch row is measured and printed, and the leakage is a
       design choice of S3 and S4.
     - droop bench (stretch row).
     - open (pixel benches)
   * - 15
     - Detector leakage bends the CTIA ramp
     - moderate (noted)
     - In CTIA mode node in rises by the whole input charge over
       C1 + Cdet + Cp, about 80 mV for 1e6 electrons. The Rd leakage of a
       1 nA ramp then changes by 8% and INL reads about 0.6%.
     - The ramp current is at least 10 nA, which keeps the leakage change
       under 1% of it, so the INL measures the integrator.
     - ramp bench at the five CI corners.
     - covered on the schematic. The ramp bench now drives node in without
       Rd (finding M3 of section 6), so no leakage bends the ramp. Its 10 nA
       flows in steps, read after a pause each, and reads 0.0009 to 0.0024%
       at the five corners (doc/pixel.rst, section 5.1).

3 Cases found after the review
==============================

A second reading of the plan and the specification found four further cases.
Each holds for the plan as written. None can be simulated yet, because the
parts involved are not built, so each case is carried as a rule for its part
and as a row of signoff/pending until that part is built and meets it.

The four cases, the rule each part must follow and the pending row that
carries it are listed in the table below.

.. list-table:: Cases found after the review
   :header-rows: 1
   :widths: 4 12 28 14 26 8 12

   * - No.
     - Case
     - What goes wrong
     - Holds for the plan
     - Rule for the part
     - Status
     - Pending row
   * - 1
     - Monte Carlo rejection passes clipped pixels
     - With 100 background electrons per signal electron, the rejection is
       40 dB plus the ratio of the differential signal to the common-mode
       change. A sample whose offset drives sweep B into the rail keeps
       passing with half its signal, and at the 100 uV floor even 1 mV of
       signal reads 60 dB. The offset budget is never proved.
     - Yes. rejection_mc sets no bound on the signal, and background_error
       has no mismatch samples.
     - The psi bench fails any mismatch sample whose signed, signal-only
       V_A - V_B differs from the nominal run by more than a few percent (the
       tolerance is fixed and printed by the bench), or whose bg_error_pct
       exceeds 1%.
     - built: benches/psi.sp refuses a sample more than 20% from the
       sizing's predicted V_A - V_B (the MiM corners alone move it by -8.8
       to +14.8%), with bg_error_pct above 1%, or with a sweep outside
       0.15 V to VDD - 0.15 V, and prints the flag. The 20 samples at tt
       lie 1.75 to 2.57% from the prediction.
     - gmci_pixel:spec:rejection_mc
   * - 2
     - Slow cases saturate C2 through leakage at 125 C
     - The sizing bounds leave out leakage at vm during a sweep. A pixel that
       just meets the droop row drifts about 1.28 V over a 1.28 s sweep
       (50 Hz, m = 64), more than the room on either side of reset, while
       the proof at tt and 27 C still passes.
     - Yes. No sizing bound covers leakage, and the proof runs only at tt.
     - The tool adds the C2 leakage at the hottest corner times the sweep
       duration to the output-range bound on both sides, and refuses a case
       that exceeds it. The PSI proof of the slow case also runs at 125 C.
     - the bound is built: gmci.sizing runs the leakage on vm at the 125 C
       corners (16.9 pA for the reference) and adds it over one sweep on
       both sides (doc/sizing.rst, section 5). The proof at 125 C is open.
     - sizing:proof_cases
   * - 3
     - Start-up passes only on a fast supply ramp
     - The only ramp tested rises in 10 us. A start-up capacitor from vdd
       passes there, but on a 10 ms ramp it delivers a thousand times less
       current and can leave the bias at zero current at ss and -40 C. The
       other benches start from a live operating point and do not show it.
     - Yes. The bench has one ramp, and the ports set no minimum ramp rate.
     - The startup bench adds a 10 ms supply ramp and a brown-out with
       recovery at every corner, times each from VDD reaching its final
       value, and prints the worst time.
     - built and met on the schematic at the five corners (10.1 to 13.1 us,
       doc/ptat.rst, section 3.4). At ff, 1.98 V, -40 C of the full set the
       run read the full time with a vdd current that breaks Kirchhoff's
       law (doc/ptat.rst, section 3.5).
     - gmci_pixel:spec:startup
   * - 4
     - Verilog-A check on absolute outputs
     - V_A and V_B both sit on about 0.65 V of vref, so 5% of either allows
       some 30 mV against a signal of about 55 mV per sweep. A model with
       55 dB of gain against the pixel's 70 dB passes with its differential
       signal 18% low.
     - Yes. The planned check compares V_A, V_B and the ramp slope as
       absolute values.
     - The check compares V_A - V_B, and each sweep's change from its own
       reset level, within 5% of the extracted pixel's signal, and keeps the
       ramp slope check.
     - not built yet
     - views:verilog_a

4 Findings of the chopper review
================================

A probe of the first gmci_opamp (extracted cell, 20 fixed-seed mismatch
samples at tt) showed that its chopper left the mirror's mismatch outside:
the output chopper switched the pair's drains onto a fixed mirror, and the
part of the offset that does not reverse had 2.56 mV of sigma. The chopper
was redesigned so the mirror's roles swap with phich, and the change was
reviewed on a schematic copy of the op-amp. The four findings and the runs
that cover them are listed in the table below. The figures are given in
doc/opamp.rst, sections 3 to 5.

.. list-table:: Findings of the chopper review
   :header-rows: 1
   :widths: 4 12 9 27 25 24 12

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 16
     - The systematic offset does not reverse
     - serious
     - In both states the output-side drain sits at the second stage's gate
       level and the diode side at the mirror's gate level, so (G - Y) / A1
       keeps its sign and is pumped every cycle, always downward.
     - The term is budgeted (0.09 V of the 0.50 V below reset), and two rows
       of the project's own hold it: the nominal residual within 0.1 mV at
       every corner, and its mean plus or minus three sigma within 0.25 mV
       over 20 samples.
     - benches/offset.sp, rows opamp_offset_residual and
       opamp_offset_residual_mc in ``signoff run signoff/gmci_pixel.toml``.
       tests/test_offset.py shows a source at the second stage's gate
       moving the residual by 3 mV / A1 in both states.
     - covered. Met after extraction at commit 9cef28a: -0.056 mV at
       ss_cold, ends -0.181 and +0.098 mV over 20 samples.
   * - 17
     - A sigma-only bound leaves the low side over budget
     - serious
     - With its negative mean, a design that just meets a sigma of 0.1 mV
       needs 0.521 to 0.527 V below reset at 1.62 V and C2 = 0.40 pF,
       against 0.50 V of room.
     - The Monte Carlo row bounds the mean and three sigma together, and the
       budget below reset is written out (0.40 + 0.09 + 0.01 V).
     - Row opamp_offset_residual_mc. The sizing tool's range bound.
     - covered for the op-amp (same run as finding 16). The sizing tool's
       bound is open (sizing tool, part 2).
   * - 18
     - 20 samples resolve a sigma bound loosely, and one seeding form does
       not repeat
     - moderate
     - A sigma measured from 20 samples lies between 0.73 and 1.26 of the
       true one in 90% of draws. ``set rndseed`` gave four different draws
       in four runs, and ``.option seed`` repeated exactly.
     - The row's bound lies below the budget's (0.25 against 0.3 mV), the
       PVT set repeats it with 60 samples, and the seed is signoff's
       (``.option seed=k`` for sample k).
     - Row opamp_offset_residual_mc60 in ``make pvt``. tests/test_offset.py
       runs the bench twice with one seed (one figure) and once with another
       (a second figure).
     - covered. The 60-sample row gives ends of -0.158 and +0.081 mV at
       commit 9cef28a. The 20-sample figure moved from -0.150 to -0.181 mV
       when a layout change renumbered the extracted devices.
   * - 19
     - ngspice's default gmin drains the floating integrating node
     - serious
     - Holding on C2 at ss, 1.62 V and -40 C drifts 5.9 uV per us with gmin
       1e-12 and 0.09 uV per us with 1e-15, which is 19 mV per sweep and
       5.9 mV per ms of hold.
     - Transient benches run with gmin at 1e-15 or below, and the schematic
       devices carry their diffusion areas and perimeters (as Magic extracts
       a shared strip, w x 0.145 um and w + 0.29 um per finger).
     - tests/test_gmin.py holds a floating node on 0.45 pF and an off switch
       drain for 100 us with the options of every transient bench in
       benches/ (0.37 uV of drift against a 10 uV bound) and shows that
       ngspice's default gmin drifts 211 uV. tests/test_design.py checks the
       diffusion geometry of every device.
     - covered for the toggle bench and the op-amp netlist. The droop and
       psi benches of the pixel are open (pixel benches).

5 Cases found with the new chopper
==================================

Two further cases were found while the new chopper was characterised. Each
concerns the pixel's range budget, which the sizing tool is to hold, so each
is carried under sizing:proof_cases until the tool exists.

.. list-table:: Cases found with the new chopper
   :header-rows: 1
   :widths: 4 14 36 30 16

   * - No.
     - Case
     - What was seen
     - Rule for the sizing tool
     - Pending row
   * - 5
     - The reversing offset steps the output every cycle
     - The part of the offset that the chopper reverses now includes the
       mirror's mismatch, 5.39 mV of sigma on the schematic over 20 seeds.
       Its pumped charge cancels over each pair of cycles, but within the
       pair the output stands one step of (C1 / C2) times that part away,
       about 24 mV per sigma with C1 = 2 pF and C2 = 0.45 pF.
     - One step at 3.5 sigma (about 85 mV) is added to the output-range
       bound on both sides of reset.
     - sizing:proof_cases
   * - 6
     - Input leakage at 125 C is far above the review's estimate
     - One nfet_01v8 0.5/0.15 drain of 0.0725 um2 and 0.79 um leaks 2.8 pA
       at 125 C at tt, ss and ff (an ngspice operating point of the lone
       device with drain and source at 0.65 V and gmin at 1e-15), about four
       times the 0.65 pA of finding 14. The op-amp's inn draws 11.3 pA, four such junctions (two
       on inn and two on the gate node that the closed switch joins to it).
       Through C2 that alone moves the output about 80 mV upward over a
       3.2 ms sweep on 0.45 pF.
     - The leakage of every junction on vm at the hottest corner, times the
       sweep, is added to the output-range bound (case 2 of section 3), and
       the droop estimate of finding 14 is redone with it.
     - sizing:proof_cases

6 Findings of the review of the pixel's benches
===============================================

A review ran the pixel's benches on the committed reference and on detector
cases the project had not seen, and found places where a figure came from
the bench or the solver rather than from the pixel. Its findings M2, M3, M7,
20 and 23 concern the benches. The work on them found the further cases N1 to
N7, and a reading of the tests found the gaps T1 to T7. Each is listed below
with the test or run that covers it. The figures are given in doc/pixel.rst,
sections 5 to 7.

.. list-table:: Findings of the review of the pixel's benches
   :header-rows: 1
   :widths: 4 12 9 27 25 24 12

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - M2
     - The harmonic bench measured its floor
     - serious
     - A weak-signal case's 2f outputs of 1.2 and 1.7 uV against 929 uV at f
       were reported as 19.4 dB because of the 100 uV floor. At ff_cold a
       0.5 us step read 32.1 dB where tighter settings reached the floor.
     - The amplitude is set from the sizing, so that the f response is a
       quarter of the predicted swing, and the maximum step is tau / 200.
     - harmonic row at the five corners; stand-in tests of the figure with
       unequal phases in both orders, at the floor and dead
       (tests/test_psi.py); the proof's f response against its prediction.
     - covered. ff_cold reads 61.6 dB and the least is 43.4 dB at ss_cold
       (N3).
   * - M3
     - A low Rd bent the capacity ramp
     - serious
     - A 50 Mohm detector took 7.9 nA of the 10 nA ramp and the span read
       0.6 mV. fast_bright's swing read 0.237 V against 0.613 V predicted.
     - The ramp bench drives node in from current sources with Cdet and
       without Rd, and its length follows the sized C2 and the run's supply.
     - ramp row at the five corners; stand-in tests (tests/test_ramp.py);
       the proof on fast_bright.
     - covered. fast_bright's ramp reads 0.684 V, and its swing misses the
       prediction as the other cases do (N6).
   * - M7
     - A start-up miss came from the kit's resistor model
     - moderate
     - At ff, 1.98 V, -40 C one trap step put 532 V on yz, where xhigh_po's
       body resistance turns negative. yz ran to 1.0 MV and the run read the
       full 210 us.
     - The start-up bench runs at reltol 1e-4, and every transient bench
       guards yz.
     - the start-up bench at ff_1v98_m40 (make pvt); the guard tests
       (tests/test_guard.py).
     - covered. The corner reads 10.23 us, and the old deck's run trips the
       guard (doc/ptat.rst, section 3.5).
   * - 20
     - Tighter psi numerics could overrun CI
     - serious
     - A rule of a tenth of the margin forces reltol 1e-5 on the psi bench,
       whose runs are most of CI's time, and the Monte Carlo uses the same
       deck.
     - The bound is a fifth of the margin. The Monte Carlo rows may keep
       looser settings if their own check allows, and CI's time is
       re-costed from measured runs.
     - studies/convergence.py (make convergence); doc/ci_budget.md.
     - covered. The psi bench keeps reltol 1e-4 with chgtol 1e-17 and
       trtol 1. The Monte Carlo rows run the same settings, because their
       refusal reads the background error too (N2).
   * - 23
     - The yz guard would fail after extraction
     - serious
     - Extraction keeps only labelled net names, so a measure of yz fails,
       or a harness that skips it never trips.
     - yz is labelled in the op-amp's layout. The guard records its least and
       greatest level and stops the deck when the vector is missing.
     - the toggle bench on the extracted op-amp at the five corners; the
       guard tests on every transient bench (tests/test_guard.py).
     - covered for the op-amp. The extracted netlist names yz, and toggle
       reads 0.51 to 1.16 V. The pixel has no layout yet.
   * - M1
     - The cause of ss_cold's rejection was misread
     - moderate
     - The notes put the 53.7 dB at ss_cold on the op-amp's tracking of the
       tau3 ramp. The switches set it: node in sits 90 uV above vref at the
       end of tau2 and n3 58 uV at the end of tau1, against 3 to 6 uV at tt.
     - The notes and the pending row are corrected. The psi bench prints the
       two drops. The design fix is the sizing's (plan, section 2.8).
     - psi bench's drop figures at the five corners; tau2 doubled at ss_cold
       reads 74.7 dB.
     - words corrected; the design fix is in section 7
   * - N1
     - The ramp's INL measured the op-amp's lag
     - serious
     - With a continuous ramp and no Rd, INL read 0.55% at ss_cold and 0.51%
       at ff_cold, past the 0.5% row, and 0.72% at 20 nA against 0.31% at
       10 nA (tt). The op-amp lags a moving output by about 63 ns, which the
       fit counted as nonlinearity.
     - The ramp current flows in steps and the output is read after a pause
       behind each.
     - ramp row at the five corners; a stand-in with a 100 ns lag reads the
       same capacity and an INL under 0.01% (tests/test_ramp.py).
     - covered. 0.0009 to 0.0024%.
   * - N2
     - The psi bench's background error followed the solver
     - serious
     - The error compares two outputs that differ by microvolts, and
       ngspice's default chgtol of 1e-14 C is 17 mV on C2. tt sample 19 read
       1.17% at reltol 1e-5 and was refused, and ff_cold read 0.33% with
       chgtol alone, against 0.005% and 0.017% converged.
     - chgtol 1e-17 and trtol 1, reltol 1e-4, tau / 100.
     - studies/convergence.py at tt, ss_cold, ff_cold and tt sample 19.
     - covered
   * - N3
     - The 2f figure at ss_cold is the background rejection
     - moderate
     - The sine's offset of its own amplitude is a background that the dark
       sweep does not hold. At ss_cold the offset alone reads -868 uV of the
       -921 uV 2f response, which puts the row at 43.4 dB.
     - None in the bench. The offset is a photocurrent's mean. The figure
       rises with the rejection (M1).
     - harmonic row at ss_cold.
     - met, printed
   * - N4
     - The expected f response was the window's magnitude
     - minor
     - The bench's sine starts at phase 0 with tau1 and collects the
       imaginary part of the base gain, 1.2% below the magnitude. A stand-in
       at the predicted eta and C2 read 148.9 mV against 150.8 mV.
     - The amplitude and the proof's prediction use the imaginary part.
     - tests/test_psi.py (stand-in at the predicted pixel);
       tests/test_proof.py (hand calculation).
     - covered
   * - N5
     - The yz guard passed a run without vdd
     - minor
     - Without v(vdd) the band could not be evaluated and the deck went on.
     - A missing vdd vector stops the deck as a missing yz does.
     - tests/test_guard.py
     - covered
   * - N6
     - The swing prediction misses the stepped ramp
     - moderate
     - The sizing predicts the swing from the sink's Vdsat, 0.603 V for the
       reference, and the stepped ramp reads 0.676 V (12%). All three cases
       miss the proof's 10% on the swing alone.
     - The swing comes from a DC sweep of the sized op-amp's output
       (section 8, finding M5).
     - tests/test_proof.py and tests/test_swing.py
     - covered. 0.679 V predicted against 0.674 V at tt.
   * - N7
     - The nulling resistor's model allows a second operating point
     - moderate
     - At ff, 1.62 V, -40 C of the full set, gmin stepping ended the eta
       bench's operating point with yz at 8e14 V, where the xhigh_po body
       resistance turns negative, and the transient stopped. The corner has
       no eta. Source stepping found the right point under sign-off but
       failed under the project's own runner at tt.
     - Open. A nulling resistor without that model region (high_po, as the
       PTAT uses, or a MOS resistor) removes the second solution; the guard
       makes such a run fail rather than pass.
     - make pvt's eta row at ff_1v62_m40.
     - not seen since the switches grew: ``make pvt`` at commits b0b10c8
       and 4a2889e
       reads 0.907 at ff_1v62_m40, with yz at 0.54 V. The model's second
       solution remains, and the guard fails a run that lands on it.
   * - T1
     - psi refusals were tested only for quit 1
     - minor
     - No stand-in crossed the 0.15 V range, the short-phase and no-signal
       refusals were never rendered, and one test checked its own helper.
     - Stand-in runs 2 mV each side of 0.15 V and 1.65 V, every refusal
       rendered with its message, the floor test on the runs.
     - tests/test_psi.py
     - covered
   * - T2
     - The harmonic figure ran on no stand-in
     - moderate
     - The larger 2f phase, the floor and the refusal were untested.
     - A gated stand-in with known 2f charges, in both orders, at and above
       the floor, dead, and the refusal without an f response.
     - tests/test_psi.py
     - covered
   * - T3
     - ramp_fit.py's inputs were partly untested
     - minor
     - A first row off 0 electrons, no folder and no SIGNOFF_DIR, a flat
       output through main, a missing ramp_down.txt.
     - One case each, failing with its message.
     - tests/test_ramp.py
     - covered
   * - T4
     - The proof's failures were untested
     - minor
     - The ProofError of a failed ramp fit, and ``gmci prove`` exiting 1 on
       a miss.
     - Both tested, and exit 0 when met.
     - tests/test_proof.py
     - covered
   * - T5
     - A gain test could not fail
     - minor
     - tests/test_sizing.py compared gain_db_least with the minimum that
       defines it.
     - The gain is worked out in the test from gm and gds of the tables at
       the sized operating point, within 1 dB at each corner.
     - tests/test_sizing.py
     - covered. 80.84 dB at ss_hot against 80.79 dB predicted.
   * - T6
     - Made-up kit names were not nokit
     - minor
     - nokit_nfet and nokit_po.
     - Both are nokit.
     - tests/test_design.py, tests/test_sizing.py
     - covered
   * - T7
     - CI did not check Python and ngspice
     - minor
     - An older python3 or ngspice failed late, after apt-get and pip.
     - .ci/run checks Python 3.11 or newer with venv and ensurepip, and
       ngspice 45, before it builds, and names what is missing.
     - tests/test_ci.py
     - covered


7 Findings on the sizing at the slow corner
===========================================

The same review found that the proof at tt hid a corner failure (M1), and a
fresh reader of the changed plan added findings 21, 22 and 24. The work on
them found the further cases S1 to S7. Each is listed below with the test or
run that covers it. The figures are from ``signoff run
signoff/gmci_pixel.toml`` on the schematic and from tests/test_proof.py, as
given in doc/pixel.rst, section 7, and doc/sizing.rst, sections 5.4 and 6.

.. list-table:: Findings on the sizing at the slow corner
   :header-rows: 1
   :widths: 4 12 9 27 25 24 12

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - M1
     - The proof at tt hid a corner failure
     - serious
     - A 6 nA, 40 kHz case with C2 pinned at 1.1 pF proved at tt and read
       39.4 dB at ss_cold. The reference read 53.0 dB at ss_cold against
       83.4 dB printed by the sizing, whose model held neither the switch
       drops nor the dump's settling.
     - The switch resistance is run in ngspice at each width, the rejection
       is predicted by the per-phase network of gmci.cycles at every corner,
       S1 to S3 grow until it reaches 50 dB (then the op-amp's current), and
       ``gmci prove`` runs the psi bench at tt and ss_cold.
     - tests/test_proof.py on the four committed cases at tt and ss_cold;
       the 20 samples at ss_cold (make slow-mc).
     - covered. The reference reads 85.1 dB at ss_cold with 1.0 um
       switches (``gmci prove``). The 6 nA case was refused naming
       timing.tau2_us until C2 grew for the dump (section 8), and it now
       reads 75.7 dB at ss_cold with C2 = 1.865 pF.
   * - 21
     - The budget below reset had no room for wider switches
     - serious
     - The switches' net injection and the leakage on vm at 125 C had no
       line in the room below the reset level.
     - Both lines are in C2's room at the switch width tried, and C2 grows
       to hold them.
     - the ramp's capacity at ss_hot; test_c2_from_the_one_sided_well_by_hand
       (tests/test_sizing.py); the sizing's need_below_v.
     - covered. C2 is 0.613 pF (0.588 before) and the leakage 18.2 pA.
   * - 22
     - The rejection refusal named the background
     - serious
     - In the linear regime the drops' error and N_b both scale with the
       background, and the 6 nA case has 1 us dead times.
     - The refusal names timing.tau2_us with the width and current reached,
       and background.current_na only where the dump's first rate of change
       exceeds the op-amp's slew rate.
     - test_slewing_dump_names_the_background_too, the refusals at 49.99 dB
       at a corner and with a weak switch, and
       test_rejection_refusal_gives_the_closest_trial (tests/test_sizing.py).
     - covered
   * - 24
     - A two-sided 3 dB agreement on rejection cannot be met
     - moderate
     - At tt the figure is the difference of two opposing terms.
     - The proof's check is one-sided: the bench at most 3 dB below the
       prediction. The model is held to a behavioural ngspice run of the
       switch table.
     - tests/test_proof.py (limits at 3 dB and 40 dB, both corners);
       tests/test_cycles.py (behavioural run, hand calculation of the step).
     - covered. The bench reads from 0.35 dB below to 9.0 dB above the
       prediction on the four cases. The behavioural run reads 72.9 dB at
       70 dB of gain, 1.1 dB under the 74 dB that the plan quoted (S7).
   * - S1
     - The switch resistance came from the wrong device
     - serious
     - The 2 um tables scaled to 0.5 um give 28 kohm at ss_cold, and the
       lone device is 57.6 kohm, because narrow devices are far weaker.
     - ngspice runs of each candidate width against the source level
       (gmci.operating).
     - test_switch_resistance_against_a_dc_run_of_the_switch_alone
       (tests/test_sizing.py).
     - covered
   * - S2
     - A weak switch under mismatch failed the slow corner
     - serious
     - With 0.5 um switches, 20 samples at ss_cold read 30.3 to 74.5 dB and
       three were under 40 dB. In sample 15 S1 nearly stopped conducting and
       node in ended tau2 30 mV above vref.
     - The sizing also holds the rejection at 50 dB with S1, S2, S3 or all
       three at exp(mean + 3.5 sigma) of log R from 64 mismatch instances.
     - the 20 samples at ss_cold (make slow-mc); the weak-switch refusal at
       49.99 dB (tests/test_sizing.py).
     - met on the schematic, 52.4 to 97.5 dB with 1.0 um switches (make
       slow-mc at commit 4a2889e). With the
       weak rule at 40 dB the sizing chose 0.75 um, whose least sample read
       42.8 dB against 43.8 dB predicted for the weak case, and the rule was
       raised to 50 dB. A study at 2 and 4 um read 67.1 and 71.4 dB for the
       least sample.
   * - S3
     - The layout drew only multiples of four pair fingers
     - serious
     - A sizing with two pair fingers failed DRC (via.2) and LVS, because
       half of each device in a row of odd fingers swaps its source and
       drain ends.
     - The generator refuses a finger count that is not a multiple of four,
       and the sizing offers 4 and 8 fingers.
     - tests/test_layout.py. An 8-finger pair passed DRC and LVS under
       ``signoff run --only drc,lvs``.
     - covered
   * - S4
     - The op-amp's AC run lost its operating point at 125 C
     - moderate
     - DC feedback through 1e12 ohm let inn's junction leakage pull the
       output to the rail at ss_hot.
     - DC feedback through 1 GH.
     - the sizing of the committed cases, whose responses are finite at the
       five corners.
     - covered
   * - S5
     - The 20-sample row at ss_cold cannot gate yet, nor fit in CI
     - moderate
     - Until the pixel is laid out a binding row fails on its missing
       extracted netlist, and the locked list of open items has no row for
       it. As a printed row in CI its 21 psi runs of about 100 s each took
       CI to 53.6 and 55.4 min of its 60 on two cores.
     - The 20 samples at ss_cold run outside CI (make slow-mc), and the
       proof's psi at ss_cold gates the nominal figure in CI.
     - doc/pvt/slow_mc.md
     - open until the pixel layout, when the row can gate and CI's budget
       is re-costed
   * - S6
     - The 2f figure at ff_hot followed the solver
     - moderate
     - With 0.75 um switches the harmonic row read 49.0 dB at ff_hot against
       63.6 dB with 0.5 um, from a phase-0 2f response of -611 uV, and ten
       times tighter settings read 63.4 dB, so the figure was the solver's.
     - The harmonic bench runs at chgtol 1e-17 and trtol 1, as the psi bench
       does. The same deck then reads 63.5 dB.
     - harmonic row at the five corners; the convergence study
       (make convergence).
     - covered. 61.6 to 64.7 dB.
   * - S7
     - The behavioural figure of the plan was not reproduced
     - minor
     - A behavioural run of the switch table at 70 dB of gain reads 72.9 dB,
       and the model 72.9 dB, against the 74 dB quoted.
     - None. The model holds the project's own behavioural run within 1 dB.
     - test_behavioural_run (tests/test_cycles.py).
     - listed


8 Findings on the sizing of new cases
=====================================

The review's runs on five cases that the tool had not seen found M4 to M6.
The work on them found the further cases P1 to P6. The figures are from the
sizing at commit e5c6d9c and ``gmci prove`` at commit 4a2889e, as given in
doc/sizing.rst, sections 5.2 and 6.

.. list-table:: Findings on the sizing of new cases
   :header-rows: 1
   :widths: 4 12 9 27 25 24 12

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - M4
     - The sizing refused a case that a larger C2 sizes, and named the wrong
       field
     - serious
     - A dump that needs 2.06 us where tau2 gives 2.0 us was refused, though
       C2 = 1.0 pF settles in 1.42 us. A 50 Hz case limited by the leakage
       over its sweep was refused naming detector.cdet_pf.
     - C2 is sized for the dump's settling and the zigzag as well as the
       room below the reset level, grows by 1.25 for the rejection, and then
       the op-amp's current rises. A refusal names the fields that take the
       largest part of the MiM, or the rejection's field, with the figure
       reached and needed and the sizes that came closest.
     - test_50_hz_case_is_refused_naming_the_frequency_and_m,
       test_committed_short_dump_is_sized,
       test_short_dump_grows_c2_to_settle_by_hand,
       test_area_refusal_names_the_largest_share (tests/test_sizing.py)
     - covered. slow_50hz is refused naming timing.f_khz and timing.m
       (22558 of 23922 um2 for the leakage), short_dump is sized with
       C2 = 0.636 pF and proven, bright_6na is sized with C2 = 1.865 pF.
   * - M5
     - Rd, the detector bias and the swing were predicted loosely
     - moderate
     - Rd and the bias were never used (a 50 Mohm case read its PSI gain
       6.7% low), and the swing from the sink's Vdsat read 0.05 to 0.065 V
       short on every case.
     - Vbias / Rd adds to the background, the PSI gain is read from the
       per-phase network with Rd, the eta bench's drain through Rd sets C1,
       and the swing comes from a DC sweep of the sized op-amp's output with
       the ramp bench's steps and criterion.
     - test_rd_drains_the_signal_by_hand (tests/test_sizing.py);
       test_swing_within_3_percent on five cases (tests/test_proof.py);
       tests/test_swing.py
     - covered. low_rd reads its PSI gain 1.9% from the prediction. The
       swing is within 0.61 to 1.03% on six cases, and within 1.1% at each
       sign-off corner for the reference.
   * - M6
     - The sizing overwrote the committed reference
     - moderate
     - A copy of reference.toml with one field changed rewrote
       design/reference/sizing.toml without a word.
     - ``gmci size`` writes build/NAME, only ``make reference-sizing``
       writes design/reference, and a name that stands for a sizing of
       another case file is refused.
     - test_copy_of_the_reference_is_refused,
       test_size_writes_under_build_and_leaves_design_alone,
       test_sizing_of_another_case_file_is_not_overwritten
       (tests/test_sizing.py)
     - covered
   * - P1
     - The 6 nA case reads 6.2 dB under its prediction at tt
     - moderate
     - With C2 = 1.865 pF the per-phase model predicts 86.27 dB at tt and
       the psi bench reads 80.05 dB, while at ss_cold the model is 15.9 dB
       pessimistic.
     - Not made. Traced on copies of the proof's tt deck: ten times tighter
       numerics read 80.04 dB, ideal S1 to S3 80.33 dB, and the op-amp
       replaced by the model's single pole 95.45 dB, which the model with
       the bench's Cp = 0 predicts within 0.5 dB. The common-mode change per
       cycle is the difference of the lag of vm at the end of tau3 and the
       dump's residual when S1 opens. The two-stage op-amp, whose output is
       not a stiff source once C2 pulls on it, settles the dump about twice
       as fast as the single pole (46 against 108 ns), so its residual no
       longer cancels the lag. The model needs the output as a second state
       (Cc and C2) or the residual from a transient of the real op-amp.
     - tests/test_proof.py, a strict expected failure with its figures
     - open (sizing:proof_cases)
   * - P2
     - The eta bench's drain through Rd was not counted
     - minor
     - At 1 Gohm the bench's 2.75 us hold loses 0.14% of the packet, and at
       50 Mohm 2.4%, which put low_rd's eta at the low MiM corner at 0.846.
     - C1 grows until the bench's eta holds 0.87 at the low MiM corner. The
       reference's C1 rose from 1.973 to 1.993 pF.
     - test_c1_from_eta_by_hand, test_eta_bench_packet_matches_the_template,
       test_low_rd_case_grows_c1_and_predicts_its_loss (tests/test_sizing.py)
     - covered
   * - P3
     - The dump's settling used the tables' GBW
     - moderate
     - The tables give 3.28 MHz at the least corner and ngspice 2.30 MHz, so
       the settling read 1.43 us for the reference where the measured figure
       gives 2.05 us.
     - The settling uses the least measured unity-gain frequency. The case
       that pinned C2 at 1.1 pF with 1 us dead times (bright_6na_c2) is now
       refused naming override.c2_pf and timing.tau2_us (1.36 us), though
       its psi bench had read 54.2 dB at ss_cold, because S3 stays closed
       through tau3 and the dump goes on settling there.
     - test_pinned_c2_that_misses_the_dump_names_the_override
       (tests/test_sizing.py)
     - covered. The bound may be stricter than the pixel needs.
   * - P4
     - Wider switches stood in for a larger C2
     - minor
     - When C2 was grown only in steps, a wider switch passed the dump's
       settling because its drain leakage raised C2, so 4 um switches were
       taken at tau2 = 1.6 us.
     - C2 is sized directly for the settling, so the switch width follows
       the drops alone (1.5 um at 1.6 us).
     - test_short_dump_grows_c2_to_settle_by_hand (tests/test_sizing.py)
     - covered
   * - P5
     - A C1 grown for Rd was counted as Cdet's share of the MiM
     - minor
     - A 20 Mohm detector with 2 V of bias was refused naming
       detector.cdet_pf, though its C1 was large because of Rd.
     - The part of C1 beyond its capacitive size counts as Rd's share, so
       that case is refused naming detector.bias_v and detector.rd_gohm
       (the zigzag of Vbias / Rd takes 1468 of 3294.5 um2).
     - test_c1_grown_for_rd_names_the_detector_resistance
       (tests/test_sizing.py)
     - covered
   * - P6
     - A refusal printed a limit it had met
     - minor
     - Rounded to whole um2, an area of 2800.4 um2 printed as 2800 against
       2800, and a rejection of 49.99 dB as 50.0 dB against 50.
     - The area prints one decimal and the rejection two.
     - test_weak_switch_just_inside_and_past_50_db (tests/test_sizing.py)
     - covered

