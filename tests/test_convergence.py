# =============================================================================
# test_convergence.py  tighter numerics and verdicts of the convergence study
# =============================================================================

import importlib.util

import pytest

from gmci.design import ROOT

spec = importlib.util.spec_from_file_location("convergence", ROOT / "studies" / "convergence.py")
convergence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convergence)

DECK = """title
.option seed=1
.option gmin=1e-15 reltol=1e-4
.control
tran 10n 3210.2000u 0 0.5u
tran 0.9100u $stop_up 0 100n
tran 20n 210u
.endc
.end
"""


# =============================================================================
# Tighter decks
# =============================================================================

def test_tighter_deck_by_hand():
    lines = convergence.tighten(DECK).splitlines()
    assert lines[1] == ".option seed=1"
    assert lines[2] == ".option gmin=1e-15 reltol=1e-05 abstol=1e-13 vntol=1e-07 chgtol=1e-15"
    assert lines[4] == "tran 10n 3210.2000u 0 5e-08"
    assert lines[5] == "tran 0.9100u $stop_up 0 1e-08"
    # ngspice's own largest step here is the lesser of 20 ns and 210 us / 50
    assert lines[6] == "tran 20n 210u 0 2e-09"


def test_defaults_are_tightened_too():
    assert convergence.tighter_options("gmin = 1e-15") == \
        "gmin=1e-15 reltol=0.0001 abstol=1e-13 vntol=1e-07 chgtol=1e-15"
    assert convergence.tighter_options("reltol=1e-5 abstol=1e-13 noopiter") == \
        "noopiter reltol=1e-06 abstol=1e-14 vntol=1e-07 chgtol=1e-15"


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".option gmin=1e-15 reltol=1e-4\n", ""), "no numerics"),
    ("title\n.option reltol=1e-4\n.end\n", "no tran"),
    (DECK.replace("tran 20n 210u", "tran 20n"), "stop time"),
    (DECK.replace("tran 0.9100u $stop_up 0 100n", "tran 0.9100u $stop_up"), "no maximum step"),
    (DECK.replace("reltol=1e-4", "reltol=x"), "not a number"),
])
def test_garbled_deck_fails(deck, message):
    with pytest.raises(convergence.StudyError, match=message):
        convergence.tighten(deck)


# =============================================================================
# Verdicts
# =============================================================================

def test_limits_of_the_rows():
    found = convergence.limits()
    assert found["psi.rejection_db"] == (40, None)
    assert found["psi.bg_error_pct"] == (None, 1.0)
    assert found["toggle.charge_pair_fc"] == (-0.125, 0.125)


@pytest.mark.parametrize("base, tight, word", [
    # bg_error at most 1%: from 0.5% the margin is 0.5, so a fifth is 0.1
    (0.5999, 0.5, "kept"), (0.6001, 0.5, "moved"),
    (0.4001, 0.5, "kept"), (0.3999, 0.5, "moved"),
    (0.5, 1.01, "missed at the tighter settings"),
    (float("nan"), 0.5, "undecided"),
])
def test_fifth_of_the_margin(base, tight, word):
    assert convergence.verdict("bg_error_pct", base, tight, (None, 1.0)) == word


@pytest.mark.parametrize("base, tight, word", [
    # 1 dB where a fifth of the margin is less, the fifth where it is more
    (44.99, 44.0, "kept"), (45.01, 44.0, "moved"),
    (72.01, 80.0, "kept"), (71.99, 80.0, "moved"),
])
def test_decibels(base, tight, word):
    assert convergence.verdict("rejection_db", base, tight, (40, None)) == word


@pytest.mark.parametrize("tight, near", [(-0.1, "least"), (0.1, "greatest")])
def test_two_sided_row_takes_the_nearer_bound(tight, near):
    # 0.025 of margin either way, so 0.005 may move
    assert convergence.margin(tight, (-0.125, 0.125)) == pytest.approx(0.025)
    assert convergence.verdict("charge_pair_fc", tight + 0.0049, tight, (-0.125, 0.125)) == "kept"
    assert convergence.verdict("charge_pair_fc", tight - 0.0051, tight, (-0.125, 0.125)) == "moved"


def test_row_without_bound_fails():
    with pytest.raises(convergence.StudyError, match="bound"):
        convergence.margin(1.0, (None, None))


def test_unparsed_figure_fails():
    assert convergence.parse("a = 1\nb = 2e-3\n") == {"a": 1.0, "b": 2e-3}
    with pytest.raises(convergence.StudyError, match="unparsed"):
        convergence.parse("a = 1\nb = nope\n")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(convergence.StudyError, match="run signoff first"):
        convergence.prepare(tmp_path, tmp_path / "out", "psi", "tt")
