# =============================================================================
# test_guard.py  band guard of the compensation node yz
# =============================================================================

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from gmci import netlist, spice
from runs import bench, one

OUTSIDE = re.compile(r"^error: yz reached (\S+) to (\S+) V, outside -0\.5 V to VDD \+ 0\.5 V$", re.M)


def outcome(deck, folder):
    """Figures and log of one run; the figures are None when the run failed."""
    try:
        figures = spice.run(deck, keep=folder)
    except spice.SpiceError:
        figures = None
    return figures, (folder / "deck.log").read_text()


def outcomes(decks, folder):
    # at most two ngspice processes at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = pool.map(lambda item: outcome(item[1], folder / item[0]), decks.items())
        return dict(zip(decks, done))


def reached(log):
    found = OUTSIDE.findall(log)
    if len(found) != 1:
        raise ValueError(f"{len(found)} band errors in the log")
    return tuple(float(value) for value in found[0])


# =============================================================================
# Guard on a driven node
# =============================================================================

# Each run drives yz to low from 1 to 2 us and to high from 3 to 4 us.
DRIVEN = """{%- import "guard.j2" as guard -%}
guard  band of a driven node over one or more runs
.param low=0 high=0
{{ supply }}
Vyz yz 0 pwl(0 0 1u {low} 2u {low} 3u {high} 4u {high} 5u 0)

.control
{{- guard.start() }}
{%- for low, high in levels %}
alterparam low={{ low }}
alterparam high={{ high }}
reset
tran 10n 6u
{{- guard.check(node) }}
{%- endfor %}
{{- guard.report() }}
.endc

.end
"""

SUPPLIES = {
    "1v8":     "Vdd vdd 0 1.8",
    "1v62":    "Vdd vdd 0 1.62",
    "ramp":    "Vdd vdd 0 pwl(0 0 3u 0 4u 1.98)",
    "missing": "Vdx vdx 0 1.8",
}


def driven(tmp_path, levels, supply="1v8", node="yz"):
    deck = netlist.environment().from_string(DRIVEN).render(
        levels=levels, supply=SUPPLIES[supply], node=node)
    return outcome(deck, tmp_path / "driven")


@pytest.mark.parametrize("supply, low, high, passes", [
    ("1v8",  -0.499, 2.299, True),
    ("1v8",  -0.501, 1.0,   False),
    ("1v8",   0.0,   2.301, False),
    ("1v62",  0.0,   2.11,  True),
    ("1v62",  0.0,   2.13,  False),
    ("ramp", -0.3,   2.47,  True),
    ("ramp", -0.3,   2.49,  False),
])
def test_band_follows_the_supply(tmp_path, supply, low, high, passes):
    # The upper edge is VDD + 0.5 V with VDD the greatest v(vdd) of the run,
    # so 1.62 V and a ramp to 1.98 V move it to 2.12 and 2.48 V.
    figures, log = driven(tmp_path, [(low, high)], supply)
    if passes:
        assert one(figures, "yz_low_v") == pytest.approx(low, abs=1e-9)
        assert one(figures, "yz_high_v") == pytest.approx(high, abs=1e-9)
    else:
        assert figures is None
        assert reached(log) == pytest.approx((low, high), abs=1e-9)


@pytest.mark.parametrize("levels", [[(-0.3, 1.0), (-0.2, 2.0)], [(-0.2, 2.0), (-0.3, 1.0)]])
def test_least_and_greatest_over_runs(tmp_path, levels):
    figures, _ = driven(tmp_path, levels)
    assert one(figures, "yz_low_v") == pytest.approx(-0.3, abs=1e-9)
    assert one(figures, "yz_high_v") == pytest.approx(2.0, abs=1e-9)


def test_later_run_outside_stops_the_deck(tmp_path):
    figures, log = driven(tmp_path, [(-0.3, 1.0), (-0.51, 1.0)])
    assert figures is None
    assert reached(log) == pytest.approx((-0.51, 1.0), abs=1e-9)
    assert "yz_low_v" not in log


def test_missing_node_stops_the_deck(tmp_path):
    figures, log = driven(tmp_path, [(0.0, 1.0)], node="yx")
    assert figures is None
    assert "error: no vector v(yx) to guard" in log
    assert "yz_low_v" not in log


def test_missing_supply_fails(tmp_path):
    figures, log = driven(tmp_path, [(0.0, 1.0)], supply="missing")
    assert figures is None
    assert "no such vector as 'v(vdd)'" in log


def test_missing_supply_stops_the_deck(tmp_path):
    _, log = driven(tmp_path, [(0.0, 5.0)], supply="missing")
    assert "error: no vector v(vdd) to set the band of yz" in log
    assert "yz_high_v" not in log


# =============================================================================
# Guard in the benches
# =============================================================================

# The stand-in pixel drives yz from xop, from 2 to 3 us to low and from 4 to
# 5 us to high, inside the first 15 us that every run of every bench covers.
PIXEL = """* stand-in pixel: resistors, and yz driven from xop
.subckt gmci_pixel in out vref phi1 phi2 phi3 phi4 phich vdd vss
Rin in vref 1meg
Rout out vref 1meg
Rn3 n3 vref 1k
{op}.ends gmci_pixel
"""
YZ_SOURCE = "Vyz yz vss pwl(0 0 2u 0 2.1u {low} 3u {low} 3.1u 0 4u 0 4.1u {high} 5u {high} 5.1u 0)\n"
DRIVEN_YZ = ".subckt driven_yz vss\n" + YZ_SOURCE + ".ends driven_yz\n"
OPAMP_YZ = "Ryz yz vss 1k\n"
TOGGLE_PARAMS = {"toggle_q_rise": 2e-15, "toggle_q_fall": -1e-15, "toggle_gm_early": 1.25e-6,
                 "toggle_gm_late": 1.25e-6, "toggle_split": 125e-6, "toggle_leak": 0.0}

# bench -> case fields that shorten it, and the node it guards
BENCHES = {
    "psi":      ({"m": 2}, "xdut.xop.yz"),
    "eta":      ({},       "xdut.xop.yz"),
    "ramp":     ({},       "xdut.xop.yz"),
    "harmonic": ({},       "xdut.xop.yz"),
    "supply":   ({"m": 2}, "xdut.xop.yz"),
    "startup":  ({},       "xdut.xop.yz"),
    "toggle":   ({},       "xdut.yz"),
}

# VDD is 1.8 V in every run
LEVELS = {
    "inside": (-0.49, 2.29),
    "below":  (-0.51, 0.0),
    "above":  (0.0,   2.31),
}


def stand_in(name, variant, opamp):
    """Stand-in cell of a bench, from the op-amp stand-in's text for toggle."""
    if name == "toggle":
        if opamp.count(OPAMP_YZ) != 1:
            raise ValueError("no single yz resistor in the op-amp stand-in")
        if variant == "missing":
            return opamp.replace(OPAMP_YZ, "")
        low, high = LEVELS[variant]
        return opamp.replace(OPAMP_YZ, YZ_SOURCE.format(low=low, high=high))
    if variant == "missing":
        return PIXEL.format(op="")
    low, high = LEVELS[variant]
    return PIXEL.format(op="xop vss driven_yz\n") + DRIVEN_YZ.format(low=low, high=high)


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory, root):
    folder = tmp_path_factory.mktemp("guard")
    opamp = (root / "tests" / "cases" / "toggle_opamp.spice").read_text()
    decks = {}
    for name, (fields, _) in BENCHES.items():
        for variant in ("missing", *LEVELS):
            key = f"{name}_{variant}"
            model = folder / f"{key}.spice"
            model.write_text(stand_in(name, variant, opamp))
            params = TOGGLE_PARAMS if name == "toggle" else None
            decks[key] = spice.compose(bench(name, **fields), corner="tt", vdd=1.8, temp=27,
                                       include=[model], params=params)
    return outcomes(decks, folder)


@pytest.mark.parametrize("name", list(BENCHES))
def test_every_run_is_guarded(name):
    fields, node = BENCHES[name]
    control = bench(name, **fields).split("\n.control\n")[1]
    runs = re.split(r"^tran .*$", control, flags=re.M)
    assert len(runs) > 1
    assert "set yz_least = 1e30" in runs[0]
    for run in runs[1:]:
        assert run.count("meas tran yz_low min v(") == 1
        assert run.count(f"meas tran yz_high max v({node})") == 1
    assert runs[-1].count('echo "yz_low_v = $yz_least"') == 1


@pytest.mark.parametrize("name", list(BENCHES))
def test_missing_yz_stops_the_bench(bench_runs, name):
    figures, log = bench_runs[f"{name}_missing"]
    assert figures is None
    assert f"error: no vector v({BENCHES[name][1]}) to guard" in log
    assert "yz_low_v" not in log


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("name", list(BENCHES))
def test_yz_outside_stops_the_bench(bench_runs, name, side):
    figures, log = bench_runs[f"{name}_{side}"]
    assert figures is None
    assert reached(log) == pytest.approx(LEVELS[side], abs=1e-9)
    assert "yz_low_v" not in log


@pytest.mark.parametrize("name", list(BENCHES))
def test_yz_inside_passes(bench_runs, name):
    figures, _ = bench_runs[f"{name}_inside"]
    low, high = LEVELS["inside"]
    assert one(figures, "yz_low_v") == pytest.approx(low, abs=1e-9)
    assert one(figures, "yz_high_v") == pytest.approx(high, abs=1e-9)


def test_garbled_stand_in_fails(root):
    opamp = (root / "tests" / "cases" / "toggle_opamp.spice").read_text()
    with pytest.raises(ValueError, match="yz resistor"):
        stand_in("toggle", "inside", opamp.replace(OPAMP_YZ, "Ryz yz vss 2k\n"))


def test_garbled_band_message_fails():
    with pytest.raises(ValueError, match="0 band errors"):
        reached("error: yz reached -0.51 V, outside the band")
