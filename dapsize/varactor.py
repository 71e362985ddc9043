# ----------------------------------------------------------------------
# varactor.py  C and Q tables of the tank varactor
# ----------------------------------------------------------------------
"""C and Q tables of sg13_lv_pmos as the tank varactor, from ngspice sweeps.

The tank varactor of cells/qvco_core is an sg13_lv_pmos with its gate on
the tank node and its drain, source and body on VTUNE. The spirals tie the
tank nodes to VDD, so the gate sits at GATE_V = 1.2 V and the device runs
in accumulation: C is highest at VTUNE = 0 and falls as VTUNE rises, at
every corner for L >= 0.25 um. At L = 0.13 um it falls to a least value
near VTUNE = 0.83 V and rises by about 3 % from there to 1.2 V.

One table per corner holds, for each swept L, the small-signal admittance
Y = G + j omega C seen at the gate at FREQ_HZ = 11.25 GHz (the frequency of
run V, benches/sizing/varactor_cv.cir), over VTUNE from 0 to 1.2 V in 25 mV,
at 27 C, with a 1 V AC probe on the gate and drain, source and body at AC
ground:

    c_ff_um   C per um of gate width, Im(Y) / omega             fF/um
    g_us_um   G per um of gate width, Re(Y)                     uS/um
    q         omega C / G of the per-um terms                   1
    c0_ff     the part of a device's C that W does not scale    fF
    g0_us     the part of a device's G that W does not scale    uS

A device of total width W in 2 um fingers has C = c_ff_um W + c0_ff and
G = g_us_um W + g0_us. Each L is drawn twice, W = 10 um in 5 fingers and
W = 40 um in 20 (DRAWN), and the two give the per-um terms and the
per-device part. In the kit model that part of C is 0.403 fF at every bias,
L and corner, 0.6 % of the 28 um tank varactor at VTUNE = 0.6 V: scaling a
10 um device by W alone would miss 28 um by 1.1 % there. From 2 to 80 um
the affine form holds C to 0.003 %; it holds G to 0.03 % from 10 um (5
fingers) up, and at L = 0.13 um understates G by up to 0.17 % in three
fingers, 0.6 % in two and 2.6 % in one.

The finger width is held at FINGER_UM = 2 um, and a lookup scales by W
alone, whatever the finger count. A device in wider fingers has more C:
28 um in 7 fingers of 4 um has 0.4 % more than in 14 at VTUNE = 0, and
1.3 % more at 1.2 V (L = 0.5 um, tt).

The kit model has no gate or well resistance, so G and Q are the PSP
model's figures, not the silicon's: Q is 1300 to 5400 here, and the gate
and n-well resistances of a drawn varactor, absent from the model, lower it.
"""

from __future__ import annotations

import argparse
import bisect
import json
import math
import os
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

FORMAT = "dapsize-varactor-1"
GENERATOR = "python -m dapsize.varactor sweep"
DECK = "dapsize/templates/varactor_sweep.sp.j2"

# ----------------------------------------------------------------------
# Sweep set-up
# ----------------------------------------------------------------------

DEVICE = "sg13_lv_pmos"
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0)

# Two drawn copies per L, both in 2 um fingers: (W um, ng)
FINGER_UM = 2.0
DRAWN = ((10.0, 5), (40.0, 20))

# VTUNE grid in mV, gate bias in V
VTUNE_MV = (0, 1200, 25)
GATE_V = 1.2

TEMP_C = 27
FREQ_HZ = 11.25e9

UNITS = {
    "c_ff_um": "fF/um",
    "g_us_um": "uS/um",
    "q":       "1",
    "c0_ff":   "fF",
    "g0_us":   "uS",
}

# Tolerance of a VTUNE on the grid's ends and of a swept L
VTUNE_TOL_V = 1e-9
L_TOL_UM = 1e-9


class VaractorError(GmidError):
    """A varactor table, sweep or lookup that cannot be used.

    The kit and ngspice helpers shared with dapsize.gmid raise GmidError,
    the base class: catch GmidError to catch both.
    """


def _check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise VaractorError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def _copy(index: int, drawn: int) -> str:
    return f"{'AB'[drawn]}{index}"


def _currents(count: int) -> list[str]:
    return [f"i(v{_copy(i, d).lower()})" for i in range(count) for d in range(len(DRAWN))]


def render_sweep(corner: str, lengths_um=LENGTHS_UM, data: str = "ac.txt") -> str:
    """The sweep deck of one corner, every L in one run."""
    _check_corner(corner)
    vtune = grid(VTUNE_MV)
    copies = [{"name": _copy(i, d), "w_um": _fmt(w), "ng": ng, "l_um": _fmt(l)}
              for i, l in enumerate(lengths_um) for d, (w, ng) in enumerate(DRAWN)]
    return _env().get_template("varactor_sweep.sp.j2").render(
        deck=f"{DEVICE}_{corner}.sp", device=DEVICE, corner=corner, temp_c=TEMP_C, finger_um=_fmt(FINGER_UM),
        gate_v=_fmt(GATE_V), copies=copies, currents=_currents(len(lengths_um)),
        vtune={"start": _fmt(vtune[0]), "step": _fmt(VTUNE_MV[2] / 1000.0), "count": len(vtune)},
        freq_hz=f"{FREQ_HZ:.6g}", data=data)


def tabulate(ac: np.ndarray, lengths_um, path: Path) -> dict:
    """Table arrays (L, VTUNE) from the data of one sweep.

    ac holds VTUNE, then the real and imaginary parts of the gate source
    current of each copy, L outer and DRAWN inner.
    """
    vtune = grid(VTUNE_MV)
    if np.max(np.abs(ac[:, 0] - vtune)) > 1e-6:
        raise VaractorError(f"{path}: VTUNE does not follow the grid of the table")
    omega = 2 * math.pi * FREQ_HZ
    (w_a, _), (w_b, _) = DRAWN
    shape = (len(lengths_um), vtune.size)
    out = {name: np.empty(shape) for name in UNITS}
    for i, l_um in enumerate(lengths_um):
        # admittance into each gate, -i(V) for a 1 V probe
        cols = 1 + 2 * len(DRAWN) * i
        y_a = -(ac[:, cols] + 1j * ac[:, cols + 1])
        y_b = -(ac[:, cols + 2] + 1j * ac[:, cols + 3])
        c_a, c_b = y_a.imag / omega * 1e15, y_b.imag / omega * 1e15
        g_a, g_b = y_a.real * 1e6, y_b.real * 1e6
        c_um, g_um = (c_b - c_a) / (w_b - w_a), (g_b - g_a) / (w_b - w_a)
        if np.any(c_a <= 0) or np.any(c_um <= 0):
            raise VaractorError(f"{path}: C <= 0 at L={l_um:g} um")
        if np.any(g_a <= 0) or np.any(g_um <= 0):
            raise VaractorError(f"{path}: G <= 0 at L={l_um:g} um")
        out["c_ff_um"][i], out["g_us_um"][i] = c_um, g_um
        out["q"][i] = omega * c_um / g_um * 1e-9
        out["c0_ff"][i], out["g0_us"][i] = c_a - c_um * w_a, g_a - g_um * w_a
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


def sweep_one(corner: str, out_dir: Path, lengths_um=LENGTHS_UM, kit: Path | None = None,
              stamp: dict | None = None, version: str | None = None) -> Path:
    """Sweep one corner and write its table; return the table's path."""
    kit = kit or kit_dir()
    out_dir = Path(out_dir)
    work = out_dir / "run" / f"{DEVICE}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{DEVICE}_{corner}.sp"
    data = work / "ac.txt"
    data.unlink(missing_ok=True)
    deck.write_text(render_sweep(corner, lengths_um, data=data.name))
    run_ngspice(deck, kit)
    ac = read_wrdata(data, 1 + 2 * len(_currents(len(lengths_um))), len(grid(VTUNE_MV)))
    tables = tabulate(ac, lengths_um, data)

    header = {
        "format":       FORMAT,
        "device":       DEVICE,
        "corner":       corner,
        "kit_section":  f"cornerMOSlv.lib mos_{corner}",
        "kit":          stamp or kit_stamp(kit),
        "ngspice":      version or ngspice_version(),
        "deck":         DECK,
        "terminals":    "gate on the tank node, drain, source and body on VTUNE",
        "frequency_hz": FREQ_HZ,
        "gate_v":       GATE_V,
        "temp_c":       TEMP_C,
        "finger_um":    FINGER_UM,
        "drawn":        [{"w_um": w, "ng": ng} for w, ng in DRAWN],
        "scaling":      "C = c_ff_um * W + c0_ff, G = g_us_um * W + g0_us, W in um",
        "units":        UNITS,
        "l_um":         [float(l) for l in lengths_um],
        "vtune_v":      [float(v) for v in grid(VTUNE_MV)],
    }
    path = out_dir / table_name(corner)
    write_table(path, header, tables)
    load_table(path)
    return path


def sweep(out_dir: Path = TABLES, corners=CORNERS, lengths_um=LENGTHS_UM, jobs: int = 2) -> list[Path]:
    """Sweep every corner, at most jobs ngspice runs at a time."""
    kit = kit_dir()
    stamp, version = kit_stamp(kit), ngspice_version()
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = [pool.submit(sweep_one, c, out_dir, lengths_um, kit, stamp, version) for c in corners]
        return [f.result() for f in futures]


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def table_name(corner: str) -> str:
    return f"{DEVICE}_{corner}.json"


class Varactor(NamedTuple):
    """Small-signal figures of one varactor: C in F, G in S, Q = omega C / G."""
    c_f: float
    g_s: float
    q: float


@dataclass
class Table:
    path: Path
    corner: str
    freq_hz: float
    l_um: np.ndarray
    vtune_v: np.ndarray
    values: dict
    _rows: list = field(init=False, repr=False)
    _vtune: list = field(init=False, repr=False)
    _lengths: list = field(init=False, repr=False)

    def __post_init__(self):
        # plain lists for the lookup, which numpy would slow down
        self._vtune = [float(v) for v in self.vtune_v]
        self._lengths = [float(l) for l in self.l_um]
        self._rows = [tuple(self.values[name][k].tolist() for name in ("c_ff_um", "c0_ff", "g_us_um", "g0_us"))
                      for k in range(self.l_um.size)]

    def l_index(self, l_um: float) -> int:
        for k, swept in enumerate(self._lengths):
            if abs(swept - l_um) < L_TOL_UM:
                return k
        listed = ", ".join(f"{l:g}" for l in self.l_um)
        raise VaractorError(f"L={l_um:g} um was not swept in {self.path} (swept: {listed} um)")

    def device(self, l_um: float, vtune_v: float, w_um: float) -> Varactor:
        """C, G and Q of one device of total width w_um in 2 um fingers."""
        c_um, c0, g_um, g0 = self._rows[self.l_index(l_um)]
        axis = self._vtune
        v = float(vtune_v)
        if not (axis[0] - VTUNE_TOL_V <= v <= axis[-1] + VTUNE_TOL_V):
            raise VaractorError(f"VTUNE={v:g} V is outside the grid of {self.path} ({axis[0]:g} to {axis[-1]:g} V)")
        if not w_um >= FINGER_UM:
            raise VaractorError(f"W={w_um:g} um is below one {FINGER_UM:g} um finger of {self.path}")
        i = min(max(bisect.bisect_right(axis, v) - 1, 0), len(axis) - 2)
        t = min(max((v - axis[i]) / (axis[i + 1] - axis[i]), 0.0), 1.0)
        s = 1.0 - t
        c = ((s * c_um[i] + t * c_um[i + 1]) * w_um + s * c0[i] + t * c0[i + 1]) * 1e-15
        g = ((s * g_um[i] + t * g_um[i + 1]) * w_um + s * g0[i] + t * g0[i + 1]) * 1e-6
        return Varactor(c, g, 2 * math.pi * self.freq_hz * c / g)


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
        raise VaractorError(f"{path}: quantity '{name}' has shape {array.shape}, the grid is {shape} (L, VTUNE)")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise VaractorError(f"{path}: quantity '{name}' holds non-finite values")
    if name in ("c_ff_um", "g_us_um", "q") and np.any(array <= 0):
        raise VaractorError(f"{path}: quantity '{name}' holds values <= 0")
    return array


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
    freq = data.get("frequency_hz")
    if isinstance(freq, bool) or not isinstance(freq, (int, float)) or not freq > 0:
        raise VaractorError(f"{path}: key 'frequency_hz' is missing or not a positive number")
    try:
        l_um, vtune = _axis(data, "l_um", path, 1), _axis(data, "vtune_v", path, 2)
    except GmidError as err:
        raise VaractorError(str(err)) from None
    tables = data.get("tables")
    if not isinstance(tables, dict):
        raise VaractorError(f"{path}: key 'tables' is missing or not an object")
    shape = (l_um.size, vtune.size)
    values = {name: _quantity(tables, name, shape, path) for name in UNITS}
    return Table(path, data["corner"], float(freq), l_um, vtune, values)


# (corner, folder) -> (table, path, mtime_ns, size)
_CACHE: dict = {}


def table(corner: str, tables: Path | str | None = None) -> Table:
    """The table of one corner in folder tables (default build/varactor), read once per file version."""
    key = (corner, tables)
    hit = _CACHE.get(key)
    if hit is not None:
        try:
            st = os.stat(hit[1])
        except OSError:
            st = None
        if st is not None and st.st_mtime_ns == hit[2] and st.st_size == hit[3]:
            return hit[0]
    _check_corner(corner)
    path = Path(TABLES if tables is None else tables) / table_name(corner)
    try:
        st = os.stat(path)
    except OSError:
        st = None
    found = load_table(path)
    if found.corner != corner:
        raise VaractorError(f"{path}: holds corner {found.corner}, expected {corner}")
    if st is not None:
        _CACHE[key] = (found, str(path), st.st_mtime_ns, st.st_size)
    return found


# ----------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------

def lookup(corner: str, l_um: float, vtune_v: float, w_um: float, tables: Path | str | None = None) -> Varactor:
    """C (F), G (S) and Q at FREQ_HZ of one varactor of total width w_um.

    The device is sg13_lv_pmos with its gate on the tank node at 1.2 V and
    drain, source and body on VTUNE, L one of the swept lengths, drawn in
    fingers of FINGER_UM = 2 um as the table's copies are (any finger count:
    C and G are scaled by W alone, C = c_ff_um W + c0_ff). VTUNE is
    interpolated linearly between the 25 mV nodes; a VTUNE off the grid,
    an L not swept or a W below one finger raises VaractorError. The table
    is read once per file version, and a lookup takes a few microseconds.
    """
    return table(corner, tables).device(l_um, vtune_v, w_um)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dapsize.varactor", description="C and Q tables of the tank varactor")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sw = sub.add_parser("sweep", help="sweep every corner into build/varactor/")
    sw.add_argument("--out", default=str(TABLES), help="folder of the tables (default build/varactor)")
    sw.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, 1 or 2")
    sh = sub.add_parser("show", help="C, G and Q of one device from the tables at every corner")
    sh.add_argument("l_um", type=float)
    sh.add_argument("w_um", type=float)
    sh.add_argument("--vtune", type=float, nargs="+", default=[0.0, 0.6, 1.2])
    sh.add_argument("--tables", default=str(TABLES), help="folder of the tables (default build/varactor)")
    args = ap.parse_args(argv)

    try:
        if args.cmd == "sweep":
            start = time.monotonic()
            for path in sweep(Path(args.out), jobs=args.jobs):
                print(f"wrote {_rel(path)}")
            print(f"sweep wall seconds = {time.monotonic() - start:.1f}")
        else:
            print(f"{'corner':<7} {'VTUNE V':>8} {'C fF':>9} {'G uS':>9} {'Q':>8}")
            for corner in CORNERS:
                for vt in args.vtune:
                    v = lookup(corner, args.l_um, vt, args.w_um, args.tables)
                    print(f"{corner:<7} {vt:>8.3f} {v.c_f * 1e15:>9.3f} {v.g_s * 1e6:>9.3f} {v.q:>8.0f}")
    except GmidError as err:
        print(f"dapsize.varactor: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
