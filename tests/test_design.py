# =============================================================================
# test_design.py  sizing file reading and netlist rendering
# =============================================================================

import dataclasses
import re
from collections import namedtuple

import pytest

from gmci import design, netlist
from gmci.layout.primitives import STRIP

REFERENCE = design.sizing_path("reference")

# Instances that the template draws from each device of the sizing
INSTANCES = {
    "inv_p":       ["inv_p"],
    "inv_n":       ["inv_n"],
    "chopper_in":  ["ci1", "ci2", "ci3", "ci4"],
    "mb":          ["mb"],
    "m5":          ["m5"],
    "m1":          ["m1"],
    "m2":          ["m2"],
    "m3":          ["m3"],
    "m4":          ["m4"],
    "chopper_out": ["co1", "co2", "co3", "co4"],
    "m6":          ["m6"],
    "m7":          ["m7"],
    "cc":          ["cc"],
    "rz":          ["rz"],
}

Element = namedtuple("Element", "nets model params line")


def edited(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert old in text
    target = tmp_path / "sizing.toml"
    target.write_text(text.replace(old, new, 1))
    return target


def resized(sizing, name, **sizes):
    devices = dict(sizing["opamp"])
    devices[name] = dataclasses.replace(devices[name], **sizes)
    return dict(sizing, opamp=devices)


def elements(text):
    """Instances of the gmci_opamp subcircuit by name; anything unparsed fails."""
    found = {}
    inside = False
    for line in text.splitlines():
        if line.startswith(".subckt gmci_opamp"):
            inside = True
            continue
        if line.startswith(".ends"):
            inside = False
            continue
        if not inside or not line.strip() or line.startswith("*"):
            continue
        tokens = line.split()
        models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if not tokens[0].startswith("X") or len(models) != 1:
            raise ValueError(f"unparsed netlist line: {line}")
        params = {}
        for token in tokens[models[0] + 1:]:
            key, equals, value = token.partition("=")
            if not equals:
                raise ValueError(f"unparsed netlist line: {line}")
            params[key] = value
        name = tokens[0][1:]
        if name in found:
            raise ValueError(f"instance {name} appears twice")
        found[name] = Element(tuple(tokens[1:models[0]]), tokens[models[0]], params, line)
    if inside:
        raise ValueError("no .ends for gmci_opamp")
    return found


def reference_elements():
    return elements(netlist.render_opamp(design.load_sizing(REFERENCE), "test"))


# =============================================================================
# Topology
# =============================================================================

def conducting(element, phich):
    """Whether a switch's channel conducts with the chopper clock at phich (0 or 1)."""
    high = {"phich": phich, "phichb": 1 - phich}[element.nets[1]]
    return high == 1 if "nfet" in element.model else high == 0


def switched(devices, sides, nodes, phich):
    """Connections from sides to nodes through the switches that conduct."""
    links = set()
    for element in devices.values():
        if len(element.nets) != 4 or element.nets[1] not in ("phich", "phichb"):
            continue
        channel = {element.nets[0], element.nets[2]}
        side, node = channel & set(sides), channel & set(nodes)
        if side and node and conducting(element, phich):
            links.add((side.pop(), node.pop()))
    return links


def topology_faults(devices):
    faults = []
    mos = {name: element for name, element in devices.items() if len(element.nets) == 4}

    for name in ("m1", "m2", "m3", "m4", "m6", "inv_p", "inv_n"):
        if name not in mos:
            faults.append(f"{name} is missing")
    if faults:
        return faults

    # clock inverter
    if mos["inv_p"].nets != ("phichb", "phich", "vdd", "vdd"):
        faults.append("inv_p does not drive phichb from phich")
    if mos["inv_n"].nets != ("phichb", "phich", "vss", "vss"):
        faults.append("inv_n does not drive phichb from phich")

    # loads straight on the pair's drains
    for pair, load, drain in (("m1", "m3", "d1"), ("m2", "m4", "d2")):
        if mos[pair].nets[0] != drain:
            faults.append(f"{pair} drain is not on {drain}")
        if mos[load].nets != (drain, "x", "vdd", "vdd"):
            faults.append(f"{load} is not a load on {drain} with its gate on x")
    if mos["m6"].nets[1] != "y":
        faults.append("m6 gate is not on y")

    # Only switches may reach x and y through a channel, so none carries DC current.
    for name, element in mos.items():
        for terminal in (element.nets[0], element.nets[2]):
            if terminal in ("x", "y") and not name.startswith("co"):
                faults.append(f"{name} has a channel terminal on {terminal}")
            if terminal in ("d1", "d2") and name not in ("m1", "m2", "m3", "m4") \
                    and element.nets[1] not in ("phich", "phichb"):
                faults.append(f"{name} lies in series on {terminal}")

    # output chopper, one drain on x and the other on y in each state
    wanted = {0: {("d1", "x"), ("d2", "y")}, 1: {("d1", "y"), ("d2", "x")}}
    for phich, links in wanted.items():
        found = switched(mos, ("d1", "d2"), ("x", "y"), phich)
        if found != links:
            faults.append(f"output chopper at phich={phich} connects {sorted(found)}")

    # input chopper, reversed between the states
    wanted = {0: {("g1", "inn"), ("g2", "inp")}, 1: {("g1", "inp"), ("g2", "inn")}}
    for phich, links in wanted.items():
        found = switched(mos, ("g1", "g2"), ("inp", "inn"), phich)
        if found != links:
            faults.append(f"input chopper at phich={phich} connects {sorted(found)}")
    return faults


# =============================================================================
# Loader
# =============================================================================

def test_loader_takes_the_file_values(tmp_path):
    reference = design.load_sizing(REFERENCE)
    path = edited(tmp_path, '[opamp.m5]\nmodel = "nfet_01v8"\nw     = 2\nl     = 2\nm     = 1',
                  '[opamp.m5]\nmodel = "nfet_01v8"\nw = 3\nl = 0.5\nm = 7')
    loaded = design.load_sizing(path)
    assert loaded["opamp"]["m5"] == dataclasses.replace(reference["opamp"]["m5"], w=3.0, l=0.5, m=7)
    assert isinstance(loaded["opamp"]["m5"].w, float)
    others = {name: device for name, device in loaded["opamp"].items() if name != "m5"}
    assert others == {name: device for name, device in reference["opamp"].items() if name != "m5"}


@pytest.mark.parametrize("old, new, field", [
    ('[opamp.m5]\nmodel = "nfet_01v8"\nw     = 2', '[opamp.m5]\nmodel = "nfet_01v8"\nw = -2.0', "m5.w"),
    ('[opamp.m5]\nmodel = "nfet_01v8"\nw     = 2', '[opamp.m5]\nmodel = "nfet_01v8"\nw = "wide"', "m5.w"),
    ('[opamp.m1]\nmodel = "nfet_01v8"', '[opamp.m1]\nmodel = "nokit"', "m1.model"),
    ('m     = 4\nrole  = "input pair"', 'm = 0\nrole = "input pair"', "m1.m"),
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


# =============================================================================
# Netlist from a given sizing
# =============================================================================

def test_strip_is_the_one_the_geometry_assumes():
    assert STRIP == 0.29


@pytest.mark.parametrize("name", ["m1", "m4", "m6", "chopper_out", "inv_p"])
def test_resized_transistor_changes_only_its_own_lines(name):
    sizing = design.load_sizing(REFERENCE)
    old = sizing["opamp"][name]
    width, length, count = old.w + 1.3, old.l + 0.25, old.m + 2
    before = elements(netlist.render_opamp(sizing, "test"))
    after = elements(netlist.render_opamp(resized(sizing, name, w=width, l=length, m=count), "test"))

    assert after.keys() == before.keys()
    for instance, element in after.items():
        if instance not in INSTANCES[name]:
            assert element == before[instance]
            continue
        params = element.params
        assert element.nets == before[instance].nets
        assert float(params["w"]) == width
        assert float(params["l"]) == length
        assert int(params["m"]) == count
        assert params["ad"] == params["as"]
        assert params["pd"] == params["ps"]
        assert float(params["ad"]) == pytest.approx(width * 0.145, rel=1e-3)
        assert float(params["pd"]) == pytest.approx(width + 0.29, rel=1e-3)


@pytest.mark.parametrize("name, sizes", [
    ("cc", {"w": 9.5, "l": 13.0, "m": 2}),
    ("rz", {"l": 5.5, "m": 3}),
])
def test_resized_passive_changes_only_its_own_line(name, sizes):
    sizing = design.load_sizing(REFERENCE)
    before = elements(netlist.render_opamp(sizing, "test"))
    after = elements(netlist.render_opamp(resized(sizing, name, **sizes), "test"))

    assert after.keys() == before.keys()
    for instance, element in after.items():
        if instance != name:
            assert element == before[instance]
    params = after[name].params
    assert set(params) == set(sizes)
    assert {key: float(value) for key, value in params.items()} == sizes


def test_every_device_is_drawn_from_its_own_sizing():
    sizing = design.load_sizing(REFERENCE)
    names = sorted(sizing["opamp"])
    assert sorted(INSTANCES) == names

    # a distinct length per device tells the rendered lines apart
    for index, name in enumerate(names):
        sizing = resized(sizing, name, l=0.5 + 0.25 * index)
    rendered = elements(netlist.render_opamp(sizing, "test"))
    drawn = {name: [] for name in names}
    for instance, element in rendered.items():
        source = [name for name in names if sizing["opamp"][name].l == float(element.params["l"])]
        assert len(source) == 1, element.line
        assert element.model == "sky130_fd_pr__" + sizing["opamp"][source[0]].model
        drawn[source[0]].append(instance)
    assert {name: sorted(found) for name, found in drawn.items()} == INSTANCES


def test_topology_holds():
    assert topology_faults(reference_elements()) == []


# =============================================================================
# Topology check against broken netlists
# =============================================================================

def mutated(old, new):
    text = netlist.render_opamp(design.load_sizing(REFERENCE), "test")
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, fault", [
    ("Xm4 d2 x vdd vdd", "Xm4 z2 x vdd vdd", "m4 is not a load"),
    ("Xco3 d1 phich y", "Xco3 d1 phichb y", "output chopper at phich=0"),
    ("Xco4 d2 phich x", "Xco4 d2 phich y", "output chopper at phich=1"),
    ("Xci3 g1 phich inp", "Xci3 g1 phich inn", "input chopper at phich=1"),
    ("Xm3 d1 x vdd vdd", "Xm3 d1 y vdd vdd", "m3 is not a load"),
    ("Xm6 out y vdd vdd", "Xm6 out x vdd vdd", "m6 gate"),
    ("Xm7 out ibias vss", "Xm7 x ibias vss", "m7 has a channel terminal on x"),
    ("Xinv_n phichb phich vss", "Xinv_n phichb phichb vss", "inv_n"),
])
def test_broken_topology_is_named(old, new, fault):
    faults = topology_faults(elements(mutated(old, new)))
    assert any(fault in text for text in faults), faults


def test_first_opamp_topology_is_named():
    # loads on x and y behind the output chopper, as gmci_opamp was first built
    text = mutated("Xm3 d1 x vdd vdd", "Xm3 x x vdd vdd").replace("Xm4 d2 x vdd vdd", "Xm4 y x vdd vdd")
    faults = topology_faults(elements(text))
    assert "m3 has a channel terminal on x" in faults
    assert "m4 has a channel terminal on y" in faults


def test_series_switch_on_a_drain_is_named():
    text = mutated("Xm4 d2 x vdd vdd", "Xm4 z2 x vdd vdd")
    text = text.replace(".ends", "Xcs z2 ibias d2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1\n.ends")
    assert "cs lies in series on d2" in topology_faults(elements(text))


def test_missing_device_is_named():
    text = mutated("\nXm3 d1 x vdd vdd", "\n* no m3 d1 x vdd vdd")
    assert topology_faults(elements(text)) == ["m3 is missing"]


@pytest.mark.parametrize("old, new", [
    ("Xm1 d1 g1 tail vss", "Mm1 d1 g1 tail vss"),
    ("Xm2 d2 g2 tail vss sky130_fd_pr__nfet_01v8", "Xm2 d2 g2 tail vss nfet_01v8"),
    ("sky130_fd_pr__res_xhigh_po_0p35 l=", "sky130_fd_pr__res_xhigh_po_0p35 l ="),
    ("Xm7 out ibias vss vss", "Xm6 out ibias vss vss"),
    (".ends gmci_opamp", "* end"),
])
def test_garbled_netlist_fails(old, new):
    with pytest.raises(ValueError):
        elements(mutated(old, new))
