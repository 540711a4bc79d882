# =============================================================================
# sizing.py  device sizes and predicted figures from a case
# =============================================================================

import itertools
import math
import tomllib
from dataclasses import dataclass, field

from gmci import cycles, gmid, operating, passives, theory
from gmci.design import ROOT, Device, SizingError, sizing_path

# =============================================================================
# Bounds of the pixel
# =============================================================================

ETA_ROW        = 0.85       # specification
ETA_DESIGN     = 0.87       # the margin covers Cp, an estimate until layout
CP             = 60e-15     # F, input node parasitic
WELL           = 1e6        # electrons below the reset level
EDGE           = 0.15       # V, output swing stops this far from either rail
GAIN_DB        = 66.0       # op-amp target at every corner
GBW            = 2.5e6      # Hz, least at every corner
PHASE_POLE     = 3.0        # second pole over GBW, for the phase margin
ZERO_OVER_GBW  = 1.3        # nulling zero over the highest GBW
# These two are the ratios of the first op-amp (doc/opamp.rst), whose extracted
# phase margin was 65.8 deg. With 2.5 and the zero on the second pole, the
# extracted margin fell to 56.7 deg at ss_hot, which the estimate below missed.
SIGMA_SPAN     = 3.5
SYSTEMATIC     = 0.04e-3    # V, mean of the non-reversing offset (doc/opamp.rst)
RESIDUAL_ROW   = 0.25e-3    # V, bound of mean and 3 sigma in opamp_offset_residual_mc
RESIDUAL       = SIGMA_SPAN / 3 * (RESIDUAL_ROW - SYSTEMATIC)   # V at 3.5 sigma
INJECTION      = 0.125e-15  # C per chopper toggle pair
SETTLE_TAUS    = 7.0        # time constants to 0.1%
LOAD           = 0.5e-12    # F at out
MIM_AREA       = 2800.0     # um2 of MiM for C1, C2 and Cc
SUPPLY_TT      = 5.5e-6     # A at 27 C
SUPPLY_MAX     = 12e-6      # A at every corner
# dB at every corner, with the switch drops and the dump's settling, and again
# with S1, S2, S3 or all three 3.5 sigma weak. The 10 dB above the row covers
# mismatch draws beyond that: with the weak rule at 40 dB, 0.75 um switches
# read 42.8 dB in the least of 20 samples at ss_cold.
REJECTION_DESIGN = 50.0
SWITCH_INJECTION = 0.06e-15 # C per cycle, net turn-off charge of S2 and S3 at 0.5 um
VREF_MARGIN    = 0.05       # V above the pair's Vgs and the tail's Vdsat, and below
                            # the vref at which the switches stop resetting C1 in time
PROVISIONAL_VREF = 0.65     # V, where the op-amp's candidates are first compared
LAYOUT_FACTOR  = 8.0        # um2 of cell per um2 of gate, from the first op-amp layout
GRID           = 0.01       # um
TNOM           = 27.0

# Op-amp candidates: units of the first design (doc/opamp.rst) and the choices
# that the sizing makes among them
PAIR_FINGER    = 4.0        # um
PMOS_UNIT      = 2.0
NMOS_UNIT      = 2.0
# The layout's cross puts half of each pair device in each row, and a row of
# odd fingers swaps its source and drain ends, so only multiples of four draw
# clean (two fingers failed DRC and LVS).
PAIR_FINGERS   = (4, 8)
PAIR_LENGTHS   = (0.5, 1.0, 2.0)
PMOS_LENGTHS   = (0.5, 1.0, 2.0)
NMOS_LENGTHS   = (1.0, 2.0, 4.0)
SINK_UNITS     = (2, 4)
BIAS_CURRENTS  = (0.25e-6, 0.5e-6, 0.75e-6, 1.0e-6)

# Devices whose size is a layout choice rather than a sizing result
SWITCH         = {"model": "nfet_01v8", "w": 0.5, "l": 0.15, "m": 1}     # chopper switches
SWITCH_WIDTHS  = operating.SWITCH_WIDTHS    # um, candidates of S1, S2 and S3
RESET          = {"model": "nfet_01v8", "w": 0.42, "l": 0.5, "m": 1}    # least leakage on vm
MIM_SIDE       = 30.0       # um, largest side of one MiM unit
INVERTER_P     = {"model": "pfet_01v8", "w": 1.0, "l": 0.15, "m": 1}
INVERTER_N     = {"model": "nfet_01v8", "w": 0.5, "l": 0.15, "m": 1}
NULLING        = "res_xhigh_po_0p35"

# PTAT devices of doc/ptat.rst; the sizing sets the resistor for the bias current
PTAT_RESISTOR  = "res_high_po_0p35"     # its temperature coefficient is simulated
PTAT_PNP       = "pnp_05v5_W0p68L0p68"
PTAT_RATIO     = 8
PTAT_DEVICES = {
    "source":   {"model": "pfet_01v8", "w": 2.0, "l": 2.0, "m": 4,
                 "role": "emitter sources of q1 and of the resistor leg"},
    "output":   {"model": "pfet_01v8", "w": 2.0, "l": 2.0, "m": 4,
                 "role": "output mirror into the op-amp's ibias pin"},
    "bias_leg": {"model": "pfet_01v8", "w": 2.0, "l": 2.0, "m": 1,
                 "role": "feeds the loop amplifier's bias diode"},
    "q1":       {"model": PTAT_PNP, "w": 0.68, "l": 0.68, "m": 1,
                 "role": "single emitter"},
    "q8":       {"model": PTAT_PNP, "w": 0.68, "l": 0.68, "m": PTAT_RATIO,
                 "role": "eight emitters behind the resistor"},
    "bias":     {"model": "nfet_01v8", "w": 2.0, "l": 2.0, "m": 1,
                 "role": "loop amplifier bias diode"},
    "tail":     {"model": "nfet_01v8", "w": 2.0, "l": 2.0, "m": 1,
                 "role": "loop amplifier tail"},
    "pair":     {"model": "nfet_01v8", "w": 4.0, "l": 2.0, "m": 2,
                 "role": "loop amplifier input pair"},
    "load":     {"model": "pfet_01v8", "w": 2.0, "l": 4.0, "m": 1,
                 "role": "loop amplifier mirror load"},
    "cg":       {"model": "cap_mim_m3_1", "w": 10.0, "l": 10.0, "m": 1,
                 "role": "holds pg near vss through supply ramps and dips; dominant pole of "
                         "the loop"},
    "kick":     {"model": "nfet_01v8", "w": 1.0, "l": 0.5, "m": 1,
                 "role": "start-up: pulls pg low while start is high"},
    "pullup":   {"model": "pfet_01v8", "w": 0.55, "l": 20.0, "m": 1,
                 "role": "start-up: raises start while hold is low"},
    "sense":    {"model": "nfet_01v8", "w": 4.0, "l": 0.5, "m": 2,
                 "role": "start-up: clears start once the bias diode carries current"},
    "charge":   {"model": "pfet_01v8", "w": 0.5, "l": 4.0, "m": 1,
                 "role": "start-up: raises hold from the running bias"},
    "reset":    {"model": "nfet_01v8", "w": 0.5, "l": 1.0, "m": 1,
                 "role": "start-up: holds hold low while start is high"},
    "ch":       {"model": "cap_mim_m3_1", "w": 5.0, "l": 5.0, "m": 1,
                 "role": "start-up: keeps hold low through a supply ramp"},
}

# Legs of the PTAT besides its output, in units of the op-amp's bias current:
# the two emitter legs and a quarter each for the loop amplifier's bias and tail
PTAT_LEGS      = 2.5


def corner_settings(path=gmid.LIMITS):
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                    "temp": float(entry["temp"]),
                                    "rescap": entry.get("res", "nom")}
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: corner {entry!r} lacks process, vdd or temp") from None
    if not found:
        raise SizingError(f"{path}: no [[corner]] entries")
    return found


# =============================================================================
# Technology seen by the sizing
# =============================================================================

@dataclass
class Technology:
    corners: dict
    nfet: dict
    pfet: dict
    nfet_mismatch: object
    pfet_mismatch: object
    mim: dict                   # rescap -> passives.Mim
    nulling: dict               # (rescap, temp) -> passives.Resistor
    ptat: dict                  # (rescap, temp) -> passives.Resistor
    delta_vbe: float            # V at 27 C and the nominal bias current

    def ptat_factor(self, corner):
        """Bias current at a corner over its 27 C nominal: T / R."""
        settings = self.corners[corner]
        nominal = self.ptat[("nom", TNOM)].per_um
        here = self.ptat[(settings["rescap"], settings["temp"])].per_um
        return (settings["temp"] + 273.15) / (TNOM + 273.15) * nominal / here


def technology():
    corners = corner_settings()
    gmid.build()
    keys = {(settings["rescap"], settings["temp"]) for settings in corners.values()}
    keys.add(("nom", TNOM))
    return Technology(
        corners=corners,
        nfet={name: gmid.load("nfet_01v8", name) for name in corners},
        pfet={name: gmid.load("pfet_01v8", name) for name in corners},
        nfet_mismatch=gmid.load_mismatch("nfet_01v8"),
        pfet_mismatch=gmid.load_mismatch("pfet_01v8"),
        mim={rescap: passives.mim(rescap) for rescap in {key[0] for key in keys}},
        nulling={key: passives.resistor(NULLING, *key) for key in keys},
        ptat={key: passives.resistor(PTAT_RESISTOR, *key) for key in keys},
        delta_vbe=passives.delta_vbe(PTAT_PNP, PTAT_RATIO, 0.5e-6, TNOM))


# =============================================================================
# Op-amp
# =============================================================================

@dataclass
class Opamp:
    pair_fingers: int
    pair_length: float
    pmos_length: float
    nmos_length: float
    sink_units: int
    ibias: float                # A at 27 C
    cc: float = 0.0             # F
    rz: float = 0.0             # ohm
    gain_db: dict = field(default_factory=dict)
    first_gain_db: dict = field(default_factory=dict)
    gbw: dict = field(default_factory=dict)
    phase_margin: dict = field(default_factory=dict)
    supply: dict = field(default_factory=dict)
    vgs_pair: dict = field(default_factory=dict)
    vdsat_tail: dict = field(default_factory=dict)
    vref_needed: float = 0.0    # V, least vref that keeps the tail saturated
    residual: float = 0.0       # V at 3.5 sigma, non-reversing
    reversing_sigma: float = 0.0
    area: float = 0.0

    @property
    def candidate(self):
        return (self.pair_fingers, self.pair_length, self.pmos_length, self.nmos_length,
                self.sink_units, self.ibias)

    @property
    def second_units(self):
        # the second stage runs at the load's density, which keeps y near x
        return 2 * self.sink_units


def _point(opamp, tech, corner, vref):
    settings = tech.corners[corner]
    vdd = settings["vdd"]
    scale = (settings["temp"] + 273.15) / (TNOM + 273.15)
    ibias = opamp.ibias * scale
    nfet, pfet = tech.nfet[corner], tech.pfet[corner]
    pair_width = opamp.pair_fingers * PAIR_FINGER
    first = ibias / 2
    second = ibias * opamp.sink_units

    load_sg = pfet.vgs_for_density(first / PMOS_UNIT, opamp.pmos_length, 0.9)
    pair_gs = nfet.vgs_for_density(first / pair_width, opamp.pair_length, 0.5, 0.1)
    tail = max(vref - pair_gs, gmid.VDS[0])
    pair_ds = min(max(vdd - load_sg - tail, gmid.VDS[0]), gmid.VDS[1])

    pair = {q: nfet.at_density(q, first / pair_width, opamp.pair_length, pair_ds,
                               min(tail, gmid.VSB[-1])) for q in ("gm_id", "gm_gds")}
    load = {q: pfet.at_density(q, first / PMOS_UNIT, opamp.pmos_length, load_sg)
            for q in ("gm_id", "gm_gds", "cgg_w")}
    stage = {q: pfet.at_density(q, second / (PMOS_UNIT * opamp.second_units),
                                opamp.pmos_length, vdd - vref)
             for q in ("gm_id", "gm_gds", "cgg_w")}
    sink = {q: nfet.at_density(q, second / (NMOS_UNIT * opamp.sink_units),
                               opamp.nmos_length, vref) for q in ("gm_id", "gm_gds", "vdsat")}
    tail_sat = nfet.at_density("vdsat", ibias / NMOS_UNIT, opamp.nmos_length, 0.2)

    gm1 = pair["gm_id"] * first
    gm6 = stage["gm_id"] * second
    gds1, gds4 = gm1 / pair["gm_gds"], load["gm_id"] * first / load["gm_gds"]
    gds6 = gm6 / stage["gm_gds"]
    gds7 = sink["gm_id"] * second / sink["gm_gds"]
    first_gain = gm1 / (gds1 + gds4)
    gain = first_gain * gm6 / (gds6 + gds7)
    mirror = nfet.at_density("gm_id", ibias / NMOS_UNIT, opamp.nmos_length, 0.2)
    return {"gm1": gm1, "gm6": gm6, "gm3": load["gm_id"] * first, "gain": gain,
            "first_gain": first_gain, "vgs_pair": pair_gs, "vdsat_tail": tail_sat,
            "gm_id_load": load["gm_id"], "gm_id_stage": stage["gm_id"], "gm_id_mirror": mirror,
            "cx": 2 * load["cgg_w"] * PMOS_UNIT,
            "cy": stage["cgg_w"] * PMOS_UNIT * opamp.second_units,
            "supply": ibias * (2 + opamp.sink_units)}


def _offsets(opamp, tech, points):
    """Non-reversing residual at 3.5 sigma, and the reversing offset's sigma (tt)."""
    nmis, pmis = tech.nfet_mismatch, tech.pfet_mismatch
    first = opamp.ibias / 2
    second = opamp.ibias * opamp.sink_units
    tt = points["tt"]
    sigma_pair = nmis.sigma_vgs(opamp.pair_length, opamp.pair_fingers * PAIR_FINGER, first)
    sigma_load = pmis.sigma_vgs(opamp.pmos_length, PMOS_UNIT, first)
    sigma_stage = pmis.sigma_vgs(opamp.pmos_length, PMOS_UNIT * opamp.second_units, second)
    sigma_unit = nmis.sigma_vgs(opamp.nmos_length, NMOS_UNIT, opamp.ibias)
    sigma_sink = nmis.sigma_vgs(opamp.nmos_length, NMOS_UNIT * opamp.sink_units, second)

    # x sits at the load's level and y at the stage's, in both chopper states.
    # Their Vgs mismatch, and the sink's and the tail's current errors over the
    # PMOS gm/ID, move y - x and do not reverse.
    mirror = tt["gm_id_mirror"]
    sink_shift = mirror * math.hypot(sigma_sink, sigma_unit) / tt["gm_id_stage"]
    tail_shift = mirror * math.hypot(sigma_unit, sigma_unit) / tt["gm_id_load"]
    sigma_gy = math.sqrt(sigma_stage ** 2 + sigma_load ** 2 + sink_shift ** 2 + tail_shift ** 2)
    least_first = min(point["first_gain"] for point in points.values())
    residual = SIGMA_SPAN * sigma_gy / least_first
    reversing = math.hypot(math.sqrt(2) * sigma_pair,
                           math.sqrt(2) * sigma_load * tt["gm3"] / tt["gm1"])
    return residual, reversing


def _opamp(candidate, tech, vref):
    opamp = Opamp(*candidate)
    points = {}
    try:
        for corner in tech.corners:
            points[corner] = _point(opamp, tech, corner, vref)
    except gmid.GmidError:
        return None
    opamp.gain_db = {c: 20 * math.log10(p["gain"]) for c, p in points.items()}
    opamp.first_gain_db = {c: 20 * math.log10(p["first_gain"]) for c, p in points.items()}
    if min(opamp.gain_db.values()) < GAIN_DB:
        return None

    # Cc sets GBW, and the second pole must stay PHASE_POLE times above it
    gm1_min = min(p["gm1"] for p in points.values())
    gm1_max = max(p["gm1"] for p in points.values())
    gm6_min = min(p["gm6"] for p in points.values())
    cc_low = PHASE_POLE * gm1_max * LOAD / gm6_min
    cc_high = gm1_min / (2 * math.pi * GBW)
    if cc_low > cc_high:
        return None
    opamp.cc = cc_low
    gbw_max = max(p["gm1"] for p in points.values()) / (2 * math.pi * opamp.cc)
    opamp.rz = 1 / gm6_min + 1 / (2 * math.pi * opamp.cc * ZERO_OVER_GBW * gbw_max)
    for corner, point in points.items():
        gbw = point["gm1"] / (2 * math.pi * opamp.cc)
        pole = point["gm6"] / (2 * math.pi * LOAD)
        zero = 1 / (2 * math.pi * opamp.cc * max(opamp.rz - 1 / point["gm6"], 1e-3))
        nulling = 1 / (2 * math.pi * opamp.rz * point["cy"])
        mirror = point["gm3"] / (2 * math.pi * point["cx"])
        opamp.gbw[corner] = gbw

        # the mirror's pole comes with a zero at twice its frequency
        lag = [math.atan(gbw / pole), -math.atan(gbw / zero), math.atan(gbw / nulling),
               math.atan(gbw / mirror) - math.atan(gbw / (2 * mirror))]
        opamp.phase_margin[corner] = 90 - math.degrees(sum(lag))
        opamp.supply[corner] = point["supply"]
        opamp.vgs_pair[corner] = point["vgs_pair"]
        opamp.vdsat_tail[corner] = point["vdsat_tail"]

    need = max(p["vgs_pair"] + p["vdsat_tail"] for p in points.values()) + VREF_MARGIN
    opamp.vref_needed = math.ceil(round(need / 0.01, 6)) * 0.01
    opamp.residual, opamp.reversing_sigma = _offsets(opamp, tech, points)
    if opamp.residual > RESIDUAL:
        return None
    opamp.area = (2 * opamp.pair_fingers * PAIR_FINGER * opamp.pair_length
                  + (2 + opamp.second_units) * PMOS_UNIT * opamp.pmos_length
                  + (2 + opamp.sink_units) * NMOS_UNIT * opamp.nmos_length)
    return opamp


def _size_opamp(tech, vref, pumping, currents=BIAS_CURRENTS, ceiling=1.0):
    """The candidate with the least supply current, then the least area.

    The area counts the gates at LAYOUT_FACTOR, Cc, and the share of C2 that
    the op-amp's offsets take: C1 (m x residual + 3.5 sigma of the reversing
    offset) over the room below the reset level. pumping holds C1 / room and m.
    """
    weight, cycles = pumping
    density = tech.mim["nom"].area
    found = [opamp for opamp in (_opamp(candidate, tech, vref) for candidate in
                                 itertools.product(PAIR_FINGERS, PAIR_LENGTHS, PMOS_LENGTHS,
                                                   NMOS_LENGTHS, SINK_UNITS, currents))
             if opamp is not None and opamp.vref_needed <= ceiling + 1e-9]
    if not found:
        raise SizingError(f"override.ibias_ua: no op-amp of the candidates meets {GAIN_DB} dB, "
                          f"{GBW / 1e6} MHz, a residual offset of {RESIDUAL * 1e3} mV and "
                          f"vref {ceiling:.2f} V at every corner")

    def cost(opamp):
        share = weight * (cycles * (opamp.residual + SYSTEMATIC)
                          + SIGMA_SPAN * opamp.reversing_sigma)
        area = LAYOUT_FACTOR * opamp.area + (opamp.cc + share) / density
        return round(opamp.supply["tt"], 12), area

    return min(found, key=cost)


def opamp_devices(opamp, tech):
    nominal = tech.mim["nom"]
    resistor = tech.nulling[("nom", TNOM)]
    side = nominal.square_for(opamp.cc)
    unit = {"model": "nfet_01v8", "w": NMOS_UNIT, "l": opamp.nmos_length}
    pmos = {"model": "pfet_01v8", "w": PMOS_UNIT, "l": opamp.pmos_length}
    pair = {"model": "nfet_01v8", "w": PAIR_FINGER, "l": opamp.pair_length,
            "m": opamp.pair_fingers}
    table = {
        "mb":          dict(unit, m=1, role="bias diode"),
        "m5":          dict(unit, m=1, role="tail source"),
        "m7":          dict(unit, m=opamp.sink_units, role="second stage sink"),
        "m1":          dict(pair, role="input pair"),
        "m2":          dict(pair, role="input pair"),
        "m3":          dict(pmos, m=1, role="mirror load on d1, the diode while phich is low"),
        "m4":          dict(pmos, m=1, role="mirror load on d2, the diode while phich is high"),
        "m6":          dict(pmos, m=opamp.second_units, role="second stage"),
        "chopper_in":  dict(SWITCH, role="input chopper switch"),
        "chopper_out": dict(SWITCH, role="selects the drain that sets the mirror gate x "
                                         "and the one that drives y"),
        "inv_p":       dict(INVERTER_P, role="chopper clock inverter"),
        "inv_n":       dict(INVERTER_N, role="chopper clock inverter"),
        "cc":          {"model": "cap_mim_m3_1", "w": side, "l": side, "m": 1,
                        "role": "Miller capacitor"},
        "rz":          {"model": NULLING, "w": passives.WIDTH,
                        "l": resistor.length_for(opamp.rz), "m": 1,
                        "role": "nulling resistor"},
    }
    return {name: Device(name, entry["model"], float(entry["w"]), float(entry["l"]),
                         entry["m"], entry["role"]) for name, entry in table.items()}


def ptat_devices(opamp, tech):
    """The PTAT of doc/ptat.rst with R = delta Vbe / ibias at 27 C.

    delta Vbe is read at 0.5 uA, and it moves by Vt ln of the current ratio
    only where the other bias currents are chosen, which the sizing's
    candidates do not reach far.
    """
    table = dict(PTAT_DEVICES)
    resistance = tech.delta_vbe / opamp.ibias
    table["r"] = {"model": PTAT_RESISTOR, "w": passives.WIDTH,
                  "l": tech.ptat[("nom", TNOM)].length_for(resistance), "m": 1,
                  "role": "sets I = dVbe / R"}
    return {name: Device(name, entry["model"], float(entry["w"]), float(entry["l"]),
                         entry["m"], entry["role"]) for name, entry in table.items()}


def _opamp_netlist(opamp, tech):
    from gmci.netlist import render_cell
    return render_cell("gmci_opamp", {"opamp": opamp_devices(opamp, tech), "bias": {}},
                       "sizing run")


# =============================================================================
# Pixel
# =============================================================================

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


def _units(mim, capacitance):
    """Fewest square units of at most MIM_SIDE that reach a capacitance."""
    for units in range(1, 65):
        side = mim.square_for(capacitance, units)
        if side <= MIM_SIDE:
            return units, side
    raise SizingError(f"{capacitance * 1e12:.2f} pF needs more than 64 MiM units")


def _refuse(field, text):
    raise SizingError(f"{field}: {text}")


def _vref_ceiling(tech, c1, tau4):
    """Highest vref on the grid at which the widest S1 and S2 in series reset C1
    in tau4, checked VREF_MARGIN above it."""
    for step in range(80, 39, -1):
        vref = step / 100
        worst = max(_switch_resistance(tech, corner, SWITCH_WIDTHS[-1], vref + VREF_MARGIN)
                    for corner in tech.corners)
        if SETTLE_TAUS * 2 * worst * c1 <= tau4:
            return vref
    _refuse("timing.tau4_us", f"S1 and S2 do not reset C1 = {c1 * 1e12:.2f} pF in "
                              f"{tau4 * 1e6:.2f} us at any vref from 0.40 V")


def _switch_resistance(tech, corner, width, vref):
    """Closed switch of a width with its source at vref, from an ngspice run at
    that width, because the narrow devices are far weaker than the tables'
    2 um device scaled down (57.6 against 28 kohm at ss_cold)."""
    return operating.switch_resistance(tech.corners[corner], width, vref)


# =============================================================================
# Whole pixel
# =============================================================================

def _override(case, name, default):
    if name in case.override:
        return case.override[name][0]
    return default


def size(case, tech=None):
    """Sizes of every device and the predicted figures, or a SizingError naming
    the case field that limits the pixel."""
    tech = tech or technology()
    ibias = _override(case, "ibias", None)
    candidates = BIAS_CURRENTS if ibias is None else (ibias,)

    # C1 from eta at the low MiM corner
    low, nominal = tech.mim["low"], tech.mim["nom"]
    cp = _override(case, "cp", CP)
    wanted = ETA_DESIGN / (1 - ETA_DESIGN) * (case.cdet + cp)
    if "c1" in case.override:
        c1 = case.override["c1"][0]
        c1_units, c1_side = _units(nominal, c1)
    else:
        c1_units, c1_side = _units(low, wanted)
        c1 = nominal.capacitance(c1_side, c1_side, c1_units)
    c1_low = low.capacitance(c1_side, c1_side, c1_units)
    if c1_units * c1_side ** 2 > MIM_AREA:
        _refuse("detector.cdet_pf", f"C1 = {c1 * 1e12:.2f} pF for eta takes "
                                    f"{c1_units * c1_side ** 2:.0f} um2 of MiM, more than "
                                    f"{MIM_AREA:.0f} um2")
    eta_low = theory.injection_efficiency(c1_low, case.cdet, cp)
    if eta_low < ETA_ROW:
        _refuse("detector.cdet_pf", f"eta at the low MiM corner is {eta_low:.3f}, under "
                                    f"{ETA_ROW}, with C1 = {c1 * 1e12:.3f} pF")

    # vref: S1 and S2 must reset C1 in tau4 with VREF_MARGIN to spare, and the
    # op-amp's tail must stay saturated below it
    ceiling = _vref_ceiling(tech, c1, case.tau4)
    pumping = (c1 / (PROVISIONAL_VREF - EDGE), case.m)
    opamp = _size_opamp(tech, PROVISIONAL_VREF, pumping, candidates,
                        _override(case, "vref", ceiling))
    vref = _override(case, "vref", opamp.vref_needed)
    opamp = _opamp(opamp.candidate, tech, vref)
    if opamp is None or opamp.vref_needed > vref + 1e-9:
        _refuse("override.vref_v", f"the op-amp of the sizing misses its bounds at "
                                   f"vref = {vref:.2f} V")
    timing = theory.Timing(case.tau1, case.tau2, case.tau3, case.tau4, case.m, case.n)

    # S1, S2 and S3 grow first, then the op-amp's current, until the rejection
    # holds at every corner with C2 regrown for their leakage and injection
    reached, reason, met = None, "", False
    for current in [value for value in candidates if value >= opamp.ibias - 1e-15]:
        trial = opamp if current == opamp.ibias else _opamp(opamp.candidate[:-1] + (current,),
                                                            tech, vref)
        if trial is None or trial.vref_needed > vref + 1e-9:
            continue
        if _supply(trial, tech)["tt"] > SUPPLY_TT:
            break
        responses = None
        for width in SWITCH_WIDTHS:
            reset = max(_switch_resistance(tech, corner, width, vref) for corner in tech.corners)
            if SETTLE_TAUS * 2 * reset * c1 > case.tau4:
                continue
            try:
                caps = _capacitors(case, tech, trial, width, (c1, c1_side, c1_units), eta_low,
                                  vref)
            except SizingError as error:
                if reached is None:
                    raise
                reason = f", and wider switches stop at {error}"
                break
            if responses is None:
                responses = _responses(trial, tech, vref, LOAD + caps["c2"])
            found, weak = _rejections(case, tech, timing, (c1_side, c1_units), caps, width,
                                      vref, responses, cp)
            reached = (trial, width, caps, responses, found, weak)
            met = min(result.rejection.rejection_db
                      for result in (*found.values(), *weak.values())) >= REJECTION_DESIGN
            if met:
                break
        if reached is not None and reached[0] is trial and met:
            break
    if reached is None:
        _refuse("timing.tau4_us", f"C1 = {c1 * 1e12:.2f} pF does not reset through S1 and S2 "
                                  f"in {case.tau4 * 1e6:.2f} us at any width up to "
                                  f"{SWITCH_WIDTHS[-1]} um")
    opamp, width, caps, responses, found, weak = reached
    least = min(found, key=lambda corner: found[corner].rejection.rejection_db)
    weakest = min(weak, key=lambda corner: weak[corner].rejection.rejection_db)
    if not met:
        fields = "timing.tau2_us"
        if _dump_slews(case, opamp, tech, c1, caps["c2"], responses):
            fields += ", background.current_na"
        _refuse(fields, f"the rejection reaches {found[least].rejection.rejection_db:.2f} dB at "
                        f"{least} ({REJECTION_DESIGN:.0f} dB needed) and "
                        f"{weak[weakest].rejection.rejection_db:.2f} dB with a weak switch at "
                        f"{weakest} ({REJECTION_DESIGN:.0f} dB needed), with S1 to S3 {width} um "
                        f"wide and {opamp.ibias * 1e6:.2f} uA of op-amp bias{reason}")
    c2, c2_side, c2_units, c2_low = caps["c2"], caps["c2_side"], caps["c2_units"], caps["c2_low"]
    leak, area, cc_side = caps["leak"], caps["area"], caps["cc_side"]
    zigzag_charge = caps["zigzag_charge"]

    # dump in tau2 by the op-amp's table GBW
    gbw = min(opamp.gbw.values())
    settle = SETTLE_TAUS * (c1 + c2) / (2 * math.pi * gbw * c2)
    if settle > case.tau2:
        _refuse("timing.tau2_us", f"the dump settles to 0.1% in {settle * 1e6:.2f} us")
    switch = max(_switch_resistance(tech, corner, width, vref) for corner in tech.corners)

    # supply with the PTAT spread
    supply = _supply(opamp, tech)
    if supply["tt"] > SUPPLY_TT or max(supply.values()) > SUPPLY_MAX:
        _refuse("override.ibias_ua", f"supply {supply['tt'] * 1e6:.2f} uA at tt and "
                                     f"{max(supply.values()) * 1e6:.2f} uA at worst")

    # signal gain from the charge-balance model at the least gain
    a0 = 10 ** (min(opamp.gain_db.values()) / 20)
    model = theory.Pixel(c1, c2, case.cdet, cp, a0=a0, chopper=case.chopper)
    rejection = theory.background_rejection(model, timing, case.signal or 1e-12,
                                            case.background or 1e-12)

    # the output swings down to the sink's Vdsat; the design keeps EDGE instead
    swing = {corner: vref - tech.nfet[corner].at_density(
                 "vdsat", opamp.ibias * tech.ptat_factor(corner) / NMOS_UNIT,
                 opamp.nmos_length, 0.1)
             for corner in tech.corners}

    figures = {
        "vref_v": vref, "eta": theory.injection_efficiency(c1, case.cdet, cp),
        "eta_low_mim": eta_low, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
        "cc_pf": nominal.capacitance(cc_side, cc_side) * 1e12,
        "gain_db_least": min(opamp.gain_db.values()),
        "gbw_mhz_least": gbw / 1e6,
        "phase_margin_deg_least": min(opamp.phase_margin.values()),
        "psi_gain_uv_per_e": rejection.signal_gain * 1e6,
        "psi_differential_mv": rejection.differential * 1e3,
        "room_below_v": vref - EDGE, "swing_v": swing["tt"], "swing_v_least": min(swing.values()),
        "well_e": c2 * swing["tt"] / theory.ELEMENTARY_CHARGE,
        "well_e_least": c2_low * min(swing.values()) / theory.ELEMENTARY_CHARGE,
        "zigzag_mv": zigzag_charge / c2 * 1e3,
        "residual_mv_3p5sigma": opamp.residual * 1e3,
        "reversing_sigma_mv": opamp.reversing_sigma * 1e3,
        "leakage_pa_hot": leak * 1e12,
        "need_below_v": caps["need_low"], "need_above_v": caps["need_high"],
        "rejection_db": found[least].rejection.rejection_db, "rejection_corner": least,
        "rejection_db_weak_switch": weak[weakest].rejection.rejection_db,
        "weak_switch_corner": weakest,
        "n3_tau1_drop_uv": found[least].drops.n3_tau1 * 1e6,
        "in_tau2_drop_uv": found[least].drops.in_tau2 * 1e6,
        "in_tau4_drop_uv": found[least].drops.in_tau4 * 1e6,
        "switch_width_um": width, "dump_settle_us": settle * 1e6, "switch_kohm": switch / 1e3,
        "mim_area_um2": area}
    for corner in tech.corners:
        figures[f"gain_db_{corner}"] = opamp.gain_db[corner]
        figures[f"supply_ua_{corner}"] = supply[corner] * 1e6
        figures[f"rejection_db_{corner}"] = found[corner].rejection.rejection_db
        figures[f"opamp_gbw_mhz_{corner}"] = responses[corner][1] / 1e6
    return opamp, Pixel(vref, c1, c2, c1_side, c1_units, c2_side, c2_units, cc_side, width,
                        figures)


def _capacitors(case, tech, opamp, width, c1_sizes, eta_low, vref):
    """C2 for the room below the reset level with the leakage on vm at 125 C and
    the switches' net injection at their width, then the room above and the MiM."""
    low, nominal = tech.mim["low"], tech.mim["nom"]
    c1, c1_side, c1_units = c1_sizes
    switch = dict(SWITCH, w=width)
    sweep = case.m * case.tau
    leak = operating.vm_leakage(_opamp_netlist(opamp, tech), tech.corners, vref, opamp.ibias,
                                switch, RESET)
    injection = SWITCH_INJECTION * width / SWITCH["w"] * case.m
    charge = (WELL * theory.ELEMENTARY_CHARGE + leak * sweep + INJECTION * case.m / 2
              + injection)
    pumped = case.m * (opamp.residual + SYSTEMATIC) + SIGMA_SPAN * opamp.reversing_sigma
    room_low = vref - EDGE
    room_high = min(s["vdd"] for s in tech.corners.values()) - EDGE - vref
    zigzag_charge = abs(case.background) * max(case.tau1, case.tau3) * eta_low
    below = charge + (zigzag_charge if case.background < 0 else 0.0)
    kappa = low.area / nominal.area
    if "c2" in case.override:
        c2 = case.override["c2"][0]
        c2_units, c2_side = _units(nominal, c2)
    else:
        c2_units, c2_side = _units(nominal, (below / kappa + c1 * pumped) / room_low)
        # the model grows the sides by a different amount at each corner, so step
        # up to the bound
        while (below / low.capacitance(c2_side, c2_side, c2_units)
               + c1 / nominal.capacitance(c2_side, c2_side, c2_units) * pumped) > room_low:
            c2_side = round(c2_side + GRID, 6)
        c2 = nominal.capacitance(c2_side, c2_side, c2_units)
    c2_low = low.capacitance(c2_side, c2_side, c2_units)
    need_low = below / c2_low + c1 / c2 * pumped
    if need_low > room_low + 1e-12:
        _refuse("override.c2_pf", f"needs {need_low:.3f} V below the reset level, "
                                  f"{room_low:.3f} V are there")

    # zigzag and the well of sweep A above the reset level
    above = (WELL * theory.ELEMENTARY_CHARGE + leak * sweep
             + (zigzag_charge if case.background > 0 else 0.0))
    need_high = above / c2_low + c1 / c2 * SIGMA_SPAN * opamp.reversing_sigma
    if need_high > room_high:
        _refuse("background.current_na, timing.tau1_us",
                f"zigzag {zigzag_charge / c2_low:.3f} V and the well need {need_high:.3f} V "
                f"above the reset level, {room_high:.3f} V are there")

    # MiM area
    cc_side = nominal.square_for(opamp.cc)
    area = c1_units * c1_side ** 2 + c2_units * c2_side ** 2 + cc_side ** 2
    if area > MIM_AREA:
        _refuse("detector.cdet_pf", f"C1, C2 and Cc take {area:.0f} um2 of MiM, more than "
                                    f"{MIM_AREA:.0f} um2")
    return {"c2": c2, "c2_side": c2_side, "c2_units": c2_units, "c2_low": c2_low,
            "need_low": need_low, "need_high": need_high, "leak": leak, "area": area,
            "cc_side": cc_side, "zigzag_charge": zigzag_charge}


def _supply(opamp, tech):
    return {corner: opamp.ibias * tech.ptat_factor(corner) * (2 + opamp.sink_units + PTAT_LEGS)
            for corner in tech.corners}


def _responses(opamp, tech, vref, load):
    """DC gain and unity-gain frequency of the sized op-amp at each corner, with
    the corner's PTAT current."""
    netlist = _opamp_netlist(opamp, tech)
    return {corner: operating.opamp_response(netlist, settings, vref,
                                             opamp.ibias * tech.ptat_factor(corner), load)
            for corner, settings in tech.corners.items()}


def _rejections(case, tech, timing, c1_sizes, caps, width, vref, responses, cp):
    """Rejection of the psi bench at each corner from the per-phase network, with
    the corner's MiM, switches and op-amp, and the least of it with S1, S2, S3 or
    all three weak under mismatch."""
    nominal, weak = {}, {}
    for corner, settings in tech.corners.items():
        mim = tech.mim[settings["rescap"]]
        typical = _switch_resistance(tech, corner, width, vref)
        spread = operating.weak_switch_resistance(settings, width, vref)
        a0, gbw = responses[corner]

        def network(r1, r2, r3):
            return cycles.Network(
                c1=mim.capacitance(c1_sizes[0], c1_sizes[0], c1_sizes[1]),
                c2=mim.capacitance(caps["c2_side"], caps["c2_side"], caps["c2_units"]),
                cdet=case.cdet, cp=cp, r1=r1, r2=r2, r3=r3, a0=a0, gbw=gbw,
                r4=_switch_resistance(tech, corner, SWITCH_WIDTHS[0], vref),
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


def _dump_slews(case, opamp, tech, c1, c2, responses):
    """Whether the dump's first rate of change exceeds what the op-amp can slew,
    through its tail into Cc or its sink into the load and C2."""
    step = abs(case.background) * max(case.tau1, case.tau3) / c2
    for corner in tech.corners:
        current = opamp.ibias * tech.ptat_factor(corner)
        slew = min(current / opamp.cc, current * opamp.sink_units / (LOAD + c2))
        rate = step * 2 * math.pi * responses[corner][1] * c2 / (c1 + c2)
        if rate > slew:
            return True
    return False


# =============================================================================
# Sizing file
# =============================================================================

RULE = "# " + "=" * 77


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def _table(name, entries):
    width = max(len(key) for key in entries)
    lines = [f"[{name}]"]
    lines += [f"{key:<{width}} = {_value(value)}" for key, value in entries.items()]
    return lines


def _title(text):
    return ["", RULE, f"# {text}", RULE, ""]


def case_table(case, source):
    return {"name": case.name, "source": source, "mode": case.mode, "chopper": case.chopper,
            "cdet_pf": case.cdet * 1e12, "rd_gohm": case.rd / 1e9, "bias_v": case.bias,
            "signal_pa": case.signal * 1e12, "signal_shape": case.signal_shape,
            "background_na": case.background * 1e9, "f_khz": case.f / 1e3,
            "tau1_us": case.tau1 * 1e6, "tau2_us": case.tau2 * 1e6,
            "tau3_us": case.tau3 * 1e6, "tau4_us": case.tau4 * 1e6,
            "m": case.m, "n": case.n}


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


def render(case, source, opamp, pixel, tech, command):
    lines = [RULE, f"# sizing.toml  sizes and predicted figures of {case.name}", RULE,
             f"# Generated by '{command}' from {source}.",
             "# Change the case and rerun the command rather than editing this file.", ""]
    lines += _table("case", case_table(case, source))
    lines += _title("Operating point")
    lines += _table("bias", {"vref_v": pixel.figures["vref_v"], "ibias_ua": opamp.ibias * 1e6,
                             "ibias_tnom": TNOM})
    for group, devices in (("opamp", opamp_devices(opamp, tech)),
                           ("ptat", ptat_devices(opamp, tech)),
                           ("pixel", pixel_devices(pixel))):
        lines += _title(f"{group.capitalize()} devices (um); m counts parallel fingers")
        for device in devices.values():
            lines += _table(f"{group}.{device.name}", {
                "model": device.model, "w": device.w, "l": device.l, "m": device.m,
                "role": device.role})
            lines.append("")
        lines.pop()
    if case.override:
        lines += _title("Pinned by the case")
        lines += _table("override", {name: f"{value:.6g}: {reason}"
                                     for name, (value, reason) in case.override.items()})
    lines += _title("Predicted figures (worst corner of the tables unless named)")
    lines += _table("predicted", pixel.figures)
    return "\n".join(lines) + "\n"


def write(case, source=None, tech=None, command=None):
    """Sizes a case and writes design/NAME/sizing.toml; nothing is written on refusal."""
    source = source or (case.source.relative_to(ROOT) if case.source and
                        case.source.is_relative_to(ROOT) else case.source)
    tech = tech or technology()
    opamp, pixel = size(case, tech)
    text = render(case, str(source), opamp, pixel, tech,
                  command or f"gmci size {case.name}")
    target = sizing_path(case.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target, opamp, pixel
