# =============================================================================
# test_ramp.py  ramp bench, its fit and a stand-in integrator
# =============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from gmci import spice
from gmci.design import ROOT
from runs import QUIET_YZ, bench, one, reference
from test_eta import steady_clocks
from test_pixel import number, switches_on

spec = importlib.util.spec_from_file_location("ramp_fit", ROOT / "benches" / "ramp_fit.py")
ramp_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ramp_fit)

CHARGE     = 1.602176634e-19
RAMP       = 10e-9          # A
ON         = 0.32e-6        # s of current in each step
PERIOD     = 0.92e-6        # s, a step and its pause
START      = 26.68e-6       # s, the first read, at 29 periods
STEPS_DOWN = 236
STEPS_UP   = 347            # at 1.8 V


# =============================================================================
# Hand figures of a quadratic compression
# =============================================================================
# Samples x_i = i dx with y_i = x_i - b x_i^2. The least-squares line through
# i = 0 .. k of i^2 is (k) i - k (k - 1) / 6, so the largest residual, at
# both ends, is b dx^2 k (k - 1) / 6, against a span of k dx - b k^2 dx^2.
# With p = b dx the ratio is p (k - 1) / (6 (1 - p k)), and it stays within
# 0.5% while k <= (0.03 + p) / (1.03 p).

def longest(p, limit=0.005):
    return math.floor((6 * limit + p) / ((1 + 6 * limit) * p))


def hand_ratio(p, k):
    return p * (k - 1) / (6 * (1 - p * k))


def quadratic(p, rows, electrons_per_row, direction, dv=1e-3, level=0.68):
    xs = [i * electrons_per_row for i in range(rows)]
    ys = [level + direction * dv * (i - p * i * i) for i in range(rows)]
    return xs, ys


def test_hand_search_bound():
    # p = 1e-3: k <= 31 / 1.03 = 30.10, so k = 30, at a ratio of 0.029 / 5.82
    assert longest(1e-3) == 30
    assert hand_ratio(1e-3, 30) == pytest.approx(0.0049828, rel=1e-4)
    assert hand_ratio(1e-3, 31) > 0.005


@pytest.mark.parametrize("direction", [-1, 1])
def test_capacity_of_a_quadratic(direction):
    xs, ys = quadratic(1e-3, 200, 1e4, direction)
    held, span = ramp_fit.capacity(xs, ys)
    assert held == 30 * 1e4
    assert span == pytest.approx(1e-3 * (30 - 1e-3 * 900), rel=1e-9)


@pytest.mark.parametrize("scale, rows", [(0.999, 31), (1.001, 30)])
def test_limit_just_met_and_just_past(scale, rows):
    # p chosen so that k = 30 reads 0.5% times scale
    k, ratio = 30, 0.005 * scale
    p = 6 * ratio / (k - 1 + 6 * ratio * k)
    assert hand_ratio(p, k) == pytest.approx(ratio, rel=1e-12)
    xs, ys = quadratic(p, k + 1, 1e4, -1)
    held, _ = ramp_fit.capacity(xs, ys)
    assert held == (rows - 1) * 1e4
    assert ramp_fit.deviation(xs, ys) / abs(ys[-1] - ys[0]) == pytest.approx(ratio, rel=1e-9)


def test_start_glitch_is_outlasted():
    # a step in the first samples passes the limit for short spans only, and
    # the longest span that holds is still found
    xs, ys = quadratic(1e-4, 400, 1e4, -1)
    ys[1] += 2e-5
    held, _ = ramp_fit.capacity(xs, ys)
    assert held == longest(1e-4) * 1e4


def hand_inl(p, k):
    return 100 * hand_ratio(p, k)


@pytest.mark.parametrize("down_p, up_p, less", [(2e-4, 1e-4, "down"), (1e-4, 2e-4, "up")])
def test_smaller_side_and_its_inl(down_p, up_p, less):
    # 1e4 electrons a row puts the 1e6 full scale at row 100
    ramps = {"down": quadratic(down_p, 400, 1e4, -1), "up": quadratic(up_p, 400, 1e4, 1)}
    found = ramp_fit.figures(ramps)
    p = {"down": down_p, "up": up_p}
    for side in ("down", "up"):
        assert found[f"capacity_{side}_e"] == longest(p[side]) * 1e4
    assert longest(2e-4) == 146 and longest(1e-4) == 292
    assert found["capacity_e"] == 146 * 1e4
    assert found["swing_v"] == pytest.approx(1e-3 * (146 - 2e-4 * 146 ** 2), rel=1e-9)
    assert found["swing_v"] == found[f"span_{less}_v"]
    assert found["inl_pct"] == pytest.approx(hand_inl(p[less], 100), rel=1e-9)
    assert found["inl_pct"] == pytest.approx(0.336735, rel=1e-5)


def test_wrong_direction_fails():
    ramps = {"down": quadratic(1e-4, 400, 1e4, 1), "up": quadratic(1e-4, 400, 1e4, 1)}
    with pytest.raises(ramp_fit.RampError, match="down ramp moves the other way"):
        ramp_fit.figures(ramps)


def test_short_ramp_fails():
    xs, ys = quadratic(1e-4, 50, 1e4, -1)
    with pytest.raises(ramp_fit.RampError, match="short of"):
        ramp_fit.inl(xs, ys)


def test_flat_output_fails():
    xs = [i * 1e4 for i in range(200)]
    with pytest.raises(ramp_fit.RampError, match="no span"):
        ramp_fit.capacity(xs, [0.68] * 200)


# =============================================================================
# Waveform files
# =============================================================================

def write_ramps(folder, ramps):
    for side, (xs, ys) in ramps.items():
        rows = [" electrons       vout"] + [f" {x:.8e}  {y:.8e}" for x, y in zip(xs, ys)]
        (folder / f"ramp_{side}.txt").write_text("\n".join(rows) + "\n")


def good_ramps(folder):
    write_ramps(folder, {"down": quadratic(2e-4, 400, 1e4, -1), "up": quadratic(1e-4, 400, 1e4, 1)})


def post(*arguments, signoff_dir=None, cwd=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ramp_fit.py"),
                           *map(str, arguments)], capture_output=True, text=True, env=env,
                          cwd=cwd)


def failed(done, message):
    return (done.returncode == 1 and done.stdout.startswith("Error: ")
            and message in done.stdout and "capacity_e" not in done.stdout)


def test_post_prints_every_figure(tmp_path):
    good_ramps(tmp_path)
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    figures = dict(spice.parse_figures(done.stdout))
    assert sorted(figures) == sorted(["capacity_down_e", "capacity_up_e", "span_down_v", "span_up_v",
                                      "capacity_e", "swing_v", "inl_pct"])
    assert figures["capacity_e"] == pytest.approx(1.46e6, rel=1e-5)


@pytest.mark.parametrize("named", ["argument", "signoff_dir"])
def test_folder_from_the_argument_or_signoff_dir(tmp_path, named):
    # the argument is taken over SIGNOFF_DIR when both are given
    good, empty = tmp_path / "good", tmp_path / "empty"
    good.mkdir()
    empty.mkdir()
    good_ramps(good)
    if named == "argument":
        done = post(good, signoff_dir=empty)
    else:
        done = post(signoff_dir=good)
    assert done.returncode == 0, done.stdout
    assert dict(spice.parse_figures(done.stdout))["capacity_e"] == pytest.approx(1.46e6, rel=1e-5)


def test_no_folder_fails(tmp_path):
    # waveforms in the working folder are not taken in place of a named one
    good_ramps(tmp_path)
    assert failed(post(cwd=tmp_path), "give the run folder, or set SIGNOFF_DIR")


@pytest.mark.parametrize("side, old, new, message", [
    ("up", None, None, "no waveform"),
    ("down", None, None, "no waveform"),
    ("up", " electrons       vout", " time            vout", "header"),
    ("up", " 1.00000000e+04", " 1.0000.000e+04", "not two numbers"),
    ("up", " 1.00000000e+04", " nan", "not a finite number"),
    ("up", " 1.00000000e+04", " 1.00000000e+04  0.7  0.7", "not two numbers"),
    ("up", " 2.00000000e+04", " 1.00000000e+04", "do not rise"),
    ("up", " 0.00000000e+00", " 1.00000000e-03", "not the reset level at 0 electrons"),
    ("down", " 0.00000000e+00", " 1.00000000e-03", "not the reset level at 0 electrons"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, side, old, new, message):
    good_ramps(tmp_path)
    target = tmp_path / f"ramp_{side}.txt"
    if old is None:
        target.unlink()
    else:
        text = target.read_text()
        assert text.count(old) == 1
        target.write_text(text.replace(old, new))
    done = post(tmp_path)
    assert failed(done, message), done.stdout
    assert target.name in done.stdout


@pytest.mark.parametrize("side", ["down", "up"])
def test_flat_output_fails_through_main(tmp_path, side):
    good_ramps(tmp_path)
    write_ramps(tmp_path, {side: ([i * 1e4 for i in range(200)], [0.68] * 200)})
    done = post(tmp_path)
    assert failed(done, "no span from the reset level holds the deviation limit"), done.stdout


def test_few_rows_fail(tmp_path):
    write_ramps(tmp_path, {"down": quadratic(2e-4, 9, 1e4, -1), "up": quadratic(1e-4, 400, 1e4, 1)})
    done = post(tmp_path)
    assert failed(done, "fewer than"), done.stdout


# =============================================================================
# Deck
# =============================================================================

def pulse(text, name):
    """Nodes and the seven PULSE values of one source, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^{name} (\w+) (\w+) pulse\((.*)\)$", joined, re.M)
    assert match, f"{name}: no PULSE source"
    return (match.group(1), match.group(2)), match.group(3).split()


def least_c2():
    predicted = reference()["predicted"]
    return predicted["c2_pf"] * 1e-12 * 1.15 / predicted["eta_low_mim"]


def test_clocks_reach_ctia_before_the_ramp():
    text = bench("ramp")
    assert text.count("{packet}") == 2 and text.count("{ramp}") == 1
    found = steady_clocks(text.replace("{packet}", "20n"))
    assert switches_on(found, 5e-6) == (1, 1, 0, 1)
    assert switches_on(found, 13e-6) == (0, 1, 0, 0)
    assert switches_on(found, 20e-6) == (1, 1, 0, 1)

    # CTIA from a microsecond before the first read to the end of the
    # longest ramp, 393 steps at 1.98 V
    for t in (START - 1e-6, START, START + 393 * PERIOD):
        assert switches_on(found, t) == (0, 0, 1, 0)

    # steps of 10 nA x 0.32 us, 50 ns after each read
    nodes, values = pulse(text, "Iramp")
    assert nodes == ("vsub", "in") and values[:2] == ["0", "{ramp}"]
    delay, rise, fall, width, period = (number(value) for value in values[2:])
    assert delay == pytest.approx(START + 50e-9, rel=1e-9)
    assert (rise, fall) == (pytest.approx(50e-9), pytest.approx(50e-9))
    assert width + (rise + fall) / 2 == pytest.approx(ON, rel=1e-9)
    assert period == pytest.approx(ON + 0.6e-6, rel=1e-9) and period == pytest.approx(PERIOD)
    assert re.search(r"^\.param packet=20n ramp=10n$", text, re.M)
    assert text.count("alterparam ramp=-10n") == 1


def test_rows_are_read_after_each_pause():
    # The first read is the first whole period at least 1 us into CTIA: phi3
    # has risen by 25.61 us, 28 periods end at 25.76 us and 29 at 26.68 us.
    # The tran step is the period, so linearize puts point 29 on it. The down
    # run stops after its last read and before a step beyond it begins.
    text = bench("ramp")
    times, levels = steady_clocks(text.replace("{packet}", "20n"))["phi3"]
    ctia = times[np.flatnonzero(np.diff(levels) > 0)[-1] + 1]
    assert ctia == pytest.approx(25.61e-6, rel=1e-9)
    assert math.ceil((ctia + 1e-6) / PERIOD) == 29
    assert 29 * PERIOD == pytest.approx(START, rel=1e-12)
    stops = re.findall(r"^tran 0\.9200u (\S+) 0 100n$", text, re.M)
    assert stops[1] == "$stop_up" and len(stops) == 2
    stop = number(stops[0])
    assert START + STEPS_DOWN * PERIOD < stop < START + STEPS_DOWN * PERIOD + 50e-9
    assert text.count("linearize v(out)") == 2
    for side in ("down", "up"):
        assert f"let vout_{side} = v(out)[29, 29 + $steps_{side}]" in text
        assert (f"let electrons = $eta_value*10e-9*0.32e-6*vector($steps_{side} + 1)"
                f"/1.602176634e-19") in text
        assert f"wrdata ramp_{side}.txt vout" in text


def test_step_counts_reach_just_past_the_rails():
    # One step moves C2 at its high MiM corner by 3.2 fC / 810.37 fF =
    # 3.9488 mV. Down: 0.93 V / 3.9488 mV = 235.51, so 236 steps. Up at
    # 1.62, 1.8 and 1.98 V: 301.36, 346.94 and 392.52, so 302, 347 and 393.
    text = bench("ramp")
    step_v = RAMP * ON / least_c2()
    assert least_c2() == pytest.approx(810.37e-15, rel=1e-4)
    assert step_v == pytest.approx(3.9488e-3, rel=1e-4)
    assert (STEPS_DOWN - 1) * step_v < 0.68 + 0.25 <= STEPS_DOWN * step_v
    assert re.search(rf"^set steps_down = {STEPS_DOWN}$", text, re.M)

    match = re.search(r"^let steps = ceil\(\(v\(vdd\)\[0\] - 0\.68 \+ 0\.25\)/(\S+)\)$", text, re.M)
    assert match and float(match.group(1)) == pytest.approx(step_v, rel=1e-5)
    up = {vdd: math.ceil((vdd - 0.68 + 0.25) / float(match.group(1))) for vdd in (1.62, 1.8, 1.98)}
    assert up == {1.62: 302, 1.8: STEPS_UP, 1.98: 393}
    assert re.search(r"^let stop = 2\.668e-05 \+ steps\*9\.2e-07 \+ 2\.5e-08$", text, re.M)

    # 0.32 us is the least hundredth that keeps the longest ramp within 400
    # steps; 0.31 us would need 406
    assert math.ceil(1.55 / (RAMP * 0.31e-6 / least_c2())) == 406
    assert up[1.98] <= 400


# =============================================================================
# Stand-in integrator with a known soft clip
# =============================================================================
# Ideal switches and capacitors, and an output that compresses as d - b d^2
# on each side of the reset level, b_down below and b_up above. The op-amp
# is a gain of 1e5, or a single pole whose closed loop lags by 100 ns: at a
# feedback factor of 0.5 / (0.5 + 1 x 0.3 / 1.3) = 0.6842, gm / C of
# 1.4615e7 / s. The stand-in instantiates quiet_yz for the benches' guard.

STAND_IN = """* stand-in pixel with a quadratic soft clip
.subckt gmci_pixel in out vref phi1 phi2 phi3 phi4 phich vdd vss
S1 in vref phi1 vss ideal
S2 n3 vref phi2 vss ideal
S3 n3 vm phi3 vss ideal
S4 core vm phi4 vss ideal
C1 in n3 1p
Cp in vss 0.1p
C2 vm core 0.5p
{opamp}
Bout out vss V = v(vref) + v(core, vref) - (v(core, vref) > 0 ? {up} : -{down})*v(core, vref)*v(core, vref)
xop vss quiet_yz
.model ideal sw vt=0.9 vh=0 ron=10 roff=1e14
.ends gmci_pixel
""" + QUIET_YZ

FLAT = "Eop core vss vref vm 1e5"
POLE = """Gop vss pole vref vm 14.6154u
Rpole pole vss 6.8421g
Cpole pole vss 1p
Eop core vss pole vss 1"""

ETA   = 1 / 1.3
ROW_E = ETA * RAMP * ON / CHARGE        # electrons a step
ROW_V = ETA * RAMP * ON / 0.5e-12       # V a step
LAG   = 100e-9                          # s, closed loop

STAND_INS = {
    "down_less":   (FLAT, 0.06, 0.04),
    "up_less":     (FLAT, 0.04, 0.06),
    "lagging":     (POLE, 0.06, 0.04),
    "linear":      (FLAT, 0.0, 0.0),
    "lag_linear":  (POLE, 0.0, 0.0),
}


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    deck = bench("ramp")
    found = {}
    for name, (opamp, down, up) in STAND_INS.items():
        model = folder / f"{name}.spice"
        model.write_text(STAND_IN.format(opamp=opamp, down=down, up=up))
        figures = spice.run(spice.compose(deck, include=[model]), keep=folder / name)
        done = post(folder / name)
        assert done.returncode == 0, done.stdout
        found[name] = (figures, dict(spice.parse_figures(done.stdout)), folder / name)
    return found


def test_hand_figures_of_the_stand_in():
    # eta = 1 / (1 + 0.1 + 0.2) = 0.76923. A step of 10 nA x 0.32 us puts
    # 15363.7 electrons on C2 and moves d by 4.9231 mV. b = 0.06 / V gives
    # p = 2.9538e-4 and k = 99, b = 0.04 / V gives p = 1.9692e-4 and k = 148,
    # both within the 236 rows down and 347 up. The full scale ends at row
    # 66 (1e6 / 15363.7 = 65.09), where the 0.06 side reads
    # 100 p 65 / (6 (1 - 66 p)) = 0.32636%.
    assert ROW_E == pytest.approx(15363.7, rel=1e-5)
    assert ROW_V == pytest.approx(4.9231e-3, rel=1e-4)
    assert longest(0.06 * ROW_V) == 99 and longest(0.04 * ROW_V) == 148
    assert math.ceil(1e6 / ROW_E) == 66
    assert hand_inl(0.06 * ROW_V, 66) == pytest.approx(0.32636, rel=1e-4)


@pytest.mark.parametrize("name", ["down_less", "up_less", "lagging"])
def test_stand_in_against_the_hand_figures(stand_in, name):
    figures, found, _ = stand_in[name]
    assert one(figures, "eta") == pytest.approx(ETA, rel=1e-4)
    assert one(figures, "ramp_steps_down") == STEPS_DOWN
    assert one(figures, "ramp_steps_up") == STEPS_UP
    assert one(figures, "ramp_step_us") == pytest.approx(0.32)

    _, down, up = STAND_INS[name]
    rows = {"down": longest(down * ROW_V), "up": longest(up * ROW_V)}
    for side in ("down", "up"):
        assert found[f"capacity_{side}_e"] == pytest.approx(rows[side] * ROW_E, abs=1.01 * ROW_E)
    less = "down" if down > up else "up"
    assert found["capacity_e"] == found[f"capacity_{less}_e"]
    assert found["capacity_e"] == pytest.approx(99 * ROW_E, abs=1.01 * ROW_E)
    assert found["swing_v"] == found[f"span_{less}_v"]
    d = 99 * ROW_V
    assert found["swing_v"] == pytest.approx(d - 0.06 * d * d, rel=0.005)
    assert found["inl_pct"] == pytest.approx(0.32636, rel=0.01)


def rows(folder, side):
    lines = (folder / f"ramp_{side}.txt").read_text().split("\n")[1:]
    return [float(line.split()[1]) for line in lines if line.strip()]


def test_lag_is_settled_before_each_read(stand_in):
    # A 100 ns lag leaves the output 4.9231 mV x 100 / 320 = 1.538 mV behind
    # at the end of a step. The current has fallen 0.37 us after the step
    # began and the read follows at 0.87 us, so about exp(-5.25) of it, 8.1 uV,
    # is left on every row but the first. The fit of rows 0 to 66 then puts
    # 0.942 of that on row 0 (leverage 1 / 67 + 33^2 / 25058), which is
    # 0.0023% of the 0.3249 V span. Fed without pauses, the same lag would
    # cost 1.538 mV, or 0.47%.
    behind = ROW_V * LAG / ON
    assert behind == pytest.approx(1.538e-3, rel=1e-3)
    left = behind * math.exp(-5.25)
    assert left == pytest.approx(8.1e-6, rel=0.01)
    assert 100 * 0.942 * left / (66 * ROW_V) == pytest.approx(0.0023, rel=0.05)

    # The solver's time steps in the pauses move the offset from row to row
    # (5.2 to 10.3 uV), so it is held within a factor of 2 of the hand figure.
    _, _, lagging = stand_in["lag_linear"]
    _, _, ideal = stand_in["linear"]
    offsets = [b - a for a, b in zip(rows(ideal, "down"), rows(lagging, "down"))]
    assert len(offsets) == STEPS_DOWN + 1
    assert abs(offsets[0]) < 0.1e-6
    for offset in offsets[1:]:
        assert left / 2 < offset < 2 * left


@pytest.mark.parametrize("name", ["linear", "lag_linear"])
def test_lag_leaves_the_linear_fit_alone(stand_in, name):
    # With no clip, each side holds to the end of its ramp, so the
    # capacity is the 236 rows down and the swing 236 x 4.9231 mV = 1.1618 V.
    figures, found, _ = stand_in[name]
    assert found["capacity_down_e"] == pytest.approx(STEPS_DOWN * ROW_E, rel=1e-4)
    assert found["capacity_up_e"] == pytest.approx(STEPS_UP * ROW_E, rel=1e-4)
    assert found["capacity_e"] == found["capacity_down_e"]
    assert found["swing_v"] == pytest.approx(STEPS_DOWN * ROW_V, rel=1e-3)
    assert found["inl_pct"] < 0.01
    assert (one(figures, "yz_low_v"), one(figures, "yz_high_v")) == (0.0, 0.0)


def test_lag_reads_the_clipped_capacity_unchanged(stand_in):
    lagging, ideal = stand_in["lagging"][1], stand_in["down_less"][1]
    assert lagging["capacity_e"] == ideal["capacity_e"]
    assert lagging["capacity_up_e"] == ideal["capacity_up_e"]
    assert lagging["inl_pct"] == pytest.approx(ideal["inl_pct"], abs=0.01)
