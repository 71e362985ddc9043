# ----------------------------------------------------------------------
# kl_draw.py  Draw a placement file into a GDS in KLayout
# ----------------------------------------------------------------------
# Run by KLayout's own Python (klayout -zz -r), not the venv's, so import only
# klayout.db and the standard library.

import json
import os

import klayout.db as db

# placement written by dapsize.layout.export (JSON, nm)
placement = json.load(open(os.environ["DAPSIZE_PLACEMENT"]))
TRANS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
         "MX": db.Trans.M0, "MY": db.Trans.M90}

layout = db.Layout()
layout.technology_name = placement["technology"]
layout.dbu = placement["dbu_um"]
top = layout.create_cell(placement["cell"])
key = placement["property_key"]
variants = {}

# kit PCells in place, each named by a GDS property
for inst in placement["instances"]:
    lib = db.Library.library_by_name(inst["lib"], placement["technology"])
    if lib is None:
        raise RuntimeError(f"ERROR: the kit's PCell library {inst['lib']} did not load (KLAYOUT_PATH={os.environ.get('KLAYOUT_PATH')})")
    name = json.dumps([inst["lib"], inst["cell"], inst["params"]], sort_keys=True)
    if name not in variants:
        cell = layout.create_cell(inst["cell"], inst["lib"], inst["params"])
        if cell is None:
            raise RuntimeError(f"ERROR: no PCell {inst['lib']}.{inst['cell']}")
        b = cell.bbox()
        if [b.left, b.bottom, b.right, b.top] != inst["bbox"]:
            raise RuntimeError(f"ERROR: {inst['cell']} {inst['params']} drew a bounding box {b} other than the measured {inst['bbox']}")
        variants[name] = cell
    trans = db.Trans(TRANS[inst["transform"]], inst["xy"][0], inst["xy"][1])
    placed = top.insert(db.CellInstArray(variants[name].cell_index(), trans))
    placed.set_property(key, inst["name"])

# wires, vias and labels of the top cell
for layer, datatype, x0, y0, x1, y1 in placement["rects"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))
for index in layout.layer_indexes():  # one merged polygon set per layer, as drawn by hand
    shapes = top.shapes(index)
    if not shapes.is_empty():
        region = db.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)
for layer, datatype, x, y, text in placement["texts"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))

# GDS
out = placement["out"]
os.makedirs(os.path.dirname(out), exist_ok=True)
options = db.SaveLayoutOptions()
options.format = "GDS2"
layout.write(out, options)
print(f"wrote {out}")
