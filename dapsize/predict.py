# ----------------------------------------------------------------------
# predict.py  Predicted figures of one sizing at each corner
# ----------------------------------------------------------------------
"""What simulation should show for one sizing of ilfd_core, per corner.

Bias. M10 carries IBIAS as a diode, M9 mirrors its VGS at VDS = V_A. The
eight devices of qvco_core have gate and drain at VDD and source on node
A, so VGS = VDS = VDD - V_A and VSB = V_A; V_A is where their current
meets M9's. All device figures come from the gm/ID tables (dapsize.gmid)
and the varactor's from its own tables (dapsize.varactor), both swept in
ngspice with the kit's models.

Output node. In the differential mode, with node A at AC ground, one
output node holds the tank spiral (dapsize.spiral, either form, see
dapsize.startup.spiral_admittance), the fixed cap_cmim and its 55 mohm,
the varactor, the next-stage load, and the devices:

    core pair     gds1 + j w (cdd + cdg + cgg + cgd) of one core device
                  (M1's drain and M2's gate, each carrying the Miller
                  share of the pair's drain-gate capacitance)
    coupling      gds5 + j w (cdd + cgg) of one coupling device (M5's
                  drain, M8's gate), and +-w (cgd - cdg) from their
                  drain-gate capacitance driven 90 deg apart (+ in the
                  lagging mode)

The varactor's G is scaled from its table frequency as f^2 (series loss).

Figures. Start-up of both modes (dapsize.startup); the free-running f0
where the node's phase equals that of the pair currents' sum, atan(m) at
no coupling phase; the differential swing where G times the swing equals
the in-phase fundamental of the eight devices' steered current
(dapsize.lockrange.Curve.swing); the lock edges from the converted
injection (dapsize.lockrange); the quadrature errors from the
coupled-tank steady state on the node's equivalent parallel RLC
(dapsize.quadrature); power as VDD times the tail and bias currents.
"""

from __future__ import annotations

import argparse
import cmath
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import gmid, lockrange, quadrature, sizing, spiral, startup, varactor
from .netlist import _rel

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "cells" / "ilfd_core" / "sizing.json"
LIMITS = ROOT / "signoff" / "ilfd.limits.toml"

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
VTUNES_V = (0.0, 0.6, 1.2)
KVCO_AT_V = 0.6
KVCO_STEP_V = 0.025

# Next-stage load per output, as the benches load each output
LOAD_F = 20e-15

# Bisection steps of the bias
BIAS_STEPS = 32

MODELS = "libs.tech/ngspice/models"


class PredictError(ValueError):
    """A sizing, a kit file or a table the prediction cannot use."""


# ----------------------------------------------------------------------
# Kit and specification
# ----------------------------------------------------------------------

def _models() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise PredictError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2" / MODELS
    if not path.is_dir():
        raise PredictError(f"no kit models at {path} (PDK_ROOT={root})")
    return path


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as err:
        raise PredictError(f"{path}: cannot read ({err.strerror})") from None


# One number as the kit writes it, without a unit suffix
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _product(text: str, where: str) -> float:
    """A number or a product of numbers, as the kit writes its corner scales."""
    parts = [part.strip() for part in text.split("*")]
    if not all(NUMBER.fullmatch(part) for part in parts):
        raise PredictError(f"{where}: '{text}' is not a number or a product of numbers")
    return math.prod(float(part) for part in parts)


def cmim(cap_corner: str) -> dict[str, float]:
    """cap_cmim's area and edge capacitance (F/m2, F/m) and series R at one kit corner."""
    models = _models()
    corner_lib = models / "cornerCAP.lib"
    text = _read(corner_lib)
    section = re.search(rf"^\.LIB\s+cap_{cap_corner}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise PredictError(f"{corner_lib}: no section cap_{cap_corner}")
    area = re.search(r"^\.param\s+cap_carea\s*=(.*)$", section.group(1), re.MULTILINE)
    if not area:
        raise PredictError(f"{corner_lib}: section cap_{cap_corner} sets no cap_carea")
    mod_lib = models / "capacitors_mod.lib"
    mod = _read(mod_lib)
    edge = re.search(r"^\.model\s+cmim_core\s+C\s*\(.*\bCJSW=(\S+?)\)?\s*$", mod, re.MULTILINE)
    esr = re.search(r"^\.subckt\s+cap_cmim\b.*?^R1\s+PLUS\s+1\s+r=(\S+)\s*$", mod, re.MULTILINE | re.DOTALL)
    if not edge:
        raise PredictError(f"{mod_lib}: no .model cmim_core with a CJSW")
    if not esr:
        raise PredictError(f"{mod_lib}: no series resistor R1 in cap_cmim")
    return {"carea_f_m2": _product(area.group(1).strip(), f"{corner_lib} cap_{cap_corner} cap_carea") / 1e-12,
            "cjsw_f_m": _product(edge.group(1), f"{mod_lib} CJSW"),
            "esr_ohm": _product(esr.group(1).replace("m", "e-3"), f"{mod_lib} cap_cmim R1")}


def mismatch() -> dict[str, float]:
    """The kit's mismatch parameters: MOS VT (V um) and mobility (um), MIM area (relative um)."""
    models = _models()
    mos_lib = models / "sg13g2_moslv_mismatch.lib"
    text = _read(mos_lib)
    out = {}
    for name in ("sg13g2_lv_nmos_delvto_mm", "sg13g2_lv_nmos_factuo_mm",
                 "sg13g2_lv_pmos_delvto_mm", "sg13g2_lv_pmos_factuo_mm"):
        found = re.search(rf"^\.param\s+{name}\s*=(.*)$", text, re.MULTILINE)
        if not found:
            raise PredictError(f"{mos_lib}: no .param {name}")
        out[name] = _product(found.group(1).strip(), f"{mos_lib} {name}")
    cap_lib = models / "capacitors_mod_mismatch.lib"
    found = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,([^,)]*)", _read(cap_lib))
    if not found:
        raise PredictError(f"{cap_lib}: no cap_carea_mm = 'agauss(1, sigma, ...)'")
    out["cap_carea_mm"] = _product(found.group(1).strip(), f"{cap_lib} cap_carea_mm sigma")
    return out


def corners(limits: Path = LIMITS) -> dict[str, dict]:
    """Each corner of the specification: MOS corner, MIM corner, VDD and the spiral's parameters."""
    try:
        tables = spiral.corner_tables(limits)
        params = spiral.corners(limits)
    except spiral.SpiralError as err:
        raise PredictError(str(err)) from None
    out = {}
    for corner in tables:
        name = corner.get("name")
        if "process" not in corner:
            raise PredictError(f"{limits}: corner '{name}' sets no process")
        if corner["process"] not in gmid.CORNERS:
            raise PredictError(f"{limits}: corner '{name}' has process {corner['process']!r}, "
                               f"not one of {', '.join(gmid.CORNERS)}")
        if "vdd" not in corner:
            raise PredictError(f"{limits}: corner '{name}' sets no vdd")
        vdd = corner["vdd"]
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
            raise PredictError(f"{limits}: corner '{name}' has vdd {vdd!r}, not a positive number of volts")
        out[name] = {"process": corner["process"], "cap": corner.get("cap", "typ"),
                     "vdd_v": float(corner["vdd"])} | params[name]
    if not out:
        raise PredictError(f"{limits}: no [[corner]] table")
    return out


# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    source: str
    core: dict
    coupling: dict
    tail: dict
    mirror: dict
    varactor: dict
    tank: spiral.Spiral
    tank_c: dict
    match_l: spiral.Spiral
    match_c: dict
    match_form: str
    ibias_a: float


def _spiral(group: dict, where: str) -> spiral.Spiral:
    try:
        return spiral.Spiral(group["model"], group["w_um"], group["s_um"], group["d_um"], group["nr_r"])
    except spiral.SpiralError as err:
        raise PredictError(f"{where}: {err}") from None


def design(path: Path = SIZING) -> Design:
    """The sizing of ilfd_core and of the qvco_core it names."""
    path = Path(path)
    try:
        top = sizing.load(path)
        core_path = Path(top["qvco_core"])
        core_path = core_path if core_path.is_absolute() else ROOT / core_path
        core = sizing.load(core_path)
    except sizing.SizingError as err:
        raise PredictError(str(err)) from None
    l_core, l_coupling = core["core"]["l_um"], core["coupling"]["l_um"]
    if abs(l_core - l_coupling) > 1e-9:
        raise PredictError(f"{core_path}: core L {l_core:g} um and coupling L {l_coupling:g} um must be "
                           "equal, since their currents are split by width at one bias")
    return Design(_rel(path), core["core"], core["coupling"], core["tail"], core["mirror"], core["varactor"],
                  _spiral(top["tank_l"], f"{path} tank_l"), top["tank_c"],
                  _spiral(top["match_l"], f"{path} match_l"), top["match_c"], top["match_form"],
                  top["ibias_ua"] * 1e-6)


# ----------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """Small-signal figures of one instance, absolute (S, F, A)."""
    id_a: float
    gm_s: float
    gds_s: float
    cgg_f: float
    cgd_f: float
    cdg_f: float
    cdd_f: float
    css_f: float
    gss_s: float


def device(group: dict, corner: str, vgs: float, vds: float, vsb: float, tables: Path | None) -> Device:
    args = (NMOS, corner, group["l_um"])
    q = {name: gmid.lookup(*args, name, vgs, vds, tables, vsb) for name in
         ("id_w_ua_um", "gm_id_per_v", "gds_id_per_v", "cgg_ff_um", "cgd_ff_um", "cdg_ff_um",
          "cdd_ff_um", "css_ff_um", "gss_id_per_v")}
    w = group["w_um"]
    ident = q["id_w_ua_um"] * w * 1e-6
    return Device(ident, q["gm_id_per_v"] * ident, q["gds_id_per_v"] * ident,
                  q["cgg_ff_um"] * w * 1e-15, q["cgd_ff_um"] * w * 1e-15, q["cdg_ff_um"] * w * 1e-15,
                  q["cdd_ff_um"] * w * 1e-15, q["css_ff_um"] * w * 1e-15, q["gss_id_per_v"] * ident)


@dataclass(frozen=True)
class Bias:
    v_a: float
    vgs_mirror: float
    i_tail_a: float
    core: Device
    coupling: Device
    tail: Device


def _bisect(fn, low: float, high: float, what: str) -> float:
    """Root of a function falling through zero in (low, high), by the Illinois form of regula falsi."""
    f_low, f_high = fn(low), fn(high)
    if not (f_low > 0 > f_high):
        raise PredictError(f"{what}: no solution between {low:g} and {high:g} V")
    side = 0
    for _ in range(BIAS_STEPS):
        mid = (low * f_high - high * f_low) / (f_high - f_low)
        f_mid = fn(mid)
        if abs(f_mid) < 1e-15 or high - low < 1e-9:
            return mid
        if f_mid > 0:
            low, f_low = mid, f_mid
            if side == 1:
                f_high /= 2
            side = 1
        else:
            high, f_high = mid, f_mid
            if side == -1:
                f_low /= 2
            side = -1
    return mid


def bias(d: Design, corner: str, vdd: float, tables: Path | None = None) -> Bias:
    """Operating point of qvco_core with its outputs at VDD."""
    def idw(group, vgs, vds, vsb=0.0):
        return gmid.lookup(NMOS, corner, group["l_um"], "id_w_ua_um", vgs, vds, tables, vsb) * group["w_um"] * 1e-6

    # M10 as a diode, then M9 at VDS = V_A
    vgs_m = _bisect(lambda v: d.ibias_a - idw(d.mirror, v, v), 0.2, vdd, "mirror M10")

    def excess(v_a):
        vgs = vdd - v_a
        pairs = 4 * (idw(d.core, vgs, vgs, v_a) + idw(d.coupling, vgs, vgs, v_a))
        return pairs - idw(d.tail, vgs_m, v_a)

    v_a = _bisect(excess, 0.05, min(1.0, vdd - 0.05), "node A")
    vgs = vdd - v_a
    return Bias(v_a, vgs_m, idw(d.tail, vgs_m, v_a),
                device(d.core, corner, vgs, vgs, v_a, tables),
                device(d.coupling, corner, vgs, vgs, v_a, tables),
                device(d.tail, corner, vgs_m, v_a, 0.0, tables))


# ----------------------------------------------------------------------
# Output node and node A
# ----------------------------------------------------------------------

def _cmim_f(group: dict, kit: dict) -> float:
    w, l = group["w_um"] * 1e-6, group["l_um"] * 1e-6
    return kit["carea_f_m2"] * w * l + 2 * kit["cjsw_f_m"] * (w + l)


def _series_rc(r: float, c: float, w: float) -> complex:
    return 1 / (r + 1 / (1j * w * c))


# ----------------------------------------------------------------------
# Varactor model
# ----------------------------------------------------------------------

# How the varactor's model is chosen: the worse of the two, or one alone
VAR_MODELS = ("worse",) + tuple(varactor.MODEL_NAMES)
VAR_FORM = "direct"


@dataclass(frozen=True)
class VarPick:
    """The varactor's models at one corner: C from one, Q the least of the others at each VTUNE."""
    c_model: str
    q_models: tuple[str, ...]


def _var(d: Design, process: str, vtune: float, tables: Path | None, model: str) -> varactor.Varactor:
    g = d.varactor
    return varactor.lookup(process, g["l_um"], vtune, g["w_um"], tables, form=VAR_FORM, model=model,
                           finger_um=g["w_um"] / g["ng"])


def var_pick(d: Design, process: str, tables: Path | None, how: str = "worse") -> VarPick:
    """The varactor's models at one corner.

    A varactor drawn as the kit's RF cell takes the RF form alone. Otherwise
    the worse of the two models: C from the one whose C moves less over
    VTUNE (the narrower tuning range, dapsize.varactor.worse_c_model), and
    at each VTUNE the lower Q of the two. how names one model instead of the worse.
    """
    if how not in VAR_MODELS:
        raise PredictError(f"varactor model '{how}' is not one of {', '.join(VAR_MODELS)}")
    if d.varactor.get("drawn_as") == "rfpmos":
        return VarPick("rf", ("rf",))
    if how != "worse":
        return VarPick(how, (how,))
    g = d.varactor
    c_model = varactor.worse_c_model(process, g["l_um"], g["w_um"], tables, form=VAR_FORM,
                                     finger_um=g["w_um"] / g["ng"])
    return VarPick(c_model, tuple(varactor.MODEL_NAMES))


def var_at(d: Design, process: str, vtune: float, tables: Path | None, pick: VarPick) -> tuple[varactor.Varactor, str]:
    """The varactor's C, G and Q at one VTUNE under a pick, and the model whose Q it carries."""
    c_f = _var(d, process, vtune, tables, pick.c_model).c_f
    q, model = min((_var(d, process, vtune, tables, m).q, m) for m in pick.q_models)
    return varactor.Varactor(c_f, 2 * math.pi * varactor.FREQ_HZ * c_f / q, q), model


@dataclass
class Node:
    """One output node at one VTUNE, in the differential mode."""
    d: Design
    b: Bias
    corner: dict
    vtune: float
    kit: dict
    var_tables: Path | None = None
    pick: VarPick = VarPick("qs", ("qs",))
    c_fix_f: float = field(init=False)
    c_var_f: float = field(init=False)
    g_var_s: float = field(init=False)
    q_model: str = field(init=False)

    def __post_init__(self):
        self.c_fix_f = _cmim_f(self.d.tank_c, self.kit)
        v, self.q_model = var_at(self.d, self.corner["process"], self.vtune, self.var_tables, self.pick)
        self.c_var_f, self.g_var_s = v.c_f, v.g_s
        core, cp = self.b.core, self.b.coupling
        self.c_dev_f = core.cdd_f + core.cdg_f + core.cgg_f + core.cgd_f + cp.cdd_f + cp.cgg_f
        self.g_dev_s = core.gds_s + cp.gds_s
        self.c_quad_f = cp.cgd_f - cp.cdg_f

    def tank_y(self, f_hz: float) -> complex:
        """The tank alone: spiral, cap_cmim through its series resistance, varactor with its loss."""
        w = 2 * math.pi * f_hz
        y = startup.spiral_admittance(self.d.tank, f_hz, self.corner["spiral_rsh"], self.corner["spiral_cscale"])
        y += _series_rc(self.kit["esr_ohm"], self.c_fix_f, w)
        y += self.g_var_s * (f_hz / varactor.FREQ_HZ) ** 2 + 1j * w * self.c_var_f
        return y

    def y(self, f_hz: float, mode: str = startup.DESIGNED) -> complex:
        w = 2 * math.pi * f_hz
        y = self.tank_y(f_hz)
        y += 1j * w * (LOAD_F + self.c_dev_f)
        y += self.g_dev_s + startup.sense(mode) * w * self.c_quad_f
        return y

    def phase(self, f_hz: float) -> float:
        return cmath.phase(self.y(f_hz))

    def f_hint(self) -> float:
        l_node = self.d.tank.l_h() / (1 if self.d.tank.kind == "inductor2" else 2)
        c = self.c_fix_f + self.c_var_f + LOAD_F + self.c_dev_f
        return 1 / (2 * math.pi * math.sqrt(l_node * c))

    def equivalent(self, f_hz: float) -> tuple[float, float, float]:
        """G, C and L of the parallel RLC with this node's G, B and dB/dw at f."""
        w = 2 * math.pi * f_hz
        h = 1e-5 * w
        y0 = self.y(f_hz)
        slope = (self.y((w + h) / (2 * math.pi)).imag - self.y((w - h) / (2 * math.pi)).imag) / (2 * h)
        c = (slope + y0.imag / w) / 2
        inv_l = w * w * (slope - y0.imag / w) / 2
        return y0.real, c, 1 / inv_l


def node_a(b: Bias, f_hz: float) -> tuple[complex, float]:
    """Node A's admittance with the outputs at AC ground, and its channel conductance."""
    w = 2 * math.pi * f_hz
    g_ch = 4 * (b.core.gss_s + b.coupling.gss_s)
    c = 4 * (b.core.css_f + b.coupling.css_f) + b.tail.cdd_f
    return g_ch + b.tail.gds_s + 1j * w * c, g_ch


def l5_admittance(l5: spiral.Spiral, f_hz: float, corner: dict) -> np.ndarray:
    """L5's 2 x 2 admittance matrix, p and m, substrate on VSS."""
    a, b = l5.ports()
    z = np.empty((2, 2), complex)
    for col, node in enumerate((a, b)):
        v = l5.voltages(f_hz, corner["spiral_rsh"], corner["spiral_cscale"], {node: 1.0})
        z[0, col], z[1, col] = v[a], v[b]
    return np.linalg.inv(z)


# ----------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------

@dataclass
class Options:
    theta_deg: float = 0.0
    k_iq: float = 0.0
    c_neutral_f: float = 0.0
    gmid_tables: Path | None = None
    var_tables: Path | None = None
    var_model: str = "worse"


def _pair_fn(vov: float, i_dc: float):
    """Fundamental of a square-law pair of overdrive vov and tail i_dc against its drive."""
    return lambda a: lockrange.pair_c1(a / vov) * i_dc


# Gate steps of the device law, V
LAW_STEP_V = 0.002


def law(group: dict, corner: str, b: Bias, vdd: float, tables: Path | None) -> lockrange.Law:
    """The core device's current and gm against a gate step, at its bias VDS and VSB.

    gm/ID of the table's VGS column at that VDS and VSB, interpolated between
    its 25 mV nodes and integrated from the bias, so that the current over
    its bias value is exp of the integral and gm its derivative.
    """
    vgs0 = vdd - b.v_a
    args = (NMOS, corner, group["l_um"])
    grid, gm_id = gmid.column(*args, "gm_id_per_v", vgs0, tables, b.v_a)
    steps = lockrange.steps(grid[0] - vgs0, grid[-1] - vgs0, LAW_STEP_V)
    slope = np.interp(steps + vgs0, grid, gm_id)
    rise = np.concatenate(([0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(steps))))
    current = np.exp(rise - np.interp(0.0, steps, rise))
    return lockrange.Law(steps, current, slope * current)


@dataclass(frozen=True)
class Corner:
    """What every VTUNE of one corner shares."""
    name: str
    spec: dict
    kit: dict
    bias: Bias
    curve: lockrange.Curve
    pick: VarPick


# Passes of swing and frequency
SWING_PASSES = 2


def free_running(node: Node, cor: Corner) -> tuple[float, float]:
    """Free-running f0 and differential swing of the designed mode."""
    f = node.f_hint()
    swing = 0.0
    for _ in range(SWING_PASSES):
        f = lockrange.edges(node.phase, cor.curve.angle(swing), 0.0, f).f0_hz
        swing = cor.curve.swing(node.y(f).real, cor.bias.i_tail_a)
    return f, swing


def at_vtune(d: Design, cor: Corner, vtune: float, opt: Options, full: bool = True) -> dict:
    """Figures of one corner at one VTUNE; f0 alone unless full."""
    b = cor.bias
    node = Node(d, b, cor.spec, vtune, cor.kit, opt.var_tables, cor.pick)
    f0, swing = free_running(node, cor)
    out = {"f0_ghz": f0 / 1e9, "varactor_q_model": node.q_model}
    if not full:
        return out

    gm1, gm5 = b.core.gm_s, b.coupling.gm_s
    modes = startup.both(node.y, gm1, gm5, node.f_hint(), opt.theta_deg)
    out.update({
        "margin": modes["lagging"].margin,
        "margin_other": modes["leading"].margin,
        "f_start_ghz": modes["lagging"].f_hz / 1e9,
        "f_start_other_ghz": modes["leading"].f_hz / 1e9,
        "swing_v": swing,
    })
    if swing <= 0:
        out.update({"f_low_ghz": None, "f_high_ghz": None, "range_mhz": None})
        return out

    # injection at 4 f0
    f4 = 4 * f0
    y_a, g_ch = node_a(b, f4)
    y_c1 = _series_rc(cor.kit["esr_ohm"], _cmim_f(d.match_c, cor.kit), 2 * math.pi * f4)
    inj = lockrange.inject(d.match_form, l5_admittance(d.match_l, f4, cor.spec), y_c1, y_a, g_ch)
    i4 = lockrange.capped(lockrange.channel_current(cor.curve, swing, abs(inj.v_a_v)) * b.i_tail_a, b.i_tail_a)
    steer = cor.curve.at(swing)
    phi_low, phi_high = lockrange.injected_angles(cor.curve, swing, i4 / b.i_tail_a)
    locked = lockrange.edges(node.phase, cor.curve.angle(swing), phi_high, f0, phi_low=phi_low)

    # quadrature errors on the equivalent RLC
    g, c, l_eq = node.equivalent(f0)
    vov = 2 * b.core.id_a / gm1
    i_c0, i_k0 = 2 * b.core.id_a, 2 * b.coupling.id_a
    tank = quadrature.Tank(g, c, l_eq, _pair_fn(vov, i_c0), _pair_fn(vov, i_k0))
    state = quadrature.steady(tank, tank, opt.k_iq, opt.c_neutral_f, opt.theta_deg)
    out.update({
        "z_a_ohm": [(1 / y_a).real, (1 / y_a).imag],
        "i_in_ma": abs(inj.i_in_a) * 1e3,
        "i_channels_ma": inj.i_channels_a * 1e3,
        "i4_ma": i4 * 1e3,
        "v_a_mv": abs(inj.v_a_v) * 1e3,
        "conversion": steer.quadrature,
        "lock_angles_deg": [math.degrees(phi_low), math.degrees(phi_high)],
        "f_low_ghz": locked.in_low_hz / 1e9,
        "f_high_ghz": locked.in_high_hz / 1e9,
        "range_mhz": locked.range_hz / 1e6,
        "q_node": 2 * math.pi * f0 * c / g,
        "m": gm5 / gm1,
        "phase_k_deg": state.phase_error_deg,
        "sensitivities": quadrature.sensitivities(tank, opt.theta_deg),
        "c_node_f": c,
        "dc_dv_f": _varactor_slope(d, cor.spec, vtune, opt.var_tables, cor.pick),
    })
    return out


def _varactor_slope(d: Design, corner: dict, vtune: float, tables: Path | None, pick: VarPick) -> float:
    """|dC/dVTUNE| of one varactor, by the table's neighbouring points."""
    step = 0.025
    low, high = max(0.0, vtune - step), min(1.2, vtune + step)
    c = [_var(d, corner["process"], v, tables, pick.c_model).c_f for v in (low, high)]
    return abs(c[1] - c[0]) / (high - low)


def corner_of(d: Design, name: str, opt: Options, limits: Path = LIMITS) -> Corner:
    """The bias, kit figures and pair law that every VTUNE of one corner shares."""
    table = corners(limits)
    if name not in table:
        raise PredictError(f"{limits}: no corner '{name}'")
    corner = table[name]
    kit = cmim(corner["cap"])
    b = bias(d, corner["process"], corner["vdd_v"], opt.gmid_tables)
    device_law = law(d.core, corner["process"], b, corner["vdd_v"], opt.gmid_tables)
    m_width = d.coupling["w_um"] / d.core["w_um"]
    pick = var_pick(d, corner["process"], opt.var_tables, opt.var_model)
    return Corner(name, corner, kit, b, lockrange.curve(m_width, device_law, math.radians(opt.theta_deg)), pick)


def predict_corner(d: Design, name: str, opt: Options, limits: Path = LIMITS) -> dict:
    """Every predicted figure of one corner."""
    cor = corner_of(d, name, opt, limits)
    corner, kit, b = cor.spec, cor.kit, cor.bias
    points = {vt: at_vtune(d, cor, vt, opt) for vt in VTUNES_V}
    f_minus = at_vtune(d, cor, KVCO_AT_V - KVCO_STEP_V, opt, full=False)["f0_ghz"]
    f_plus = at_vtune(d, cor, KVCO_AT_V + KVCO_STEP_V, opt, full=False)["f0_ghz"]

    # mismatch spread of each oscillating point
    mm = mismatch()
    sigmas = {}
    for vt, p in points.items():
        if "sensitivities" not in p:
            continue
        sigmas[vt] = sigma_rel(d, kit, b, mm, p)
        phase_sd, amp_sd = quadrature.spread(p.pop("sensitivities"), sigmas[vt])
        p["phase_mc_sigma_deg"], p["imbalance_mc_sigma_db"] = phase_sd, amp_sd
        p["phase_budget_deg"] = phase_budget(p)
        p.pop("dc_dv_f")

    return {
        "corner": name,
        "v_a_v": b.v_a,
        "i_tail_ma": b.i_tail_a * 1e3,
        "power_mw": corner["vdd_v"] * (b.i_tail_a + d.ibias_a) * 1e3,
        "gm_core_ms": b.core.gm_s * 1e3,
        "gm_coupling_ms": b.coupling.gm_s * 1e3,
        "gm_id_core": b.core.gm_s / b.core.id_a,
        "kvco_ghz_v": (f_plus - f_minus) / (2 * KVCO_STEP_V),
        "varactor_c_model": cor.pick.c_model,
        "vtune": {f"{vt:g}": p for vt, p in points.items()},
    } | picks(points, sigmas)


def sigma_rel(d: Design, kit: dict, b: Bias, mm: dict, point: dict) -> dict[str, float]:
    """Relative sigma of the I-Q difference of one output node's C and of each pair's current."""
    cap = _cmim_f(d.tank_c, kit) * mm["cap_carea_mm"] / math.sqrt(d.tank_c["w_um"] * d.tank_c["l_um"])
    var = point["dc_dv_f"] * mm["sg13g2_lv_pmos_delvto_mm"] / math.sqrt(d.varactor["w_um"] * d.varactor["l_um"])
    return {
        "c": math.hypot(cap, var) / point["c_node_f"],
        "core": _pair_sigma(b.core, d.core, mm),
        "coupling": _pair_sigma(b.coupling, d.coupling, mm),
    }


def _pair_sigma(dev: Device, group: dict, mm: dict) -> float:
    """Relative sigma of the I-Q difference of one pair kind's DC current."""
    area = group["w_um"] * group["l_um"]
    vt = mm["sg13g2_lv_nmos_delvto_mm"] / math.sqrt(area)
    beta = mm["sg13g2_lv_nmos_factuo_mm"] / math.sqrt(area)
    return math.hypot(dev.gm_s / dev.id_a * vt, beta)


def phase_budget(point: dict) -> float:
    """Phase error budget of one VTUNE point, |k error| + 3 sigma, deg."""
    return abs(point["phase_k_deg"]) + 3 * point["phase_mc_sigma_deg"]


def picks(points: dict[float, dict], sigmas: dict[float, dict] | None = None) -> dict:
    """The corner's figures picked from its VTUNE points, whatever their order.

    f_low is taken at the lowest VTUNE and f_high at the highest, and the
    tuned range is 0 where f_high lies below f_low (tuning of the wrong
    sign leaves no band that rises with VTUNE). The swing
    and the fixed-VTUNE lock range are the least over the points, the phase
    budget and the imbalance the greatest, and the k error is the signed
    figure of greatest magnitude. sigma_rel is that of the point of
    greatest phase budget.
    """
    order = sorted(points)

    # A point without oscillation voids the tuned band and the quadrature
    # figures, because the band and the worst case need every VTUNE.
    every = all(points[vt]["swing_v"] > 0 for vt in order)
    f_low, f_high = points[order[0]].get("f_low_ghz"), points[order[-1]].get("f_high_ghz")
    ranges = [points[vt].get("range_mhz") for vt in order]
    out = {
        "f_low_ghz": f_low,
        "f_high_ghz": f_high,
        "range_tuned_ghz": max(f_high - f_low, 0.0) if every and None not in (f_low, f_high) else None,
        "range_fixed_mhz": min(ranges) if None not in ranges else None,
        "swing_v": min(points[vt]["swing_v"] for vt in order),
        "phase_k_deg": None,
        "phase_budget_deg": None,
        "imbalance_3sigma_db": None,
        "sigma_rel": {},
    }
    full = [vt for vt in order if "phase_mc_sigma_deg" in points[vt]]
    if full:
        worst = max(full, key=lambda vt: phase_budget(points[vt]))
        out["sigma_rel"] = (sigmas or {}).get(worst, {})
    if every and len(full) == len(order):
        out["phase_k_deg"] = points[max(order, key=lambda vt: abs(points[vt]["phase_k_deg"]))]["phase_k_deg"]
        out["phase_budget_deg"] = phase_budget(points[worst])
        out["imbalance_3sigma_db"] = 3 * max(points[vt]["imbalance_mc_sigma_db"] for vt in order)
    return out


def predict(d: Design, opt: Options | None = None, names: tuple[str, ...] | None = None,
            limits: Path = LIMITS) -> dict:
    """Every corner of the specification, or the named ones."""
    opt = opt or Options()
    names = names or tuple(corners(limits))
    return {"sizing": d.source, "theta_deg": opt.theta_deg, "k_iq": opt.k_iq,
            "c_neutral_ff": opt.c_neutral_f * 1e15, "varactor_model": opt.var_model,
            "corners": {n: predict_corner(d, n, opt, limits) for n in names}}


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def _fmt(value, spec: str) -> str:
    return "-" if value is None else format(value, spec)


ROWS = [
    ("varactor C model; Q model per VTUNE", "", lambda c: c["varactor_c_model"] + "; " + " / ".join(
        c["vtune"][v]["varactor_q_model"] for v in ("0", "0.6", "1.2"))),
    ("f0 at VTUNE 0 / 0.6 / 1.2 V", "GHz", lambda c: " / ".join(_fmt(c["vtune"][v]["f0_ghz"], ".3f") for v in ("0", "0.6", "1.2"))),
    ("KVCO at 0.6 V", "GHz/V", lambda c: _fmt(c["kvco_ghz_v"], ".3f")),
    ("power", "mW", lambda c: _fmt(c["power_mw"], ".3f")),
    ("swing at VTUNE 0 / 0.6 / 1.2 V", "V", lambda c: " / ".join(_fmt(c["vtune"][v]["swing_v"], ".3f") for v in ("0", "0.6", "1.2"))),
    ("margin, Q lagging (designed)", "", lambda c: " / ".join(_fmt(c["vtune"][v]["margin"], ".3f") for v in ("0", "0.6", "1.2"))),
    ("margin, Q leading (other)", "", lambda c: " / ".join(_fmt(c["vtune"][v]["margin_other"], ".3f") for v in ("0", "0.6", "1.2"))),
    ("f_low at VTUNE 0 V (input)", "GHz", lambda c: _fmt(c["f_low_ghz"], ".3f")),
    ("f_high at VTUNE 1.2 V (input)", "GHz", lambda c: _fmt(c["f_high_ghz"], ".3f")),
    ("tuned lock range", "GHz", lambda c: _fmt(c["range_tuned_ghz"], ".3f")),
    ("least fixed-VTUNE lock range", "MHz", lambda c: _fmt(c["range_fixed_mhz"], ".0f")),
    ("4 f0 channel current, 0.6 V", "mA", lambda c: _fmt(c["vtune"]["0.6"].get("i4_ma"), ".2f")),
    ("phase error from tank k", "deg", lambda c: _fmt(c["phase_k_deg"], ".3f")),
    ("phase error budget, |k| + 3 sigma", "deg", lambda c: _fmt(c["phase_budget_deg"], ".3f")),
    ("I/Q imbalance, 3 sigma", "dB", lambda c: _fmt(c["imbalance_3sigma_db"], ".3f")),
]


def table(result: dict) -> str:
    names = list(result["corners"])
    head = f"{'figure':<36} {'unit':<6}" + "".join(f" {n:>26}" for n in names)
    lines = [f"predicted figures of {result['sizing']} (theta {result['theta_deg']:g} deg, "
             f"tank k {result['k_iq']:g}, neutralising C {result['c_neutral_ff']:g} fF, "
             f"varactor model {result['varactor_model']})", head, "-" * len(head)]
    for label, unit, get in ROWS:
        lines.append(f"{label:<36} {unit:<6}" + "".join(f" {get(result['corners'][n]):>26}" for n in names))
    return "\n".join(lines)


def _jsonable(value):
    if isinstance(value, dict):
        return {k: _jsonable(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_jsonable(v) for v in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, np.bool_):
        return bool(value)
    return value


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dapsize predict", description="Predicted figures of one sizing at each corner")
    ap.add_argument("--sizing", type=Path, default=SIZING, help="ilfd_core sizing file")
    ap.add_argument("--corner", action="append", help="one corner (repeat for more); default every corner")
    ap.add_argument("--theta-deg", type=float, default=0.0, help="lag added in the coupling path, deg")
    ap.add_argument("--k-iq", type=float, default=0.0, help="differential I-Q coupling of the tanks")
    ap.add_argument("--c-neutral-ff", type=float, default=0.0,
                    help="neutralising C between same-sign outputs, fF (negative: IP-QM)")
    ap.add_argument("--varactor-model", choices=VAR_MODELS, default="worse",
                    help="varactor model: the worse of the two (default), or one alone")
    ap.add_argument("--json", action="store_true", help="print JSON instead of the table")
    args = ap.parse_args(argv)
    opt = Options(args.theta_deg, args.k_iq, args.c_neutral_ff * 1e-15, var_model=args.varactor_model)
    try:
        start = time.perf_counter()
        result = predict(design(args.sizing), opt, tuple(args.corner) if args.corner else None)
        seconds = time.perf_counter() - start
    except (PredictError, gmid.GmidError, startup.StartupError, lockrange.LockRangeError,
            quadrature.QuadratureError, spiral.SpiralError) as err:
        print(f"dapsize predict: {err}", file=sys.stderr)
        return 2
    if args.json:
        print(json.dumps(_jsonable(result), indent=1))
    else:
        print(table(result))
        print(f"prediction seconds = {seconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
