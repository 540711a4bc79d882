* =============================================================================
* two_pole_opamp.spice  two-pole op-amp model for the loop-gain bench
* =============================================================================
* A0 = gm1 r1 gm2 r2 = 1e-5 * 1e8 * 1e-4 * 3.1623e4 = 3162.3 (70.0 dB)
* first pole 1/(r1 c1) = 1e4 rad/s, second 1/(r2 (c2 + 0.5 pF load)) with c2 = 0

.subckt gmci_opamp inp inn out ibias phich vdd vss
G1 vss n1 inp inn 1e-5
R1 n1 vss 1e8
C1 n1 vss 1p
G2 vss out n1 vss 1e-4
R2 out vss 3.1623e4
Rbias ibias vss 1e6
.ends gmci_opamp
