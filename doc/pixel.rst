==========================
gmci_pixel design notes
==========================

1 Design
========

gmci_pixel is the switched-capacitor integrator of the GMCI thesis, section
3.2. Four nfet_01v8 switches route the detector charge on node in through the
temporary integrator C1 into the main integrator C2, which closes the loop of
gmci_opamp from out to its inverting input vm. The op-amp's non-inverting
input is vref. Its bias current comes from the PTAT cell gmci_ptat, instance
xptat, on the net ib.

The devices and their nets are listed below.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - nets
     - role
   * - Xs1
     - nfet_01v8, gate phi1
     - in to vref
     - bypasses the detector current and resets in
   * - Xs2
     - nfet_01v8, gate phi2
     - n3 to vref
     - holds n3 during transfer integration and resets C1
   * - Xs3
     - nfet_01v8, gate phi3
     - n3 to vm
     - dump and direct integration
   * - Xs4
     - nfet_01v8, gate phi4
     - out to vm
     - resets C2 before a sweep
   * - Xc1
     - cap_mim_m3_1
     - top plate in, bottom plate n3
     - temporary integrator, sets eta
   * - Xc2
     - cap_mim_m3_1
     - top plate vm, bottom plate out
     - main integrator, sets the well
   * - xop
     - gmci_opamp
     - vref vm out ib phich vdd vss
     - integrating amplifier
   * - xptat
     - gmci_ptat
     - ib vdd vss
     - bias current into the op-amp's ibias

A MiM's first terminal is its top plate (metal 4 over capm), and its bottom
plate (metal 3) carries the larger parasitic to substrate. The bottom plate of
C1 is placed on n3, which a switch or the virtual ground holds in every phase,
so its parasitic costs no charge. The bottom plate of C2 is placed on out,
where the op-amp drives it as part of the load, and the top plate on vm, so
the virtual ground sees the smaller parasitic.

The ports follow the architecture and are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - in
     - input
     - detector node
   * - out
     - output
     - integrator output
   * - vref
     - input
     - reference for in, n3 and the op-amp's non-inverting input, 0.68 V in
       the reference sizing
   * - phi1, phi2, phi3, phi4
     - input
     - gates of S1 to S4, high = closed
   * - phich
     - input
     - chopper phase, toggled in tau4 of every cycle
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground and substrate

2 Sizing
========

The sizes are held in design/reference/sizing.toml, which ``make
reference-sizing`` writes (doc/sizing.rst, section 5). The tool keeps the
switches below. It sets C1 to 2 units of 22.17 um (1.993 pF nominal, eta 0.871
at the low MiM corner, and 0.870 there as the eta bench reads it through Rd)
and C2 to one unit of 17.37 um (0.614 pF nominal), because the room below the
reset level must also hold the leakage on vm at 125 C and the offsets that
the op-amp pumps. vref is 0.68 V. The capacitor figures and the
switch runs below were taken with the hand sizes of this section (C1 of
22.2 um, C2 of 14.95 um, vref 0.65 V) at commit fff07f0.

2.1 Capacitors
--------------

The installed cap_mim_m3_1 model (combined library,
continuous/models_capacitors.spice and parameters_cap_*.spice) has no
perimeter term. It grows the drawn w and l each by sw_cap_mim_dw and applies
an area capacitance sw_cap_mim_ca, so C = ca (w + dw)(l + dw) per unit. The
values read from the model files are given below. The growth acts as an edge
capacitance of ca dw / 2 per um of perimeter.

.. list-table::
   :header-rows: 1

   * - cap corner
     - ca (fF/um2)
     - dw (um)
     - edge (fF/um of perimeter)
   * - nominal
     - 2.00
     - 0.150
     - 0.150
   * - low
     - 1.78
     - 0.055
     - 0.049
   * - high
     - 2.23
     - 0.245
     - 0.273

C1 is two units of 22.2 x 22.2 um, which keeps each plate within 30 um, and
C2 is one unit of 14.95 x 14.95 um. An ngspice AC run of the two capacitors
alone (gmci.spice.compose at tt, ll and hh, 1 MHz, at commit fff07f0) gave the
values below.

.. list-table::
   :header-rows: 1

   * - capacitor
     - nominal (fF)
     - low (fF)
     - high (fF)
   * - C1
     - 1998
     - 1763
     - 2247
   * - C2
     - 456
     - 401
     - 515

With Cdet = 0.2 pF and Cp of about 60 fF, eta at the low corner is
1.763 / (1.763 + 0.2 + 0.06) = 0.871, above 0.85. C2 holds 0.40 pF at the
low corner, the value that the range budget below the reset level assumes,
so 1e6 electrons take 0.40 V.

2.2 Switches
------------

S1, S2 and S3 are sized by the tool for the rejection at the slow corner
(doc/sizing.rst, section 5.4), 1.0/0.15 um in the reference. S4 is
0.42/0.5 um, because at the least width a 0.15 um channel conducts poorly at
vref at ss and -40 C, and the longer channel conducts as well as S3 with a
smaller drain junction on vm. Each device carries the diffusion areas and
perimeters of the op-amp's devices (w x 0.145 um2 and w + 0.29 um).

The sizing's own runs (gmci.operating, 1 mV across the device, gate at VDD,
source at 0.68 V, body at 0 V) give the resistances below. The 0.5/0.15 um
figure at ss_cold, 57.6 kohm, is also what the drops of the earlier psi
bench imply (58 uV for eta x 1.1 nA).

.. list-table::
   :header-rows: 1

   * - corner
     - 0.5 um (kohm)
     - 0.75 um (kohm)
     - 1.0 um (kohm)
     - 2.0 um (kohm)
   * - tt
     - 5.70
     - 3.40
     - 2.42
     - 1.08
   * - ss_cold
     - 57.6
     - 23.3
     - 17.0
     - 5.67
   * - ss_hot
     - 21.6
     - 11.6
     - 8.34
     - 3.38
   * - ff_hot
     - 3.55
     - 2.16
     - 1.57
     - 0.74
   * - ff_cold
     - 2.50
     - 1.44
     - 1.01
     - 0.49

The older figures below were taken at 0.65 V and are kept for the leakage
that follows.

The on-resistance was taken from ngspice operating points of the lone device
with its gate at VDD and its terminals at 0.65 and 0.655 V, gmin 1e-15, at
commit fff07f0.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.5/0.15 (kohm)
     - 0.42/0.5 (kohm)
   * - ss, 1.62 V, -40 C
     - 34.1
     - 33.7
   * - sf, 1.62 V, -40 C
     - 6.6
     - 17.2
   * - ss, 1.62 V, 125 C
     - 17.2
     - 39.4
   * - tt, 1.8 V, 27 C
     - 5.1
     - 14.3
   * - ff, 1.98 V, 125 C
     - 3.4
     - 11.5
   * - ss, 1.62 V, -40 C, at 0.70 V
     - 91.0
     - 56.7

At ss and -40 C, 0.42/0.15 gives 76.8 kohm and 1.0/0.15 gives 10.6 kohm at
0.65 V. The slowest settling that the switches set is the reset of C1 in
tau4 through S1 and S2 in series, 68 kohm x 2 pF = 0.14 us, against 2.3 us
of tau4 after the make edge. In the dump, S3 adds 34 kohm x 2 pF = 68 ns to
the op-amp's settling.

The leakage was taken from operating points of the lone device with its gate
at 0 V, one terminal at 0.65 V and the other at the stated level, gmin 1e-15,
at commit fff07f0. It is the current drawn from the 0.65 V terminal, the side
on vm for S3 and S4, and is listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - other terminal (V)
     - 0.5/0.15 (pA)
     - 0.42/0.5 (pA)
   * - ff, 1.98 V, 125 C
     - 0.65
     - 2.82
     - 2.58
   * - ff, 1.98 V, 125 C
     - 0.15
     - 3.05
     - 2.99
   * - ff, 1.98 V, 125 C
     - 1.83
     - 2.82
     - 2.58
   * - ss, 1.62 V, 125 C
     - 0.15
     - 2.83
     - 2.75
   * - tt, 1.8 V, 27 C
     - 0.65
     - 0.001
     - 0.001

The drain junction sets nearly all of it, and the channel adds at most
0.4 pA with out at its lowest level. S3 and S4 together draw 5.4 to 5.8 pA
from vm at 125 C, which moves 0.40 pF by about 46 mV over a 3.2 ms sweep and
14 mV over a 1 ms hold. The op-amp's inn draws about 11 pA more at the same
corner (doc/design_review.rst, section 5, case 6), so the hold droop stretch
row cannot be met by the switches' size alone.

3 Supply bench
==============

benches/supply.sp is rendered from src/gmci/templates/supply.sp.j2 by
``gmci benches reference``. It takes every timing and current from the
sizing's [case] table and vref from [bias], so a case with other timing
renders its own bench. The detector is a current source of the background
plus the sweep A signal, which is on during tau1 of every cycle, with Rd and
Cdet from in to vsub = vref + bias_v. The output carries 0.5 pF, and each
clock comes from an ideal PWL source through 1 kohm.

The clock timing is as follows.

- Reset lasts 10 us with S1, S2 and S4 closed. S4 opens at 10 us, and the
  sweep starts 0.2 us later, when S1 opens.
- Within each cycle every switch that opens does so at the phase boundary
  and every switch that closes does so 0.2 us later. Edges take 10 ns, so
  190 ns lie between a break and the following make.
- phich toggles at the middle of tau4, rising in the first cycle.
- The cycle period is 1/f, and tau1 to tau3 place the boundaries within it.

The mean vdd current is averaged over one period of 1/f centred on the
middle of the sweep, start + m / (2f), and the run ends with the window. For
the reference case this is 1585.2 to 1635.2 us, after 32.5 cycles. A case
whose shortest phase is under 0.8 us is refused with an error before the
transient, because the gaps and the toggle would no longer fit. A gi case
(tau1 or tau3 zero) is refused the same way.

tests/test_pixel.py checks the rendered clocks against the switch table at
the middle of each phase, every pair of clock edges against the 100 ns gap
in both orders, the fast_bright timing, a missing case field, and the
averaging window by hand. A model pixel that draws 1 uA plus 1 uA while phich
is high reads 1.4751 uA through the bench, as worked out in the test.

4 Results
=========

The supply figures below are from ``signoff run signoff/gmci_pixel.toml -j 4``
on the tree of commit 8ad4cfe, on the schematic, with gmci_ptat and the sizes
that ``gmci size reference`` wrote. Each run takes about 3 s on one thread.

.. list-table::
   :header-rows: 1

   * - corner
     - idd (uA)
   * - tt
     - 4.24
   * - ss_cold
     - 3.04
   * - ss_hot
     - 6.47
   * - ff_hot
     - 6.16
   * - ff_cold
     - 2.85

The row is met on the schematic at every corner, and the extracted item waits
for the pixel's layout. The sizing predicts 4.25 uA at tt and 6.23 uA at
ss_hot. With a stand-in bias of 0.51 uA at tt (a resistor-fed PMOS mirror
that is not in the repository) the same bench read 3.56 uA at tt at commit
5f66680.

At tt the reference case's output steps up by about 48 mV in each dump and
returns in direct integration, and the sweep A signal moves the cycle's
start by 0.65 mV per cycle (a separate run of the same deck with the
waveforms written out, stand-in bias, commit 5f66680). A maximum step of
0.5 us gives the same mean within 0.01% as 50 ns at tt.

5 Pixel benches
===============

The benches below are rendered from src/gmci/templates for the reference case
into benches/, and for any case under build/CASE/benches. Each takes its
timing, detector and currents from the sizing's [case] table, vref from
[bias], runs with gmin at 1e-15 and drives the clocks through 1 kohm.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - eta
     - transfer integration with a 10 fC packet (20 nA for 0.5 us), the vref
       pin's current integrated from 11.2 to 15.2 us, less the same window of
       a run without the packet
     - eta
   * - ramp
     - eta measured as in the eta bench, then CTIA ramps down and up from the
       reset level in steps of 10 nA, the output read after a pause behind
       each step; benches/ramp_fit.py fits them as the post script
     - capacity_e, inl_pct, the spans of each side, swing_v
   * - psi
     - four sweeps of m cycles after a 10 us reset: A and B with signal and
       background, then with signal alone; V_A and V_B are read at the end of
       tau4 of the last cycle
     - rejection_db, bg_error_pct, diff_sig_mv, gain_uv_per_e, out_min_v,
       out_max_v, the refusal flags, and the drops that the background leaves
       across S2 and S1
   * - harmonic
     - sweeps of 16 cycles with a sine at f, and at 2f in phases 0 and 90
       degrees, each less a dark sweep, at an amplitude set from the sizing
     - rejection_2f_db, f_uv, f2_0_uv, f2_90_uv, f_expected_uv, amplitude_pa

Every transient bench also guards the op-amp's compensation node yz. After
each run it measures the least and the greatest level of yz (v(xdut.xop.yz),
or v(xdut.yz) on the op-amp's toggle bench) and of vdd, and stops the deck
with an error when yz leaves -0.5 V to VDD + 0.5 V or either vector is
missing. The least and greatest levels over all runs are printed as yz_low_v
and yz_high_v. yz is labelled in the op-amp's layout, so the extracted netlist
keeps the name. The kit's xhigh_po body resistance turns negative beyond about
233 V across it, and a solver step that throws yz that far runs away
(section 7).

5.1 Ramp
--------

Node in is driven from current sources with Cdet and without Rd, because node
in rises by the whole input charge over C1 + Cdet + Cp during a ramp. With a
50 Mohm detector the earlier bench lost 7.9 nA of its 10 nA ramp through Rd.

The ramp current flows in steps of 10 nA, 50 ns edges and an on time of
0.31 us for the reference, one step every 0.91 us. The output is read at the
end of each 0.6 us pause, which the tran's output step puts on the linearised
grid, and is written with the electrons eta x 10 nA x 0.31 us x k / q of the
first k steps. A continuous ramp counted the op-amp's lag behind a moving
output, about 63 ns at ss_cold, as nonlinearity. The figure followed the test
current (0.72% at 20 nA against 0.31% at 10 nA, tt), and the table below
shows it against the stepped ramp (gmci.spice.run on the committed bench of
commit 5da2d2f, with and without its Rd line, and on the stepped bench at
commit 50a821b, schematic).

.. list-table:: Ramp bench, capacity (e) and INL (%)
   :header-rows: 1

   * - ramp
     - tt
     - ss_cold
     - ff_cold
   * - continuous, with Rd
     - 2.416e6, 0.31
     - 2.745e6, 0.49
     - 2.745e6, 0.44
   * - continuous, without Rd
     - 2.453e6, 0.38
     - 2.777e6, 0.55
     - 2.777e6, 0.51
   * - stepped, without Rd
     - 2.494e6, 0.0016
     - 2.804e6, 0.0024
     - 2.804e6, 0.0018

The on time is chosen so that the longer ramp takes at most 400 steps. The
down ramp takes the steps that carry vref + 0.25 V on C2 at the high MiM
corner (C2 x 1.15 with the least eta), 234 for the reference. The up ramp
takes its count from the run's own supply, (VDD - vref + 0.25 V) over the
same step, 299 to 389. Each ramp ends 0.25 V beyond its rail and no further,
because an output held at the ground rail while steps go on takes ten times
the time points of the ramp itself (7,000 against 730 per 20 us at tt with
abstol at 1e-15). With abstol at 1e-13 a run takes 8 to 15 s on one thread. A
sized C2 of any value gets ramps that cross its whole swing.

5.2 Harmonic
------------

The sine's amplitude is set by the bench from the sizing, so that the f
response is a quarter of the predicted one-sided swing whatever the case's
signal, and the 100 uV floor lies more than 60 dB below it. A sine that starts
at phase 0 with the first tau1 collects the imaginary part of the base gain
of equation 2.32 of the GMCI thesis, 2 (1 + cos 0.1 pi) / w a cycle for the
reference (1.2% below the window's magnitude), so the amplitude is 202.08 pA
and the expected f response 150.8 mV. The same amplitude is used at f and at
2f in both phases. The sine rides on an offset of its own amplitude, as a
photocurrent does, and that offset is a background which the dark sweep does
not hold. The maximum step is tau / 200.

5.3 PSI
-------

The psi bench runs with chgtol at 1e-17 and trtol at 1, with reltol at 1e-4
and a maximum step of tau / 100 (section 6). It refuses a sample, printing
rejection_db as 0 and a flag, when its signal-only V_A - V_B lies more than
20% from the sizing's prediction, when bg_error_pct exceeds 1%, or when a
sweep leaves 0.15 V to VDD - 0.15 V. The MiM corners alone move V_A - V_B by
-8.8% to +14.8%, so 20% is the least bound that passes a healthy pixel at
every corner.

After sweep A with background it prints what the background leaves across
the switches in the last cycle: n3 against vref at the end of tau1, where S2
carries the input current, and in against vref at the ends of tau2 and tau4,
where S1 does.

6 Numerics of the transient benches
===================================

Each transient bench keeps its numerics only where a run at ten times tighter
settings moves its figures by less than 1 dB (figures in dB) or a fifth of
their margin, whichever is larger, at tt and at the bench's worst corner.
studies/convergence.py takes the run decks that ``signoff run`` leaves under
build/signoff/gmci_pixel/spec, runs each as it is and with reltol, abstol,
vntol and chgtol divided by ten (from ngspice's defaults where a deck leaves
them out) and every tran's maximum step divided by ten, and prints the table
(``make convergence``). The bench settings are listed below.

.. list-table::
   :header-rows: 1

   * - bench
     - reltol
     - maximum step
     - other options
   * - psi
     - 1e-4
     - tau / 100 (0.5 us)
     - chgtol 1e-17, trtol 1
   * - harmonic
     - 1e-4
     - tau / 200 (0.25 us)
     -
   * - eta
     - 1e-5
     - 50 ns
     - abstol 1e-15, noopiter
   * - ramp
     - 1e-5
     - 100 ns
     - abstol 1e-13, noopiter
   * - supply
     - default
     - 0.5 us
     -
   * - startup
     - 1e-4
     - 0.2 us (1 us for the 10 ms ramp)
     -
   * - toggle
     - 1e-5
     - 50 ns
     - vntol 1e-9, abstol 1e-15

The eta and ramp benches start their operating point from gmin stepping
(noopiter). ``make pvt`` at commit 50a821b found an operating point of the eta
bench at ff, 1.62 V, -40 C with yz at 8e14 V, where the xhigh_po body
resistance allows a second solution, and the transient stopped with a time
step too small, so that corner has no eta. Source stepping (gminsteps 0) found
the pixel's own operating point there (yz at 0.54 V, eta 0.9067) under the
sign-off's runs, but failed under the project's own runner with KLU at tt, and
it was taken back. The corner is a listed miss of the PVT set.

The psi bench needed the most care. Its background error compares two
differential outputs of about 87 mV that differ by a few microvolts, while
ngspice's default chgtol of 1e-14 C is 17 mV on C2, and the error of each
sweep changed with where the time points fell. The first row of the table
below is from ``signoff run signoff/gmci_pixel.toml`` at commit 5da2d2f. The
others are the psi decks that later runs of the same command wrote, with only
the options and the maximum step changed, each run by ngspice alone in its
run folder.

.. list-table:: PSI bench, background error (%) and rejection (dB)
   :header-rows: 1

   * - settings
     - tt
     - ss_cold
     - ff_cold
     - tt sample 19
   * - reltol 1e-4, 0.5 us (committed before)
     - 0.053, 77.4
     - 0.49, 53.7
     -
     -
   * - reltol 1e-5, 0.25 us
     - 0.12, 78.2
     - 0.066, 53.2
     -
     - 1.17, 77.0 (refused)
   * - reltol 1e-4, 0.25 us, chgtol 1e-17
     - 0.043, 77.8
     - 0.025, 53.3
     - 0.33, 80.6
     - 0.004, 78.9
   * - reltol 1e-4, 0.5 us, chgtol 1e-17, trtol 1 (kept)
     - 0.0037, 77.9
     - 0.0031, 53.0
     - 0.023, 81.5
     - 0.0061, 79.3
   * - reltol 1e-5, 25 ns, chgtol 1e-18, abstol 1e-13, vntol 1e-7
     - 0.0035, 78.1
     - 0.0073, 52.9
     - 0.017, 82.6
     - 0.0053, 79.4

One mismatch sample (tt sample 19) read a background error of 1.17% at
reltol 1e-5 and was refused, so the Monte Carlo row read 0 dB; at tighter
settings it reads 0.005%. The Monte Carlo rows therefore run the same
settings as the corners, and no looser deck is kept for them.

The study's table is given below (``make convergence JOBS=7`` after
``signoff run signoff/gmci_pixel.toml -j 7`` at commit 50a821b,
schematic pixel, extracted op-amp for toggle). Every figure is kept, and the
study took 350 s on seven cores.

.. list-table:: Convergence study
   :header-rows: 1

   * - bench
     - corner
     - figure
     - as set
     - ten times tighter
     - allowed move
     - verdict
   * - psi
     - tt
     - rejection_db
     - 77.88
     - 78.11
     - 7.62
     - kept
   * - psi
     - tt
     - bg_error_pct
     - 0.003658
     - 0.003658
     - 0.199
     - kept
   * - psi
     - ss_cold
     - rejection_db
     - 52.97
     - 52.9
     - 2.58
     - kept
   * - psi
     - ss_cold
     - bg_error_pct
     - 0.003074
     - 0.003844
     - 0.199
     - kept
   * - psi
     - ff_cold
     - rejection_db
     - 81.54
     - 82.52
     - 8.5
     - kept
   * - psi
     - ff_cold
     - bg_error_pct
     - 0.02268
     - 0.002931
     - 0.199
     - kept
   * - psi
     - tt_sample_19
     - rejection_db
     - 79.26
     - 79.33
     - 7.87
     - kept
   * - psi
     - tt_sample_19
     - bg_error_pct
     - 0.006055
     - 0.001714
     - 0.2
     - kept
   * - eta
     - tt
     - eta
     - 0.9067
     - 0.9067
     - 0.0113
     - kept
   * - eta
     - ss_hot
     - eta
     - 0.8955
     - 0.8956
     - 0.00911
     - kept
   * - ramp
     - tt
     - capacity_e
     - 2.494e+06
     - 2.494e+06
     - 2.99e+05
     - kept
   * - ramp
     - tt
     - inl_pct
     - 0.00157
     - 0.0002597
     - 0.0999
     - kept
   * - ramp
     - ss_hot
     - capacity_e
     - 2.204e+06
     - 2.204e+06
     - 2.41e+05
     - kept
   * - ramp
     - ss_hot
     - inl_pct
     - 0.0008659
     - 0.0001848
     - 0.1
     - kept
   * - ramp
     - ss_cold
     - capacity_e
     - 2.804e+06
     - 2.804e+06
     - 3.61e+05
     - kept
   * - ramp
     - ss_cold
     - inl_pct
     - 0.002366
     - 0.002744
     - 0.0995
     - kept
   * - harmonic
     - tt
     - rejection_2f_db
     - 62.02
     - 62.17
     - 6.43
     - kept
   * - harmonic
     - ss_cold
     - rejection_2f_db
     - 43.41
     - 43.23
     - 2.65
     - kept
   * - supply
     - tt
     - idd_ua
     - 4.242
     - 4.243
     - 1.55
     - kept
   * - supply
     - ss_hot
     - idd_ua
     - 6.466
     - 6.466
     - 1.11
     - kept
   * - startup
     - tt
     - startup_us
     - 10.23
     - 10.27
     - 17.9
     - kept
   * - startup
     - ss_cold
     - startup_us
     - 13.12
     - 13.25
     - 17.4
     - kept
   * - toggle
     - tt
     - charge_pair_fc
     - -0.06144
     - -0.06258
     - 0.0125
     - kept
   * - toggle
     - tt
     - settle_rise_us
     - 0.1527
     - 0.1344
     - 0.473
     - kept
   * - toggle
     - tt
     - settle_fall_us
     - 0.1972
     - 0.1994
     - 0.46
     - kept
   * - toggle
     - ff_hot
     - charge_pair_fc
     - -0.08641
     - -0.0866
     - 0.00768
     - kept
   * - toggle
     - ff_hot
     - settle_rise_us
     - 0.08405
     - 0.08367
     - 0.483
     - kept
   * - toggle
     - ff_hot
     - settle_fall_us
     - 0.1886
     - 0.1782
     - 0.464
     - kept
   * - toggle
     - ss_cold
     - charge_pair_fc
     - -0.04021
     - -0.04029
     - 0.0169
     - kept
   * - toggle
     - ss_cold
     - settle_rise_us
     - 0.1951
     - 0.185
     - 0.463
     - kept
   * - toggle
     - ss_cold
     - settle_fall_us
     - 0.3229
     - 0.2763
     - 0.445
     - kept

7 Results
=========

The figures below are from ``signoff run signoff/gmci_pixel.toml -j 6`` on
the sizing of commit e5c6d9c (C1 of 1.993 pF, C2 of 0.614 pF), on the
schematic, with S1 to S3 of 1.0/0.15 um. Every row is met there, and each
waits for the pixel's layout to be signed off after extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - eta
     - capacity (e)
     - INL (%)
     - rejection (dB)
     - bg error (%)
     - 2f below f (dB)
     - idd (uA)
     - start-up (us)
   * - tt
     - 0.907
     - 2.595e6
     - 0.0005
     - 78.0
     - 0.0004
     - 62.4
     - 4.24
     - 10.21
   * - ss_cold
     - 0.917
     - 2.933e6
     - 0.0022
     - 81.7
     - 0.0089
     - 63.8
     - 3.04
     - 13.13
   * - ss_hot
     - 0.896
     - 2.295e6
     - 0.0006
     - 81.0
     - 0.0021
     - 64.4
     - 6.47
     - 10.17
   * - ff_hot
     - 0.896
     - 2.295e6
     - 0.0006
     - 79.7
     - 0.0030
     - 63.6
     - 6.16
     - 10.14
   * - ff_cold
     - 0.917
     - 2.934e6
     - 0.0015
     - 79.2
     - 0.0235
     - 62.0
     - 2.85
     - 10.28

Over 20 mismatch samples at tt the rejection reads 76.7 to 80.4 dB, with no
sample refused. Over the same 20 seeds at ss_cold it reads 52.4 to 97.5 dB
(``make slow-mc`` at commit 4a2889e, doc/pvt/slow_mc.md). The side below the reset level has less room at every
corner, with a swing of 0.670 to 0.676 V, against 0.678 to 0.679 V
predicted (doc/sizing.rst, section 5.6).

The drops that the background of 1 nA leaves across the switches, from the
same runs, are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - n3, end of tau1 (uV)
     - in, end of tau2 (uV)
     - in, end of tau4 (uV)
     - common-mode change (uV)
   * - tt
     - 2.4
     - 2.7
     - 2.7
     - 1058
   * - ss_cold
     - 18.1
     - 20.7
     - 19.5
     - -620
   * - ss_hot
     - 8.3
     - 9.3
     - 9.3
     - 837
   * - ff_hot
     - 1.5
     - 1.6
     - 1.7
     - 971
   * - ff_cold
     - 1.0
     - 1.0
     - 1.1
     - 824

The full set of 33 corners (``make pvt`` at commit 4a2889e, doc/pvt/table.md)
meets every row with a bench on the schematic. The least figures are given
below, each at its corner.

.. list-table::
   :header-rows: 1

   * - row
     - least or worst
     - corner
   * - rejection
     - 76.6 dB
     - fs_1v98_m40
   * - rejection over 60 samples at tt
     - 75.7 to 81.1 dB
     - tt
   * - rejection over 20 samples, a printed row of the project's own
     - 76.1 to 87.7 dB
     - ss_1v62_m40_rclow
   * - background error
     - 0.020%
     - fs_1v98_125
   * - eta
     - 0.8963
     - ss_1v62_m40_rclow
   * - capacity
     - 2.295e6 electrons
     - ss_1v62_m40_rclow
   * - INL
     - 0.0018%
     - ff_1v62_125_rchigh
   * - supply current
     - 5.51 uA
     - ss_1v98_125
   * - 2f below f
     - 61.1 dB
     - fs_1v98_m40
   * - start-up
     - 10.1 to 24.5 us
     - ss_1v62_m40_rclow at the slow end

The eta bench now reads 0.907 at ff_1v62_m40, where the earlier sizing left
no figure (design review, finding N7).

Three figures need care.

- The rejection at ss_cold was set by the switches. With the 0.5/0.15 um
  switches of the earlier sizing, node in ended tau2 90 uV above vref, still
  settling through S1 and S3, and the background moved the common mode by
  -17.5 mV over a sweep, for 53.0 dB (commit 50a821b). The sizing now runs
  the switches in ngspice at their width and predicts the rejection with the
  drops and the dump's settling (doc/sizing.rst, section 5.4), and 1.0 um
  switches leave node in 21 uV above vref and the common mode -0.6 mV, for
  81.7 dB. With 0.5 um the 20 samples at ss_cold read 30.3 to 74.5 dB, and
  sample 15, whose S1 nearly stopped conducting, was refused. The same sample
  reads 52.4 dB with 1.0 um, the least of the 20.
- The 2f figure, 62.0 to 64.4 dB, now runs at chgtol 1e-17 and trtol 1 like
  the psi bench. With the default chgtol and 0.75 um switches it read 49.0 dB
  at ff_hot where ten times tighter settings read 63.4 dB, and 63.5 dB with
  the new options. The old 43.4 dB at ss_cold came from the weak rejection
  acting on the sine's own offset, and it rose with the rejection.
- The start-up reads 10.1 to 13.1 us at these corners, and its reltol of 1e-4
  also cures the one corner of the full set that read the whole 210 us
  (doc/ptat.rst, section 3.5).
