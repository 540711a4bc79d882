# =============================================================================
# sizing.py  device sizes and predicted figures from a case
# =============================================================================

import math
from dataclasses import dataclass

from gmci import operating, swing, theory
from gmci.opamp import (BIAS_CURRENTS, LOAD, PAIR_FINGER, choose, evaluate, netlist,
                        responses)
from gmci.pixel import (C2_STEP, EDGE, REJECTION_DESIGN, SWITCH_WIDTHS, Pixel,
                        area_refusal, background, c1_for_eta, capacitors, case_cp, dump_slews,
                        eta_bench, kept, least_gbw, refuse, rejections, resets_c1,
                        switch_resistance, vref_ceiling)
from gmci.ptat import supply
from gmci.technology import technology

SUPPLY_TT        = 5.5e-6   # A at 27 C
SUPPLY_MAX       = 12e-6    # A at every corner
PROVISIONAL_VREF = 0.65     # V, where the op-amp's candidates are first compared
C2_STEPS         = 8        # growths of C2 tried at each op-amp current
BOUNDS           = {"below": "the room below the reset level", "above": "the zigzag above it",
                    "settle": "the dump's settling"}


@dataclass
class Trial:
    stage: str                  # "area", "rejection" or "met"
    figure: float               # um2 of MiM, or the least rejection in dB
    opamp: object
    width: float
    caps: object
    scale: float
    netlist: str
    responses: dict = None
    found: dict = None
    weak: dict = None

    @property
    def sizes(self):
        return (f"C2 = {self.caps.c2 * 1e12:.3g} pF, S1 to S3 {self.width:g} um wide and "
                f"{self.opamp.ibias * 1e6:.3g} uA of op-amp bias")


def _override(case, name, default):
    if name in case.override:
        return case.override[name][0]
    return default


def quiet(text):
    pass


def size(case, tech=None, report=None):
    """Sizes of every device and the predicted figures, or a SizingError naming
    the case field that limits the pixel."""
    report = report or quiet
    tech = tech or technology(report)
    ibias = _override(case, "ibias", None)
    currents = BIAS_CURRENTS if ibias is None else (ibias,)
    cp = case_cp(case)

    # C1 from eta, then vref: S1 and S2 must reset C1 in tau4 and the op-amp's
    # tail must stay saturated below it
    c1, c1_side, c1_units, eta_low = c1_for_eta(case, tech, cp)
    ceiling = vref_ceiling(tech, c1, case.tau4)
    pumping = (c1 / (PROVISIONAL_VREF - EDGE), case.m)
    opamp = choose(tech, PROVISIONAL_VREF, pumping, currents, _override(case, "vref", ceiling))
    vref = _override(case, "vref", opamp.vref_needed)
    opamp = evaluate(opamp.candidate, tech, vref)
    if opamp is None or opamp.vref_needed > vref + 1e-9:
        refuse("override.vref_v", f"the op-amp of the sizing misses its bounds at "
                                  f"vref = {vref:.2f} V")
    report(f"op-amp: pair {opamp.pair_fingers} x {PAIR_FINGER:g}/{opamp.pair_length:g} um, "
           f"{opamp.ibias * 1e6:.3g} uA, vref {vref:.2f} V, least gain "
           f"{min(opamp.gain_db.values()):.1f} dB in the tables")

    timing = theory.Timing(case.tau1, case.tau2, case.tau3, case.tau4, case.m, case.n)
    trial = _search(case, tech, opamp, vref, currents, (c1, c1_side, c1_units), eta_low, cp,
                    timing, report)
    return trial.opamp, _pixel(case, tech, trial, vref, (c1, c1_side, c1_units), eta_low, cp,
                               report)


# =============================================================================
# Search over current, C2 and the switches
# =============================================================================

def _search(case, tech, chosen, vref, currents, c1_sizes, eta_low, cp, timing, report):
    """The first trial that meets every check: the op-amp's least current, then
    the least C2, then the narrowest switches."""
    c1 = c1_sizes[0]
    trials = []
    for current in [value for value in currents if value >= chosen.ibias - 1e-15]:
        opamp = chosen if current == chosen.ibias else evaluate(
            chosen.candidate[:-1] + (current,), tech, vref)
        if opamp is None or opamp.vref_needed > vref + 1e-9:
            continue
        if supply(opamp, tech)["tt"] > SUPPLY_TT:
            break
        text = netlist(opamp, tech)
        measured = None
        for step in range(C2_STEPS):
            scale = C2_STEP ** step
            crowded = True
            for width in SWITCH_WIDTHS:
                if not resets_c1(tech, width, vref, c1, case.tau4):
                    continue

                # the op-amp's response barely moves with C2 at out, so one run per current
                if measured is None:
                    first = capacitors(case, tech, opamp, text, width, c1_sizes, eta_low, vref,
                                       math.inf)
                    measured = responses(opamp, tech, vref, LOAD + first.c2)
                caps = capacitors(case, tech, opamp, text, width, c1_sizes, eta_low, vref,
                                  least_gbw(measured), scale)
                if "c2" in case.override and not caps.holds:
                    _pinned(case, caps)
                trial = Trial("area", caps.area, opamp, width, caps, scale, text, measured)
                trials.append(trial)
                if not (caps.fits and caps.holds):
                    continue
                crowded = False
                trial.found, trial.weak = rejections(case, tech, timing, c1_sizes, caps,
                                                     width, vref, measured, cp)
                least = min(result.rejection.rejection_db
                            for result in (*trial.found.values(), *trial.weak.values()))
                trial.stage, trial.figure = "rejection", least
                if least >= REJECTION_DESIGN:
                    trial.stage = "met"
                    grown = f", grown {scale:.3g} times" if scale > 1 else ""
                    report(f"search: met with {trial.sizes} (C2 set by "
                           f"{BOUNDS[caps.binding]}{grown}), least rejection {least:.1f} dB, "
                           f"after {len(trials)} trials")
                    return trial
            if crowded or "c2" in case.override:
                break
    _refusal(case, tech, trials, c1)


def _pinned(case, caps):
    """Refuses a C2 pinned by the case that misses a bound that C2 sets."""
    if caps.need_low > caps.room_low + 1e-12:
        refuse("override.c2_pf", f"C2 = {caps.c2 * 1e12:.3g} pF needs {caps.need_low:.3f} V "
                                 f"below the reset level, {caps.room_low:.3f} V are there")
    if caps.need_high > caps.room_high:
        refuse("override.c2_pf, background.current_na",
               f"C2 = {caps.c2 * 1e12:.3g} pF needs {caps.need_high:.3f} V above the reset "
               f"level for the zigzag and the well, {caps.room_high:.3f} V are there")
    refuse("override.c2_pf, timing.tau2_us",
           f"with C2 = {caps.c2 * 1e12:.3g} pF the dump settles to 0.1% in "
           f"{caps.settle * 1e6:.3g} us, {case.tau2 * 1e6:.3g} us are there")


def _refusal(case, tech, trials, c1):
    if not trials:
        refuse("timing.tau4_us", f"C1 = {c1 * 1e12:.3g} pF does not reset through S1 and S2 "
                                 f"in {case.tau4 * 1e6:.3g} us at any width up to "
                                 f"{SWITCH_WIDTHS[-1]} um")
    held = [trial for trial in trials if trial.stage == "rejection"]
    if not held:
        best = min(trials, key=lambda trial: trial.figure)
        fields, text = area_refusal(best.caps, case)
        refuse(fields, f"{text}, with {best.sizes}")
    best = max(held, key=lambda trial: trial.figure)
    fields = "timing.tau2_us"
    if dump_slews(case, best.opamp, tech, c1, best.caps.c2, best.responses):
        fields += ", background.current_na"
    typical = min(best.found, key=lambda corner: best.found[corner].rejection.rejection_db)
    weakest = min(best.weak, key=lambda corner: best.weak[corner].rejection.rejection_db)
    refuse(fields, f"the rejection reaches {best.found[typical].rejection.rejection_db:.2f} dB "
                   f"at {typical} and {best.weak[weakest].rejection.rejection_db:.2f} dB with a "
                   f"weak switch at {weakest}, {REJECTION_DESIGN:.0f} dB needed, with "
                   f"{best.sizes}")


# =============================================================================
# Predicted figures
# =============================================================================

def _swings(case, tech, trial, vref, c1_sizes, eta_low, cp):
    """One-sided swing at each corner as the ramp bench reads it, from the sized
    op-amp's DC transfer with the corner's PTAT current and MiM."""
    opamp, caps = trial.opamp, trial.caps
    _, side, count = c1_sizes
    spans = {}
    for corner, settings in tech.corners.items():
        mim = tech.mim[settings["rescap"]]
        transfer = operating.output_transfer(trial.netlist, settings, vref,
                                             opamp.ibias * tech.ptat_factor(corner))
        # the bench takes C2 and eta as the sizing file prints them
        steps = swing.ramp_steps(float(f"{caps.c2 * 1e12:.6g}"), float(f"{eta_low:.6g}"),
                                 vref, settings["vdd"])
        spans[corner] = swing.predicted_swing(
            transfer, vref, mim.capacitance(side, side, count),
            mim.capacitance(caps.c2_side, caps.c2_side, caps.c2_units), case.cdet, cp,
            steps).least
    return spans


def _pixel(case, tech, trial, vref, c1_sizes, eta_low, cp, report):
    opamp, caps, found, weak = trial.opamp, trial.caps, trial.found, trial.weak
    c1, c1_side, c1_units = c1_sizes
    nominal = tech.mim["nom"]

    currents = supply(opamp, tech)
    if currents["tt"] > SUPPLY_TT or max(currents.values()) > SUPPLY_MAX:
        refuse("override.ibias_ua", f"supply {currents['tt'] * 1e6:.3g} uA at tt and "
                                    f"{max(currents.values()) * 1e6:.3g} uA at worst, "
                                    f"{SUPPLY_TT * 1e6:.3g} and {SUPPLY_MAX * 1e6:.3g} uA allowed")

    spans = _swings(case, tech, trial, vref, c1_sizes, eta_low, cp)
    report("swing: " + ", ".join(f"{corner} {value:.3f} V" for corner, value in spans.items()))

    least = min(found, key=lambda corner: found[corner].rejection.rejection_db)
    weakest = min(weak, key=lambda corner: weak[corner].rejection.rejection_db)
    ctot = c1 + case.cdet + cp
    eta = theory.injection_efficiency(c1, case.cdet, cp)
    tt = found["tt"].rejection
    figures = {
        "vref_v": vref, "eta": eta, "eta_low_mim": eta_low,
        "eta_bench": eta_bench(eta, case, ctot),
        "signal_kept": kept(case.tau1, case.rd, ctot),
        "background_total_na": background(case) * 1e9,
        "c1_pf": c1 * 1e12, "c2_pf": caps.c2 * 1e12, "c2_growth": trial.scale,
        "cc_pf": nominal.capacitance(caps.cc_side, caps.cc_side) * 1e12,
        "gain_db_least": min(opamp.gain_db.values()),
        "gbw_mhz_least": least_gbw(trial.responses) / 1e6,
        "phase_margin_deg_least": min(opamp.phase_margin.values()),
        "psi_gain_uv_per_e": float(tt.signal_gain) * 1e6,
        "psi_differential_mv": float(tt.differential) * 1e3,
        "room_below_v": vref - EDGE, "swing_v": spans["tt"],
        "swing_v_least": min(spans.values()),
        "well_e": caps.c2 * spans["tt"] / theory.ELEMENTARY_CHARGE,
        "well_e_least": caps.c2_low * min(spans.values()) / theory.ELEMENTARY_CHARGE,
        "zigzag_mv": caps.zigzag_charge / caps.c2 * 1e3,
        "residual_mv_3p5sigma": opamp.residual * 1e3,
        "reversing_sigma_mv": opamp.reversing_sigma * 1e3,
        "leakage_pa_hot": caps.leak * 1e12,
        "need_below_v": caps.need_low, "need_above_v": caps.need_high,
        "rejection_db": found[least].rejection.rejection_db, "rejection_corner": least,
        "rejection_db_weak_switch": weak[weakest].rejection.rejection_db,
        "weak_switch_corner": weakest,
        "n3_tau1_drop_uv": found[least].drops.n3_tau1 * 1e6,
        "in_tau2_drop_uv": found[least].drops.in_tau2 * 1e6,
        "in_tau4_drop_uv": found[least].drops.in_tau4 * 1e6,
        "switch_width_um": trial.width,
        "dump_settle_us": caps.settle * 1e6, "c2_bound": caps.binding,
        "switch_kohm": max(switch_resistance(tech, corner, trial.width, vref)
                           for corner in tech.corners) / 1e3,
        "mim_area_um2": caps.area}
    for corner in tech.corners:
        figures[f"gain_db_{corner}"] = opamp.gain_db[corner]
        figures[f"supply_ua_{corner}"] = currents[corner] * 1e6
        figures[f"rejection_db_{corner}"] = found[corner].rejection.rejection_db
        figures[f"psi_gain_uv_per_e_{corner}"] = float(found[corner].rejection.signal_gain) * 1e6
        figures[f"opamp_gbw_mhz_{corner}"] = trial.responses[corner][1] / 1e6
        figures[f"swing_v_{corner}"] = spans[corner]
    return Pixel(vref, c1, caps.c2, c1_side, c1_units, caps.c2_side, caps.c2_units,
                 caps.cc_side, trial.width, figures)
