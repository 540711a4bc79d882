# =============================================================================
# test_pixel.py  pixel netlist and supply bench
# =============================================================================

import dataclasses
import re
from collections import namedtuple

import jinja2
import numpy as np
import pytest

from gmci import cases, design, netlist, spice
from runs import QUIET_YZ

REFERENCE = design.sizing_path("reference")
PORTS = ("in", "out", "vref", "phi1", "phi2", "phi3", "phi4", "phich", "vdd", "vss")

WIRING = {
    "s1":    ("in", "phi1", "vref", "vss"),
    "s2":    ("n3", "phi2", "vref", "vss"),
    "s3":    ("n3", "phi3", "vm", "vss"),
    "s4":    ("out", "phi4", "vm", "vss"),
    "c1":    ("in", "n3"),
    "c2":    ("vm", "out"),
    "op":    ("vref", "vm", "out", "ib", "phich", "vdd", "vss"),
    "ptat":  ("ib", "vdd", "vss"),
}
SUBCIRCUITS = {"op": "gmci_opamp", "ptat": "gmci_ptat"}

CLOCKS = ("phi1", "phi2", "phi3", "phi4")
LEAST_GAP = 100e-9

# bench constants, as set in supply.sp.j2
RESET = 10e-6
GAP = 0.2e-6

Element = namedtuple("Element", "nets model params")
Edge = namedtuple("Edge", "source start end rising")


def reference():
    return design.load_sizing(REFERENCE)


def resized(sizing, name, **sizes):
    devices = dict(sizing["pixel"])
    devices[name] = dataclasses.replace(devices[name], **sizes)
    return dict(sizing, pixel=devices)


def with_case(sizing, **fields):
    return dict(sizing, case=dict(sizing["case"], **fields))


# =============================================================================
# Pixel netlist
# =============================================================================

def pixel_elements(text):
    """Ports and instances of the gmci_pixel subcircuit; anything unparsed fails."""
    ports, found, inside = None, {}, False
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", "gmci_pixel"]:
            ports, inside = tuple(tokens[2:]), True
            continue
        if tokens[:1] == [".ends"]:
            inside = False
            continue
        if not inside or not tokens or line.startswith("*"):
            continue
        if tokens[0][0] not in "xX":
            raise ValueError(f"unparsed netlist line: {line}")
        models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if models:
            params = dict(token.partition("=")[::2] for token in tokens[models[0] + 1:])
            if len(models) != 1 or any(not value for value in params.values()):
                raise ValueError(f"unparsed netlist line: {line}")
            element = Element(tuple(tokens[1:models[0]]), tokens[models[0]], params)
        else:
            if "=" in line:
                raise ValueError(f"unparsed netlist line: {line}")
            element = Element(tuple(tokens[1:-1]), tokens[-1], {})
        name = tokens[0][1:].lower()
        if name in found:
            raise ValueError(f"instance {name} appears twice")
        found[name] = element
    if ports is None or inside:
        raise ValueError("no complete gmci_pixel subcircuit")
    return ports, found


def wiring_faults(ports, found):
    faults = []
    if ports != PORTS:
        faults.append(f"ports are {' '.join(ports)}")
    for name, nets in WIRING.items():
        if name not in found:
            faults.append(f"{name} is missing")
        elif found[name].nets != nets:
            faults.append(f"{name} is on {' '.join(found[name].nets)}")
        elif name in SUBCIRCUITS and found[name].model != SUBCIRCUITS[name]:
            faults.append(f"{name} is a {found[name].model}")
    for name in sorted(set(found) - set(WIRING)):
        faults.append(f"{name} is not expected")
    return faults


def rendered_pixel(sizing=None):
    return pixel_elements(netlist.render_cell("gmci_pixel", sizing or reference(), "test"))


def test_pixel_is_wired_as_drawn():
    assert wiring_faults(*rendered_pixel()) == []


def test_c1_bottom_plate_on_n3():
    # A MiM's first terminal is its top plate.
    _, found = rendered_pixel()
    assert found["c1"].nets[1] == "n3"
    assert found["c1"].model == "sky130_fd_pr__cap_mim_m3_1"


@pytest.mark.parametrize("old, new, fault", [
    ("Xc1 in n3", "Xc1 n3 in", "c1 is on n3 in"),
    ("xptat ib vdd vss gmci_ptat", "xbias ib vdd vss gmci_ptat", "ptat is missing"),
    ("xop vref vm out ib phich", "xop vm vref out ib phich", "op is on vm vref"),
    ("Xs4 out phi4 vm", "Xs4 out phi3 vm", "s4 is on out phi3"),
    ("gmci_opamp\n", "gmci_ota\n", "op is a gmci_ota"),
])
def test_wrong_wiring_is_named(old, new, fault):
    text = netlist.render_cell("gmci_pixel", reference(), "test")
    assert text.count(old) == 1
    faults = wiring_faults(*pixel_elements(text.replace(old, new)))
    assert any(fault in text for text in faults), faults


@pytest.mark.parametrize("old, new", [
    ("Xs1 in phi1", "Ms1 in phi1"),
    ("l=0.15", "l 0.15"),
    ("Xs3 n3", "Xs2 n3"),
    (".ends gmci_pixel", "* end"),
])
def test_garbled_pixel_fails(old, new):
    text = netlist.render_cell("gmci_pixel", reference(), "test")
    assert old in text
    with pytest.raises(ValueError):
        pixel_elements(text.replace(old, new, 1))


def test_every_device_is_drawn_from_its_own_sizing():
    sizing = reference()
    names = design.GROUPS["pixel"]
    assert sorted(sizing["pixel"]) == sorted(names)

    # a distinct width per device tells the rendered lines apart
    for index, name in enumerate(names):
        device = sizing["pixel"][name]
        sizing = resized(sizing, name, w=device.w + 0.01 * (index + 1), m=device.m + index)
    _, found = rendered_pixel(sizing)
    for name in names:
        device, element = sizing["pixel"][name], found[name]
        assert element.model == "sky130_fd_pr__" + device.model
        assert float(element.params["w"]) == pytest.approx(device.w)
        assert float(element.params["l"]) == device.l
        assert int(element.params["m"]) == device.m
        if device.model == "nfet_01v8":
            assert float(element.params["ad"]) == pytest.approx(device.w * 0.145, rel=1e-3)
            assert float(element.params["pd"]) == pytest.approx(device.w + 0.29, rel=1e-3)
            assert element.params["as"] == element.params["ad"]
            assert element.params["ps"] == element.params["pd"]


def test_missing_pixel_device_fails(tmp_path):
    text = REFERENCE.read_text()
    assert "[pixel.s3]" in text
    target = tmp_path / "sizing.toml"
    target.write_text(text.replace("[pixel.s3]", "[pixel.s5]"))
    with pytest.raises(design.SizingError, match=r"pixel\.s3"):
        design.load_sizing(target)


# =============================================================================
# Supply bench: sources
# =============================================================================

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}
NUMBER = re.compile(r"^([-+]?\d+\.?\d*(?:e[-+]?\d+)?)([unp]?)$", re.I)


def number(token, vdd=1.0):
    if token == "{vdd}":
        return vdd
    match = NUMBER.match(token)
    if not match:
        raise ValueError(f"not a number: {token}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def pwl_sources(text):
    """name -> (nodes, times, values) of every PWL source, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    sources = {}
    for line in joined.splitlines():
        match = re.match(r"^([VI]\w+)\s+(\w+)\s+(\w+)\s+pwl\((.*)\)\s*$", line, re.I)
        if not match:
            continue
        tokens = match.group(4).split()
        if len(tokens) % 2:
            raise ValueError(f"{match.group(1)}: odd number of PWL entries")
        times = np.array([number(token) for token in tokens[0::2]])
        values = np.array([number(token) for token in tokens[1::2]])
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"{match.group(1)}: times do not rise")
        sources[match.group(1)] = ((match.group(2), match.group(3)), times, values)
    return sources


def clocks(text):
    """Clock pin -> (times, levels) through each 1 kohm driver."""
    sources = pwl_sources(text)
    found = {}
    for pin in (*CLOCKS, "phich"):
        driven = [name for name, (nodes, _, _) in sources.items() if nodes == (pin + "s", "0")]
        if len(driven) != 1 or not re.search(rf"^R\w+ {pin}s {pin} 1k$", text, re.M):
            raise ValueError(f"{pin}: no single source through 1k")
        _, times, values = sources[driven[0]]
        found[pin] = (times, values)
    return found


def switches_on(found, t):
    return tuple(int(np.interp(t, *found[pin]) > 0.5) for pin in CLOCKS)


def edges(found):
    result = []
    for pin, (times, values) in found.items():
        for index in np.flatnonzero(np.diff(values)):
            result.append(Edge(pin, times[index], times[index + 1], values[index + 1] > values[index]))
    return sorted(result, key=lambda edge: edge.start)


def spacing_faults(found_edges, least=LEAST_GAP):
    """Edge pairs closer than least, from the end of one to the start of the other.

    Switches may close together or open together; every other pair, the chopper
    clock included, must keep the gap in either order.
    """
    faults = []
    for i, first in enumerate(found_edges):
        for second in found_edges[i + 1:]:
            together = first.start == second.start and first.rising == second.rising \
                and "phich" not in (first.source, second.source)
            if together:
                continue
            early, late = sorted((first, second), key=lambda edge: edge.start)
            if late.start - early.end < least - 1e-12:
                faults.append(f"{early.source} at {early.start * 1e6:.4f} us and "
                              f"{late.source} at {late.start * 1e6:.4f} us")
    return faults


def supply_deck(sizing=None):
    return netlist.render_bench("supply", sizing or reference(), "test")


def window(text):
    match = re.search(r"^meas tran \w+ avg i\(Vdd\) from=(\S+) to=(\S+)$", text, re.M)
    stop = re.search(r"^tran \S+ (\S+)", text, re.M)
    if not match or not stop:
        raise ValueError("no averaging window")
    return number(match.group(1)), number(match.group(2)), number(stop.group(1))


# =============================================================================
# Supply bench: switch table
# =============================================================================

# S1 S2 S3 S4 at the middle of each phase
TABLE = {
    "transfer": (0, 1, 0, 0),
    "dump":     (1, 0, 1, 0),
    "direct":   (0, 0, 1, 0),
    "clear":    (1, 1, 0, 0),
}


def phase_middles(case, start):
    tau = [case[f"tau{k}_us"] * 1e-6 for k in range(1, 5)]
    offsets = np.cumsum([0] + tau[:3]) + np.array(tau) / 2
    # tau4 is sampled past its middle, where the chopper clock toggles
    offsets[3] += tau[3] / 4
    return {phase: start + offset for phase, offset in zip(TABLE, offsets)}


def table_faults(text, case):
    found = clocks(text)
    faults = []
    if switches_on(found, RESET / 2) != (1, 1, 0, 1):
        faults.append(f"reset has {switches_on(found, RESET / 2)}")
    period = 1e-3 / case["f_khz"]
    for cycle in (0, 1, case["m"] // 2 - 1):
        start = RESET + GAP + cycle * period
        for phase, t in phase_middles(case, start).items():
            state = switches_on(found, t)
            if state != TABLE[phase]:
                faults.append(f"cycle {cycle} {phase} has {state}")

        # one chopper toggle, inside tau4
        clear = start + period - case["tau4_us"] * 1e-6
        toggles = [edge for edge in edges({"phich": found["phich"]})
                   if start <= edge.start < start + period]
        if len(toggles) != 1 or not clear < toggles[0].start < start + period:
            faults.append(f"cycle {cycle} has chopper edges {[edge.start for edge in toggles]}")
        elif toggles[0].rising != (cycle % 2 == 0):
            faults.append(f"cycle {cycle} chopper edge is not alternating")
    return faults


def test_clocks_follow_the_switch_table():
    sizing = reference()
    assert table_faults(supply_deck(sizing), sizing["case"]) == []


def test_clock_edges_keep_their_gaps():
    found_edges = edges(clocks(supply_deck()))
    assert len(found_edges) > 100
    assert spacing_faults(found_edges) == []


@pytest.mark.parametrize("gap, faults", [(100e-9, 0), (99e-9, 1)])
def test_gap_at_the_limit(gap, faults):
    # break of S3, then make of S1 10 ns edge plus gap later, and the reverse
    make_after_break = [Edge("phi3", 0.0, 10e-9, False), Edge("phi1", 10e-9 + gap, 20e-9 + gap, True)]
    break_after_make = [Edge("phi1", 0.0, 10e-9, True), Edge("phi2", 10e-9 + gap, 20e-9 + gap, False)]
    assert len(spacing_faults(make_after_break)) == faults
    assert len(spacing_faults(break_after_make)) == faults


def test_make_before_break_and_late_toggle_fail():
    overlap = [Edge("phi1", 0.0, 10e-9, True), Edge("phi3", 5e-9, 15e-9, False)]
    assert len(spacing_faults(overlap)) == 1
    together = [Edge("phi1", 0.0, 10e-9, True), Edge("phi3", 0.0, 10e-9, True)]
    assert spacing_faults(together) == []
    toggle = [Edge("phi1", 0.0, 10e-9, True), Edge("phich", 0.0, 10e-9, True)]
    assert len(spacing_faults(toggle)) == 1


def test_swapped_clock_is_found():
    sizing = reference()
    text = supply_deck(sizing).replace("phi2s 0 pwl", "phi2x 0 pwl").replace("phi3s 0 pwl", "phi2s 0 pwl") \
        .replace("phi2x 0 pwl", "phi3s 0 pwl")
    faults = table_faults(text, sizing["case"])
    assert any(fault.startswith("reset") for fault in faults)
    assert any("transfer" in fault for fault in faults)


def test_garbled_source_fails():
    text = supply_deck()
    assert "Rphi3 phi3s phi3 1k" in text
    with pytest.raises(ValueError, match="phi3"):
        clocks(text.replace("Rphi3 phi3s phi3 1k", "Rphi3 phi3s phi3 10k"))
    with pytest.raises(ValueError, match="not a number"):
        pwl_sources(text.replace("{vdd} 10.0100u 0", "{vdd} 10.0100x 0", 1))


# =============================================================================
# Supply bench: cases and window
# =============================================================================

def test_averaging_window_by_hand():
    # reference: 1/f = 1 / 20 kHz = 50 us. The sweep starts after 10 us of
    # reset and a 0.2 us gap, at 10.2 us, and its middle lies m/2 = 32 periods
    # later, at 10.2 + 1600 = 1610.2 us. One period about it is 1585.2 to
    # 1635.2 us, and the run ends with the window.
    start, end, stop = window(supply_deck())
    assert end - start == pytest.approx(50e-6, abs=1e-12)
    assert (start + end) / 2 == pytest.approx(1610.2e-6, abs=1e-12)
    assert start == pytest.approx(1585.2e-6, abs=1e-12)
    assert stop == end


def test_other_case_renders_its_own_timing():
    fast = cases.load_case("fast_bright")
    fields = {"f_khz": fast.f / 1e3, "tau1_us": fast.tau1 * 1e6, "tau2_us": fast.tau2 * 1e6,
              "tau3_us": fast.tau3 * 1e6, "tau4_us": fast.tau4 * 1e6,
              "signal_pa": fast.signal * 1e12, "background_na": fast.background * 1e9,
              "cdet_pf": fast.cdet * 1e12, "rd_gohm": fast.rd / 1e9, "bias_v": fast.bias}
    fields = {key: round(value, 9) for key, value in fields.items()} | {"m": fast.m}
    sizing = with_case(reference(), **fields)
    text = supply_deck(sizing)

    # 40 kHz, tau1 = tau3 = 10.5 us, tau2 = tau4 = 2 us, m = 128
    assert fields["tau1_us"] == pytest.approx(10.5)
    assert table_faults(text, sizing["case"]) == []
    assert spacing_faults(edges(clocks(text))) == []
    start, end, _ = window(text)
    assert end - start == pytest.approx(25e-6, abs=1e-12)
    assert (start + end) / 2 == pytest.approx(10.2e-6 + 64 * 25e-6, abs=1e-12)

    # the reference timing fails the same table
    assert table_faults(supply_deck(), sizing["case"]) != []

    assert re.search(r"^Ibg vsub in 4(\.0)?n$", text, re.M)
    assert re.search(r"^Rd in vsub 0\.2g$", text, re.M)
    assert re.search(r"^Cdet in vsub 0\.1p$", text, re.M)
    vsub = round(sizing["bias"]["vref_v"] + fast.bias, 9)
    assert re.search(rf"^Vsub vsub 0 {vsub:g}$", text, re.M)
    _, times, values = pwl_sources(text)["Isig"]
    assert values.max() == pytest.approx(50e-12)
    assert np.interp(10.2e-6 + 25e-6 + 5e-6, times, values) == pytest.approx(50e-12)
    assert np.interp(10.2e-6 + 25e-6 + 12e-6, times, values) == 0


@pytest.mark.parametrize("tau4, refused", [(0.8, False), (0.79, True)])
def test_short_phase_is_refused(tau4, refused):
    case = reference()["case"]
    sizing = with_case(reference(), tau4_us=tau4, tau2_us=tau4,
                       tau1_us=case["tau1_us"] + 2.5 - tau4, tau3_us=case["tau3_us"] + 2.5 - tau4)
    text = supply_deck(sizing)
    control = text[text.index(".control"):]
    assert ("quit 1" in control.split("tran ")[0]) == refused


@pytest.mark.parametrize("field", ["f_khz", "tau1_us", "tau2_us", "tau3_us", "tau4_us", "m",
                                   "signal_pa", "background_na", "cdet_pf", "rd_gohm", "bias_v"])
def test_missing_case_field_is_named(field):
    sizing = reference()
    case = dict(sizing["case"])
    del case[field]
    with pytest.raises(jinja2.UndefinedError, match=field):
        supply_deck(dict(sizing, case=case))


def test_missing_vref_is_named():
    sizing = reference()
    bias = {key: value for key, value in sizing["bias"].items() if key != "vref_v"}
    with pytest.raises(jinja2.UndefinedError, match="vref_v"):
        supply_deck(dict(sizing, bias=bias))


# =============================================================================
# Supply bench on a model pixel
# =============================================================================

MODEL = """* model pixel: 1 uA through a resistor, 1 uA more while phich is high
.subckt gmci_pixel in out vref phi1 phi2 phi3 phi4 phich vdd vss
Rload vdd vss 1.8meg
Bchop vdd vss I = 1u*v(phich)/1.8
Rin in vref 1meg
Rout out vref 1meg
xop vss quiet_yz
.ends gmci_pixel
""" + QUIET_YZ


def test_model_pixel_mean_current(tmp_path):
    # phich rises at 48.75 us into cycles 0, 2, 4 ... and falls in cycles 1,
    # 3 ... Cycle 31 starts at 10.2 + 31 x 50 = 1560.2 us, so phich falls at
    # 1608.95 us (1608.955 us with half its 10 ns edge) and next rises at
    # 1658.95 us. Over 1585.2 to 1635.2 us it is high for 23.755 us, and the
    # mean is 1 + 23.755 / 50 = 1.4751 uA.
    model = tmp_path / "model_pixel.spice"
    model.write_text(MODEL)
    figures = spice.run(spice.compose(supply_deck(), corner="tt", vdd=1.8, temp=27, include=[model]))
    assert spice.values(figures, "idd_ua") == [pytest.approx(1.4751, abs=2e-4)]
