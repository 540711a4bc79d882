# =============================================================================
# technology.py  corners, device tables and passives seen by the sizing
# =============================================================================

import tomllib
from dataclasses import dataclass

from gmci import gmid, passives
from gmci.design import SizingError

TNOM           = 27.0
NULLING        = "res_xhigh_po_0p35"
PTAT_RESISTOR  = "res_high_po_0p35"     # its temperature coefficient is simulated
PTAT_PNP       = "pnp_05v5_W0p68L0p68"
PTAT_RATIO     = 8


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


def technology(report=None):
    corners = corner_settings()
    gmid.build()
    keys = {(settings["rescap"], settings["temp"]) for settings in corners.values()}
    keys.add(("nom", TNOM))
    tech = Technology(
        corners=corners,
        nfet={name: gmid.load("nfet_01v8", name) for name in corners},
        pfet={name: gmid.load("pfet_01v8", name) for name in corners},
        nfet_mismatch=gmid.load_mismatch("nfet_01v8"),
        pfet_mismatch=gmid.load_mismatch("pfet_01v8"),
        mim={rescap: passives.mim(rescap) for rescap in {key[0] for key in keys}},
        nulling={key: passives.resistor(NULLING, *key) for key in keys},
        ptat={key: passives.resistor(PTAT_RESISTOR, *key) for key in keys},
        delta_vbe=passives.delta_vbe(PTAT_PNP, PTAT_RATIO, 0.5e-6, TNOM))
    if report:
        report(f"tables: gm/ID, MiM and resistors loaded at {len(corners)} corners "
               f"({', '.join(corners)})")
    return tech
