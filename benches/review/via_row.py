# ----------------------------------------------------------------------
# via_row.py  Magic's resistance of a long via row, against a ladder
# ----------------------------------------------------------------------
# Characterisation outside CI. Run with a Python that has the klayout module
# ($PYTHON_EXE), in a scratch folder, with PDK_ROOT set:
#   $PYTHON_EXE benches/review/via_row.py --out SCRATCH_FOLDER

import argparse
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np

# test structure, nm: a Metal1 bar under a Metal2 bar, joined by one Via1 row
LENGTH = 20000
M1_BAR = (0, 260)
M2_BAR = (-180, 440)
VIA = 190
VIA_PITCH = 410
FIRST_VIA = 60
PORT_X = 100
GATE_X = LENGTH - 400

# sheet and cut resistances of the kit's Magic extraction, ohm
RSH_M1 = 0.110
RSH_M2 = 0.088
R_VIA1 = 9.0
R_POLY_CONTACT = 15.0

MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
load via_row
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o via_row.spice
quit -noprompt
"""


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def via_centres(group: int) -> list[float]:
    """Via1 centres in um; group > 0 leaves out every (group + 1)th cut."""
    out, x, k = [], FIRST_VIA, 0
    while x + VIA <= LENGTH - 50:
        if not (group and k % (group + 1) == group):
            out.append((x + VIA / 2) / 1000)
        x += VIA_PITCH
        k += 1
    return out


def draw(path: Path, group: int) -> None:
    """The bar pair, its Via1 row, and an NMOS whose gate contact sits at the far end of Metal1."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("via_row")
    layer = {name: ly.layer(*ld) for name, ld in
             {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
              "Metal2": (10, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25)}.items()}
    top.shapes(layer["Metal1"]).insert(db.Box(0, M1_BAR[0], LENGTH, M1_BAR[1]))
    top.shapes(layer["Metal2"]).insert(db.Box(0, M2_BAR[0], LENGTH, M2_BAR[1]))
    for x in via_centres(group):
        cx = round(x * 1000)
        top.shapes(layer["Via1"]).insert(db.Box(cx - VIA // 2, 35, cx + VIA // 2, 225))

    # gate pad, finger and diffusion of the load device
    g = GATE_X
    top.shapes(layer["GatPoly"]).insert(db.Box(g - 150, 0, g + 150, 300))
    top.shapes(layer["Cont"]).insert(db.Box(g - 80, 50, g + 80, 210))
    top.shapes(layer["GatPoly"]).insert(db.Box(g - 65, 300, g + 65, 2000))
    top.shapes(layer["Activ"]).insert(db.Box(g - 600, 600, g + 600, 1600))
    for sx, name in ((g - 400, "S"), (g + 400, "D")):
        top.shapes(layer["Cont"]).insert(db.Box(sx - 80, 1020, sx + 80, 1180))
        top.shapes(layer["Metal1"]).insert(db.Box(sx - 130, 950, sx + 130, 1250))
        top.shapes(layer["Metal1.text"]).insert(db.Text(name, db.Trans(sx, 1100)))
    top.shapes(layer["Metal2.text"]).insert(db.Text("P", db.Trans(PORT_X, 130)))
    ly.write(str(path))


# ----------------------------------------------------------------------
# Magic and the ladder
# ----------------------------------------------------------------------

def magic_ohm(folder: Path) -> float:
    """Resistance from P to the gate node in Magic's rc extraction."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=folder / "via_row.gds"))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit), "extract.tcl"],
                         cwd=folder, capture_output=True, text=True)
    spice = folder / "via_row.spice"
    if not spice.is_file():
        raise SystemExit(f"via_row: Magic wrote no {spice}; its output ends:\n{run.stdout[-2000:]}")
    lines = spice.read_text().splitlines()
    gate = next((l.split()[2] for l in lines if re.match(r"^X\S*\s", l)), None)
    if gate is None:
        raise SystemExit(f"{spice}: no device line")
    found = [float(l.split()[3]) for l in lines if l.startswith("R") and {"P", gate} == set(l.split()[1:3])]
    if len(found) != 1:
        raise SystemExit(f"{spice}: expected one resistor from P to {gate}, found {len(found)}")
    return found[0]


def ladder_ohm(group: int, step_um: float = 0.01) -> float:
    """The same structure as two resistive lines joined by each Via1 cut, solved on a fine grid."""
    n = int(round(LENGTH / 1000 / step_um)) + 1
    r1 = RSH_M1 / ((M1_BAR[1] - M1_BAR[0]) / 1000) * step_um
    r2 = RSH_M2 / ((M2_BAR[1] - M2_BAR[0]) / 1000) * step_um
    g = np.zeros((2 * n, 2 * n))

    def join(i, j, conductance):
        g[i, i] += conductance
        g[j, j] += conductance
        g[i, j] -= conductance
        g[j, i] -= conductance

    for k in range(n - 1):
        join(k, k + 1, 1 / r1)
        join(n + k, n + k + 1, 1 / r2)
    for x in via_centres(group):
        i = int(round(x / step_um))
        join(i, n + i, 1 / R_VIA1)
    port = n + int(round(PORT_X / 1000 / step_um))
    gate = int(round(GATE_X / 1000 / step_um))
    keep = [i for i in range(2 * n) if i != port]
    current = np.zeros(2 * n)
    current[gate] = 1.0
    v = np.linalg.solve(g[np.ix_(keep, keep)], current[keep])
    return float(v[keep.index(gate)]) + R_POLY_CONTACT


def main() -> None:
    ap = argparse.ArgumentParser(description="Magic's resistance of a long Via1 row against a ladder")
    ap.add_argument("--out", type=Path, required=True, help="scratch folder")
    args = ap.parse_args()
    for group, name in ((0, "row"), (4, "groups_of_4")):
        folder = args.out / name
        folder.mkdir(parents=True, exist_ok=True)
        draw(folder / "via_row.gds", group)
        cuts = len(via_centres(group))
        print(f"via_row_{name}_cuts = {cuts}")
        print(f"via_row_{name}_magic_ohm = {magic_ohm(folder):.4f}")
        print(f"via_row_{name}_ladder_ohm = {ladder_ohm(group):.4f}")


if __name__ == "__main__":
    main()
