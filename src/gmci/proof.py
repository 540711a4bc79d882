# =============================================================================
# proof.py  predicted figures of a case against ngspice
# =============================================================================

import math
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gmci import netlist, spice, theory
from gmci.design import ROOT, SizingError, load_sizing, project_path
from gmci.sizing import quiet, size
from gmci.sizing_file import render
from gmci.technology import technology

TOLERANCE      = 0.10       # relative, predicted against simulated
HARMONIC_ROW   = 30.0       # dB, 2f below f
REJECTION_ROW  = 40.0       # dB at each corner of the proof
REJECTION_SHORT = 3.0       # dB that the bench may read below the prediction
HARMONIC_CYCLES = netlist.HARMONIC_CYCLES
CORNER         = ("tt", 1.8, 27.0)
BENCHES        = ("eta", "psi", "ramp", "harmonic")
SLOW_CORNER    = "ss_cold"


class ProofError(SizingError):
    pass


@dataclass(frozen=True)
class Pair:
    name: str
    predicted: float
    simulated: float
    unit: str

    @property
    def error(self):
        if self.predicted == 0:
            return math.inf
        return abs(self.simulated - self.predicted) / abs(self.predicted)

    @property
    def met(self):
        return math.isfinite(self.error) and self.error <= TOLERANCE


@dataclass(frozen=True)
class Rejection:
    """Predicted and simulated rejection at one corner. The prediction may be
    pessimistic, never more than REJECTION_SHORT optimistic."""
    corner: str
    predicted: float            # dB
    simulated: float            # dB

    @property
    def short(self):
        return self.predicted - self.simulated

    @property
    def met(self):
        return (math.isfinite(self.predicted) and math.isfinite(self.simulated)
                and self.simulated >= REJECTION_ROW and self.short <= REJECTION_SHORT)


@dataclass(frozen=True)
class Proof:
    case: str
    pairs: tuple
    harmonic_f: float           # V, predicted, in phase
    harmonic_2f: float          # V, predicted, the larger phase
    rejection_2f: float         # dB, simulated
    rejections: tuple = ()

    @property
    def harmonic_met(self):
        return self.rejection_2f >= HARMONIC_ROW

    @property
    def met(self):
        return (all(pair.met for pair in self.pairs) and self.harmonic_met
                and all(rejection.met for rejection in self.rejections))

    def report(self):
        lines = [f"{'figure':28s} {'predicted':>12s} {'simulated':>12s} {'error':>8s}"]
        for pair in self.pairs:
            verdict = "" if pair.met else "  MISS"
            lines.append(f"{pair.name + ' (' + pair.unit + ')':28s} {pair.predicted:12.5g} "
                         f"{pair.simulated:12.5g} {pair.error * 100:7.2f}%{verdict}")
        lines.append(f"{'f response, window (uV)':28s} {self.harmonic_f * 1e6:12.5g}")
        lines.append(f"{'2f response, window (uV)':28s} {self.harmonic_2f * 1e6:12.5g}")
        verdict = "" if self.harmonic_met else "  MISS"
        lines.append(f"{'2f below f, harmonic (dB)':28s} {'>= 30':>12s} "
                     f"{self.rejection_2f:12.4g}{verdict}")
        for rejection in self.rejections:
            verdict = "" if rejection.met else "  MISS"
            lines.append(f"{'rejection, ' + rejection.corner + ' (dB)':28s} "
                         f"{rejection.predicted:12.4g} {rejection.simulated:12.4g} "
                         f"{-rejection.short:+7.2f}dB{verdict}")
        lines.append(f"proof of {self.case}: {'met' if self.met else 'MISSED'}")
        return "\n".join(lines)


def window_responses(case, eta, c2, amplitude):
    """f and 2f responses of a 16-cycle sweep to the harmonic bench's sine, which
    starts at phase 0 with the first tau1: the imaginary part of the base gain
    at f, and the larger part at 2f for phases 0 and 90 degrees (GMCI thesis,
    equation 2.32)."""
    timing = theory.Timing(case.tau1, case.tau2, case.tau3, case.tau4, HARMONIC_CYCLES)
    omega = 2 * math.pi * case.f
    scale = eta * abs(amplitude) / c2
    at_f = complex(theory.gmci_gain(omega, timing))
    at_2f = complex(theory.gmci_gain(2 * omega, timing))
    return scale * abs(at_f.imag), scale * max(abs(at_2f.imag), abs(at_2f.real))


def fitted_ramp(folder):
    """Figures of the ramp bench's post script on one run folder."""
    script = ROOT / "benches" / "ramp_fit.py"
    done = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise ProofError(f"ramp: {script.name} failed: {(done.stdout + done.stderr).strip()}")
    return spice.parse_figures(done.stdout)


def _figure(figures, bench, name):
    found = [value for key, value in figures if key == name]
    if len(found) != 1 or not math.isfinite(found[0]):
        raise ProofError(f"{bench}: figure '{name}' printed {found!r}, one finite value expected")
    return found[0]


def _render(case, opamp, pixel, tech, folder):
    path = folder / "sizing.toml"
    source = project_path(case.source)
    path.write_text(render(case, source, opamp, pixel, tech, f"gmci prove {source}"))
    sized = load_sizing(path)
    header = f"Generated by 'gmci prove {case.name}' for the proof"
    cells = []
    for cell in netlist.CELLS:
        target = folder / f"{cell}.spice"
        target.write_text(netlist.render_cell(cell, sized, header))
        cells.append(target)
    return sized, header, cells


def psi_at(case, corner, tech=None):
    """The psi bench of a sized case at one sign-off corner: its PSI gain and its
    rejection against the predictions, and the output's least and greatest
    levels over the sweeps."""
    tech = tech or technology()
    settings = tech.corners[corner]
    opamp, pixel = size(case, tech)
    with tempfile.TemporaryDirectory(prefix="gmci_proof_") as scratch:
        sized, header, cells = _render(case, opamp, pixel, tech, Path(scratch))
        deck = spice.compose(netlist.render_bench("psi", sized, header), settings["process"],
                             settings["vdd"], settings["temp"], include=cells,
                             res=settings["rescap"], cap=settings["rescap"])
        figures = spice.run(deck)
    gain = Pair("PSI gain", pixel.figures[f"psi_gain_uv_per_e_{corner}"],
                _figure(figures, "psi", "gain_uv_per_e"), "uV/e")
    rejection = Rejection(corner, pixel.figures[f"rejection_db_{corner}"],
                          _figure(figures, "psi", "rejection_measured_db"))
    return (gain, _figure(figures, "psi", "out_min_v"), _figure(figures, "psi", "out_max_v"),
            rejection)


def prove(case, tech=None, keep=None, report=None):
    """Sizes a case in a temporary folder, runs its eta, psi, ramp and harmonic
    benches on the schematic at tt and its psi bench at the slow corner, and
    holds the predictions to them."""
    report = report or quiet
    tech = tech or technology(report)
    opamp, pixel = size(case, tech, report)
    slow = tech.corners[SLOW_CORNER]
    with tempfile.TemporaryDirectory(prefix="gmci_proof_") as scratch:
        folder = Path(keep or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        sized, header, cells = _render(case, opamp, pixel, tech, folder)
        # the slow corner's psi run first, so the two longest runs overlap
        decks = {f"psi_{SLOW_CORNER}": spice.compose(
            netlist.render_bench("psi", sized, header), slow["process"], slow["vdd"],
            slow["temp"], include=cells, res=slow["rescap"], cap=slow["rescap"])}
        decks.update({name: spice.compose(netlist.render_bench(name, sized, header), *CORNER,
                                          include=cells) for name in BENCHES})

        def run(item):
            name, deck = item
            started = time.monotonic()
            found = spice.run(deck, keep=folder / name)
            bench, _, corner = name.partition("_")
            report(f"bench: {bench} at {corner or CORNER[0]} run in "
                   f"{time.monotonic() - started:.0f} s")
            return found

        # at most two ngspice processes at once
        report(f"benches: {', '.join(BENCHES)} at {CORNER[0]} and psi at {SLOW_CORNER}, "
               f"two at a time")
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = dict(zip(decks, pool.map(run, decks.items())))
        runs["ramp"] = runs["ramp"] + fitted_ramp(folder / "ramp")

    figures = pixel.figures
    amplitude = netlist.harmonic_amplitude(sized["case"], sized["predicted"])
    f_response, f2_response = window_responses(case, figures["eta"] * figures["signal_kept"],
                                               pixel.c2, amplitude)
    pairs = (
        Pair("eta", figures["eta_bench"], _figure(runs["eta"], "eta", "eta"), ""),
        Pair("PSI gain", figures["psi_gain_uv_per_e"],
             _figure(runs["psi"], "psi", "gain_uv_per_e"), "uV/e"),
        Pair("one-sided swing", figures["swing_v"],
             _figure(runs["ramp"], "ramp", "swing_v"), "V"),
        Pair("f response, harmonic", f_response * 1e3,
             _figure(runs["harmonic"], "harmonic", "f_uv") * 1e-3, "mV"),
    )
    rejections = (
        Rejection("tt", figures["rejection_db_tt"], _figure(runs["psi"], "psi", "rejection_db")),
        Rejection(SLOW_CORNER, figures[f"rejection_db_{SLOW_CORNER}"],
                  _figure(runs[f"psi_{SLOW_CORNER}"], "psi", "rejection_db")),
    )
    return Proof(case.name, pairs, f_response, f2_response,
                 _figure(runs["harmonic"], "harmonic", "rejection_2f_db"), rejections)
