# =============================================================================
# convergence.py  bench figures against ten times tighter numerics
# =============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = (ROOT / "signoff" / "gmci_pixel.limits.toml", ROOT / "signoff" / "gmci_cells.toml")
POST = {"ramp": ROOT / "benches" / "ramp_fit.py"}
DEFAULTS = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14}
FACTOR = 10
DB_MOVE = 1.0
MARGIN_SHARE = 0.2

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?$", re.I)
OPTION = re.compile(r"^(\s*\.options?\s+)(.*)$", re.I)
TRAN = re.compile(r"^(\s*\.?tran\s+)(.*)$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class StudyError(ValueError):
    pass


# =============================================================================
# Tighter numerics
# =============================================================================

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise StudyError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def tighter_options(body):
    """An .option line's words with reltol, abstol, vntol and chgtol divided by
    ten, each from its default where the deck leaves it out."""
    words = re.sub(r"\s*=\s*", "=", body).split()
    found = {}
    kept = []
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() in DEFAULTS:
            found[key.lower()] = spice_number(value)
        else:
            kept.append(word)
    settings = {key: found.get(key, default) / FACTOR for key, default in DEFAULTS.items()}
    return " ".join(kept + [f"{key}={value:.3g}" for key, value in settings.items()])


def tighter_tran(body):
    """A tran line's words with its maximum step divided by ten; where it has
    none, ngspice's own, the lesser of tstep and (tstop - tstart) / 50."""
    words = body.split()
    if len(words) < 2:
        raise StudyError(f"tran without a stop time: tran {body}")
    step = spice_number(words[0])
    if len(words) >= 4:
        largest = spice_number(words[3])
    elif words[1].startswith("$"):
        raise StudyError(f"tran with a stop time of {words[1]} and no maximum step")
    else:
        start = spice_number(words[2]) if len(words) > 2 else 0.0
        largest = min(step, (spice_number(words[1]) - start) / 50)
    start = words[2] if len(words) > 2 else "0"
    return " ".join([words[0], words[1], start, f"{largest / FACTOR:.4g}", *words[4:]])


def tighten(deck):
    """The deck with every .option and tran line made ten times tighter."""
    lines, options, trans = [], 0, 0
    for line in deck.splitlines():
        option, tran = OPTION.match(line), TRAN.match(line)
        if option and re.search(r"(?i)\b(reltol|abstol|vntol|chgtol|gmin)\b", option.group(2)):
            line = option.group(1) + tighter_options(option.group(2))
            options += 1
        elif tran:
            line = tran.group(1) + tighter_tran(tran.group(2))
            trans += 1
        lines.append(line)
    if options == 0:
        raise StudyError("the deck states no numerics on an .option line")
    if trans == 0:
        raise StudyError("the deck has no tran line")
    return "\n".join(lines) + "\n"


# =============================================================================
# Limits and verdicts
# =============================================================================

def limits(paths=LIMITS):
    """figure -> (least, greatest) of every row that names it."""
    found = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[row["figure"]] = (row.get("min"), row.get("max"))
    return found


def margin(value, bounds):
    least, greatest = bounds
    sides = []
    if least is not None:
        sides.append(value - least)
    if greatest is not None:
        sides.append(greatest - value)
    if not sides:
        raise StudyError("a row without a bound")
    return min(sides)


def allowed(name, tight, bounds):
    """How far the figure may move: 1 dB for a figure in dB, or a fifth of its
    margin at the tighter settings, whichever is larger."""
    share = MARGIN_SHARE * margin(tight, bounds)
    return max(DB_MOVE, share) if name.endswith("_db") else share


def verdict(name, base, tight, bounds):
    if not (math.isfinite(base) and math.isfinite(tight)):
        return "undecided"
    if margin(tight, bounds) <= 0:
        return "missed at the tighter settings"
    return "kept" if abs(base - tight) < allowed(name, tight, bounds) else "moved"


# =============================================================================
# Runs
# =============================================================================

def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"unparsed figure line: {line.strip()}") from None
    return figures


def run(folder, bench):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?i)\berror\b|timestep too small", log):
        raise StudyError(f"{folder}: ngspice failed, see run.log")
    figures = parse(done.stdout)
    if bench in POST:
        post = subprocess.run([sys.executable, str(POST[bench]), str(folder)],
                              capture_output=True, text=True)
        if post.returncode != 0:
            raise StudyError(f"{folder}: {POST[bench].name}: {post.stdout.strip()}")
        figures |= parse(post.stdout)
    return figures


def prepare(runs, out, bench, corner):
    source = runs / bench / corner
    spiceinit = runs.parent / "spice" / ".spiceinit"
    for path in (source / "run.sp", source / "cells.spice", spiceinit):
        if not path.is_file():
            raise StudyError(f"{path}: missing; run signoff first")
    folders = {}
    for kind in ("base", "tight"):
        folder = out / bench / corner / kind
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(source / "cells.spice", folder)
        shutil.copy(spiceinit, folder)
        deck = (source / "run.sp").read_text()
        (folder / "run.sp").write_text(tighten(deck) if kind == "tight" else deck)
        folders[kind] = folder
    return folders


def study(runs, out, pairs, jobs):
    bounds = limits()
    work = []
    for pair in pairs:
        bench, _, corner = pair.partition(":")
        if not corner:
            raise StudyError(f"{pair}: give BENCH:CORNER")
        folders = prepare(runs, out, bench, corner)
        work += [(bench, corner, kind, folder) for kind, folder in folders.items()]

    # one thread per ngspice run
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run(item[3], item[0]), work))
    figures = {(bench, corner, kind): found
               for (bench, corner, kind, _), found in zip(work, results)}

    rows = []
    for pair in pairs:
        bench, _, corner = pair.partition(":")
        base, tight = figures[(bench, corner, "base")], figures[(bench, corner, "tight")]
        for figure, limit in bounds.items():
            group, _, name = figure.partition(".")
            if group != bench:
                continue
            if name not in base or name not in tight:
                raise StudyError(f"{bench} at {corner}: figure {name} was not printed")
            rows.append((bench, corner, name, base[name], tight[name],
                         allowed(name, tight[name], limit),
                         verdict(name, base[name], tight[name], limit)))
    return rows


def table(rows):
    lines = ["| bench | corner | figure | as set | ten times tighter | move | allowed | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, corner, name, base, tight, limit, word in rows:
        lines.append(f"| {bench} | {corner} | {name} | {base:.6g} | {tight:.6g} | "
                     f"{abs(base - tight):.3g} | {limit:.3g} | {word} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench figures against ten times tighter numerics")
    parser.add_argument("pairs", nargs="+", help="BENCH:CORNER, as signoff named the run folder")
    parser.add_argument("--runs", default="build/signoff/gmci_pixel/spec",
                        help="signoff's run folders")
    parser.add_argument("--out", default="build/study/convergence")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        rows = study(ROOT / args.runs, ROOT / args.out, args.pairs, args.jobs)
    except StudyError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
