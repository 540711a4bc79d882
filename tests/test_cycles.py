# =============================================================================
# test_cycles.py  pixel phases against hand figures and ngspice
# =============================================================================

import math
import re
from pathlib import Path

import pytest
import scipy.linalg

from gmci import cycles, passives, spice
from gmci.theory import Timing

REFERENCE = Timing(22.5e-6, 2.5e-6, 22.5e-6, 2.5e-6, 64)
SHORT     = Timing(22.5e-6, 2.5e-6, 22.5e-6, 2.5e-6, 2)
DECK      = Path(__file__).parent / "cases" / "behavioural_pixel.sp"

C1         = 1.973e-12
C2         = 0.588e-12
CDET       = 0.2e-12
CP         = 60e-15
ETA        = C1 / (C1 + CDET + CP)
SWITCH     = 57.6e3         # ohm, ss_cold
CLOSED     = 1.0            # ohm
BACKGROUND = 1e-9
SIGNAL     = 20e-12

# rejection() needs a signal; this one moves the step by 3e-11 V
TRACE = 1e-18


def network(r1=CLOSED, r2=CLOSED, r3=CLOSED, **options):
    fields = dict(c1=C1, c2=C2, cdet=CDET, cp=CP, a0=math.inf, gbw=1e9)
    fields.update(options)
    return cycles.Network(r1=r1, r2=r2, r3=r3, **fields)


# =============================================================================
# Per-cycle step by hand
# =============================================================================

# D = v(in) - v(n3) holds through each gap, so S3 passes C1 (D_tau3 - D_tau1)
# to vm over tau2 and tau3, and out steps by -1/C2 times that charge. Node in
# starts tau1 and tau3 at I R1, settled, and n3 ends them at eta I R2 and
# eta I R3, so the charge on node in gives at each end
#   D = I R1 + I tau / (C1 + Cdet + Cp) - eta (1 - eta) I R
# and the step is -(C1/C2) eta (1 - eta) I (R2 - R3). R1 drops out.
#   eta = 1.973 / 2.233 = 0.88357, eta (1 - eta) = 0.10287, C1/C2 = 3.3554
#   3.3554 x 0.10287 x 1 nA x 57.6 kohm = 19.88 uV
HAND_STEP = 19.88e-6


@pytest.mark.parametrize("resistive, sign", [("r2", -1), ("r3", 1), ("r1", 0)])
def test_step_by_hand(resistive, sign):
    assert C1 / C2 * ETA * (1 - ETA) * BACKGROUND * SWITCH == pytest.approx(HAND_STEP, rel=1e-3)
    result = cycles.rejection(network(**{resistive: SWITCH}), REFERENCE, TRACE, BACKGROUND)

    # the op-amp's 1 GHz leaves 0.5%
    assert result.step == pytest.approx(sign * HAND_STEP, abs=0.02 * HAND_STEP)


# =============================================================================
# Drops by hand
# =============================================================================

# With S1 and S2 both at 57.6 kohm, node in comes down from about 11 mV in
# tau4 and ends 0.5% above its drop, so each drop is taken with the other
# switches closed.
def test_drops_by_hand():
    n3 = cycles.rejection(network(r2=SWITCH), REFERENCE, SIGNAL, BACKGROUND).drops
    node_in = cycles.rejection(network(r1=SWITCH), REFERENCE, SIGNAL, BACKGROUND).drops

    # sweep A has its signal in tau1
    assert n3.n3_tau1 == pytest.approx(ETA * (BACKGROUND + SIGNAL) * SWITCH, rel=1e-3)
    assert node_in.in_tau2 == pytest.approx(BACKGROUND * SWITCH, rel=1e-3)
    assert node_in.in_tau4 == pytest.approx(BACKGROUND * SWITCH, rel=1e-3)


def test_detector_current_adds_to_the_drop():
    # 0.1 V on 1 Gohm adds 100 pA: 57.6 kohm x 1.1 nA = 63.36 uV
    result = cycles.rejection(network(r1=SWITCH, rd=1e9, bias=0.1), REFERENCE, SIGNAL,
                              BACKGROUND)
    level = result.drops.in_tau4

    assert level == pytest.approx(63.36e-6, rel=1e-3)
    # level / Rd is 5.8e-5 of the current
    assert level == pytest.approx(SWITCH * (BACKGROUND + (0.1 - level) / 1e9), rel=1e-5)


# =============================================================================
# Behavioural ngspice run
# =============================================================================

def high_mim():
    """C1 (two squares of 22.06 um) and C2 (one of 17 um) at the high MiM corner."""
    nominal, high = passives.mim("nom"), passives.mim("high")
    return tuple(value * high.capacitance(side, side) / nominal.capacitance(side, side)
                 for value, side in ((C1, 22.06), (C2, 17.0)))


def behavioural(a0_db, gbw, ron, c1, c2):
    text = DECK.read_text()
    for pattern, line in ((r"^\.param a0_db=.*$", f".param a0_db={a0_db} gbw={gbw} ron={ron}"),
                          (r"^\.param c1=.*$", f".param c1={c1} c2={c2} cdet={CDET} cp={CP}")):
        text, count = re.subn(pattern, line, text, flags=re.M)
        assert count == 1, pattern
    return dict(spice.run(text))


def test_behavioural_deck_has_the_reference_electrons():
    # the deck prints its electrons as fixed numbers, as benches/psi.sp does
    text = DECK.read_text()
    assert "let signal_e = 179755\n" in text
    assert "let background_e = 1.79755e+07\n" in text
    assert SIGNAL * 22.5e-6 * 64 / 1.602176634e-19 == pytest.approx(179755, abs=1)


# Ideal switches read 72.91 dB in the behavioural run and 72.93 dB in the
# model at 70 dB of gain, not the 74 dB of the plan's behavioural run. At
# ss_cold both read about 54 dB, because 2.3 us of S1 with S3 leaves C1's
# charge short of C2 through 57.6 kohm at 2.53 MHz.
@pytest.mark.parametrize("a0_db, gbw, ron, corner", [
    (70.0, 100e6, 100.0, "nom"),
    (82.2, 2.53e6, SWITCH, "high"),
], ids=["ideal", "ss_cold"])
def test_behavioural_run(a0_db, gbw, ron, corner):
    c1, c2 = high_mim() if corner == "high" else (C1, C2)
    figures = behavioural(a0_db, gbw, ron, c1, c2)

    pixel = cycles.Network(c1, c2, CDET, ron, ron, ron, a0=10 ** (a0_db / 20), gbw=gbw, cp=CP,
                           r4=ron, rd=1e9, bias=0.1)
    model = cycles.rejection(pixel, REFERENCE, SIGNAL, BACKGROUND).rejection
    print(f"\n{a0_db} dB, {gbw / 1e6} MHz, {ron} ohm: rejection ngspice "
          f"{figures['rejection_db']:.2f} dB, model {model.rejection_db:.2f} dB; "
          f"cm change ngspice {figures['cm_change_uv']:.1f} uV, "
          f"model {1e6 * model.common_mode_change:.1f} uV")

    assert not model.at_floor
    assert model.rejection_db == pytest.approx(figures["rejection_db"], abs=1.0)
    assert 1e3 * model.differential == pytest.approx(figures["diff_sig_mv"], rel=0.01)


# =============================================================================
# Garbled input
# =============================================================================

@pytest.mark.parametrize("call, name", [
    (lambda: network(c1=-C1), "c1"),
    (lambda: network(cdet=float("nan")), "cdet"),
    (lambda: network(r2=0.0), "r2"),
    (lambda: network(cdet=0.0, cp=0.0), "cdet, cp"),
    (lambda: cycles.sweep(cycles._Phases(network()), SHORT, BACKGROUND, phase="C"), "phase"),
    (lambda: cycles.rejection(network(), Timing(22.5e-6, 0.2e-6, 22.5e-6, 2.5e-6, 2), SIGNAL,
                              BACKGROUND), "tau2, tau4"),
    (lambda: cycles.rejection(network(), SHORT, 0.0, BACKGROUND), "signal"),
    (lambda: cycles.rejection(network(), SHORT, SIGNAL, 0.0), "background"),
])
def test_garbled_input_fails(call, name):
    with pytest.raises(ValueError, match=f"^{name}:"):
        call()


@pytest.mark.parametrize("resistance, gbw", [(100.0, 100e6), (SWITCH, 2.53e6), (1e6, 2.53e6)])
def test_exponential_against_scipy(monkeypatch, resistance, gbw):
    pixel = network(resistance, resistance, resistance, a0=10 ** (82.2 / 20), gbw=gbw,
                    rd=1e9, bias=0.1)
    own = cycles.rejection(pixel, REFERENCE, SIGNAL, BACKGROUND)
    monkeypatch.setattr(cycles, "exponential", scipy.linalg.expm)
    reference = cycles.rejection(pixel, REFERENCE, SIGNAL, BACKGROUND)
    assert own.rejection.rejection_db == pytest.approx(reference.rejection.rejection_db, abs=1e-3)
    assert own.rejection.common_mode_change == pytest.approx(
        reference.rejection.common_mode_change, rel=1e-5, abs=2e-7)
    assert own.drops.in_tau2 == pytest.approx(reference.drops.in_tau2, abs=1e-9)
