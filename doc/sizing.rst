=================
gmci sizing tool
=================

1 Design
========

The sizing tool turns a detector and background case into the sized pixel.
The modules below are in place, and each is used only by the ones after it.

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
   * - gmci.technology
     - the sign-off corners, the tables and the passives
     - the technology that the sizing sees, with the PTAT's spread
   * - gmci.operating
     - ngspice runs of the switches and the sized op-amp
     - switch resistance and its mismatch spread, the op-amp's gain,
       unity-gain frequency and DC transfer, and the leakage on vm
   * - gmci.cycles
     - the pixel as a linear network
     - the rejection, the drops and the PSI gain as the psi bench measures
       them
   * - gmci.opamp, gmci.ptat
     - the technology
     - the op-amp among its candidates, the PTAT's resistor and the supply
   * - gmci.pixel
     - a case, the op-amp and the runs
     - C1, C2, the switches and their checks, and the refusal's fields
   * - gmci.swing
     - the op-amp's DC transfer
     - the one-sided swing as the ramp bench reads it
   * - gmci.sizing, gmci.sizing_file
     - all of the above
     - the search, the predicted figures and build/NAME/sizing.toml, or a
       refusal that names the limiting field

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
     - sizes the pixel for a case and writes build/NAME/sizing.toml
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
build/NAME/sizing.toml, whose first lines name the command and the case
file by its path from the project's root. A bound that no size meets stops
the tool with a message that names the case field that limits it, the figure
reached, the figure needed and the sizes that came closest, and nothing is
written. The code is split by part: gmci.technology (corners and tables),
gmci.opamp, gmci.ptat, gmci.pixel (C1, C2, switches and the per-cycle
figures), gmci.swing, gmci.sizing (the search and the predicted figures) and
gmci.sizing_file, each used only by the ones after it.

1. C1 is set for eta = 0.87 at the low MiM corner as the eta bench reads it,
   which leaves 0.02 over the 0.85 row for Cp (60 fF, an estimate until the
   pixel is laid out). Rd drains the bench's packet until the end of its
   window (section 5.5), so C1 grows by grid steps until that eta holds. C1 is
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
5. The search then tries the op-amp's bias current from the chosen one
   upward within the supply bound, for each current C2 from its least value
   growing by 1.25 at each step, and for each C2 the switch widths 0.5, 0.75,
   1, 1.5, 2, 3 and 4 um (L = 0.15 um) that reset C1 in tau4. The first trial
   whose C1, C2 and Cc fit 2,800 um2 of MiM and whose predicted rejection
   (section 5.4) reaches 50 dB at every corner, also with S1, S2, S3 or all
   three 3.5 sigma weak under mismatch, is taken. The op-amp's DC gain and
   unity-gain frequency are run once per current, with the least C2 at out.
6. The leakage that vm draws at the 125 C corners is run in ngspice for each
   width: the sized op-amp at unity gain with the drains of S3 (at its width)
   and S4 on vm.
7. The least C2 is the largest of three bounds. Below the reset level,
   vref - 0.15 V at the low MiM corner holds the 1e6-electron well, the
   leakage over one sweep, 0.125 fC per chopper toggle pair, the net turn-off
   charge of S2 and S3 (0.06 fC per cycle at 0.5 um, in proportion to the
   width), and, in proportion to C1/C2, m times the non-reversing offset
   (3.5 sigma plus the mean) and one step of the reversing offset at
   3.5 sigma. A background that flows out of node in adds its zigzag on this
   side. Above the reset level, below VDD - 0.15 V at 1.62 V, the well, the
   leakage, the reversing step and, for a current into node in, the zigzag
   eta I tau1 / C2 must fit, where I is the background and Vbias / Rd. The
   dump must settle to 0.1% in tau2, 7 (C1 + C2) / (2 pi GBW C2) with the
   least unity-gain frequency of the corners' ngspice runs, so
   C2 >= 7 C1 / (2 pi GBW tau2 - 7). The sides then step up on the 10 nm
   grid until all three hold at every MiM corner.
8. Where no trial is taken, the refusal follows the furthest check that
   failed. When every trial overfills the MiM, it names the case fields that
   take the largest part of it: detector.cdet_pf for C1 at its capacitive
   size, detector.rd_gohm for the part of C1 grown for Rd, timing.f_khz and
   timing.m for the leakage over the sweep, timing.m for the pumped offsets
   and injection, background.current_na and timing.tau1_us for the zigzag
   (detector.bias_v and detector.rd_gohm where Vbias / Rd is the larger
   current), and timing.tau2_us for C2 set by the dump's settling. When the
   rejection is short, it names timing.tau2_us, and background.current_na as
   well where the dump's first rate of change exceeds the op-amp's slew
   rate. A C2 pinned by the case that misses one of the three bounds of
   step 7 is refused naming override.c2_pf.
9. The supply current must stay within 5.5 uA at tt and 12 uA at every
   corner with the PTAT spread of the high_po resistor (override.ibias_ua).
10. The PTAT keeps the devices of doc/ptat.rst, and its resistor is set to
    dVbe / ibias, with dVbe of the PNP pair read from the model at 0.5 uA and
    27 C (56.25 mV).
11. The one-sided swing and the storage well follow from the sized op-amp
    (section 5.6).

5.2 Results
-----------

The table below was printed by gmci.sizing on the committed cases at commit
e5c6d9c. low_rd is the reference with a 50 Mohm detector, short_dump the
reference with a 2.0 us dump (and 3.0 us reset), and bright_6na the 6 nA,
40 kHz case of the review with 1 us dead times. The reference's file is
design/reference/sizing.toml, and a test checks that the tool writes it byte
for byte.

.. list-table::
   :header-rows: 1

   * - figure
     - reference
     - fast_bright
     - slow_dim
     - low_rd
     - short_dump
     - bright_6na
   * - S1 to S3 width (um, L = 0.15)
     - 1
     - 1
     - 1
     - 1
     - 1.5
     - 1.5
   * - C1 (pF, nominal)
     - 1.993
     - 1.317
     - 4.245
     - 2.393
     - 1.993
     - 1.993
   * - C2 (pF, nominal)
     - 0.614
     - 0.639
     - 0.632
     - 0.639
     - 0.636
     - 1.865
   * - bound that sets C2
     - below
     - below
     - below
     - below
     - settle
     - settle
   * - eta, capacitive / eta bench (nominal MiM)
     - 0.885 / 0.884
     - 0.892 / 0.883
     - 0.884 / 0.883
     - 0.902 / 0.884
     - 0.885 / 0.884
     - 0.885 / 0.884
   * - signal kept over tau1 against Rd
     - 0.995
     - 0.982
     - 0.999
     - 0.920
     - 0.995
     - 0.997
   * - current into node in, background and Vbias / Rd (nA)
     - 1.1
     - 4.5
     - 0.11
     - 3.0
     - 1.1
     - 6.1
   * - PSI gain (uV per signal electron)
     - 0.456
     - 0.434
     - 0.445
     - 0.412
     - 0.440
     - 0.151
   * - one-sided swing at tt / least (V)
     - 0.679 / 0.678
     - 0.679 / 0.677
     - 0.679 / 0.677
     - 0.679 / 0.676
     - 0.677 / 0.677
     - 0.680 / 0.678
   * - zigzag (mV)
     - 35.1
     - 65.0
     - 14.4
     - 94.1
     - 33.9
     - 32.8
   * - leakage on vm at 125 C (pA)
     - 18.2
     - 18.2
     - 18.2
     - 18.2
     - 19.7
     - 19.7
   * - rejection at tt / ss_cold (dB)
     - 75.5 / 83.3
     - 70.3 / 71.5
     - 78.5 / 75.7
     - 67.7 / 89.4
     - 77.8 / 68.3
     - 86.3 / 59.8
   * - rejection, least corner (dB)
     - 75.5 (tt)
     - 69.1 (ff_cold)
     - 75.7 (ss_cold)
     - 67.7 (tt)
     - 68.3 (ss_cold)
     - 59.8 (ss_cold)
   * - rejection, weak switch (dB, at ss_cold)
     - 56.5
     - 68.7
     - 56.6
     - 52.3
     - 60.7
     - 50.8
   * - dump settling to 0.1% (us)
     - 2.05
     - 1.48
     - 3.73
     - 2.30
     - 2.00
     - 1.00
   * - MiM area (um2)
     - 1428
     - 1108
     - 2553
     - 1639
     - 1439
     - 2046

Every case has the op-amp with a pair of 4 x 4/0.5 um at 0.5 uA, vref
0.68 V, a least gain of 80.8 dB in the tables, a least unity-gain frequency
of 2.30 MHz in ngspice (ss_cold), and 4.25 uA of supply at tt and 6.23 uA at
ss_hot. Two cases are refused.

.. list-table::
   :header-rows: 1

   * - case
     - refusal
   * - slow_50hz (tau 9000, 1000, 9000, 1000 us, m 64, 1 pA background, 0.2 pA signal)
     - timing.f_khz, timing.m: C1, C2 and Cc take 23921.9 um2 of MiM,
       2800 um2 are there, and the leakage on vm at 125 C (16.7 pA) over the
       1.28 s sweep takes 22558 um2 of it, with C2 = 46.1 pF, S1 to S3
       0.5 um wide and 0.5 uA of op-amp bias
   * - bright_6na_c2 (bright_6na with C2 pinned at 1.1 pF)
     - override.c2_pf, timing.tau2_us: with C2 = 1.1 pF the dump settles to
       0.1% in 1.36 us, 1 us are there

Before this version the reference's C1 was 1.973 pF, because the eta bench's
drain through Rd (0.14% at 1 Gohm) was not counted, and its swing was
predicted at 0.603 V from the sink's Vdsat. bright_6na was refused naming
timing.tau2_us, and short_dump would have been refused by the dump's settling
(2.05 us with the reference's C2, where tau2 gives 2.0 us), before C2 was
sized for it.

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

The same file holds C1, C2, the Rd loss and the C2 that settles the dump to
hand calculations. It checks the bounds that the sizing claims with a case
just inside and one just past: Cdet at 0.505 and 0.515 pF (the MiM, which
ends at 0.509 pF), the background at 107 and 109 nA (C2 for the zigzag,
which ends at 108 nA), and a rejection of 49.99 and 50.01 dB at a corner
and with a weak switch. It also sizes cases into a temporary project and
shows that a second case and a copy of the reference leave every file of the
reference unchanged (design review, findings 8 and M6).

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
least sample reads 52.4 dB (``make slow-mc`` at commit 4a2889e).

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

5.5 Detector resistance and bias
--------------------------------

The detector's Rd and bias enter every prediction. The current Vbias / Rd
flows into node in beside the background, so it adds to the zigzag and to
the dump's first step, and it is on in both runs of the psi bench, which
the per-phase network of gmci.cycles carries as a source through Rd. Rd also
drains the signal that node in holds during a window. A charge that flows
evenly over a window T keeps the share (Rd Ctot / T)(1 - exp(-T / (Rd Ctot)))
of it, about 1 - T / (2 Rd Ctot), with Ctot = C1 + Cdet + Cp. For low_rd
(50 Mohm, 2.66 pF) that is 92.0% over its 22.5 us tau1, and the network's
V_A - V_B falls by the same share within 1% (tests/test_sizing.py). The
PSI gain is therefore read from the network at each corner, and the f
response of the proof is scaled by the same share. The eta bench holds its
packet for 2.5 us after it ends, so its eta is the capacitive one times
that share over the 0.5 us packet and exp(-2.5 us / (Rd Ctot)), and C1 grows
until that eta reaches 0.87 at the low MiM corner. A detector whose Rd leaves
it below 0.85 there is refused naming detector.rd_gohm.

5.6 Swing
---------

The one-sided swing is predicted as the ramp bench measures it. The sized
op-amp is run at each corner with its PTAT current in an inverting loop of
two 1 Gohm resistors, and its source is swept in 0.5 mV steps so that the
output covers both rails (gmci.operating.output_transfer). In CTIA a charge
Q into node in moves the output by -eta Q / C2 + (1 + Cx / C2) dvm, with
Cx = C1 (Cdet + Cp) / (C1 + Cdet + Cp), so each point of the transfer gives
the electrons that put the output there. The output is then resampled on the
ramp bench's own steps (the step and the step counts of templates/ramp.sp.j2
are repeated in gmci.swing, and a test holds them to the rendered bench), and
ramp_fit.py's span within 0.5% of the best-fit line is taken on each side.
The swing is the smaller side, which is below the reset level in every case.
The storage well is C2 times that swing. For the reference the prediction
reads 0.679 V at tt against 0.674 V from the ramp bench (0.8%), and 0.678,
0.678, 0.678 and 0.678 V at ss_cold, ss_hot, ff_hot and ff_cold against
0.676, 0.671, 0.670 and 0.676 V (``signoff run signoff/gmci_pixel.toml`` on
the sizing of commit e5c6d9c). The prediction stays about one bench step
(4.6 mV) high, because the bench reads each step after 0.6 us of settling and
bends a step earlier near the rail. A sweep with ten times finer source steps
(0.05 mV) moves the predicted swing by less than 5 uV at tt and at ss_hot
(run on the sizing of commit 2507ab5).

5.7 Where the sizing goes
-------------------------

``gmci size`` writes only build/NAME/sizing.toml. design/reference/sizing.toml,
the signed-off sizing, is written by ``make reference-sizing``, which sizes
tests/cases/reference.toml and copies the result. The commands that take a
sized name read design/NAME/sizing.toml where one is committed and
build/NAME/sizing.toml otherwise, so the sign-off's netlists in
build/reference always come from the committed file. Each sizing holds the
path of its case file from the project's root, and ``gmci size`` refuses a
case whose name already stands for a sizing, under design/ or build/, that
was written from another case file. A copy of reference.toml with one field
changed is therefore refused naming case.name, and nothing is written.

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

The table below is from ``gmci prove CASE`` on each case at commit 4a2889e
(runs of the working tree of commit e5c6d9c read the same figures). Every
figure's error is given, and the
eta and the PSI gain are predicted with Cp = 60 fF, which the schematic does
not have, so they read 1.2 to 4.2% high in the benches.

.. list-table::
   :header-rows: 1

   * - figure
     - reference
     - fast_bright
     - slow_dim
     - low_rd
     - short_dump
     - bright_6na
   * - S1 to S3 (um) / C2 (pF)
     - 1.0 / 0.614
     - 1.0 / 0.639
     - 1.0 / 0.632
     - 1.0 / 0.639
     - 1.5 / 0.636
     - 1.5 / 1.865
   * - eta, predicted / simulated (error)
     - 0.884 / 0.907 (2.7%)
     - 0.883 / 0.920 (4.2%)
     - 0.883 / 0.894 (1.3%)
     - 0.884 / 0.903 (2.2%)
     - 0.884 / 0.907 (2.7%)
     - 0.884 / 0.907 (2.7%)
   * - PSI gain (uV/e), predicted / simulated (error)
     - 0.456 / 0.467 (2.5%)
     - 0.434 / 0.451 (3.7%)
     - 0.445 / 0.451 (1.2%)
     - 0.412 / 0.420 (1.9%)
     - 0.440 / 0.451 (2.5%)
     - 0.151 / 0.155 (2.6%)
   * - one-sided swing (V), predicted / simulated (error)
     - 0.679 / 0.674 (0.78%)
     - 0.679 / 0.674 (0.78%)
     - 0.679 / 0.673 (0.85%)
     - 0.679 / 0.672 (1.03%)
     - 0.677 / 0.672 (0.84%)
     - 0.680 / 0.676 (0.61%)
   * - f response (mV), predicted / simulated (error)
     - 169.0 / 173.2 (2.5%)
     - 166.7 / 173.7 (4.2%)
     - 169.6 / 170.9 (0.8%)
     - 156.2 / 160.2 (2.6%)
     - 168.5 / 172.7 (2.5%)
     - 169.5 / 174.0 (2.6%)
   * - 2f below f, harmonic bench (dB)
     - 62.0
     - 61.3
     - 64.7
     - 56.9
     - 40.5
     - 64.7
   * - rejection at tt (dB), predicted / simulated
     - 75.54 / 77.99
     - 70.26 / 73.05
     - 78.54 / 78.64
     - 67.69 / 68.24
     - 77.84 / 79.95
     - 86.27 / 80.05 (miss)
   * - rejection at ss_cold (dB), predicted / simulated
     - 83.26 / 83.26
     - 71.48 / 75.13
     - 75.74 / 77.71
     - 89.42 / 96.65
     - 68.28 / 69.44
     - 59.79 / 75.71
   * - proof
     - met
     - met
     - met
     - met
     - met
     - missed

Before this version the swing was predicted at 0.603 V from the sink's Vdsat
and missed the proof's 10% on every case (11 to 12% short). Now it is within
1.1% on all six, and tests/test_proof.py holds it within 3% on the five cases
that CI proves (short_dump is proven outside CI, to keep CI within its
budget). low_rd, whose Rd takes 8% of the signal over tau1, reads its PSI
gain 1.9% from the prediction. ``gmci prove`` of the same case file with the
tool of commit ed6b828, which left Rd out, predicted 0.457 uV/e against
0.424 simulated (7.3%) and its f response 6.6% high.

bright_6na is a listed miss (signoff/pending, sizing:proof_cases). With C2
grown to 1.865 pF for its 1 us dead times, the per-phase model predicts
86.27 dB at tt and the psi bench reads 80.05 dB, 6.2 dB short of the
prediction where the proof allows 3 dB, while the model is 15.9 dB
pessimistic at ss_cold. The rejection row's 40 dB holds at both corners by
more than 35 dB. Runs on copies of the tt deck trace it to the op-amp
model. Ten times tighter numerics move the figure by 0.01 dB and ideal
switches by 0.3 dB, while a single-pole op-amp with the model's DC gain and
unity-gain frequency reads 95.45 dB, which the model with the bench's Cp = 0
predicts within 0.5 dB. Each cycle's common-mode change is the difference of
the lag of vm at the end of tau3 and the dump's residual when S1 opens, and
the two-stage op-amp settles the dump about twice as fast as the single pole
(46 against 108 ns at tt), so its residual no longer cancels the lag. At
ss_cold the same difference makes the model pessimistic. The model needs the
op-amp's output as a state of its own, with Cc and C2 on it, before it can
predict a case whose C2 is set by the dump.

The slow case's psi bench also runs at ss, 1.62 V, 125 C with res and cap
low (design review, section 3, case 2), where the leakage on vm is largest.
Its PSI gain reads 0.504 uV/e against 0.498 predicted by the per-phase
network at that corner, its rejection 79.6 dB against 79.5 dB, and the output
stays between 0.681 and 0.826 V (gmci.proof.psi_at on the sizing of commit
4a2889e).
