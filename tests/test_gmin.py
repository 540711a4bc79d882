# =============================================================================
# test_gmin.py  transient benches hold a floating node
# =============================================================================

import re

import pytest

from gmci import spice

GMIN_MAX = 1e-15
DEFAULT_GMIN = 1e-12
CAPACITANCE = 0.45e-12
START_V = 0.95
HOLD = 100e-6

# The droop row allows 1 mV per ms at 125 C. At 27 C the junction leakage of
# the switch is below 1 fA, so whatever the solver adds must stay under a
# tenth of that row, 0.1 mV per ms or 10 uV over the 100 us hold.
BOUND_UV = 10.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
TRANSIENT = re.compile(r"^\s*\.?tran\s", re.I | re.M)
OPTION = re.compile(r"^\s*\.options?\s+(.*)$", re.I)

FLOATING = """floating node held by an off switch
Vsrc src 0 0.65
Cvm vm 0 0.45p
Xoff vm 0 src 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ic v(vm)={start}
{options}
.control
tran 100n {hold}
let start = v(vm)[0]
let end = v(vm)[length(v(vm)) - 1]
let drift = 1e6*(start - end)
echo "start_v = $&start"
echo "drift_uv = $&drift"
.endc
.end
"""


# =============================================================================
# Options of the benches
# =============================================================================

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def option_words(text):
    """The words of every .option line of a deck, continuations included."""
    words = []
    inside = False
    for line in text.splitlines():
        match = OPTION.match(line)
        if match:
            body, inside = match.group(1), True
        elif inside and line.lstrip().startswith("+"):
            body = line.lstrip()[1:]
        else:
            inside = False
            continue
        words += re.sub(r"\s*=\s*", "=", body).split()
    return words


def gmin_of(words):
    settings = [word.partition("=") for word in words]
    values = [value for key, _, value in settings if key.lower() == "gmin"]
    if not values:
        raise ValueError("no gmin option")
    return spice_number(values[-1])


def check_gmin(name, words):
    gmin = gmin_of(words)
    if gmin > GMIN_MAX:
        raise ValueError(f"{name}: gmin {gmin:g} is above {GMIN_MAX:g}")


def transient_decks(folder):
    decks = {path.name: path.read_text() for path in sorted(folder.glob("*.sp"))}
    found = {name: text for name, text in decks.items() if TRANSIENT.search(text)}
    if not found:
        raise ValueError(f"{folder}: no transient bench")
    return found


# =============================================================================
# Checks on written decks
# =============================================================================

def test_gmin_at_limit_passes():
    check_gmin("deck", option_words(".option reltol=1e-5 gmin=1e-15\n"))
    check_gmin("deck", option_words(".options GMIN = 1f\n"))


def test_gmin_just_above_fails():
    with pytest.raises(ValueError, match="above"):
        check_gmin("deck", option_words(".option gmin=1.1e-15\n"))


def test_later_gmin_wins_in_both_orders():
    with pytest.raises(ValueError, match="above"):
        check_gmin("deck", option_words(".option gmin=1e-16\n.option gmin=1e-12\n"))
    check_gmin("deck", option_words(".option gmin=1e-12\n.option gmin=1e-16\n"))


def test_continuation_line_is_read():
    assert option_words(".option reltol=1e-5\n+ gmin=1e-15\nR1 a 0 1k\n+ x\n") == \
        ["reltol=1e-5", "gmin=1e-15"]


def test_missing_gmin_fails():
    with pytest.raises(ValueError, match="no gmin"):
        check_gmin("deck", option_words(".option reltol=1e-5\n"))


def test_garbled_gmin_fails():
    with pytest.raises(ValueError, match="not a number"):
        check_gmin("deck", option_words(".option gmin=1e-1x5\n"))


def test_transient_found_in_card_and_control(tmp_path):
    (tmp_path / "card.sp").write_text("card\n.tran 1n 1u\n.end\n")
    (tmp_path / "control.sp").write_text("control\n.control\ntran 1n 1u\n.endc\n.end\n")
    (tmp_path / "ac.sp").write_text("ac\n* tran is named only here\n.ac dec 10 1 1g\n.end\n")
    assert sorted(transient_decks(tmp_path)) == ["card.sp", "control.sp"]


def test_no_transient_bench_fails(tmp_path):
    (tmp_path / "ac.sp").write_text("ac\n.control\nac dec 10 1 1g\n.endc\n.end\n")
    with pytest.raises(ValueError, match="no transient bench"):
        transient_decks(tmp_path)


# =============================================================================
# The benches' options against a floating node
# =============================================================================

def drift_uv(words):
    deck = FLOATING.format(start=START_V, hold=f"{HOLD:g}",
                           options=".option " + " ".join(words) if words else "")
    figures = spice.run(spice.compose(deck, corner="tt", temp=27))
    assert spice.values(figures, "start_v")[0] == pytest.approx(START_V, abs=1e-3)
    return spice.values(figures, "drift_uv")[0]


def test_benches_hold_a_floating_node(root):
    decks = transient_decks(root / "benches")
    for name, text in decks.items():
        check_gmin(name, option_words(text))

    for words in {tuple(option_words(text)) for text in decks.values()}:
        held = drift_uv(list(words))
        assert 0 <= held < BOUND_UV

        # The default gmin sits across the drain junction at 0.95 V, so it
        # draws 0.95 pA, which moves 0.45 pF by 211 uV in 100 us.
        default = drift_uv([word for word in words if not word.lower().startswith("gmin=")])
        assert default > BOUND_UV
        assert default == pytest.approx(DEFAULT_GMIN * START_V * HOLD / CAPACITANCE * 1e6, rel=0.1)
