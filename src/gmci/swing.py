# =============================================================================
# swing.py  one-sided output swing as the ramp bench reads it
# =============================================================================

import importlib.util
import math
from dataclasses import dataclass
from functools import lru_cache
from typing import NamedTuple

import numpy as np

from gmci import theory
from gmci.design import ROOT, SizingError

RAMP_FIT   = ROOT / "benches" / "ramp_fit.py"
LEAST_ROWS = 10                # transfer points on each side of the reset level

# Ramp bench (templates/ramp.sp.j2), whose step and step counts are repeated here
RAMP       = 10.0              # nA
BEYOND     = 0.25              # V past each rail
HIGHEST    = 1.98              # V, the highest supply of the corners
MIM_HIGH   = 1.15              # C2 over nominal at the high MiM corner
MOST_STEPS = 400


class SwingError(SizingError):
    pass


@lru_cache(maxsize=1)
def _ramp_fit():
    # ramp_fit.py is the sign-off's own post script, so it is loaded from its
    # file rather than made part of the package
    if not RAMP_FIT.is_file():
        raise SwingError(f"{RAMP_FIT}: no ramp fit script")
    spec = importlib.util.spec_from_file_location("ramp_fit", RAMP_FIT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# =============================================================================
# Ramp bench steps
# =============================================================================

@dataclass(frozen=True)
class Ramp:
    on_us: float                # current per step flows this long
    charge: float               # C into node in per step
    steps_down: int
    steps_up: int


def ramp_steps(c2_pf, eta_low_mim, vref, vdd):
    """Step and step counts of the ramp bench for a sizing's predicted C2 and
    eta at the low MiM corner, its vref and the supply of the run."""
    for name, value in (("c2_pf", c2_pf), ("eta_low_mim", eta_low_mim), ("vdd", vdd)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SwingError(f"ramp steps: {name} must be a positive number, got {value!r}")
    if not 0 < vref < vdd:
        raise SwingError(f"ramp steps: vref {vref!r} V must lie between 0 and {vdd} V")

    # the same float operations in the same order as the template, so the
    # rounding up lands on the same step count
    least_c2_fc = c2_pf * MIM_HIGH * 1000 / eta_low_mim
    longest_fc = least_c2_fc * (HIGHEST - vref + BEYOND)
    on_us = math.ceil(longest_fc / RAMP / MOST_STEPS * 100) / 100
    step_v = RAMP * on_us / least_c2_fc
    steps_down = int(math.ceil((vref + BEYOND) / step_v))

    # the up run's count is worked out by ngspice from the step as printed
    printed = float(f"{step_v:.6g}")
    steps_up = int(math.ceil((vdd - vref + BEYOND) / printed))
    return Ramp(on_us, RAMP * 1e-9 * on_us * 1e-6, steps_down, steps_up)


# =============================================================================
# Swing from the static transfer
# =============================================================================

class Swing(NamedTuple):
    down: float                 # V, span below the reset level
    up: float                   # V, span above it
    least: float                # V, the smaller of the two


def _checked(transfer):
    try:
        out, vm = (np.asarray(values, dtype=float) for values in transfer)
    except (TypeError, ValueError):
        raise SwingError("transfer: not two arrays of numbers (out, vm - vref)") from None
    if out.ndim != 1 or out.shape != vm.shape:
        raise SwingError(f"transfer: out {out.shape} and vm {vm.shape} are not two equal rows")
    if len(out) < 2 * LEAST_ROWS:
        raise SwingError(f"transfer: {len(out)} points, fewer than {2 * LEAST_ROWS}")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(vm))):
        raise SwingError("transfer: a value is not finite")
    return out, vm


def _reset_level(out, vm, vref):
    # S4 closes the loop through unity feedback, out = vm
    gap = out - vref - vm
    crossings = np.flatnonzero(np.diff(np.sign(gap)) != 0)
    if len(crossings) != 1:
        raise SwingError(f"transfer: out = vm {len(crossings)} times, once expected")
    index = crossings[0]
    share = gap[index] / (gap[index] - gap[index + 1])
    return (out[index] + share * (out[index + 1] - out[index]),
            vm[index] + share * (vm[index + 1] - vm[index]))


def _resampled(electrons, out, grid, side):
    if electrons[-1] < grid[-1]:
        raise SwingError(f"{side} side: the transfer ends at {electrons[-1]:.4g} electrons, "
                         f"short of the ramp bench's last step at {grid[-1]:.4g}")
    return grid.tolist(), np.interp(grid, electrons, out).tolist()


def predicted_swing(transfer, vref, c1, c2, cdet, cp, ramp):
    """Spans below and above the reset level that the ramp bench would read
    from an op-amp's static transfer (out, vm - vref), with C1, C2, Cdet and
    Cp in F at the corner and the bench's steps from ramp_steps."""
    out, vm = _checked(transfer)
    for name, value in (("c1", c1), ("c2", c2), ("cdet", cdet), ("cp", cp)):
        if not (math.isfinite(value) and value >= 0) or (name in ("c1", "c2") and value == 0):
            raise SwingError(f"{name} = {value!r} F")

    # electrons on C2 that put each point of the transfer there in CTIA
    shunt = cdet + cp
    series = c1 * shunt / (c1 + shunt)
    out_reset, vm_reset = _reset_level(out, vm, vref)
    electrons = (c2 * ((1 + series / c2) * (vm - vm_reset) - (out - out_reset))
                 / theory.ELEMENTARY_CHARGE)
    if not np.all(np.diff(electrons) < 0):
        raise SwingError("transfer: the charge does not fall steadily from the low rail up")

    # the bench's uniform steps from the reset level, down then up, through the
    # bench's own fit
    step = theory.injection_efficiency(c1, cdet, cp) * ramp.charge / theory.ELEMENTARY_CHARGE
    ramps = {}
    for side, steps, sign in (("down", ramp.steps_down, 1), ("up", ramp.steps_up, -1)):
        branch = sign * electrons >= 0
        if np.count_nonzero(branch) < LEAST_ROWS:
            raise SwingError(f"{side} side: fewer than {LEAST_ROWS} points of the transfer")
        along = np.concatenate(([0.0], sign * electrons[branch]))
        levels = np.concatenate(([out_reset], out[branch]))
        order = np.argsort(along)
        ramps[side] = _resampled(along[order], levels[order], step * np.arange(steps + 1), side)
    ramp_fit = _ramp_fit()
    try:
        found = ramp_fit.figures(ramps)
    except ramp_fit.RampError as error:
        raise SwingError(f"ramp fit: {error}") from None
    return Swing(found["span_down_v"], found["span_up_v"], found["swing_v"])
