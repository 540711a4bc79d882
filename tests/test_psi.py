# =============================================================================
# test_psi.py  PSI and harmonic benches
# =============================================================================

import math
import re

import jinja2
import numpy as np
import pytest

from gmci import netlist, spice
from runs import QUIET_YZ, bench, one, reference, run_decks
from test_pixel import GAP, RESET, TABLE, clocks, edges, phase_middles, spacing_faults, \
    switches_on

CHARGE    = 1.602176634e-19
FLOOR     = 1e-4
TOLERANCE = 0.20
MARGIN    = 0.15
EDGE      = 10e-9

# the stand-in's 1 pF and the bench's 0.5 pF column load
INTEGRATOR = 1.5e-12
CELLS = ("gmci_opamp", "gmci_ptat", "gmci_pixel")

SWEEPS = {"va_bg": "A", "vb_bg": "B", "va_sig": "A", "vb_sig": "B"}


def seconds(case, key):
    return case[key] * 1e-6


# =============================================================================
# Deck parsing
# =============================================================================

def params(text):
    """Every .param assignment of a deck, as numbers."""
    found = {}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            found[name] = float(value)
    return found


def sweep_settings(text):
    """Parameter settings in force at each tran of the control block, in order."""
    control = text[text.index(".control"):]
    current = dict(params(text))
    settings = []
    for line in control.splitlines():
        words = line.split()
        if words[:1] == ["alterparam"]:
            name, value = words[1].split("=")
            if name not in current:
                raise ValueError(f"alterparam of an unknown parameter {name}")
            current[name] = float(value)
        elif words[:1] == ["tran"]:
            settings.append(dict(current))
    return settings


def resolved(text, values):
    """The deck with every {a*b} value of the sources replaced by its number."""
    def evaluate(match):
        left, right = match.group(1), match.group(2)
        return f"{values[left] * values[right]:.6g}"
    return re.sub(r"\{(\w+)\*(\w+)\}", evaluate, text)


def current_sources(text):
    """name -> (times, values) of every PWL current source into node in."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for name, body in re.findall(r"^(I\w+) vsub in pwl\((.*)\)\s*$", joined, re.M):
        tokens = [spice_value(token) for token in body.split()]
        found[name] = (np.array(tokens[0::2]), np.array(tokens[1::2]))
    return found


def spice_value(token):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    if token[-1] in scale:
        return float(token[:-1]) * scale[token[-1]]
    return float(token)


def window_charge(source, start, end):
    # exact for a PWL source, its corners inside the window taken as points
    times, values = source
    grid = np.union1d([start, end], times[(times > start) & (times < end)])
    return np.trapezoid(np.interp(grid, times, values), grid)


# =============================================================================
# PSI bench: clocks and sweeps
# =============================================================================

def sweep_faults(text, case):
    """Switch states, signal windows and read time of the four sweeps."""
    faults = []
    settings = sweep_settings(text)
    if len(settings) != 4:
        return [f"{len(settings)} sweeps"]
    period = 1e-3 / case["f_khz"]
    tau1, tau2, tau3 = (seconds(case, f"tau{k}_us") for k in (1, 2, 3))
    signal = case["signal_pa"] * 1e-12
    names = re.findall(r"^meas tran (\w+) find v\(out\) at=(\S+)$", text, re.M)
    stop = RESET + GAP + case["m"] * period
    for (name, at), values, background in zip(names, settings, (1, 1, 0, 0)):
        deck = resolved(text, values)
        found = clocks(deck)
        if switches_on(found, RESET / 2) != (1, 1, 0, 1):
            faults.append(f"{name}: reset has {switches_on(found, RESET / 2)}")
        sources = current_sources(deck)
        bg = values["on_bg"] * values["background"]
        if bg != pytest.approx(background * case["background_na"] * 1e-9):
            faults.append(f"{name}: background {bg:g}")
        for cycle in (0, 1, case["m"] - 1):
            start = RESET + GAP + cycle * period
            for phase, t in phase_middles(case, start).items():
                if switches_on(found, t) != TABLE[phase]:
                    faults.append(f"{name} cycle {cycle} {phase} has {switches_on(found, t)}")
            toggles = [edge.start for edge in edges({"phich": found["phich"]})
                       if start <= edge.start < start + period]
            if len(toggles) != 1 or not start + period - seconds(case, "tau4_us") < toggles[0]:
                faults.append(f"{name} cycle {cycle} chopper edges {toggles}")

            # signal charge in tau1 and tau3
            add = sum(window_charge(s, start, start + tau1 + EDGE) for s in sources.values())
            direct = sum(window_charge(s, start + tau1 + tau2, start + tau1 + tau2 + tau3 + EDGE)
                         for s in sources.values())
            wanted = (signal * tau1, 0.0) if SWEEPS[name] == "A" else (0.0, signal * tau3)
            if (add, direct) != pytest.approx(wanted, abs=1e-22):
                faults.append(f"{name} cycle {cycle} carries {add:.3g}, {direct:.3g} C")
        if spice_value(at) != pytest.approx(stop, abs=1e-12):
            faults.append(f"{name} is read at {at}")
    return faults


def test_psi_sweeps_follow_the_switch_table():
    sizing = reference()
    assert sweep_faults(bench("psi", sizing), sizing["case"]) == []


def test_psi_clock_edges_keep_their_gaps():
    text = resolved(bench("psi"), params(bench("psi")))
    found_edges = edges(clocks(text))
    assert len(found_edges) > 64 * 7
    assert spacing_faults(found_edges) == []


@pytest.mark.parametrize("old, new, fault", [
    ("alterparam on_a=0\nalterparam on_b=1\nalterparam on_bg=1",
     "alterparam on_a=1\nalterparam on_b=0\nalterparam on_bg=1", "vb_bg cycle 0 carries"),
    ("alterparam on_a=1\nalterparam on_b=0\nalterparam on_bg=0",
     "alterparam on_a=1\nalterparam on_b=0\nalterparam on_bg=1", "va_sig: background"),
    ("Vphi3 phi3s", "Vphi3 phi9s", None),
])
def test_swapped_sweep_is_found(old, new, fault):
    sizing = reference()
    text = bench("psi", sizing)
    assert text.count(old) == 1
    text = text.replace(old, new)
    if fault is None:
        with pytest.raises(ValueError, match="phi3"):
            sweep_faults(text, sizing["case"])
    else:
        assert any(found.startswith(fault) for found in sweep_faults(text, sizing["case"]))


# =============================================================================
# PSI and harmonic benches: refusals
# =============================================================================

SHORT_PHASE = "error: a phase of {} us is too short for the 0.2 us gaps between clock edges"
NO_SIGNAL   = "error: the case needs both a signal and a background to measure the rejection"
NO_NOMINAL  = "error: the sizing predicts no differential signal to judge a sample against"
NO_F        = "error: the sizing predicts no f response to set the sine's amplitude from"


def refusals(text):
    """Messages that stop the deck before its first run, each echoed just before quit 1."""
    head = text[text.index(".control"):].split("\ntran ")[0]
    found = re.findall(r'^echo "(error: [^"]*)"\nquit 1$', head, re.M)
    if len(found) != head.count("quit 1"):
        raise ValueError("a quit 1 without its message")
    return found


def with_predicted(sizing, **fields):
    return dict(sizing, predicted=dict(sizing["predicted"], **fields))


@pytest.mark.parametrize("name, group, field", [
    ("psi",      "case",      "tau3_us"),
    ("psi",      "case",      "signal_pa"),
    ("psi",      "case",      "background_na"),
    ("psi",      "bias",      "vref_v"),
    ("psi",      "predicted", "psi_differential_mv"),
    ("harmonic", "case",      "tau3_us"),
    ("harmonic", "case",      "f_khz"),
    ("harmonic", "case",      "background_na"),
    ("harmonic", "bias",      "vref_v"),
    ("harmonic", "predicted", "eta"),
    ("harmonic", "predicted", "c2_pf"),
    ("harmonic", "predicted", "swing_v"),
])
def test_missing_field_is_named(name, group, field):
    # The harmonic amplitude is worked out before the template is rendered, so
    # the fields that it reads are named by a KeyError.
    sizing = reference()
    trimmed = {key: value for key, value in sizing[group].items() if key != field}
    with pytest.raises((jinja2.UndefinedError, KeyError), match=field):
        bench(name, dict(sizing, **{group: trimmed}))


def test_harmonic_needs_no_signal_field():
    sizing = reference()
    case = {key: value for key, value in sizing["case"].items() if key != "signal_pa"}
    assert bench("harmonic", dict(sizing, case=case)) == bench("harmonic", sizing)
    assert bench("harmonic", signal_pa=0) == bench("harmonic", sizing)


@pytest.mark.parametrize("field, value, message", [
    ("signal_pa",     0,  NO_SIGNAL),
    ("background_na", 0,  NO_SIGNAL),
    ("m",             63, "error: the chopper needs an even count of cycles, not 63"),
])
def test_unmeasurable_case_stops_the_deck(field, value, message):
    assert refusals(bench("psi", **{field: value})) == [message]


@pytest.mark.parametrize("name", ["psi", "harmonic"])
@pytest.mark.parametrize("short", ["tau2_us", "tau4_us"])
@pytest.mark.parametrize("length, refused", [(0.799, True), (0.801, False)])
def test_short_phase_stops_the_deck(name, short, length, refused):
    # the integration windows take up what the short phase gives away, so the
    # period stays 50 us
    case = reference()["case"]
    spare = case[short] - length
    text = bench(name, **{short: length, "tau1_us": case["tau1_us"] + spare / 2,
                          "tau3_us": case["tau3_us"] + spare / 2})
    assert refusals(text) == ([SHORT_PHASE.format(length)] if refused else [])


@pytest.mark.parametrize("nominal_mv, refused", [(0, True), (0.001, False), (-85.6667, False)])
def test_psi_without_a_nominal_signal_stops_the_deck(nominal_mv, refused):
    text = bench("psi", with_predicted(reference(), psi_differential_mv=nominal_mv))
    assert refusals(text) == ([NO_NOMINAL] if refused else [])


def test_refusal_needs_its_message():
    text = bench("psi", m=63).replace('echo "error: the chopper', 'echo "the chopper')
    with pytest.raises(ValueError, match="quit 1"):
        refusals(text)


# =============================================================================
# PSI bench: figures on a stand-in pixel
# =============================================================================

# The stand-in holds node in at vref and integrates its current, scaled by
# add in tau1 and by subtract in tau3 and bent by a quadratic term, on 1 pF
# beside the bench's 0.5 pF load. The clocks are scaled by a fixed 1.8 V,
# because v(vdd) passes through zero while ngspice steps the sources, and the
# reset switch starts closed, so the operating point finds a path from out.
# Node in follows vref through Vsense and n3 follows it through Vn3, each
# offset by its source's level.
STAND_IN = """* stand-in pixel: gated ideal integrator
.subckt gmci_pixel in out vref phi1 phi2 phi3 phi4 phich vdd vss
Vsense in vref {sense}
Hsense sense vss Vsense 1e9
Cint out vss 1p
Bint vss out I = ({add}*(1 - v(phi1)/1.8)*v(phi2)/1.8
+ - {subtract}*(1 - v(phi1)/1.8)*v(phi3)/1.8)*(1e-9*v(sense) + {bend}*1e-18*v(sense)*v(sense))
Sreset out vref phi4 vss reset on
.model reset sw vt=0.9 vh=0.1 ron=1k roff=1e15
Vn3 n3 vref {n3}
xop vss quiet_yz
.ends gmci_pixel
"""


def stand_in_deck(model, add, subtract, bend=0.0, deck=None, sense="0", n3="0"):
    model.write_text(STAND_IN.format(add=add, subtract=subtract, bend=bend, sense=sense, n3=n3)
                     + QUIET_YZ)
    return spice.compose(deck or bench("psi"), corner="tt", vdd=1.8, temp=27, include=[model])


def cycle_charges(phase, level, add, subtract, bend=0.0):
    """Charges onto the stand-in's integrator in one cycle of a sweep, in the
    order that the gates open: tau1, the sliver as S1 and S3 close together,
    tau3, and the sliver as S1 and S2 close together.

    The 10 ns edges of the signal and of the gating overlap, so the signal
    carries tau - 10/3 ns of its level in each window. A switch that closes
    as S1 closes opens the stand-in's gate for 10/6 ns more, so a steady
    current counts tau + 10/6 ns.
    """
    case = reference()["case"]
    tau1, tau3 = seconds(case, "tau1_us"), seconds(case, "tau3_us")
    signal = case["signal_pa"] * 1e-12
    leak = case["bias_v"] / (case["rd_gohm"] * 1e9)
    effective, extra = EDGE / 3, EDGE / 6

    def bent(i):
        return i + bend * i * i

    base = leak + level
    lit = base + signal
    if phase == "A":
        rise = add * (bent(lit) * (tau1 - effective) + bent(base) * effective)
        fall = subtract * bent(base) * tau3
    else:
        rise = add * bent(base) * tau1
        fall = subtract * (bent(lit) * (tau3 - effective) + bent(base) * effective)
    return rise, -subtract * bent(base) * extra, -fall, add * bent(base) * extra


def stand_in_sweeps(add, subtract, bend=0.0):
    background = reference()["case"]["background_na"] * 1e-9
    return {"va_bg": cycle_charges("A", background, add, subtract, bend),
            "vb_bg": cycle_charges("B", background, add, subtract, bend),
            "va_sig": cycle_charges("A", 0.0, add, subtract, bend),
            "vb_sig": cycle_charges("B", 0.0, add, subtract, bend)}


def hand_figures(add, subtract, bend=0.0):
    """Printed figures of the stand-in, from the switch table."""
    sizing = reference()
    case = sizing["case"]
    m = case["m"]
    tau1, tau3 = seconds(case, "tau1_us"), seconds(case, "tau3_us")
    signal, background = case["signal_pa"] * 1e-12, case["background_na"] * 1e-9
    ends = {name: sizing["bias"]["vref_v"] + m * sum(charges) / INTEGRATOR
            for name, charges in stand_in_sweeps(add, subtract, bend).items()}
    va_bg, vb_bg, va_sig, vb_sig = (ends[name] for name in SWEEPS)
    diff_sig, diff_bg = va_sig - vb_sig, va_bg - vb_bg
    change = (va_bg + vb_bg) / 2 - (va_sig + vb_sig) / 2
    signal_e = abs(signal) * tau1 * m / CHARGE
    background_e = abs(background) * (tau1 + tau3) * m / CHARGE
    gain = max(abs(diff_sig) / signal_e, 1e-30)
    rejection = 20 * math.log10(gain / (max(abs(change), FLOOR) / background_e))
    nominal = sizing["predicted"]["psi_differential_mv"] * 1e-3
    return {"diff_sig_mv": diff_sig * 1e3, "cm_change_uv": change * 1e6,
            "rejection_measured_db": rejection, "rejection_at_floor": float(abs(change) < FLOOR),
            "bg_error_pct": 100 * abs(diff_bg - diff_sig) / abs(diff_sig) if diff_sig else None,
            "off_nominal_pct": 100 * (diff_sig - nominal) / abs(nominal)}


def hand_levels(add, subtract, bend=0.0):
    """Least and greatest output of the four sweeps, reached as a gate closes."""
    sizing = reference()
    vref = sizing["bias"]["vref_v"]
    levels = [vref]
    for charges in stand_in_sweeps(add, subtract, bend).values():
        out = vref
        for _ in range(sizing["case"]["m"]):
            for charge in charges:
                out += charge / INTEGRATOR
                levels.append(out)
    return min(levels), max(levels)


def gains_for(ratio, change_v=0.0):
    """add and subtract gains giving ratio times the nominal signal and a common-mode
    change of change_v."""
    sizing = reference()
    case = sizing["case"]
    m, tau1 = case["m"], seconds(case, "tau1_us")
    signal, background = case["signal_pa"] * 1e-12, case["background_na"] * 1e-9
    nominal = sizing["predicted"]["psi_differential_mv"] * 1e-3
    window = m * signal * (tau1 - EDGE / 3) / INTEGRATOR
    total = ratio * nominal / window
    # change = m background tau (add - subtract) / C, with tau1 = tau3
    spread = change_v * INTEGRATOR / (m * background * tau1)
    return (total + spread) / 2, (total - spread) / 2


def gains_reaching(bound, level):
    """add and subtract gains of the nominal signal whose sweeps reach level at
    their lowest or highest point."""
    total = sum(gains_for(1.0))

    def reached(spread):
        low, high = hand_levels((total + spread) / 2, (total - spread) / 2)
        return high if bound == "high" else low

    # the extreme moves in a line with the spread while its sweep and cycle hold
    first, second = (0.8, 0.9) if bound == "high" else (-0.4, -0.5)
    spread = first + (level - reached(first)) * (second - first) / (reached(second) - reached(first))
    return (total + spread) / 2, (total - spread) / 2


# floor cases, each side of the 100 uV floor
FLOOR_CASES = {"above_floor": (1.0, 110e-6), "below_floor": (1.0, 90e-6),
               "negative_above": (1.0, -110e-6)}

# nominal cases, each side of the 20% tolerance
NOMINAL_CASES = {"high_inside": 1.19, "high_outside": 1.21, "low_inside": 0.81,
                 "low_outside": 0.79, "reversed": -1.0}

# range cases, 2 mV each side of 0.15 V and of VDD - 0.15 V
RANGE_CASES = {"top_inside":     ("high", 1.648),
               "top_outside":    ("high", 1.652),
               "bottom_inside":  ("low",  0.152),
               "bottom_outside": ("low",  0.148)}


@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    gains = {name: gains_for(*values) for name, values in FLOOR_CASES.items()}
    gains |= {name: gains_for(ratio, 200e-6) for name, ratio in NOMINAL_CASES.items()}
    gains |= {name: gains_reaching(*values) for name, values in RANGE_CASES.items()}
    gains["stopped"] = (0.0, 0.0)

    # 2 bend / (1 + bend (S + 2 R)) x background gives 0.95 and 1.05% here
    for name, percent in (("bend_inside", 0.95), ("bend_outside", 1.05)):
        bend = percent / 100 / (2e-9 - percent / 100 * 220e-12)
        gains[name] = (*gains_for(1.0, 200e-6), bend)
    decks = [stand_in_deck(folder / f"{name}.spice", *values) for name, values in gains.items()]
    results = dict(zip(gains, run_decks(decks)))
    return {name: (gains[name], figures) for name, figures in results.items()}


@pytest.mark.parametrize("name", list(FLOOR_CASES))
def test_floor_by_hand(stand_in_runs, name):
    gains, figures = stand_in_runs[name]
    hand = hand_figures(*gains)
    assert one(figures, "cm_change_uv") == pytest.approx(hand["cm_change_uv"], abs=2)
    assert one(figures, "diff_sig_mv") == pytest.approx(hand["diff_sig_mv"], rel=1e-4)
    assert one(figures, "rejection_at_floor") == hand["rejection_at_floor"]
    assert one(figures, "rejection_measured_db") == pytest.approx(hand["rejection_measured_db"],
                                                                  abs=0.2)
    assert one(figures, "rejection_db") == one(figures, "rejection_measured_db")
    assert one(figures, "bg_error_pct") < 0.01


@pytest.mark.parametrize("name", ["below_floor", "negative_above"])
def test_floor_sides_differ(stand_in_runs, name):
    # Both cases carry the same signal, so 110 uV reads 20 log10(1.1) = 0.83 dB
    # below 90 uV held at the floor, and -110 uV reads as 110 uV.
    above = one(stand_in_runs["above_floor"][1], "rejection_measured_db")
    other = one(stand_in_runs[name][1], "rejection_measured_db")
    wanted = 20 * math.log10(1.1) if name == "below_floor" else 0.0
    assert other - above == pytest.approx(wanted, abs=0.05)


@pytest.mark.parametrize("name", list(NOMINAL_CASES))
def test_nominal_tolerance(stand_in_runs, name):
    gains, figures = stand_in_runs[name]
    hand = hand_figures(*gains)
    refused = abs(hand["off_nominal_pct"]) > 100 * TOLERANCE
    assert one(figures, "nominal_tolerance_pct") == 100 * TOLERANCE
    assert one(figures, "off_nominal_pct") == pytest.approx(hand["off_nominal_pct"], abs=0.02)
    assert one(figures, "refused_off_nominal") == float(refused)
    if refused:
        assert one(figures, "rejection_db") == 0
    else:
        assert one(figures, "rejection_db") == pytest.approx(hand["rejection_measured_db"], abs=0.2)


def test_stopped_integrator_reads_low(stand_in_runs):
    _, figures = stand_in_runs["stopped"]
    assert one(figures, "rejection_measured_db") < -200
    assert one(figures, "rejection_db") < 40
    assert one(figures, "refused_off_nominal") == 1


@pytest.mark.parametrize("name, refused", [("bend_inside", 0), ("bend_outside", 1)])
def test_background_error_limit(stand_in_runs, name, refused):
    gains, figures = stand_in_runs[name]
    hand = hand_figures(*gains)
    assert one(figures, "bg_error_pct") == pytest.approx(hand["bg_error_pct"], abs=0.01)
    assert one(figures, "refused_background") == refused
    assert one(figures, "refused_off_nominal") == 0
    assert (one(figures, "rejection_db") == 0) == bool(refused)


def test_range_of_the_sweeps(stand_in_runs):
    # the stand-in zigzags from vref by the add and subtract steps of each window
    gains, figures = stand_in_runs["above_floor"]
    low, high = hand_levels(*gains)
    assert 0.6 < low < 0.68 < high < 0.8
    assert one(figures, "out_min_v") == pytest.approx(low, abs=0.2e-3)
    assert one(figures, "out_max_v") == pytest.approx(high, abs=0.2e-3)
    assert one(figures, "refused_range") == 0


@pytest.mark.parametrize("name", list(RANGE_CASES))
def test_range_limit(stand_in_runs, name):
    gains, figures = stand_in_runs[name]
    bound, level = RANGE_CASES[name]
    low, high = hand_levels(*gains)
    hand = hand_figures(*gains)
    assert (low, high)[bound == "high"] == pytest.approx(level, abs=1e-6)
    refused = low < MARGIN or high > 1.8 - MARGIN
    assert refused == name.endswith("outside")

    assert one(figures, "out_min_v") == pytest.approx(low, abs=0.2e-3)
    assert one(figures, "out_max_v") == pytest.approx(high, abs=0.2e-3)
    assert one(figures, "refused_range") == float(refused)
    assert one(figures, "refused_off_nominal") == 0
    assert one(figures, "refused_background") == 0
    assert one(figures, "rejection_measured_db") == pytest.approx(hand["rejection_measured_db"],
                                                                  abs=0.2)
    if refused:
        assert one(figures, "rejection_db") == 0
    else:
        assert one(figures, "rejection_db") == one(figures, "rejection_measured_db")


# =============================================================================
# PSI bench: what the background leaves across the switches
# =============================================================================

# With m = 4 the last cycle starts at 10.2 + 3 x 50 = 160.2 us, so its tau1
# ends at 182.7 us, its tau2 at 185.2 us and its tau4 at 210.2 us, where the
# sweep stops. Each read time sits on a plateau of its own level, and a read
# at one of the other times finds another level.
N3_LEVELS = ("pwl(0 0 182.2u 0 182.3u 300u 183.2u 300u 183.3u 0 "
             "184.7u 0 184.8u -700u 185.7u -700u 185.8u 0)")
IN_LEVELS = ("pwl(0 0 182.2u 0 182.3u 900u 183.2u 900u 183.3u 0 "
             "184.7u 0 184.8u -200u 185.7u -200u 185.8u 0 209.7u 0 209.8u 400u)")
DROPS = {"n3_tau1_drop_uv": 300, "in_tau2_drop_uv": -200, "in_tau4_drop_uv": 400}


@pytest.fixture(scope="module")
def drop_run(tmp_path_factory):
    model = tmp_path_factory.mktemp("drops") / "stand_in.spice"
    return spice.run(stand_in_deck(model, *gains_for(1.0), deck=bench("psi", m=4),
                                   sense=IN_LEVELS, n3=N3_LEVELS))


@pytest.mark.parametrize("name", list(DROPS))
def test_drops_by_hand(drop_run, name):
    assert one(drop_run, name) == pytest.approx(DROPS[name], abs=0.5)


def test_quiet_stand_in_leaves_no_drop(stand_in_runs):
    _, figures = stand_in_runs["above_floor"]
    for name in DROPS:
        assert one(figures, name) == 0


# =============================================================================
# PSI bench: offset at the op-amp's input pair
# =============================================================================

# The source sits between the chopper and the gate of m1, where a pair's
# mismatch sits, so the chopper reverses it. A source at inn, inp or vm would
# lie outside the chopper and pump in every cycle.
OFFSET_MV = 3.0
DRIFT_BAND = 0.15


def offset_opamp(text, offset_mv):
    old = "Xm1 d1 g1 tail vss"
    if text.count(old) != 1:
        raise ValueError("no single gate of m1 to put the offset on")
    return text.replace(old, "Xm1 d1 g1os tail vss").replace(
        ".ends gmci_opamp", f"Vos g1os g1 {offset_mv}m\n.ends gmci_opamp")


def offset_netlists(folder, built, offset_mv):
    paths = []
    for cell in CELLS:
        text = (built / f"{cell}.spice").read_text()
        if cell == "gmci_opamp":
            text = offset_opamp(text, offset_mv)
        path = folder / f"{cell}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def with_start_levels(text):
    """The deck with each sweep's output also read just before its first cycle."""
    start = re.search(r"from=(\S+) to=", text).group(1)
    return re.sub(r"^(meas tran (\w+) find v\(out\) at=\S+)$",
                  rf"\1\nmeas tran \2_start find v(out) at={start}", text, flags=re.M)


def static_chopper(text):
    body, count = re.subn(r"^Vphich phichs 0 pwl\(0 0\n(\+ .*\n)*\+ \)$", "Vphich phichs 0 0",
                          text, flags=re.M)
    if count != 1:
        raise ValueError("no chopper clock to hold")
    return body


@pytest.fixture(scope="module")
def offset_runs(tmp_path_factory, opamp_netlist):
    deck = with_start_levels(bench("psi"))
    print_drift = "\n".join([
        "let drift = ((tran3.va_sig - tran3.va_sig_start) + (tran4.vb_sig - tran4.vb_sig_start))/2",
        'echo "drift_v = $&drift"', ".endc"])
    deck = deck.replace(".endc", print_drift)
    runs = {}
    for name, offset_mv, text in (("plus", OFFSET_MV, deck), ("minus", -OFFSET_MV, deck),
                                  ("plus_static", OFFSET_MV, static_chopper(deck))):
        folder = tmp_path_factory.mktemp(name)
        runs[name] = spice.compose(text, corner="tt", vdd=1.8, temp=27,
                                   include=offset_netlists(folder, opamp_netlist.parent, offset_mv))
    return dict(zip(runs, run_decks(list(runs.values()))))


@pytest.mark.parametrize("name", ["plus", "minus"])
def test_offset_stays_in_range(offset_runs, name):
    figures = offset_runs[name]
    print(f"{name} {OFFSET_MV} mV: out {one(figures, 'out_min_v'):.3f} to "
          f"{one(figures, 'out_max_v'):.3f} V, rejection {one(figures, 'rejection_db'):.1f} dB, "
          f"drift {1e3 * one(figures, 'drift_v'):.2f} mV")
    assert one(figures, "out_min_v") >= 0.15
    assert one(figures, "out_max_v") <= 1.8 - 0.15
    assert one(figures, "rejection_db") >= 40


def test_static_chopper_pumps_the_offset(offset_runs):
    predicted = reference()["predicted"]
    m = reference()["case"]["m"]
    expected = m * predicted["c1_pf"] / predicted["c2_pf"] * OFFSET_MV * 1e-3
    static = one(offset_runs["plus_static"], "drift_v")
    chopped = one(offset_runs["plus"], "drift_v")
    print(f"drift over a sweep at +{OFFSET_MV} mV: static {1e3 * static:.1f} mV, "
          f"chopped {1e3 * chopped:.2f} mV, m C1/C2 Vos {1e3 * expected:.1f} mV")
    assert abs(static) == pytest.approx(expected, rel=DRIFT_BAND)
    assert abs(chopped) < abs(static) / 20


def test_offset_source_needs_the_gate_of_m1(opamp_netlist):
    text = opamp_netlist.read_text()
    assert "Vos g1os g1 -3.0m" in offset_opamp(text, -3.0)
    with pytest.raises(ValueError, match="m1"):
        offset_opamp(text.replace("Xm1 d1 g1 tail vss", "Xm1 d1 g9 tail vss"), 3.0)


def test_garbled_chopper_clock_fails():
    text = bench("psi").replace("Vphich phichs 0 pwl", "Vphich phichs 0 PWL")
    with pytest.raises(ValueError, match="chopper"):
        static_chopper(text)


# =============================================================================
# Harmonic bench: sources
# =============================================================================

SINE = re.compile(r"^(I\w+) vsub in sin\(\{(\w+)\*signal\} \{(\w+)\*signal\} (\S+) (\S+) 0 (\S+)\)$",
                  re.M)


def sines(text):
    found = {}
    for name, gate, offset_gate, frequency, delay, phase in SINE.findall(text):
        if gate != offset_gate:
            raise ValueError(f"{name}: amplitude and offset are gated apart")
        found[gate] = (float(frequency), spice_value(delay), float(phase))
    return found


def echoed(text, name):
    found = re.findall(rf'^echo "{name} = (\S+)"$', text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} is echoed {len(found)} times")
    return float(found[0])


def test_harmonic_amplitude_by_hand():
    # A sine from phase 0 at the start of tau1 collects (1 - cos 0.9 pi) / w in
    # tau1 and (cos 1.9 pi - cos pi) / w less in tau3, 2 (1 + cos 0.1 pi) / w a
    # cycle, so 16 cycles give 0.496832 ms of charge gain per ampere, 1.2% under
    # the window's 16 x 4 sin(0.45 pi) / w. A quarter of the 0.679376 V swing
    # is 169.844 mV, which with eta 0.884584 and C2 0.613901 pF takes
    # 169.844 mV x 0.613901 pF / (0.884584 x 0.496832 ms) = 237.246 pA.
    omega = 2 * math.pi * 20e3
    in_phase = 16 * 2 * (1 + math.cos(0.1 * math.pi)) / omega
    assert in_phase == pytest.approx(0.496832e-3, rel=1e-6)
    assert 16 * 4 * math.sin(0.45 * math.pi) / omega / in_phase == pytest.approx(1.01247, rel=1e-5)
    amplitude = 0.25 * 0.679376 * 0.613901e-12 / (0.884584 * in_phase)
    assert amplitude == pytest.approx(237.246e-12, rel=1e-5)

    sizing = reference()
    assert netlist.harmonic_amplitude(sizing["case"], sizing["predicted"]) == \
        pytest.approx(amplitude, rel=1e-5)
    text = bench("harmonic")
    assert params(text)["signal"] == pytest.approx(amplitude, rel=1e-5)
    assert echoed(text, "amplitude_pa") == pytest.approx(237.246, rel=1e-5)
    assert echoed(text, "f_expected_uv") == pytest.approx(169844, abs=1)


def test_harmonic_sources_by_hand():
    # 237.2 pA at 20 kHz and 40 kHz, offset by its own amplitude, phase from the
    # start of the first tau1 at 10 + 0.2 = 10.2 us
    text = bench("harmonic")
    assert params(text)["signal"] == pytest.approx(237.246e-12, rel=1e-4)
    assert sines(text) == {"on_f": pytest.approx((20e3, 10.2e-6, 0.0)),
                           "on_2f0": pytest.approx((40e3, 10.2e-6, 0.0)),
                           "on_2f90": pytest.approx((40e3, 10.2e-6, 90.0))}
    assert re.search(r"^Ibg vsub in 1(\.0)?n$", text, re.M)


@pytest.mark.parametrize("field, value, refused", [
    ("swing_v", 0,     True),
    ("swing_v", -0.1,  True),
    ("eta",     0,     True),
    ("swing_v", 1e-6,  False),
])
def test_harmonic_without_an_f_response_stops_the_deck(field, value, refused):
    text = bench("harmonic", with_predicted(reference(), **{field: value}))
    assert refusals(text) == ([NO_F] if refused else [])
    assert (params(text)["signal"] == 0) == refused


def test_harmonic_with_no_c2_names_it():
    with pytest.raises(Exception, match="c2_pf"):
        bench("harmonic", with_predicted(reference(), c2_pf=0))


def test_harmonic_sweeps_light_one_source_each():
    settings = sweep_settings(bench("harmonic"))
    lit = [tuple(int(values[gate]) for gate in ("on_f", "on_2f0", "on_2f90")) for values in settings]
    assert lit == [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1)]


def test_harmonic_windows_by_hand():
    # Per cycle, a sine at f from the start of tau1 carries (1 - cos 0.9 pi) / w
    # in tau1 and -(1 + cos 0.1 pi) / w in tau3, so 2 (1 + cos 0.1 pi) / w =
    # 31.052 us net, with w = 2 pi 20 kHz: 7.367e-15 C at 237.246 pA. At 2f,
    # tau1 + tau2 is one whole period, so tau1 and tau3 carry the same charge
    # in either phase.
    case = reference()["case"]
    tau1, tau2, tau3 = (seconds(case, f"tau{k}_us") for k in (1, 2, 3))
    text = bench("harmonic")
    signal = params(text)["signal"]
    for gate, (frequency, delay, phase) in sines(text).items():
        def charge(start, end):
            t = np.linspace(start, end, 20001)
            current = signal * (1 + np.sin(2 * np.pi * frequency * t + math.radians(phase)))
            return np.trapezoid(current, t)
        net = charge(0, tau1) - charge(tau1 + tau2, tau1 + tau2 + tau3)
        wanted = 7.367e-15 if gate == "on_f" else 0.0
        assert net == pytest.approx(wanted, abs=0.001e-15), gate


def test_garbled_sine_fails():
    text = bench("harmonic").replace("{on_2f90*signal} {on_2f90*signal}",
                                      "{on_2f90*signal} {on_f*signal}")
    with pytest.raises(ValueError, match="gated apart"):
        sines(text)


# =============================================================================
# Harmonic bench: figures on a stand-in pixel
# =============================================================================

# The stand-in integrates the current at in with one gain in tau1 and tau3,
# so the sine at 2f, whose period is tau1 + tau2, leaves nothing. The 2f
# responses come from a key current added in tau1 of the 2f sweeps alone.
# ngspice pastes a braced expression into a B source as bare text, so the
# key's sum needs parentheses of its own.
HARMONIC_STAND_IN = """* stand-in pixel: gated ideal integrator with charge keyed to the 2f sweeps
.subckt gmci_pixel in out vref phi1 phi2 phi3 phi4 phich vdd vss
Vsense in vref 0
Hsense sense vss Vsense 1e9
Cint out vss 1p
Bint vss out I = {gain}*(1 - v(phi1)/1.8)*(v(phi2) - v(phi3))/1.8*1e-9*v(sense)
Bkey vss out I = ({{{zero:.9g}*on_2f0 + {ninety:.9g}*on_2f90}})*(1 - v(phi1)/1.8)*v(phi2)/1.8
Sreset out vref phi4 vss reset on
.model reset sw vt=0.9 vh=0.1 ron=1k roff=1e15
xop vss quiet_yz
.ends gmci_pixel
"""

CYCLES = 16

# gain, then the 2f responses at phase 0 and 90 degrees in V
HARMONIC_CASES = {
    "zero_larger":    (0.25,  400e-6, -250e-6),
    "ninety_larger":  (0.25,  250e-6, -400e-6),
    "below_floor":    (0.25,   99e-6,  -95e-6),
    "above_floor":    (0.25,  -60e-6,  101e-6),
    "reversed":       (-0.25, 300e-6,  200e-6),
    "dead":           (0.0,      0.0,     0.0),
}


def key_current(response):
    # the add gate is open for tau1 + 10/6 ns of each cycle
    tau1 = seconds(reference()["case"], "tau1_us")
    return response * INTEGRATOR / (CYCLES * (tau1 + EDGE / 6))


def predicted_gain():
    """Stand-in gain of a pixel at the predicted eta and C2."""
    predicted = reference()["predicted"]
    return predicted["eta"] * INTEGRATOR / (predicted["c2_pf"] * 1e-12)


def harmonic_hand(gain, zero, ninety):
    """Printed figures of the harmonic stand-in.

    Each gate's 10 ns ramps centre its window 5 ns late. The offset and the
    background count tau1 + 10/6 ns in each gate and cancel, and the slivers
    as S1 closes with S2 and with S3 add the sine's value there for 10/6 ns.
    """
    case = reference()["case"]
    tau1, tau2, tau3 = (seconds(case, f"tau{k}_us") for k in (1, 2, 3))
    amplitude = params(bench("harmonic"))["signal"]
    omega = 2 * math.pi * case["f_khz"] * 1e3
    late = EDGE / 2

    def sine_charge(start, end):
        return amplitude * (math.cos(omega * (start + late)) - math.cos(omega * (end + late))) / omega

    def sine(t):
        return amplitude * math.sin(omega * (t + late))

    dump, clear = tau1 + tau2, tau1 + tau2 + tau3
    net = sine_charge(0, tau1) - sine_charge(dump, clear) \
        + EDGE / 6 * (sine(clear + GAP) - sine(tau1 + GAP))
    f = CYCLES * gain * net / INTEGRATOR
    larger = max(abs(zero), abs(ninety))
    held = max(abs(f), 1e-9)
    return {"f_uv": 1e6 * f, "f2_0_uv": 1e6 * zero, "f2_90_uv": 1e6 * ninety,
            "rejection_2f_at_floor": float(larger < FLOOR),
            "rejection_2f_db": 20 * math.log10(held / max(larger, FLOOR))}


@pytest.fixture(scope="module")
def harmonic_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harmonic")
    cases = dict(HARMONIC_CASES, predicted=(predicted_gain(), 0.0, 0.0))
    decks = []
    for name, (gain, zero, ninety) in cases.items():
        model = folder / f"{name}.spice"
        model.write_text(HARMONIC_STAND_IN.format(gain=gain, zero=key_current(zero),
                                                  ninety=key_current(ninety)) + QUIET_YZ)
        decks.append(spice.compose(bench("harmonic"), corner="tt", vdd=1.8, temp=27,
                                   include=[model]))
    return {name: (cases[name], figures) for name, figures in zip(cases, run_decks(decks))}


def test_harmonic_hand_at_one_point():
    # gain 1: 16 x 7.3670e-15 C / 1.5 pF = 78.581 mV, and the late centre and
    # the slivers add 8e-5
    assert harmonic_hand(1.0, 0.0, 0.0)["f_uv"] == pytest.approx(78587, abs=2)


@pytest.mark.parametrize("name", list(HARMONIC_CASES))
def test_harmonic_figures_by_hand(harmonic_runs, name):
    # The trapezoidal steps of tau / 200 lose about (w h)^2 / 12 = 1e-4 of a
    # sine's charge, so the f response is held to 3e-4.
    values, figures = harmonic_runs[name]
    hand = harmonic_hand(*values)
    assert one(figures, "f_uv") == pytest.approx(hand["f_uv"], rel=3e-4, abs=0.01)
    assert one(figures, "f2_0_uv") == pytest.approx(hand["f2_0_uv"], abs=0.5)
    assert one(figures, "f2_90_uv") == pytest.approx(hand["f2_90_uv"], abs=0.5)
    assert one(figures, "rejection_2f_at_floor") == hand["rejection_2f_at_floor"]
    assert one(figures, "rejection_2f_db") == pytest.approx(hand["rejection_2f_db"], abs=0.01)


def test_harmonic_takes_the_larger_phase(harmonic_runs):
    # the same two sizes in either phase give one figure
    first = one(harmonic_runs["zero_larger"][1], "rejection_2f_db")
    second = one(harmonic_runs["ninety_larger"][1], "rejection_2f_db")
    assert first == pytest.approx(second, abs=0.01)
    f = harmonic_hand(*HARMONIC_CASES["zero_larger"])["f_uv"]
    assert first == pytest.approx(20 * math.log10(f / 400), abs=0.01)


def test_dead_pixel_reads_far_below_the_row(harmonic_runs):
    # 1 nV over the 100 uV floor
    _, figures = harmonic_runs["dead"]
    assert one(figures, "f_uv") == 0
    assert one(figures, "rejection_2f_db") == pytest.approx(-100, abs=1e-6)


def test_predicted_pixel_by_hand(harmonic_runs):
    values, figures = harmonic_runs["predicted"]
    assert one(figures, "f_uv") == pytest.approx(harmonic_hand(*values)["f_uv"], rel=3e-4)
    assert one(figures, "f_expected_uv") == pytest.approx(169844, abs=1)
    assert one(figures, "amplitude_pa") == pytest.approx(237.246, abs=1e-3)


def test_predicted_pixel_meets_the_expected_f_response(harmonic_runs):
    _, figures = harmonic_runs["predicted"]
    assert one(figures, "f_uv") == pytest.approx(one(figures, "f_expected_uv"), rel=0.005)
