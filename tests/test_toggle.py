# =============================================================================
# test_toggle.py  chopper toggle bench against known answers
# =============================================================================

import math

import pytest

from gmci import spice

LOAD = 0.5e-12
C2 = 0.45e-12
BAND = 1e-4
WINDOW_US = 10.0
SPLIT = 125e-6
NAMES = ("charge_rise_fc", "charge_fall_fc", "charge_pair_fc", "settle_rise_us", "settle_fall_us")

# The model's charge arrives through a 2 ns lag after a 1 ns edge, so it lands
# on average 2.5 ns after the edge.
DELAY = 2.5e-9


def settle_us(charge, gm):
    """Settling of tests/cases/toggle_opamp.spice in closed form.

    A charge Q at vm lifts out by Q/CL at once, and out then ends at -Q/C2,
    with tau = CL/gm, so the glitch starts Q (1/CL + 1/C2) from its final level.
    """
    step = abs(charge) * (1 / LOAD + 1 / C2)
    if step <= BAND:
        return 0.0
    return min(1e6 * (DELAY + LOAD / gm * math.log(step / BAND)), WINDOW_US)


def bench(root):
    return (root / "benches" / "toggle.sp").read_text()


def run_model(root, rise, fall, gm_early, gm_late, leak=0.0, deck=None):
    params = {"toggle_q_rise": rise, "toggle_q_fall": fall, "toggle_gm_early": gm_early,
              "toggle_gm_late": gm_late, "toggle_split": SPLIT, "toggle_leak": leak}
    text = spice.compose(deck or bench(root), include=[root / "tests" / "cases" / "toggle_opamp.spice"],
                         params=params)
    figures = spice.run(text)
    printed = {name: spice.values(figures, name) for name in NAMES}
    assert all(len(values) == 1 for values in printed.values())
    return {name: values[0] for name, values in printed.items()}


# =============================================================================
# Closed form
# =============================================================================

def test_closed_form_at_one_point():
    # 2 fC: 2e-15 (2e12 + 2.2222e12) = 8.444 mV, 2.5 ns + 0.4 us ln(84.44) = 1.7769 us
    assert settle_us(2e-15, 1.25e-6) == pytest.approx(1.7769, abs=1e-3)
    assert settle_us(-2e-15, 1.25e-6) == settle_us(2e-15, 1.25e-6)
    assert settle_us(0.9 * BAND / (1 / LOAD + 1 / C2), 1e-6) == 0.0


# =============================================================================
# Bench on the model cell
# =============================================================================

def test_unequal_edges_slow_toggles_first(root):
    figures = run_model(root, rise=2e-15, fall=-1e-15, gm_early=1.25e-6, gm_late=2.5e-6)
    assert figures["charge_rise_fc"] == pytest.approx(2.0, abs=0.01)
    assert figures["charge_fall_fc"] == pytest.approx(-1.0, abs=0.01)
    assert figures["charge_pair_fc"] == pytest.approx(1.0, abs=0.01)
    assert figures["settle_rise_us"] == pytest.approx(settle_us(2e-15, 1.25e-6), rel=0.02)
    assert figures["settle_fall_us"] == pytest.approx(settle_us(-1e-15, 1.25e-6), rel=0.02)


def test_reversed_signs_slow_toggles_last_with_leakage(root):
    # Read without the leakage lines, 20 pA would add 20 pA x 21 us = 0.42 fC
    # to every step.
    figures = run_model(root, rise=-0.6e-15, fall=1.4e-15, gm_early=2.5e-6, gm_late=1.25e-6,
                        leak=20e-12)
    assert figures["charge_rise_fc"] == pytest.approx(-0.6, abs=0.01)
    assert figures["charge_fall_fc"] == pytest.approx(1.4, abs=0.01)
    assert figures["charge_pair_fc"] == pytest.approx(0.8, abs=0.01)
    assert figures["settle_rise_us"] == pytest.approx(settle_us(-0.6e-15, 1.25e-6), rel=0.02)
    assert figures["settle_fall_us"] == pytest.approx(settle_us(1.4e-15, 1.25e-6), rel=0.02)


def test_glitch_past_the_window_prints_the_window(root):
    # tau = 2 us: the rise needs 11.0 us, just past the window, the fall 9.0 us
    figures = run_model(root, rise=5.8e-15, fall=-2.13e-15, gm_early=0.25e-6, gm_late=0.25e-6)
    assert 1e6 * (DELAY + 2e-6 * math.log(5.8e-15 * (1 / LOAD + 1 / C2) / BAND)) > 1.09 * WINDOW_US
    assert figures["settle_rise_us"] == WINDOW_US
    assert figures["settle_fall_us"] == pytest.approx(settle_us(-2.13e-15, 0.25e-6), rel=0.02)
    assert figures["settle_fall_us"] < WINDOW_US
    assert figures["charge_rise_fc"] == pytest.approx(5.8, abs=0.01)


def test_glitch_at_the_band(root):
    # steps of 0.08 mV (never outside the band) and 0.12 mV, tau = 1 us
    per_volt = 1 / LOAD + 1 / C2
    figures = run_model(root, rise=-0.08e-3 / per_volt, fall=0.12e-3 / per_volt,
                        gm_early=0.5e-6, gm_late=0.5e-6)
    assert figures["settle_rise_us"] == 0.0
    assert figures["settle_fall_us"] == pytest.approx(settle_us(0.12e-3 / per_volt, 0.5e-6), rel=0.05)
    assert figures["charge_fall_fc"] == pytest.approx(1e15 * 0.12e-3 / per_volt, abs=0.001)


def test_missing_cell_fails(root):
    with pytest.raises(spice.SpiceError):
        spice.run(spice.compose(bench(root)))


def test_short_run_fails(root):
    deck = bench(root)
    assert deck.count("tran 5n 221u ") == 1
    with pytest.raises(spice.SpiceError):
        run_model(root, rise=2e-15, fall=-1e-15, gm_early=2.5e-6, gm_late=2.5e-6,
                  deck=deck.replace("tran 5n 221u ", "tran 5n 200u "))


# =============================================================================
# Bench on the schematic
# =============================================================================

def test_schematic_at_tt(root, opamp_netlist):
    figures = spice.run(spice.compose(bench(root), corner="tt", vdd=1.8, temp=27,
                                      include=[opamp_netlist]))
    for name in NAMES:
        values = spice.values(figures, name)
        assert len(values) == 1
        assert math.isfinite(values[0])
    assert 0 <= spice.values(figures, "settle_rise_us")[0] < WINDOW_US
    assert 0 <= spice.values(figures, "settle_fall_us")[0] < WINDOW_US
