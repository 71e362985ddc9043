# ----------------------------------------------------------------------
# sizing.py  Read and check the cells' sizing files
# ----------------------------------------------------------------------

from __future__ import annotations

import json
import re
from pathlib import Path

from .spiral import Spiral, SpiralError


# Every error names the file and the wrong key, so that a garbled sizing
# file reads as a designer's mistake and not as a Python traceback.
class SizingError(ValueError):
    """A sizing file that is missing, unreadable or incomplete."""


# Keys of each cell's sizing file
MOS = {"model": str, "w_um": float, "l_um": float, "ng": int}
SCHEMA = {
    "qvco_core": {
        "core": MOS,
        "coupling": MOS,
        "tail": MOS,
        "mirror": MOS,
        "varactor": MOS,
        "bias_r": {"model": str, "w_um": float, "l_um": float},
        "bias_c": {"model": str, "w_um": float, "l_um": float},
        "dummies": {"nmos_per_end": int, "pmos_per_end": int},
    },
    "ilfd_core": {
        "qvco_core": str,
        "tank_l": {"model": str, "w_um": float, "s_um": float, "d_um": float, "nr_r": int},
        "tank_c": {"model": str, "w_um": float, "l_um": float},
        "match_l": {"model": str, "w_um": float, "s_um": float, "d_um": float, "nr_r": int},
        "match_c": {"model": str, "w_um": float, "l_um": float},
        "match_form": str,
        "ibias_ua": float,
    },
    "tank_spiral": {
        "tank_l": {"model": str, "w_um": float, "s_um": float, "d_um": float, "nr_r": int},
    },
}

# Kit device of each group
MODELS = {
    "core": "sg13_lv_nmos", "coupling": "sg13_lv_nmos", "tail": "sg13_lv_nmos",
    "mirror": "sg13_lv_nmos", "varactor": "sg13_lv_pmos", "bias_r": "rppd",
    "bias_c": "cap_cmim", "tank_l": "inductor2", "match_l": "inductor2",
    "tank_c": "cap_cmim", "match_c": "cap_cmim",
}

# Groups whose device is a choice, per cell
MODEL_CHOICES = {
    "ilfd_core": {"tank_l": ("inductor2", "inductor3")},
}

# Keys that name a circuit form
FORMS = {"match_form": ("series", "lsection")}

# Geometry keys of a spiral group
SPIRAL_KEYS = {"w": "w_um", "s": "s_um", "d": "d_um", "nr_r": "nr_r"}

# Drawing grid of a finger width, um
FINGER_GRID_UM = 0.005

# Optional keys of a group, with their choices and default: the kit PCell a
# varactor is drawn as (pmos, or rfpmos, the kit's RF cell, which the netlist
# then writes in the model's RF form, rfmode=1)
OPTIONAL = {
    "qvco_core": {"varactor": {"drawn_as": (("pmos", "rfpmos"), "pmos")}},
}


def _check_value(path: Path, key: str, value, kind):
    if kind is str:
        if not isinstance(value, str) or not value:
            raise SizingError(f"{path}: key '{key}' must be a non-empty string, found {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{path}: key '{key}' must be a number, found {value!r}")
    if kind is int:
        if int(value) != value:
            raise SizingError(f"{path}: key '{key}' must be a whole number, found {value!r}")
        value = int(value)
    else:
        value = float(value)
    if key.endswith(("per_end",)):
        if value < 0:
            raise SizingError(f"{path}: key '{key}' must not be negative, found {value!r}")
    elif value <= 0:
        raise SizingError(f"{path}: key '{key}' must be positive, found {value!r}")
    return value


# A MOS group is one drawn device, written as one instance with its ng. A key
# that would split it (m=, several instances) is refused, and so is a finger
# width off the drawing grid, whose drawn width the netlist's w would miss.
def _check_mos(path: Path, cell: str, group: str, entry: dict, out: dict) -> None:
    optional = OPTIONAL.get(cell, {}).get(group, {})
    extra = sorted(set(entry) - set(MOS) - set(optional))
    if extra:
        raise SizingError(f"{path}: key '{group}.{extra[0]}' is not a key of a MOS device "
                          f"({', '.join(list(MOS) + list(optional))}): device '{group}' is drawn and written as "
                          "one instance with its ng")
    for key, (choices, default) in optional.items():
        value = entry.get(key, default)
        if value not in choices:
            names = ", ".join(f"'{name}'" for name in choices)
            raise SizingError(f"{path}: key '{group}.{key}' must be one of {names}, found {value!r}")
        out[key] = value
    finger = out["w_um"] / out["ng"]
    if abs(finger / FINGER_GRID_UM - round(finger / FINGER_GRID_UM)) > 1e-6:
        raise SizingError(f"{path}: keys '{group}.w_um' and '{group}.ng' give fingers of {finger:.6g} um, off the "
                          f"{FINGER_GRID_UM * 1000:g} nm grid, so device '{group}' would be drawn wider or narrower "
                          "than its netlist writes it")


def _check_model(path: Path, cell: str, group: str, model: str) -> None:
    choices = MODEL_CHOICES.get(cell, {}).get(group)
    if choices is None:
        if model != MODELS[group]:
            raise SizingError(
                f"{path}: key '{group}.model' must be '{MODELS[group]}' (the device drawn), found {model!r}")
    elif model not in choices:
        names = ", ".join(f"'{name}'" for name in choices)
        raise SizingError(f"{path}: key '{group}.model' must be one of {names}, found {model!r}")


# Use spiral.py's own PCell check, so that the sizing file and the spiral
# model refuse the same geometries. Its message names the value at fault
# before " is ", and the group is named when it names more than one.
def _check_spiral(path: Path, group: str, entry: dict) -> None:
    try:
        Spiral(entry["model"], entry["w_um"], entry["s_um"], entry["d_um"], entry["nr_r"])
    except SpiralError as err:
        head = re.match(r"\w+: (.*?) is ", str(err))
        names = re.findall(r"(\w+)=", head.group(1)) if head else []
        key = SPIRAL_KEYS.get(names[0]) if len(names) == 1 else None
        full = f"{group}.{key}" if key else group
        raise SizingError(f"{path}: key '{full}' is refused by the PCell limits ({err})") from None


def load(path) -> dict:
    """Read a sizing file, check every key the cell needs, and return it.

    Raises SizingError naming the file and the key for a missing file, bad
    JSON, an unknown cell, a missing key, a non-numeric or non-positive size,
    a device group that names another kit device than the ones drawn, a MOS
    group with a key that would split it or a finger off the drawing grid,
    an unknown form, or an inductor3 that the PCell cannot draw.
    """
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise SizingError(f"{path}: not valid JSON (line {err.lineno}: {err.msg})") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: the top level must be an object")
    cell = data.get("cell")
    if cell not in SCHEMA:
        raise SizingError(f"{path}: key 'cell' must be one of {sorted(SCHEMA)}, found {cell!r}")
    out = {"cell": cell}
    for group, spec in SCHEMA[cell].items():
        if group not in data:
            raise SizingError(f"{path}: key '{group}' is missing")
        if not isinstance(spec, dict):
            out[group] = _check_value(path, group, data[group], spec)
            if group in FORMS and out[group] not in FORMS[group]:
                names = ", ".join(f"'{name}'" for name in FORMS[group])
                raise SizingError(f"{path}: key '{group}' must be one of {names}, found {out[group]!r}")
            continue
        entry = data[group]
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: key '{group}' must be an object")
        out[group] = {}
        for key, kind in spec.items():
            full = f"{group}.{key}"
            if key not in entry:
                raise SizingError(f"{path}: key '{full}' is missing")
            out[group][key] = _check_value(path, full, entry[key], kind)
        if spec is MOS:
            _check_mos(path, cell, group, entry, out[group])
        model = out[group].get("model")
        if model is not None:
            _check_model(path, cell, group, model)
        if model == "inductor3":
            _check_spiral(path, group, out[group])
    return out
