# =============================================================================
# test_proof.py  predictions of the three cases against ngspice
# =============================================================================

import dataclasses
import math
import re

import pytest

from gmci import cases, design, netlist, proof
from gmci.cli import main as gmci
from gmci.technology import technology
from test_ramp import good_ramps


@pytest.fixture(scope="session")
def tech():
    return technology()


# =============================================================================
# Arithmetic of the proof
# =============================================================================

@pytest.mark.parametrize("simulated, met", [(1.0999, True), (1.1001, False),
                                            (0.9001, True), (0.8999, False)])
def test_pair_just_inside_and_past_ten_percent(simulated, met):
    assert proof.Pair("eta", 1.0, simulated, "").met is met


def test_pair_with_a_broken_figure_misses():
    assert not proof.Pair("eta", 1.0, float("nan"), "").met
    assert not proof.Pair("eta", 0.0, 1.0, "").met


@pytest.mark.parametrize("rejection, met", [(30.01, True), (29.99, False)])
def test_harmonic_just_inside_and_past_thirty_db(rejection, met):
    result = proof.Proof("case", (proof.Pair("eta", 1.0, 1.0, ""),), 1e-3, 0.0, rejection)
    assert result.met is met
    assert ("MISS" in result.report()) is not met


def test_one_missed_pair_misses_the_proof():
    pairs = (proof.Pair("eta", 1.0, 1.0, ""), proof.Pair("swing", 0.5, 0.6, "V"))
    result = proof.Proof("case", pairs, 1e-3, 0.0, 40.0)
    assert not result.met
    assert "swing (V)" in result.report() and "MISSED" in result.report()
    assert proof.Proof("case", pairs[::-1], 1e-3, 0.0, 40.0).met is False


@pytest.mark.parametrize("predicted, simulated, met", [
    (50.0, 47.01, True), (50.0, 46.99, False),      # 3 dB below the prediction
    (41.0, 40.01, True), (41.0, 39.99, False),      # the 40 dB row
    (40.5, 70.0, True),                             # a pessimistic prediction holds
    (60.0, float("nan"), False), (float("nan"), 60.0, False)])
def test_rejection_just_inside_and_past_its_limits(predicted, simulated, met):
    assert proof.Rejection("ss_cold", predicted, simulated).met is met


@pytest.mark.parametrize("tt, slow", [(60.0, 45.0), (45.0, 60.0)])
def test_a_rejection_missed_at_either_corner_misses_the_proof(tt, slow):
    # 45 dB read against a 50 dB prediction is 5 dB short
    rejections = (proof.Rejection("tt", 50.0, tt), proof.Rejection("ss_cold", 50.0, slow))
    result = proof.Proof("case", (proof.Pair("eta", 1.0, 1.0, ""),), 1e-3, 0.0, 40.0, rejections)
    assert not result.met
    report = result.report().splitlines()
    missed = "tt" if tt < slow else "ss_cold"
    assert [line.split()[1] for line in report if line.endswith("MISS")] == [f"{missed}"]
    assert any("-5.00dB  MISS" in line for line in report)


@pytest.mark.parametrize("amplitude", [20e-12, -20e-12])
def test_window_response_by_hand(amplitude):
    # 16 cycles of the reference: a sine from phase 0 at the start of tau1
    # collects 2 (1 + cos 0.1 pi) / (2 pi 20 kHz) a cycle, 0.49683 ms in all, so
    # with eta 0.883, 20 pA of either sign and C2 = 0.588 pF the f response is
    # 0.883 x 20 pA x 0.49683 ms / 0.588 pF = 14.922 mV. tau1 + tau2 = tau / 2
    # closes 2f in either phase.
    case = cases.load_case("reference")
    f_response, f2_response = proof.window_responses(case, 0.883, 0.588e-12, amplitude)
    charge_gain = 16 * 2 * (1 + math.cos(0.1 * math.pi)) / (2 * math.pi * 20e3)
    assert charge_gain == pytest.approx(0.49683e-3, rel=1e-4)
    assert f_response == pytest.approx(0.883 * 20e-12 * charge_gain / 0.588e-12, rel=1e-9)
    assert f_response == pytest.approx(14.922e-3, rel=1e-3)
    assert f2_response < 1e-12 * f_response


def test_harmonic_amplitude_is_a_quarter_of_the_swing():
    # reference: 0.25 x 0.679376 V x 0.613901 pF / (0.884584 x 0.49683 ms)
    # = 237.25 pA, whose f response is 0.16984 V
    sized = design.load_sizing(design.sizing_path("reference"))
    amplitude = netlist.harmonic_amplitude(sized["case"], sized["predicted"])
    assert amplitude == pytest.approx(237.25e-12, rel=1e-4)
    predicted = sized["predicted"]
    f_response, _ = proof.window_responses(cases.load_case("reference"), predicted["eta"],
                                           predicted["c2_pf"] * 1e-12, amplitude)
    assert f_response == pytest.approx(0.25 * predicted["swing_v"], rel=1e-6)
    assert f_response == pytest.approx(0.16984, rel=1e-4)


@pytest.mark.parametrize("swing", [0.0, -0.6, float("nan")])
def test_no_harmonic_amplitude_without_a_swing(swing):
    sized = design.load_sizing(design.sizing_path("reference"))
    assert netlist.harmonic_amplitude(sized["case"], dict(sized["predicted"], swing_v=swing)) == 0.0


@pytest.mark.parametrize("printed", [[], [("eta", 0.9), ("eta", 0.8)], [("eta", float("nan"))]])
def test_missing_or_garbled_figure_fails(printed):
    with pytest.raises(proof.ProofError, match="eta"):
        proof._figure(printed, "eta", "eta")


def test_fitted_ramp_reads_the_post_script(tmp_path):
    good_ramps(tmp_path)
    assert dict(proof.fitted_ramp(tmp_path))["capacity_e"] == pytest.approx(1.46e6, rel=1e-5)


@pytest.mark.parametrize("side, fault, message", [
    ("down", "missing", "ramp_down.txt: no waveform"),
    ("up", "missing", "ramp_up.txt: no waveform"),
    ("down", "garbled", "ramp_down.txt, line 3: not two numbers"),
    ("up", "garbled", "ramp_up.txt, line 3: not two numbers"),
])
def test_failed_ramp_fit_is_a_proof_error(tmp_path, side, fault, message):
    good_ramps(tmp_path)
    target = tmp_path / f"ramp_{side}.txt"
    if fault == "missing":
        target.unlink()
    else:
        lines = target.read_text().splitlines()
        lines[2] = " 1.0000.000e+04  0.68"
        target.write_text("\n".join(lines) + "\n")
    with pytest.raises(proof.ProofError, match=r"^ramp: ramp_fit\.py failed: Error: .*"
                                               + re.escape(message)):
        proof.fitted_ramp(tmp_path)


# =============================================================================
# gmci prove
# =============================================================================

MET = proof.Proof("reference", (proof.Pair("eta", 1.0, 1.0, ""),), 1e-3, 0.0, 40.0)


@pytest.mark.parametrize("result, status", [
    (MET, 0),
    (dataclasses.replace(MET, pairs=(proof.Pair("eta", 1.0, 1.2, ""),)), 1),
    (dataclasses.replace(MET, rejection_2f=29.0), 1),
])
def test_prove_exits_on_the_verdict(monkeypatch, capsys, result, status):
    asked = []

    def prove(case, keep=None, report=None):
        asked.append((case.name, keep))
        return result

    monkeypatch.setattr(proof, "prove", prove)
    assert gmci(["prove", "reference"]) == status
    assert asked == [("reference", None)]
    printed = capsys.readouterr().out
    assert printed.strip() == result.report()
    assert printed.strip().endswith("met" if status == 0 else "MISSED")


def test_prove_reports_each_bench_with_its_corner(monkeypatch, tech):
    # stand-in runs, so only the steps and their order are held here
    case = cases.load_case("slow_dim")
    steps = []
    sized = proof.size(case, tech, steps.append)

    def size(case, tech, report):
        for line in steps:
            report(line)
        return sized

    figures = [("eta", 0.9), ("gain_uv_per_e", 0.46), ("rejection_db", 80.0),
               ("f_uv", 170e3), ("rejection_2f_db", 60.0)]
    monkeypatch.setattr(proof, "size", size)
    monkeypatch.setattr(proof.spice, "run", lambda deck, keep=None: figures)
    monkeypatch.setattr(proof, "fitted_ramp", lambda folder: [("swing_v", 0.674)])
    lines = []
    proof.prove(case, tech, report=lines.append)
    steps = [line.split(":")[0] for line in lines]
    assert steps[:4] == ["op-amp", "search", "swing", "benches"]
    benches = sorted(line.split(" run in ")[0] for line in lines if line.startswith("bench: "))
    assert benches == ["bench: eta at tt", "bench: harmonic at tt", "bench: psi at ss_cold",
                       "bench: psi at tt", "bench: ramp at tt"]


# =============================================================================
# The committed cases at tt and ss_cold, and the slow case's PSI bench at 125 C
# =============================================================================

def rejection_miss(corner, predicted, simulated):
    return pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason=f"rejection at {corner}: {predicted:.2f} dB predicted by the per-phase model, "
               f"{simulated:.2f} dB read by the psi bench, {predicted - simulated:.2f} dB "
               f"short, past the proof's 3 dB")


# low_rd is the 50 Mohm detector of the design review (findings M3 and M5), and
# bright_6na the 6 nA, 40 kHz case with 1 us dead times (finding M1)
CASES = [pytest.param("reference"), pytest.param("fast_bright"), pytest.param("slow_dim"),
         pytest.param("low_rd"),
         pytest.param("bright_6na", marks=rejection_miss("tt", 86.27, 80.05))]


@pytest.fixture(scope="module")
def proved(tech):
    found = {}

    def proof_of(name):
        if name not in found:
            found[name] = proof.prove(cases.load_case(name), tech)
        return found[name]

    return proof_of


@pytest.mark.parametrize("name", CASES)
def test_proof_of_a_committed_case(name, proved):
    result = proved(name)
    print(result.report())
    assert result.met, result.report()


@pytest.mark.parametrize("name", ["reference", "fast_bright", "slow_dim", "low_rd", "bright_6na"])
def test_proof_of_a_committed_case_but_its_listed_miss(name, proved):
    # every figure but the listed rejection at tt holds, so a second miss is not hidden
    result = proved(name)
    assert all(pair.met for pair in result.pairs), result.report()
    assert result.harmonic_met, result.report()
    assert [rejection.corner for rejection in result.rejections] == ["tt", "ss_cold"]
    held = [rejection for rejection in result.rejections
            if not (name == "bright_6na" and rejection.corner == "tt")]
    assert all(rejection.met for rejection in held), result.report()


@pytest.mark.parametrize("name", ["reference", "fast_bright", "slow_dim", "low_rd", "bright_6na"])
def test_swing_within_3_percent(name, proved):
    # design review, finding M5: the swing from the op-amp's DC transfer
    swing = next(pair for pair in proved(name).pairs if pair.name == "one-sided swing")
    assert swing.error <= 0.03, swing


def test_slow_case_psi_at_125_c(tech):
    # design review, section 3, case 2: the slow case's PSI bench at ss, 1.62 V,
    # 125 C with the leakage on vm, within the output range and its gain
    gain, low, high, _ = proof.psi_at(cases.load_case("slow_dim"), "ss_hot", tech)
    assert gain.met, gain
    assert 0.15 <= low and high <= 1.62 - 0.15

