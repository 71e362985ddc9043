# ----------------------------------------------------------------------
# grids.py  laygo2 placement and routing grids of SG13G2
# ----------------------------------------------------------------------

from __future__ import annotations

import numpy as np
from laygo2.object.database import GridLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid


def load_grids(tech, via_templates) -> GridLibrary:
    grids = GridLibrary(name="sg13g2_grids")

    # Placement on the manufacturing grid, so that a PCell placed on it and one
    # mirrored about an axis on it both keep every vertex on 5 nm (rule 3.1).
    px, py = tech.grid_pitch("placement")
    grids.append(PlacementGrid(name="placement",
                               vgrid=OneDimGrid(name="placement_x", scope=[0, px], elements=[0]),
                               hgrid=OneDimGrid(name="placement_y", scope=[0, py], elements=[0])))

    # Routing grids put their vertical lines on the manufacturing grid to reach
    # device pins wherever the PCell puts them. Horizontal lines are tracks.
    for name, g in tech.routing_grids.items():
        vgrid = OneDimGrid(name=f"{name}_x", scope=[0, tech.mfg], elements=[0])
        hgrid = OneDimGrid(name=f"{name}_y", scope=[0, g["track"]], elements=[0])
        via = via_templates[g["via"]]
        viamap = CircularMappingArray(elements=np.array([[via]]), dtype=object)
        grids.append(RoutingGrid(
            name=name, vgrid=vgrid, hgrid=hgrid,
            vwidth=CircularMapping([g["vwidth"]]), hwidth=CircularMapping([g["hwidth"]]),
            vextension=CircularMapping([g["vwidth"] // 2]), hextension=CircularMapping([g["hwidth"] // 2]),
            vlayer=CircularMapping([[g["vlayer"], "drawing"]], dtype=object),
            hlayer=CircularMapping([[g["hlayer"], "drawing"]], dtype=object),
            pin_vlayer=CircularMapping([[g["vlayer"], "pin"]], dtype=object),
            pin_hlayer=CircularMapping([[g["hlayer"], "pin"]], dtype=object),
            viamap=viamap, primary_grid="horizontal"))
    return grids
