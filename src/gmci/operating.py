# =============================================================================
# operating.py  ngspice runs of switches and op-amp for the sizing
# =============================================================================

import math
import tempfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from gmci import gmid, spice

TNOM          = 27.0
SWITCH_LENGTH = 0.15        # um
SWITCH_WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)    # um, one finger each
VREF_AXIS     = (0.40, 0.90, 0.01)                     # V, start, stop, step
PROBE         = 1e-3        # V across the switch, well inside its linear range
GBW_BAND      = (3e4, 3e5)  # Hz, where the open loop falls as 1/f
SPREAD_COUNT  = 64          # mismatch instances of each switch width
SPREAD_SIGMA  = 3.5         # weak switch: mean plus this many sigma of log R
SEED          = 1


def _diffusion(width):
    area = f"{width * 0.145:.4g}"
    perimeter = f"{width + 0.29:.4g}"
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def _vref_axis():
    start, stop, step = VREF_AXIS
    return np.round(np.arange(start, stop + step / 2, step), 6)


# =============================================================================
# Switches
# =============================================================================

@lru_cache(maxsize=None)
def _switch_table(process, vdd, temp):
    """On-resistance of each width against the level of its source, gate at vdd
    and body at vss, so the body effect at vref is in it."""
    lines = ["switch resistance", "Vg g 0 {vdd}", "Vs s 0 0.6"]
    for index, width in enumerate(SWITCH_WIDTHS):
        lines += [f"Vd{index} d{index} s {PROBE}",
                  f"Xs{index} d{index} g s 0 sky130_fd_pr__nfet_01v8 w={width} "
                  f"l={SWITCH_LENGTH} {_diffusion(width)}"]
    start, stop, step = VREF_AXIS
    currents = " ".join(f"i(Vd{index})" for index in range(len(SWITCH_WIDTHS)))
    lines += [".option gmin=1e-15", ".control", f"dc Vs {start} {stop} {step}",
              f"wrdata switch.txt {currents}", ".endc", ".end"]
    deck = spice.compose("\n".join(lines), process, vdd, temp)
    with tempfile.TemporaryDirectory(prefix="gmci_switch_") as folder:
        spice.run(deck, keep=folder)
        data = np.loadtxt(Path(folder) / "switch.txt", ndmin=2)
    levels = _vref_axis()
    if data.shape != (len(levels), 2 * len(SWITCH_WIDTHS)) or not np.allclose(
            data[:, 0], levels, atol=1e-6):
        raise spice.SpiceError(f"switch table at {process} {vdd} V {temp} C: "
                               f"{data.shape} points, not {len(levels)} by {len(SWITCH_WIDTHS)}")
    currents = -data[:, 1::2]
    if np.any(currents <= 0):
        raise spice.SpiceError(f"switch table at {process} {vdd} V {temp} C: a switch "
                               "conducts no current")
    return PROBE / currents


def switch_resistance(settings, width, vref):
    """Closed switch of one of SWITCH_WIDTHS with its source at vref, in ohm."""
    if width not in SWITCH_WIDTHS:
        raise ValueError(f"switch width {width} um is not one of {SWITCH_WIDTHS}")
    levels = _vref_axis()
    if not levels[0] <= vref <= levels[-1]:
        raise ValueError(f"vref {vref} V is outside {levels[0]} to {levels[-1]} V")
    table = _switch_table(settings["process"], settings["vdd"], settings["temp"])
    column = table[:, SWITCH_WIDTHS.index(width)]
    # the resistance rises steeply near cutoff, so interpolate its logarithm
    return float(np.exp(np.interp(vref, levels, np.log(column))))


def _spread_deck(process, vdd, temp, vref):
    lines = ["switch mismatch", "Vg g 0 {vdd}", f"Vs s 0 {vref:.4f}"]
    probes = []
    for index, width in enumerate(SWITCH_WIDTHS):
        for sample in range(SPREAD_COUNT):
            name = f"{index}_{sample}"
            lines += [f"Vd{name} d{name} s {PROBE}",
                      f"Xs{name} d{name} g s 0 sky130_fd_pr__nfet_01v8 w={width} "
                      f"l={SWITCH_LENGTH} {_diffusion(width)}"]
            probes.append(f"i(Vd{name})")
    lines += [f".option seed={SEED} gmin=1e-15", ".control",
              f"dc Vs {vref:.4f} {vref:.4f} 0.01", f"wrdata spread.txt {' '.join(probes)}",
              ".endc", ".end"]
    return spice.compose("\n".join(lines), f"{process}_mm", vdd, temp)


@lru_cache(maxsize=None)
def _spread_table(process, vdd, temp, vref):
    """Mean and sigma of log R of each switch width over SPREAD_COUNT mismatch
    instances, cached beside the gm/ID tables."""
    deck = _spread_deck(process, vdd, temp, vref)
    key = gmid.cache_key(deck)
    target = gmid.table_dir() / f"switch_spread_{process}_{vdd}_{temp}_{vref:.4f}.npz"
    if gmid.cached(target, key):
        with np.load(target) as stored:
            return stored["mean"], stored["sigma"]
    with tempfile.TemporaryDirectory(prefix="gmci_spread_") as folder:
        spice.run(deck, keep=folder)
        data = np.loadtxt(Path(folder) / "spread.txt", ndmin=2)
    if data.shape != (1, 2 * len(SWITCH_WIDTHS) * SPREAD_COUNT):
        raise spice.SpiceError(f"switch spread at {process} {vdd} V {temp} C: {data.shape} values")
    currents = -data[0, 1::2].reshape(len(SWITCH_WIDTHS), SPREAD_COUNT)
    if np.any(currents <= 0):
        raise spice.SpiceError(f"switch spread at {process} {vdd} V {temp} C: a switch "
                               "conducts no current")
    logs = np.log(PROBE / currents)
    mean, sigma = logs.mean(axis=1), logs.std(axis=1, ddof=1)
    target.parent.mkdir(parents=True, exist_ok=True)
    np.savez(target, key=key, mean=mean, sigma=sigma)
    return mean, sigma


def weak_switch_resistance(settings, width, vref):
    """A switch of one of SWITCH_WIDTHS, exp(mean + SPREAD_SIGMA sigma) of log R
    under mismatch, in ohm."""
    if width not in SWITCH_WIDTHS:
        raise ValueError(f"switch width {width} um is not one of {SWITCH_WIDTHS}")
    mean, sigma = _spread_table(settings["process"], settings["vdd"], settings["temp"],
                                round(vref, 4))
    index = SWITCH_WIDTHS.index(width)
    return float(np.exp(mean[index] + SPREAD_SIGMA * sigma[index]))


# =============================================================================
# Op-amp
# =============================================================================

def opamp_response(netlist, settings, vref, ibias, load):
    """DC gain and unity-gain frequency of the op-amp, open loop at vref with the
    bias current of the corner and a load at out. The gain-bandwidth is read
    where the loop falls as 1/f, below the second pole."""
    return _response(netlist, settings["process"], settings["vdd"], settings["temp"],
                     settings["rescap"], vref, ibias, load)


# the sizing asks for the same runs again when a case is sized twice
@lru_cache(maxsize=256)
def _response(netlist, process, vdd, temp, rescap, vref, ibias, load):
    deck = "\n".join([
        "op-amp open loop",
        "Vdd vdd 0 {vdd}", f"Vref ref 0 {vref}", "Vch ch 0 0",
        f"Iib vdd ib {ibias}",
        "Xop ref inn out ib ch vdd 0 gmci_opamp",
        # DC feedback through 1 GH, which the pA of inn's leakage at 125 C cannot
        # pull off the operating point as a large resistor would
        "Lf out inn 1e9", "Cf inn drive 1", f"Vac drive 0 dc {vref} ac 1",
        f"Cl out 0 {load}",
        netlist,
        ".option gmin=1e-15",
        ".control", "ac dec 20 1 1e7", "wrdata response.txt v(out)", ".endc", ".end"])
    composed = spice.compose(deck, process, vdd, temp, res=rescap, cap=rescap)
    with tempfile.TemporaryDirectory(prefix="gmci_opamp_") as folder:
        spice.run(composed, keep=folder)
        data = np.loadtxt(Path(folder) / "response.txt", ndmin=2)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise spice.SpiceError(f"op-amp response: {data.shape} points")
    frequency, gain = data[:, 0], np.hypot(data[:, 1], data[:, 2])
    band = (frequency >= GBW_BAND[0]) & (frequency <= GBW_BAND[1])
    if not band.any() or not np.all(np.isfinite(gain)):
        raise spice.SpiceError("op-amp response: no points where the loop falls as 1/f")
    a0 = float(gain[0])
    gbw = float(np.median(gain[band] * frequency[band]))
    if a0 <= 1 or gbw <= 0:
        raise spice.SpiceError(f"op-amp response: gain {a0:.3g} and GBW {gbw:.3g} Hz")
    return a0, gbw


# =============================================================================
# Output transfer
# =============================================================================

TRANSFER_STEP   = 0.5e-3    # V of the swept source
TRANSFER_BEYOND = 2.0       # V past each rail for an output that followed the source


def output_transfer(netlist, settings, vref, ibias):
    """Static output and vm - vref of the op-amp in an inverting loop of two
    1 Gohm resistors, from below the low rail to above VDD, ordered from the
    low rail up. Past a rail vm follows the source, as it follows the input
    charge in the ramp bench."""
    out, vm = _transfer(netlist, settings["process"], settings["vdd"], settings["temp"],
                        settings["rescap"], vref, ibias)
    return out.copy(), vm.copy()


def _transfer_axis(vdd, vref):
    # the output follows 2 vref - source while the loop holds
    low = math.floor((2 * vref - vdd - TRANSFER_BEYOND) / TRANSFER_STEP)
    high = math.ceil((2 * vref + TRANSFER_BEYOND) / TRANSFER_STEP)
    return low * TRANSFER_STEP, high * TRANSFER_STEP, high - low + 1


@lru_cache(maxsize=64)
def _transfer(netlist, process, vdd, temp, rescap, vref, ibias):
    start, stop, count = _transfer_axis(vdd, vref)
    deck = "\n".join([
        "op-amp output transfer",
        "Vdd vdd 0 {vdd}", f"Vref ref 0 {vref}", "Vch ch 0 0",
        f"Iib vdd ib {ibias}",
        "Xop ref inn out ib ch vdd 0 gmci_opamp",
        "Rf out inn 1e9", "Rs source inn 1e9", f"Vsource source 0 {vref}",
        netlist,
        ".option gmin=1e-15",
        # half a step past the end, because the sum of the steps can fall short of it
        ".control", f"dc Vsource {start:.4f} {stop + TRANSFER_STEP / 2:.5f} {TRANSFER_STEP}",
        "wrdata transfer.txt v(out) v(inn)", ".endc", ".end"])
    composed = spice.compose(deck, process, vdd, temp, res=rescap, cap=rescap)
    with tempfile.TemporaryDirectory(prefix="gmci_transfer_") as folder:
        spice.run(composed, keep=folder)
        try:
            data = np.loadtxt(Path(folder) / "transfer.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise spice.SpiceError(f"output transfer at {process} {vdd} V {temp} C: "
                                   f"{error}") from None
    if data.shape != (count, 4) or not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"output transfer at {process} {vdd} V {temp} C: "
                               f"{data.shape} values, not {count} finite rows of 4")
    source = np.linspace(start, stop, count)
    if not np.allclose(data[:, 0], source, atol=TRANSFER_STEP / 10):
        raise spice.SpiceError(f"output transfer at {process} {vdd} V {temp} C: the source "
                               f"does not run from {start:.4f} to {stop:.4f} V")

    # a rising source drives the output down, so reverse to the low rail first
    return data[::-1, 1], data[::-1, 3] - vref


# =============================================================================
# Leakage on vm
# =============================================================================

def vm_leakage(netlist, corners, vref, ibias, switch, reset):
    """Current that the op-amp's inverting input and the drains of S3 and S4 draw
    from vm at the hot corners; C2 integrates it over a sweep."""
    worst = 0.0
    for settings in corners.values():
        if settings["temp"] >= 100:
            worst = max(worst, _leakage(netlist, settings["process"], settings["vdd"],
                                        settings["temp"], vref, ibias, switch["w"],
                                        switch["l"], reset["w"], reset["l"]))
    if not math.isfinite(worst):
        raise spice.SpiceError(f"vm leakage: {worst}")
    return worst


@lru_cache(maxsize=256)
def _leakage(netlist, process, vdd, temp, vref, ibias, switch_w, switch_l, reset_w, reset_l):
    deck = "\n".join([
        "vm leakage",
        "Vdd vdd 0 {vdd}", f"Vref ref 0 {vref}", "Vch ch 0 0",
        f"Bib vdd ib I = {ibias}*(temper+273.15)/({TNOM}+273.15)",
        "Xop ref vm out ib ch vdd 0 gmci_opamp",
        "Vfb out vm 0",
        netlist,
        f"Xs3 vm 0 ref 0 sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} "
        f"{_diffusion(switch_w)}",
        f"Xs4 vm 0 out 0 sky130_fd_pr__nfet_01v8 w={reset_w} l={reset_l} "
        f"{_diffusion(reset_w)}",
        ".option gmin=1e-15 reltol=1e-6 abstol=1e-16",
        ".control", "op", "let leak = i(Vfb)", "echo \"leak = $&leak\"", ".endc", ".end"])
    figures = spice.run(spice.compose(deck, process, vdd, temp))
    return abs(spice.values(figures, "leak")[0])
