# =============================================================================
# cases.py  detector and background cases
# =============================================================================

import argparse
import json
import math
import re
import shlex
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gmci import design

CASES = Path("tests") / "cases"
NAME = re.compile(r"^[A-Za-z0-9_-]+$")
BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")

# Relative tolerance on tau1 + tau2 + tau3 + tau4 = 1/f, and on tau1 = tau3 in PSI
TOLERANCE = 1e-6

MODES = ("psi", "gi")
SHAPES = ("square", "sine")

# Direction of a current at node in: "into" charges node in, "out of" discharges it
DIRECTIONS = ("into", "out of")

TAU_KEYS = ("tau1_us", "tau2_us", "tau3_us", "tau4_us")
DUTY_KEYS = ("duty", "dead_us")

SECTIONS = {
    "case":       ("name", "mode", "chopper"),
    "detector":   ("cdet_pf", "rd_gohm", "bias_v"),
    "signal":     ("current_pa", "direction", "shape"),
    "background": ("current_na", "direction"),
    "timing":     ("f_khz",) + TAU_KEYS + DUTY_KEYS + ("m", "n"),
    "override":   (),
}

# Sizes that a case may pin: file key -> (name in Case.override, file units per SI unit)
OVERRIDES = {
    "c1_pf":    ("c1",    1e12),
    "c2_pf":    ("c2",    1e12),
    "cc_pf":    ("cc",    1e12),
    "cp_ff":    ("cp",    1e15),
    "vref_v":   ("vref",  1.0),
    "ibias_ua": ("ibias", 1e6),
}


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    mode: str
    chopper: bool
    cdet: float
    rd: float
    bias: float
    signal: float
    signal_shape: str
    background: float
    f: float
    tau1: float
    tau2: float
    tau3: float
    tau4: float
    m: int
    n: int
    override: dict
    source: Path

    @property
    def tau(self):
        return self.tau1 + self.tau2 + self.tau3 + self.tau4


# =============================================================================
# Reading
# =============================================================================

class _Fields:
    """Typed access to the tables of one case file; every failure names its field."""

    def __init__(self, data, source):
        self.data = data
        self.source = source

    def fail(self, field, text):
        raise CaseError(f"{self.source}: {field}: {text}")

    def has(self, section, key):
        return key in self.data[section]

    def get(self, section, key):
        if key not in self.data[section]:
            self.fail(f"{section}.{key}", "missing")
        return self.data[section][key]

    def number(self, section, key, positive=False):
        value = self.get(section, key)
        field = f"{section}.{key}"
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(field, f"must be a number, got {value!r}")
        if not math.isfinite(value):
            self.fail(field, f"must be finite, got {value!r}")
        if value < 0:
            self.fail(field, f"must not be negative, got {value!r}")
        if positive and value == 0:
            self.fail(field, f"must be positive, got {value!r}")
        return float(value)

    def whole(self, section, key):
        value = self.get(section, key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            self.fail(f"{section}.{key}", f"must be a whole number of at least 1, got {value!r}")
        return value

    def word(self, section, key, allowed):
        value = self.get(section, key)
        if value not in allowed:
            choices = " or ".join(f'"{word}"' for word in allowed)
            self.fail(f"{section}.{key}", f"must be {choices}, got {value!r}")
        return value

    def current(self, section, key, units):
        size = self.number(section, key) / units
        direction = self.word(section, "direction", DIRECTIONS)
        return -size if direction == "out of" and size else size

    def flag(self, section, key):
        value = self.get(section, key)
        if not isinstance(value, bool):
            self.fail(f"{section}.{key}", f"must be true or false, got {value!r}")
        return value


def _layout(fields):
    data = fields.data
    for section, value in data.items():
        if section not in SECTIONS:
            fields.fail(section, "unknown section")
        if not isinstance(value, dict):
            fields.fail(section, "must be a table")
    for section, keys in SECTIONS.items():
        if section == "override":
            continue
        if section not in data:
            fields.fail(section, "missing section")
        for key in data[section]:
            if key not in keys:
                fields.fail(f"{section}.{key}", "unknown key")


def _timing(fields, mode, chopper):
    f = fields.number("timing", "f_khz", positive=True) * 1e3
    period = 1 / f
    taus = [key for key in TAU_KEYS if fields.has("timing", key)]
    duty = [key for key in DUTY_KEYS if fields.has("timing", key)]

    # form
    if taus and duty:
        fields.fail(f"timing.{duty[0]}, timing.{taus[0]}",
                    "give tau1_us to tau4_us or duty and dead_us, not both")
    if not taus and not duty:
        fields.fail("timing", "give tau1_us, tau2_us, tau3_us and tau4_us, or duty and dead_us")

    if taus:
        tau1, tau2, tau3, tau4 = (fields.number("timing", key) / 1e6 for key in TAU_KEYS)
        for key, value, phase in (("tau2_us", tau2, "C1 is dumped into C2"),
                                  ("tau4_us", tau4, "C1 is reset")):
            if value == 0:
                fields.fail(f"timing.{key}", f"must be positive, because {phase} in it")
        total = tau1 + tau2 + tau3 + tau4
        if abs(total - period) > TOLERANCE * period:
            fields.fail("timing.tau1_us to tau4_us",
                        f"sum to {total * 1e6:.7g} us, not to the period 1/f = {period * 1e6:.7g} us "
                        f"(relative tolerance {TOLERANCE:g})")
        names = "timing.tau1_us, timing.tau3_us"
    else:
        share = fields.number("timing", "duty")
        if share > 1:
            fields.fail("timing.duty", f"must lie between 0 and 1, got {share!r}")
        dead = fields.number("timing", "dead_us") / 1e6
        if dead == 0:
            fields.fail("timing.dead_us",
                        "must be positive, because C1 is dumped and reset in the dead times")
        if 2 * dead >= period:
            fields.fail("timing.dead_us", f"{dead * 1e6:.7g} us is not less than half the "
                                          f"period ({period * 0.5e6:.7g} us)")
        window = period - 2 * dead
        tau1, tau2, tau3, tau4 = share * window, dead, (1 - share) * window, dead
        names = "timing.duty"

    # mode
    if tau1 == 0 and tau3 == 0:
        fields.fail(names, "tau1 and tau3 are both zero, so nothing is integrated")
    if mode == "psi" and abs(tau1 - tau3) > TOLERANCE * period:
        fields.fail(names, "tau1 must equal tau3 in psi mode")
    if mode == "gi" and tau1 != 0 and tau3 != 0:
        fields.fail(names, "tau1 or tau3 must be zero in gi mode")

    # cycles
    m = fields.whole("timing", "m")
    n = fields.whole("timing", "n")
    if chopper and m % 2:
        fields.fail("timing.m", f"must be even with the chopper, got {m}; the chopper "
                                "cancels the offset pump over pairs of cycles")
    return f, tau1, tau2, tau3, tau4, m, n


def _override(fields):
    pinned = {}
    for key, entry in fields.data.get("override", {}).items():
        field = f"override.{key}"
        if key not in OVERRIDES:
            fields.fail(field, f"unknown key, expected one of {', '.join(OVERRIDES)}")
        if not isinstance(entry, dict):
            fields.fail(field, 'must be a table { value = NUMBER, reason = "TEXT" }')
        for part in entry:
            if part not in ("value", "reason"):
                fields.fail(f"{field}.{part}", "unknown key")
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            fields.fail(f"{field}.value", f"must be a positive number, got {value!r}")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            fields.fail(f"{field}.reason", "must give the reason for the pinned value")
        name, units = OVERRIDES[key]
        pinned[name] = (value / units, reason.strip())
    return pinned


def parse_case(text, source):
    """A validated Case from the text of a case file; source names it in errors."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{source}: not valid TOML: {error}") from None
    fields = _Fields(data, source)
    _layout(fields)

    name = fields.get("case", "name")
    if not isinstance(name, str) or not NAME.match(name):
        fields.fail("case.name", f"must be letters, digits, _ or -, got {name!r}")
    mode = fields.word("case", "mode", MODES)
    chopper = fields.flag("case", "chopper")

    cdet = fields.number("detector", "cdet_pf", positive=True) / 1e12
    rd = fields.number("detector", "rd_gohm", positive=True) * 1e9
    bias = fields.number("detector", "bias_v")

    signal = fields.current("signal", "current_pa", 1e12)
    shape = fields.word("signal", "shape", SHAPES)
    background = fields.current("background", "current_na", 1e9)

    f, tau1, tau2, tau3, tau4, m, n = _timing(fields, mode, chopper)
    return Case(name, mode, chopper, cdet, rd, bias, signal, shape, background,
                f, tau1, tau2, tau3, tau4, m, n, _override(fields), Path(source))


def load_case(case):
    if isinstance(case, Path) or "/" in case or case.endswith(".toml"):
        path = Path(case)
        if not path.is_file():
            raise CaseError(f"{path}: no case file")
    else:
        path = design.ROOT / CASES / f"{case}.toml"
        if not NAME.match(case) or not path.is_file():
            raise CaseError(f"no case named {case!r} ({design.ROOT / CASES} holds no {case}.toml)")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: cannot read the case file ({error})") from None
    return parse_case(text, path)


# =============================================================================
# Writing: gmci case new
# =============================================================================

#    option                     section       key           kind      help
OPTIONS = (
    ("--mode",                  "case",       "mode",       "word",   "psi (tau1 = tau3) or gi (tau1 or tau3 zero)"),
    ("--chopper",               "case",       "chopper",    "flag",   "chopper-stabilised op-amp, m even"),
    ("--cdet-pf",               "detector",   "cdet_pf",    "number", "detector capacitance, pF"),
    ("--rd-gohm",               "detector",   "rd_gohm",    "number", "detector shunt resistance, Gohm"),
    ("--bias-v",                "detector",   "bias_v",     "number", "detector bias, V of vsub above vref"),
    ("--signal-pa",             "signal",     "current_pa", "number", "signal amplitude, pA"),
    ("--signal-direction",      "signal",     "direction",  "word",   'signal current "into" or "out of" node in'),
    ("--signal-shape",          "signal",     "shape",      "word",   "square or sine"),
    ("--background-na",         "background", "current_na", "number", "DC background current, nA"),
    ("--background-direction",  "background", "direction",  "word",   'background current "into" or "out of" node in'),
    ("--f-khz",                 "timing",     "f_khz",      "number", "modulation frequency, kHz"),
    ("--tau-us",                "timing",     TAU_KEYS,     "taus",   "tau1 to tau4, us (or --duty and --dead-us)"),
    ("--duty",                  "timing",     "duty",       "number", "tau1 / (tau1 + tau3) (or --tau-us)"),
    ("--dead-us",               "timing",     "dead_us",    "number", "tau2 = tau4, us (or --tau-us)"),
    ("--m",                     "timing",     "m",          "number", "cycles per sweep"),
    ("--n",                     "timing",     "n",          "number", "sweeps"),
)


def add_case_parser(sub):
    case = sub.add_parser("case", help="write detector and background cases")
    actions = case.add_subparsers(dest="action", required=True)
    new = actions.add_parser("new", help="write a case file from options", allow_abbrev=False)
    new.add_argument("name", help="case name, also the default file name")
    for option, _, _, kind, text in OPTIONS:
        if kind == "flag":
            new.add_argument(option, action=argparse.BooleanOptionalAction, help=text)
        elif kind == "taus":
            new.add_argument(option, nargs=4, metavar=("T1", "T2", "T3", "T4"), help=text)
        else:
            new.add_argument(option, help=text)
    new.add_argument("--override", nargs=3, action="append", default=[],
                     metavar=("KEY", "VALUE", "REASON"),
                     help=f"pin a size with its reason, KEY one of {', '.join(OVERRIDES)}")
    new.add_argument("--out", help="file to write, ./NAME.toml by default")
    new.add_argument("--force", action="store_true", help="overwrite an existing file")
    new.set_defaults(func=cmd_case_new)


def _given(args, option):
    return getattr(args, option[2:].replace("-", "_"))


def _literal(token):
    """A TOML number where the token reads as one, else a TOML string for the check to name."""
    for kind in (int, float):
        try:
            return repr(kind(token))
        except ValueError:
            pass
    return json.dumps(token)


def command_line(args):
    """The gmci command that writes this case again, with the options in a fixed order."""
    words = ["gmci", "case", "new", args.name]
    for option, _, _, kind, _ in OPTIONS:
        value = _given(args, option)
        if value is None:
            continue
        if kind == "flag":
            words.append(option if value else "--no-" + option[2:])
        elif kind == "taus":
            words += [option, *value]
        else:
            words += [option, value]
    for entry in args.override:
        words += ["--override", *entry]
    # the project's root is the folder that the line is rerun in
    if args.out is not None:
        words += ["--out", design.project_path(args.out)]
    return shlex.join(words)


def render_case(args, path):
    tables = {section: [] for section in SECTIONS}
    tables["case"].append(("name", json.dumps(args.name)))
    for option, section, key, kind, _ in OPTIONS:
        value = _given(args, option)
        if value is None:
            continue
        if kind == "flag":
            tables[section].append((key, "true" if value else "false"))
        elif kind == "taus":
            tables[section] += [(tau, _literal(token)) for tau, token in zip(key, value)]
        elif kind == "word":
            tables[section].append((key, json.dumps(value)))
        else:
            tables[section].append((key, _literal(value)))

    seen = set()
    for key, value, reason in args.override:
        if key in seen:
            raise CaseError(f"{path} (not written): override.{key}: given twice")
        seen.add(key)
        name = key if BARE_KEY.match(key) else json.dumps(key)
        tables["override"].append((name, f"{{ value = {_literal(value)}, reason = {json.dumps(reason)} }}"))

    lines = [
        "# " + "=" * 77,
        f"# {path.name}  detector case, generated by gmci case new",
        "# " + "=" * 77,
        "# Change it by rerunning the line below with new options and --force added.",
        "# " + command_line(args),
    ]
    for section, entries in tables.items():
        if not entries:
            continue
        width = max(len(key) for key, _ in entries)
        lines += ["", f"[{section}]"]
        lines += [f"{key.ljust(width)} = {value}" for key, value in entries]
    return "\n".join(lines) + "\n"


def cmd_case_new(args):
    path = Path(args.out if args.out is not None else f"{args.name}.toml")
    text = render_case(args, path)
    parse_case(text, f"{path} (not written)")

    if path.exists() and not args.force:
        raise CaseError(f"{path}: already exists; add --force to overwrite it")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w" if args.force else "x", encoding="utf-8", newline="\n") as file:
            file.write(text)
    except OSError as error:
        raise CaseError(f"{path}: cannot write the case file ({error})") from None
    print(path)
