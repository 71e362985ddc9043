# ----------------------------------------------------------------------
# cli.py  The dapsize netlist, table and spiral commands
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import netlist, sizing, spiral

# Instances of each group (reference paper's names)
INSTANCES = {
    "core": "M1 M2 M3 M4",
    "coupling": "M5 M6 M7 M8",
    "tail": "M9",
    "mirror": "M10",
    "varactor": "Mv1 Mv2 Mv3 Mv4",
    "bias_r": "R1",
    "bias_c": "C1 (bias)",
    "tank_c": "Cf1 Cf2 Cf3 Cf4",
    "match_l": "L5",
    "match_c": "C1 (match)",
}

# Tank and match forms, as the table names them
TANK_INSTANCES = {"inductor2": "L1 L2 L3 L4", "inductor3": "L1 L2"}
TANK_FORMS = {
    "inductor2": "one spiral from VDD to each output",
    "inductor3": "one centre-tapped spiral per VCO, centre tap on VDD",
}
MATCH_FORMS = {
    "series": "series C1 from RFIN and series L5 into node A",
    "lsection": "shunt L5 at RFIN and series C1 into node A",
}


def table(root: Path = netlist.ROOT) -> str:
    """The sizing table of both cells, one row per device group."""
    core = sizing.load(root / "cells/qvco_core/sizing.json")
    ilfd = sizing.load(root / "cells/ilfd_core/sizing.json")
    head = f"{'group':<10} {'instances':<16} {'device':<13} {'W/um':>7} {'L/um':>6} {'ng':>3} {'Wf/um':>6}  other"
    rows = [head, "-" * len(head)]
    for sz in (core, ilfd):
        for group, val in sz.items():
            if not isinstance(val, dict) or "model" not in val:
                continue
            w = val.get("w_um", "")
            length = val.get("l_um", "")
            ng = val.get("ng", "")
            wf = f"{netlist.finger_um(val):.3f}" if ng else ""
            other = ""
            if "d_um" in val:
                other = f"d={val['d_um']}u s={val['s_um']}u nr_r={val['nr_r']}"
            names = TANK_INSTANCES[val["model"]] if group == "tank_l" else INSTANCES[group]
            rows.append(f"{group:<10} {names:<16} {val['model']:<13} {w:>7} {length:>6} {ng:>3} {wf:>6}  {other}")
    nd, pd = netlist.dummies(core)
    rows.append(f"dummies: {len(nd)} NMOS of {nd[0]['w_um'] if nd else '-'} um, "
                f"{len(pd)} PMOS of {pd[0]['w_um'] if pd else '-'} um (one finger, both row ends)")
    rows.append(f"IBIAS: {ilfd['ibias_ua']:g} uA into M10")
    tank = ilfd["tank_l"]["model"]
    rows.append(f"tank: {tank}, {TANK_FORMS[tank]}")
    rows.append(f"match: {ilfd['match_form']}, {MATCH_FORMS[ilfd['match_form']]}")
    return "\n".join(rows)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["predict"]:
        from . import predict
        return predict.main(argv[1:])
    ap = argparse.ArgumentParser(prog="dapsize", description="Render the cell netlists, print the sizing table, "
                                 "the spiral model and the predicted figures")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("predict", help="predicted figures of a sizing at each corner (dapsize predict --help)")
    nl = sub.add_parser("netlist", help="render cells/*/NAME.spice from their sizing files")
    nl.add_argument("--out", help="write into this folder instead of cells/NAME/")
    sub.add_parser("table", help="print the sizing table")
    sp = sub.add_parser("spiral", help="L, R, Q and self-resonance of a kit spiral at each corner")
    sp.add_argument("--kind", default="inductor2", choices=spiral.KINDS)
    sp.add_argument("--w", type=float, required=True, help="trace width, um")
    sp.add_argument("--s", type=float, default=2.1, help="trace spacing, um (default 2.1)")
    sp.add_argument("--d", type=float, required=True, help="inner diameter, um")
    sp.add_argument("--nr", type=int, required=True, help="turns, nr_r")
    sp.add_argument("--f", type=float, default=11.25, help="frequency, GHz (default 11.25)")
    sp.add_argument("--plot", type=Path, help="also write L and Q against frequency to this PNG")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "netlist":
            for path in netlist.write_all(out_dir=args.out):
                try:
                    path = path.resolve().relative_to(netlist.ROOT)
                except ValueError:
                    pass
                print(f"wrote {path}")
        elif args.cmd == "table":
            print(table())
        elif args.cmd == "spiral":
            geometry = spiral.Spiral(args.kind, args.w, args.s, args.d, args.nr)
            print(spiral.report(geometry, args.f * 1e9))
            if args.plot:
                print(f"wrote {spiral.plot(geometry, args.plot)}")
    except (sizing.SizingError, spiral.SpiralError) as err:
        print(f"dapsize: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
