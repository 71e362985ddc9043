# ----------------------------------------------------------------------
# kl_measure.py  Bounding boxes and shapes of the kit's PCells
# ----------------------------------------------------------------------
# Run by KLayout's own Python (klayout -zz -r), not the venv's, so import only
# klayout.db and the standard library.

import json
import os

import klayout.db as db

# request: {"technology", "items": {key: {"lib", "cell", "params"}}}
request = json.load(open(os.environ["DAPSIZE_REQUEST"]))
layout = db.Layout()
layout.technology_name = request["technology"]
layout.dbu = 0.001
answer = {}

# each PCell drawn in place, its shapes flattened
for key, item in request["items"].items():
    if db.Library.library_by_name(item["lib"], request["technology"]) is None:
        raise RuntimeError(f"ERROR: the kit's PCell library {item['lib']} did not load (KLAYOUT_PATH={os.environ.get('KLAYOUT_PATH')})")
    cell = layout.create_cell(item["cell"], item["lib"], item["params"])
    if cell is None:
        raise RuntimeError(f"ERROR: no PCell {item['lib']}.{item['cell']}")
    shapes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if not shape.is_text():
                box = shape.bbox().transformed(it.trans())
                shapes.append([[info.layer, info.datatype], [box.left, box.bottom, box.right, box.top]])
            it.next()
    b = cell.bbox()
    answer[key] = {"bbox": [b.left, b.bottom, b.right, b.top], "shapes": shapes}

# answer: {key: {"bbox": box, "shapes": [[[layer, datatype], box], ...]}}
json.dump(answer, open(os.environ["DAPSIZE_ANSWER"], "w"))
