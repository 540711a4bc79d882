==========================
gmci_opamp design notes
==========================

1 Design
========

gmci_opamp is the integrating amplifier of the GMCI pixel. It is a two-stage
Miller op-amp of nfet_01v8 and pfet_01v8 (GMCI thesis, section 4.3.2.1), with
an NMOS input pair, a PMOS mirror load, a PMOS common-source second stage and
an NMOS sink. A MiM capacitor with an xhigh_po nulling resistor in series sets
the dominant pole. The input pair is NMOS because the switches of the pixel
and the op-amp's inputs sit at vref, near 0.65 V, where an NMOS pair still has
its tail in saturation at 1.62 V and -40 C.

The op-amp is chopper-stabilised, so the offset that the pixel pumps into C2
once per cycle alternates in sign and cancels over each pair of cycles. The
whole first stage lies inside the chopper.

- The input chopper (ci1 to ci4) connects inn and inp to the pair's gates g1
  and g2 in one order while phich is low and in the other while it is high.
- The pair's drains d1 and d2 go straight to the two PMOS load devices m3 and
  m4, whose gates share the node x.
- The output chopper (co1 to co4) selects which drain sets x, and so makes its
  load the mirror's diode, and which drain drives the second stage's gate y.
  With phich low d1 sets x and d2 drives y, and with phich high the roles
  swap.

The output chopper's switches connect only gates and the compensation branch,
so no switch carries the bias current. Both the pair's and the mirror's
mismatch reverse with phich. An inverter inside the cell makes phichb.

The cell has the ports below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - non-inverting and inverting inputs, common mode near vref
   * - out
     - output
     - second-stage output
   * - ibias
     - input
     - bias current into the bias diode, 0.5 uA at 27 C, PTAT
   * - phich
     - input
     - chopper phase, which swaps the pair's gates and the mirror's diode
       and output sides
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground and substrate

2 Sizing
========

The sizes are held in design/reference/sizing.toml, which ``gmci size
reference`` writes (doc/sizing.rst, section 5). The tool's procedure was built
on the hand calculation below, from the targets of 66 dB of gain, 55 degrees
of phase margin at unity feedback with 0.5 pF, and 2.5 MHz of GBW, and the
figures of this section and of sections 3 to 9 are those of the hand-sized
op-amp. The tool keeps every device of the hand calculation but three: the
pair is 4/0.5 um x 4 (against 4/1 x 4), the Miller capacitor 11.97 um a side
(against 11.5) and the nulling resistor 20.31 um (against 20), and vref is
0.68 V. Section 5.1 gives the benches with the tool's sizes.

2.1 Bias
--------

The bias diode mb, the tail m5 and the sink m7 are one unit of W/L = 2/2 um,
at 1, 1 and 4 units, so a 0.5 uA bias gives 0.5 uA in the tail and 2 uA in the
second stage, 3 uA in all. A PTAT bias keeps gm of the weak-inversion devices
nearly constant over temperature, because gm = I / (n Vt). The sink ratio
matches the load ratio (m6 is eight units of m4), so the second stage's gate
sits near the mirror's gate level, which keeps the systematic offset small
(section 3).

2.2 Gain
--------

Every gain device is in weak inversion, where gm/gds hardly depends on the
current, so the gain is set by the channel lengths. Lengths of 1 um for the
pair and the PMOS devices and 2 um for the NMOS mirrors give the figures
below, printed by ``pytest -s tests/test_oppoint.py`` (the schematic at tt,
27 C and 1.8 V in unity feedback at 0.65 V, chopper low) at commit 9cef28a.

.. list-table::
   :header-rows: 1

   * - device
     - W/L x m (um)
     - ID (uA)
     - gm (uS)
     - gds (nS)
     - gm/ID (1/V)
   * - m1, m2
     - 4/1 x 4
     - 0.233
     - 5.88
     - 43.7
     - 25.3
   * - m3, m4
     - 2/1 x 1
     - 0.233
     - 3.92
     - 6.9
     - 16.8
   * - m5
     - 2/2 x 1
     - 0.465
     - 9.19
     - 189
     - 19.8
   * - m6
     - 2/1 x 8
     - 2.01
     - 33.6
     - 53.4
     - 16.7
   * - m7
     - 2/2 x 4
     - 2.01
     - 39.4
     - 227
     - 19.6

The first stage gives gm1 / (gds2 + gds4) = 116.3 (41.3 dB) and the second
gm6 / (gds6 + gds7) = 120.0 (41.6 dB), so the DC gain is 82.90 dB. The same
test asserts that this lies within 0.5 dB of the loop-gain bench, which reads
82.89 dB at the same corner.

2.3 Bandwidth and phase margin
------------------------------

The Miller capacitor is 11.5 x 11.5 um of cap_mim_m3_1, 0.27 pF with the
model's edge growth, so GBW = gm1 / (2 pi Cc) = 3.5 MHz. The second-stage pole
at the output is near gm6 / (2 pi CL) = 10.7 MHz with 0.5 pF of load. The
nulling resistor is 20 um of xhigh_po_0p35, about 120 kohm with its contacts,
well above 1/gm6 = 30 kohm, so the zero lies in the left half-plane near
6.4 MHz. A two-pole estimate is no guide to the phase margin here, because
the pole of the nulling branch and the mirror pole at x lie within a decade
of the crossing, so the resistor and capacitor were chosen by runs of the
bench on the extracted layout at the corners with the least margin (ss_hot
and ff_hot, where the MiM and the resistor are at their low corner) and the
least bandwidth (ss_cold). The output chopper's switch that drives y lies
inside the Miller loop. With the swapped mirror the least margin after
extraction fell from 68.0 to 65.8 degrees (ss_hot).

3 Offset and the chopper
========================

3.1 What the chopper leaves
---------------------------

The pair's and the mirror's mismatch reverse with phich, so their pumped
charge cancels over each pair of cycles. The systematic offset does not
reverse. In both states the output-side drain sits at the second stage's gate
level Y and the diode side at the mirror's gate level G, so an input offset
(G - Y) / A1 keeps its sign, where A1 is the first stage's gain. Mismatch of
the second stage and of the bias mirrors enters through Y. This part,
(Vos_a + Vos_b) / 2 over the two static chopper states, is what the pixel
pumps m (C1 / C2) times per sweep. The budget below the reset level at 1.62 V
and the low MiM corner (C2 = 0.40 pF) allows 0.09 V for it, which is 0.3 mV
over 284, and two rows of the project's own in signoff/gmci_cells.toml hold
it with margin.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - where
   * - opamp_offset_residual
     - offset.offset_residual_mv
     - -0.1 to 0.1 mV
     - every corner, nominal cell
   * - opamp_offset_residual_mc
     - offset.offset_residual_mv
     - mean and three sigma within -0.25 to 0.25 mV
     - 20 fixed-seed samples at tt
   * - opamp_offset_residual_mc60
     - offset.offset_residual_mv
     - as above, 60 samples
     - signoff/gmci_pixel_pvt.toml only

signoff takes "3sigma" as the mean of the samples plus and minus three times
their standard deviation with the n - 1 denominator, and both ends must lie
within the row's limits. Sample k runs with ``.option seed=k`` and the
mismatch switch of the models on (MC_MM_SWITCH = 1). This was read from
build/signoff/gmci_pixel/report.json and the 20 run decks of
``signoff run signoff/gmci_pixel.toml`` at commit b4c6430, whose two printed
ends (-0.14997 and 0.080624 mV) equal the mean of -0.03467 mV plus and minus
three sample deviations of 0.03843 mV, and not the population deviation.

3.2 Offset bench
----------------

benches/offset.sp closes the op-amp at unity feedback with inp at vref, runs
an operating point with phich low, changes phich to high by ``alter`` on the
same instance, so one mismatch draw serves both states, and runs a second
operating point. It prints offset_a_mv, offset_b_mv, offset_residual_mv and
the current that each input draws into the cell in both states
(inn_leak_a_pa and so on, positive into the cell). The deck runs with gmin at
1e-15, because the default of 1e-12 adds 2.6 pA to each input and hides the
junction leakage of the input switches.

tests/test_offset.py checks the bench with 3 mV sources placed in a test copy
of the schematic, at tt. The figures below are from that file at commit
0eb5884. The old topology, where the output chopper switched the pair's
drains onto a fixed mirror, was run once with the same mirror source outside
the tests.

.. list-table::
   :header-rows: 1

   * - source
     - expected
     - state a (mV)
     - state b (mV)
     - reversing part (mV)
     - residual shift (uV)
   * - none
     -
     - -0.0373
     - -0.0373
     - 0
     -
   * - pair gate (m1)
     - reversing -3 mV
     - -3.0371
     - +2.9630
     - -3.0000
     - +0.2
   * - mirror gate (m4)
     - reversing 3 mV x gm4 / gm1 = +1.997 mV
     - +1.9716
     - -2.0211
     - +1.9964
     - +12.5
   * - mirror gate (m4), old topology
     -
     - +1.9733
     - +1.9733
     - 0
     - +2010
   * - second-stage gate (m6)
     - residual -3 mV / A1 = -25.8 uV, A1 = 116.2
     - -0.0631
     - -0.0631
     - 0
     - -25.8

The test also asserts that two runs of the bench with mismatch and one seed
give one figure and that a second seed gives another (seeds 1, 1 and 2 gave
-0.000553, -0.000553 and -0.0934 mV).

3.3 Offset before and after
---------------------------

The table below gives the two parts of the offset over mismatch at tt.

.. list-table::
   :header-rows: 1

   * - cell
     - run
     - reversing part, sigma
     - residual, mean and sigma
   * - old topology, extracted
     - the probe behind this change, 20 samples (figure quoted, not re-run)
     -
     - sigma 2.56 mV
   * - old topology, schematic
     - tt_mm, seeds 1 to 20, default gmin (8 of 20 seeds converged)
     - 2.36 mV
     - -0.559 mV, 1.32 mV
   * - swapped mirror, schematic
     - tt_mm, seeds 1 to 20, gmin 1e-15
     - 5.39 mV
     - -0.061 mV, 0.038 mV
   * - swapped mirror, extracted
     - ``signoff run signoff/gmci_pixel.toml``, 20 samples, commit 9cef28a
     -
     - -0.041 mV, 0.047 mV (ends -0.181 and +0.098 mV)
   * - swapped mirror, extracted
     - ``make pvt``, 60 samples, commit 9cef28a
     -
     - -0.039 mV, 0.040 mV (ends -0.158 and +0.081 mV)

The schematic rows were run with benches/offset.sp composed by
gmci.spice.compose at corner tt_mm with ``.option seed=k`` for k from 1 to
20. The reversing part is larger than before, because the mirror's mismatch
now joins it. In the pixel it makes the output step by (C1 / C2) times that
part from one cycle to the next, about 24 mV per sigma with C1 = 2 pF and
C2 = 0.45 pF, and the step cancels at the end of each pair of cycles. The
sizing tool must keep one such step at 3.5 sigma inside the output range.

The 20-sample figure moves when the extracted netlist's devices are
renumbered, because each seed's draws then fall on other devices. Between
two layouts with the same circuit it moved from -0.150 to -0.181 mV.

4 Chopper toggle
================

benches/toggle.sp holds the op-amp in an integrator with C2 = 0.45 pF from
inn to out and 0.5 pF of load. A bench switch like S4 resets C2 and opens at
2 us, and phich, driven through 1 kohm, toggles once per 50 us cycle, twice in
each direction. The deck prints the charge that each toggle leaves at the
inverting input, Q = -C2 x the change of v(out) - v(inn) between settled
levels before and after the edge (positive into inn), as charge_rise_fc and
charge_fall_fc (means over the toggles), their sum charge_pair_fc, and the
settling time of each toggle's glitch to 0.1 mV, settle_rise_us and
settle_fall_us (the larger of each direction). The bench runs with gmin at
1e-15, and tests/test_toggle.py checks it against a model cell that injects
known charges and settles with a known time constant.

The net charge of a pair of toggles is what the pixel pumps, 32 times per
64-cycle sweep, and the budget allows 0.01 V on 0.40 pF for it, which is
0.125 fC per pair. Stretch rows of the project's own print the pair charge
against that bound and the settling against the dump's 2.5 us.

At each edge one input switch at inn opens and the other closes. The
inverter delays phichb, so the rising edge is make-before-break and the
falling edge break-before-make, and the edges leave unequal charges. After
extraction the pair charge follows the wiring coupling of phichb onto g1 and
g2 most of all. A first layout of the swapped mirror read -0.130 fC at ff_hot
in ``signoff run signoff/gmci_pixel.toml`` at commit 30aad99,
with 0.123 fF from g2 to phichb against 0.043 fF from g1. Running the phichb
gate bar under both gate straps and raising the input chopper 0.5 um clear of
the gate tracks brought these to 0.093 and 0.040 fF and the pair charge to
the figures of section 5.

5 Results
=========

5.1 With the tool's sizes
-------------------------

The table below is from ``signoff run signoff/gmci_pixel.toml -j 4`` on the
tree of commit 8ad4cfe, extracted, with the sizes that ``gmci size reference``
wrote. Where the chopper states differ, the lower figure is given.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - phase margin (deg)
     - residual (mV)
     - toggle pair (fC)
     - settling rise / fall (us)
   * - tt
     - 82.43
     - 83.9
     - -0.037
     - -0.061
     - 0.15 / 0.20
   * - ss_cold
     - 82.50
     - 88.3
     - -0.052
     - -0.040
     - 0.20 / 0.32
   * - ss_hot
     - 80.91
     - 73.9
     - -0.038
     - -0.070
     - 0.08 / 0.18
   * - ff_hot
     - 81.46
     - 76.9
     - -0.024
     - -0.086
     - 0.08 / 0.19
   * - ff_cold
     - 82.96
     - 91.7
     - -0.039
     - -0.039
     - 0.16 / 0.31

Every op-amp row is met. The 20-sample row reads -0.136 and +0.047 mV for
the mean and three sigma. A first run of the tool's sizes, with the second
pole at 2.5 times GBW and the nulling zero on the second pole (Cc 0.245 pF,
Rz 12.4 um), read 56.7 degrees at ss_hot after extraction, which is why the
tool now keeps the ratios of the hand design.

5.2 With the hand sizes
-----------------------

The tables below give the benches at the five sign-off corners. The
extracted figures are from ``signoff run signoff/gmci_pixel.toml -j 4`` at
commit 9cef28a. The schematic figures are from ``signoff sim
signoff/gmci_pixel.toml BENCH --schematic --corner NAME --samples 0`` on the
same template (the schematic has not changed since commit b4c6430). Where the
two chopper states differ, the lower gain, bandwidth and margin are given
(they differ by less than 0.2 degrees and 0.1 dB).

.. list-table:: Loop gain
   :header-rows: 1

   * - corner
     - gain, schematic (dB)
     - gain, extracted (dB)
     - GBW, extracted (MHz)
     - phase margin, schematic (deg)
     - phase margin, extracted (deg)
   * - tt
     - 82.89
     - 82.89
     - 3.80
     - 83.1
     - 76.2
   * - ss_cold
     - 82.51
     - 82.51
     - 3.38
     - 88.3
     - 81.3
   * - ss_hot
     - 81.31
     - 81.31
     - 3.98
     - 73.3
     - 65.8
   * - ff_hot
     - 82.50
     - 82.49
     - 4.10
     - 76.1
     - 69.1
   * - ff_cold
     - 83.82
     - 83.82
     - 3.64
     - 91.4
     - 84.5

.. list-table:: Offset and input leakage, extracted
   :header-rows: 1

   * - corner
     - residual (mV)
     - state a (mV)
     - state b (mV)
     - current into inn (pA)
     - current into inp (pA)
   * - tt
     - -0.037
     - -0.037
     - -0.037
     - 0.004
     - 0.005
   * - ss_cold
     - -0.056
     - -0.056
     - -0.056
     - 0.003
     - 0.003
   * - ss_hot
     - -0.039
     - -0.036
     - -0.042
     - 11.3
     - 21.5
   * - ff_hot
     - -0.024
     - -0.021
     - -0.026
     - 11.3
     - 21.5
   * - ff_cold
     - -0.036
     - -0.036
     - -0.036
     - 0.003
     - 0.003

.. list-table:: Chopper toggle, extracted (schematic pair charge for comparison)
   :header-rows: 1

   * - corner
     - rise (fC)
     - fall (fC)
     - pair (fC)
     - pair, schematic (fC)
     - settling rise / fall (us)
   * - tt
     - -0.199
     - 0.146
     - -0.053
     - 0.028
     - 0.15 / 0.22
   * - ss_cold
     - -0.160
     - 0.139
     - -0.021
     - 0.052
     - 0.20 / 0.34
   * - ss_hot
     - -0.183
     - 0.127
     - -0.056
     - 0.029
     - 0.10 / 0.20
   * - ff_hot
     - -0.239
     - 0.161
     - -0.079
     - 0.022
     - 0.10 / 0.20
   * - ff_cold
     - -0.206
     - 0.171
     - -0.035
     - 0.038
     - 0.16 / 0.33

Every corner meets opamp_gain (60 dB), opamp_phase_margin (55 degrees),
opamp_offset_residual and opamp_offset_residual_mc, and the targets of 66 dB
and 2.5 MHz. The worst figures are 81.31 dB and 65.8 degrees at ss_hot, a
residual of -0.056 mV at ss_cold, and -0.181 mV for the 20-sample row. The
toggle charge per pair stays within 0.125 fC and every glitch settles within
0.34 us.

The input leakage at 125 C is junction leakage of the input switches, the
same at 1.62 and 1.98 V. inn takes the shared middle strip of the input
chopper, so it draws half the current of inp (11.3 against 21.5 pA), and
inp is driven from vref in the pixel. In the pixel the 11.3 pA at inn flows
through C2 for the whole sweep, about 80 mV over 3.2 ms on 0.45 pF toward
the upper side, and the sizing tool must count it at the hottest corner.

The full set of 33 PVT corners, from ``make pvt`` at commit 9cef28a with the
hand sizes, gave at least 80.86 dB (sf, 1.62 V, 125 C), at least 60.2 degrees
(fs, 1.98 V, 125 C), a residual between -0.060 and -0.024 mV, a pair charge
between -0.105 and -0.015 fC, and settling within 0.30 us. doc/pvt/table.md
no longer holds that run. With the tool's sizes, ``make pvt`` at commit
50a821b gives at least 79.72 dB (ff, 1.62 V, 125 C), at least 68.21 degrees
(fs, 1.98 V, 125 C), a residual between -0.056 and -0.023 mV, a pair charge
between -0.116 and -0.038 fC, and settling within 0.28 us.

The bias in these benches is an ideal PTAT current, so the spread of the
resistor in the real PTAT bias is not in these figures. It enters when
gmci_ptat feeds the op-amp in the pixel.

6 Crossings
===========

The three benches were run once at the crossings of process, supply and
temperature that the ranges allow, on the extracted cell. The figures are
from the same ``make pvt`` run at commit 9cef28a, whose corners include
these four. Each meets every row and stretch bound.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - phase margin (deg)
     - residual (mV)
     - current into inn (pA)
     - pair charge (fC)
     - settling rise / fall (us)
   * - sf, 1.62 V, -40 C
     - 81.89
     - 76.8
     - -0.048
     - 0.003
     - -0.030
     - 0.18 / 0.23
   * - fs, 1.62 V, -40 C
     - 82.68
     - 70.7
     - -0.060
     - 0.003
     - -0.015
     - 0.19 / 0.24
   * - sf, 1.98 V, 125 C
     - 82.62
     - 77.8
     - -0.024
     - 11.3
     - -0.056
     - 0.18 / 0.20
   * - fs, 1.98 V, 125 C
     - 82.74
     - 60.2
     - -0.029
     - 11.3
     - -0.105
     - 0.29 / 0.29

7 Loop-gain bench
=================

benches/loopgain.sp closes the op-amp at unity feedback with 0.5 pF at the
output and measures the loop gain with Tian's probe (a series voltage source
and a shunt current source at the output). Two AC runs, voltage and current
injection, give the return ratios Tv and Ti, and the loop gain is
T = (Tv Ti - 1) / (Tv + Ti + 2). The deck clears the division by the probe
current, so a probe into an ideal gate gives T = Tv. Two copies of the cell
hold the chopper at each of its states, and both print dc_gain_db,
unity_gain_hz and phase_margin_deg. The bias is an ideal PTAT current of
0.5 uA at 27 C.

tests/test_loopgain.py checks the bench against two-pole model cells whose
figures are known in closed form, against a second simulation of the real
cell and against an open-loop DC sweep, all at tt. The figures below are from
that file at commit 7f71b09. The two-pole cells are held to 0.1 dB,
0.2 degrees and 1%, the schematic to 2 degrees and 5%.

.. list-table::
   :header-rows: 1

   * - case
     - closed form or second simulation (dB, deg, MHz)
     - bench (dB, deg, MHz)
   * - two-pole cell
     - 70.00, 65.55, 4.581
     - 70.00, 65.55, 4.582
   * - gain just under the row
     - 59.01, 65.60, 4.581
     - 59.01, 65.60, 4.582
   * - gain just over the row
     - 61.00, 65.59, 4.581
     - 61.00, 65.58, 4.582
   * - margin just under the row
     - 70.00, 53.98, 7.325
     - 70.00, 53.98, 7.327
   * - margin just over the row
     - 70.00, 55.99, 6.798
     - 70.00, 55.99, 6.800
   * - 12.5 kohm on inn, true loop gain (Tv alone reads 70.01, 108.4, 23.49)
     - 59.05, 87.77, 1.425
     - 59.05, 87.77, 1.425
   * - schematic, open-loop AC with a DC feedback path
     - 82.86, 83.16, 4.050
     - 82.89, 83.14, 4.052
   * - schematic, open-loop DC sweep
     - 82.88
     - 82.89

The open-loop AC run loads out with the input of a replica op-amp in the same
chopper state, because the pair's input loads out in the closed loop. Without
it the margin read 2.2 degrees high.

8 Layout
========

The layout is drawn by src/gmci/layout from the sizing file, with the
project's own gdstk primitives, and is 30.4 x 23.65 um to the guard ring's
outer edge (732.5 um2 by signoff's area figure, which includes the implant
around the ring). The floorplan is as follows.

- The input pair is a 2 x 2 cross of two-finger devices (m1 m1 m2 m2 over
  m2 m2 m1 m1) with a dummy at each end of both rows.
- The bias row holds m7, m5, mb and m7 as D m7 m7 m5 D and D mb m7 m7 D, with
  m5 and mb next to each other across a break in the diffusion that the vss
  sources need.
- m3 and m4 are adjacent in the N-well row (D m3 m4 D), with m6 beside them,
  all with dummies. Their drains drop in metal 3 to the pair's drain tracks,
  one on each side of the row, and the mirror gate and the second stage's
  gate drop from their gate bars in metal 2. An n-tap ring on vdd surrounds
  the N-well.
- The two chopper islands are alike and sit one above the other beside the
  pair: inp, g2, inn, g1, inp at the inputs and x, d1, y, d2, x at the
  outputs. inn takes the shared middle strip, which halves its junction
  leakage. The phichb gate bar runs under both inner straps of each island.
- The Miller MiM lies over the switches' row and the folded nulling resistor,
  never over the input pair.
- A closed p-tap ring on vss surrounds the cell. Every port is labelled on
  metal in the top cell.

After extraction at commit 9cef28a, d1 carries 8.35 fF and d2 7.68 fF of
wiring capacitance, because their metal 3 drops differ in length by 0.5 um.

Dummies whose diffusion is shared with a signal node have their gate on that
node too, because signoff's LVS drops a dummy only when all its terminals are
on one net. Deleting the two dummies of the load row (gates on d1 and d2) from
the extracted netlist of the run above and running that run's ss_hot deck
again raised the phase margin from 65.77 to 67.57 degrees, so they cost
1.8 degrees.

The sign-off extracts capacitance only (parasitics "c", signoff's default),
so no wire resistance is in the extracted figures. Antenna rules and density
rules are not run on this cell.

9 Tail fault
============

The planted fault tests/faults/tail_halved.patch cuts the tail m5 from
W/L = 2/2 to 0.5/8 (one sixteenth). The gain of a weak-inversion stage hardly
follows its current, and the fault is not caught: on the swapped-mirror
topology the fault run of ``signoff run signoff/gmci_pixel.toml`` at commit
8819edb read 81.07 dB (ss_hot) to 84.17 dB after extraction, against 60 dB.
Reductions of 1/2, 1/4, 1/8, 1/16 and 1/38 were run on the schematic of the
first topology and all stayed near 83 dB (the patch's header gives the
figures), and 1/64 has no model bin at the least width. The fault stays
listed in signoff/pending.
