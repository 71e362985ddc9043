# ----------------------------------------------------------------------
# asdrawn.py  Extracted fingers written as their drawn devices
# ----------------------------------------------------------------------
"""signoff's extraction of qvco_core, each finger written as its drawn device's share.

signoff writes every MOS finger as a device of its own, which the kit's
model reads differently from one instance with ng (*dapsize — design plan*,
Section 3, Device models, rule 1). Each finger is given to the drawn device
of the rendered schematic with its model, L, finger width, gate net, body
net and unordered pair of drain and source nets, and written as that
device's share: the whole device's w and ng with m = 1 / ng, at the
finger's own nodes. Fingers of one device at the same nodes merge into one
line with m = k / ng. Where several drawn devices share one signature (the
dummies), their fingers are dealt among them in the extraction's order, ng
each. Wiring lines pass unchanged.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import rfpath
from .netlist import _rel, finger_um
from .rfpath import Finger, RfPathError, net_of

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "qvco_core" / "qvco_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "qvco_core.spice"
SCHEMATIC_TARGET = "make netlist"
EXTRACTED_TARGET = "make build/extracted/qvco_core.spice"
MOS = (rfpath.NMOS, rfpath.PMOS)

# Parameters that a share writes itself or leaves to the model; it copies the drawn device's others (rfmode)
OWN = ("w", "l", "ng", "m", "ad", "as", "pd", "ps", "pre_layout")

# pre_layout of the shares. Keep 1, because Magic carries 1.2 fF of the 33 fF
# that pre_layout=0 removes from M1's Cgg (benches/review/pre_layout_m1.py).
PRE_LAYOUT = 1

# Digits of m, so that 1/14 and 1/28 read back within 1e-15
M_DIGITS = 16


class AsDrawnError(RfPathError):
    """An extraction or schematic that cannot be written as drawn."""


@dataclass(frozen=True)
class Drawn:
    """One device line of the schematic."""
    device: Finger
    path: Path

    @property
    def where(self) -> str:
        return f"{self.path} line {self.device.line}"

    @property
    def finger_um(self) -> float:
        return finger_um({"w_um": self.device.w_um, "ng": self.device.count})


# ----------------------------------------------------------------------
# Signatures
# ----------------------------------------------------------------------

def _net(node: str) -> str:
    return net_of(node).lower()


def signature(model: str, l_um: float, finger_width_um: float, nodes: tuple[str, ...]) -> tuple:
    """What ties a finger to its drawn device; net names compared without case."""
    d, g, s, b = nodes
    return (model, round(l_um, 4), round(finger_width_um, 4), _net(g), _net(b), tuple(sorted((_net(d), _net(s)))))


def _describe(f: Finger) -> str:
    d, g, s, b = f.nodes
    return (f"{f.model}, L {f.l_um:g} um, finger {f.w_um:g} um, gate on {net_of(g)}, drain and source on "
            f"{net_of(d)} and {net_of(s)}, body on {net_of(b)}")


def drawn_devices(path: Path) -> tuple[str, list[Drawn]]:
    """The cell and MOS devices of the rendered schematic, in its order."""
    schematic = rfpath.read(path, rc=False, make=SCHEMATIC_TARGET)
    out = [Drawn(f, Path(path)) for f in schematic.devices if f.model in MOS]
    for dev in out:
        m = dict(dev.device.params).get("m", "1")
        if rfpath._value(m, dev.where, f"{dev.device.name} m", True) != 1:
            raise AsDrawnError(f"{dev.where}: drawn device {dev.device.name} is written with m={m}; "
                               "a drawn device is one instance with its ng")
    if not out:
        raise AsDrawnError(f"{path}: no {' or '.join(MOS)} device in .subckt {schematic.cell}")
    return schematic.cell, out


# ----------------------------------------------------------------------
# Fingers to drawn devices
# ----------------------------------------------------------------------

def assign(extraction: rfpath.Netlist, drawn: list[Drawn]) -> dict[str, list[Finger]]:
    """Drawn device name -> its fingers, in the extraction's order."""
    groups: dict[tuple, list[Drawn]] = {}
    for dev in drawn:
        f = dev.device
        groups.setdefault(signature(f.model, f.l_um, dev.finger_um, f.nodes), []).append(dev)

    # fingers by signature
    pools: dict[tuple, list[Finger]] = {key: [] for key in groups}
    for f in extraction.devices:
        if f.model not in MOS:
            continue
        where = extraction.where(f.line)
        if f.count != 1:
            raise AsDrawnError(f"{where}: {f.name} holds {f.count} fingers; the extraction writes one per line")
        key = signature(f.model, f.l_um, f.w_um, f.nodes)
        if key not in pools:
            raise AsDrawnError(f"{where}: finger {f.name} ({_describe(f)}) matches no drawn device of "
                               f"{drawn[0].path}")
        pools[key].append(f)

    # dealt ng each, in the extraction's order
    out: dict[str, list[Finger]] = {}
    for key, devices in groups.items():
        pool = pools[key]
        start = 0
        for k, dev in enumerate(devices):
            ng = dev.device.count
            last = k == len(devices) - 1
            mine = pool[start:] if last else pool[start:start + ng]
            start += len(mine)
            if not mine:
                raise AsDrawnError(f"{extraction.path}: drawn device {dev.device.name} ({dev.where}) has no fingers "
                                   "in the extraction")
            if len(mine) != ng:
                raise AsDrawnError(f"{extraction.path}: drawn device {dev.device.name} ({dev.where}) has "
                                   f"{len(mine)} fingers in the extraction, its ng is {ng}")
            out[dev.device.name] = mine
    return out


def _oriented(f: Finger, dev: Finger) -> tuple[str, ...]:
    """The finger's nodes with its drain on the drawn drain's net, or in name order where both nets are one."""
    d, g, s, b = f.nodes
    if _net(dev.nodes[0]) != _net(dev.nodes[2]):
        if _net(d) != _net(dev.nodes[0]):
            d, s = s, d
    elif s < d:
        d, s = s, d
    return d, g, s, b


# ----------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------

def _um(value: float) -> str:
    return f"{value:.12g}u"


def share_line(name: str, nodes: tuple[str, ...], dev: Finger, fingers: int, pre_layout: int) -> str:
    """A share of k fingers of the drawn device dev: its whole w and ng, m = k / ng, and its own parameters."""
    m = f"{fingers / dev.count:.{M_DIGITS}g}"
    extra = "".join(f" {key}={value}" for key, value in dev.params if key not in OWN)
    return (f"{name} {' '.join(nodes)} {dev.model} w={_um(dev.w_um)} l={_um(dev.l_um)} ng={dev.count} m={m} "
            f"pre_layout={pre_layout}{extra}")


def rewrite(extraction_path: Path, schematic_path: Path = SCHEMATIC, pre_layout: int = PRE_LAYOUT) -> str:
    """The extraction with every finger written as its drawn device's share."""
    extraction_path, schematic_path = Path(extraction_path), Path(schematic_path)
    cell, drawn = drawn_devices(schematic_path)
    extraction = rfpath.read(extraction_path, rc=False, make=EXTRACTED_TARGET)
    if extraction.cell != cell:
        raise AsDrawnError(f"{extraction_path}: .subckt {extraction.cell}, but {schematic_path} draws {cell}")
    by_name = {dev.device.name: dev.device for dev in drawn}

    # one line per drawn device and node set, at its first finger's place
    lines: dict[int, str] = {}
    for name, fingers in assign(extraction, drawn).items():
        dev = by_name[name]
        merged: dict[tuple[str, ...], list[Finger]] = {}
        for f in fingers:
            merged.setdefault(_oriented(f, dev), []).append(f)
        for nodes, same in merged.items():
            lines[same[0].line] = share_line(same[0].name, nodes, dev, len(same), pre_layout)
            for f in same[1:]:
                lines[f.line] = ""

    out = [f"* {cell} written as drawn by python -m dapsize.asdrawn from {_rel(extraction_path)} and "
           f"{_rel(schematic_path)}"]
    for number, line in rfpath._logical_lines(extraction_path, extraction_path.read_text()):
        if number in lines:
            if lines[number]:
                out.append(lines[number])
        elif line:
            out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dapsize.asdrawn",
                                 description="signoff's extraction of qvco_core with each finger written as its "
                                             "drawn device's share")
    ap.add_argument("extraction", nargs="?", type=Path, default=EXTRACTED,
                    help="signoff's extraction, rc or capacitance-only (default build/extracted/qvco_core.spice)")
    ap.add_argument("schematic", nargs="?", type=Path, default=SCHEMATIC,
                    help="rendered schematic (default cells/qvco_core/qvco_core.spice)")
    ap.add_argument("-o", "--out", type=Path, required=True, help="netlist to write")
    ap.add_argument("--pre-layout", type=int, choices=(0, 1), default=PRE_LAYOUT,
                    help=f"pre_layout of the shares (default {PRE_LAYOUT})")
    args = ap.parse_args(argv)
    try:
        text = rewrite(args.extraction, args.schematic, args.pre_layout)
    except RfPathError as err:
        print(f"dapsize.asdrawn: {err}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
