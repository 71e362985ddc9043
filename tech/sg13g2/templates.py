# ----------------------------------------------------------------------
# templates.py  laygo2 templates of the kit PCells and vias
# ----------------------------------------------------------------------
# Each kit PCell is placed as the kit's own PCell, drawn by KLayout. Take its
# bounding box and pins from the PCell as drawn (measured once and cached by
# dapsize/layout/kit.py), never from a copy of the kit's code or shapes.

from __future__ import annotations

import numpy as np
from laygo2.object.database import TemplateLibrary
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

PCELLS = ("nmos", "pmos", "rppd", "cmim", "ptap1", "ntap1")

# Via arrays of cols x rows, drawn by the exporter with klayout.db because
# laygo2 has no via arrays of its own.
VIA_LIBRARY = "sg13g2_via"


def um(value: float) -> str:
    """A length as the kit's PCells read it: '2u', '0.13u' (to 1 pm)."""
    return f"{round(float(value), 6):g}u"


def pcell_params(cell: str, **sizes) -> dict:
    """The PCell's parameter strings for sizes given in um (ng and b as whole numbers)."""
    out = {}
    for key, value in sizes.items():
        if key in ("ng", "b", "m"):
            out[key] = str(int(value))
        else:
            out[key] = um(value)
    return out


def _boxes(geom: dict, layer) -> list:
    return sorted((tuple(b) for lay, b in geom["shapes"] if tuple(lay) == tuple(layer)), key=lambda b: (b[0], b[1]))


def _merge_x(boxes):
    """Boxes that overlap (the PCells draw some pin shapes twice) as one each."""
    out = []
    for b in boxes:
        if out and b[0] < out[-1][2] and b[1] < out[-1][3] and b[3] > out[-1][1]:
            p = out[-1]
            out[-1] = (min(p[0], b[0]), min(p[1], b[1]), max(p[2], b[2]), max(p[3], b[3]))
        else:
            out.append(b)
    return out


def mos_pins(tech, geom: dict) -> dict:
    """S/D stripes, gate fingers and diffusion of a MOS PCell, in its own coordinates.

    S0, D1, S2, ... are the Metal1 stripes over the diffusion from left to
    right (even source side, odd drain side, as the PCell alternates them),
    G0, G1, ... the gate fingers on GatPoly, and ACT the diffusion.
    """
    lay = tech.layer
    act = [b for b in _boxes(geom, lay("Activ")) if b[3] - b[1] > 0]
    diff = max(act, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    stripes = [b for b in _merge_x(_boxes(geom, lay("Metal1")))
               if b[0] >= diff[0] and b[2] <= diff[2]]
    gates = _merge_x(_boxes(geom, lay("GatPoly")))
    pins = {"ACT": Pin(xy=[[diff[0], diff[1]], [diff[2], diff[3]]], layer=["Activ", "drawing"], netname="ACT")}
    for i, b in enumerate(stripes):
        name = f"{'S' if i % 2 == 0 else 'D'}{i}"
        pins[name] = Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["Metal1", "pin"], netname=name)
    for i, b in enumerate(gates):
        pins[f"G{i}"] = Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["GatPoly", "drawing"], netname=f"G{i}")
    return pins


def two_terminal_pins(tech, geom: dict, cell: str) -> dict:
    lay = tech.layer
    if cell == "rppd":
        pads = _boxes(geom, lay("Metal1"))
        pads = sorted(pads, key=lambda b: b[1])
        return {"PLUS": Pin(xy=[pads[0][:2], pads[0][2:]], layer=["Metal1", "pin"], netname="PLUS"),
                "MINUS": Pin(xy=[pads[-1][:2], pads[-1][2:]], layer=["Metal1", "pin"], netname="MINUS")}
    if cell == "cmim":
        top = _boxes(geom, lay("TopMetal1"))[0]
        bot = _boxes(geom, lay("Metal5"))[0]
        mim = _boxes(geom, lay("MIM"))[0]
        return {"PLUS": Pin(xy=[top[:2], top[2:]], layer=["TopMetal1", "pin"], netname="PLUS"),
                "MINUS": Pin(xy=[bot[:2], bot[2:]], layer=["Metal5", "pin"], netname="MINUS"),
                "MIM": Pin(xy=[mim[:2], mim[2:]], layer=["MIM", "drawing"], netname="MIM")}
    # ptap1 and ntap1 ties
    m1 = _boxes(geom, lay("Metal1"))
    m1 = (min(b[0] for b in m1), min(b[1] for b in m1), max(b[2] for b in m1), max(b[3] for b in m1))
    act = _boxes(geom, lay("Activ"))[0]
    return {"TIE": Pin(xy=[m1[:2], m1[2:]], layer=["Metal1", "pin"], netname="TIE"),
            "ACT": Pin(xy=[act[:2], act[2:]], layer=["Activ", "drawing"], netname="ACT")}


def via_geometry(tech, name: str, cols: int = 1, rows: int = 1, bdir: str = "v", tdir: str = "v") -> dict:
    """Cut boxes and the enclosing boxes of both metals, centred on (0, 0).

    Each metal encloses the array by its side rule and, along its own
    direction ('v': the metal runs vertically, 'h': horizontally), by its
    endcap rule (V1.c / V1.c1, Vn.c / Vn.c1, TV1.c / TV1.d), so a via alone is legal.
    """
    v = tech.vias[name]
    size, space = v["size"], v["space"]
    w = cols * size + (cols - 1) * space
    h = rows * size + (rows - 1) * space
    x0, y0 = -(w // 2), -(h // 2)
    x0 -= x0 % tech.mfg
    y0 -= y0 % tech.mfg
    cuts = [(x0 + c * (size + space), y0 + r * (size + space),
             x0 + c * (size + space) + size, y0 + r * (size + space) + size)
            for c in range(cols) for r in range(rows)]
    arr = (x0, y0, x0 + w, y0 + h)
    out = {"cut": v["cut"], "cuts": cuts}
    for side, direction in (("bottom", bdir), ("top", tdir)):
        enc, endcap = v[f"{side}_enc"]
        ex, ey = (enc, endcap) if direction == "v" else (endcap, enc)
        out[side] = (v[side], (arr[0] - ex, arr[1] - ey, arr[2] + ex, arr[3] + ey))
    return out


def via_args(params):
    params = params or {}
    return {k: params[k] for k in ("cols", "rows", "bdir", "tdir") if k in params}


def load_templates(tech, geometry) -> TemplateLibrary:
    """The template library: the kit's PCells and the vias.

    geometry(cell, params) gives the PCell's measured shapes:
    {"bbox": [x0, y0, x1, y1], "shapes": [[[layer, datatype], [x0, y0, x1, y1]], ...]} in nm.
    """
    lib = TemplateLibrary(name=tech.library)

    def make(cell):
        def bbox_func(params):
            b = geometry(cell, params["pcell"])["bbox"]
            return np.array([[b[0], b[1]], [b[2], b[3]]])

        def pins_func(params):
            geom = geometry(cell, params["pcell"])
            if cell in ("nmos", "pmos"):
                return mos_pins(tech, geom)
            return two_terminal_pins(tech, geom, cell)

        return ParameterizedInstanceTemplate(libname=tech.library, cellname=cell, bbox_func=bbox_func, pins_func=pins_func)

    for cell in PCELLS:
        lib.append(make(cell))

    def make_via(name):
        def bbox_func(params):
            g = via_geometry(tech, name, **via_args(params))
            b = g["bottom"][1]
            t = g["top"][1]
            return np.array([[min(b[0], t[0]), min(b[1], t[1])], [max(b[2], t[2]), max(b[3], t[3])]])

        def pins_func(params):
            g = via_geometry(tech, name, **via_args(params))
            return {side: Pin(xy=[g[side][1][:2], g[side][1][2:]], layer=[g[side][0], "drawing"], netname=side)
                    for side in ("bottom", "top")}

        return ParameterizedInstanceTemplate(libname=VIA_LIBRARY, cellname=name, bbox_func=bbox_func, pins_func=pins_func)

    vias = TemplateLibrary(name=VIA_LIBRARY)
    for name in tech.vias:
        vias.append(make_via(name))
    return lib, vias
