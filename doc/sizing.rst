=================
gmci sizing tool
=================

1 Design
========

The sizing tool turns a detector and background case into the sized pixel.
The modules below are in place. The proof of the sizing in ngspice on the three
cases follows them (signoff/pending, rows ``sizing:proof_*``).

.. list-table::
   :header-rows: 1

   * - module
     - reads
     - gives
   * - gmci.gmid
     - ngspice DC sweeps of nfet_01v8 and pfet_01v8 with the combined
       sky130.lib.spice
     - gm/ID tables per device and sign-off corner, and the mismatch sigma
       of Vgs, cached under build/gmid
   * - gmci.cases
     - a case file in TOML
     - a checked case, or an error that names the field
   * - gmci.theory
     - timing and pixel figures
     - the equations of the GMCI thesis, chapter 2 and section 3.3, and a
       per-cycle model of the pixel
   * - gmci.passives
     - ngspice runs of cap_mim_m3_1, the poly resistors and the PTAT's PNP
       pair
     - MiM capacitance per area and its side growth, resistance per um and
       heads, and dVbe of the pair, at each res and cap corner
   * - gmci.sizing
     - a case, the tables, the passives and the theory
     - design/CASE/sizing.toml with every device, vref and the predicted
       figures, or a refusal that names the limiting field

The commands below use them. Each exits with status 2 and a message that
names the field, file or argument at fault.

.. list-table::
   :header-rows: 1

   * - command
     - what it does
   * - ``gmci tables [--jobs N] [--force]``
     - builds the tables that are missing or out of date, and prints each
       file's time and the wall time
   * - ``gmci size CASE``
     - sizes the pixel for a case and writes design/NAME/sizing.toml
   * - ``gmci case new NAME OPTIONS``
     - writes a case file, with the command line that regenerates it in its
       first lines, after checking it
   * - ``gmci windows CASE``
     - writes build/CASE/windows.png and prints the responses at f, 2f
       and 3f

2 gm/ID tables
==============

2.1 Sweeps
----------

Each device is swept at the process and temperature of the five sign-off
corners, which gmci.gmid reads from signoff/gmci_pixel.limits.toml. One deck
holds one device at one corner, with an instance of every length on the same
nodes, and runs a nested DC sweep of Vgs and Vds at every Vsb. The grid is
given below. A PMOS device is swept with negative voltages and stored as
magnitudes, so both devices read alike.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 3 and 4 um, at W = 2 um
       and one finger
   * - Vgs
     - 0 to 1.98 V in 20 mV steps
   * - Vds
     - 30 mV to 1.98 V in 30 mV steps
   * - Vsb
     - 0 to 1.98 V in 0.33 V steps

Every point stores ID, gm, gds, gmbs, Vdsat, Vth, Cgg, Cgs and Cgd from the
BSIM4 operating point. ngspice writes them to binary raw files, and the
reader checks that each file holds the expected Vgs by Vds grid point for
point. The lookup gives ID/W, gm/ID, gm/gds, gm/W, gds/W, Vdsat, Vth and
Cgg/W, Cgs/W and Cgd/W, where Cgs and Cgd are the transcapacitances
-dQg/dVs and -dQg/dVd, positive in normal operation.

A lookup interpolates linearly in L, Vsb, Vds and Vgs. A value outside the
swept range of any axis, or not finite, is an error that names the axis and
the range. ``Table.vgs_at`` inverts gm/ID along Vgs and takes the least Vgs
above the weak-inversion peak. The pfet_01v8 model has a hump near
threshold, where gm/ID stays at 17.4 1/V from 0.84 to 0.92 V at tt and
L = 1 um, so a gm/ID in that band has more than one Vgs. A gm/ID above the
peak or below the least value of the curve is an error.

2.2 Mismatch
------------

The mismatch sigma of Vgs comes from the tt_mm section at 27 C with
``.option seed=1``. Each deck holds one length, and 128 diode-connected
instances at each of four current densities (0.002, 0.01, 0.1 and 1 uA/um),
each with its own draw. The least density covers an input pair of 32 um at
0.125 uA. One length a deck keeps the set-up short, because
ngspice's set-up time grows faster than the count of mismatch instances
(2,112 instances in one deck took 110 s, 192 took 2 s). ``Mismatch.sigma_vgs``
interpolates in L and in the logarithm of the density, and carries the sigma
to another width by Pelgrom's 1/sqrt(W).

The sigma of one device at 0.1 uA/um and W = 2 um is given below, from the
tables of ``gmci tables`` at commit 8ad4cfe.

.. list-table::
   :header-rows: 1

   * - L (um)
     - 0.15
     - 0.25
     - 0.5
     - 1
     - 2
     - 4
   * - nfet_01v8 (mV)
     - 11.04
     - 7.18
     - 4.39
     - 2.86
     - 1.95
     - 1.35
   * - pfet_01v8 (mV)
     - 9.04
     - 8.12
     - 6.00
     - 4.27
     - 3.05
     - 2.17

Times sqrt(W L), these give about 4 mV um for nfet_01v8 and 6 mV um for
pfet_01v8 at L of 1 um and above. A draw of 128 instances resolves a sigma to
about 6%, and the draws of the earlier three-density grid (same seed, other
instances) read 2.58 and 3.86 mV at L = 1 um.

2.3 Figures at one length
-------------------------

The table below gives the devices at L = 1 um and Vds = 0.9 V, printed at
commit f9654b9 by the lines below, which read the cached tables.

.. code-block:: python

   from gmci import gmid
   table = gmid.load(device, corner)
   table.vgs_at(15, 1.0, 0.9), table.at_gmid("id_w", 15, 1.0, 0.9)

.. list-table::
   :header-rows: 1

   * - device
     - corner
     - peak gm/ID (1/V)
     - Vgs at gm/ID = 15 (V)
     - ID/W at gm/ID = 15 (nA/um)
     - gm/gds at gm/ID = 15
   * - nfet_01v8
     - tt
     - 28.5
     - 0.680
     - 1450
     - 158
   * - nfet_01v8
     - ss_cold
     - 36.8
     - 0.766
     - 2330
     - 156
   * - nfet_01v8
     - ss_hot
     - 21.5
     - 0.600
     - 673
     - 156
   * - pfet_01v8
     - tt
     - 31.3
     - 1.034
     - 280
     - 498
   * - pfet_01v8
     - ss_cold
     - 40.2
     - 1.196
     - 535
     - 507
   * - pfet_01v8
     - ss_hot
     - 23.5
     - 0.706
     - 22.9
     - 469

At ss_hot the pfet_01v8 curve dips to 15 1/V inside the hump, so the first
crossing lies at a tenth of the current density of the other corners. The
sizing must read gm/ID targets of PMOS devices with that in mind.

2.4 Checks
----------

tests/test_gmid.py holds the tables to the following.

.. list-table::
   :header-rows: 1

   * - check
     - tolerance
   * - one grid point of each device (nfet_01v8 at ff_cold, pfet_01v8 at
       ss_hot) against a direct ngspice operating point: ID/W, gm/ID, gm/gds,
       Vdsat, Cgg/W and Cgs/W
     - 1%
   * - gm/ID below threshold against 1/(n Vt) with n from 1.1 to 1.6
     - the band
   * - gm/ID below threshold at ss_cold over ss_hot against the ratio of
       absolute temperatures, 1.708
     - 5%
   * - gm and gds against the slopes of the tabled current over Vgs and Vds
     - 2%
   * - Cgg against the gate current of an AC run at 1 kHz
     - 2%
   * - the sigma of Vgs against 100 pairs drawn with another seed,
       sigma(dVgs) / sqrt(2)
     - 0.75 to 1.33
   * - the sigma at L = 0.5 and 2 um against Pelgrom's factor of 2
     - 25%

The same file checks that a lookup just outside each axis fails while the
end points pass, and that a damaged raw file, a swapped grid, a damaged table
file, a damaged limits file and the unknown names nokit fail.

2.5 Build time
--------------

The tables are 32 ngspice runs: ten sweep decks of about 8 to 9 s each and 22
mismatch decks of about 7 s each on one thread. ``gmci tables`` runs them on
the free cores, one thread each, and skips a table whose deck and model files
are unchanged. The measured times are in doc/ci_budget.md.

3 Cases
=======

3.1 File
--------

A case is a TOML file with the sections below. Units are part of the key
names. ``gmci case new`` writes it from options, one a field, and puts the
command line that regenerates it in its first lines.

.. list-table::
   :header-rows: 1

   * - section
     - keys
   * - case
     - name, mode (psi or gi), chopper (true or false)
   * - detector
     - cdet_pf, rd_gohm, bias_v (vsub above vref)
   * - signal
     - current_pa, direction (into or out of node in), shape (square or sine)
   * - background
     - current_na, direction
   * - timing
     - f_khz, and either tau1_us to tau4_us, or duty and dead_us, then m and n
   * - override
     - optional pinned sizes, each as ``{ value = ..., reason = "..." }``,
       from c1_pf, c2_pf, cc_pf, cp_ff, vref_v and ibias_ua

In the duty form, duty is delta = tau1 / (tau1 + tau3) (GMCI thesis,
equation 2.57) and dead_us sets tau2 = tau4, so tau1 + tau3 = 1/f - 2 dead.
The direction carries the sign of a current, so a negative current is an
error, and a zero current is a dark case.

3.2 Checks
----------

A case is refused, with nothing written, when a field is missing, unknown,
negative, not finite or of the wrong type, and when its fields disagree:
- both timing forms or neither;
- tau1 to tau4 off 1/f by more than 1e-6 of the period;
- a dead time of half a period or more, or a tau2 or tau4 of zero, because
  C1 is dumped in tau2 and reset in tau4;
- an odd m with the chopper, which cancels the offset pump over pairs of
  cycles;
- tau1 different from tau3 in PSI, and a GI case with both tau1 and tau3
  open;
- an override without a reason, with an unknown key or with a value that is
  not a positive number.

3.3 Committed cases
-------------------

The three cases in tests/cases were written by ``gmci case new``. Every sweep
takes 3.2 ms, so the pixel benches can simulate them.

.. list-table::
   :header-rows: 1

   * - case
     - f
     - tau1 = tau3
     - tau2 = tau4
     - m
     - n
     - signal
     - background
     - Cdet
     - Rd
   * - reference
     - 20 kHz
     - 22.5 us
     - 2.5 us
     - 64
     - 1
     - 20 pA
     - 1 nA
     - 0.2 pF
     - 1 Gohm
   * - fast_bright
     - 40 kHz
     - 10.5 us
     - 2 us
     - 128
     - 1
     - 50 pA
     - 4 nA
     - 0.1 pF
     - 0.2 Gohm
   * - slow_dim
     - 5 kHz
     - 95 us
     - 5 us
     - 16
     - 4
     - 5 pA
     - 0.1 nA
     - 0.5 pF
     - 10 Gohm

All three are PSI with the chopper, with a square signal and the background
flowing into node in, and the detector biased 0.1 V above vref. The current
that this bias drives through Rd is not added to the background. The sizing
must add it.

4 Theory
========

4.1 Equations
-------------

gmci.theory implements the following from the GMCI thesis, in SI units.

.. list-table::
   :header-rows: 1

   * - figure
     - equations
   * - demodulation function D(t) and its Fourier transform
     - 2.18 to 2.25
   * - base gain G_C, H_S, H_A and G_GMCI, windows T_C, T_S, T_A, T_GMCI
     - 2.32 to 2.39
   * - bandwidths of the summation, the averaging and the PSI lobes
     - 2.42, 2.43, 2.82
   * - GI and PSI windows, the ideal PSI window and the odd-harmonic peaks
     - 2.67, 2.76, 2.79, 2.81
   * - SNR, maximum integration time, maximum SNR, dynamic range, minimum
       signal, minimum flux and NEdT
     - 2.54 to 2.63, 2.69 to 2.72, 2.83 to 2.86
   * - injection efficiency, worst offset (Vdd - Vss) / (2 A0), leak per
       cycle, output after m cycles and the differential output
     - 3.1, 3.22, 3.23, 3.27
   * - rms after averaging n sweeps
     - rms / sqrt(n)

The printed equations were followed, except where they disagree with their
own derivation.
- 3.23b and 3.26 leave out the factor A0 on the offset term. The code
  implements 3.23a, with the start voltage A0 V_offset.
- 3.20 and 3.21 halve the per-cycle step of a signal that is added in one
  window and subtracted in the other. The code takes the step as the net
  charge of the cycle over C1 + Cdet + Cp, which keeps the recursion of 3.22
  consistent.
- 2.72 and 2.86 are the large-nN_sat forms of 2.61. The code gives the exact
  forms, I_b / (sqrt(n N_sat) - 1) and I_b / (n N_sat - 1).
- 2.74 and 2.88 print F and e where the contrast belongs. The code
  implements 2.63 instead.

4.2 Per-cycle model
-------------------

The per-cycle model follows the switch table of the pixel phase by phase,
with charge conserved on the virtual-ground node, and the op-amp setting
vm = vref + Vos - (vout - vref) / A0. In tau1 node in charges C1 + Cdet + Cp.
In tau2 C1 is dumped into C2, which reproduces equation 3.16 exactly, and in
tau3 the input charge flows through C1 into C2, which reproduces 3.8 with the
time constant of 3.7. In tau4 C1 is reset and, with the chopper, Vos reverses.
Rd is not modelled. The background rejection is taken exactly as the
specification defines it, from sweeps A and B with and without the
background, and the 100 uV floor is an option.

The figures below were computed by gmci.theory at commit f9654b9, with
C1 = 2 pF, C2 = 0.45 pF, Cdet = 0.2 pF, Cp = 60 fF and the reference timing.
tests/test_theory.py checks each of them against its own tolerance.

.. list-table::
   :header-rows: 1

   * - figure
     - A0 = 60 dB
     - A0 = 70 dB
   * - background rejection
     - 60.18 dB
     - 70.16 dB
   * - signal compression after 64 cycles (3.23)
     - 0.872
     - 0.957
   * - offset pump of 1 mV over one sweep, no chopper
     -
     - 271.7 mV
   * - the same with the chopper
     -
     - -0.19 mV

The leading term of the model's rejection is 20 log10(4 A0 C2 / (eta C1)),
0.15 dB above A0 in dB. This is neither the "about 65 dB" of the plan's
budget nor the 74 dB of its behavioural run at 70 dB, and the PSI bench will
settle it. With the op-amp's least extracted gain, 81.31 dB at ss_hot
(doc/opamp.rst), the model gives 81.46 dB of rejection and a compression of
0.988 (run of the same lines at commit f9654b9).

4.3 Windows
-----------

``gmci windows CASE`` plots T_GMCI C, the charge gain in seconds, so that no
capacitor size is needed, from DC to 6.2 f with f, 3f and 5f marked. The
responses below were printed at commit f9654b9. The 2f response of a PSI case
is zero, because tau1 + tau2 = tau / 2 in every committed case. The 3f
response stays below the 1/3 of equation 2.81, which holds only without dead
time.

.. list-table::
   :header-rows: 1

   * - case
     - f (ms)
     - 2f
     - 3f (ms)
     - 3f relative to f
   * - reference
     - 2.0121
     - 0
     - 0.6051
     - -10.44 dB
   * - fast_bright
     - 1.9732
     - 0
     - 0.4950
     - -12.01 dB
   * - slow_dim
     - 2.0309
     - 0
     - 0.6603
     - -9.76 dB

4.4 Listed misses
-----------------

Five cases of tests/test_theory.py are strict expected failures, kept as
listed misses.
- The model against 3.23 with 22.5 fC added and subtracted each cycle reads
  18% (60 dB) and 5.7% (70 dB) below it (two cases). Equation 3.23 takes
  the gain of both paths as C1/C2, so it leaves out the difference between
  the add and subtract paths, which is the common-mode error that the
  rejection measures.
- The model's offset pump is 0.2% below the compression of 3.23 at 70 dB,
  against a test bound of 0.1%, because each dump moves
  C1 / (C2 + (C1 + C2) / A0) rather than C1 / C2.
- The rejection of a sine signal is 6.02 dB above that of a square, not
  within 1 dB. N_s counts the add windows alone, while a bipolar sine also
  adds through the subtract window.
- At A0 = -40 dB the model reads 11 dB of rejection, not below 0 dB,
  because G_b falls together with G_s. This is below the 40 dB row.

5 Sizing
========

5.1 Procedure
-------------

``gmci size CASE`` sizes the pixel in the order below and writes
design/NAME/sizing.toml, whose first lines name the command and the case
file. A bound that cannot be met stops the tool with a message that names the
case field that limits it, and nothing is written.

1. C1 is set for eta = 0.87 at the low MiM corner, which leaves 0.02 over the
   0.85 row for Cp (60 fF, an estimate until the pixel is laid out). C1 is
   drawn as the fewest square units of at most 30 um a side.
2. The highest vref on a 10 mV grid is found at which the widest S1 and S2
   in series still reset C1 to 0.1% within tau4, checked 50 mV above vref at
   every corner, with each switch's source at vref.
3. The op-amp is chosen among 432 candidates: pair of 4 or 8 fingers of 4 um
   at L = 0.5, 1 or 2 um, PMOS units of 2 um at L = 0.5, 1 or 2 um, NMOS
   mirrors at L = 1, 2 or 4 um, a sink of 2 or 4 units with the second stage
   at twice that (so y sits at the load's level), and a bias current of 0.25
   to 1 uA at 27 C. Each is taken through the tables at every corner with its
   PTAT current. It must give 66 dB, a GBW of 2.5 MHz with the second pole
   3 times above it, a non-reversing offset within 0.245 mV at 3.5 sigma
   (the bound of opamp_offset_residual_mc, 0.25 mV for the mean and 3 sigma,
   less the measured mean of about 0.04 mV, carried to 3.5 sigma), and a
   least vref within the ceiling of step 2. Of those, the one with the least
   supply current is taken, and among equals the one with the least area:
   gates at 8 um2 of cell per um2, Cc, and the share of C2 that its offsets
   take. Cc is set by the second pole, and Rz puts the nulling zero at 1.3
   times the highest GBW. These two ratios are those of the first op-amp.
4. vref is the least on the grid that keeps the tail 50 mV above its Vdsat
   at every corner.
5. S1, S2 and S3 take the narrowest of 0.5, 0.75, 1, 1.5, 2, 3 and 4 um
   (L = 0.15 um) whose predicted rejection (section 5.4) reaches 50 dB at
   every corner, also with S1, S2, S3 or all three 3.5 sigma weak under
   mismatch, and which resets C1 in tau4. Where none does, the op-amp's bias current steps up
   within the supply bound, and a case that still misses is refused naming
   timing.tau2_us with the width and current reached (and
   background.current_na as well where the dump slews). Steps 6 and 7 are
   repeated for each width.
6. The leakage that vm draws at the 125 C corners is run in ngspice: the
   sized op-amp at unity gain with the drains of S3 (at its width) and S4 on
   vm.
7. C2 is set by the room below the reset level, vref - 0.15 V, at the low
   MiM corner. It holds the 1e6-electron well, the leakage over one sweep,
   0.125 fC per chopper toggle pair, the net turn-off charge of S2 and S3
   (0.06 fC per cycle at 0.5 um, in proportion to the width), and, in
   proportion to C1/C2, m times
   the non-reversing offset (3.5 sigma plus the mean) and one step of the
   reversing offset at 3.5 sigma. A background that flows out of node in adds
   its zigzag on this side.
8. Above the reset level the well, the leakage, the reversing step and, for a
   background into node in, the zigzag eta I_b tau1 / C2 must fit below
   VDD - 0.15 V at 1.62 V. A case past it is refused naming
   background.current_na and timing.tau1_us.
9. C1, C2 and Cc must fit in 2,800 um2 of MiM (refused naming
   detector.cdet_pf), the dump must settle to 0.1% in tau2 with the feedback
   factor C2/(C1 + C2) at the least GBW (timing.tau2_us), and the supply
   current must stay within 5.5 uA at tt and 12 uA at every corner with the
   PTAT spread of the high_po resistor (override.ibias_ua).
10. The PTAT keeps the devices of doc/ptat.rst, and its resistor is set to
   dVbe / ibias, with dVbe of the PNP pair read from the model at 0.5 uA and
   27 C (56.25 mV).

5.2 Results
-----------

The table below was printed by gmci.sizing on the three committed cases and
on bright_6na_c2 (section 6) at commit 190e50f. The reference's file is
design/reference/sizing.toml, and a test checks that the tool writes it byte
for byte.

.. list-table::
   :header-rows: 1

   * - figure
     - reference
     - fast_bright
     - slow_dim
     - bright_6na_c2
   * - op-amp pair (fingers x W/L, um)
     - 4 x 4/0.5
     - 4 x 4/0.5
     - 4 x 4/0.5
     - 4 x 4/0.5
   * - vref (V)
     - 0.68
     - 0.68
     - 0.68
     - 0.68
   * - S1 to S3 width (um, L = 0.15)
     - 1
     - 0.75
     - 1
     - 3
   * - C1 (pF, nominal)
     - 1.973
     - 1.213
     - 4.242
     - 1.973
   * - C2 (pF, nominal)
     - 0.613
     - 0.617
     - 0.632
     - 1.100
   * - eta at the low MiM corner
     - 0.870
     - 0.870
     - 0.870
     - 0.870
   * - op-amp gain, least (dB)
     - 80.8
     - 80.8
     - 80.8
     - 80.8
   * - GBW from the tables, least (MHz)
     - 3.28
     - 3.28
     - 3.28
     - 3.28
   * - GBW from ngspice at ss_cold (MHz)
     - 2.30
     - 2.30
     - 2.30
     - 2.30
   * - PSI gain (uV per signal electron)
     - 0.457
     - 0.454
     - 0.445
     - 0.256
   * - room below reset (V)
     - 0.53
     - 0.53
     - 0.53
     - 0.53
   * - zigzag (mV)
     - 31.9
     - 59.3
     - 13.1
     - 54.6
   * - leakage on vm at 125 C (pA)
     - 18.2
     - 17.4
     - 18.2
     - 24.2
   * - rejection at tt / ss_cold (dB)
     - 75.5 / 85.4
     - 70.0 / 71.6
     - 78.5 / 75.8
     - 69.1 / 51.3
   * - rejection, least corner (dB)
     - 75.5 (tt)
     - 68.7 (ff_cold)
     - 75.8 (ss_cold)
     - 51.3 (ss_cold)
   * - rejection, weak switch (dB)
     - 56.9 (ss_cold)
     - 52.0 (ss_cold)
     - 56.6 (ss_cold)
     - 50.0 (ss_cold)
   * - drops at the least corner, n3 / in tau2 / in tau4 (uV)
     - 2.4 / 2.7 / 2.7
     - 5.7 / 6.5 / 6.5
     - 1.7 / 2.1 / 1.9
     - 18.4 / 34.4 / 20.5
   * - dump settling to 0.1% (us)
     - 1.43
     - 1.01
     - 2.62
     - 0.95
   * - MiM area (um2)
     - 1418
     - 1046
     - 2551
     - 1660
   * - supply current at tt / ss_hot (uA)
     - 4.25 / 6.23
     - 4.25 / 6.23
     - 4.25 / 6.23
     - 4.25 / 6.23

The switches, the leakage of their drains on vm and their injection set C2
at 0.61 to 0.63 pF where the background is moderate. The reference's S1 to
S3 grew from 0.5 to 1.0 um, which raised C2 from 0.588 to 0.613 pF and the
leakage on vm at 125 C from 16.9 to 18.2 pA (S4 is now counted at its own
0.42/0.5 um). The op-amp of every case is the first one's topology with a
pair of 4 x 4/0.5 um. Its unity-gain frequency in ngspice at ss_cold,
2.30 MHz with the corner's PTAT current, is 30% below the least of the
tables' figures, and the rejection model uses the ngspice figure.

5.3 Against the benches
-----------------------

tests/test_sizing.py runs the reference's benches on the schematic and holds
the predictions within 10%. The figures below are from those runs at commit
8ad4cfe.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
   * - supply current, tt (supply bench)
     - 4.25 uA
     - 4.24 uA
   * - op-amp gain, tt (loopgain bench)
     - 82.79 dB
     - 82.43 dB
   * - op-amp gain, ss_hot (loopgain bench)
     - 80.79 dB
     - 80.66 dB

The same file holds C1 and C2 to hand calculations, and checks a refusal just
past each of the eta area, the zigzag and the dump bounds with a case just
inside that is sized. It also sizes the reference and fast_bright into a
temporary folder and shows that the second case leaves every file of the
reference unchanged (design review, finding 8).

The phase margin that the tool prints is an estimate from the second pole,
the nulling zero, the pole of Rz with the stage's gate and the mirror's
pole-zero pair, and it reads high: 93.6 deg least for the reference, against
73.9 deg from the extracted loopgain bench at ss_hot. A first set of ratios
(second pole 2.5 times GBW, zero on the second pole) gave 56.7 deg after
extraction, which the estimate did not show, so the tool keeps the ratios of
the first op-amp.

5.4 Switches and the rejection at the slow corner
-------------------------------------------------

The background flows through a closed switch in every phase. At ss, 1.62 V
and -40 C a 0.5/0.15 um switch with its source at 0.68 V is 57.6 kohm, not
the 28 kohm that the 2 um tables give when scaled to its width, so the
switch resistance is run in ngspice at each candidate width
(gmci.operating): a DC sweep of the source level with the gate at VDD and
the body at vss, so the body effect at vref is included. A second run per
corner and vref puts 64 instances of each width in the corner's mismatch
section (seed 1), and a weak switch is taken as exp(mean + 3.5 sigma) of
log R. At ss_cold and 0.68 V the weak 1 um switch is 47.6 kohm against
17.0 kohm typical, and a second draw of 64 instances (seed 2) lands within
25% of it (tests/test_operating.py). The weak switch is held to the same
50 dB as the typical one. A first version held it to the row's 40 dB, which
gave 0.75 um switches for the reference, and its least sample at ss_cold
read 42.8 dB, with S1 of sample 15 far weaker than the rest. With 1 um the
least sample reads 52.8 dB (``make slow-mc`` at commit 8a1093e).

The rejection is predicted by gmci.cycles, a linear network of the pixel
solved phase by phase with the matrix exponential: node in with Cdet, Cp and
Rd to the detector bias, C1 to n3, C2 from vm to out, S1 to S4 as
resistors, and the op-amp as a single pole with the DC gain and the
unity-gain frequency of the sized op-amp. These two are read at each corner
from an ngspice AC run of its netlist, open loop with DC feedback through
1 GH, at the corner's PTAT current, where the loop falls as 1/f (30 to
300 kHz). The phases follow the psi bench, with 0.2 us gaps, a square signal
in tau1 or tau3, and the bench's definition of the rejection and its floor.
The model therefore carries the drops that the background leaves across S2
at the end of tau1 and across S1 at the ends of tau2 and tau4, and the
dump's settling through S1, S3 and the op-amp.

With every phase settled the drops cancel, except for the per-cycle step
-(C1/C2) eta (1 - eta) I (R2 - R3), because the drop I R1 stands at the end
of both tau2 and tau4. What is left at the slow corner is the dump that has
not settled when S1 opens: node in still sits above its drop and n3 below
vm. In the linear regime this error and N_b both scale with the background,
so the rejection does not depend on it, and the dead time is the case's
lever.

The model was checked as follows (tests/test_cycles.py).

.. list-table::
   :header-rows: 1

   * - check
     - model
     - second figure
   * - per-cycle step, only S2 at 57.6 kohm, 1 nA
     - -19.79 uV
     - -19.88 uV by hand
   * - per-cycle step, only S3 at 57.6 kohm
     - +19.98 uV
     - +19.88 uV by hand
   * - behavioural ngspice run, 100 ohm switches, 70 dB, 100 MHz
     - 72.93 dB
     - 72.91 dB
   * - behavioural ngspice run, 57.6 kohm, 82.2 dB, 2.53 MHz, high MiM
     - 54.09 dB
     - 54.17 dB

The behavioural run at 70 dB reads 72.9 dB, not the 74 dB quoted for the
plan's behavioural run, whose sizes are not recorded. The leading term
20 log10(4 A0 C2 / (eta C1)) of section 4.2 gives 72.6 dB for the same
sizes.

6 Proof
=======

``gmci prove CASE`` sizes the case in a temporary folder, renders its three
cells and its eta, psi, ramp and harmonic benches there, runs them on the
schematic at tt and the psi bench again at ss_cold with that corner's
passives (two ngspice runs at once), and prints each prediction against its
simulation. It exits with status 1 when a pair differs by more than 10%, when
the harmonic bench puts the 2f output less than 30 dB below the f output, or
when the rejection at either corner is under 40 dB or more than 3 dB below
its prediction. A prediction may be pessimistic by any amount, because at tt
the figure is the difference of two opposing terms (design review,
finding 24). Nothing under design/ or build/ is touched. The f and 2f
responses of a 16-cycle sweep are also predicted from the transmission window
(GMCI thesis, equations 2.29 and 2.36) and printed.

The table below is from ``gmci prove`` on each case at commit 190e50f.
bright_6na_c2 is the 6 nA, 40 kHz case of the review (1 us dead times) with
C2 pinned at 1.1 pF. Without the pin (bright_6na) it is refused naming
timing.tau2_us: with 4 um switches and 0.5 uA of bias, the most that the
supply bound allows, it reaches 38.1 dB at ss_cold.

.. list-table::
   :header-rows: 1

   * - figure
     - reference
     - fast_bright
     - slow_dim
     - bright_6na_c2
   * - S1 to S3 (um)
     - 1.0
     - 0.75
     - 1.0
     - 3.0
   * - eta, predicted / simulated
     - 0.884 / 0.907
     - 0.883 / 0.914
     - 0.883 / 0.894
     - 0.884 / 0.906
   * - PSI gain (uV/e), predicted / simulated
     - 0.457 / 0.467
     - 0.454 / 0.464
     - 0.445 / 0.451
     - 0.256 / 0.262
   * - swing below reset (V), predicted / simulated
     - 0.603 / 0.674 (miss)
     - 0.603 / 0.673 (miss)
     - 0.603 / 0.673 (miss)
     - 0.603 / 0.674 (miss)
   * - 2f below f, harmonic bench (dB)
     - 62.1
     - 61.0
     - 63.6
     - 61.5
   * - rejection at tt (dB), predicted / simulated
     - 75.50 / 77.91
     - 69.97 / 72.75
     - 78.54 / 78.64
     - 69.14 / 78.19
   * - rejection at ss_cold (dB), predicted / simulated
     - 85.41 / 85.06
     - 71.60 / 75.44
     - 75.79 / 77.71
     - 51.29 / 54.18

The bench reads from 0.35 dB below to 9.0 dB above the prediction, so the
one-sided check holds on every case with 2.65 dB to spare. The most
pessimistic figure, 9.0 dB for bright_6na_c2 at tt, comes with 3 um switches,
where the op-amp's single pole is all that limits the dump.

The predicted swing reaches the sink's Vdsat from the tables, while the
sizing keeps 0.15 V from the rail as its design room, and the stepped ramp
reads 11 to 12% more on every case. The swing is a listed miss
(signoff/pending, sizing:proof_cases), to be predicted from a DC sweep of
the sized op-amp's output.

The slow case's psi bench also runs at ss, 1.62 V, 125 C with res and cap
low (design review, section 3, case 2), where the leakage on vm is largest.
Its PSI gain reads 0.515 uV/e against 0.509 predicted for that corner's MiM,
and the output stays between 0.681 and 0.814 V.
