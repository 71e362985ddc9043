# ----------------------------------------------------------------------
# varactor.py  C and Q tables of the tank varactor
# ----------------------------------------------------------------------
"""C, G and Q of sg13_lv_pmos as the tank varactor, from ngspice sweeps.

Drain, source and body are on VTUNE. The direct form has its gate on the
output at 1.2 V, the inversion form at 0 V. Each table holds one corner,
form and model (quasi-static, rfmode=0, or the kit's RF form, rfmode=1),
both at pre_layout=1, at 11.25 GHz over VTUNE 0 to 1.2 V. The tables,
their scaling, the charge length and the study are described in the
Varactor tables datasheet.
"""

from __future__ import annotations

import argparse
import bisect
import hashlib
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .gmid import (CORNERS, GmidError, _axis, _env, _fmt, _nested, grid, kit_dir, kit_stamp,
                   ngspice_version, read_wrdata, run_ngspice)
from .netlist import _rel

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "varactor"

FORMAT = "dapsize-varactor-2"
GENERATOR = "python -m dapsize.varactor sweep"
DECK = "dapsize/templates/varactor_sweep.sp.j2"

# ----------------------------------------------------------------------
# Sweep set-up
# ----------------------------------------------------------------------

DEVICE = "sg13_lv_pmos"

# Forms by the gate's DC level, models by rfmode
FORM_NAMES = ("direct", "inversion")
MODEL_NAMES = ("qs", "rf")
GATE_V = 1.2
FORM_GATE_V = {"direct": GATE_V, "inversion": 0.0}
RFMODE = {"qs": 0, "rf": 1}
PRE_LAYOUT = 1
KIT_MODEL = {"qs": "sg13g2_lv_pmos_psp", "rf": "sg13g2_lv_pmos_psp_rf"}

LENGTHS_UM = (0.13, 0.2, 0.25, 0.35, 0.5, 1.0)
FINGERS_UM = (1.0, 2.0, 4.0)
FINGER_UM = 2.0

# Quasi-static: two drawn copies per L and finger width, C and G affine in W
DRAWN_NG = (5, 20)

# RF form: one instance per finger count, Z interpolated in 1/ng between
NG_AXIS = (1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 18, 20, 24, 28, 32, 36, 40)

# VTUNE grid in mV
VTUNE_MV = (0, 1200, 25)

TEMP_C = 27
FREQ_HZ = 11.25e9

UNITS = {
    "qs": {
        "c_ff_um": "fF/um",
        "g_us_um": "uS/um",
        "q":       "1",
        "c0_ff":   "fF",
        "g0_us":   "uS",
    },
    "rf": {
        "c_ff":    "fF",
        "g_us":    "uS",
        "q":       "1",
    },
}
SCALING = {
    "qs": "C = c_ff_um * W + c0_ff, G = g_us_um * W + g0_us at each finger width, W in um",
    "rf": "C and G of one instance of ng fingers; between ng nodes 1/Y is linear in 1/ng",
}
TERMINALS = {
    "direct":    "gate on the output at its DC level, drain, source and body on VTUNE",
    "inversion": "gate at 0 V DC behind the coupling cap_cmim, drain, source and body on VTUNE",
}

# Tolerances of a VTUNE on the grid's ends, of a swept L, finger width and finger count
VTUNE_TOL_V = 1e-9
L_TOL_UM = 1e-9
FINGER_TOL_UM = 1e-9
NG_TOL = 1e-6

# Kit sources of the charge length, relative to the kit
PARM_LIB = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
PSP_MODULE = "libs.tech/verilog-a/psp103/PSP103_module.include"
PSP_MACROS = "libs.tech/verilog-a/psp103/PSP103_macrodefs.include"
NQS_OSDI = "libs.tech/ngspice/osdi/psp103_nqs.osdi"
KIT_FILES = (NQS_OSDI, PARM_LIB, PSP_MODULE, PSP_MACROS)


class VaractorError(GmidError):
    """A varactor table, sweep or lookup that cannot be used.

    The kit and ngspice helpers shared with dapsize.gmid raise GmidError,
    the base class: catch GmidError to catch both.
    """


def _check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise VaractorError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")


def _check_form_model(form: str, model: str) -> None:
    if form not in FORM_NAMES:
        raise VaractorError(f"unknown varactor form '{form}' (known: {', '.join(FORM_NAMES)})")
    if model not in MODEL_NAMES:
        raise VaractorError(f"unknown varactor model '{model}' (known: {', '.join(MODEL_NAMES)})")


# ----------------------------------------------------------------------
# Charge length from the kit
# ----------------------------------------------------------------------

_NUMBER = r"\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?"
_TOKEN = re.compile(rf"\s*(?:({_NUMBER})|([A-Za-z_]\w*)|(<=|>=|==|!=|[-+*/()<>?:]))")


class _Expression:
    """A kit parameter expression: numbers, names, + - * /, comparisons and ?:."""

    def __init__(self, text: str, names: dict, where: str):
        self.tokens, pos = [], 0
        while pos < len(text):
            match = _TOKEN.match(text, pos)
            if match is None or match.end() == pos:
                if text[pos:].strip() == "":
                    break
                raise VaractorError(f"{where}: cannot read '{text}' at '{text[pos:pos + 12]}'")
            self.tokens.append(match.groups())
            pos = match.end()
        self.names, self.where, self.text, self.k = names, where, text, 0

    def value(self) -> float:
        result = self._ternary()
        if self.k != len(self.tokens):
            raise VaractorError(f"{self.where}: cannot read '{self.text}' (trailing tokens)")
        return result

    def _peek(self):
        return self.tokens[self.k][2] if self.k < len(self.tokens) else None

    def _take(self, op: str) -> None:
        if self._peek() != op:
            raise VaractorError(f"{self.where}: cannot read '{self.text}' (expected '{op}')")
        self.k += 1

    def _ternary(self) -> float:
        test = self._compare()
        if self._peek() != "?":
            return test
        self.k += 1
        first = self._ternary()
        self._take(":")
        second = self._ternary()
        return first if test else second

    def _compare(self) -> float:
        left = self._sum()
        op = self._peek()
        if op in ("<", ">", "<=", ">=", "==", "!="):
            self.k += 1
            right = self._sum()
            return float({"<": left < right, ">": left > right, "<=": left <= right, ">=": left >= right,
                          "==": left == right, "!=": left != right}[op])
        return left

    def _sum(self) -> float:
        total = self._product()
        while self._peek() in ("+", "-"):
            op = self._peek()
            self.k += 1
            total = total + self._product() if op == "+" else total - self._product()
        return total

    def _product(self) -> float:
        total = self._unary()
        while self._peek() in ("*", "/"):
            op = self._peek()
            self.k += 1
            total = total * self._unary() if op == "*" else total / self._unary()
        return total

    def _unary(self) -> float:
        if self._peek() in ("+", "-"):
            op = self._peek()
            self.k += 1
            return self._unary() if op == "+" else -self._unary()
        if self.k >= len(self.tokens):
            raise VaractorError(f"{self.where}: cannot read '{self.text}' (ends early)")
        number, name, op = self.tokens[self.k]
        self.k += 1
        if number is not None:
            return float(number)
        if name is not None:
            if name not in self.names:
                raise VaractorError(f"{self.where}: '{self.text}' names '{name}', which is not an instance parameter")
            return float(self.names[name])
        if op == "(":
            inner = self._ternary()
            self._take(")")
            return inner
        raise VaractorError(f"{self.where}: cannot read '{self.text}' at '{op}'")


def model_card(kit: Path, model: str) -> dict:
    """The parameters of one kit model card as text, lower-case names."""
    path = kit / PARM_LIB
    try:
        text = path.read_text()
    except OSError as err:
        raise VaractorError(f"{path}: cannot read the kit's parameter file ({err.strerror})") from None
    name = KIT_MODEL[model]
    start = re.search(rf"^\.model\s+{name}\s+\S+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if start is None:
        raise VaractorError(f"{path}: no .model {name}")
    lines = [start.group(1)]
    for line in text[start.end() + 1:].splitlines():
        if not line.startswith("+"):
            break
        lines.append(line[1:])
    return {key.lower(): value.strip("'") for key, value in
            re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", " ".join(lines))}


def psp_charge_length(kit: Path) -> dict:
    """LEN and the LEcv clip of the kit's PSP103 source, its form checked."""
    module, macros = kit / PSP_MODULE, kit / PSP_MACROS
    try:
        source, defs = module.read_text(), macros.read_text()
    except OSError as err:
        raise VaractorError(f"{err.filename}: cannot read the kit's PSP103 source ({err.strerror})") from None
    forms = {
        "iL":     r"iL\s*=\s*`LEN\s*/\s*L_i\s*;",
        "iW":     r"iW\s*=\s*`WEN\s*/\s*W_i\s*;",
        "W_i":    r"W_i\s*=\s*`CLIP_LOW\(W_i \* invNF, 1\.0e-9\);",
        "delLPS": r"delLPS\s*=\s*LVARO \* \(1\.0 \+ LVARL \* iL\) \* \(1\.0 \+ LVARW \* iW\);",
        "LEcv":   r"LEcv\s*=\s*`CLIP_LOW\(L_i \+ delLPS - 2\.0 \* LAP \+ DLQ, ([0-9.eE+-]+)\);",
    }
    found = {}
    for key, pattern in forms.items():
        match = re.search(pattern, source)
        if match is None:
            raise VaractorError(f"{module}: the {key} line is not in the form the charge length assumes")
        found[key] = match
    length = re.search(r"^`define\s+LEN\s+([0-9.eE+-]+)", defs, re.MULTILINE)
    if length is None:
        raise VaractorError(f"{macros}: no `define LEN")
    return {"len_m": float(length.group(1)), "clip_m": float(found["LEcv"].group(1))}


def lecv_m(card: dict, psp: dict, l_um: float, finger_um: float, ng: int, rfmode: int, where: str,
           pre_layout: int = PRE_LAYOUT) -> float:
    """PSP103's charge length before its clip, in m.

    LEcv = L + delLPS - 2 LAP + DLQ, delLPS = LVARO (1 + LVARL LEN/L)
    (1 + LVARW LEN/W), W the finger width.
    """
    names = {"pre_layout": pre_layout, "rfmode": rfmode, "ng": ng, "w": finger_um * ng * 1e-6, "l": l_um * 1e-6}
    values = {}
    for key in ("lvaro", "lvarl", "lvarw", "lap", "dlq", "swgeo"):
        if key not in card:
            raise VaractorError(f"{where}: key '{key}' is missing from the model card")
        values[key] = _Expression(card[key], names, f"{where} {key}").value()
    if values["swgeo"] != 1:
        raise VaractorError(f"{where}: swgeo is {values['swgeo']:g}, the charge length assumes 1")
    l_m, w_m = l_um * 1e-6, finger_um * 1e-6
    del_lps = values["lvaro"] * (1 + values["lvarl"] * psp["len_m"] / l_m) * (1 + values["lvarw"] * psp["len_m"] / w_m)
    return l_m + del_lps - 2 * values["lap"] + values["dlq"]


def charge_lengths(kit: Path, lengths_um=LENGTHS_UM, fingers_um=FINGERS_UM, pre_layout: int = PRE_LAYOUT) -> dict:
    """LEcv in nm of both models at each finger width and L, with the clip."""
    psp = psp_charge_length(kit)
    out = {"len_um": psp["len_m"] * 1e6, "clip_nm": psp["clip_m"] * 1e9, "pre_layout": pre_layout,
           "form": "L + delLPS - 2 LAP + DLQ before its clip, delLPS = LVARO (1 + LVARL LEN/L) (1 + LVARW LEN/W)",
           "lecv_nm": {}}
    for model, kinds in (("qs", (("qs", 3),)), ("rf", (("rf", 3), ("rf_ng_below_3", 2)))):
        card = model_card(kit, model)
        where = f"$PDK_ROOT/ihp-sg13g2/{PARM_LIB} {KIT_MODEL[model]}"
        for key, ng in kinds:
            out["lecv_nm"][key] = [[round(lecv_m(card, psp, l, f, ng, RFMODE[model], where, pre_layout) * 1e9, 4)
                                    for l in lengths_um] for f in fingers_um]
    return out


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def _copies(model: str, lengths_um, fingers_um) -> list[dict]:
    counts = DRAWN_NG if model == "qs" else NG_AXIS
    return [{"name": f"F{i}L{j}N{k}", "w_um": _fmt(f * ng), "l_um": _fmt(l), "ng": ng}
            for i, f in enumerate(fingers_um) for j, l in enumerate(lengths_um) for k, ng in enumerate(counts)]


def _currents(copies: list[dict]) -> list[str]:
    return [f"i(v{c['name'].lower()})" for c in copies]


def deck_name(corner: str, form: str, model: str) -> str:
    return f"{DEVICE}_{form}_{model}_{corner}.sp"


def render_sweep(corner: str, form: str = "direct", model: str = "qs", lengths_um=LENGTHS_UM,
                 fingers_um=FINGERS_UM, data: str = "ac.txt", copies: list[dict] | None = None,
                 offset_v: float = 0.0) -> str:
    """The sweep deck of one corner, form and model, every L and finger width in one run.

    copies replaces the table's copies and offset_v shifts the VTUNE grid,
    for the check between table points.
    """
    _check_corner(corner)
    _check_form_model(form, model)
    vtune = grid(VTUNE_MV)
    if offset_v:
        vtune = vtune[:-1] + offset_v
    copies = copies or _copies(model, lengths_um, fingers_um)
    return _env().get_template("varactor_sweep.sp.j2").render(
        deck=deck_name(corner, form, model), device=DEVICE, corner=corner, form=form, model=model,
        rfmode=RFMODE[model], pre_layout=PRE_LAYOUT, temp_c=TEMP_C, gate_v=_fmt(FORM_GATE_V[form]),
        copies=copies, currents=_currents(copies),
        vtune={"start": _fmt(vtune[0]), "step": _fmt(VTUNE_MV[2] / 1000.0), "count": len(vtune)},
        freq_hz=f"{FREQ_HZ:.6g}", data=data)


def _admittance(ac: np.ndarray, column: int) -> np.ndarray:
    # admittance into a gate, -i(V) for a 1 V probe
    return -(ac[:, column] + 1j * ac[:, column + 1])


def tabulate(ac: np.ndarray, lengths_um, path: Path, model: str = "qs", fingers_um=(FINGER_UM,)) -> dict:
    """Table arrays from the data of one sweep.

    ac holds VTUNE, then the real and imaginary parts of the gate source
    current of each copy, finger width outer, then L, then finger count.
    Quasi-static arrays are (finger, L, VTUNE), RF-form arrays (finger, ng,
    L, VTUNE).
    """
    vtune = grid(VTUNE_MV)
    if ac.shape[0] != vtune.size or np.max(np.abs(ac[:, 0] - vtune)) > 1e-6:
        raise VaractorError(f"{path}: VTUNE does not follow the grid of the table")
    omega = 2 * math.pi * FREQ_HZ
    counts = DRAWN_NG if model == "qs" else NG_AXIS
    if ac.shape[1] != 1 + 2 * len(fingers_um) * len(lengths_um) * len(counts):
        raise VaractorError(f"{path}: {ac.shape[1]} columns, the sweep has "
                            f"{1 + 2 * len(fingers_um) * len(lengths_um) * len(counts)}")
    if model == "qs":
        shape = (len(fingers_um), len(lengths_um), vtune.size)
    else:
        shape = (len(fingers_um), len(counts), len(lengths_um), vtune.size)
    out = {name: np.empty(shape) for name in UNITS[model]}
    column = 1
    for i, finger in enumerate(fingers_um):
        for j, l_um in enumerate(lengths_um):
            ys = []
            for ng in counts:
                ys.append(_admittance(ac, column))
                column += 2
            where = f"L={l_um:g} um, finger {finger:g} um"
            for ng, y in zip(counts, ys):
                if np.any(y.imag <= 0):
                    raise VaractorError(f"{path}: C <= 0 at {where}, ng={ng}")
                if np.any(y.real <= 0):
                    raise VaractorError(f"{path}: G <= 0 at {where}, ng={ng}")
            if model == "qs":
                (ng_a, ng_b), (y_a, y_b) = counts, ys
                w_a, w_b = finger * ng_a, finger * ng_b
                c_a, c_b = y_a.imag / omega * 1e15, y_b.imag / omega * 1e15
                g_a, g_b = y_a.real * 1e6, y_b.real * 1e6
                c_um, g_um = (c_b - c_a) / (w_b - w_a), (g_b - g_a) / (w_b - w_a)
                if np.any(c_um <= 0):
                    raise VaractorError(f"{path}: C per um <= 0 at {where}")
                if np.any(g_um <= 0):
                    raise VaractorError(f"{path}: G per um <= 0 at {where}")
                out["c_ff_um"][i, j], out["g_us_um"][i, j] = c_um, g_um
                out["q"][i, j] = omega * c_um / g_um * 1e-9
                out["c0_ff"][i, j], out["g0_us"][i, j] = c_a - c_um * w_a, g_a - g_um * w_a
            else:
                for k, y in enumerate(ys):
                    out["c_ff"][i, k, j] = y.imag / omega * 1e15
                    out["g_us"][i, k, j] = y.real * 1e6
                    out["q"][i, k, j] = y.imag / y.real
    return out


def write_table(path: Path, header: dict, tables: dict) -> None:
    """One table file: JSON, generator on the first line, one quantity per line."""
    head = {"generated_by": f"{GENERATOR}: do not edit", **header}
    rows = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in head.items()]
    body = [f"  {json.dumps(name)}: {json.dumps(_nested(array), separators=(',', ':'))}"
            for name, array in tables.items()]
    text = "{" + ",\n".join(rows)[1:] + ',\n "tables": {\n' + ",\n".join(body) + "\n }\n}\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def varactor_stamp(kit: Path) -> dict:
    """The kit stamp of the gm/ID tables and the files of the RF form and charge length."""
    stamp = kit_stamp(kit)
    for name in KIT_FILES:
        if not (kit / name).is_file():
            raise VaractorError(f"kit file {kit / name} is missing")
        stamp["sha256"][f"$PDK_ROOT/ihp-sg13g2/{name}"] = hashlib.sha256((kit / name).read_bytes()).hexdigest()
    return stamp


def sweep_one(corner: str, form: str, model: str, out_dir: Path, lengths_um=LENGTHS_UM,
              fingers_um=FINGERS_UM, kit: Path | None = None, stamp: dict | None = None,
              version: str | None = None, lengths: dict | None = None) -> Path:
    """Sweep one corner, form and model and write its table; return the table's path."""
    kit = kit or kit_dir()
    out_dir = Path(out_dir)
    name = deck_name(corner, form, model)
    work = out_dir / "run" / Path(name).stem
    work.mkdir(parents=True, exist_ok=True)
    deck = work / name
    data = work / "ac.txt"
    data.unlink(missing_ok=True)
    deck.write_text(render_sweep(corner, form, model, lengths_um, fingers_um, data=data.name))
    run_ngspice(deck, kit)
    copies = _copies(model, lengths_um, fingers_um)
    ac = read_wrdata(data, 1 + 2 * len(copies), len(grid(VTUNE_MV)))
    tables = tabulate(ac, lengths_um, data, model, fingers_um)

    header = {
        "format":         FORMAT,
        "device":         DEVICE,
        "corner":         corner,
        "form":           form,
        "model":          model,
        "rfmode":         RFMODE[model],
        "pre_layout":     PRE_LAYOUT,
        "kit_section":    f"cornerMOSlv.lib mos_{corner}",
        "kit":            stamp or varactor_stamp(kit),
        "ngspice":        version or ngspice_version(),
        "deck":           DECK,
        "terminals":      TERMINALS[form],
        "frequency_hz":   FREQ_HZ,
        "gate_v":         FORM_GATE_V[form],
        "temp_c":         TEMP_C,
        "scaling":        SCALING[model],
        "units":          UNITS[model],
        "finger_um":      [float(f) for f in fingers_um],
        "ng":             list(DRAWN_NG if model == "qs" else NG_AXIS),
        "l_um":           [float(l) for l in lengths_um],
        "vtune_v":        [float(v) for v in grid(VTUNE_MV)],
        "charge_length":  lengths or charge_lengths(kit, lengths_um, fingers_um),
    }
    path = out_dir / table_name(corner, form, model)
    write_table(path, header, tables)
    load_table(path)
    return path


def sweep(out_dir: Path = TABLES, corners=CORNERS, lengths_um=LENGTHS_UM, fingers_um=FINGERS_UM,
          forms=FORM_NAMES, models=MODEL_NAMES, jobs: int = 2) -> list[Path]:
    """Sweep every corner, form and model, at most jobs ngspice runs at a time."""
    kit = kit_dir()
    stamp, version = varactor_stamp(kit), ngspice_version()
    lengths = charge_lengths(kit, lengths_um, fingers_um)
    # longest runs first: the RF form's decks hold the most instances
    runs = [(c, f, m) for m in sorted(models, key=lambda m: m != "rf") for c in corners for f in forms]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = [pool.submit(sweep_one, c, f, m, out_dir, lengths_um, fingers_um, kit, stamp, version, lengths)
                   for c, f, m in runs]
        return [f.result() for f in futures]


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def table_name(corner: str, form: str = "direct", model: str = "qs") -> str:
    return f"{DEVICE}_{form}_{model}_{corner}.json"


class Varactor(NamedTuple):
    """Small-signal figures of one varactor: C in F, G in S, Q = omega C / G."""
    c_f: float
    g_s: float
    q: float


@dataclass
class Table:
    path: Path
    corner: str
    form: str
    model: str
    freq_hz: float
    finger_um: np.ndarray
    ng: np.ndarray
    l_um: np.ndarray
    vtune_v: np.ndarray
    values: dict
    lecv_nm: dict
    clip_nm: float
    _vtune: list = field(init=False, repr=False)
    _lengths: list = field(init=False, repr=False)
    _fingers: list = field(init=False, repr=False)
    _ng: list = field(init=False, repr=False)
    _rows: dict = field(init=False, repr=False)

    def __post_init__(self):
        # plain lists for the lookup, which numpy would slow down
        self._vtune = [float(v) for v in self.vtune_v]
        self._lengths = [float(l) for l in self.l_um]
        self._fingers = [float(f) for f in self.finger_um]
        self._ng = [int(n) for n in self.ng]
        self._rows = {}

    def l_index(self, l_um: float) -> int:
        for k, swept in enumerate(self._lengths):
            if abs(swept - l_um) < L_TOL_UM:
                return k
        listed = ", ".join(f"{l:g}" for l in self.l_um)
        raise VaractorError(f"L={l_um:g} um was not swept in {self.path} (swept: {listed} um)")

    def finger_index(self, finger_um: float) -> int:
        for k, swept in enumerate(self._fingers):
            if abs(swept - finger_um) < FINGER_TOL_UM:
                return k
        listed = ", ".join(f"{f:g}" for f in self.finger_um)
        raise VaractorError(f"finger width {finger_um:g} um was not swept in {self.path} (swept: {listed} um)")

    def clipped(self, i: int, j: int) -> str | None:
        """The first model whose charge length clips at finger i and L j, or None."""
        for key, rows in self.lecv_nm.items():
            if rows[i][j] <= self.clip_nm:
                return key
        return None

    def _vtune_weights(self, vtune_v: float) -> tuple:
        """Catmull-Rom weights of the VTUNE nodes around vtune_v, ends extended linearly."""
        axis = self._vtune
        v = float(vtune_v)
        if not (axis[0] - VTUNE_TOL_V <= v <= axis[-1] + VTUNE_TOL_V):
            raise VaractorError(f"VTUNE={v:g} V is outside the grid of {self.path} ({axis[0]:g} to {axis[-1]:g} V)")
        last = len(axis) - 1
        i = min(max(bisect.bisect_right(axis, v) - 1, 0), last - 1)
        t = min(max((v - axis[i]) / (axis[i + 1] - axis[i]), 0.0), 1.0)
        # a node read as itself, to the last bit
        if t < 1e-9:
            return ((i, 1.0),)
        if t > 1.0 - 1e-9:
            return ((i + 1, 1.0),)
        t2, t3 = t * t, t * t * t
        w0, w1 = 0.5 * (-t + 2 * t2 - t3), 0.5 * (2 - 5 * t2 + 3 * t3)
        w2, w3 = 0.5 * (t + 4 * t2 - 3 * t3), 0.5 * (t3 - t2)
        if i == 0:
            w1, w2, w0 = w1 + 2 * w0, w2 - w0, 0.0
        if i + 1 == last:
            w2, w1, w3 = w2 + 2 * w3, w1 - w3, 0.0
        return tuple((k, w) for k, w in ((i - 1, w0), (i, w1), (i + 1, w2), (i + 2, w3)) if w != 0.0)

    def _row(self, i: int, j: int) -> tuple:
        key = (i, j)
        row = self._rows.get(key)
        if row is None:
            if self.model == "qs":
                row = tuple(self.values[name][i][j].tolist() for name in ("c_ff_um", "c0_ff", "g_us_um", "g0_us"))
            else:
                row = tuple((self.values["c_ff"][i, k, j].tolist(), self.values["g_us"][i, k, j].tolist())
                            for k in range(len(self._ng)))
            self._rows[key] = row
        return row

    def device(self, l_um: float, vtune_v: float, w_um: float, finger_um: float = FINGER_UM) -> Varactor:
        """C, G and Q of one instance of total width w_um in fingers of finger_um."""
        j = self.l_index(l_um)
        i = self.finger_index(finger_um)
        model = self.clipped(i, j)
        if model is not None:
            raise VaractorError(f"L={l_um:g} um is clipped in {self.path}: the {model} model's charge length LEcv "
                                f"is {self.lecv_nm[model][i][j]:g} nm, at or below its clip of {self.clip_nm:g} nm")
        if not w_um >= finger_um:
            raise VaractorError(f"W={w_um:g} um is below one {finger_um:g} um finger of {self.path}")
        weights = self._vtune_weights(vtune_v)
        omega = 2 * math.pi * self.freq_hz
        if self.model == "qs":
            c_um, c0, g_um, g0 = self._row(i, j)
            c = sum(w * (c_um[k] * w_um + c0[k]) for k, w in weights) * 1e-15
            g = sum(w * (g_um[k] * w_um + g0[k]) for k, w in weights) * 1e-6
            return Varactor(c, g, omega * c / g)
        ng = self._count(w_um, finger_um)
        rows = self._row(i, j)

        def admittance(n: int) -> complex:
            c_ff, g_us = rows[n]
            return complex(sum(w * g_us[k] for k, w in weights) * 1e-6,
                           omega * sum(w * c_ff[k] for k, w in weights) * 1e-15)

        n = bisect.bisect_left(self._ng, ng)
        if self._ng[n] == ng:
            y = admittance(n)
        else:
            lo, hi = self._ng[n - 1], self._ng[n]
            u = (1.0 / ng - 1.0 / lo) / (1.0 / hi - 1.0 / lo)
            y = 1.0 / ((1.0 - u) / admittance(n - 1) + u / admittance(n))
        return Varactor(y.imag / omega, y.real, y.imag / y.real)

    def _count(self, w_um: float, finger_um: float) -> int:
        ng = w_um / finger_um
        whole = round(ng)
        if abs(ng - whole) > NG_TOL * max(1.0, ng):
            raise VaractorError(f"W={w_um:g} um is not a whole number of {finger_um:g} um fingers in {self.path}")
        if not self._ng[0] <= whole <= self._ng[-1]:
            raise VaractorError(f"ng={whole} is outside the finger counts of {self.path} "
                                f"({self._ng[0]} to {self._ng[-1]})")
        return whole


def _quantity(tables: dict, name: str, shape: tuple, path: Path) -> np.ndarray:
    if name not in tables:
        raise VaractorError(f"{path}: quantity '{name}' is missing from 'tables'")
    try:
        array = np.asarray(tables[name])
    except ValueError:
        array = None
    # numbers only: a text value would turn the array into strings
    if array is None or array.dtype.kind not in "iuf":
        raise VaractorError(f"{path}: quantity '{name}' is not a regular array of numbers")
    if array.shape != shape:
        axes = "(finger, L, VTUNE)" if len(shape) == 3 else "(finger, ng, L, VTUNE)"
        raise VaractorError(f"{path}: quantity '{name}' has shape {array.shape}, the grid is {shape} {axes}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise VaractorError(f"{path}: quantity '{name}' holds non-finite values")
    if name in ("c_ff_um", "g_us_um", "q", "c_ff", "g_us") and np.any(array <= 0):
        raise VaractorError(f"{path}: quantity '{name}' holds values <= 0")
    return array


def _charge_length(data: dict, path: Path, shape: tuple) -> tuple[dict, float]:
    block = data.get("charge_length")
    if not isinstance(block, dict):
        raise VaractorError(f"{path}: key 'charge_length' is missing or not an object")
    clip = block.get("clip_nm")
    if isinstance(clip, bool) or not isinstance(clip, (int, float)) or not clip > 0:
        raise VaractorError(f"{path}: key 'charge_length.clip_nm' is missing or not a positive number")
    lecv = block.get("lecv_nm")
    if not isinstance(lecv, dict) or not {"qs", "rf"} <= set(lecv):
        raise VaractorError(f"{path}: key 'charge_length.lecv_nm' must hold the qs and rf charge lengths")
    out = {}
    for key, rows in lecv.items():
        try:
            array = np.asarray(rows, dtype=float)
        except (TypeError, ValueError):
            array = None
        if array is None or array.shape != shape or not np.all(np.isfinite(array)):
            raise VaractorError(f"{path}: charge length '{key}' is not {shape[0]} x {shape[1]} numbers (finger, L)")
        out[key] = array.tolist()
    return out, float(clip)


def load_table(path: Path) -> Table:
    """Read and check one table file; raise VaractorError naming the file and the fault."""
    path = Path(path)
    if not path.exists():
        raise VaractorError(f"{path}: no varactor table (run make varactor)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise VaractorError(f"{path}: not a JSON table ({err.msg} at line {err.lineno} column {err.colno})") from None
    except (OSError, UnicodeDecodeError) as err:
        raise VaractorError(f"{path}: cannot read the varactor table ({err})") from None
    if not isinstance(data, dict):
        raise VaractorError(f"{path}: the table is not a JSON object")
    if data.get("format") != FORMAT:
        raise VaractorError(f"{path}: format is {data.get('format')!r}, expected '{FORMAT}'")
    if data.get("device") != DEVICE or not isinstance(data.get("corner"), str):
        raise VaractorError(f"{path}: keys 'device' and 'corner' must name {DEVICE} and a corner")
    form, model = data.get("form"), data.get("model")
    if form not in FORM_NAMES:
        raise VaractorError(f"{path}: key 'form' is {form!r}, not one of {', '.join(FORM_NAMES)}")
    if model not in MODEL_NAMES:
        raise VaractorError(f"{path}: key 'model' is {model!r}, not one of {', '.join(MODEL_NAMES)}")
    if data.get("rfmode") != RFMODE[model] or data.get("pre_layout") != PRE_LAYOUT:
        raise VaractorError(f"{path}: model {model} must be rfmode={RFMODE[model]} pre_layout={PRE_LAYOUT}, "
                            f"the header has rfmode={data.get('rfmode')!r} pre_layout={data.get('pre_layout')!r}")
    freq = data.get("frequency_hz")
    if isinstance(freq, bool) or not isinstance(freq, (int, float)) or not freq > 0:
        raise VaractorError(f"{path}: key 'frequency_hz' is missing or not a positive number")
    try:
        fingers = _axis(data, "finger_um", path, 1)
        counts = _axis(data, "ng", path, 2)
        l_um, vtune = _axis(data, "l_um", path, 1), _axis(data, "vtune_v", path, 2)
    except GmidError as err:
        raise VaractorError(str(err)) from None
    if np.any(counts < 1) or np.any(counts != np.round(counts)):
        raise VaractorError(f"{path}: key 'ng' must be whole finger counts of 1 or more")
    if model == "qs" and counts.size != 2:
        raise VaractorError(f"{path}: key 'ng' must name the two drawn copies of the quasi-static table")
    tables = data.get("tables")
    if not isinstance(tables, dict):
        raise VaractorError(f"{path}: key 'tables' is missing or not an object")
    if model == "qs":
        shape = (fingers.size, l_um.size, vtune.size)
    else:
        shape = (fingers.size, counts.size, l_um.size, vtune.size)
    values = {name: _quantity(tables, name, shape, path) for name in UNITS[model]}
    lecv, clip = _charge_length(data, path, (fingers.size, l_um.size))
    return Table(path, data["corner"], form, model, float(freq), fingers, counts.astype(int), l_um, vtune,
                 values, lecv, clip)


# (corner, form, model, folder) -> (table, path, mtime_ns, size)
_CACHE: dict = {}


def table(corner: str, tables: Path | str | None = None, form: str = "direct", model: str = "qs") -> Table:
    """The table of one corner, form and model in folder tables (default build/varactor), read once per file version."""
    key = (corner, form, model, tables)
    hit = _CACHE.get(key)
    if hit is not None:
        try:
            st = os.stat(hit[1])
        except OSError:
            st = None
        if st is not None and st.st_mtime_ns == hit[2] and st.st_size == hit[3]:
            return hit[0]
    _check_corner(corner)
    _check_form_model(form, model)
    path = Path(TABLES if tables is None else tables) / table_name(corner, form, model)
    try:
        st = os.stat(path)
    except OSError:
        st = None
    found = load_table(path)
    for name, want, got in (("corner", corner, found.corner), ("form", form, found.form),
                            ("model", model, found.model)):
        if got != want:
            raise VaractorError(f"{path}: holds {name} {got}, expected {want}")
    if st is not None:
        _CACHE[key] = (found, str(path), st.st_mtime_ns, st.st_size)
    return found


# ----------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------

def lookup(corner: str, l_um: float, vtune_v: float, w_um: float, tables: Path | str | None = None, *,
           form: str = "direct", model: str = "qs", finger_um: float = FINGER_UM) -> Varactor:
    """C (F), G (S) and Q at FREQ_HZ of one varactor instance of total width w_um.

    L and finger_um must be swept, and L must not clip in either model.
    VTUNE is interpolated by Catmull-Rom cubics between the 25 mV nodes. The
    quasi-static form scales C and G affinely in W at the finger width; the
    RF form needs a whole finger count, read at its node or with 1/Y linear
    in 1/ng between nodes. A table is read once per file version.
    """
    return table(corner, tables, form, model).device(l_um, vtune_v, w_um, finger_um)


def worse_c_model(corner: str, l_um: float, w_um: float, tables: Path | str | None = None, *,
                  form: str = "direct", finger_um: float = FINGER_UM) -> str:
    """The model whose C moves less over the VTUNE grid, the narrower tuning range of the two."""
    grid_v = [float(v) for v in grid(VTUNE_MV)]
    span = {}
    for model in MODEL_NAMES:
        c = [lookup(corner, l_um, v, w_um, tables, form=form, model=model, finger_um=finger_um).c_f for v in grid_v]
        span[model] = max(c) - min(c)
    return min(MODEL_NAMES, key=lambda m: (span[m], m))


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

# Reference device of the study: W 10 um in 5 fingers of 2 um
STUDY_FINGER_UM = 2.0
STUDY_NG = 5


@dataclass(frozen=True)
class Summary:
    """Tuning and Q of one device over VTUNE 0 to 1.2 V."""
    corner: str
    form: str
    model: str
    l_um: float
    finger_um: float
    ng: int
    c_low_ff: float
    c_high_ff: float
    c_min_ff: float
    c_max_ff: float
    ratio: float
    q_low: float
    q_high: float
    q_worst: float
    vtune_worst_v: float
    c_max_ff_um2: float
    c_min_ff_um2: float


def summary(corner: str, form: str, model: str, l_um: float, finger_um: float = STUDY_FINGER_UM,
            ng: int = STUDY_NG, tables: Path | str | None = None) -> Summary:
    """Tuning ratio, Q at both VTUNE ends and at its worst, and C per um2 of gate area."""
    tab = table(corner, tables, form, model)
    w_um = finger_um * ng
    points = [tab.device(l_um, v, w_um, finger_um) for v in tab._vtune]
    c = [p.c_f * 1e15 for p in points]
    q = [p.q for p in points]
    worst = min(range(len(q)), key=q.__getitem__)
    area = w_um * l_um
    return Summary(corner, form, model, l_um, finger_um, ng, c[0], c[-1], min(c), max(c), max(c) / min(c), q[0], q[-1],
                   q[worst], tab._vtune[worst], max(c) / area, min(c) / area)


# Tank C ratios of the band: 44.1 to 46.05 GHz alone, and with 2.5 % in f at each edge
TANK_C_RATIOS = (1.09, 1.20)


@dataclass(frozen=True)
class TankFloor:
    """The worse of the two models of one device, and the tank Q its loss leaves."""
    corner: str
    form: str
    l_um: float
    c_model: str
    ratio: float
    q_worst: float
    vtune_worst_v: float
    tank_q: dict


def tank_floor(corner: str, form: str, l_um: float, finger_um: float = STUDY_FINGER_UM, ng: int = STUDY_NG,
               tables: Path | str | None = None, ratios=TANK_C_RATIOS) -> TankFloor:
    """The varactor's Q floor on a tank that tunes its C by each ratio R.

    C(v) is taken from the model whose C moves less over VTUNE, Q(v) is the
    least of the two models. A fixed C_f = k (Cmax - R Cmin) / (R - 1)
    beside k varactors gives the tank the ratio R, and the varactor alone
    limits the tank's Q to min over v of Q(v) (C_f + k C(v)) / (k C(v)),
    whatever k. None where the varactor cannot reach R.
    """
    w_um = finger_um * ng
    grid_v = table(corner, tables, form, "qs")._vtune
    points = {m: [table(corner, tables, form, m).device(l_um, v, w_um, finger_um) for v in grid_v]
              for m in MODEL_NAMES}
    c_model = worse_c_model(corner, l_um, w_um, tables, form=form, finger_um=finger_um)
    c = [p.c_f for p in points[c_model]]
    q = [min(points[m][k].q for m in MODEL_NAMES) for k in range(len(grid_v))]
    worst = min(range(len(q)), key=q.__getitem__)
    c_max, c_min = max(c), min(c)
    floors = {}
    for ratio in ratios:
        if c_max / c_min < ratio:
            floors[ratio] = None
            continue
        fixed = (c_max - ratio * c_min) / (ratio - 1)
        floors[ratio] = min(qk * (fixed + ck) / ck for qk, ck in zip(q, c))
    return TankFloor(corner, form, l_um, c_model, c_max / c_min, q[worst], grid_v[worst], floors)


def _study_rows(tables, finger_um: float = STUDY_FINGER_UM, ng: int = STUDY_NG) -> list[Summary]:
    rows = []
    for form in FORM_NAMES:
        for model in MODEL_NAMES:
            for corner in CORNERS:
                tab = table(corner, tables, form, model)
                for l_um in tab._lengths:
                    j = tab.l_index(l_um)
                    if tab.clipped(tab.finger_index(finger_um), j) is None:
                        rows.append(summary(corner, form, model, l_um, finger_um, ng, tables))
    return rows


def charge_length_fit(tables=None, corner: str = "tt", finger_um: float = FINGER_UM) -> dict:
    """C per um at the strong end of each form against LEcv and against L (quasi-static).

    Returns the slope (fF/um2), the intercept (fF/um) and the largest
    residual (%) of a straight-line fit on each abscissa.
    """
    out = {}
    for form, end in (("direct", 0), ("inversion", -1)):
        tab = table(corner, tables, form, "qs")
        i = tab.finger_index(finger_um)
        c = np.array([tab.values["c_ff_um"][i, j, end] for j in range(tab.l_um.size)])
        for name, x in (("lecv", np.array(tab.lecv_nm["qs"][i]) * 1e-3), ("l", tab.l_um)):
            slope, intercept = np.polyfit(x, c, 1)
            residual = np.max(np.abs(slope * x + intercept - c) / c) * 100
            out[form, name] = {"slope_ff_um2": float(slope), "intercept_ff_um": float(intercept),
                               "residual_pct": float(residual), "offset_um": float(-intercept / slope)}
    return out


def rf_affine_miss(tables=None, corner: str = "tt", finger_um: float = FINGER_UM, drawn=DRAWN_NG) -> dict:
    """Worst miss of the quasi-static scheme, C and G affine in W through two drawn copies, in the RF form.

    Over every form, L, VTUNE and finger count from 3 up; returns the
    worst relative error of C and of G.
    """
    worst = {"c": 0.0, "g": 0.0}
    for form in FORM_NAMES:
        tab = table(corner, tables, form, "rf")
        i = tab.finger_index(finger_um)
        a, b = (tab._ng.index(n) for n in drawn)
        for name, key in (("c", "c_ff"), ("g", "g_us")):
            values = tab.values[key][i]
            slope = (values[b] - values[a]) / (drawn[1] - drawn[0])
            for k, ng in enumerate(tab._ng):
                if ng >= 3:
                    fit = values[a] + slope * (ng - drawn[0])
                    worst[name] = max(worst[name], float(np.max(np.abs(fit / values[k] - 1))))
    return worst


# ----------------------------------------------------------------------
# Check between table points
# ----------------------------------------------------------------------

# Finger counts of the check: off the RF form's axis, and at a few nodes
BETWEEN_NG = {"qs": (1, 2, 3, 7, 14, 40), "rf": (3, 5, 9, 11, 13, 14, 15, 17, 19, 22, 26, 30, 34, 38)}


def _group(model: str, ng: int) -> str:
    if model == "qs":
        return "1 or 2 fingers" if ng < 3 else "3 fingers or more"
    return "at an ng node" if ng in NG_AXIS else "between ng nodes"


def between(out_dir: Path, corner: str = "tt", tables: Path | str | None = None, jobs: int = 2) -> dict:
    """Lookups halfway between VTUNE nodes against direct runs of the same devices.

    Every swept L and finger width at the finger counts of BETWEEN_NG, both
    forms and models. Returns the worst relative error of C, G and Q in
    each model and group as {(model, group, quantity): (error, device, VTUNE)}.
    """
    kit = kit_dir()
    out_dir = Path(out_dir)
    offset = VTUNE_MV[2] / 2000.0
    vtune = grid(VTUNE_MV)[:-1] + offset
    runs = [(form, model) for model in MODEL_NAMES for form in FORM_NAMES]

    def run(form: str, model: str) -> tuple[list, np.ndarray]:
        tab = table(corner, tables, form, model)
        devices = [(f, l, ng) for f in tab._fingers for l in tab._lengths for ng in BETWEEN_NG[model]]
        copies = [{"name": f"F{i}", "w_um": _fmt(f * ng), "l_um": _fmt(l), "ng": ng}
                  for i, (f, l, ng) in enumerate(devices)]
        work = out_dir / "run" / f"between_{form}_{model}_{corner}"
        work.mkdir(parents=True, exist_ok=True)
        deck = work / deck_name(corner, form, model)
        data = work / "ac.txt"
        data.unlink(missing_ok=True)
        deck.write_text(render_sweep(corner, form, model, data=data.name, copies=copies, offset_v=offset))
        run_ngspice(deck, kit)
        return devices, read_wrdata(data, 1 + 2 * len(copies), vtune.size)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        done = [pool.submit(run, form, model) for form, model in runs]
        results = [f.result() for f in done]

    omega = 2 * math.pi * FREQ_HZ
    worst: dict = {}
    for (form, model), (devices, ac) in zip(runs, results):
        if np.max(np.abs(ac[:, 0] - vtune)) > 1e-6:
            raise VaractorError(f"{out_dir}: VTUNE of the check run does not fall halfway between the nodes")
        tab = table(corner, tables, form, model)
        for k, (finger, l_um, ng) in enumerate(devices):
            y = _admittance(ac, 1 + 2 * k)
            if tab.clipped(tab.finger_index(finger), tab.l_index(l_um)):
                continue
            for row, v in enumerate(vtune):
                got = lookup(corner, l_um, float(v), finger * ng, tables, form=form, model=model, finger_um=finger)
                want = (y[row].imag / omega, y[row].real, y[row].imag / y[row].real)
                for name, a, b in zip(("C", "G", "Q"), got, want):
                    error = a / b - 1
                    key = (model, _group(model, ng), name)
                    if key not in worst or abs(error) > abs(worst[key][0]):
                        worst[key] = (error, f"{form}, L {l_um:g} um, {ng} x {finger:g} um", float(v))
    return worst


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def _print_study(tables, finger_um: float = STUDY_FINGER_UM, ng: int = STUDY_NG) -> None:
    print(f"device: W {finger_um * ng:g} um in {ng} fingers of {finger_um:g} um")

    def figure(x: float) -> str:
        return f"{x:.0f}" if x >= 100 else f"{x:.1f}" if x >= 10 else f"{x:.2f}"

    rows = _study_rows(tables, finger_um, ng)
    for form in FORM_NAMES:
        for model in MODEL_NAMES:
            print(f"\n{form} form, {model} model\n")
            print("| corner | L (um) | C at 0 V (fF) | C at 1.2 V (fF) | Cmax/Cmin | Q at 0 V | Q at 1.2 V | worst Q | "
                  "at VTUNE (V) | Cmax (fF/um2) | Cmin (fF/um2) |")
            print("|---|---|---|---|---|---|---|---|---|---|---|")
            for r in rows:
                if (r.form, r.model) == (form, model):
                    print(f"| {r.corner} | {r.l_um:g} | {r.c_low_ff:.1f} | {r.c_high_ff:.1f} | {r.ratio:.2f} | "
                          f"{figure(r.q_low)} | {figure(r.q_high)} | {figure(r.q_worst)} | {r.vtune_worst_v:.3f} | "
                          f"{r.c_max_ff_um2:.2f} | {r.c_min_ff_um2:.2f} |")
    print()
    print("| form | corner | L um | C from | ratio | worst Q | at V | "
          + " | ".join(f"tank Q at {r:g}" for r in TANK_C_RATIOS) + " |")
    print("|---|---|---|---|---|---|---|" + "---|" * len(TANK_C_RATIOS))
    for form in FORM_NAMES:
        for corner in CORNERS:
            tab = table(corner, tables, form, "rf")
            for l_um in tab._lengths:
                if tab.clipped(tab.finger_index(finger_um), tab.l_index(l_um)) is not None:
                    continue
                f = tank_floor(corner, form, l_um, finger_um, ng, tables)
                floors = " | ".join("cannot" if f.tank_q[r] is None else f"{f.tank_q[r]:.3g}" for r in TANK_C_RATIOS)
                print(f"| {form} | {corner} | {l_um:g} | {f.c_model} | {f.ratio:.2f} | {f.q_worst:.3g} | "
                      f"{f.vtune_worst_v:.3f} | {floors} |")
    print()
    tab = table("tt", tables, "direct", "qs")
    for key, rows in tab.lecv_nm.items():
        print(f"LEcv {key} nm by L {', '.join(f'{l:g}' for l in tab.l_um)}: "
              + "; ".join(", ".join(f"{x:.2f}" for x in row) for row in rows) + f" (clip {tab.clip_nm:g} nm)")
    miss = rf_affine_miss(tables)
    print(f"RF form, C and G affine in W through {DRAWN_NG[0]} and {DRAWN_NG[1]} fingers of {FINGER_UM:g} um, tt: "
          f"worst miss {miss['c'] * 100:.0f} % in C, {miss['g'] * 100:.0f} % in G")
    for (form, name), fit in charge_length_fit(tables).items():
        print(f"fit {form} against {name}: slope {fit['slope_ff_um2']:.3f} fF/um2, intercept "
              f"{fit['intercept_ff_um']:.4f} fF/um, offset {fit['offset_um'] * 1e3:.1f} nm, "
              f"worst residual {fit['residual_pct']:.2f} %")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dapsize.varactor", description="C and Q tables of the tank varactor")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sw = sub.add_parser("sweep", help="sweep every corner, form and model into build/varactor/")
    sw.add_argument("--out", default=str(TABLES), help="folder of the tables (default build/varactor)")
    sw.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, 1 or 2")
    sh = sub.add_parser("show", help="C, G and Q of one device from the tables at every corner")
    sh.add_argument("l_um", type=float)
    sh.add_argument("w_um", type=float)
    sh.add_argument("--vtune", type=float, nargs="+", default=[0.0, 0.6, 1.2])
    sh.add_argument("--form", choices=FORM_NAMES, default="direct")
    sh.add_argument("--model", choices=MODEL_NAMES, default="qs")
    sh.add_argument("--finger", type=float, default=FINGER_UM, help="finger width in um (default 2)")
    sh.add_argument("--tables", default=str(TABLES), help="folder of the tables (default build/varactor)")
    st = sub.add_parser("study", help="tuning ratio, Q and C per um2 of the study device, and the charge length")
    st.add_argument("--tables", default=str(TABLES), help="folder of the tables (default build/varactor)")
    st.add_argument("--finger", type=float, default=STUDY_FINGER_UM, help="finger width in um (default 2)")
    st.add_argument("--ng", type=int, default=STUDY_NG, help="finger count (default 5)")
    bt = sub.add_parser("between", help="lookups between table points against direct runs at tt")
    bt.add_argument("--tables", default=str(TABLES), help="folder of the tables (default build/varactor)")
    bt.add_argument("--out", default=str(ROOT / "build" / "varactor_between"), help="run folder")
    args = ap.parse_args(argv)

    try:
        if args.cmd == "sweep":
            start = time.monotonic()
            for path in sweep(Path(args.out), jobs=args.jobs):
                print(f"wrote {_rel(path)}")
            print(f"sweep wall seconds = {time.monotonic() - start:.1f}")
        elif args.cmd == "study":
            _print_study(args.tables, args.finger, args.ng)
        elif args.cmd == "between":
            start = time.monotonic()
            worst = between(Path(args.out), tables=args.tables)
            print(f"{'model':<6} {'group':<18} {'figure':<6} {'worst':>9}  device and VTUNE")
            for (model, group, name), (error, where, v) in sorted(worst.items()):
                print(f"{model:<6} {group:<18} {name:<6} {error * 100:>+8.3f}%  {where}, {v:.4f} V")
            print(f"check wall seconds = {time.monotonic() - start:.1f}")
        else:
            print(f"{args.form} form, {args.model} model, {args.finger:g} um fingers")
            print(f"{'corner':<7} {'VTUNE V':>8} {'C fF':>9} {'G uS':>9} {'Q':>8}")
            for corner in CORNERS:
                for vt in args.vtune:
                    v = lookup(corner, args.l_um, vt, args.w_um, args.tables, form=args.form, model=args.model,
                               finger_um=args.finger)
                    print(f"{corner:<7} {vt:>8.3f} {v.c_f * 1e15:>9.3f} {v.g_s * 1e6:>9.3f} {v.q:>8.3g}")
    except GmidError as err:
        print(f"dapsize.varactor: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
