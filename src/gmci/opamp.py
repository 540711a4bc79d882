# =============================================================================
# opamp.py  two-stage chopped op-amp chosen from gm/ID tables
# =============================================================================

import itertools
import math
from dataclasses import dataclass, field

from gmci import gmid, operating, passives
from gmci.design import Device, SizingError
from gmci.netlist import render_cell
from gmci.technology import NULLING, TNOM

# =============================================================================
# Bounds and candidates
# =============================================================================

GAIN_DB        = 66.0       # target at every corner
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
LOAD           = 0.5e-12    # F at out
VREF_MARGIN    = 0.05       # V above the pair's Vgs and the tail's Vdsat
LAYOUT_FACTOR  = 8.0        # um2 of cell per um2 of gate, from the first op-amp layout

# Units of the first design (doc/opamp.rst) and the choices among them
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

# Devices whose size is a layout choice
SWITCH         = {"model": "nfet_01v8", "w": 0.5, "l": 0.15, "m": 1}
INVERTER_P     = {"model": "pfet_01v8", "w": 1.0, "l": 0.15, "m": 1}
INVERTER_N     = {"model": "nfet_01v8", "w": 0.5, "l": 0.15, "m": 1}


# =============================================================================
# Candidates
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


def evaluate(choice, tech, vref):
    opamp = Opamp(*choice)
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


def choose(tech, vref, pumping, currents=BIAS_CURRENTS, ceiling=1.0):
    """The candidate with the least supply current, then the least area.

    The area counts the gates at LAYOUT_FACTOR, Cc, and the share of C2 that
    the op-amp's offsets take: C1 (m x residual + 3.5 sigma of the reversing
    offset) over the room below the reset level. pumping holds C1 / room and m.
    """
    weight, cycles = pumping
    density = tech.mim["nom"].area
    found = [opamp for opamp in (evaluate(choice, tech, vref) for choice in
                                 itertools.product(PAIR_FINGERS, PAIR_LENGTHS, PMOS_LENGTHS,
                                                   NMOS_LENGTHS, SINK_UNITS, currents))
             if opamp is not None and opamp.vref_needed <= ceiling + 1e-9]
    if not found:
        raise SizingError(f"override.ibias_ua: no op-amp of the candidates meets {GAIN_DB:g} dB, "
                          f"{GBW / 1e6:g} MHz, a residual offset of {RESIDUAL * 1e3:.3g} mV and "
                          f"vref {ceiling:.2f} V at every corner")

    def cost(opamp):
        share = weight * (cycles * (opamp.residual + SYSTEMATIC)
                          + SIGMA_SPAN * opamp.reversing_sigma)
        area = LAYOUT_FACTOR * opamp.area + (opamp.cc + share) / density
        return round(opamp.supply["tt"], 12), area

    return min(found, key=cost)


# =============================================================================
# Devices and runs
# =============================================================================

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


def netlist(opamp, tech):
    return render_cell("gmci_opamp", {"opamp": opamp_devices(opamp, tech), "bias": {}},
                       "sizing run")


def responses(opamp, tech, vref, load):
    """DC gain and unity-gain frequency of the sized op-amp at each corner, with
    the corner's PTAT current."""
    text = netlist(opamp, tech)
    return {corner: operating.opamp_response(text, settings, vref,
                                             opamp.ibias * tech.ptat_factor(corner), load)
            for corner, settings in tech.corners.items()}
