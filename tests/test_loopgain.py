# =============================================================================
# test_loopgain.py  loop-gain bench against known answers
# =============================================================================

import cmath
import math
import re

import numpy as np
import pytest

from gmci import spice

LOAD         = 0.5e-12
GAIN_LIMIT   = 60.0
MARGIN_LIMIT = 55.0

# The two-pole cells are exact, so the bench only adds the error of its
# interpolation between points. The near-limit cells sit 1 dB and 1 degree
# from the rows and are held well inside that.
GAIN_TOLERANCE     = 0.1
MARGIN_TOLERANCE   = 0.2
CROSSING_TOLERANCE = 0.01

# second simulation of the schematic
SCHEMATIC_MARGIN_TOLERANCE   = 2.0
SCHEMATIC_CROSSING_TOLERANCE = 0.05
SCHEMATIC_GAIN_TOLERANCE     = 0.5

# inn of the state cell left unloaded
OPEN = 1e15


# =============================================================================
# Two-pole cells in closed form
# =============================================================================

def two_pole(gm1, r1, rin=math.inf, c1=1e-12, gm2=1e-4, r2=3.1623e4):
    """DC gain (dB), phase margin (degrees) and unity-gain frequency (Hz)."""
    output = 1 / (1 / r2 + 1 / rin)
    gain = gm1 * r1 * gm2 * output
    pole1 = 1 / (r1 * c1)
    pole2 = 1 / (output * LOAD)

    # |T|^2 = 1 is a quadratic in the square of the crossing
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    if c >= 0:
        raise ValueError(f"loop gain of {gain:.3g} never reaches 0 dB")
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))

    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return 20 * math.log10(gain), margin, crossing / (2 * math.pi)


def voltage_only(gm1, r1, rin, c1=1e-12, gm2=1e-4, r2=3.1623e4):
    """Figures of Tv alone, which takes the current that out drives into rin for gain.

    With the voltage probe between out and inn, out carries gm2 v1 less v(inn) / rin,
    and Tv = Zo (gm1 Z1 gm2 + 1 / rin) with Zo the output node without rin.
    """
    def tv(omega):
        first = gm1 * r1 / (1 + 1j * omega * r1 * c1)
        output = 1 / (1 / r2 + 1j * omega * LOAD)
        return output * (first * gm2 + 1 / rin)

    low, high = 1.0, 1e12
    if not abs(tv(low)) > 1 > abs(tv(high)):
        raise ValueError("Tv does not cross 0 dB in the search range")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(tv(middle)) > 1 else (low, middle)
    crossing = math.sqrt(low * high)

    margin = 180 + math.degrees(cmath.phase(tv(crossing)))
    return 20 * math.log10(abs(tv(0))), margin, crossing / (2 * math.pi)


# =============================================================================
# Cells and runs
# =============================================================================

# first-stage values of two_pole_opamp_states.spice: gm1 (S), r1 (ohm), rows failed
STATES = {
    "gain_59":   (1e-5,    2.82e7,   {"gain"}),
    "gain_61":   (1e-5,    3.55e7,   set()),
    "margin_54": (1.8e-5,  5.5556e7, {"margin"}),
    "margin_56": (1.63e-5, 6.135e7,  set()),
    "base":      (1e-5,    1e8,      set()),
}

# inn loaded by 12.5 kohm, within a decade of r2
LOADED = 1.25e4


@pytest.fixture(scope="module")
def bench(root):
    return (root / "benches" / "loopgain.sp").read_text()


@pytest.fixture(scope="module")
def cases(root):
    return root / "tests" / "cases"


def state_params(low, high, rin=OPEN):
    (gm1_low, r1_low, _), (gm1_high, r1_high, _) = STATES[low], STATES[high]
    return {"gm1_low": gm1_low, "r1_low": r1_low, "gm1_high": gm1_high,
            "r1_high": r1_high, "rin": rin}


def run_model(deck, cell, params=None, keep=None):
    return spice.run(spice.compose(deck, include=[cell], params=params), keep=keep)


def bench_figures(figures):
    gains = spice.values(figures, "dc_gain_db")
    margins = spice.values(figures, "phase_margin_deg")
    crossings = spice.values(figures, "unity_gain_hz")
    assert len(gains) == len(margins) == len(crossings) == 2
    return list(zip(gains, margins, crossings))


def assert_matches(read, expected):
    gain, margin, crossing = read
    assert gain == pytest.approx(expected[0], abs=GAIN_TOLERANCE)
    assert margin == pytest.approx(expected[1], abs=MARGIN_TOLERANCE)
    assert crossing == pytest.approx(expected[2], rel=CROSSING_TOLERANCE)


def failed_rows(gain, margin):
    failed = set()
    if gain < GAIN_LIMIT:
        failed.add("gain")
    if margin < MARGIN_LIMIT:
        failed.add("margin")
    return failed


def voltage_only_bench(deck):
    """The bench with T = Tv, as if the current injection were dropped."""
    mutant, count = re.subn(r"(?m)^let t([ab]) = .*$", r"let t\1 = ac1.tv\1", deck)
    assert count == 2
    return mutant


# =============================================================================
# Closed forms
# =============================================================================

def test_closed_form_of_the_base_cell():
    gain_db, margin, crossing_hz = two_pole(1e-5, 1e8)

    # A0 = 1e-5 * 1e8 * 1e-4 * 3.1623e4 = 3162.3
    assert gain_db == pytest.approx(70.00, abs=0.005)
    assert margin == pytest.approx(65.55, abs=0.005)
    assert crossing_hz == pytest.approx(4.581e6, rel=1e-3)


def test_closed_forms_sit_just_past_the_limits():
    # A0 = 1e-5 * 2.82e7 * 1e-4 * 3.1623e4 = 891.8
    # A0 = 1e-5 * 3.55e7 * 1e-4 * 3.1623e4 = 1122.6
    assert two_pole(1e-5, 2.82e7)[0] == pytest.approx(59.005, abs=0.001)
    assert two_pole(1e-5, 3.55e7)[0] == pytest.approx(61.005, abs=0.001)

    # gm1 r1 held at 1000, so only the crossing moves against the second pole
    assert two_pole(1.8e-5, 5.5556e7)[1] == pytest.approx(53.98, abs=0.01)
    assert two_pole(1.63e-5, 6.135e7)[1] == pytest.approx(55.99, abs=0.01)

    for name, (gm1, r1, failed) in STATES.items():
        gain_db, margin, _ = two_pole(gm1, r1)
        assert failed_rows(gain_db, margin) == failed, name


def test_closed_form_of_the_loaded_cell():
    # r2 || rin = 8959 ohm and A0 = 1e-5 * 1e8 * 1e-4 * 8959 = 895.9
    gain_db, margin, _ = two_pole(1e-5, 1e8, rin=LOADED)
    assert gain_db == pytest.approx(59.045, abs=0.001)
    assert margin > MARGIN_LIMIT

    # Tv adds r2 / rin = 2.53 to the unloaded 3162.3 and reads 70.007 dB
    tv_gain, tv_margin, _ = voltage_only(1e-5, 1e8, LOADED)
    assert tv_gain == pytest.approx(70.007, abs=0.001)
    assert tv_gain - gain_db > 10 * GAIN_TOLERANCE
    assert abs(tv_margin - margin) > 10 * MARGIN_TOLERANCE


def test_closed_forms_refuse_a_loop_without_a_crossing():
    with pytest.raises(ValueError):
        two_pole(1e-5, 1e2)
    with pytest.raises(ValueError):
        voltage_only(1e-5, 1e2, OPEN)


# =============================================================================
# Bench on the two-pole cells
# =============================================================================

def test_bench_reads_two_pole_model(bench, cases):
    for read in bench_figures(run_model(bench, cases / "two_pole_opamp.spice")):
        assert_matches(read, two_pole(1e-5, 1e8))


@pytest.mark.parametrize("low, high", [
    ("gain_59", "gain_61"),
    ("gain_61", "gain_59"),
    ("margin_54", "margin_56"),
    ("margin_56", "margin_54"),
])
def test_bench_reads_each_chopper_state_near_the_limits(bench, cases, low, high):
    figures = run_model(bench, cases / "two_pole_opamp_states.spice", state_params(low, high))
    for name, read in zip((low, high), bench_figures(figures)):
        gm1, r1, failed = STATES[name]
        assert_matches(read, two_pole(gm1, r1, rin=OPEN))
        assert failed_rows(read[0], read[1]) == failed, name


def test_bench_counts_the_load_on_the_input(bench, cases):
    cell = cases / "two_pole_opamp_states.spice"
    params = state_params("base", "base", rin=LOADED)
    expected = two_pole(1e-5, 1e8, rin=LOADED)

    for read in bench_figures(run_model(bench, cell, params)):
        assert_matches(read, expected)
        assert failed_rows(read[0], read[1]) == {"gain"}

    # a bench that kept only Tv would read the loaded cell as passing
    for read in bench_figures(run_model(voltage_only_bench(bench), cell, params)):
        assert_matches(read, voltage_only(1e-5, 1e8, LOADED))
        assert read[0] - expected[0] > 10 * GAIN_TOLERANCE
        assert failed_rows(read[0], read[1]) == set()


def test_bench_fails_without_a_unity_crossing(bench, cases, tmp_path):
    params = state_params("base", "base")
    params.update(r1_low=1e2, r1_high=1e2)
    with pytest.raises(spice.SpiceError, match="failed"):
        run_model(bench, cases / "two_pole_opamp_states.spice", params, keep=tmp_path)


def test_state_cell_refuses_a_missing_or_garbled_value(bench, cases, tmp_path):
    cell = cases / "two_pole_opamp_states.spice"
    params = state_params("base", "base")
    del params["rin"]
    with pytest.raises(spice.SpiceError):
        run_model(bench, cell, params, keep=tmp_path / "missing")
    with pytest.raises(spice.SpiceError):
        run_model(bench, cell, dict(params, rin="abc"), keep=tmp_path / "garbled")


# =============================================================================
# Schematic against second simulations
# =============================================================================

OPEN_LOOP = """open-loop DC gain of gmci_opamp
Vdd vdd 0 {vdd}
Vref ref 0 0.65
Vch ch 0 0
Bib vdd ib I = 0.5u*(temper+273.15)/(27+273.15)
Vinn inn 0 {vinn}
Xa ref_in inn out ib ch vdd 0 gmci_opamp
Vin ref_in ref 0
.option reltol=1e-7 vntol=1e-10 abstol=1e-16
.control
dc vin -4u 4u 0.25u
let slope = deriv(v(out))
meas dc open_loop_gain find slope at=0
.endc
.end
"""

# The loop is broken at inn, where a VCVS adds the AC source to a low-passed
# copy of out, and the operating point is that of unity feedback. The output
# is also loaded by the input of a replica op-amp in the same state, because
# the input pair loads out in the closed loop and moves the margin by about
# 2 degrees. An inductor in place of the low-pass made dynamic gmin stepping
# fail, which spice.run refuses.
OPEN_LOOP_AC = """open-loop AC of gmci_opamp with a DC feedback path
Vdd vdd 0 {vdd}
Vref ref 0 0.65
Vch0 ch0 0 0
Vch1 ch1 0 {vdd}
Vac src 0 dc 0 ac 1

* chopper held at 0 (a)
Biba vdd iba I = 0.5u*(temper+273.15)/(27+273.15)
Xa ref inna outa iba ch0 vdd 0 gmci_opamp
Rdca outa dc_outa 1e9
Cdca dc_outa 0 1u
Eina inna src dc_outa 0 1
Cla outa 0 0.5p
Bira vdd ira I = 0.5u*(temper+273.15)/(27+273.15)
Xra ref outa replica_outa ira ch0 vdd 0 gmci_opamp
Clra replica_outa 0 0.5p

* chopper held at 1 (b)
Bibb vdd ibb I = 0.5u*(temper+273.15)/(27+273.15)
Xb ref innb outb ibb ch1 vdd 0 gmci_opamp
Rdcb outb dc_outb 1e9
Cdcb dc_outb 0 1u
Einb innb src dc_outb 0 1
Clb outb 0 0.5p
Birb vdd irb I = 0.5u*(temper+273.15)/(27+273.15)
Xrb ref outb replica_outb irb ch1 vdd 0 gmci_opamp
Clrb replica_outb 0 0.5p

.option reltol=1e-7 vntol=1e-10 abstol=1e-16
.control
op
let balance = v(outa)
let replica_a = v(replica_outa)
let replica_b = v(replica_outb)
echo "balance_v = $&balance"
echo "replica_v = $&replica_a"
echo "replica_v = $&replica_b"

ac dec 40 1 100meg
let ta = -v(outa)/v(inna)
let tb = -v(outb)/v(innb)
let tadb = db(ta)
let tbdb = db(tb)
let taph = 180 + 180/pi*cph(ta)
let tbph = 180 + 180/pi*cph(tb)
meas ac dc_gain_db find tadb at=1
meas ac unity_gain_hz when tadb=0
meas ac phase_margin_deg find taph when tadb=0
meas ac dc_gain_db find tbdb at=1
meas ac unity_gain_hz when tbdb=0
meas ac phase_margin_deg find tbph when tbdb=0
.endc
.end
"""


@pytest.fixture(scope="module")
def schematic_probe(bench, opamp_netlist):
    return spice.run(spice.compose(bench, include=[opamp_netlist]))


@pytest.fixture(scope="module")
def schematic_open_loop(opamp_netlist):
    return spice.run(spice.compose(OPEN_LOOP_AC, include=[opamp_netlist]))


def test_probe_gain_matches_open_loop_sweep(opamp_netlist, schematic_probe, schematic_open_loop):
    balance = spice.values(schematic_open_loop, "balance_v")[0]
    assert 0.6 < balance < 0.7

    sweep = spice.compose(OPEN_LOOP, include=[opamp_netlist], params={"vinn": f"{balance:.9f}"})
    open_gain = spice.values(spice.run(sweep), "open_loop_gain")[0]
    assert open_gain > 0

    probe = spice.values(schematic_probe, "dc_gain_db")
    assert 20 * np.log10(open_gain) == pytest.approx(probe[0], abs=SCHEMATIC_GAIN_TOLERANCE)


def test_probe_matches_open_loop_ac(schematic_probe, schematic_open_loop):
    balance = spice.values(schematic_open_loop, "balance_v")[0]
    for level in spice.values(schematic_open_loop, "replica_v"):
        assert level == pytest.approx(balance, abs=0.01)

    probe = bench_figures(schematic_probe)
    broken = bench_figures(schematic_open_loop)
    for (gain, margin, crossing), (open_gain, open_margin, open_crossing) in zip(probe, broken):
        assert gain == pytest.approx(open_gain, abs=SCHEMATIC_GAIN_TOLERANCE)
        assert margin == pytest.approx(open_margin, abs=SCHEMATIC_MARGIN_TOLERANCE)
        assert crossing == pytest.approx(open_crossing, rel=SCHEMATIC_CROSSING_TOLERANCE)
