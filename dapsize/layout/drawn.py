# ----------------------------------------------------------------------
# drawn.py  Drawn MOS devices against the rendered netlist
# ----------------------------------------------------------------------
"""Each MOS device of a drawn cell, read from its gates, held against the netlist.

Rule (1) of the device models asks one netlist instance per drawn device
with its finger count ng, because the kit's MOS model reads the same fingers
differently when they are split by m= or into separate instances. The drawn
side is read from the geometry, not from the generator's parameters: every
channel of a named instance is one GatPoly over Activ region, its extent
across Activ the finger width and along it the gate length, and NWell over
the channel makes the device a PMOS.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..spice import spice_number
from .export import NAME_PROPERTY
from .tech import load

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Relative tolerance of drawn widths and lengths against the netlist's
SIZE_TOL = 1e-6


class DrawnError(ValueError):
    """A layout or netlist that the comparison cannot read."""


@dataclass(frozen=True)
class Mos:
    """One MOS device: total width and length in um, finger count, and the instance multiplier."""
    name: str
    model: str
    w_um: float
    l_um: float
    ng: int
    m: float = 1.0


def _key(name: str) -> str:
    """Instance name as both sides can be matched: upper case, the netlist's leading X dropped."""
    name = name.upper()
    return name[1:] if name.startswith("X") else name


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def layout_devices(gds: Path, cell: str, kit: str = "sg13g2") -> dict[str, Mos]:
    """Every named instance of cell that holds a MOS channel, read from its geometry."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise DrawnError(f"{gds}: no such GDS (run make gds)")
    tech = load(kit)
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as err:
        raise DrawnError(f"{gds}: cannot read the GDS ({err})") from None
    if not ly.has_cell(cell):
        raise DrawnError(f"{gds}: no cell {cell}")

    def layer(name):
        number, datatype = tech.layer(name, "drawing")
        return ly.find_layer(number, datatype)

    activ, poly, nwell = layer("Activ"), layer("GatPoly"), layer("NWell")
    if activ is None or poly is None:
        raise DrawnError(f"{gds}: holds no Activ or no GatPoly shape")
    um = ly.dbu
    out: dict[str, Mos] = {}
    for inst in ly.cell(cell).each_inst():
        name = inst.property(NAME_PROPERTY)
        if name is None:
            continue
        child = ly.cell(inst.cell_index)
        channels = (db.Region(child.begin_shapes_rec(poly)) & db.Region(child.begin_shapes_rec(activ))).merged()
        if channels.is_empty():
            continue
        gates = db.Region(child.begin_shapes_rec(poly)).merged()
        widths, lengths = [], []
        for channel in channels.each():
            box = channel.bbox()
            # a gate stripe crosses Activ: the channel's extent along the stripe is its width
            stripe = next(g.bbox() for g in gates.each() if g.bbox().contains(box.center()))
            along_y = stripe.height() > stripe.width()
            widths.append((box.height() if along_y else box.width()) * um)
            lengths.append((box.width() if along_y else box.height()) * um)
        if max(lengths) - min(lengths) > SIZE_TOL * max(lengths):
            raise DrawnError(f"{gds}: {name} holds gates of unequal length "
                             f"({min(lengths):g} to {max(lengths):g} um)")
        pmos = nwell is not None and not (db.Region(child.begin_shapes_rec(nwell)) & channels).is_empty()
        out[_key(str(name))] = Mos(str(name), PMOS if pmos else NMOS, sum(widths), lengths[0], len(widths))
    return out


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist_devices(path: Path) -> dict[str, Mos]:
    """The MOS instances of a rendered cell netlist, by instance name.

    The netlist is read by dapsize.rfpath's reader, which counts an instance
    as ng x m fingers of w x m; w and ng are taken back from m here, so that
    a device split by m is seen as such.
    """
    from ..rfpath import RfPathError, read

    try:
        cell = read(Path(path), rc=False, make="make netlist")
    except RfPathError as err:
        raise DrawnError(str(err)) from None
    out: dict[str, Mos] = {}
    for f in cell.devices:
        if f.model in (NMOS, PMOS):
            m = spice_number(dict(f.params).get("m", "1"))
            out[_key(f.name)] = Mos(f.name, f.model, f.w_um / m, f.l_um, round(f.count / m), m)
    return out


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare(netlist: dict[str, Mos], drawn: dict[str, Mos]) -> list[str]:
    """Every way the netlist departs from one instance per drawn device with its ng, w and L."""
    faults = []
    for key in sorted(set(netlist) | set(drawn)):
        w, dev = netlist.get(key), drawn.get(key)
        if dev is None:
            faults.append(f"{w.name}: in the netlist, not drawn")
            continue
        if w is None:
            faults.append(f"{dev.name}: drawn, not in the netlist")
            continue
        if w.m != 1:
            faults.append(f"{dev.name}: written with m={w.m:g}, drawn as one device")
        if w.model != dev.model:
            faults.append(f"{dev.name}: written as {w.model}, drawn as {dev.model}")
        if w.ng != dev.ng:
            faults.append(f"{dev.name}: written with ng={w.ng}, drawn with {dev.ng} fingers")
        for what, a, b in (("w", w.w_um, dev.w_um), ("l", w.l_um, dev.l_um)):
            if abs(a - b) > SIZE_TOL * b:
                faults.append(f"{dev.name}: written with {what}={a:g} um, drawn {b:g} um")
    return faults
