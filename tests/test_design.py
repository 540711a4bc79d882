# =============================================================================
# test_design.py  sizing file reading and netlist rendering
# =============================================================================

import dataclasses
import re

import pytest

from gmci import design, netlist

REFERENCE = design.sizing_path("reference")


def edited(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert old in text
    target = tmp_path / "sizing.toml"
    target.write_text(text.replace(old, new, 1))
    return target


def test_reference_loads():
    sizing = design.load_sizing(REFERENCE)
    assert sizing["opamp"]["m1"].m == 4
    assert sizing["opamp"]["cc"].model == "cap_mim_m3_1"


@pytest.mark.parametrize("old, new, field", [
    ('[opamp.m5]\nmodel = "nfet_01v8"\nw = 2.0', '[opamp.m5]\nmodel = "nfet_01v8"\nw = -2.0', "m5.w"),
    ('[opamp.m5]\nmodel = "nfet_01v8"\nw = 2.0', '[opamp.m5]\nmodel = "nfet_01v8"\nw = "wide"', "m5.w"),
    ('[opamp.m1]\nmodel = "nfet_01v8"', '[opamp.m1]\nmodel = "nokit_nfet"', "m1.model"),
    ('m = 4\nrole = "input pair"', 'm = 0\nrole = "input pair"', "m1.m"),
    ('[opamp.cc]', '[opamp.cx]', "opamp.cc"),
])
def test_bad_field_is_named(tmp_path, old, new, field):
    with pytest.raises(design.SizingError, match=re.escape(field)):
        design.load_sizing(edited(tmp_path, old, new))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(design.SizingError, match="no sizing file"):
        design.load_sizing(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[opamp.m1\nw = 1\n")
    with pytest.raises(design.SizingError):
        design.load_sizing(garbled)


def test_netlist_follows_sizing():
    sizing = design.load_sizing(REFERENCE)
    sizing["opamp"]["rz"] = dataclasses.replace(sizing["opamp"]["rz"], l=5.5)
    text = netlist.render_opamp(sizing, "test")
    assert "Xrz y yz vss sky130_fd_pr__res_xhigh_po_0p35 l=5.5 m=1" in text
    assert re.search(r"^Xm1 d1 g1 tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 m=4 ad=0.58 as=0.58 pd=4.29 ps=4.29$", text, re.M)
    assert text.count("\nX") == 20
