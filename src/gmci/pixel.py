# =============================================================================
# pixel.py  integrator capacitors, switches and per-cycle figures
# =============================================================================

import math
from dataclasses import dataclass

from gmci import cycles, operating, theory
from gmci.design import Device, SizingError
from gmci.opamp import INJECTION, LOAD, SIGMA_SPAN, SWITCH, SYSTEMATIC, VREF_MARGIN

# =============================================================================
# Bounds
# =============================================================================

ETA_ROW        = 0.85       # specification
ETA_DESIGN     = 0.87       # the margin covers Cp, an estimate until layout
CP             = 60e-15     # F, input node parasitic
WELL           = 1e6        # electrons below the reset level
EDGE           = 0.15       # V, output swing stops this far from either rail
SETTLE_TAUS    = 7.0        # time constants to 0.1%
MIM_AREA       = 2800.0     # um2 of MiM for C1, C2 and Cc
MIM_SIDE       = 30.0       # um, largest side of one MiM unit
MIM_UNITS      = 64
GRID           = 0.01       # um
# dB at every corner, with the switch drops and the dump's settling, and again
# with S1, S2, S3 or all three 3.5 sigma weak. The 10 dB above the row covers
# mismatch draws beyond that: with the weak rule at 40 dB, 0.75 um switches
# read 42.8 dB in the least of 20 samples at ss_cold.
REJECTION_DESIGN = 50.0
SWITCH_INJECTION = 0.06e-15 # C per cycle, net turn-off charge of S2 and S3 at 0.5 um
SWITCH_WIDTHS  = operating.SWITCH_WIDTHS    # um, candidates of S1, S2 and S3
RESET          = {"model": "nfet_01v8", "w": 0.42, "l": 0.5, "m": 1}    # least leakage on vm
C2_STEP        = 1.25       # C2 grows by this factor where the rejection is short

# Packet of the eta bench (templates/eta.sp.j2): it flows from 12.2 to 12.7 us,
# and the vref pin is read until 15.2 us, so Rd drains node in meanwhile
ETA_PACKET_US  = (12.2, 12.7)
ETA_WINDOW_END_US = 15.2


@dataclass
class Pixel:
    vref: float
    c1: float                   # F, nominal
    c2: float
    c1_side: float              # um, side of each square MiM unit
    c1_units: int
    c2_side: float
    c2_units: int
    cc_side: float
    switch_width: float         # um, S1, S2 and S3
    figures: dict


def refuse(field, text):
    raise SizingError(f"{field}: {text}")


def units(mim, capacitance):
    """Fewest square units of at most MIM_SIDE that reach a capacitance, or None
    where MIM_UNITS are not enough."""
    for count in range(1, MIM_UNITS + 1):
        side = mim.square_for(capacitance, count)
        if side <= MIM_SIDE:
            return count, side
    return None


# =============================================================================
# Detector
# =============================================================================

def case_cp(case):
    return case.override["cp"][0] if "cp" in case.override else CP


def background(case):
    """DC current into node in: the background and Vbias / Rd."""
    return case.background + case.bias / case.rd


def kept(window, rd, ctot):
    """Share of a charge that flows evenly over a window and stays on node in at
    its end, with Rd draining Ctot: about 1 - window / (2 Rd Ctot)."""
    tau = rd * ctot
    if window <= 0 or not math.isfinite(tau):
        return 1.0
    return tau / window * -math.expm1(-window / tau)


def eta_bench(eta, case, ctot):
    """eta as the eta bench reads it, with the packet drained through Rd until the
    end of the bench's window."""
    start, end = (value * 1e-6 for value in ETA_PACKET_US)
    hold = ETA_WINDOW_END_US * 1e-6 - end
    return eta * kept(end - start, case.rd, ctot) * math.exp(-hold / (case.rd * ctot))


def capacitive_c1_area(case, tech, cp):
    """MiM that C1 takes for ETA_DESIGN at the low MiM corner without Rd."""
    return ETA_DESIGN / (1 - ETA_DESIGN) * (case.cdet + cp) / tech.mim["low"].area


def c1_for_eta(case, tech, cp):
    """C1 for ETA_DESIGN at the low MiM corner as the eta bench reads it, with the
    packet drained through Rd, its units, and the capacitive eta there."""
    low, nominal = tech.mim["low"], tech.mim["nom"]
    override = case.override
    if "c1" in override:
        found = units(nominal, override["c1"][0])
    else:
        found = units(low, ETA_DESIGN / (1 - ETA_DESIGN) * (case.cdet + cp))
    if found is None:
        refuse("detector.cdet_pf", f"C1 for eta needs more than {MIM_UNITS} MiM units "
                                   f"of {MIM_SIDE:.0f} um")
    c1_units, c1_side = found

    # a low Rd drains the packet before the bench reads it, so C1 grows until
    # the bench's eta holds
    def bench(side):
        c1_low = low.capacitance(side, side, c1_units)
        return eta_bench(theory.injection_efficiency(c1_low, case.cdet, cp), case,
                         c1_low + case.cdet + cp)

    while "c1" not in override and bench(c1_side) < ETA_DESIGN and c1_units <= MIM_UNITS:
        c1_side = round(c1_side + GRID, 6)
        if c1_side > MIM_SIDE:
            c1_units += 1
            c1_side = low.square_for(low.capacitance(MIM_SIDE, MIM_SIDE, c1_units - 1), c1_units)
    c1 = nominal.capacitance(c1_side, c1_side, c1_units)
    c1_low = low.capacitance(c1_side, c1_side, c1_units)
    eta_low = theory.injection_efficiency(c1_low, case.cdet, cp)
    if eta_low < ETA_ROW:
        refuse("detector.cdet_pf", f"eta at the low MiM corner reaches {eta_low:.3f} with "
                                   f"C1 = {c1 * 1e12:.3g} pF, {ETA_ROW} needed")
    if bench(c1_side) < ETA_ROW:
        refuse("detector.rd_gohm", f"eta at the low MiM corner falls to {bench(c1_side):.3f} "
                                   f"through Rd = {case.rd / 1e9:.3g} Gohm in the eta bench's "
                                   f"window with C1 = {c1 * 1e12:.3g} pF, {ETA_ROW} needed")
    if c1_units > MIM_UNITS or c1_units * c1_side ** 2 > MIM_AREA:
        field = "detector.rd_gohm" if capacitive_c1_area(case, tech, cp) <= MIM_AREA \
            else "detector.cdet_pf"
        refuse(field, f"C1 = {c1 * 1e12:.3g} pF for eta takes {c1_units * c1_side ** 2:.1f} "
                      f"um2 of MiM in {c1_units} units of {c1_side:.2f} um, {MIM_AREA:.0f} um2 "
                      f"are there")
    return c1, c1_side, c1_units, eta_low


# =============================================================================
# Switches
# =============================================================================

def switch_resistance(tech, corner, width, vref):
    """Closed switch of a width with its source at vref, from an ngspice run at
    that width, because the narrow devices are far weaker than the tables'
    2 um device scaled down (57.6 against 28 kohm at ss_cold)."""
    return operating.switch_resistance(tech.corners[corner], width, vref)


def resets_c1(tech, width, vref, c1, tau4):
    worst = max(switch_resistance(tech, corner, width, vref) for corner in tech.corners)
    return SETTLE_TAUS * 2 * worst * c1 <= tau4


def vref_ceiling(tech, c1, tau4):
    """Highest vref on the grid at which the widest S1 and S2 in series reset C1
    in tau4, checked VREF_MARGIN above it."""
    for step in range(80, 39, -1):
        vref = step / 100
        if resets_c1(tech, SWITCH_WIDTHS[-1], vref + VREF_MARGIN, c1, tau4):
            return vref
    refuse("timing.tau4_us", f"S1 and S2 do not reset C1 = {c1 * 1e12:.3g} pF in "
                             f"{tau4 * 1e6:.3g} us at any vref from 0.40 V")


# =============================================================================
# C2 and the MiM area
# =============================================================================

@dataclass
class Capacitors:
    c2: float                   # F, nominal
    c2_side: float              # um
    c2_units: int
    c2_low: float               # F at the low MiM corner
    cc_side: float              # um
    need_low: float             # V below the reset level
    need_high: float            # V above it
    room_low: float
    room_high: float
    settle: float               # s, the dump to 0.1%
    tau2: float
    leak: float                 # A on vm at 125 C
    zigzag_charge: float        # C
    binding: str                # the bound that sets C2
    area: float                 # um2 of C1, C2 and Cc
    shares: dict                # case fields -> um2 of MiM that they take

    @property
    def fits(self):
        return self.area <= MIM_AREA

    @property
    def holds(self):
        return (self.need_low <= self.room_low + 1e-12 and self.need_high <= self.room_high
                and self.settle <= self.tau2)


def settle_time(c1, c2, gbw):
    """Dump to 0.1% through the feedback factor C2 / (C1 + C2)."""
    return SETTLE_TAUS * (c1 + c2) / (2 * math.pi * gbw * c2)


def capacitors(case, tech, opamp, opamp_netlist, width, c1_sizes, eta_low, vref, gbw,
               scale=1.0):
    """C2 for the room below the reset level (the well, the leakage on vm at
    125 C and the switches' injection at their width), the zigzag and the well
    above it, and the dump's settling in tau2, grown by scale; then the MiM area
    with the share of each case field in it."""
    low, nominal = tech.mim["low"], tech.mim["nom"]
    c1, c1_side, c1_units = c1_sizes
    sweep = case.m * case.tau
    leak = operating.vm_leakage(opamp_netlist, tech.corners, vref, opamp.ibias,
                                dict(SWITCH, w=width), RESET)
    current = background(case)
    zigzag_charge = abs(current) * max(case.tau1, case.tau3) * eta_low
    pumped = case.m * (opamp.residual + SYSTEMATIC) + SIGMA_SPAN * opamp.reversing_sigma
    room_low = vref - EDGE
    room_high = min(s["vdd"] for s in tech.corners.values()) - EDGE - vref
    kappa = low.area / nominal.area
    zigzag_fields = ("detector.bias_v, detector.rd_gohm"
                     if abs(case.bias / case.rd) > abs(case.background)
                     else "background.current_na, timing.tau1_us")

    # charge below and above the reset level, by the case field that sets each part
    charges = {"": WELL * theory.ELEMENTARY_CHARGE,
               "timing.f_khz, timing.m": leak * sweep,
               "timing.m": (INJECTION * case.m / 2 + SWITCH_INJECTION * width / SWITCH["w"]
                            * case.m),
               zigzag_fields: zigzag_charge if current < 0 else 0.0}
    below = sum(charges.values())
    above = (WELL * theory.ELEMENTARY_CHARGE + leak * sweep
             + (zigzag_charge if current > 0 else 0.0))
    spread = SIGMA_SPAN * opamp.reversing_sigma
    settling = 2 * math.pi * gbw * case.tau2 - SETTLE_TAUS
    wanted = {"below": (below / kappa + c1 * pumped) / room_low,
              "above": (above / kappa + c1 * spread) / room_high,
              "settle": SETTLE_TAUS * c1 / settling if settling > 0 else math.inf}
    binding = max(wanted, key=wanted.get)
    target = scale * wanted[binding]

    def figures(c2, c2_low):
        return (c2, c2_low, below / c2_low + c1 / c2 * pumped,
                above / c2_low + c1 / c2 * spread, settle_time(c1, c2, gbw))

    def drawn(side, count):
        return figures(nominal.capacitance(side, side, count), low.capacitance(side, side, count))

    if "c2" in case.override:
        target = case.override["c2"][0]
    found = units(nominal, target) if math.isfinite(target) else None
    if found is None:
        # more than MIM_UNITS units: the area alone refuses it
        c2 = target if math.isfinite(target) else MIM_UNITS * MIM_SIDE ** 2 * nominal.area
        c2_units, c2_side = 0, 0.0
        c2, c2_low, need_low, need_high, settle = figures(c2, c2 * kappa)
        c2_area = c2 / nominal.area
    else:
        c2_units, c2_side = found
        c2, c2_low, need_low, need_high, settle = drawn(c2_side, c2_units)
        # the model grows the sides by a different amount at each corner, so step
        # up to the bounds
        while "c2" not in case.override and c2_units <= MIM_UNITS and (
                need_low > room_low or need_high > room_high or settle > case.tau2):
            c2_side = round(c2_side + GRID, 6)
            if c2_side > MIM_SIDE:
                c2_units += 1
                c2_side = nominal.square_for(c2, c2_units)
            c2, c2_low, need_low, need_high, settle = drawn(c2_side, c2_units)
        c2_area = c2_units * c2_side ** 2

    cc_side = nominal.square_for(opamp.cc)
    c1_area = c1_units * c1_side ** 2
    area = c1_area + c2_area + cc_side ** 2
    # C1 beyond its capacitive size was grown for the eta bench's drain through Rd
    base = min(c1_area, capacitive_c1_area(case, tech, case_cp(case)))
    shares = {"detector.cdet_pf": base, "detector.rd_gohm": c1_area - base}
    if binding == "below":
        needed = below / kappa + c1 * pumped
        for fields, charge in charges.items():
            if fields:
                shares[fields] = shares.get(fields, 0.0) + c2_area * charge / kappa / needed
        shares["timing.m"] += c2_area * c1 * pumped / needed
    elif binding == "above":
        shares[zigzag_fields] = c2_area * (zigzag_charge / kappa) / (above / kappa + c1 * spread)
        shares["timing.f_khz, timing.m"] = c2_area * (leak * sweep / kappa) / (
            above / kappa + c1 * spread)
    else:
        shares["timing.tau2_us"] = c2_area
    return Capacitors(c2, c2_side, c2_units, c2_low, cc_side, need_low, need_high, room_low,
                      room_high, settle, case.tau2, leak, zigzag_charge, binding, area, shares)


def area_refusal(caps, case):
    """The case fields whose part of the MiM is largest, and the text of a refusal."""
    fields, share = max(caps.shares.items(), key=lambda item: item[1])
    what = {"detector.cdet_pf": "C1 for eta",
            "detector.rd_gohm": "C1 grown for the eta bench's drain through Rd",
            "timing.f_khz, timing.m": f"the leakage on vm at 125 C "
                                      f"({caps.leak * 1e12:.3g} pA) over the "
                                      f"{case.m * case.tau:.3g} s sweep",
            "timing.m": "the offsets and the injection pumped over the sweep's cycles",
            "background.current_na, timing.tau1_us": "the zigzag",
            "detector.bias_v, detector.rd_gohm": "the zigzag of Vbias / Rd",
            "timing.tau2_us": f"C2 for the dump's settling in {case.tau2 * 1e6:.3g} us"}[fields]
    return fields, (f"C1, C2 and Cc take {caps.area:.1f} um2 of MiM, {MIM_AREA:.0f} um2 are "
                    f"there, and {what} takes {share:.0f} um2 of it")


# =============================================================================
# Dump and rejection
# =============================================================================

def least_gbw(responses):
    """The least unity-gain frequency of the corners' measured responses."""
    return min(gbw for _, gbw in responses.values())


def rejections(case, tech, timing, c1_sizes, caps, width, vref, responses, cp):
    """Per-phase network results at each corner, with the corner's MiM, switches
    and op-amp, and the least of them with S1, S2, S3 or all three weak under
    mismatch."""
    nominal, weak = {}, {}
    for corner, settings in tech.corners.items():
        mim = tech.mim[settings["rescap"]]
        typical = switch_resistance(tech, corner, width, vref)
        spread = operating.weak_switch_resistance(settings, width, vref)
        a0, gbw = responses[corner]

        def network(r1, r2, r3):
            return cycles.Network(
                c1=mim.capacitance(c1_sizes[1], c1_sizes[1], c1_sizes[2]),
                c2=mim.capacitance(caps.c2_side, caps.c2_side, caps.c2_units),
                cdet=case.cdet, cp=cp, r1=r1, r2=r2, r3=r3, a0=a0, gbw=gbw,
                r4=switch_resistance(tech, corner, SWITCH_WIDTHS[0], vref),
                rd=case.rd, bias=case.bias)

        def rejection(*resistances):
            return cycles.rejection(network(*resistances), timing, case.signal or 1e-12,
                                    case.background or 1e-12)

        nominal[corner] = rejection(typical, typical, typical)
        weak[corner] = min((rejection(*resistances) for resistances in (
            (spread, typical, typical), (typical, spread, typical),
            (typical, typical, spread), (spread, spread, spread))),
            key=lambda result: result.rejection.rejection_db)
    return nominal, weak


def dump_slews(case, opamp, tech, c1, c2, responses):
    """Whether the dump's first rate of change exceeds what the op-amp can slew,
    through its tail into Cc or its sink into the load and C2."""
    step = abs(background(case)) * max(case.tau1, case.tau3) / c2
    for corner in tech.corners:
        current = opamp.ibias * tech.ptat_factor(corner)
        slew = min(current / opamp.cc, current * opamp.sink_units / (LOAD + c2))
        rate = step * 2 * math.pi * responses[corner][1] * c2 / (c1 + c2)
        if rate > slew:
            return True
    return False


# =============================================================================
# Devices
# =============================================================================

def pixel_devices(pixel):
    mim = {"model": "cap_mim_m3_1"}
    table = {
        "c1": dict(mim, w=pixel.c1_side, l=pixel.c1_side, m=pixel.c1_units,
                   role="temporary integrator, sets eta"),
        "c2": dict(mim, w=pixel.c2_side, l=pixel.c2_side, m=pixel.c2_units,
                   role="main integrator, sets the well"),
        "s1": dict(SWITCH, w=pixel.switch_width, role="in to vref"),
        "s2": dict(SWITCH, w=pixel.switch_width, role="n3 to vref"),
        "s3": dict(SWITCH, w=pixel.switch_width, role="n3 to vm"),
        "s4": dict(RESET, role="out to vm, reset of C2"),
    }
    return {name: Device(name, entry["model"], float(entry["w"]), float(entry["l"]),
                         entry["m"], entry["role"]) for name, entry in table.items()}
