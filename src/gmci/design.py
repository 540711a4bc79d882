# =============================================================================
# design.py  sizing files and per-case build folders
# =============================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS = {"nfet_01v8", "pfet_01v8", "cap_mim_m3_1", "res_xhigh_po_0p35", "res_high_po_0p35",
          "pnp_05v5_W3p40L3p40", "pnp_05v5_W0p68L0p68"}

# Device groups of a sizing file and the devices that each must hold. A group
# other than the op-amp's is read when it is present, so a sizing written
# before the PTAT and the pixel existed still loads.
GROUPS = {
    "opamp": ("mb", "m5", "m7", "m1", "m2", "m3", "m4", "m6",
              "chopper_in", "chopper_out", "inv_p", "inv_n", "cc", "rz"),
    "ptat":  ("source", "output", "bias_leg", "q1", "q8", "r", "bias", "tail", "pair", "load",
              "cg", "kick", "pullup", "sense", "charge", "reset", "ch"),
    "pixel": ("c1", "c2", "s1", "s2", "s3", "s4"),
}
OPTIONAL = {"ptat", "pixel"}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    m: int
    role: str


def _device(group, name, table):
    if not isinstance(table, dict):
        raise SizingError(f"{group}.{name}: must be a table")
    for key in ("model", "w", "l", "m"):
        if key not in table:
            raise SizingError(f"{group}.{name}: missing field '{key}'")
    if table["model"] not in MODELS:
        raise SizingError(f"{group}.{name}.model: unknown model '{table['model']}'")
    for key in ("w", "l"):
        value = table[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise SizingError(f"{group}.{name}.{key}: must be a positive number, got {value!r}")
    count = table["m"]
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise SizingError(f"{group}.{name}.m: must be a whole number of at least 1, got {count!r}")
    return Device(name, table["model"], float(table["w"]), float(table["l"]), count,
                  str(table.get("role", "")))


def _group(path, data, group):
    tables = data.get(group)
    if not isinstance(tables, dict):
        raise SizingError(f"{path}: no [{group}] table")
    devices = {name: _device(group, name, table) for name, table in tables.items()
               if name != "predicted"}
    for need in GROUPS[group]:
        if need not in devices:
            raise SizingError(f"{path}: {group}.{need} is missing")
    return devices


def load_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizing file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    sizing = {"case": data.get("case", {}), "bias": data.get("bias", {}),
              "predicted": data.get("predicted", data.get("opamp", {}).get("predicted", {}))}
    for group in GROUPS:
        if group in OPTIONAL and group not in data:
            continue
        sizing[group] = _group(path, data, group)
    return sizing


def project_path(path):
    """A path as the project names it, relative to its root."""
    return os.path.relpath(os.path.abspath(path), ROOT)


def committed_sizing(name):
    return ROOT / "design" / name / "sizing.toml"


def built_sizing(name):
    return ROOT / "build" / name / "sizing.toml"


def sizing_path(name):
    """The sizing that a sized name stands for: the committed one under design/
    where there is one, so the signed-off reference never comes from a daily
    run, else the one that gmci size wrote under build/."""
    committed = committed_sizing(name)
    return committed if committed.is_file() else built_sizing(name)


def build_dir(case):
    return ROOT / "build" / case
