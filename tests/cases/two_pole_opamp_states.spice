* =============================================================================
* two_pole_opamp_states.spice  two-pole op-amp set per chopper state
* =============================================================================
* gm1 and r1 take their _low values with phich low and their _high values with
* phich high. The state is read at the operating point, and in AC analysis B1
* and B2 are a fixed transconductance and a fixed resistor. No parameter has a
* default, and ngspice stops on a case that leaves one out.

.subckt gmci_opamp inp inn out ibias phich vdd vss

* first stage
B1    vss n1  I = V(inp, inn) * (V(phich, vss) > 0.5 * V(vdd, vss) ? {gm1_high} : {gm1_low})
B2    n1  vss I = V(n1, vss) / (V(phich, vss) > 0.5 * V(vdd, vss) ? {r1_high} : {r1_low})
C1    n1  vss 1p

* second stage
G2    vss out n1 vss 1e-4
R2    out vss 3.1623e4

* input and bias loads
Rin   inn vss {rin}
Rbias ibias vss 1e6

.ends gmci_opamp
