* =============================================================================
* toggle_opamp.spice  op-amp model with known toggle charge
* =============================================================================
* The test sets the global parameters toggle_q_rise and toggle_q_fall (charge
* into inn at each edge of phich, C), toggle_gm_early and toggle_gm_late (S,
* before and after time toggle_split) and toggle_leak (steady current into inn).
* At unity feedback through C2 the output settles with tau = 0.5 pF / gm.

.subckt gmci_opamp inp inn out ibias phich vdd vss

* edge charge: v(phich) - v(lag) integrates to 2 ns times the swing of each edge
Elag copy vss phich vss 1
Rlag copy lag 2k
Clag lag vss 1p
Binj vss inn I = ({toggle_q_rise}*max(v(phich) - v(lag), 0) - {toggle_q_fall}*min(v(phich) - v(lag), 0))/(2n*v(vdd, vss))

* single-pole amplifier
Bgm vss out I = (time < {toggle_split} ? {toggle_gm_early} : {toggle_gm_late})*(v(inp) - v(inn))
Rout out vss 1e12

* steady leakage of the hold
Ileak vss inn {toggle_leak}

Rbias ibias vss 1e6

* quiet compensation node for the bench's guard
Ryz yz vss 1k
.ends gmci_opamp
