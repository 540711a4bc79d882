# =============================================================================
# test_operating.py  the sizing's own ngspice runs on bad input
# =============================================================================

from pathlib import Path

import pytest

from gmci import operating, spice

TT = {"process": "tt", "vdd": 1.8, "temp": 27.0, "rescap": "nom"}

# an "op-amp" that only follows its input, so it has no gain to read
FOLLOWER = """.subckt gmci_opamp inp inn out ibias phich vdd vss
Rfollow inp out 1k
Rbias ibias vss 1meg
.ends gmci_opamp
"""


def test_follower_has_no_open_loop_gain():
    with pytest.raises(spice.SpiceError, match="op-amp response: gain"):
        operating.opamp_response(FOLLOWER, TT, 0.68, 0.5e-6, 1e-12)


def test_broken_netlist_fails_the_response():
    with pytest.raises(spice.SpiceError):
        operating.opamp_response(FOLLOWER.replace(".ends gmci_opamp", ""), TT, 0.68, 0.5e-6,
                                 1e-12)


def short_table(deck, keep=None):
    """A run that writes one row too few, as a crashed sweep would."""
    Path(keep, "switch.txt").write_text("0.40 -1e-6 0.41 -1e-6\n")
    return []


def test_short_switch_table_fails(monkeypatch):
    monkeypatch.setattr(operating.spice, "run", short_table)
    operating._switch_table.cache_clear()
    try:
        with pytest.raises(spice.SpiceError, match="switch table at tt"):
            operating.switch_resistance({**TT, "vdd": 1.79}, 1.0, 0.68)
    finally:
        operating._switch_table.cache_clear()


def test_switch_resistance_falls_with_width_and_rises_with_vref():
    narrow = operating.switch_resistance(TT, 0.5, 0.68)
    wide = operating.switch_resistance(TT, 1.0, 0.68)
    higher = operating.switch_resistance(TT, 0.5, 0.70)
    assert wide < narrow < higher
