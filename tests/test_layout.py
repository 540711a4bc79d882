# =============================================================================
# test_layout.py  cheap facts of the op-amp layout, by gdstk alone
# =============================================================================

import dataclasses

import gdstk
import pytest

from gmci import design
from gmci.layout import opamp
from gmci.layout.primitives import LAYER, TEXT
from gmci.opamp import PAIR_FINGERS
from runs import reference


def starved_tail():
    sizing = reference()
    sizing["opamp"]["m5"] = dataclasses.replace(sizing["opamp"]["m5"], w=0.5, l=8.0)
    return sizing


@pytest.fixture(scope="module", params=[reference, starved_tail], ids=["reference", "starved_tail"])
def layout(request, tmp_path_factory):
    target = tmp_path_factory.mktemp("gds") / "gmci_opamp.gds"
    opamp.draw(request.param()).write_gds(target)
    return gdstk.read_gds(target)


def shapes(cell, name):
    number, datatype = LAYER[name]
    return [p for p in cell.get_polygons() if (p.layer, p.datatype) == (number, datatype)]


def test_top_cell_is_gmci_opamp(layout):
    assert [cell.name for cell in layout.top_level()] == ["gmci_opamp"]


def test_every_port_is_labelled_on_its_metal(layout):
    top = layout.top_level()[0]
    found = {}
    for metal, (number, texttype) in TEXT.items():
        for text in top.labels:
            if (text.layer, text.texttype) == (number, texttype):
                found[text.text] = gdstk.inside([text.origin], shapes(top, metal))[0]
    assert set(found) >= set(opamp.PORTS)
    assert all(found[port] for port in opamp.PORTS)


def test_p_tap_ring_is_closed_around_all_diffusion(layout):
    top = layout.top_level()[0]
    ring = gdstk.boolean(shapes(top, "tap"), shapes(top, "psdm"), "and")
    (x0, y0), (x1, y1) = gdstk.Polygon([pt for p in ring for pt in p.points]).bounding_box()
    inside = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")

    # a gap in the ring would join the inside to the outer edge
    for piece in inside:
        (a0, b0), (a1, b1) = piece.bounding_box()
        assert a0 > x0 and b0 > y0 and a1 < x1 and b1 < y1
    corners = [pt for p in shapes(top, "diff") for pt in p.points]
    assert corners and all(gdstk.inside(corners, inside))


def test_rz_segments_add_up_to_its_length(layout):
    top = layout.top_level()[0]
    bodies = [p.bounding_box() for p in shapes(top, "polyres")]
    total = sum(y1 - y0 for (_, y0), (_, y1) in bodies)
    assert total == pytest.approx(reference()["opamp"]["rz"].l, rel=0.01)


def test_bias_row_has_mb_and_m5_in_the_middle():
    devices = {frozenset(("vss", "tail")): "m5", frozenset(("vss", "ibias")): "mb",
               frozenset(("vss", "out")): "m7"}
    islands = opamp.bias_row(reference()["opamp"])
    fingers = [finger for island in islands for finger in island.fingers]
    names = ["dummy" if f.dummy else devices[frozenset((f.left, f.right))] for f in fingers]
    assert names[0] == names[-1] == "dummy"
    order = [name for name in names if name != "dummy"]
    assert order == ["m7", "m7", "m5", "mb", "m7", "m7"]


def test_mim_lies_over_no_diffusion(layout):
    top = layout.top_level()[0]
    assert not gdstk.boolean(shapes(top, "capm"), shapes(top, "diff"), "and")


@pytest.mark.parametrize("change", [{"m": 3}, {"m": 2}, {"m": 6}, {"w": 3.0}])
def test_pair_that_cannot_cross_is_refused(change):
    sizing = reference()
    sizing["opamp"]["m2"] = dataclasses.replace(sizing["opamp"]["m2"], **change)
    if "m" in change:
        sizing["opamp"]["m1"] = dataclasses.replace(sizing["opamp"]["m1"], **change)
    with pytest.raises(design.SizingError, match="opamp.m"):
        opamp.draw(sizing)


def test_eight_fingers_cross():
    sizing = reference()
    for name in ("m1", "m2"):
        sizing["opamp"][name] = dataclasses.replace(sizing["opamp"][name], m=8)
    assert opamp.draw(sizing) is not None


def test_sizing_offers_only_pairs_that_cross():
    assert all(fingers % 4 == 0 for fingers in PAIR_FINGERS)
