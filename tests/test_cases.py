# =============================================================================
# test_cases.py  case files and gmci case new
# =============================================================================

import math
import re
import shlex
from pathlib import Path

import pytest

from gmci import cli, design
from gmci.cases import TAU_KEYS, CaseError, load_case
from gmci.design import ROOT

COMMITTED = ROOT / "tests" / "cases"
NAMES = ("reference", "fast_bright", "slow_dim")
REFERENCE = (COMMITTED / "reference.toml").read_text()
DUTY = (COMMITTED / "fast_bright.toml").read_text()


def edited(text, section, key, value):
    """text with section.key set to the TOML value, or removed when value is None."""
    lines = text.splitlines()
    if f"[{section}]" not in lines:
        assert value is not None
        return text + f"\n[{section}]\n{key} = {value}\n"
    start = lines.index(f"[{section}]")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
    found = [i for i in range(start + 1, end) if re.match(rf"{re.escape(key)}\s*=", lines[i])]
    if value is None:
        assert found, f"{section}.{key} is not in the text"
        del lines[found[0]]
    elif found:
        lines[found[0]] = f"{key} = {value}"
    else:
        lines.insert(start + 1, f"{key} = {value}")
    return "\n".join(lines) + "\n"


def applied(text, edits):
    for section, key, value in edits:
        text = edited(text, section, key, value)
    return text


def timing(**values):
    return [("timing", key, value) for key, value in values.items()]


GI = [("case", "mode", '"gi"')]


def without_section(text, section):
    lines = text.splitlines()
    start = lines.index(f"[{section}]")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def written(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def command(name):
    """The argv of gmci that the first lines of a committed case give."""
    lines = [line for line in (COMMITTED / f"{name}.toml").read_text().splitlines()[:8]
             if line.startswith("# gmci case new ")]
    assert len(lines) == 1
    words = shlex.split(lines[0][2:])
    assert words[0] == "gmci"
    return words[1:]


def option_dropped(argv, option, count=1):
    argv = list(argv)
    at = argv.index(option)
    del argv[at:at + 1 + count]
    return argv


def option_set(argv, option, *values):
    argv = list(argv)
    at = argv.index(option)
    argv[at + 1:at + 1 + len(values)] = values
    return argv


# =============================================================================
# Committed cases
# =============================================================================

EXPECTED = {
    "reference": dict(
        mode="psi", chopper=True, cdet=2e-13, rd=1e9, bias=0.1, signal=20e-12,
        signal_shape="square", background=1e-9, f=20e3, tau1=22.5e-6, tau2=2.5e-6,
        tau3=22.5e-6, tau4=2.5e-6, m=64, n=1, override={}),
    # 1/40 kHz = 25 us, less 2 x 2 us dead, split 0.5
    "fast_bright": dict(
        mode="psi", chopper=True, cdet=1e-13, rd=0.2e9, bias=0.1, signal=50e-12,
        signal_shape="square", background=4e-9, f=40e3, tau1=10.5e-6, tau2=2e-6,
        tau3=10.5e-6, tau4=2e-6, m=128, n=1, override={}),
    # 1/5 kHz = 200 us, less 2 x 5 us dead, split 0.5
    "slow_dim": dict(
        mode="psi", chopper=True, cdet=5e-13, rd=10e9, bias=0.1, signal=5e-12,
        signal_shape="square", background=0.1e-9, f=5e3, tau1=95e-6, tau2=5e-6,
        tau3=95e-6, tau4=5e-6, m=16, n=4, override={}),
}


@pytest.mark.parametrize("name", NAMES)
def test_committed_case_loads_with_its_values(name):
    case = load_case(name)
    assert case.name == name
    assert case.source == COMMITTED / f"{name}.toml"
    for field, value in EXPECTED[name].items():
        if isinstance(value, float):
            assert getattr(case, field) == pytest.approx(value, rel=1e-12), field
        else:
            assert getattr(case, field) == value, field
    assert case.tau == pytest.approx(1 / case.f, rel=1e-12)


def test_reference_period_and_detector_in_si():
    case = load_case(COMMITTED / "reference.toml")
    assert case.tau == pytest.approx(50e-6, rel=1e-12)
    assert case.cdet == pytest.approx(2e-13, rel=1e-12)


@pytest.mark.parametrize("name", NAMES)
def test_committed_sweep_fits_the_benches(name):
    case = load_case(name)
    assert case.m * case.tau <= 3.2e-3 * (1 + 1e-9)


def test_committed_cases_use_both_timing_forms():
    forms = {name: "tau1_us" in (COMMITTED / f"{name}.toml").read_text() for name in NAMES}
    assert set(forms.values()) == {True, False}


@pytest.mark.parametrize("name", NAMES)
def test_regenerated_case_is_identical(name, tmp_path, monkeypatch, capsys):
    argv = command(name)
    out = Path(argv[argv.index("--out") + 1])
    assert not out.is_absolute()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(design, "ROOT", tmp_path)
    assert cli.main(argv) == 0, capsys.readouterr().err
    assert (tmp_path / out).read_bytes() == (COMMITTED / f"{name}.toml").read_bytes()


# =============================================================================
# Values
# =============================================================================

def test_reference_in_duty_form_by_hand(tmp_path):
    # 1/20 kHz = 50 us; 50 us - 2 x 2.5 us dead = 45 us; duty 0.5 gives 22.5 us each
    text = applied(REFERENCE, timing(**dict.fromkeys(TAU_KEYS)) + timing(duty="0.5", dead_us="2.5"))
    case = load_case(written(tmp_path, text))
    assert case.tau1 == pytest.approx(22.5e-6, rel=1e-12)
    assert case.tau3 == pytest.approx(22.5e-6, rel=1e-12)
    assert case.tau2 == case.tau4 == pytest.approx(2.5e-6, rel=1e-12)

    reference = load_case("reference")
    for field in ("tau1", "tau2", "tau3", "tau4", "f", "cdet", "rd", "signal", "background"):
        assert getattr(case, field) == pytest.approx(getattr(reference, field), rel=1e-12)


def test_duty_sets_the_split_of_the_window(tmp_path):
    # 1/40 kHz = 25 us; 25 - 2 x 2 = 21 us; duty 1 in gi gives tau1 = 21 us, tau3 = 0
    text = applied(DUTY, GI + timing(duty="1"))
    case = load_case(written(tmp_path, text))
    assert (case.tau1, case.tau3) == (pytest.approx(21e-6, rel=1e-12), 0)


@pytest.mark.parametrize("section, key, value, sign", [
    ("signal",     "direction", '"out of"', -1),
    ("signal",     "direction", '"into"',   +1),
    ("background", "direction", '"out of"', -1),
    ("background", "direction", '"into"',   +1),
])
def test_direction_carries_the_sign(tmp_path, section, key, value, sign):
    case = load_case(written(tmp_path, edited(REFERENCE, section, key, value)))
    size = {"signal": 20e-12, "background": 1e-9}[section]
    assert getattr(case, section) == pytest.approx(sign * size, rel=1e-12)


def test_dark_case_has_zero_currents_without_sign(tmp_path):
    text = applied(REFERENCE, [("signal", "current_pa", "0"), ("signal", "direction", '"out of"'),
                               ("background", "current_na", "0"),
                               ("background", "direction", '"out of"')])
    case = load_case(written(tmp_path, text))
    assert case.signal == case.background == 0
    assert math.copysign(1, case.signal) == math.copysign(1, case.background) == 1


def test_override_is_kept_in_si_with_its_reason(tmp_path):
    text = applied(REFERENCE, [
        ("override", "c1_pf", '{ value = 2.5, reason = "eta at the low MiM corner" }'),
        ("override", "cp_ff", '{ value = 60, reason = "extracted" }')])
    case = load_case(written(tmp_path, text))
    assert case.override.keys() == {"c1", "cp"}
    assert case.override["c1"] == (pytest.approx(2.5e-12, rel=1e-12), "eta at the low MiM corner")
    assert case.override["cp"] == (pytest.approx(60e-15, rel=1e-12), "extracted")


# =============================================================================
# Limits that pass
# =============================================================================

@pytest.mark.parametrize("base, edits", [
    # odd m without the chopper
    (REFERENCE, [("case", "chopper", "false")] + timing(m="63")),
    # dead time just under half of 25 us
    (DUTY,      timing(dead_us="12.4999")),
    # sum within 1e-6 of 50 us (5e-5 us), both sides
    (REFERENCE, timing(tau4_us="2.50004")),
    (REFERENCE, timing(tau4_us="2.49996")),
    # tau1 = tau3 within 5e-5 us, both orders
    (REFERENCE, timing(tau1_us="22.50002", tau3_us="22.49998")),
    (REFERENCE, timing(tau1_us="22.49998", tau3_us="22.50002")),
    # gi with either window zero
    (REFERENCE, GI + timing(tau1_us="0", tau3_us="45")),
    (REFERENCE, GI + timing(tau1_us="45", tau3_us="0")),
    (DUTY,      GI + timing(duty="0")),
    (DUTY,      GI + timing(duty="1")),
    # zero bias, sine signal
    (REFERENCE, [("detector", "bias_v", "0"), ("signal", "shape", '"sine"')]),
])
def test_limit_inside_passes(tmp_path, base, edits):
    load_case(written(tmp_path, applied(base, edits)))


# =============================================================================
# Bad fields
# =============================================================================

REQUIRED = [(REFERENCE, field) for field in (
    "case.name", "case.mode", "case.chopper",
    "detector.cdet_pf", "detector.rd_gohm", "detector.bias_v",
    "signal.current_pa", "signal.direction", "signal.shape",
    "background.current_na", "background.direction",
    "timing.f_khz", "timing.tau1_us", "timing.tau2_us", "timing.tau3_us", "timing.tau4_us",
    "timing.m", "timing.n")] + [(DUTY, "timing.duty"), (DUTY, "timing.dead_us")]

NUMBERS = [(REFERENCE, field) for field in (
    "detector.cdet_pf", "detector.rd_gohm", "detector.bias_v",
    "signal.current_pa", "background.current_na",
    "timing.f_khz", "timing.tau1_us", "timing.tau2_us", "timing.tau3_us", "timing.tau4_us",
    "timing.m", "timing.n")] + [(DUTY, "timing.duty"), (DUTY, "timing.dead_us")]


REFERENCE_FAULTS = [
    # name                  field                         edits
    ("unknown key",         "detector.area_um2",          [("detector", "area_um2", "1")]),
    ("unknown section",     "extra",                      [("extra", "x", "1")]),
    ("m not whole",         "timing.m",                   timing(m="2.5")),
    ("m float",             "timing.m",                   timing(m="64.0")),
    ("n not whole",         "timing.n",                   timing(n="1.5")),
    ("m zero",              "timing.m",                   timing(m="0")),
    ("n zero",              "timing.n",                   timing(n="0")),
    ("odd m with chopper",  "timing.m",                   timing(m="63")),
    ("tau1 > tau3 in psi",  "timing.tau1_us",             timing(tau1_us="22.6", tau3_us="22.4")),
    ("tau1 < tau3 in psi",  "timing.tau1_us",             timing(tau1_us="22.4", tau3_us="22.6")),
    ("tau1 just > tau3",    "timing.tau1_us",             timing(tau1_us="22.50003", tau3_us="22.49997")),
    ("tau1 just < tau3",    "timing.tau1_us",             timing(tau1_us="22.49997", tau3_us="22.50003")),
    ("gi, both windows",    "timing.tau1_us",             GI),
    ("no window",           "timing.tau1_us",             timing(tau1_us="0", tau2_us="25",
                                                                 tau3_us="0", tau4_us="25")),
    ("tau2 zero",           "timing.tau2_us",             timing(tau2_us="0", tau4_us="5")),
    ("tau4 zero",           "timing.tau4_us",             timing(tau2_us="5", tau4_us="0")),
    ("sum just over",       "timing.tau1_us to tau4_us",  timing(tau4_us="2.50006")),
    ("sum just under",      "timing.tau1_us to tau4_us",  timing(tau4_us="2.49994")),
    ("both forms",          "not both",                   timing(duty="0.5", dead_us="2.5")),
    ("neither form",        "timing: give",               timing(**dict.fromkeys(TAU_KEYS))),
    ("unknown mode",        "case.mode",                  [("case", "mode", '"lockin"')]),
    ("mode in capitals",    "case.mode",                  [("case", "mode", '"PSI"')]),
    ("chopper as text",     "case.chopper",               [("case", "chopper", '"yes"')]),
    ("chopper as number",   "case.chopper",               [("case", "chopper", "1")]),
    ("name with a space",   "case.name",                  [("case", "name", '"ref case"')]),
    ("name as number",      "case.name",                  [("case", "name", "3")]),
    ("signal direction",    "signal.direction",           [("signal", "direction", '"sideways"')]),
    ("background direction", "background.direction",      [("background", "direction", '"out"')]),
    ("signal shape",        "signal.shape",               [("signal", "shape", '"triangle"')]),
    ("cdet nan",            "detector.cdet_pf",           [("detector", "cdet_pf", "nan")]),
    ("rd infinite",         "detector.rd_gohm",           [("detector", "rd_gohm", "inf")]),
    ("cdet zero",           "detector.cdet_pf",           [("detector", "cdet_pf", "0")]),
    ("rd zero",             "detector.rd_gohm",           [("detector", "rd_gohm", "0")]),
    ("f zero",              "timing.f_khz",               timing(f_khz="0")),
]

DUTY_FAULTS = [
    # name                  field                         edits
    ("duty above 0.5, psi", "timing.duty",                timing(duty="0.6")),
    ("duty below 0.5, psi", "timing.duty",                timing(duty="0.4")),
    ("duty over 1",         "timing.duty",                GI + timing(duty="1.2")),
    ("duty just over 1",    "timing.duty",                GI + timing(duty="1.0001")),
    ("gi, duty 0.5",        "timing.duty",                GI),
    ("dead just over half", "timing.dead_us",             timing(dead_us="12.5001")),
    ("dead exactly half",   "timing.dead_us",             timing(dead_us="12.5")),
    ("dead zero",           "timing.dead_us",             timing(dead_us="0")),
    ("both forms",          "not both",                   timing(tau1_us="10.5")),
]

OVERRIDE_FAULTS = [
    # name                  field                         key        entry
    ("no reason",           "override.c1_pf.reason",      "c1_pf",   '{ value = 2.0 }'),
    ("empty reason",        "override.c1_pf.reason",      "c1_pf",   '{ value = 2.0, reason = " " }'),
    ("unknown key",         "override.c9_pf",             "c9_pf",   '{ value = 2.0, reason = "r" }'),
    ("text value",          "override.c1_pf.value",       "c1_pf",   '{ value = "big", reason = "r" }'),
    ("boolean value",       "override.c1_pf.value",       "c1_pf",   '{ value = true, reason = "r" }'),
    ("zero value",          "override.vref_v.value",      "vref_v",  '{ value = 0, reason = "r" }'),
    ("negative value",      "override.c2_pf.value",       "c2_pf",   '{ value = -0.45, reason = "r" }'),
    ("no value",            "override.c2_pf.value",       "c2_pf",   '{ reason = "r" }'),
    ("bare number",         "override.c1_pf",             "c1_pf",   "2.0"),
    ("extra key",           "override.c1_pf.unit",        "c1_pf",   '{ value = 2.0, reason = "r", unit = "pF" }'),
]


def fault_cases():
    for base, field in REQUIRED:
        yield pytest.param(base, [(*field.split("."), None)], field, id=f"missing {field}")
    for base, field in NUMBERS:
        for value in ("-1", '"0.2"', "true"):
            yield pytest.param(base, [(*field.split("."), value)], field, id=f"{field} = {value}")
    for name, field, edits in REFERENCE_FAULTS:
        yield pytest.param(REFERENCE, edits, field, id=name)
    for name, field, edits in DUTY_FAULTS:
        yield pytest.param(DUTY, edits, field, id=f"duty form, {name}")
    for name, field, key, entry in OVERRIDE_FAULTS:
        yield pytest.param(REFERENCE, [("override", key, entry)], field, id=f"override {name}")


@pytest.mark.parametrize("base, edits, field", list(fault_cases()))
def test_bad_field_is_named(tmp_path, base, edits, field):
    path = written(tmp_path, applied(base, edits))
    with pytest.raises(CaseError, match=re.escape(field)) as error:
        load_case(path)
    assert str(error.value).startswith(f"{path}: ")


@pytest.mark.parametrize("section", ["case", "detector", "signal", "background", "timing"])
def test_missing_section_is_named(tmp_path, section):
    path = written(tmp_path, without_section(REFERENCE, section))
    with pytest.raises(CaseError, match=f"{path}: {section}: missing section"):
        load_case(path)


def test_section_that_is_not_a_table_is_named(tmp_path):
    path = written(tmp_path, "background = 1\n" + without_section(REFERENCE, "background"))
    with pytest.raises(CaseError, match=f"{path}: background: must be a table"):
        load_case(path)


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = written(tmp_path, REFERENCE.replace("[timing]", "[timing"))
    with pytest.raises(CaseError, match=f"{garbled}: not valid TOML"):
        load_case(garbled)

    binary = tmp_path / "binary.toml"
    binary.write_bytes(b"\xff\xfe[case]\n")
    with pytest.raises(CaseError, match="cannot read"):
        load_case(binary)

    with pytest.raises(CaseError, match="no case file"):
        load_case(tmp_path / "absent.toml")
    with pytest.raises(CaseError, match="no case file"):
        load_case(str(tmp_path))
    with pytest.raises(CaseError, match="no case named 'nocase'"):
        load_case("nocase")
    with pytest.raises(CaseError, match="no case named"):
        load_case("no case")


# =============================================================================
# gmci case new
# =============================================================================

REFERENCE_ARGV = command("reference")


TWICE = ["--override", "c1_pf", "2", "r", "--override", "c1_pf", "3", "r"]


@pytest.mark.parametrize("argv, field", [
    (option_set(REFERENCE_ARGV, "--cdet-pf", "-0.2"),                  "detector.cdet_pf"),
    (option_set(REFERENCE_ARGV, "--rd-gohm", "large"),                 "detector.rd_gohm"),
    (option_set(REFERENCE_ARGV, "--m", "2.5"),                         "timing.m"),
    (option_set(REFERENCE_ARGV, "--m", "63"),                          "timing.m"),
    (option_set(REFERENCE_ARGV, "--mode", "lockin"),                   "case.mode"),
    (option_set(REFERENCE_ARGV, "--signal-direction", "in"),           "signal.direction"),
    (option_set(REFERENCE_ARGV, "--tau-us", "22.5", "2.5", "22.5", "3"), "timing.tau1_us to tau4_us"),
    (option_dropped(REFERENCE_ARGV, "--f-khz"),                        "timing.f_khz: missing"),
    (option_dropped(REFERENCE_ARGV, "--tau-us", 4),                    "timing: give"),
    (REFERENCE_ARGV + ["--override", "c1_pf", "2.0", ""],              "override.c1_pf.reason"),
    (REFERENCE_ARGV + ["--override", "c1_pf", "two", "r"],             "override.c1_pf.value"),
    (REFERENCE_ARGV + TWICE,                                           "override.c1_pf: given twice"),
    (REFERENCE_ARGV + ["--duty", "0.5"],                               "not both"),
])
def test_new_with_bad_field_writes_nothing(tmp_path, capsys, argv, field):
    out = tmp_path / "new" / "bad.toml"
    assert cli.main(option_set(argv, "--out", str(out))) == 2
    error = capsys.readouterr().err
    assert error.startswith("gmci: ") and field in error, error
    assert list(tmp_path.iterdir()) == []


def test_new_refuses_to_overwrite_without_force(tmp_path, capsys):
    out = tmp_path / "reference.toml"
    out.write_text("kept\n")
    argv = option_set(REFERENCE_ARGV, "--out", str(out))
    assert cli.main(argv) == 2
    assert "--force" in capsys.readouterr().err
    assert out.read_text() == "kept\n"

    assert cli.main(argv + ["--force"]) == 0
    case = load_case(out)
    assert (case.m, case.tau1) == (64, pytest.approx(22.5e-6, rel=1e-12))


def test_new_writes_options_in_a_fixed_order(tmp_path):
    # options in reverse order, with --force, must give the same file
    head, groups, at = REFERENCE_ARGV[:3], [], 3
    while at < len(REFERENCE_ARGV):
        width = {"--tau-us": 5, "--chopper": 1}.get(REFERENCE_ARGV[at], 2)
        groups.append(REFERENCE_ARGV[at:at + width])
        at += width
    groups = [group for group in groups if group[0] != "--out"]
    assert head == ["case", "new", "reference"] and len(groups) == 14

    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    assert cli.main(head + [word for group in groups for word in group]
                    + ["--out", str(first)]) == 0
    assert cli.main(head + ["--force", "--out", str(second)]
                    + [word for group in reversed(groups) for word in group]) == 0
    assert first.read_text().replace("first.toml", "second.toml") == second.read_text()


def test_new_header_names_the_command(tmp_path, monkeypatch):
    # the line holds the file's path from the project's root, never an absolute one
    monkeypatch.setattr(design, "ROOT", tmp_path)
    out = tmp_path / "cases" / "dim.toml"
    argv = ["case", "new", "dim", "--mode", "gi", "--no-chopper", "--cdet-pf", "0.5",
            "--rd-gohm", "10", "--bias-v", "0", "--signal-pa", "5", "--signal-direction", "out of",
            "--signal-shape", "sine", "--background-na", "0", "--background-direction", "into",
            "--f-khz", "5", "--duty", "1", "--dead-us", "5", "--m", "15", "--n", "4",
            "--override", "c2_pf", "0.6", "well of the dim case", "--out", str(out)]
    assert cli.main(argv) == 0
    lines = out.read_text().splitlines()
    assert "generated by gmci case new" in lines[1]
    assert lines[4] == "# " + shlex.join(["gmci", *argv[:-1], "cases/dim.toml"])

    case = load_case(out)
    assert (case.mode, case.chopper, case.m, case.signal_shape) == ("gi", False, 15, "sine")
    assert case.signal == pytest.approx(-5e-12, rel=1e-12)
    assert case.override == {"c2": (pytest.approx(0.6e-12, rel=1e-12), "well of the dim case")}


def test_timing_refusal_prints_rounded_figures(tmp_path):
    # 22.5 + 1.6 + 22.5 + 2.9 us is 49.500000000000014 in floating point
    text = applied(REFERENCE, timing(tau2_us="1.6", tau4_us="2.9"))
    with pytest.raises(CaseError, match=r"sum to 49\.5 us, not to the period 1/f = 50 us "):
        load_case(written(tmp_path, text))
