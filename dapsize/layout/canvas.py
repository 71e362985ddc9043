# ----------------------------------------------------------------------
# canvas.py  Drawing helpers over a laygo2 design, in nm
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text
from laygo2.util import transform as tf


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @staticmethod
    def of(xy) -> "Box":
        xy = np.sort(np.asarray(xy), axis=0)
        return Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def span(boxes) -> Box:
    boxes = list(boxes)
    out = boxes[0]
    for b in boxes[1:]:
        out = out.union(b)
    return out


class Device:
    """A placed kit PCell: its laygo2 Instance and its shapes in the cell's coordinates."""

    def __init__(self, canvas, name, cell, params, geom, xy, transform):
        self.canvas, self.name, self.cell, self.params, self.geom = canvas, name, cell, params, geom
        self.xy, self.transform = np.asarray(xy), transform
        tmpl = canvas.kit_templates[cell]
        self.inst = tmpl.generate(name=name, transform=transform, params={"pcell": params})
        self.inst.xy = self.xy
        canvas.design.append(self.inst)

    def to_global(self, b) -> Box:
        m = tf.Mt(self.transform)
        pts = np.array([[b[0], b[1]], [b[2], b[3]]])
        return Box.of(self.xy + pts @ m.T)

    def shapes(self, layer_name) -> list[Box]:
        layer = list(self.canvas.tech.layer(layer_name))
        return [self.to_global(b) for lay, b in self.geom["shapes"] if lay == layer]

    @property
    def bbox(self) -> Box:
        return self.to_global(self.geom["bbox"])

    def pin(self, name) -> Box:
        return Box.of(self.inst.pins[name].xy)

    def pins(self, prefix) -> list[tuple[int, Box]]:
        """(index, box) of pins S*/D*/G*, in x order in the cell."""
        out = [(int(n[1:]), Box.of(p.xy)) for n, p in self.inst.pins.items() if n[0] == prefix and n[1:].isdigit()]
        return sorted(out, key=lambda item: item[1].x0)


class Canvas:
    def __init__(self, tech, kit_templates, via_templates, grids, geometry, cellname):
        self.tech, self.kit_templates, self.via_templates, self.grids = tech, kit_templates, via_templates, grids
        self.geometry = geometry
        self.design = Design(name=cellname, libname="dapsize")
        self.devices: dict[str, Device] = {}
        self.extent: Box | None = None   # everything drawn so far

    def _grow(self, box: Box):
        self.extent = box if self.extent is None else self.extent.union(box)

    # --- devices ---
    def device(self, name, cell, params, xy, transform="R0") -> Device:
        pg = self.grids["placement"]
        mn = pg.mn(np.asarray(xy))
        if not np.array_equal(pg[mn], np.asarray(xy)):
            raise ValueError(f"{name} at {xy} is off the placement grid")
        dev = Device(self, name, cell, params, self.geometry(cell, params), xy, transform)
        self.devices[name] = dev
        self._grow(dev.bbox)
        return dev

    # --- shapes ---
    def rect(self, layer, box: Box, purpose="drawing"):
        if box.w <= 0 or box.h <= 0:
            raise ValueError(f"empty {layer} box {box}")
        r = Rect(xy=[[box.x0, box.y0], [box.x1, box.y1]], layer=[layer, purpose])
        self.design.append(r)
        self._grow(box)
        return box

    def via(self, name, x, y, cols=1, rows=1, bdir="v", tdir="v"):
        inst = self.via_templates[name].generate(params={"cols": cols, "rows": rows, "bdir": bdir, "tdir": tdir})
        inst.xy = np.array([x, y])
        self.design.append(inst)
        self._grow(Box.of(inst.bbox))
        return inst

    def via_box(self, name, x, y, side="top", **kw) -> Box:
        """The metal box that a via's own enclosure draws on one side."""
        inst = self.via_templates[name].generate(params=kw)
        return Box.of(inst.pins[side].xy).moved(x, y)

    def label(self, layer, x, y, text, pin_box: Box | None = None):
        """A net label on a metal's text purpose, with a pin shape under it."""
        self.design.append(Text(xy=[[x, y], [x, y]], layer=[layer, "text"], text=text))
        if pin_box is not None:
            n = sum(1 for key in self.design.pins if key.startswith(f"pin_{text}_"))
            self.design.append(Pin(xy=[[pin_box.x0, pin_box.y0], [pin_box.x1, pin_box.y1]], layer=[layer, "pin"],
                                   netname=text, name=f"pin_{text}_{n}"))

    # --- routing grids ---
    def track(self, grid_name, y, x0, x1):
        """A horizontal wire on the track at y (which must be on the grid), from x0 to x1."""
        g = self.grids[grid_name]
        n = self._track_index(g, y)
        m0, m1 = self._x_index(g, x0), self._x_index(g, x1)
        wire = g.route(mn=[np.array([m0, n]), np.array([m1, n])], direction="horizontal")
        self.design.append(wire)
        self._grow(Box(x0 - wire.hextension, y - wire.vextension, x1 + wire.hextension, y + wire.vextension))
        return wire

    def vline(self, grid_name, x, y0, y1, via_at=()):
        """A vertical wire between two tracks of a grid, with the grid's via at each track in via_at."""
        g = self.grids[grid_name]
        m = self._x_index(g, x)
        n0, n1 = self._track_index(g, y0), self._track_index(g, y1)
        wire = g.route(mn=[np.array([m, n0]), np.array([m, n1])], direction="vertical")
        self.design.append(wire)
        self._grow(Box(x - wire.hextension, min(y0, y1) - wire.vextension, x + wire.hextension, max(y0, y1) + wire.vextension))
        for y in via_at:
            self.design.append(g.via(mn=np.array([m, self._track_index(g, y)])))
        return wire

    def grid_via(self, grid_name, x, y):
        g = self.grids[grid_name]
        self.design.append(g.via(mn=np.array([self._x_index(g, x), self._track_index(g, y)])))

    @staticmethod
    def _index(g, axis, value):
        """Grid index of a coordinate on g's horizontal ('y') or vertical ('x') grid."""
        grid = g.hgrid if axis == "y" else g.vgrid
        pitch = grid.range[1] - grid.range[0]
        if value % pitch:
            raise ValueError(f"{axis}={value} is off the grid {g.name} (pitch {pitch})")
        return value // pitch

    @classmethod
    def _track_index(cls, g, y):
        return cls._index(g, "y", y)

    @classmethod
    def _x_index(cls, g, x):
        return cls._index(g, "x", x)
