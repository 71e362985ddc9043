# ----------------------------------------------------------------------
# netlist.py  Cell schematics rendered from their sizing files
# ----------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import jinja2

from . import sizing

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"

# Port order of each cell
PORTS = {
    "qvco_core": ["VSS", "A", "VTUNE", "IBIAS", "IP", "IM", "QP", "QM"],
    "ilfd_core": ["VDD", "VSS", "RFIN", "VTUNE", "IBIAS", "IP", "IM", "QP", "QM"],
    "tank_spiral": ["P", "M", "SUB"],
}


def _env() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _rel(path: Path, root: Path = ROOT) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return path.name


def finger_um(group: dict) -> float:
    """Width of one finger, w / ng, rounded to the 5 nm grid."""
    return round(group["w_um"] / group["ng"] / 0.005) * 0.005


def dummies(sz: dict) -> tuple[list[dict], list[dict]]:
    """The dummy devices: one finger of the row's own device at both ends."""
    n = sz["dummies"]["nmos_per_end"]
    p = sz["dummies"]["pmos_per_end"]
    core, var = sz["core"], sz["varactor"]
    nd = [{"w_um": _fmt(finger_um(core)), "l_um": core["l_um"], "ng": 1}] * (2 * n)
    pd = [{"w_um": _fmt(finger_um(var)), "l_um": var["l_um"], "ng": 1}] * (2 * p)
    return nd, pd


def _fmt(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".")


def _groups(sz: dict) -> dict:
    out = {}
    for key, val in sz.items():
        if isinstance(val, dict):
            out[key] = {k: (_fmt(v) if isinstance(v, float) else v) for k, v in val.items()}
        else:
            out[key] = val
    return out


def render_qvco_core(sizing_path, root: Path = ROOT) -> str:
    sz = sizing.load(sizing_path)
    if sz["cell"] != "qvco_core":
        raise sizing.SizingError(f"{sizing_path}: key 'cell' must be 'qvco_core' for this netlist")
    nd, pd = dummies(sz)
    # a varactor drawn as the kit's RF cell is simulated in the model's RF form
    var_rf = " rfmode=1" if sz["varactor"]["drawn_as"] == "rfpmos" else ""
    return _env().get_template("qvco_core.spice.j2").render(
        source=_rel(sizing_path, root), nmos_dummies=nd, pmos_dummies=pd, var_rf=var_rf, **_groups(sz))


def render_ilfd_core(sizing_path, root: Path = ROOT) -> str:
    """ilfd_core around qvco_core. The key 'qvco_core' names the core's sizing
    file, relative to the project root."""
    sz = sizing.load(sizing_path)
    if sz["cell"] != "ilfd_core":
        raise sizing.SizingError(f"{sizing_path}: key 'cell' must be 'ilfd_core' for this netlist")
    core_path = Path(root) / sz["qvco_core"]
    core_text = render_qvco_core(core_path, root=root)

    # core from its .subckt line, without its own banner
    return _env().get_template("ilfd_core.spice.j2").render(
        source=_rel(sizing_path, root), core_source=_rel(core_path, root),
        qvco_core=core_text[core_text.index(".subckt"):], **{k: v for k, v in _groups(sz).items() if k != "qvco_core"})


def render_tank_spiral(sizing_path, root: Path = ROOT) -> str:
    sz = sizing.load(sizing_path)
    if sz["cell"] != "tank_spiral":
        raise sizing.SizingError(f"{sizing_path}: key 'cell' must be 'tank_spiral' for this netlist")
    return _env().get_template("tank_spiral.spice.j2").render(source=_rel(sizing_path, root), **_groups(sz))


RENDER = {"qvco_core": render_qvco_core, "ilfd_core": render_ilfd_core, "tank_spiral": render_tank_spiral}

# Bench decks: name -> (template, view, core netlist)
BENCHES = {
    "budget_schematic":        ("budget.sp.j2", "schematic", "cells/qvco_core/qvco_core.spice"),
    "budget_extracted":        ("budget.sp.j2", "as-drawn rc", "build/extracted/qvco_core.drawn.spice"),
    "budget_shorted":          ("budget.sp.j2", "as-drawn capacitance-only", "build/extracted/qvco_core.drawn.c.spice"),
    "budget_finger_extracted": ("budget.sp.j2", "per-finger rc", "build/extracted/qvco_core.spice"),
    "budget_finger_shorted":   ("budget.sp.j2", "per-finger capacitance-only", "build/extracted/qvco_core.c.spice"),
}


def render_bench(name: str, root: Path | None = None) -> str:
    root = Path(root) if root is not None else ROOT
    template, view, core = BENCHES[name]
    src = root / "cells" / "ilfd_core" / "sizing.json"
    sz = sizing.load(src)
    return _env().get_template(template).render(
        source=_rel(src, root), view=view, deck=f"benches/{name}.sp", core_netlist=core,
        **{k: v for k, v in _groups(sz).items() if k != "qvco_core"})


def write_all(root: Path | None = None, out_dir: Path | None = None) -> list[Path]:
    """Render every cell's schematic next to its sizing file and the bench
    decks into benches/, or all of them into out_dir.

    All cells are rendered before any file is written, so a bad sizing file
    leaves every netlist as it was.
    """
    root = Path(root) if root is not None else ROOT
    texts = {}
    for cell, fn in RENDER.items():
        texts[cell] = fn(root / "cells" / cell / "sizing.json", root=root)
    decks = {name: render_bench(name, root) for name in BENCHES}
    written = []
    for cell, text in texts.items():
        out = (Path(out_dir) / f"{cell}.spice") if out_dir else root / "cells" / cell / f"{cell}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        written.append(out)
    for name, text in decks.items():
        out = (Path(out_dir) / f"{name}.sp") if out_dir else root / "benches" / f"{name}.sp"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        written.append(out)
    return written
