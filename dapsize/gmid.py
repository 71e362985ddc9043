# ----------------------------------------------------------------------
# gmid.py  gm/ID tables of the kit's low-voltage MOS devices
# ----------------------------------------------------------------------
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps.

One table per device and corner holds, for each swept L, the per-W figures
on a VSB x VGS x VDS grid at 27 C. PMOS figures are magnitudes, and its
grid is in magnitudes too. The VSB axis is there because the core devices
sit with their sources on node A, about 0.6 V above the body. ID, gm, gds,
cgg, cgd and vth are the PSP model's operating-point values of the kit's inner device (n.XNAME.nsg13_lv_nmos,
the N line of the kit's sg13_lv_nmos subcircuit in sg13g2_moslv_mod.lib)
over one DC sweep:

    id_w_ua_um     ID / W                      uA/um
    gm_id_per_v    gm / ID                     1/V
    gds_id_per_v   gds / ID                    1/V
    ft_ghz         gm / (2 pi cgg)             GHz
    cgg_ff_um      cgg + cgsol + cgdol         fF/um
    cgd_ff_um      cgd + cgdol                 fF/um
    cdg_ff_um      -Im(Ydg) / omega            fF/um
    cdd_ff_um      Im(Ydd) / omega             fF/um
    css_ff_um      Im(Yss) / omega             fF/um
    gss_id_per_v   Re(Yss) / ID                1/V
    vth_v          vth                         V

PSP's own cgg and cgd are intrinsic, so the overlap terms are added. cdg,
the drain charge against the gate voltage, is not cgd in saturation. cdd,
css and gss (gm + gmb + gds seen from a driven source) come from AC runs at 100 MHz of two copies of each device, one
driven at the drain and one at the source, with the other terminals at AC
ground. The model's cdd + cgdol + cjd misses the effect of its source and
drain resistances, by up to 11 % for the NMOS at L = 0.13 um.
"""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .netlist import _rel

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"
TABLES = ROOT / "build" / "gmid"
PLOT = ROOT / "doc" / "gmid.png"

FORMAT = "dapsize-gmid-2"
GENERATOR = "python -m dapsize.gmid sweep"

# ----------------------------------------------------------------------
# Sweep set-up
# ----------------------------------------------------------------------

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ff", "ss")
LENGTHS_UM = (0.13, 0.18, 0.25, 0.5, 1.0)

# Device drawn in the sweep, 2.5 um fingers as in the core pairs. Each
# device adds about 1 fF of gate capacitance that does not scale with W, so
# the device is as wide as the core pair's to keep that share near 1 %.
W_UM = 100.0
NG = 40

# Grids in mV, magnitudes
VSB_MV = (0, 1000, 250)
VGS_MV = (0, 1500, 25)
VDS_MV = (25, 1500, 25)

TEMP_C = 27
AC_HZ = 100e6
NGSPICE_TIMEOUT_S = 300

# Table quantities and their interpolation
QUANTITIES = {
    "id_w_ua_um":   "log",
    "gm_id_per_v":  "linear",
    "gds_id_per_v": "log",
    "ft_ghz":       "derived",
    "cgg_ff_um":    "linear",
    "cgd_ff_um":    "linear",
    "cdg_ff_um":    "linear",
    "cdd_ff_um":    "linear",
    "css_ff_um":    "linear",
    "gss_id_per_v": "linear",
    "vth_v":        "linear",
}
UNITS = {
    "id_w_ua_um":   "uA/um",
    "gm_id_per_v":  "1/V",
    "gds_id_per_v": "1/V",
    "ft_ghz":       "GHz",
    "cgg_ff_um":    "fF/um",
    "cgd_ff_um":    "fF/um",
    "cdg_ff_um":    "fF/um",
    "cdd_ff_um":    "fF/um",
    "css_ff_um":    "fF/um",
    "gss_id_per_v": "1/V",
    "vth_v":        "V",
}

# PSP operating-point vectors read per device
VECTORS = ("ide", "gm", "gds", "vth", "cgg", "cgd", "cgsol", "cgdol", "cdd", "cjd", "css", "cjs")

# Kit files that the tables depend on, relative to the kit
KIT_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/.spiceinit",
)


class GmidError(ValueError):
    """A gm/ID table, sweep or lookup that cannot be used."""


def grid(spec: tuple[int, int, int]) -> np.ndarray:
    """Grid in volts from (start, stop, step) in mV, both ends included."""
    start, stop, step = spec
    return np.arange(start, stop + step // 2, step) / 1000.0


# ----------------------------------------------------------------------
# Kit and ngspice
# ----------------------------------------------------------------------

def kit_dir() -> Path:
    """The kit folder, $PDK_ROOT/ihp-sg13g2; raise GmidError if absent."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise GmidError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    for name in KIT_FILES:
        if not (kit / name).is_file():
            raise GmidError(f"kit file {kit / name} is missing (PDK_ROOT={root})")
    return kit


def kit_stamp(kit: Path) -> dict:
    """Kit release heading and sha256 of every kit file the tables depend on."""
    release = ""
    changelog = kit / "CHANGELOG.md"
    if changelog.is_file():
        release = next((line[3:].strip() for line in changelog.read_text().splitlines()
                        if line.startswith("## [")), "")
    files = {f"$PDK_ROOT/ihp-sg13g2/{name}": hashlib.sha256((kit / name).read_bytes()).hexdigest()
             for name in KIT_FILES}
    return {"changelog_release": release, "sha256": files}


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise GmidError("ngspice is not on PATH (needed for the gm/ID sweep)")
    return exe


def ngspice_version() -> str:
    done = subprocess.run([ngspice_exe(), "--version"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if match is None:
        raise GmidError("ngspice --version names no ngspice release")
    return match.group(0)


# Log lines that void a run, even with exit status 0
_FAILED = re.compile(r"error|singular|failed|too small|aborted|cannot|could not|not found",
                     re.IGNORECASE)


def run_ngspice(deck: Path, kit: Path) -> str:
    """Run one deck in its own folder with the kit's .spiceinit; return its log.

    Raise GmidError on a missing tool, a time-out, a non-zero exit or a log
    line that reports an error.
    """
    work = deck.parent
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    log_path = deck.with_suffix(".log")
    try:
        done = subprocess.run([ngspice_exe(), "-b", deck.name], cwd=work, env=env, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice took over {NGSPICE_TIMEOUT_S} s on {deck}") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = next((line.strip() for line in log.splitlines() if _FAILED.search(line)), None)
    if done.returncode != 0 or bad is not None:
        raise GmidError(f"ngspice failed on {deck} (exit {done.returncode}): "
                        f"{bad or log.strip()[-200:]}; see {log_path}")
    return log


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _check_device(device: str) -> None:
    if device not in DEVICES:
        raise GmidError(f"unknown device '{device}' (known: {', '.join(DEVICES)})")


def _check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise GmidError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")


def _fmt(x: float) -> str:
    return f"{x + 0.0:.6g}"


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def _instance(index: int) -> str:
    return f"XL{index}"


def _vector(device: str, index: int, name: str) -> str:
    return f"@n.{_instance(index).lower()}.n{device}[{name}]"


def _currents(count: int) -> list[str]:
    return [f"i(v{kind}{i})" for i in range(count) for kind in ("ad", "as", "gd")]


def render_sweep(device: str, corner: str, lengths_um=LENGTHS_UM, data: str = "sweep.txt",
                 caps: str = "caps.txt") -> str:
    """The sweep deck of one device and corner, every L in one run."""
    _check_device(device)
    _check_corner(corner)
    sign = -1 if device.endswith("pmos") else 1
    vsb, vgs, vds = grid(VSB_MV), grid(VGS_MV), grid(VDS_MV)
    step_vgs, step_vds = VGS_MV[2] / 1000.0, VDS_MV[2] / 1000.0
    return _env().get_template("gmid_sweep.sp.j2").render(
        deck=f"{device}_{corner}.sp", device=device, corner=corner, w_um=_fmt(W_UM), ng=NG,
        instances=[{"name": _instance(i), "l_um": _fmt(l)} for i, l in enumerate(lengths_um)],
        vectors=[_vector(device, i, name) for i in range(len(lengths_um)) for name in VECTORS],
        currents=_currents(len(lengths_um)),
        vgs={"start": _fmt(sign * vgs[0]), "stop": _fmt(sign * vgs[-1]), "step": _fmt(sign * step_vgs),
             "count": len(vgs)},
        vds={"start": _fmt(sign * vds[0]), "stop": _fmt(sign * vds[-1]), "step": _fmt(sign * step_vds),
             "count": len(vds)},
        vsb={"start": _fmt(-sign * vsb[0]), "step": _fmt(-sign * VSB_MV[2] / 1000.0), "count": len(vsb)},
        data=data, caps=caps, ac_hz=f"{AC_HZ:.6g}")


def read_wrdata(path: Path, columns: int, rows: int, names: list[str] | None = None) -> np.ndarray:
    """Columns of an ngspice wrdata file with one scale column.

    With names, the first line must name the vectors in that order. Returns
    an array (rows, columns) without the scale column.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise GmidError(f"{path}: cannot read the sweep data ({err.strerror})") from None
    if not lines:
        raise GmidError(f"{path}: sweep data is empty")
    first = 1
    if names is not None:
        if lines[0].split()[1:] != names:
            raise GmidError(f"{path}: the first line does not name the {len(names)} vectors saved by the deck")
        first = 2
    body = [line for line in lines[first - 1:] if line.strip()]
    if len(body) != rows:
        raise GmidError(f"{path}: {len(body)} data rows, the grid has {rows}")
    out = np.empty((rows, columns))
    for k, line in enumerate(body):
        words = line.split()
        if len(words) != columns + 1:
            raise GmidError(f"{path}:{k + first}: {len(words)} columns, expected {columns + 1}")
        try:
            out[k] = [float(w) for w in words[1:]]
        except ValueError:
            raise GmidError(f"{path}:{k + first}: unparsed number in '{line[:60]}'") from None
    if not np.all(np.isfinite(out)):
        raise GmidError(f"{path}: non-finite values in the sweep data")
    return out


def _check_bias(path: Path, node: str, got: np.ndarray, want: np.ndarray) -> None:
    if np.max(np.abs(got - want)) > 1e-6:
        raise GmidError(f"{path}: {node} does not follow the grid of the table")


def tabulate(dc: np.ndarray, ac: np.ndarray, device: str, lengths_um, paths: tuple[Path, Path]) -> dict:
    """Per-W table arrays (L, VGS, VDS) from the two data files of one sweep.

    dc holds v(g), v(d), v(b) and the operating-point vectors of each
    device, ac the bias and the drain, source and gate-driven drain currents
    of the AC copies.
    """
    vsb, vgs, vds = grid(VSB_MV), grid(VGS_MV), grid(VDS_MV)
    shape = (len(vsb), len(vgs), len(vds))
    sign = -1 if device.endswith("pmos") else 1
    want_b = np.repeat(vsb, len(vgs) * len(vds))
    want_g = np.tile(np.repeat(vgs, len(vds)), len(vsb))
    want_d = np.tile(vds, len(vsb) * len(vgs))

    # bias columns against the grid, VDS inner, VSB outer
    _check_bias(paths[0], "v(g)", sign * dc[:, 0], want_g)
    _check_bias(paths[0], "v(d)", sign * dc[:, 1], want_d)
    _check_bias(paths[0], "v(b)", -sign * dc[:, 2], want_b)
    _check_bias(paths[1], "the body bias", -sign * ac[:, 0], want_b)
    _check_bias(paths[1], "the gate bias", sign * ac[:, 1], want_g)
    _check_bias(paths[1], "the drain bias", sign * ac[:, 2], want_d)

    omega = 2 * math.pi * AC_HZ
    tables = {q: np.empty((len(lengths_um),) + shape) for q in QUANTITIES}
    for i, l_um in enumerate(lengths_um):
        v = {name: dc[:, 3 + i * len(VECTORS) + k].reshape(shape) for k, name in enumerate(VECTORS)}
        ident = np.abs(v["ide"])
        cgg = v["cgg"] + v["cgsol"] + v["cgdol"]
        cgd = v["cgd"] + v["cgdol"]

        # into-terminal currents of the AC copies
        cdd = -ac[:, 3 + 6 * i + 1].reshape(shape) / omega
        css = -ac[:, 3 + 6 * i + 3].reshape(shape) / omega
        gss = -ac[:, 3 + 6 * i + 2].reshape(shape)
        cdg = ac[:, 3 + 6 * i + 5].reshape(shape) / omega
        for name, array, where in (("drain current", ident, paths[0]), ("gds", v["gds"], paths[0]),
                                   ("cgg", cgg, paths[0]), ("cgd", cgd, paths[0]), ("cdg", cdg, paths[1]),
                                   ("cdd", cdd, paths[1]), ("css", css, paths[1])):
            if np.any(array <= 0):
                raise GmidError(f"{where}: {name} <= 0 at L={l_um:g} um")

        tables["id_w_ua_um"][i] = ident / W_UM * 1e6
        tables["gm_id_per_v"][i] = v["gm"] / ident
        tables["gds_id_per_v"][i] = v["gds"] / ident
        tables["ft_ghz"][i] = v["gm"] / (2 * math.pi * cgg) * 1e-9
        tables["cgg_ff_um"][i] = cgg / W_UM * 1e15
        tables["cgd_ff_um"][i] = cgd / W_UM * 1e15
        tables["cdg_ff_um"][i] = cdg / W_UM * 1e15
        tables["cdd_ff_um"][i] = cdd / W_UM * 1e15
        tables["css_ff_um"][i] = css / W_UM * 1e15
        tables["gss_id_per_v"][i] = gss / ident
        tables["vth_v"][i] = np.abs(v["vth"])
    return tables


def _nested(array: np.ndarray):
    """Nested lists of an array, 7 significant digits."""
    if array.ndim == 1:
        return [float(f"{x:.7g}") for x in array]
    return [_nested(a) for a in array]


def write_table(path: Path, header: dict, tables: dict) -> None:
    """One table file: JSON, generator on the first line, one quantity per line."""
    lines = ["{" + f'"generated_by": {json.dumps(GENERATOR + ": do not edit")},']
    for key, value in header.items():
        lines.append(f" {json.dumps(key)}: {json.dumps(value)},")
    lines.append(' "tables": {')
    items = list(tables.items())
    for k, (name, array) in enumerate(items):
        tail = "," if k < len(items) - 1 else ""
        lines.append(f"  {json.dumps(name)}: {json.dumps(_nested(array), separators=(',', ':'))}{tail}")
    lines.append(" }")
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)


def sweep_one(device: str, corner: str, out_dir: Path, lengths_um=LENGTHS_UM, kit: Path | None = None,
              stamp: dict | None = None, version: str | None = None) -> Path:
    """Sweep one device at one corner and write its table; return the table's path."""
    kit = kit or kit_dir()
    out_dir = Path(out_dir)
    work = out_dir / "run" / f"{device}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{device}_{corner}.sp"
    data, caps = work / "sweep.txt", work / "caps.txt"
    data.unlink(missing_ok=True)
    caps.unlink(missing_ok=True)
    deck.write_text(render_sweep(device, corner, lengths_um, data=data.name, caps=caps.name))
    run_ngspice(deck, kit)

    names = ["v(g)", "v(d)", "v(b)"] + [_vector(device, i, n) for i in range(len(lengths_um)) for n in VECTORS]
    rows = len(grid(VSB_MV)) * len(grid(VGS_MV)) * len(grid(VDS_MV))
    dc = read_wrdata(data, len(names), rows, names)
    ac = read_wrdata(caps, 3 + 2 * len(_currents(len(lengths_um))), rows)
    tables = tabulate(dc, ac, device, lengths_um, (data, caps))

    header = {
        "format":      FORMAT,
        "device":      device,
        "corner":      corner,
        "kit_section": f"cornerMOSlv.lib mos_{corner}",
        "kit":         stamp or kit_stamp(kit),
        "ngspice":     version or ngspice_version(),
        "deck":        "dapsize/templates/gmid_sweep.sp.j2",
        "w_um":        W_UM,
        "ng":          NG,
        "temp_c":      TEMP_C,
        "magnitudes":  device.endswith("pmos"),
        "units":       UNITS,
        "l_um":        [float(l) for l in lengths_um],
        "vsb_v":       [float(v) for v in grid(VSB_MV)],
        "vgs_v":       [float(v) for v in grid(VGS_MV)],
        "vds_v":       [float(v) for v in grid(VDS_MV)],
    }
    path = out_dir / table_name(device, corner)
    write_table(path, header, tables)
    load_table(path)
    return path


def sweep(out_dir: Path = TABLES, devices=DEVICES, corners=CORNERS, lengths_um=LENGTHS_UM,
          jobs: int = 2) -> list[Path]:
    """Sweep every device and corner, at most jobs ngspice runs at a time."""
    kit = kit_dir()
    stamp, version = kit_stamp(kit), ngspice_version()
    pairs = [(d, c) for c in corners for d in devices]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = [pool.submit(sweep_one, d, c, out_dir, lengths_um, kit, stamp, version) for d, c in pairs]
        return [f.result() for f in futures]


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def table_name(device: str, corner: str) -> str:
    return f"{device}_{corner}.json"


@dataclass
class Table:
    path: Path
    device: str
    corner: str
    l_um: np.ndarray
    vsb_v: np.ndarray
    vgs_v: np.ndarray
    vds_v: np.ndarray
    values: dict

    def l_index(self, l_um: float) -> int:
        hits = np.flatnonzero(np.abs(self.l_um - l_um) < 1e-9)
        if hits.size == 0:
            swept = ", ".join(f"{l:g}" for l in self.l_um)
            raise GmidError(f"L={l_um:g} um was not swept in {self.path} (swept: {swept} um)")
        return int(hits[0])


def _axis(data: dict, key: str, path: Path, least: int) -> np.ndarray:
    try:
        axis = np.asarray(data[key], dtype=float)
    except KeyError:
        raise GmidError(f"{path}: key '{key}' is missing") from None
    except (TypeError, ValueError):
        raise GmidError(f"{path}: key '{key}' is not a list of numbers") from None
    if axis.ndim != 1 or axis.size < least or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise GmidError(f"{path}: key '{key}' must be at least {least} increasing numbers")
    return axis


def load_table(path: Path) -> Table:
    """Read and check one table file; raise GmidError naming the file and the fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GmidError(f"{path}: no gm/ID table (run make gmid)") from None
    except OSError as err:
        raise GmidError(f"{path}: cannot read the gm/ID table ({err.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise GmidError(f"{path}: not a JSON table ({err.msg} at line {err.lineno} column {err.colno})") from None
    if not isinstance(data, dict):
        raise GmidError(f"{path}: the table is not a JSON object")
    if data.get("format") != FORMAT:
        raise GmidError(f"{path}: format is {data.get('format')!r}, expected '{FORMAT}'")
    for key in ("device", "corner"):
        if not isinstance(data.get(key), str):
            raise GmidError(f"{path}: key '{key}' is missing or not a string")
    l_um = _axis(data, "l_um", path, 1)
    vsb = _axis(data, "vsb_v", path, 1)
    vgs, vds = _axis(data, "vgs_v", path, 2), _axis(data, "vds_v", path, 2)
    tables = data.get("tables")
    if not isinstance(tables, dict):
        raise GmidError(f"{path}: key 'tables' is missing or not an object")
    shape = (l_um.size, vsb.size, vgs.size, vds.size)
    values = {}
    for name, scale in QUANTITIES.items():
        if name not in tables:
            raise GmidError(f"{path}: quantity '{name}' is missing from 'tables'")
        try:
            array = np.asarray(tables[name], dtype=float)
        except (TypeError, ValueError):
            raise GmidError(f"{path}: quantity '{name}' is not a regular array of numbers") from None
        if array.shape != shape:
            raise GmidError(f"{path}: quantity '{name}' has shape {array.shape}, the grid is {shape} (L, VSB, VGS, VDS)")
        if not np.all(np.isfinite(array)):
            raise GmidError(f"{path}: quantity '{name}' holds non-finite values")
        if (scale == "log" or name == "cgg_ff_um") and np.any(array <= 0):
            raise GmidError(f"{path}: quantity '{name}' holds values <= 0")
        values[name] = array
    return Table(path, data["device"], data["corner"], l_um, vsb, vgs, vds, values)


_CACHE: dict = {}


def table(device: str, corner: str, table_dir: Path | None = None) -> Table:
    """The table of one device and corner, read once per file version."""
    _check_device(device)
    _check_corner(corner)
    path = Path(table_dir or TABLES) / table_name(device, corner)
    try:
        st = path.stat()
        key = (str(path.resolve()), st.st_mtime_ns, st.st_size)
    except OSError:
        key = None
    if key is not None and key in _CACHE:
        return _CACHE[key]
    found = load_table(path)
    if found.device != device or found.corner != corner:
        raise GmidError(f"{path}: holds {found.device} at {found.corner}, expected {device} at {corner}")
    if key is not None:
        _CACHE[key] = found
    return found


# ----------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------

def _weights(axis: np.ndarray, x: float, name: str, where: Path) -> tuple[int, np.ndarray]:
    """First index and cubic Lagrange weights of x on axis; raise GmidError outside.

    The four nodes around x are used, shifted inwards at the grid's edges,
    so that a value on a node is that node's value.
    """
    tol = 1e-9
    if not (axis[0] - tol <= x <= axis[-1] + tol):
        raise GmidError(f"{name}={x:g} V is outside the grid of {where} ({axis[0]:g} to {axis[-1]:g} V)")
    if axis.size == 1:
        return 0, np.ones(1)
    x = float(np.clip(x, axis[0], axis[-1]))
    order = min(4, axis.size)
    cell = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2))
    first = int(np.clip(cell - (order - 2) // 2, 0, axis.size - order))
    nodes = axis[first:first + order]
    weights = np.ones(order)
    for a in range(order):
        for b in range(order):
            if a != b:
                weights[a] *= (x - nodes[b]) / (nodes[a] - nodes[b])
    return first, weights


def _interp(values: np.ndarray, scale: str, wb: tuple, wi: tuple, wj: tuple) -> float:
    (h, c), (i, a), (j, b) = wb, wi, wj
    block = values[h:h + c.size, i:i + a.size, j:j + b.size]
    if scale == "log":
        block = np.log(block)
    value = float(np.einsum("h,hij,i,j->", c, block, a, b))
    return math.exp(value) if scale == "log" else value


def _check_quantity(quantity: str, extra: tuple = ()) -> None:
    if quantity not in QUANTITIES and quantity not in extra:
        raise GmidError(f"unknown quantity '{quantity}' (known: {', '.join(tuple(QUANTITIES) + extra)})")


def _at(tab: Table, k: int, quantity: str, wi: tuple, wj: tuple, wb: tuple) -> float:
    if quantity == "ft_ghz":
        # uS/um over fF/um is 1e9 rad/s
        return (_at(tab, k, "id_w_ua_um", wi, wj, wb) * _at(tab, k, "gm_id_per_v", wi, wj, wb)
                / (2 * math.pi * _at(tab, k, "cgg_ff_um", wi, wj, wb)))
    return _interp(tab.values[quantity][k], QUANTITIES[quantity], wb, wi, wj)


def lookup(device: str, corner: str, l_um: float, quantity: str, vgs: float, vds: float,
           table_dir: Path | None = None, vsb: float = 0.0) -> float:
    """One quantity at (VSB, VGS, VDS), interpolated on the grid (magnitudes for PMOS).

    Cubic interpolation in each direction. id_w_ua_um and gds_id_per_v are
    interpolated in their logarithms, because ID changes by a decade per
    80 mV below threshold and gds by as much over the first 100 mV of VDS.
    ft_ghz is formed from the interpolated ID/W, gm/ID and cgg,
    because gm changes sign where a PMOS is off and leaks.
    """
    _check_quantity(quantity)
    tab = table(device, corner, table_dir)
    k = tab.l_index(l_um)
    wb = _weights(tab.vsb_v, vsb, "VSB", tab.path)
    wi = _weights(tab.vgs_v, vgs, "VGS", tab.path)
    wj = _weights(tab.vds_v, vds, "VDS", tab.path)
    return _at(tab, k, quantity, wi, wj, wb)


def column(device: str, corner: str, l_um: float, quantity: str, vds: float, table_dir: Path | None = None,
           vsb: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """One quantity on the VGS grid at one (VSB, VDS), interpolated as lookup does."""
    _check_quantity(quantity)
    if quantity == "ft_ghz":
        raise GmidError("ft_ghz has no column; form it from id_w_ua_um, gm_id_per_v and cgg_ff_um")
    tab = table(device, corner, table_dir)
    k = tab.l_index(l_um)
    (h, c), (j, b) = _weights(tab.vsb_v, vsb, "VSB", tab.path), _weights(tab.vds_v, vds, "VDS", tab.path)
    block = tab.values[quantity][k][h:h + c.size, :, j:j + b.size]
    if QUANTITIES[quantity] == "log":
        return tab.vgs_v.copy(), np.exp(np.einsum("h,hij,j->i", c, np.log(block), b))
    return tab.vgs_v.copy(), np.einsum("h,hij,j->i", c, block, b)


# Bisection steps for the VGS of a given gm/ID, 2^-40 of a grid step
GMID_BISECTIONS = 40


def by_gmid(device: str, corner: str, l_um: float, gm_id: float, vds: float, quantity: str,
            table_dir: Path | None = None, vsb: float = 0.0) -> float:
    """One quantity at a given gm/ID and VDS; quantity 'vgs_v' gives the bias.

    gm/ID at this VDS is taken from its peak towards higher VGS, where it
    falls strictly from node to node, and the VGS that gives gm_id is found
    by bisection of the interpolated gm/ID inside its grid cell.
    """
    _check_quantity(quantity, extra=("vgs_v",))
    tab = table(device, corner, table_dir)
    k = tab.l_index(l_um)
    wb = _weights(tab.vsb_v, vsb, "VSB", tab.path)
    wj = _weights(tab.vds_v, vds, "VDS", tab.path)
    (h, c), (j, b) = wb, wj
    column = np.einsum("h,hij,j->i", c, tab.values["gm_id_per_v"][k][h:h + c.size, :, j:j + b.size], b)

    top = int(np.argmax(column))
    end = top
    while end + 1 < column.size and column[end + 1] < column[end]:
        end += 1
    if end == top:
        raise GmidError(f"{tab.path}: gm/ID does not fall with VGS at VDS={vds:g} V, L={l_um:g} um")
    if not (column[end] <= gm_id <= column[top]):
        raise GmidError(f"gm/ID={gm_id:g} 1/V is outside the range of {tab.path} at L={l_um:g} um, "
                        f"VDS={vds:g} V ({column[end]:.4g} to {column[top]:.4g} 1/V)")

    # grid cell, then bisection inside it
    cell = top + int(np.searchsorted(-column[top:end + 1], -gm_id, side="left")) - 1
    cell = int(np.clip(cell, top, end - 1))
    low, high = float(tab.vgs_v[cell]), float(tab.vgs_v[cell + 1])
    for _ in range(GMID_BISECTIONS):
        mid = 0.5 * (low + high)
        value = _at(tab, k, "gm_id_per_v", _weights(tab.vgs_v, mid, "VGS", tab.path), wj, wb)
        if value > gm_id:
            low = mid
        else:
            high = mid
    vgs = 0.5 * (low + high)
    if quantity == "vgs_v":
        return vgs
    return _at(tab, k, quantity, _weights(tab.vgs_v, vgs, "VGS", tab.path), wj, wb)


# ----------------------------------------------------------------------
# Direct operating point
# ----------------------------------------------------------------------

OP_FIGURES = ("id_a", "gm_s", "cgg_f", "cdg_f", "gds_s", "cdd_f", "cgd_f", "css_f", "gss_s")


def op_point(device: str, corner: str, l_um: float, vgs: float, vds: float, work: Path,
             vsb: float = 0.0) -> dict:
    """Table quantities (without vth_v) of one bias point from a separate ngspice deck.

    The deck (dapsize/templates/gmid_op.sp.j2) takes ID from the .op and
    gm, gds and the capacitances from AC terminal currents at AC_HZ.
    """
    _check_device(device)
    _check_corner(corner)
    kit = kit_dir()
    sign = -1 if device.endswith("pmos") else 1
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"op_{device}_{corner}.sp"
    deck.write_text(_env().get_template("gmid_op.sp.j2").render(
        deck=deck.name, device=device, corner=corner, w_um=_fmt(W_UM), ng=NG, l_um=_fmt(l_um),
        vg=f"{sign * vgs:.9g}", vd=f"{sign * vds:.9g}", vb=f"{-sign * vsb:.9g}", ac_hz=f"{AC_HZ:.6g}"))
    log = run_ngspice(deck, kit)

    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    try:
        fig = {name: float(found[name]) for name in OP_FIGURES}
    except KeyError as err:
        raise GmidError(f"{deck.with_suffix('.log')}: figure {err} is missing") from None
    except ValueError:
        raise GmidError(f"{deck.with_suffix('.log')}: unparsed figure in {found}") from None
    for name in ("id_a", "gm_s", "cgg_f", "cdg_f", "cdd_f", "cgd_f", "css_f", "gss_s"):
        if fig[name] <= 0:
            raise GmidError(f"{deck.with_suffix('.log')}: {name} = {fig[name]:g} is not positive")
    return {
        "id_w_ua_um":   fig["id_a"] / W_UM * 1e6,
        "gm_id_per_v":  fig["gm_s"] / fig["id_a"],
        "gds_id_per_v": fig["gds_s"] / fig["id_a"],
        "ft_ghz":       fig["gm_s"] / (2 * math.pi * fig["cgg_f"]) * 1e-9,
        "cgg_ff_um":    fig["cgg_f"] / W_UM * 1e15,
        "cgd_ff_um":    fig["cgd_f"] / W_UM * 1e15,
        "cdg_ff_um":    fig["cdg_f"] / W_UM * 1e15,
        "cdd_ff_um":    fig["cdd_f"] / W_UM * 1e15,
        "css_ff_um":    fig["css_f"] / W_UM * 1e15,
        "gss_id_per_v": fig["gss_s"] / fig["id_a"],
    }


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

PLOT_VDS_V = 0.6


def figure(table_dir: Path | None = None):
    """gm/ID against ID/W and fT against gm/ID, from the tables in table_dir.

    One row per corner (tt, ff, ss), NMOS and PMOS side by side, one line per
    swept L, at VDS = 0.6 V. The title names the generator.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table_dir = Path(table_dir or TABLES)
    fig, axes = plt.subplots(len(CORNERS), 4, figsize=(16, 11), constrained_layout=True)
    for row, corner in enumerate(CORNERS):
        for col, device in enumerate(DEVICES):
            tab = table(device, corner, table_dir)
            j, b = _weights(tab.vds_v, PLOT_VDS_V, "VDS", tab.path)
            h = int(np.flatnonzero(tab.vsb_v == 0.0)[0])
            ax_id, ax_ft = axes[row, 2 * col], axes[row, 2 * col + 1]
            for k, l_um in enumerate(tab.l_um):
                def at(name):
                    return tab.values[name][k][h][:, j:j + b.size] @ b
                gm_id = at("gm_id_per_v")
                ax_id.semilogx(at("id_w_ua_um"), gm_id, label=f"L = {l_um:g} um")
                ax_ft.semilogy(gm_id, at("ft_ghz"), label=f"L = {l_um:g} um")
            ax_id.set_xlabel("ID/W (uA/um)")
            ax_id.set_ylabel("gm/ID (1/V)")
            ax_id.set_title(f"{device}, {corner}: gm/ID")
            ax_ft.set_xlabel("gm/ID (1/V)")
            ax_ft.set_ylabel("fT (GHz)")
            ax_ft.set_title(f"{device}, {corner}: fT")
            for ax in (ax_id, ax_ft):
                ax.grid(True, which="both", alpha=0.3)
            ax_id.set_xlim(1e-3, None)
            ax_ft.set_ylim(1e-2, None)
    axes[0, 0].legend(fontsize=8)
    fig.suptitle(f"gm/ID of the kit's LV MOS, VDS = {PLOT_VDS_V:g} V, VSB = 0, W = {W_UM:g} um in {NG} fingers, "
                 f"{TEMP_C} C (PMOS in magnitudes)\n"
                 f"generated by python -m dapsize.gmid plot from {_rel(table_dir)}", fontsize=12)
    return fig


def plot(out: Path = PLOT, table_dir: Path | None = None) -> Path:
    """Write doc/gmid.png (or out), the figure of the tables in build/gmid/ (or table_dir)."""
    import matplotlib.pyplot as plt

    fig = figure(table_dir)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=72)
    plt.close(fig)
    return out


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dapsize.gmid", description="gm/ID tables of the kit's LV MOS")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sw = sub.add_parser("sweep", help="sweep every device and corner into build/gmid/")
    sw.add_argument("--out", default=str(TABLES), help="folder of the tables (default build/gmid)")
    sw.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, 1 or 2")
    pl = sub.add_parser("plot", help="write doc/gmid.png from the tables")
    pl.add_argument("--tables", default=str(TABLES), help="folder of the tables (default build/gmid)")
    pl.add_argument("--out", default=str(PLOT), help="PNG to write (default doc/gmid.png)")
    pt = sub.add_parser("point", help="one bias point from the table and from a direct ngspice run")
    pt.add_argument("device", choices=DEVICES)
    pt.add_argument("corner", choices=CORNERS)
    pt.add_argument("l_um", type=float)
    pt.add_argument("vgs", type=float)
    pt.add_argument("vds", type=float)
    pt.add_argument("--vsb", type=float, default=0.0, help="source above body, V (default 0)")
    pt.add_argument("--tables", default=str(TABLES), help="folder of the tables (default build/gmid)")
    args = ap.parse_args(argv)

    try:
        if args.cmd == "sweep":
            start = time.monotonic()
            paths = sweep(Path(args.out), jobs=args.jobs)
            for path in paths:
                print(f"wrote {_rel(path)}")
            print(f"sweep wall seconds = {time.monotonic() - start:.1f}")
        elif args.cmd == "plot":
            print(f"wrote {_rel(plot(Path(args.out), Path(args.tables)))}")
        elif args.cmd == "point":
            tables = Path(args.tables)
            bias = (args.device, args.corner, args.l_um)
            looked = {name: lookup(*bias, name, args.vgs, args.vds, tables, args.vsb) for name in QUANTITIES}
            direct = op_point(*bias, args.vgs, args.vds, tables / "run" / "point", args.vsb)
            print(f"{'quantity':<14} {'table':>12} {'direct':>12} {'error %':>9}")
            for name, value in direct.items():
                print(f"{name:<14} {looked[name]:>12.5g} {value:>12.5g} {100 * (looked[name] / value - 1):>9.3f}")
            print(f"{'vth_v':<14} {looked['vth_v']:>12.5g} {'-':>12} {'-':>9}")
    except GmidError as err:
        print(f"dapsize.gmid: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
