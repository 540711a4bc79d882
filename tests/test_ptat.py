# =============================================================================
# test_ptat.py  PTAT bias cell and its start-up bench
# =============================================================================

import dataclasses
import math
import re
import shutil
import subprocess
import tomllib

import pytest

from gmci import netlist, spice
from gmci.design import MODELS, load_sizing, sizing_path
from runs import QUIET_YZ, one, run_decks

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
STARTUP_ROW_US = 100.0
HEADER = "test_ptat"

EXTREMES = ("ss_cold", "ss_hot", "ff_hot", "ff_cold")

# The op-amp at unity feedback on vref with its ibias pin fed by the PTAT; the
# test resistor is the cell's own model and length, alone at 1 V.
CONTEXT = """ptat  PTAT feeding the op-amp's ibias pin
Vdd vdd 0 {{vdd}}
Vptat vdd vp 0
Vop vdd vo 0
Vref ref 0 {vref}
Vch ch 0 0
Vib ib ibx 0
Xop ref out out ibx ch vo 0 gmci_opamp
Xptat ib vp 0 gmci_ptat
Vr rt 0 1
Xrt rt 0 0 sky130_fd_pr__{model} l={length} m=1
.nodeset v(xptat.pg)=0.8
.option gmin=1e-15
.control
op
let ibias = 1e6*i(vib)
let ptat = 1e6*i(vptat)
let opamp = 1e6*i(vop)
let error = 1e3*(v(xptat.er) - v(xptat.e1))
let ohms = -1/i(vr)
let gate = v(xptat.pg)
echo "ibias_ua = $&ibias"
echo "ptat_supply_ua = $&ptat"
echo "opamp_supply_ua = $&opamp"
echo "loop_error_mv = $&error"
echo "resistor_ohm = $&ohms"
echo "pg_v = $&gate"
.endc
.end
"""

PIXEL = """* op-amp and PTAT under the pixel's ports
.subckt gmci_pixel in out vref phi1 phi2 phi3 phi4 phich vdd vss
Xop vref out out bias phich vdd vss gmci_opamp
Xptat bias vdd vss gmci_ptat
.ends gmci_pixel
"""

# A pixel whose vdd current follows v(ready) with time constant tau once vdd
# is above 90% of its final value. With dies = 1 a dip below half of the
# highest vdd seen charges dead, which keeps it off for good. late lifts the
# current by that fraction after the first microsecond, so the operating point
# stays at iref.
MODEL = """* behavioural pixel with a known start-up
.subckt gmci_pixel in out vref phi1 phi2 phi3 phi4 phich vdd vss
Rout out vref 1k
Bpeak vss peak I = v(vdd) > v(peak) ? 1e-3*(v(vdd) - v(peak)) : 0
Cpeak peak vss 1p
Rpeak peak vss 1e12
Bdead vss dead I = v(vdd) < 0.5*v(peak) ? {dies}*1u : 0
Cdead dead vss 1p
Rdead dead vss 1e9
Bon on vss V = (v(vdd) > {level}*{{vdd}}) && (v(dead) < 0.5) ? 1 : 0
Rready on ready 1meg
Cready ready vss {tau_us}p
Vlate late vss pwl(0 0 1u 1)
Bdd vdd vss I = {iref_ua}u*v(ready)*(1 + {late}*v(late))
xop vss quiet_yz
.ends gmci_pixel
""" + QUIET_YZ


# =============================================================================
# Corners and the hand calculation
# =============================================================================

def sign_off_corners(root):
    """Process, supply, temperature and passives of each sign-off corner."""
    path = root / "signoff" / "gmci_pixel.limits.toml"
    found = {}
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        found[entry["name"]] = (entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"))
    if not found:
        raise ValueError(f"{path}: no corners")
    return found


def with_passives(deck, res, cap):
    """Swap the kit's typical resistor and MiM corner for res and cap."""
    if res == "typ" and cap == "typ":
        return deck
    if "parameters_res_nom" not in deck or "res_typical__cap_typical" not in deck:
        raise ValueError("the model section names no typical passive corner")
    deck = deck.replace("parameters_res_nom", f"parameters_res_{res}")
    deck = deck.replace("parameters_cap_nom", f"parameters_cap_{cap}")
    return deck.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")


def at_corner(root, deck, corner, include):
    process, vdd, temp, res, cap = sign_off_corners(root)[corner]
    return with_passives(spice.compose(deck, corner=process, vdd=vdd, temp=temp, include=include),
                         res, cap)


# res_high_po body and head, continuous/models_resistors.spice of sky130A,
# with the sheet and head corners of parameters_res_*.spice and the poly CD of
# parameters_fet_*.spice
SHEET = {"typ": 325.0, "high": 370.0, "low": 277.0}
HEAD = {"typ": 1.0, "high": 1.125, "low": 0.875}
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}


def high_po_ohms(length, width, process, res, temp):
    width_eff = width - 0.001 + POLY_CD[process] * 2e6 - 0.0672 * max(0.69 - width, 0) \
        + 2 * POLY_CD[process]
    heat = temp - 30.0
    body = SHEET[res] * (length + 0.247) / width_eff * (1 + 0.514e-3 * heat + 1.22e-6 * heat**2)
    head = 345.8312 * HEAD[res] / (width_eff + 0.1558)
    return body + head


def hand_current(resistor, process, res, temp):
    """Vt ln(8) / R, R from the model at the corner."""
    kelvin = temp + 273.15
    ohms = high_po_ohms(resistor.l, resistor.w, process, res, temp) / resistor.m
    return BOLTZMANN * kelvin / CHARGE * math.log(8) / ohms


# =============================================================================
# Runs
# =============================================================================

@pytest.fixture(scope="session")
def sizing():
    return load_sizing(sizing_path("reference"))


@pytest.fixture(scope="session")
def cells(opamp_netlist):
    folder = opamp_netlist.parent
    return {"opamp": opamp_netlist, "ptat": folder / "gmci_ptat.spice"}


@pytest.fixture(scope="module")
def context(root, sizing, cells):
    resistor = sizing["ptat"]["r"]
    deck = CONTEXT.format(vref=sizing["bias"]["vref_v"], model=resistor.model, length=resistor.l)
    names = list(sign_off_corners(root))
    composed = [at_corner(root, deck, name, [cells["opamp"], cells["ptat"]]) for name in names]
    return dict(zip(names, run_decks(composed)))


def startup_bench(sizing):
    return netlist.render_bench("startup", sizing, HEADER)


def run_startup(root, sizing, corner, cells, folder):
    pixel = folder / "gmci_pixel.spice"
    pixel.write_text(PIXEL)
    return spice.run(at_corner(root, startup_bench(sizing), corner, [*cells, pixel]))


def run_model(root, sizing, folder, **values):
    settings = {"dies": 0, "level": 0.9, "tau_us": 3.0, "iref_ua": 4.0, "late": 0.0} | values
    model = folder / "model_pixel.spice"
    model.write_text(MODEL.format(**settings))
    figures = spice.run(at_corner(root, startup_bench(sizing), "tt", [model]))
    return {name: one(figures, f"startup_{name}_us") for name in ("brownout", "fast", "slow")}, \
        one(figures, "startup_us")


# =============================================================================
# Netlist
# =============================================================================

def test_renders_with_the_agreed_ports(sizing):
    text = netlist.render_cell("gmci_ptat", sizing, HEADER)
    assert re.search(r"^\.subckt gmci_ptat ibias vdd vss$", text, re.M)
    assert re.search(r"^\.ends gmci_ptat$", text, re.M)


def test_only_kit_devices(sizing):
    text = netlist.render_cell("gmci_ptat", sizing, HEADER)
    body = text.split(".subckt gmci_ptat", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    elements = [line for line in body if line.strip() and not line.startswith("*")]
    assert elements
    for line in elements:
        assert line[0] in "Xx", f"not a kit device: {line}"
        model = re.search(r"\ssky130_fd_pr__(\S+)", line)
        assert model and model.group(1) in MODELS, f"no kit model: {line}"


def test_every_sized_device_is_drawn(sizing):
    plain = netlist.render_cell("gmci_ptat", sizing, HEADER)
    assert " m=97 " not in plain
    for name, device in sizing["ptat"].items():
        marked = dict(sizing, ptat=dict(sizing["ptat"], **{name: dataclasses.replace(device, m=97)}))
        text = netlist.render_cell("gmci_ptat", marked, HEADER)
        assert " m=97" in text, f"ptat.{name} is not in the template"


def test_missing_device_fails(sizing):
    with pytest.raises(Exception, match="kick"):
        netlist.render_cell("gmci_ptat", dict(sizing, ptat={
            name: device for name, device in sizing["ptat"].items() if name != "kick"}), HEADER)


# =============================================================================
# Corners and passives
# =============================================================================

def test_corners_are_the_five_of_sign_off(root):
    corners = sign_off_corners(root)
    assert sorted(corners) == sorted(["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"])
    assert corners["ss_cold"] == ("ss", 1.62, -40.0, "high", "high")


def test_passive_swap_needs_its_anchor():
    assert with_passives("x parameters_res_nom res_typical__cap_typical", "typ", "typ") == \
        "x parameters_res_nom res_typical__cap_typical"
    assert with_passives("parameters_res_nom parameters_cap_nom res_typical__cap_typical",
                         "low", "low") == \
        "parameters_res_low parameters_cap_low res_low__cap_low"
    with pytest.raises(ValueError, match="no typical passive corner"):
        with_passives("parameters_res_low", "high", "high")


def test_hand_resistance_at_one_point():
    # 325 x 100.247 / 0.326152 x (1 - 0.514e-3 x 3 + 1.22e-6 x 9) + 345.8312 / 0.481952
    assert high_po_ohms(100.0, 0.35, "tt", "typ", 27.0) == pytest.approx(100455.0, rel=1e-4)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"])
def test_hand_resistance_matches_the_model(root, context, sizing, corner):
    process, _, temp, res, _ = sign_off_corners(root)[corner]
    resistor = sizing["ptat"]["r"]
    expected = high_po_ohms(resistor.l, resistor.w, process, res, temp)
    assert one(context[corner], "resistor_ohm") == pytest.approx(expected, rel=0.005)


# =============================================================================
# The PTAT feeding the op-amp
# =============================================================================

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"])
def test_output_current_follows_the_hand_calculation(root, context, sizing, corner):
    process, _, temp, res, _ = sign_off_corners(root)[corner]
    expected = hand_current(sizing["ptat"]["r"], process, res, temp)

    # The small PNP's emission coefficient (1.028) and its base current at the
    # lower density of q8 put the pair's dVbe 4 to 5% above Vt ln(8).
    ratio = one(context[corner], "ibias_ua") * 1e-6 / expected
    assert 1.0 <= ratio <= 1.08


def test_output_current_at_27c(context):
    assert one(context["tt"], "ibias_ua") == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("corner", EXTREMES)
def test_loop_holds_the_emitters_together(context, corner):
    # 0.25 mV is 0.6% of dVbe at -40 C
    assert abs(one(context[corner], "loop_error_mv")) < 0.25


def test_supply_current_at_27c(context):
    assert 1.5 < one(context["tt"], "ptat_supply_ua") < 2.0


# =============================================================================
# Start-up bench on a model pixel
# =============================================================================

def test_model_start_is_timed(root, sizing, tmp_path):
    figures, worst = run_model(root, sizing, tmp_path)

    # threshold at 90% of 1.8 V: 9 us into the ramp, or 41 + 10 x 1.32/1.5 us
    # on the way back from 0.3 V; the current is within 5% after tau ln(20)
    settle = 3.0 * math.log(20)
    assert figures["fast"] == pytest.approx(9.0 + settle, abs=0.3)
    assert figures["brownout"] == pytest.approx(41.0 + 8.8 + settle - 51.0, abs=0.3)
    assert figures["slow"] == 0
    assert worst == figures["fast"]


def test_model_dead_after_dip_is_the_worst(root, sizing, tmp_path):
    figures, worst = run_model(root, sizing, tmp_path, dies=1)
    assert figures["brownout"] == 251
    assert figures["fast"] < STARTUP_ROW_US
    assert worst == 251


def test_model_just_inside_the_band(root, sizing, tmp_path):
    figures, _ = run_model(root, sizing, tmp_path, late=0.048)
    assert figures["fast"] < 30


def test_model_just_outside_the_band(root, sizing, tmp_path):
    figures, worst = run_model(root, sizing, tmp_path, late=0.052)
    assert figures == {"brownout": 251, "fast": 210, "slow": 10200}
    assert worst == 10200


def test_bench_without_pixel_fails(root, sizing):
    with pytest.raises(spice.SpiceError):
        spice.run(at_corner(root, startup_bench(sizing), "tt", []))


# =============================================================================
# Start-up of the PTAT
# =============================================================================

@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot"])
def test_starts_at_temperature_extremes(root, sizing, cells, corner, tmp_path):
    figures = run_startup(root, sizing, corner, [cells["opamp"], cells["ptat"]], tmp_path)
    events = [one(figures, f"startup_{name}_us") for name in ("brownout", "fast", "slow")]
    assert one(figures, "startup_fast_us") < STARTUP_ROW_US
    assert max(events) < STARTUP_ROW_US
    assert one(figures, "startup_us") == max(events)

    # the reference is the op-amp and the PTAT running
    assert 2.0 < one(figures, "startup_reference_ua") < 8.0


def test_without_startup_stays_dead(root, sizing, cells, tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    shutil.copytree(root / "src", copy / "src")
    patch = root / "tests" / "faults" / "ptat_startup_removed.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    monkeypatch.setattr(netlist, "TEMPLATES", copy / "src" / "gmci" / "templates")
    text = netlist.render_cell("gmci_ptat", sizing, HEADER)
    assert "Xkick" not in text and "Xp1 " in text
    cell = tmp_path / "gmci_ptat.spice"
    cell.write_text(text)

    figures = run_startup(root, sizing, "ss_cold", [cells["opamp"], cell], tmp_path)
    assert one(figures, "startup_fast_us") == 210
    assert one(figures, "startup_us") > STARTUP_ROW_US
