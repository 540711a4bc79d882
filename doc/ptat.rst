==========================
gmci_ptat design notes
==========================

1 Design
========

gmci_ptat sources the op-amp's bias current, 0.5 uA at 27 C and proportional
to absolute temperature, into the op-amp's ibias pin. Its ports are
``ibias vdd vss``. The current is I = Vt ln(8) / R.

- Two pnp_05v5_W0p68L0p68 devices, q1 (m = 1) and q8 (m = 8), have their
  collectors and bases on vss. The resistor r (res_high_po_0p35) lies between
  er and q8's emitter e8.
- The PMOS sources p1 and p8 feed e1 and er from one gate, pg. pout mirrors
  them into ibias at 1:1, and pbias feeds the loop amplifier's bias diode at
  1:4.
- The loop amplifier is an NMOS pair (a1, a2) with a PMOS mirror load
  (l1, l2). It forces e1 = er, so Vbe1 - Vbe8 = I R. er sits on the diode
  side, so pg rises with er - e1, and the loop feedback is negative through
  the resistor.
- The gate capacitor cg (MiM, pg to vss) sets the loop's dominant pole. It goes
  to vss rather than vdd, so pg stays low while the supply ramps up from 0 V
  or dips and returns, and the sources come up conducting.
- The start-up latch pulls the loop out of its zero-current state with a
  steady supply. hold starts low on its own MiM capacitor ch, so pullup lifts
  start and kick pulls pg down. Once the bias diode carries current, sense
  clears start, reset lets go of hold, and charge (a small mirror of the
  sources) lifts hold to vdd, which turns pullup off. Once the bias runs,
  every start-up device is off.

The node pg is the bias loop's forced-start node: the start-up bench begins its
reference operating point from ``.nodeset v(xdut.xptat.pg)=0.8``.

2 Sizing
========

``gmci size`` keeps the devices of this section and sets the resistor to
dVbe / ibias with dVbe read from the model, which gives l = 112.11 um for
0.5 uA in the reference sizing (doc/sizing.rst, section 5). The figures of
section 3 were taken with the hand length of 112.3 um, except section 3.4.

The sizes are held in design/reference/sizing.toml, group [ptat].

2.1 Current and resistor
------------------------

Each branch carries the output current, 0.5 uA at 27 C. The PTAT then draws
two branches, the 0.5 uA output and 0.25 uA for the loop amplifier (bias diode
and tail at 0.125 uA each), 1.75 uA in all.

The installed model gives the PNP pair a dVbe of 56.25 mV at 0.5 uA and 27 C,
4.6% above Vt ln(8) = 53.79 mV (the small PNP's emission coefficient is
1.028). R = 56.25 mV / 0.5 uA = 112.5 kohm. With the high_po equation of the
kit (325 ohm per square, effective width 0.326 um, 0.247 um added to the
length, 718 ohm of head), this is l = 112.3 um at w = 0.35 um.

The resistor was chosen from the spread that the installed models give. The
factors below are I(corner) / I(tt, 27 C), taken as dVbe of the pair on ideal
0.5 uA sources over each resistor alone, from ngspice operating points of a
scratch deck that is not kept.

.. list-table::
   :header-rows: 1

   * - corner
     - xhigh_po
     - high_po
   * - ss_cold, ff_cold (-40 C, res high)
     - 0.67
     - 0.72, 0.68
   * - ss_hot, ff_hot (125 C, res low)
     - 1.56
     - 1.51, 1.41
   * - ss, -40 C, res low
     - 0.91
     - 0.97
   * - ff, 125 C, res high
     - 1.15
     - 1.06

The spreads look alike, but the xhigh_po figures hold no temperature
coefficient. The body of the installed xhigh_po is a voltage-dependent
resistor, and ngspice 45 drops the TC1 and TC2 of its model card on it: 20 um
read 147.25 to 147.29 kohm at -40, 27 and 125 C (tt). The card's own TC1 is
-1.47e-3 - 5e-7 x 2000 = -2.47e-3 per K, which would lift the 125 C factor
to about 2. high_po has TC1 = +0.514e-3 per K, which ngspice applies, so its
simulated spread holds. gm of the op-amp's weak-inversion devices goes as
I / T, which at ss_cold is 0.93 of its 27 C value with high_po, against 0.86
with xhigh_po in simulation and about 0.74 with its card's TC. The price is
length: 112 um against 15 um.

2.2 Loop amplifier range
------------------------

The emitters sit at Veb of q1: 0.55 V at 125 C and 0.84 V at -40 C with the
small PNP, about 80 mV above the W3p40L3p40 device at 125 C. The NMOS pair
(W/L = 4/2 x 2 at 62 nA each) is in weak inversion and needs about 0.40 V of
Vgs at ss and 125 C, which leaves its tail 0.14 V of drain voltage. At -40 C
the pair's sources sit near 0.25 V and the load near vdd - 1.1 V, so every
device stays in saturation down to 1.62 V. The load is W/L = 2/4, the same
current density as the sources, so pg sits within 5 mV of the load's gate and
the systematic offset stays under 0.06 mV.

2.3 Start-up
------------

sense (W/L = 16) mirrors the bias diode (W/L = 1) and can sink about 2 uA at
27 C, more than pullup (0.55/20) gives with its gate at vss, so the latch
leaves its start state once the bias runs: the operating point with pg forced
ends with start near 0 V and hold at vdd at all seven corners of section 3.1.
kick (1/0.5) only has to beat the loop amplifier's output, which is off while
the bias is dead. Without cg and the latch the loop never left zero current on
the 10 us ramp (section 3.3).

3 Figures
=========

3.1 Current and supply
----------------------

Operating points of the deck ``CONTEXT`` in tests/test_ptat.py (the PTAT
feeding gmci_opamp at unity feedback on 0.65 V, schematic, .nodeset on pg),
run at commit 992fb18 at the five sign-off corners and the two crossings.
``pytest tests/test_ptat.py`` passed all 31 cases at that commit.

.. list-table::
   :header-rows: 1

   * - corner
     - ibias (uA)
     - factor
     - Vt ln(8) / R (uA)
     - PTAT supply (uA)
     - with op-amp (uA)
     - er - e1 (mV)
     - pg (V)
   * - tt
     - 0.500
     - 1.000
     - 0.477
     - 1.74
     - 4.22
     - 0.013
     - 0.800
   * - ss_cold
     - 0.361
     - 0.722
     - 0.346
     - 1.26
     - 3.02
     - -0.015
     - 0.506
   * - ss_hot
     - 0.758
     - 1.517
     - 0.724
     - 2.64
     - 6.42
     - 0.014
     - 0.746
   * - ff_hot
     - 0.709
     - 1.417
     - 0.676
     - 2.47
     - 6.02
     - 0.049
     - 1.137
   * - ff_cold
     - 0.338
     - 0.675
     - 0.324
     - 1.17
     - 2.84
     - 0.007
     - 0.894
   * - ss, 1.62 V, -40 C, res and cap low
     - 0.482
     - 0.965
     - 0.463
     - 1.68
     - 4.02
     - -0.014
     - 0.492
   * - ff, 1.62 V, 125 C, res and cap high
     - 0.529
     - 1.057
     - 0.507
     - 1.85
     - 4.50
     - 0.056
     - 0.799

The same deck with device probes at tt, ss_cold and ff_hot put every start-up
device at 26 pA or less (kick at ff_hot).

3.2 Start-up
------------

``signoff sim`` of benches/startup.sp with ``--schematic`` at commit 992fb18,
one corner at a time, through a configuration that adds a gmci_pixel cell.
The pixel was a local stand-in holding only gmci_opamp and gmci_ptat, as the
pixel template was not in this tree. The crossings ran the same deck in
ngspice directly. Figures are in us. The 10 us ramp is timed from the start of
the ramp, the other two events from VDD reaching its final value.

.. list-table::
   :header-rows: 1

   * - corner
     - reference (uA)
     - 10 us ramp
     - 10 ms ramp
     - brown-out
     - startup_us
   * - tt
     - 4.218
     - 10.14
     - 0
     - 0.14
     - 10.14
   * - ss_cold
     - 3.017
     - 13.12
     - 0
     - 0.30
     - 13.12
   * - ss_hot
     - 6.416
     - 10.14
     - 0
     - 0.14
     - 10.14
   * - ff_hot
     - 6.016
     - 10.14
     - 0
     - 0.14
     - 10.14
   * - ff_cold
     - 2.837
     - 10.30
     - 0
     - 0.30
     - 10.30
   * - ss, 1.62 V, -40 C, res and cap low
     - 4.022
     - 24.9
     - 0
     - 0.14
     - 24.9
   * - ff, 1.62 V, 125 C, res and cap high
     - 4.496
     - 10.30
     - 0
     - 0.30
     - 10.30

The bench's brown-out holds VDD at 0.3 V for 20 us. Dips to 0, 0.6, 0.9 and
1.2 V, run once on the same deck at ss_cold, ff_cold, tt and the cold
crossing, recovered within 2.7 us.

3.3 Start-up removed
--------------------

tests/faults/ptat_startup_removed.patch takes out cg and the latch. On the
same stand-in, with the deck run in ngspice directly, the 10 us ramp never
reached the reference within 210 us at any of the seven corners above, and the
10 ms ramp failed at tt and at -40 C.
With cg kept and only the latch taken out, all seven corners started, so the
latch covers only a loop that has lost its current with the supply steady.

3.4 Start-up in the pixel
-------------------------

With the pixel template and the tool's sizes in place, ``signoff run
signoff/gmci_pixel.toml -j 4`` on the tree of commit 8ad4cfe ran the start-up
bench on the schematic of gmci_pixel at the five sign-off corners. The bench
holds the pixel in its reset phase (S1, S2 and S4 closed). In the hold phase
that it first used, the virtual ground floats, the op-amp's current wanders
with it, and the figure read the full simulated time at every corner. The
row is met on the schematic, with 10.12 to 13.14 us (the worst at ss_cold,
the 10 us ramp).

3.5 Full PVT set
----------------

``make pvt`` at commit 8ad4cfe ran the start-up bench on the schematic at the
33 corners of the full set. 32 corners read 10.1 to 24.7 us, the worst at ss,
1.62 V, -40 C with res and cap low. One corner, ff, 1.98 V, -40 C, read the
full 210 us of the 10 us ramp.

The PTAT was not the cause. A rerun of that deck at the same corner, in
sign-off's start-up file and with the levels at the end of the 10 us ramp
printed, shows the PTAT at its forced-start level (pg 0.887 V, ib 0.621 V,
as in the forced-start operating point) and the op-amp far from it, with out
at 2.60 V and y at -1.15 V. The compensation node yz had run away to 1.0 MV,
far past the 233 V beyond which the kit's xhigh_po body resistance turns
negative, and the plan's review traces the start to one trap step that put
532 V on yz. The vdd current of -1.1 mA and the 1.46 mA once read as m6's
were the current of rz into cc, which 0.29 pF rising by 1 MV in about 200 us
also gives (1.47 mA). The earlier reading, a run that breaks Kirchhoff's law,
is withdrawn.

The start-up bench now runs at reltol 1e-4, and every transient bench stops
a run in which yz leaves -0.5 V to VDD + 0.5 V (doc/pixel.rst, section 5).
The same deck at reltol 1e-4 reads 10.23 us at ff, 1.98 V, -40 C with yz
between 0 and 0.91 V, and the old deck now stops with "yz reached ... 1.00E+06
V" (both run by ngspice in a copy of sign-off's run folder, commit 698f9ad).
``make pvt`` at commit 50a821b reads 10.14 to 24.53 us at the 33 corners,
the worst still at ss, 1.62 V, -40 C with res and cap low, and 10.23 us at
ff, 1.98 V, -40 C (doc/pvt/table.md).

