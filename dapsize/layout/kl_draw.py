# KLayout script (run by dapsize.layout with `klayout -zz -r`): the klayout.db
# half of the laygo2 exporter. It reads the placement that dapsize.layout.export
# wrote (DAPSIZE_PLACEMENT, JSON, nm) and draws it: each kit PCell instantiated
# in place from its library with its parameter strings, each instance carrying
# its schematic name as a GDS property, the wires, vias and labels as shapes of
# the top cell; then it writes the GDS.
import json
import os

import klayout.db as db

placement = json.load(open(os.environ["DAPSIZE_PLACEMENT"]))
TRANS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
         "MX": db.Trans.M0, "MY": db.Trans.M90}

layout = db.Layout()
layout.technology_name = placement["technology"]
layout.dbu = placement["dbu_um"]
top = layout.create_cell(placement["cell"])
key = placement["property_key"]
variants = {}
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

out = placement["out"]
os.makedirs(os.path.dirname(out), exist_ok=True)
options = db.SaveLayoutOptions()
options.format = "GDS2"
layout.write(out, options)
print(f"wrote {out}")
