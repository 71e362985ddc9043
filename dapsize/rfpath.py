# ----------------------------------------------------------------------
# rfpath.py  RF-path resistance and loss of the extracted core
# ----------------------------------------------------------------------
"""Wire and via resistance of qvco_core's outputs, from signoff's rc extraction.

Signoff's rc extraction splits each net into pieces named NET__labelNxtK
(device terminals) and NET__labelNxnK, joined by resistors, and the bare
net name is the pin. Each MOS finger is a line of its own, as signoff
writes it or as its drawn device's share (dapsize.asdrawn: the whole
device's w and ng with m = k / ng for k fingers at the same nodes, read as
k fingers of w x m in all). An NMOS finger
with its gate and one channel terminal on the outputs of one VCO is a core
device, one with its gate on the other VCO's output a coupling device, and
a PMOS finger with its gate on an output a varactor.

The DC resistance from the port P to a terminal t, the other terminals
floating, is (L_r^-1)[t, t], with L_r the net's conductance Laplacian less
P's row and column. The loss loads each terminal node with its finger's
share of the device capacitance in the differential mode at the tt bias of
dapsize.predict (terminal_c; the varactor's C at the VTUNE in question),
and every wiring capacitor from the net to another net with a capacitor
to AC ground. The nodal solve Y_in = Y_PP - Y_Pi Y_ii^-1 Y_iP at each
VTUNE's own f0 gives Rp_eq = 1 / Re Y_in. The branch sum beside it, each
terminal alone through R(P, t), 1 / Rp = sum of w^2 C_t^2 R(P, t), leaves out
the wiring capacitors and counts a shared feed once per branch, so it can
read on either side of the solve.

The budget asks Rp_eq of at least BUDGET_FACTOR times the tank's Rp at tt
at every output and VTUNE: 1 / Re Y of the tank alone (spiral, cap_cmim
through its series resistance and the varactor, without devices or load).
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import gmid, lockrange, predict, quadrature, spiral, startup
from .netlist import _rel
from .spice import spice_number

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "qvco_core.drawn.spice"
MAKE_TARGET = "make build/extracted/qvco_core.drawn.spice"

# Largest departure of a device's ng x m from a whole number
COUNT_TOL = 1e-9

# Pins of qvco_core
OUTPUTS = ("IP", "IM", "QP", "QM")
VCO = {"IP": "I", "IM": "I", "QP": "Q", "QM": "Q"}
VTUNE_PIN = "VTUNE"

NMOS, PMOS = predict.NMOS, predict.PMOS
CORNER = "tt"
VTUNES_V = predict.VTUNES_V

# Layout loss over the tank's Rp
BUDGET_FACTOR = 10.0

# Terminal groups, in report order: (role, terminal)
GROUPS = (("core", "drain"), ("core", "gate"), ("coupling", "drain"), ("coupling", "gate"),
          ("varactor", "gate"))

# Relative tolerance of the drawn widths against the sizing
WIDTH_TOL = 1e-6


class RfPathError(ValueError):
    """An extracted netlist or a network that the measurement cannot use."""


# ----------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------

# an extraction writes plain values: a number with at most a scale, no unit or other letter
_PLAIN = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:meg|[tgkmunpf])?$", re.IGNORECASE)


@dataclass(frozen=True)
class Element:
    """One resistor or capacitor line."""
    name: str
    a: str
    b: str
    value: float
    line: int


@dataclass(frozen=True)
class Finger:
    """One device line: nodes in the model's order, width in um and finger count with m applied."""
    name: str
    nodes: tuple[str, ...]
    model: str
    w_um: float
    l_um: float
    count: int
    line: int
    params: tuple[tuple[str, str], ...] = ()


@dataclass
class Netlist:
    path: Path
    cell: str
    pins: tuple[str, ...]
    resistors: list[Element] = field(default_factory=list)
    capacitors: list[Element] = field(default_factory=list)
    devices: list[Finger] = field(default_factory=list)

    def where(self, line: int) -> str:
        return f"{self.path} line {line}"


def net_of(node: str) -> str:
    """The net a node belongs to: the part before the first '__'."""
    return node.split("__", 1)[0]


def _logical_lines(path: Path, text: str):
    """(first line number, text) of each logical line, '+' continuations joined."""
    start, parts = 0, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not parts:
                raise RfPathError(f"{path} line {number}: a continuation line follows no element")
            parts.append(line[1:])
            continue
        if parts:
            yield start, " ".join(parts)
        start, parts = number, [line]
    if parts:
        yield start, " ".join(parts)


def _value(token: str, where: str, what: str, positive: bool) -> float:
    try:
        if not _PLAIN.match(token):
            raise ValueError(token)
        value = spice_number(token)
    except ValueError:
        raise RfPathError(f"{where}: {what} '{token}' is not a number") from None
    if not math.isfinite(value):
        raise RfPathError(f"{where}: {what} '{token}' is not a finite number")
    if value < 0 or (positive and value == 0):
        raise RfPathError(f"{where}: {what} '{token}' must be {'positive' if positive else 'zero or more'}")
    return value


def _device(tokens: list[str], where: str, number: int) -> Finger:
    name, rest = tokens[0], tokens[1:]
    params = {}
    while rest and "=" in rest[-1]:
        key, _, text = rest.pop().partition("=")
        params[key.lower()] = text
    if any("=" in t for t in rest) or len(rest) < 2:
        raise RfPathError(f"{where}: cannot read device line '{name}' (nodes, model, then key=value)")
    model, nodes = rest[-1], tuple(rest[:-1])
    if model not in (NMOS, PMOS):
        return Finger(name, nodes, model, 0.0, 0.0, 0, number)
    if len(nodes) != 4:
        raise RfPathError(f"{where}: {model} '{name}' has {len(nodes)} nodes, expected d g s b")
    for key in ("w", "l"):
        if key not in params:
            raise RfPathError(f"{where}: {model} '{name}' has no {key}=")
    w = _value(params["w"], where, f"{name} w", True)
    l = _value(params["l"], where, f"{name} l", True)
    ng = _value(params.get("ng", "1"), where, f"{name} ng", True)
    m = _value(params.get("m", "1"), where, f"{name} m", True)
    if ng != int(ng):
        raise RfPathError(f"{where}: {name} ng={params['ng']} is not a whole number")

    # a share of a drawn device (m = k / ng) holds k fingers
    count = ng * m
    if abs(count - round(count)) > COUNT_TOL or round(count) < 1:
        raise RfPathError(f"{where}: {name} ng={params.get('ng', '1')} m={params.get('m', '1')} holds "
                          f"{count:.12g} fingers, not a whole number")
    return Finger(name, nodes, model, w * 1e6 * m, l * 1e6, int(round(count)), number,
                  tuple(reversed(params.items())))


def read(path: Path, rc: bool = True, make: str = MAKE_TARGET) -> Netlist:
    """The one subcircuit of a netlist; RfPathError on any line it cannot read.

    rc asks for an rc extraction, with resistors. make names the command
    that writes a missing file.
    """
    path = Path(path)
    if not path.is_file():
        raise RfPathError(f"{path}: no {'extracted netlist' if rc else 'netlist'} (run {make})")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise RfPathError(f"{path}: cannot read the netlist ({err})") from None

    netlist, done, names = None, False, set()
    for number, line in _logical_lines(path, text):
        where = f"{path} line {number}"
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        head = tokens[0].lower()

        # subcircuit frame
        if head == ".subckt":
            if netlist is not None or done:
                raise RfPathError(f"{where}: a second .subckt; the extraction holds one cell")
            if len(tokens) < 3:
                raise RfPathError(f"{where}: .subckt without a name and pins")
            netlist = Netlist(path, tokens[1], tuple(tokens[2:]))
            continue
        if head == ".ends":
            if netlist is None or done:
                raise RfPathError(f"{where}: .ends without its .subckt")
            done = True
            continue
        if head.startswith("."):
            raise RfPathError(f"{where}: control line '{tokens[0]}' is not read here")
        if netlist is None or done:
            raise RfPathError(f"{where}: element '{tokens[0]}' outside the subcircuit")
        if tokens[0] in names:
            raise RfPathError(f"{where}: element '{tokens[0]}' is named twice")
        names.add(tokens[0])

        # elements
        kind = head[0]
        if kind in "rc":
            if len(tokens) != 4:
                raise RfPathError(f"{where}: cannot read '{line}' (expected name, two nodes and a value)")
            nets = sorted({net_of(tokens[1]), net_of(tokens[2])})
            what = (f"{'resistor' if kind == 'r' else 'capacitor'} {tokens[0]} on net{'s' if len(nets) > 1 else ''} "
                    f"{' and '.join(nets)}")
            value = _value(tokens[3], where, f"{what}, value", kind == "r")
            (netlist.resistors if kind == "r" else netlist.capacitors).append(
                Element(tokens[0], tokens[1], tokens[2], value, number))
        elif kind == "x":
            netlist.devices.append(_device(tokens, where, number))
        else:
            raise RfPathError(f"{where}: element '{tokens[0]}' is of no kind read here (R, C or X)")

    if netlist is None:
        raise RfPathError(f"{path}: no .subckt")
    if not done:
        raise RfPathError(f"{path}: .subckt {netlist.cell} has no .ends")
    if rc and not netlist.resistors:
        raise RfPathError(f"{path}: no resistors; not an rc extraction")
    return netlist


# ----------------------------------------------------------------------
# Device roles
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Terminal:
    """One RF terminal of one finger on an output net."""
    finger: Finger
    role: str
    pin: str
    node: str
    device: tuple[str, str, str]

    @property
    def net(self) -> str:
        return net_of(self.node)


def _role_nmos(f: Finger, where: str) -> list[Terminal]:
    d, g, s, b = f.nodes
    channel = [n for n in (d, s) if net_of(n) in OUTPUTS]
    gate_out = net_of(g) in OUTPUTS
    if net_of(b) in OUTPUTS:
        raise RfPathError(f"{where}: {f.name} has its body on {net_of(b)}")
    if not channel and not gate_out:
        return []
    if len(channel) != 1 or not gate_out:
        raise RfPathError(f"{where}: {f.name} ({f.model}, gate on {net_of(g)}, channel on "
                          f"{net_of(d)} and {net_of(s)}) fits no role of an output device")
    drain, gate = net_of(channel[0]), net_of(g)
    if drain == gate:
        raise RfPathError(f"{where}: {f.name} has gate and drain on {drain}")
    role = "core" if VCO[drain] == VCO[gate] else "coupling"
    device = (role, drain, gate)
    return [Terminal(f, role, "drain", channel[0], device), Terminal(f, role, "gate", g, device)]


def _role_pmos(f: Finger, where: str) -> list[Terminal]:
    d, g, s, b = f.nodes
    others = [net_of(n) for n in (d, s, b)]
    if net_of(g) not in OUTPUTS and not any(n in OUTPUTS for n in others):
        return []
    if net_of(g) not in OUTPUTS or any(n != VTUNE_PIN for n in others):
        raise RfPathError(f"{where}: {f.name} ({f.model}, gate on {net_of(g)}, drain, source and body on "
                          f"{', '.join(others)}) is not a varactor with its gate on an output and the rest "
                          f"on {VTUNE_PIN}")
    return [Terminal(f, "varactor", "gate", g, ("varactor", "", net_of(g)))]


def terminals(netlist: Netlist) -> list[Terminal]:
    """Every RF terminal on the outputs, each finger given its role."""
    missing = [p for p in OUTPUTS + (VTUNE_PIN,) if p not in netlist.pins]
    if missing:
        raise RfPathError(f"{netlist.path}: .subckt {netlist.cell} has no pin {', '.join(missing)}")
    out = []
    for f in netlist.devices:
        where = netlist.where(f.line)
        if f.model == NMOS:
            out += _role_nmos(f, where)
        elif f.model == PMOS:
            out += _role_pmos(f, where)
        elif any(net_of(n) in OUTPUTS for n in f.nodes):
            raise RfPathError(f"{where}: {f.name} ({f.model}) sits on an output and has no role here")
    return out


def devices(netlist: Netlist, found: list[Terminal], d: predict.Design, sizing_path: str) -> dict:
    """Fingers of each device, checked against the sizing: device -> list of fingers."""
    groups: dict[tuple, list[Finger]] = {}
    for t in found:
        fingers = groups.setdefault(t.device, [])
        if t.finger not in fingers:
            fingers.append(t.finger)

    # one device per role and output
    for role, pin in GROUPS:
        for net in OUTPUTS:
            on = [dev for dev in groups if dev[0] == role and dev[1 if pin == "drain" else 2] == net]
            if len(on) != 1:
                raise RfPathError(f"{netlist.path}: net {net} holds the {role} {pin}s of {len(on)} devices, "
                                  "expected one")

    # widths, finger counts and L against the sizing
    sized = {"core": d.core, "coupling": d.coupling, "varactor": d.varactor}
    for dev, fingers in groups.items():
        want = sized[dev[0]]
        w_um = sum(f.w_um for f in fingers)
        count = sum(f.count for f in fingers)
        lengths = sorted({round(f.l_um, 6) for f in fingers})
        name = f"{dev[0]} device with gate on {dev[2]}" + (f" and drain on {dev[1]}" if dev[1] else "")
        if (abs(w_um - want["w_um"]) > WIDTH_TOL * want["w_um"] or count != want["ng"]
                or lengths != [round(want["l_um"], 6)]):
            raise RfPathError(f"{netlist.path}: the {name} is drawn as {count} fingers of {w_um:g} um in all at "
                              f"L {', '.join(f'{l:g}' for l in lengths)} um; the qvco_core sizing named by "
                              f"{sizing_path} has {want['ng']} fingers of {want['w_um']:g} um at L {want['l_um']:g} um")
    return groups


# ----------------------------------------------------------------------
# Net networks
# ----------------------------------------------------------------------

@dataclass
class Network:
    """The resistor network of one output net, port first."""
    net: str
    nodes: list[str]
    index: dict[str, int]
    g: np.ndarray
    c_inner: np.ndarray
    c_wire: np.ndarray
    r_port: np.ndarray = field(init=False)

    def __post_init__(self):
        # port grounded: R(P, t) on the diagonal of the reduced Laplacian's inverse
        reduced = np.linalg.inv(self.g[1:, 1:])
        self.r_port = np.concatenate(([0.0], np.diag(reduced)))

    def resistance(self, node: str) -> float:
        return float(self.r_port[self.index[node]])

    def admittance(self, load_f: dict[str, float], f_hz: float) -> complex:
        """Y_in at the port, each node loaded by load_f[node] (F) and its wiring C to AC ground."""
        w = 2 * math.pi * f_hz
        shunt = self.c_wire.copy()
        for node, c in load_f.items():
            shunt[self.index[node]] += c
        y = self.g + 1j * w * (self.c_inner + np.diag(shunt))
        return complex(y[0, 0] - y[0, 1:] @ np.linalg.solve(y[1:, 1:], y[1:, 0]))


def network(netlist: Netlist, port: str, terminal_nodes: dict[str, str] | None = None) -> Network:
    """The resistor network of net 'port' and its wiring capacitance; every node must reach the port.

    terminal_nodes names the device line of each terminal node, for the
    error of a terminal without a resistive path.
    """
    terminal_nodes = terminal_nodes or {}
    where = f"{netlist.path}: net {port}"
    nodes = {port: 0}

    def add(node):
        if node not in nodes:
            nodes[node] = len(nodes)

    # resistors of the net
    edges = []
    for r in netlist.resistors:
        on = (net_of(r.a) == port, net_of(r.b) == port)
        if on == (False, False):
            continue
        if not all(on):
            foreign = r.b if on[0] else r.a
            raise RfPathError(f"{netlist.where(r.line)}: resistor {r.name} joins net {port} to node {foreign}")
        add(r.a)
        add(r.b)
        edges.append(r)
    for node in terminal_nodes:
        add(node)
    if not edges:
        raise RfPathError(f"{where}: no resistor on the net")

    # wiring capacitors, to AC ground unless both ends are on the net
    shunts, inner = [], []
    for c in netlist.capacitors:
        on = (net_of(c.a) == port, net_of(c.b) == port)
        if all(on):
            add(c.a)
            add(c.b)
            inner.append(c)
        elif any(on):
            node = c.a if on[0] else c.b
            add(node)
            shunts.append((node, c.value))

    # connectivity from the port
    adjacent: dict[str, list[str]] = {n: [] for n in nodes}
    for r in edges:
        adjacent[r.a].append(r.b)
        adjacent[r.b].append(r.a)
    seen, stack = {port}, [port]
    while stack:
        for other in adjacent[stack.pop()]:
            if other not in seen:
                seen.add(other)
                stack.append(other)
    lost = [n for n in nodes if n not in seen]
    if lost:
        node = next((n for n in lost if n in terminal_nodes), lost[0])
        what = f"terminal of {terminal_nodes[node]}" if node in terminal_nodes else "wiring node"
        more = f" and {len(lost) - 1} more nodes" if len(lost) > 1 else ""
        raise RfPathError(f"{where}: port {port} has no resistive path to {node} ({what}){more}")

    # nodal matrices
    n = len(nodes)
    g, c_inner, c_wire = np.zeros((n, n)), np.zeros((n, n)), np.zeros(n)
    for matrix, items in ((g, [(r.a, r.b, 1 / r.value) for r in edges]),
                          (c_inner, [(c.a, c.b, c.value) for c in inner])):
        for a, b, value in items:
            i, j = nodes[a], nodes[b]
            matrix[i, i] += value
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value
    for node, value in shunts:
        c_wire[nodes[node]] += value
    return Network(port, list(nodes), nodes, g, c_inner, c_wire)


def branch_sum(net: Network, load_f: dict[str, float], f_hz: float) -> float:
    """Rp of the series branches R(P, t) into C_t, summed as conductances, ohm."""
    w = 2 * math.pi * f_hz
    g = sum(w * w * c * c * net.resistance(node) for node, c in load_f.items())
    return 1 / g if g > 0 else math.inf


# ----------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    ratio: float
    net: str
    vtune_v: float
    passes: bool


def budget(rp_eq_ohm: dict[tuple[str, float], float], tank_rp_ohm: dict[float, float],
           factor: float = BUDGET_FACTOR) -> Verdict:
    """The least Rp_eq / tank Rp over (output, VTUNE); passes at factor or more."""
    if not rp_eq_ohm:
        raise RfPathError("rf-path budget: no output loss to check")
    ratios = []
    for (net, vt), rp in rp_eq_ohm.items():
        if vt not in tank_rp_ohm:
            raise RfPathError(f"rf-path budget: no tank Rp at VTUNE {vt:g} V")
        tank = tank_rp_ohm[vt]
        if not (tank > 0 and rp > 0) or math.isnan(rp) or not math.isfinite(tank):
            raise RfPathError(f"rf-path budget: Rp_eq {rp!r} ohm of {net} or tank Rp {tank!r} ohm "
                              f"at VTUNE {vt:g} V is not a positive number")
        ratios.append((rp / tank, net, vt))
    least = min(ratios, key=lambda item: item[0])
    return Verdict(least[0], least[1], least[2], least[0] >= factor)


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """Figures of one VTUNE: f0, the tank's Rp, and each output's Rp_eq by solve and branch sum."""
    vtune_v: float
    f0_hz: float
    tank_rp_ohm: float
    rp_solve_ohm: dict[str, float]
    rp_branch_ohm: dict[str, float]


@dataclass
class Result:
    netlist: str
    sizing: str
    corner: str
    varactor: str
    resistance_ohm: dict[str, dict[tuple[str, str], dict[str, float]]]
    points: list[Point]
    verdict: Verdict

    def worst(self, net: str, group: tuple[str, str]) -> float:
        return max(self.resistance_ohm[net][group].values())


def _loads(found: list[Terminal], groups: dict, b: predict.Bias, var_c_f: float) -> dict[str, float]:
    """Device capacitance at each terminal node, F: each finger's share by width."""
    load: dict[str, float] = {}
    for t in found:
        width = sum(f.w_um for f in groups[t.device])
        whole = var_c_f if t.role == "varactor" else terminal_c(t.role, t.pin, b)
        load[t.node] = load.get(t.node, 0.0) + whole * t.finger.w_um / width
    return load


def terminal_c(role: str, pin: str, b: predict.Bias) -> float:
    """A device's capacitance at one terminal as the differential mode drives it, F.

    A core device's far terminal swings against it, so its Miller part
    adds (cdd + cdg at a drain, cgg + cgd at a gate). A coupling device's
    far terminal swings in quadrature, so the two parts add in power.
    """
    dev = b.core if role == "core" else b.coupling
    own, far = (dev.cdd_f, dev.cdg_f) if pin == "drain" else (dev.cgg_f, dev.cgd_f)
    return own + far if role == "core" else math.hypot(own, far)


def measure(path: Path = NETLIST, sizing_path: Path = predict.SIZING,
            opt: predict.Options | None = None) -> Result:
    """DC resistances, Rp_eq at each VTUNE and the budget verdict of one extracted qvco_core."""
    opt = opt or predict.Options()
    netlist = read(path)
    d = predict.design(sizing_path)
    found = terminals(netlist)
    groups = devices(netlist, found, d, d.source)

    # networks and DC resistance
    nets, resistance = {}, {}
    for net in OUTPUTS:
        mine = [t for t in found if t.net == net]
        named = {t.node: f"{t.finger.name} at {netlist.where(t.finger.line)}" for t in mine}
        nets[net] = network(netlist, net, named)
        resistance[net] = {group: {} for group in GROUPS}
        for t in mine:
            resistance[net][(t.role, t.pin)][t.finger.name] = nets[net].resistance(t.node)

    # loss at each VTUNE, at its own f0
    cor = predict.corner_of(d, CORNER, opt)
    points = []
    for vt in VTUNES_V:
        node = predict.Node(d, cor.bias, cor.spec, vt, cor.kit, opt.var_tables, cor.pick)
        f0 = predict.at_vtune(d, cor, vt, opt, full=False)["f0_ghz"] * 1e9
        tank = node.tank_y(f0)
        if not tank.real > 0:
            raise RfPathError(f"tank at VTUNE {vt:g} V: Re Y {tank.real!r} S at {f0 / 1e9:.4g} GHz is not a loss")
        var_c = node.c_var_f
        solve, branch = {}, {}
        for net in OUTPUTS:
            load = _loads([t for t in found if t.net == net], groups, cor.bias, var_c)
            y = nets[net].admittance(load, f0)
            if not y.real > 0:
                raise RfPathError(f"{netlist.path}: net {net} has no loss at {f0 / 1e9:.4g} GHz "
                                  f"(Re Y_in {y.real!r} S)")
            solve[net], branch[net] = 1 / y.real, branch_sum(nets[net], load, f0)
        points.append(Point(vt, f0, 1 / tank.real, solve, branch))

    verdict = budget({(net, p.vtune_v): p.rp_solve_ohm[net] for p in points for net in OUTPUTS},
                     {p.vtune_v: p.tank_rp_ohm for p in points})
    model = f"{opt.var_model} (C {cor.pick.c_model}, Q {' or '.join(cor.pick.q_models)})"
    return Result(_rel(netlist.path), d.source, CORNER, model, resistance, points, verdict)


# ----------------------------------------------------------------------
# Capacitance only
# ----------------------------------------------------------------------

def shorted(path: Path) -> str:
    """The extraction with every wire and via resistance shorted: each net one node, its wiring C kept."""
    netlist = read(path)
    text = Path(path).read_text()
    root: dict[str, str] = {}

    def find(node):
        while root.get(node, node) != node:
            node = root[node]
        return node

    for r in netlist.resistors:
        a, b = find(r.a), find(r.b)
        if a != b:
            # the pin's own name wins, so that the subcircuit keeps its ports
            keep, drop = (a, b) if a in netlist.pins or b not in netlist.pins else (b, a)
            root[drop] = keep
    dropped = {r.line for r in netlist.resistors}
    out = [f"* {Path(path).name} with every resistance shorted, written by python -m dapsize.rfpath --shorted"]
    for number, line in _logical_lines(Path(path), text):
        tokens = line.split()
        if not tokens or number in dropped:
            continue
        head = tokens[0].lower()
        if head[0] == "c" and not head.startswith("."):
            a, b = find(tokens[1]), find(tokens[2])
            if a == b:
                continue
            tokens[1:3] = [a, b]
        elif head[0] == "x":
            params = [t for t in tokens if "=" in t]
            bare = [t for t in tokens if "=" not in t]
            tokens = [bare[0]] + [find(t) for t in bare[1:-1]] + [bare[-1]] + params
        out.append(" ".join(tokens))
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def table(result: Result, every: bool = False) -> str:
    lines = [f"rf-path of {result.netlist}, sizing {result.sizing}, devices biased at {result.corner}, "
             f"varactor model {result.varactor}", ""]

    # DC resistance
    labels = [f"{role} {pin}" for role, pin in GROUPS]
    lines.append("worst DC resistance from the port to each terminal group, ohm")
    lines.append(f"{'output':<8}" + "".join(f" {label:>15}" for label in labels))
    for net in OUTPUTS:
        lines.append(f"{net:<8}" + "".join(f" {result.worst(net, g):>15.1f}" for g in GROUPS))
    if every:
        lines += ["", f"{'output':<8} {'group':<15} {'finger':<8} {'ohm':>9}"]
        for net in OUTPUTS:
            for group, label in zip(GROUPS, labels):
                for name, ohm in sorted(result.resistance_ohm[net][group].items(), key=lambda item: -item[1]):
                    lines.append(f"{net:<8} {label:<15} {name:<8} {ohm:>9.2f}")

    # loss against the tank
    lines += ["", "equivalent parallel loss of the layout at f0, ohm (wiring C to AC ground); "
              "tank Rp is 1 / Re Y of the tank alone",
              "(spiral, cap_cmim with its ESR, varactor), devices and load excluded",
              f"{'VTUNE V':>7} {'f0 GHz':>7} {'output':<6} {'Rp_eq solve':>11} {'branch sum':>11} "
              f"{'tank Rp':>8} {'ratio':>7}"]
    for p in result.points:
        for net in OUTPUTS:
            ratio = p.rp_solve_ohm[net] / p.tank_rp_ohm
            lines.append(f"{p.vtune_v:>7.1f} {p.f0_hz / 1e9:>7.3f} {net:<6} {p.rp_solve_ohm[net]:>11.1f} "
                         f"{p.rp_branch_ohm[net]:>11.1f} {p.tank_rp_ohm:>8.1f} {ratio:>7.3f}")
    v = result.verdict
    lines.append(f"rf-path budget: {'PASS' if v.passes else 'FAIL'}, least ratio {v.ratio:.3f} at {v.net}, "
                 f"VTUNE {v.vtune_v:g} V (at least {BUDGET_FACTOR:g} needed)")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dapsize.rfpath",
                                 description="RF-path resistance and loss of the extracted qvco_core")
    ap.add_argument("netlist", nargs="?", type=Path, default=NETLIST,
                    help="rc extraction of qvco_core, as drawn or per finger "
                         "(default build/extracted/qvco_core.drawn.spice)")
    ap.add_argument("--sizing", type=Path, default=predict.SIZING, help="ilfd_core sizing file")
    ap.add_argument("--terminals", action="store_true", help="print every terminal's resistance too")
    ap.add_argument("--varactor-model", choices=predict.VAR_MODELS, default="worse",
                    help="varactor model of the tank and f0: the worse of the two (default), or one alone")
    ap.add_argument("--shorted", type=Path, metavar="OUT",
                    help="write the netlist with every resistance shorted to OUT, and measure nothing")
    args = ap.parse_args(argv)
    if args.shorted:
        try:
            text = shorted(args.netlist)
        except RfPathError as err:
            print(f"dapsize.rfpath: {err}", file=sys.stderr)
            return 2
        args.shorted.parent.mkdir(parents=True, exist_ok=True)
        args.shorted.write_text(text)
        return 0
    try:
        result = measure(args.netlist, args.sizing, predict.Options(var_model=args.varactor_model))
    except (RfPathError, predict.PredictError, gmid.GmidError, startup.StartupError,
            lockrange.LockRangeError, quadrature.QuadratureError, spiral.SpiralError) as err:
        print(f"dapsize.rfpath: {err}", file=sys.stderr)
        return 2
    print(table(result, args.terminals))
    return 0 if result.verdict.passes else 1


if __name__ == "__main__":
    sys.exit(main())
