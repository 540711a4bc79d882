# =============================================================================
# test_operating.py  the sizing's own ngspice runs on bad input
# =============================================================================

import math
from pathlib import Path

import numpy as np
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


# =============================================================================
# Against a second figure
# =============================================================================

def test_response_against_the_tables_at_tt(opamp_netlist):
    # The band 30 to 300 kHz reads gm1 / (2 pi Cc), which the tables give as
    # 3.24 MHz at tt for the reference op-amp, and the DC gain of 82.8 dB.
    text = Path(opamp_netlist).read_text()
    a0, gbw = operating.opamp_response(text, TT, 0.68, 0.5e-6, 1.1e-12)
    assert gbw == pytest.approx(3.24e6, rel=0.1)
    assert 20 * math.log10(a0) == pytest.approx(82.8, abs=1.0)


def test_weak_switch_against_another_seed():
    # 64 other draws of the 1.0/0.15 um switch at ss and -40 C: the 3.5 sigma
    # figure of log R moves by about exp(3.5 x 0.33 x 0.09), 11%, between seeds
    settings = {"process": "ss", "vdd": 1.62, "temp": -40.0, "rescap": "high"}
    lines = ["switch mismatch, seed 2", "Vg g 0 {vdd}", "Vs s 0 0.68"]
    for sample in range(64):
        lines += [f"Vd{sample} d{sample} s 1m",
                  f"Xs{sample} d{sample} g s 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 "
                  "ad=0.145 as=0.145 pd=1.29 ps=1.29"]
    lines += [".option seed=2 gmin=1e-15", ".control", "op"]
    lines += [f"let r{sample} = 1m/(-i(Vd{sample}))" for sample in range(64)]
    lines += [f'echo "r = $&r{sample}"' for sample in range(64)]
    lines += [".endc", ".end"]
    values = spice.values(spice.run(spice.compose("\n".join(lines), "ss_mm", 1.62, -40.0)), "r")
    logs = np.log(values)
    other = math.exp(logs.mean() + 3.5 * logs.std(ddof=1))
    assert len(values) == 64
    assert operating.weak_switch_resistance(settings, 1.0, 0.68) == pytest.approx(other, rel=0.25)
