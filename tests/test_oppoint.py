# =============================================================================
# test_oppoint.py  op-amp gain from its operating point
# =============================================================================

import math

import pytest

from gmci import spice

DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6", "m7")


def oppoint(root, netlist):
    figures = spice.run(spice.compose((root / "tests" / "cases" / "opamp_oppoint.sp").read_text(),
                                      include=[netlist]))
    table = {}
    for quantity in ("id_ua", "gm_us", "gds_ns"):
        found = spice.values(figures, quantity)
        assert len(found) == len(DEVICES)
        for device, value in zip(DEVICES, found):
            table.setdefault(device, {})[quantity] = value
    return table


def test_gain_from_oppoint_matches_probe(root, opamp_netlist):
    table = oppoint(root, opamp_netlist)
    print()
    for device, row in table.items():
        print(f"{device}: id {row['id_ua']:.3f} uA, gm {row['gm_us']:.2f} uS, "
              f"gds {row['gds_ns']:.1f} nS, gm/id {row['gm_us'] / row['id_ua']:.1f} 1/V")

    # With the chopper low, m1's drain is the diode side and m2 with m4 drive y.
    first = table["m1"]["gm_us"] / (table["m2"]["gds_ns"] + table["m4"]["gds_ns"]) * 1e3
    second = table["m6"]["gm_us"] / (table["m6"]["gds_ns"] + table["m7"]["gds_ns"]) * 1e3
    hand_db = 20 * math.log10(first * second)
    print(f"first stage {first:.1f}, second stage {second:.1f}, gain {hand_db:.2f} dB")

    probe = spice.values(spice.run(spice.compose((root / "benches" / "loopgain.sp").read_text(),
                                                 include=[opamp_netlist])), "dc_gain_db")
    assert hand_db == pytest.approx(probe[0], abs=0.5)

    # the tail mirrors the bias 1:1 and the second-stage sink 4:1
    assert table["m5"]["id_ua"] == pytest.approx(0.5, rel=0.1)
    assert table["m7"]["id_ua"] == pytest.approx(4 * table["m5"]["id_ua"], rel=0.1)
    assert table["m1"]["id_ua"] + table["m2"]["id_ua"] == pytest.approx(table["m5"]["id_ua"], rel=0.01)
