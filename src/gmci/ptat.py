# =============================================================================
# ptat.py  PTAT bias cell and the supply current with its spread
# =============================================================================

from gmci import passives
from gmci.design import Device
from gmci.technology import PTAT_PNP, PTAT_RATIO, PTAT_RESISTOR, TNOM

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


def supply(opamp, tech):
    """Supply current of the op-amp and the PTAT at each corner, with the PTAT's
    spread of the bias current."""
    return {corner: opamp.ibias * tech.ptat_factor(corner) * (2 + opamp.sink_units + PTAT_LEGS)
            for corner in tech.corners}
