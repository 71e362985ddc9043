# ----------------------------------------------------------------------
# symmetry.py  Mirror symmetry of the two VCOs in qvco_core
# ----------------------------------------------------------------------

from __future__ import annotations

from fractions import Fraction
from pathlib import Path

from .export import NAME_PROPERTY
from .qvco_core import MIRROR

Box = tuple[int, int, int, int]   # nm
NM_UM = 1e-3


def inverse(pairs: dict) -> dict:
    return {b: a for a, b in pairs.items()}


def mirrored(box: Box, axis_x) -> tuple:
    """A box (x0, y0, x1, y1) mirrored about the vertical line x = axis_x."""
    x0, y0, x1, y1 = box
    a2 = 2 * Fraction(axis_x)
    return (a2 - x1, y0, a2 - x0, y1)


def mismatch(boxes: dict[str, Box], axis_x, pairs: dict[str, str] = MIRROR) -> list[str]:
    """What differs between each device a mirrored about x = axis_x and its partner pairs[a], exactly on the 1 nm grid."""
    out = []
    for a, b in pairs.items():
        if a not in boxes or b not in boxes:
            out.append(f"{a} -> {b}: {'/'.join(n for n in (a, b) if n not in boxes)} not in the layout")
            continue
        want = mirrored(boxes[a], axis_x)
        got = tuple(Fraction(v) for v in boxes[b])
        if want != got:
            out.append(f"{a} mirrored is {_show(want)}, but {b} is {_show(got)}")
    return out


def _show(box) -> str:
    return "(" + ", ".join(f"{float(v) * NM_UM:g}" for v in box) + ") um"


def read(gds: Path, cell: str = "qvco_core", axis_label: str = "A") -> tuple[dict[str, Box], int]:
    """({device name: box in nm}, axis x in nm) from a GDS: the named instances and the label of node A."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such GDS")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise ValueError(f"{gds}: no cell {cell}")
    top = layout.cell(cell)
    scale = layout.dbu / NM_UM
    boxes = {}
    for inst in top.each_inst():
        name = inst.property(NAME_PROPERTY)
        if name is not None:
            b = inst.bbox()
            boxes[str(name)] = tuple(round(v * scale) for v in (b.left, b.bottom, b.right, b.top))
    xs = [shape.text_pos.x * scale for index in layout.layer_indexes() for shape in top.shapes(index).each()
          if shape.is_text() and shape.text_string == axis_label]
    if not xs:
        raise ValueError(f"{gds}: the top cell {cell} has no label {axis_label} to give the axis")
    # node A is labelled on the axis, or on a mirrored pair of pads: the axis is their mean
    return boxes, Fraction(round(sum(xs)), len(xs))


def check(gds: Path, cell: str = "qvco_core") -> list[str]:
    """Mismatches of a GDS in both orders (I mirrored onto Q, and Q mirrored onto I)."""
    boxes, axis = read(gds, cell)
    return mismatch(boxes, axis, MIRROR) + mismatch(boxes, axis, inverse(MIRROR))
