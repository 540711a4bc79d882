# =============================================================================
# test_swing.py  swing prediction against hand figures and the ramp bench
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from gmci import operating, spice, swing, theory
from gmci.design import ROOT, load_sizing, sizing_path
from gmci.netlist import render_cell

TT        = {"process": "tt", "vdd": 1.8, "temp": 27.0, "rescap": "nom"}
VREF      = 0.68                # V
C1        = 1.99273e-12         # F, the reference sizing
C2        = 0.613901e-12
CDET      = 0.2e-12
CP        = 60e-15              # F, the sizing's estimate of node in's parasitic
C2_PF     = 0.613901
ETA_LOW   = 0.871189
BENCH     = ROOT / "build" / "reference" / "benches" / "ramp.sp"
MEASURED  = ROOT / "tests" / "cases" / "ramp_reference_tt.txt"
TOLERANCE = 0.03                # relative, prediction against the bench

# One bench step moves the output by eta Q / C2, with eta = 1.99273 / 2.25273
# = 0.88458 and Q = 10 nA x 0.32 us = 3.2 fC: 0.88458 x 3.2 fC / 0.613901 pF
STEP_V    = 4.6110e-3


def synthetic(vdd, low, high, gain=0.0, beyond=2.0, step=1e-3):
    """Transfer of the inverting loop around an ideal op-amp (vm held at vref)
    whose output stops at low and high. Past them the op-amp keeps a small
    incremental gain, and gain = 0 clips outright."""
    ideal = np.arange(-beyond, vdd + beyond + step / 2, step)
    out, vm = ideal.copy(), np.zeros_like(ideal)
    for limit, side in ((low, ideal < low), (high, ideal > high)):
        vm[side] = (limit - ideal[side]) / (2 + gain)
        out[side] = limit - gain * vm[side]
    return out, vm


def predicted(transfer, vdd=1.8):
    return swing.predicted_swing(transfer, VREF, C1, C2, CDET, CP,
                                 swing.ramp_steps(C2_PF, ETA_LOW, VREF, vdd))


def measured():
    """Figures of the committed ramp run at tt, every line read."""
    lines = MEASURED.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated"):
        raise ValueError(f"{MEASURED}: the first line does not say what generated it")
    figures = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line.strip())
        if not match:
            raise ValueError(f"{MEASURED}, line {number}: not 'name = value'")
        figures[match.group(1)] = float(match.group(2))
    return figures


# =============================================================================
# Ramp bench steps
# =============================================================================

def test_steps_match_the_rendered_bench():
    text = BENCH.read_text()
    down = re.findall(r"^set steps_down = (\d+)$", text, flags=re.MULTILINE)
    on = re.findall(r'^echo "ramp_step_us = (\S+)"$', text, flags=re.MULTILINE)
    sized = load_sizing(sizing_path("reference"))
    ramp = swing.ramp_steps(sized["predicted"]["c2_pf"], sized["predicted"]["eta_low_mim"],
                            sized["bias"]["vref_v"], 1.8)
    assert len(down) == 1 and len(on) == 1
    assert ramp.steps_down == int(down[0]) == 236
    assert ramp.on_us == float(on[0]) == 0.32
    assert ramp.charge == pytest.approx(3.2e-15, rel=1e-12)


def test_up_steps_match_the_run():
    figures = measured()
    ramp = swing.ramp_steps(C2_PF, ETA_LOW, VREF, 1.8)
    assert ramp.steps_up == figures["ramp_steps_up"] == 347
    assert ramp.steps_down == figures["ramp_steps_down"]


@pytest.mark.parametrize("c2_pf, eta_low, vref, vdd", [
    (0.0, ETA_LOW, VREF, 1.8), (C2_PF, float("nan"), VREF, 1.8), (C2_PF, ETA_LOW, 1.9, 1.8)])
def test_bad_step_inputs_fail(c2_pf, eta_low, vref, vdd):
    with pytest.raises(swing.SwingError):
        swing.ramp_steps(c2_pf, eta_low, vref, vdd)


# =============================================================================
# Hand figures
# =============================================================================

@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_ideal_op_amp_swings_to_the_rails(vdd):
    # 0.68 V is 147.5 steps, so the last step before the rail leaves 2.2 mV and
    # the span reads vref less at most one step; likewise VDD - vref above
    found = predicted(synthetic(vdd, 0.0, vdd), vdd)
    assert abs(found.down - VREF) <= STEP_V
    assert abs(found.up - (vdd - VREF)) <= STEP_V
    assert found.least == found.down


def test_gain_collapse_sets_the_span():
    # below 0.30 V the loop's gain falls to 0.01, so the output all but stops there
    found = predicted(synthetic(1.8, 0.30, 1.8, gain=0.01))
    assert abs(found.down - (VREF - 0.30)) <= STEP_V
    assert abs(found.up - (1.8 - VREF)) <= STEP_V


@pytest.mark.parametrize("low, high, down, up, least", [
    (0.30, 1.80, 0.38, 1.12, "down"),
    (0.00, 0.90, 0.68, 0.22, "up")])
def test_smaller_side_is_taken(low, high, down, up, least):
    found = predicted(synthetic(1.8, low, high, gain=0.01))
    assert abs(found.down - down) <= STEP_V
    assert abs(found.up - up) <= STEP_V
    assert found.least == getattr(found, least) == min(found.down, found.up)


def electrons_of(transfer):
    # the charge balance of CTIA, reset level at out = vref for the synthetic loop
    out, vm = transfer
    shunt = CDET + CP
    series = C1 * shunt / (C1 + shunt)
    return C2 * ((1 + series / C2) * vm - (out - VREF)) / theory.ELEMENTARY_CHARGE


@pytest.mark.parametrize("kept", [1, 0])
def test_transfer_must_reach_the_last_step(kept):
    # cut the low end so that one point lies past the bench's last down step,
    # and so that none does
    out, vm = synthetic(1.8, 0.0, 1.8)
    ramp = swing.ramp_steps(C2_PF, ETA_LOW, VREF, 1.8)
    eta = C1 / (C1 + CDET + CP)
    last = eta * ramp.charge * ramp.steps_down / theory.ELEMENTARY_CHARGE
    first = np.flatnonzero(electrons_of((out, vm)) < last)[0] - kept
    cut = (out[first:], vm[first:])
    if not kept:
        with pytest.raises(swing.SwingError, match="short of the ramp bench's last step"):
            predicted(cut)
    else:
        assert abs(predicted(cut).down - VREF) <= STEP_V


# =============================================================================
# Garbled transfers
# =============================================================================

def garbled():
    out, vm = synthetic(1.8, 0.0, 1.8)
    holed = vm.copy()
    holed[500] = np.nan
    order = np.random.default_rng(1).permutation(len(out))
    return {
        "not a number":   ((out, holed), "not finite"),
        "unequal rows":   ((out, vm[:-1]), "not two equal rows"),
        "too short":      ((out[:12], vm[:12]), "12 points"),
        "shuffled":       ((out[order], vm[order]), "out = vm"),
        "never at reset": ((out, vm + 5.0), "out = vm 0 times"),
        "text":           ((["0.1", "high"], ["0", "0"]), "not two arrays"),
    }


@pytest.mark.parametrize("name", list(garbled()))
def test_garbled_transfer_fails(name):
    transfer, message = garbled()[name]
    with pytest.raises(swing.SwingError, match=message):
        predicted(transfer)


@pytest.mark.parametrize("written", ["0.1 1.2 0.1 0.68\n0.2 1.1 0.2 0.68\n",
                                     "0.1 1.2 0.1 nan\n0.2 oops 0.2 0.68\n"],
                         ids=["short", "unparsed"])
def test_broken_transfer_run_fails(monkeypatch, written):
    def broken_run(deck, keep=None):
        Path(keep, "transfer.txt").write_text(written)
        return []

    monkeypatch.setattr(operating.spice, "run", broken_run)
    operating._transfer.cache_clear()
    try:
        with pytest.raises(spice.SpiceError, match="output transfer at tt"):
            operating.output_transfer("* no cell", TT, VREF, 0.5e-6)
    finally:
        operating._transfer.cache_clear()


# =============================================================================
# Against the ramp bench
# =============================================================================

def test_reference_swing_against_the_ramp_bench_at_tt():
    # the committed run read 0.6741 V, and the prediction reads 0.679 V
    sized = load_sizing(sizing_path("reference"))
    text = render_cell("gmci_opamp", sized, "test_swing")
    transfer = operating.output_transfer(text, TT, sized["bias"]["vref_v"],
                                         sized["bias"]["ibias_ua"] * 1e-6)
    out, vm = transfer
    assert len(out) == len(vm) == operating._transfer_axis(1.8, VREF)[2]
    assert out[0] < 0.01 and out[-1] > 1.79
    found = predicted(transfer)
    bench = measured()
    assert found.least == pytest.approx(bench["swing_v"], rel=TOLERANCE)
    assert found.down == pytest.approx(bench["span_down_v"], rel=TOLERANCE)
    assert found.up == pytest.approx(bench["span_up_v"], rel=TOLERANCE)
