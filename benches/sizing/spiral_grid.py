# ----------------------------------------------------------------------
# spiral_grid.py  Grid check of the kit's inductor2 PCell
# ----------------------------------------------------------------------
# Run with the kit's KLayout folder on KLAYOUT_PATH, so that its autorun macro
# loads the SG13_dev PCell library:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd cases="4u 2.1u 45u 2;10u 2.1u 100u 1" -r benches/sizing/spiral_grid.py

import pya

GRID_NM = 5
LAYERS = {"IND": (27, 0), "TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}


def draw(ly, w, s, d, nr):
    params = {"w": w, "s": s, "d": d, "nr_r": int(nr)}
    cell = ly.create_cell("inductor2", "SG13_dev", params)
    if cell is None:
        raise RuntimeError("SG13_dev inductor2 not found: is KLAYOUT_PATH the kit's klayout folder?")
    return cell


# vertices off the grid, all layers, path spines and their polygons included
def offgrid(ly, cell):
    bad = 0
    total = 0
    dbu_nm = ly.dbu * 1000.0
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            tr = it.trans()
            pts = []
            if sh.is_path():
                pts += [tr * p for p in sh.path.each_point()]
                pts += [tr * p for p in sh.path.polygon().each_point_hull()]
            elif sh.is_polygon() or sh.is_simple_polygon() or sh.is_box():
                pts += [tr * p for p in sh.polygon.each_point_hull()]
            for p in pts:
                total += 1
                for c in (p.x, p.y):
                    if abs(round(c * dbu_nm) % GRID_NM) > 1e-9:
                        bad += 1
                        break
            it.next()
    return bad, total


# merged shapes of one layer, trace length = area / w
def region(ly, cell, name):
    li = ly.find_layer(*LAYERS[name])
    if li is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(li)).merged()


def main():
    cases = [c.split() for c in cases_arg.split(";") if c.strip()]  # noqa: F821 (set by -rd)
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell("TOP")
    all_ok = True
    for k, (w, s, d, nr) in enumerate(cases):
        cell = draw(ly, w, s, d, nr)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        bad, total = offgrid(ly, cell)
        ind = region(ly, cell, "IND")
        tm2 = region(ly, cell, "TopMetal2")
        tm1 = region(ly, cell, "TopMetal1")
        metal = (tm2 + tm1).merged()
        fb = ind.bbox()
        mb = metal.bbox()
        um = ly.dbu
        tag = f"w={w} s={s} d={d} nr_r={nr}"
        print(f"case {k}: {tag}")
        print(f"  offgrid = {bad}")
        print(f"  vertices = {total}")
        print(f"  frame_w_um = {fb.width() * um:.3f}")
        print(f"  frame_h_um = {fb.height() * um:.3f}")
        print(f"  metal_w_um = {mb.width() * um:.3f}")
        print(f"  metal_h_um = {mb.height() * um:.3f}")
        print(f"  tm2_area_um2 = {tm2.area() * um * um:.2f}")
        print(f"  tm1_area_um2 = {tm1.area() * um * um:.2f}")
        all_ok = all_ok and bad == 0
    print(f"ok = {1 if all_ok else 0}")


# -rd cases: ";"-separated "w s d nr_r" sets, w s d as PCell strings
cases_arg = globals().get("cases", "10u 2.1u 100u 1")
main()
