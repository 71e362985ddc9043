# ----------------------------------------------------------------------
# pre_layout_m1.py  What pre_layout=0 removes from M1, against Magic
# ----------------------------------------------------------------------
# Characterisation outside CI. Run with the project's Python, in a scratch
# folder, with PDK_ROOT set, klayout, magic and ngspice on PATH:
#   .venv/bin/python benches/review/pre_layout_m1.py --out SCRATCH_FOLDER

import argparse
import os
import re
import subprocess
from pathlib import Path

from dapsize import gmid, predict

# M1 of the first hand sizing
W_UM, L_UM, NG = 100, 0.13, 40
F_HZ = 11.25e9
VDD = 1.2

KLAYOUT_SCRIPT = """\
import klayout.db as db
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("m1")
pcell = layout.create_cell("nmos", "SG13_dev", {{"w": "{w}u", "l": "{l}u", "ng": "{ng}"}})
if pcell is None:
    raise RuntimeError("ERROR: no PCell SG13_dev.nmos")
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
top.flatten(True)
layout.write("m1.gds")
"""

MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read m1.gds
load m1
select top cell
expand
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o m1.spice
quit -noprompt
"""

# one copy per driven terminal and pre_layout; the gate's own source reads the current
DECK = """M1 terminal capacitances at pre_layout 1 and 0
.lib cornerMOSlv.lib mos_tt
.option temp=27 tnom=27
{copies}
.control
set num_threads=1
set numdgt=8
ac lin 1 {f_hz} {f_hz}
{lets}
.endc
.end
"""

COPY = """VD{k} d{k} 0 dc {vdd}{ac_d}
VG{k} g{k} 0 dc {vdd}{ac_g}
VS{k} s{k} 0 dc {v_a}{ac_s}
XM{k} d{k} g{k} s{k} 0 sg13_lv_nmos w={w}u l={l}u ng={ng} m=1 pre_layout={p}
"""


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def model_f(folder: Path, v_a: float) -> dict[tuple[int, str], float]:
    """(pre_layout, 'cgg' | 'cgd' | 'cgs') -> F, from the gate current of each driven copy."""
    copies, lets, names = [], [], []
    for p in (1, 0):
        for driven, name in (("g", "cgg"), ("d", "cgd"), ("s", "cgs")):
            k = len(names)
            ac = {f"ac_{t}": (" ac 1" if t == driven else "") for t in "dgs"}
            copies.append(COPY.format(k=k, vdd=VDD, v_a=f"{v_a:.6f}", w=W_UM, l=L_UM, ng=NG, p=p, **ac))
            lets.append(f"let {name}_{p} = abs(imag(i(vg{k}))) / (2 * pi * {F_HZ})\nprint {name}_{p}")
            names.append((p, name))
    deck = folder / "m1_model.sp"
    deck.write_text(DECK.format(copies="\n".join(copies), lets="\n".join(lets), f_hz=F_HZ))
    log = gmid.run_ngspice(deck, gmid.kit_dir())
    out = {}
    for p, name in names:
        found = re.findall(rf"^{name}_{p}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise SystemExit(f"{deck.with_suffix('.log')}: no {name}_{p}")
        out[(p, name)] = float(found[-1])
    return out


# ----------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------

def _x_nm(net: str) -> int:
    """x of a Magic net name a_X_Y#, where a leading n marks a negative number."""
    found = re.match(r"a_(n?)(\d+)_", net)
    if found is None:
        raise SystemExit(f"pre_layout_m1: diffusion net {net} is not named by its position")
    return -int(found.group(2)) if found.group(1) else int(found.group(2))


def magic_f(folder: Path) -> dict[str, float]:
    """Gate to drain and gate to source wiring C of the PCell alone, F."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
    (folder / "draw.py").write_text(KLAYOUT_SCRIPT.format(w=W_UM, l=L_UM, ng=NG))
    env = dict(os.environ, KLAYOUT_PATH=str(kit / "klayout"))
    run = subprocess.run(["klayout", "-zz", "-r", "draw.py"], cwd=folder, env=env, capture_output=True, text=True)
    if not (folder / "m1.gds").is_file() or "ERROR" in run.stdout + run.stderr:
        raise SystemExit(f"pre_layout_m1: KLayout drew no m1.gds:\n{(run.stdout + run.stderr)[-2000:]}")
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "magic" / "ihp-sg13g2.magicrc"),
                          "extract.tcl"], cwd=folder, capture_output=True, text=True)
    spice = folder / "m1.spice"
    if not spice.is_file():
        raise SystemExit(f"pre_layout_m1: Magic wrote no {spice}; its output ends:\n{run.stdout[-2000:]}")
    lines = spice.read_text().splitlines()

    # diffusion stripes in x order: the outer ones and every second are sources (even ng)
    devices = [line.split() for line in lines if re.match(r"^X\S*\s", line)]
    if len(devices) != NG:
        raise SystemExit(f"{spice}: {len(devices)} device lines, expected {NG}")
    gates = {d[2] for d in devices}
    stripes = sorted({n for d in devices for n in (d[1], d[3])}, key=_x_nm)
    if len(stripes) != NG + 1:
        raise SystemExit(f"{spice}: {len(stripes)} diffusion nets, expected {NG + 1}")
    role = {n: ("source" if k % 2 == 0 else "drain") for k, n in enumerate(stripes)}

    out = {"drain": 0.0, "source": 0.0}
    for line in lines:
        if not line.startswith("C"):
            continue
        _, a, b, value = line.split()
        pair = {a, b}
        gate = pair & gates
        other = (pair - gates).pop() if len(pair - gates) == 1 else None
        if gate and other in role:
            out[role[other]] += float(value.rstrip("f")) * 1e-15
    return out


def main() -> None:
    ap = argparse.ArgumentParser(description="What pre_layout=0 removes from M1, against Magic's extraction")
    ap.add_argument("--out", type=Path, required=True, help="scratch folder")
    args = ap.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    bias = predict.corner_of(predict.design(), "tt", predict.Options()).bias
    model = model_f(args.out, bias.v_a)
    magic = magic_f(args.out)

    print(f"M1: w {W_UM} um, L {L_UM} um, ng {NG}, tt, VG = VD = {VDD} V, VS = {bias.v_a:.4f} V, "
          f"{F_HZ / 1e9:g} GHz quasi-static")
    print(f"{'figure':<8} {'pre_layout=1 fF':>16} {'pre_layout=0 fF':>16} {'removed fF':>11} {'Magic fF':>9}")
    for name, wiring in (("cgg", magic["drain"] + magic["source"]), ("cgd", magic["drain"]),
                         ("cgs", magic["source"])):
        one, zero = model[(1, name)] * 1e15, model[(0, name)] * 1e15
        print(f"{name:<8} {one:>16.2f} {zero:>16.2f} {one - zero:>11.2f} {wiring * 1e15:>9.2f}")


if __name__ == "__main__":
    main()
