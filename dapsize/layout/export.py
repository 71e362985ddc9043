# ----------------------------------------------------------------------
# export.py  laygo2 design to a KLayout placement file
# ----------------------------------------------------------------------

from __future__ import annotations

import json
from pathlib import Path

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text

# GDS property key of each device instance, holding its schematic name (M1, MV3, XMDN1, ...)
NAME_PROPERTY = 1


def _box(xy, hext=0, vext=0):
    xy = np.sort(np.asarray(xy), axis=0)
    return [int(xy[0][0] - hext), int(xy[0][1] - vext), int(xy[1][0] + hext), int(xy[1][1] + vext)]


def placement(design, tech, templates_module, geometry, out_gds: Path) -> dict:
    """A laygo2 Design as a plain placement (JSON, nm) for kl_draw.py.

    laygo2 has no KLayout interface, so the kit PCells go out as instances with
    their parameter strings, and each via instance is expanded into its cuts and metals.
    """
    rects, texts, instances = [], [], []
    for name, obj in design.items():
        if isinstance(obj, Rect):
            layer = tech.layer(obj.layer[0], obj.layer[1])
            rects.append([*layer, *_box(obj.xy, obj.hextension, obj.vextension)])
        elif isinstance(obj, Pin):
            layer = tech.layer(obj.layer[0], "pin")
            rects.append([*layer, *_box(obj.xy)])
        elif isinstance(obj, Text):
            layer = tech.layer(obj.layer[0], obj.layer[1])
            xy = np.asarray(obj.xy).reshape(-1, 2)[0]
            texts.append([*layer, int(xy[0]), int(xy[1]), obj.text])
        elif isinstance(obj, Instance):
            if obj.libname == templates_module.VIA_LIBRARY:
                g = templates_module.via_geometry(tech, obj.cellname, **templates_module.via_args(obj.params))
                x, y = (int(v) for v in obj.xy)
                for lay, b in (g["bottom"], g["top"]):
                    rects.append([*tech.layer(lay), b[0] + x, b[1] + y, b[2] + x, b[3] + y])
                for b in g["cuts"]:
                    rects.append([*tech.layer(g["cut"]), b[0] + x, b[1] + y, b[2] + x, b[3] + y])
            else:
                pcell = obj.params["pcell"]
                instances.append({"name": obj.name, "lib": obj.libname, "cell": obj.cellname, "params": pcell,
                                  "xy": [int(v) for v in obj.xy], "transform": obj.transform,
                                  "bbox": geometry(obj.cellname, pcell)["bbox"]})
    return {"technology": tech.technology, "dbu_um": tech.unit_um, "cell": design.cellname,
            "property_key": NAME_PROPERTY, "out": str(out_gds),
            "instances": instances, "rects": rects, "texts": texts}


def write(placement_data: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(placement_data, indent=0))
    return path
