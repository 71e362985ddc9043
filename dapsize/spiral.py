# ----------------------------------------------------------------------
# spiral.py  Stated model of the kit's spiral inductors
# ----------------------------------------------------------------------
"""Python twin of models/spiral.lib, for inductor2 and inductor3.

Sources:
    pi model, skin layer   Physical Modeling of Spiral Inductors on Silicon, Sec. II
    modified Wheeler       Simple Accurate Expressions for Planar Spiral Inductances, Sec. II
    leads, after Grover    Design of Planar Rectangular Microelectronic Inductors, Sec. II
    process numbers        SG13G2 Process Specification, Sec. 1.1, 2.13, 2.14, 2.16
    geometry               the kit's PCell code of inductor2 and inductor3

The process numbers and stated assumptions are read from the .param lines
of models/spiral.lib, so the two twins share one source. The corner values
spiral_rsh and spiral_cscale come from the corners of the locked
specification.
"""

from __future__ import annotations

import cmath
import functools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .spice import spice_number

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "models" / "spiral.lib"
LIMITS = ROOT / "signoff" / "ilfd.limits.toml"

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878e-12
KINDS = ("inductor2", "inductor3")

# PCell limits (Wmin, Smin, minNr_t of the kit's inductors code)
W_MIN_UM = 2.0
S_MIN_UM = 2.1
NR_MIN = {"inductor2": 1, "inductor3": 2}


class SpiralError(ValueError):
    """A spiral geometry, model file or corner that cannot be used."""


# ----------------------------------------------------------------------
# Process numbers from the SPICE twin
# ----------------------------------------------------------------------

_PARAM = re.compile(r"^\.param\s+(spiral_\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def _number(text: str, where: str) -> float:
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        body = text[1:-1]
        if not re.fullmatch(r"[0-9.eE+\-*/ ()]+", body):
            raise SpiralError(f"{where}: expression '{text}' is not plain arithmetic")
        try:
            return float(eval(body, {"__builtins__": {}}, {}))
        except (SyntaxError, ZeroDivisionError, TypeError):
            raise SpiralError(f"{where}: expression '{text}' cannot be evaluated") from None
    try:
        return spice_number(text)
    except ValueError:
        raise SpiralError(f"{where}: '{text}' is not a number") from None


_PROCESS: dict = {}


def process(lib: Path = LIB) -> dict[str, float]:
    """The spiral_* parameters that models/spiral.lib sets at top level, read once per file version."""
    try:
        st = Path(lib).stat()
    except OSError as err:
        raise SpiralError(f"{lib}: cannot read the spiral model ({err.strerror})") from None
    key = (str(lib), st.st_mtime_ns, st.st_size)
    if key not in _PROCESS:
        _PROCESS[key] = _read_process(lib)
    return dict(_PROCESS[key])


def _read_process(lib: Path) -> dict[str, float]:
    try:
        lines = Path(lib).read_text().splitlines()
    except OSError as err:
        raise SpiralError(f"{lib}: cannot read the spiral model ({err.strerror})") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if line.lower().startswith(".subckt"):
            break
        match = _PARAM.match(line.strip())
        if match:
            found[match.group(1).lower()] = _number(match.group(2), f"{lib}:{number}")
    wanted = ("spiral_t_tm2", "spiral_t_tm1", "spiral_t_ox", "spiral_eps_ox", "spiral_eps_si",
              "spiral_rho_sub", "spiral_tm1_ratio", "spiral_r_tv2", "spiral_f_skin", "spiral_h_sub",
              "spiral_ktap2", "spiral_ktap_turn", "spiral_t_ox1")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SpiralError(f"{lib}: no top-level .param for {', '.join(missing)}")
    return found


def specification(limits: Path = LIMITS) -> dict:
    """The locked specification, as read."""
    try:
        return tomllib.loads(Path(limits).read_text())
    except OSError as err:
        raise SpiralError(f"{limits}: cannot read the specification ({err.strerror})") from None
    except tomllib.TOMLDecodeError as err:
        raise SpiralError(f"{limits}: not valid TOML ({err})") from None


def corner_tables(limits: Path = LIMITS) -> list[dict]:
    """The [[corner]] tables of the locked specification, as read."""
    return specification(limits).get("corner", [])


def corners(limits: Path = LIMITS) -> dict[str, dict[str, float]]:
    """spiral_rsh and spiral_cscale of each corner of the locked specification."""
    out = {}
    for corner in corner_tables(limits):
        name = corner.get("name")
        if not isinstance(name, str) or not name:
            raise SpiralError(f"{limits}: a [[corner]] table has no name")
        params = corner.get("params", {})
        missing = [key for key in ("spiral_rsh", "spiral_cscale") if key not in params]
        if missing:
            raise SpiralError(f"{limits}: corner '{name}' sets no {' or '.join(missing)}")
        out[name] = {}
        for key in ("spiral_rsh", "spiral_cscale"):
            value = params[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SpiralError(f"{limits}: corner '{name}' has {key} {value!r}, not a positive number")
            out[name][key] = float(value)
    if not out:
        raise SpiralError(f"{limits}: no [[corner]] table")
    return out


# ----------------------------------------------------------------------
# PCell geometry
# ----------------------------------------------------------------------

def _fix(x: float, grid: float = 0.005) -> float:
    """The kit's GridFix: down to the grid."""
    return math.floor(x / grid + 0.001) * grid


def d_min_um(w_um: float, s_um: float, nr_r: int) -> float:
    """Least inner diameter of the PCell (inductor_minD)."""
    var = 1 + math.sqrt(2)
    if nr_r == 1:
        return _fix((s_um + 2 * w_um) * var / 2 + 0.02) * 2
    cross = _fix(w_um / math.sqrt(2) + s_um / 2) + _fix(s_um * 0.4143)
    if nr_r == 2:
        return _fix((cross + 0.02 + w_um) * 2 * var + 0.01)
    return _fix((cross * 2 + 2 * s_um + 4 * w_um) * var)


def _lead_loop_h(length_um: float, width_um: float, thick_um: float, sep_um: float) -> float:
    """Loop inductance 2 (Lself - M) of two parallel leads (Grover)."""
    l = length_um * 1e-6
    wt = width_um + thick_um
    lself = MU0 * l / (2 * math.pi) * (math.log(2 * length_um / wt) + 0.5 + 0.2235 * wt / length_um)
    q = length_um / sep_um
    lmut = MU0 * l / (2 * math.pi) * (math.log(q + math.sqrt(1 + q * q)) - math.sqrt(1 + 1 / (q * q)) + 1 / q)
    return 2 * (lself - lmut)


@dataclass(frozen=True)
class Spiral:
    """One kit spiral: kind inductor2 or inductor3, w, s, d in um, nr_r turns."""

    kind: str
    w_um: float
    s_um: float
    d_um: float
    nr_r: int

    def __post_init__(self):
        if self.kind not in KINDS:
            raise SpiralError(f"spiral kind '{self.kind}' is not one of {', '.join(KINDS)}")
        if not isinstance(self.nr_r, int) or isinstance(self.nr_r, bool):
            raise SpiralError(f"{self.kind}: nr_r must be an integer, not {self.nr_r!r}")
        if self.nr_r < NR_MIN[self.kind]:
            raise SpiralError(f"{self.kind}: nr_r={self.nr_r} is below the PCell's minimum {NR_MIN[self.kind]}")
        if self.kind == "inductor3" and self.nr_r % 2:
            raise SpiralError(f"inductor3: nr_r={self.nr_r} is odd, and the kit's PCell then draws "
                              "crossings that end open; use an even nr_r")
        if self.w_um < W_MIN_UM - 1e-9 or self.s_um < S_MIN_UM - 1e-9:
            raise SpiralError(f"{self.kind}: w={self.w_um}u s={self.s_um}u is below the PCell's "
                              f"minimum w={W_MIN_UM}u s={S_MIN_UM}u")
        dmin = d_min_um(self.w_um, self.s_um, self.nr_r)
        # Off 10 nm, d (or the minimum that replaces it) puts vertices off the 5 nm grid
        for name, value, step in (("w", self.w_um, 0.01), ("s", self.s_um, 0.005), ("d", self.d_um, 0.01)):
            if abs(value / step - round(value / step)) > 1e-6:
                raise SpiralError(f"{self.kind}: {name}={value}u is not a multiple of {step * 1000:g} nm, "
                                  "which the PCell would round down")
        if self.d_um < dmin - 1e-9:
            raise SpiralError(f"{self.kind}: d={self.d_um}u is below the PCell's minimum inner diameter "
                              f"{dmin:.3f}u for w={self.w_um}u s={self.s_um}u nr_r={self.nr_r}")

    # --- geometry, um ---------------------------------------------------
    @property
    def d_out_um(self) -> float:
        w, s, n = self.w_um, self.s_um, self.nr_r
        return self.d_um + 2 * n * w + 2 * (n - 1) * s + 0.02 * (n - 1)

    @property
    def _xvia(self) -> float:
        return _fix(self.w_um / math.sqrt(2) + self.s_um / 2) + _fix(self.s_um * 0.4143) + 0.02

    @property
    def lead_um(self) -> float:
        """Length of one outer lead."""
        return 30 + (self.nr_r - 1) * (self.w_um + self.s_um) + self.w_um / 2

    @property
    def lead_sep_um(self) -> float:
        """Centre-to-centre spacing of the two outer leads."""
        w, s, n = self.w_um, self.s_um, self.nr_r
        if self.kind == "inductor3":
            return 2 * (w + s) if n == 2 else 2 * (self._xvia + w / 2 + s + w)
        return w + s if n <= 2 else 2 * (self._xvia + w / 2 + s + w)

    @property
    def turns_um(self) -> float:
        """Centreline length of all turns."""
        w, s, n = self.w_um, self.s_um, self.nr_r
        return 8 * math.tan(math.pi / 8) * (n * (self.d_um + w) + n * (n - 1) * (w + s))

    @property
    def crossings(self) -> int:
        """TopMetal1 underpasses between turns."""
        n = self.nr_r
        if self.kind == "inductor3":
            return (n + 1) // 2 + (n - 1) // 2
        return n - 1

    @property
    def cross_um(self) -> float:
        return self.crossings * (math.sqrt(2) * (self.w_um + self.s_um) + self.w_um)

    @property
    def via_arrays(self) -> int:
        """TopVia2 arrays: one at each lead and at both ends of each underpass."""
        return 0 if self.nr_r == 1 else 2 + 2 * self.crossings

    @property
    def vias_per_array(self) -> int:
        nv = round((self.w_um + 0.06) / 1.96 - 0.5)
        return max(nv, 1) ** 2

    @property
    def tap_um(self) -> float:
        """Centre-tap lead of inductor3, TopMetal2."""
        return 30.0 if self.kind == "inductor3" else 0.0

    # --- elements -------------------------------------------------------
    def l_turns_h(self) -> float:
        """Modified Wheeler for an octagon, K1 = 2.25, K2 = 3.55."""
        d_avg = 0.5 * (self.d_out_um + self.d_um) * 1e-6
        fill = (self.d_out_um - self.d_um) / (self.d_out_um + self.d_um)
        return 2.25 * MU0 * self.nr_r ** 2 * d_avg / (1 + 3.55 * fill)

    def l_leads_h(self, proc: dict | None = None) -> float:
        proc = proc or process()
        thick = (proc["spiral_t_tm2"] if self.nr_r == 1 else proc["spiral_t_tm1"]) * 1e6
        return _lead_loop_h(self.lead_um, self.w_um, thick, self.lead_sep_um)

    def l_h(self, proc: dict | None = None) -> float:
        """Series inductance between the outer terminals."""
        return self.l_turns_h() + self.l_leads_h(proc)

    def skin_factor(self, thick_m: float, rsh: float, f_hz: float) -> float:
        """x / (1 - exp(-x)), x = t / (2 delta): a skin layer on both broad faces."""
        delta = math.sqrt(rsh * thick_m / (math.pi * f_hz * MU0))
        x = thick_m / (2 * delta)
        return x / (1 - math.exp(-x))

    def r_ohm(self, rsh: float, f_skin_hz: float | None = None, proc: dict | None = None) -> float:
        """Series resistance between the outer terminals, the skin factor taken at f_skin_hz."""
        proc = proc or process()
        f = f_skin_hz or proc["spiral_f_skin"]
        rsh1 = rsh * proc["spiral_tm1_ratio"]
        k2 = self.skin_factor(proc["spiral_t_tm2"], rsh, f)
        k1 = self.skin_factor(proc["spiral_t_tm1"], rsh1, f)
        turns = k2 * rsh * self.turns_um / self.w_um
        if self.kind == "inductor2" and self.nr_r == 1:
            leads = k2 * rsh * 2 * self.lead_um / self.w_um
        else:
            leads = k1 * rsh1 * (2 * self.lead_um + self.cross_um) / self.w_um
        vias = self.via_arrays * proc["spiral_r_tv2"] / self.vias_per_array
        return turns + leads + vias

    def r_tap_ohm(self, rsh: float, f_skin_hz: float | None = None, proc: dict | None = None) -> float:
        proc = proc or process()
        f = f_skin_hz or proc["spiral_f_skin"]
        return self.skin_factor(proc["spiral_t_tm2"], rsh, f) * rsh * self.tap_um / self.w_um

    def l_tap_h(self) -> float:
        """Partial self inductance of the centre-tap lead (Grover, straight bar)."""
        if not self.tap_um:
            return 0.0
        proc = process()
        l, wt = self.tap_um, self.w_um + proc["spiral_t_tm2"] * 1e6
        return MU0 * l * 1e-6 / (2 * math.pi) * (math.log(2 * l / wt) + 0.5 + 0.2235 * wt / l)

    def _fringe_per_m(self, thick_m: float, height_m: float, proc: dict) -> float:
        """Fringe C of one edge per metre, eps_ox 1.40 (t/h)^0.222 (Sakurai and Tamaru)."""
        return EPS0 * proc["spiral_eps_ox"] * 1.40 * (thick_m / height_m) ** 0.222

    def c_oxide_f(self, proc: dict | None = None) -> float:
        """Oxide C of the coil and its outer leads to substrate, both ends together, at cscale 1.

        Plates over the trace area of each layer, plus the fringe of each
        edge; an edge facing another trace of the spiral across a gap s keeps
        s / (s + h) of its fringe.
        """
        proc = proc or process()
        eox = EPS0 * proc["spiral_eps_ox"]
        h2, t2 = proc["spiral_t_ox"], proc["spiral_t_tm2"]
        h1 = proc["spiral_t_ox"] if self.nr_r == 1 else proc["spiral_t_ox1"]
        t1 = proc["spiral_t_tm2"] if self.nr_r == 1 else proc["spiral_t_tm1"]
        w = self.w_um * 1e-6
        plate = eox * w * (self.turns_um / h2 + 2 * self.lead_um / h1 + self.cross_um / proc["spiral_t_ox1"]) * 1e-6
        octagon = 8 * math.tan(math.pi / 8)
        n, s = self.nr_r, self.s_um
        rim = octagon * (self.d_um + self.d_out_um) * 1e-6
        gaps = 2 * octagon * (n - 1) * (self.d_um + n * self.w_um + (n - 1) * s) * 1e-6
        share_turns = s * 1e-6 / (s * 1e-6 + h2)
        gap_leads = (self.lead_sep_um - self.w_um) * 1e-6
        share_leads = gap_leads / (gap_leads + h1)
        fringe = (self._fringe_per_m(t2, h2, proc) * (rim + share_turns * gaps)
                  + self._fringe_per_m(t1, h1, proc) * 2 * self.lead_um * 1e-6 * (1 + share_leads))
        return plate + fringe

    def c_tap_f(self, proc: dict | None = None) -> float:
        """Oxide C of the centre-tap lead, a lone TopMetal2 line, at cscale 1."""
        if not self.tap_um:
            return 0.0
        proc = proc or process()
        h2, t2 = proc["spiral_t_ox"], proc["spiral_t_tm2"]
        length = self.tap_um * 1e-6
        return (EPS0 * proc["spiral_eps_ox"] * length * self.w_um * 1e-6 / h2
                + 2 * self._fringe_per_m(t2, h2, proc) * length)

    def cox_f(self, cscale: float, proc: dict | None = None) -> float:
        """Oxide C of the coil, both ends together (centre tap apart), at a corner's cscale."""
        return cscale * self.c_oxide_f(proc)

    def cox_tap_f(self, cscale: float, proc: dict | None = None) -> float:
        return cscale * self.c_tap_f(proc)

    def k_tap(self, proc: dict | None = None) -> float:
        """Coupling of the two halves of inductor3, a stated fit in nr_r."""
        if self.kind != "inductor3":
            return 0.0
        proc = proc or process()
        return proc["spiral_ktap2"] + proc["spiral_ktap_turn"] * (self.nr_r - 2)

    # --- network --------------------------------------------------------
    def _branch(self, c_oxide_f: float, cscale: float, f_hz: float, proc: dict) -> complex:
        """Impedance of one oxide and substrate branch to sub, below the plate of that oxide C."""
        w = 2 * math.pi * f_hz
        area_m2 = c_oxide_f * proc["spiral_t_ox"] / (EPS0 * proc["spiral_eps_ox"])
        cox = cscale * c_oxide_f
        csub = EPS0 * proc["spiral_eps_si"] * area_m2 / proc["spiral_h_sub"]
        rsub = proc["spiral_rho_sub"] * proc["spiral_h_sub"] / area_m2
        zsub = 1 / (1 / rsub + 1j * w * csub)
        return (1 / (1j * w * cox) if cox > 0 else complex(math.inf)) + zsub

    def elements(self, f_hz: float, rsh: float, cscale: float, f_skin_hz: float | None = None):
        """Series branches, their impedance matrix and the shunt branches to sub, as the SPICE twin.

        Nodes: inductor2 p, m; inductor3 la, lb, lc and the inner tap ct.
        Returns (branches [(node_a, node_b)], Z matrix of the branches, shunts {node: Y}).
        """
        import numpy as np

        proc = process()
        w = 2 * math.pi * f_hz
        c = _constants(self, rsh, f_skin_hz, tuple(sorted(proc.items())))
        if self.kind == "inductor2":
            branches = [("p", "m")]
            zb = np.array([[c["r_total"] + 1j * w * c["l_total"]]])
            shunts = {node: 1 / self._branch(c["half"], cscale, f_hz, proc) for node in ("p", "m")}
            return branches, zb, shunts
        k, l_half = c["k"], c["l_half"]
        branches = [("la", "ct"), ("lb", "ct"), ("ct", "lc")]
        zb = np.zeros((3, 3), complex)
        zb[0, 0] = zb[1, 1] = c["r_total"] / 2 + 1j * w * l_half
        zb[0, 1] = zb[1, 0] = -1j * w * k * l_half
        zb[2, 2] = c["r_tap"] + 1j * w * c["l_tap"]
        shunts = {"la": 1 / self._branch(c["half"], cscale, f_hz, proc),
                  "lb": 1 / self._branch(c["half"], cscale, f_hz, proc),
                  "lc": 1 / self._branch(c["tap"], cscale, f_hz, proc)}
        return branches, zb, shunts

    def voltages(self, f_hz: float, rsh: float, cscale: float, currents: dict, ground: tuple = (),
                 f_skin_hz: float | None = None) -> dict:
        """Node voltages for currents (A) driven into terminals, with ground and sub at 0 V."""
        import numpy as np

        branches, zb, shunts = self.elements(f_hz, rsh, cscale, f_skin_hz)
        nodes = sorted({n for b in branches for n in b})
        unknown = [n for n in nodes if n not in ground]
        index = {n: i for i, n in enumerate(unknown)}
        a = np.zeros((len(unknown), len(branches)))
        for j, (na, nb) in enumerate(branches):
            if na in index:
                a[index[na], j] += 1
            if nb in index:
                a[index[nb], j] -= 1
        y = a @ np.linalg.inv(zb) @ a.T
        for node, ysh in shunts.items():
            if node in index:
                y[index[node], index[node]] += ysh
        rhs = np.zeros(len(unknown), complex)
        for node, amps in currents.items():
            rhs[index[node]] += amps
        v = np.linalg.solve(y, rhs)
        return {n: complex(v[index[n]]) for n in unknown} | {n: 0j for n in ground}

    def tank_admittance(self, f_hz: float, rsh: float, cscale: float) -> complex:
        """Admittance at one output node in the differential mode, closed form.

        inductor2 (one per output, the other terminal on VDD): 1 / z_single.
        inductor3 (one per VCO, centre tap on VDD): 2 / z_diff, since the
        tap carries no differential current and each half is R/2 + j w L/2
        with its oxide branch.
        """
        proc = process()
        c = _constants(self, rsh, None, tuple(sorted(proc.items())))
        w = 2 * math.pi * f_hz
        shunt = 1 / self._branch(c["half"], cscale, f_hz, proc)
        if self.kind == "inductor2":
            return shunt + 1 / (c["r_total"] + 1j * w * c["l_total"])
        return shunt + 1 / (c["r_total"] / 2 + 1j * w * c["l_total"] / 2)

    def ports(self) -> tuple[str, str]:
        return ("p", "m") if self.kind == "inductor2" else ("la", "lb")

    def z_single(self, f_hz: float, rsh: float, cscale: float, f_skin_hz: float | None = None) -> complex:
        """Impedance at one outer terminal, the other and sub grounded."""
        a, b = self.ports()
        return self.voltages(f_hz, rsh, cscale, {a: 1.0}, (b,), f_skin_hz)[a]

    def z_diff(self, f_hz: float, rsh: float, cscale: float, f_skin_hz: float | None = None) -> complex:
        """Differential impedance between the outer terminals, sub grounded."""
        a, b = self.ports()
        v = self.voltages(f_hz, rsh, cscale, {a: 1.0, b: -1.0}, (), f_skin_hz)
        return v[a] - v[b]

    def z_common(self, f_hz: float, rsh: float, cscale: float, f_skin_hz: float | None = None) -> complex:
        """inductor3: both outer terminals tied, into the centre tap, which is grounded."""
        if self.kind != "inductor3":
            raise SpiralError(f"{self.kind} has no centre tap")
        v = self.voltages(f_hz, rsh, cscale, {"la": 0.5, "lb": 0.5}, ("lc",), f_skin_hz)
        return v["la"]

    def at(self, f_hz: float, rsh: float, cscale: float, f_skin_hz: float | None = None) -> dict:
        """L, R, Q and Rp at one outer terminal with the other grounded, and differentially."""
        w = 2 * math.pi * f_hz
        zse = self.z_single(f_hz, rsh, cscale, f_skin_hz)
        zd = self.z_diff(f_hz, rsh, cscale, f_skin_hz)
        return {
            "f_ghz": f_hz / 1e9,
            "l_ph": zse.imag / w * 1e12,
            "r_ohm": zse.real,
            "q": zse.imag / zse.real,
            "rp_ohm": abs(zse) ** 2 / zse.real,
            "ldiff_ph": zd.imag / w * 1e12,
            "rdiff_ohm": zd.real,
            "qdiff": zd.imag / zd.real,
            "rpdiff_ohm": abs(zd) ** 2 / zd.real,
        }

    def srf_hz(self, rsh: float, cscale: float, f_skin_hz: float | None = None) -> float:
        """Self-resonance at one outer terminal, the other grounded: Im(Zin) crosses zero."""
        def im(f):
            return self.z_single(f, rsh, cscale, f_skin_hz).imag

        low, high = 1e8, 1e8
        while im(high) > 0:
            low, high = high, high * 1.5
            if high > 1e13:
                raise SpiralError(f"{self}: no self-resonance below 10 THz")
        for _ in range(60):
            mid = math.sqrt(low * high)
            if im(mid) > 0:
                low = mid
            else:
                high = mid
        return math.sqrt(low * high)

    def on_grid(self, cache: Path | None = None) -> bool:
        """True if the kit's PCell draws this geometry with every vertex on the 5 nm grid."""
        from . import spiral_draw

        return spiral_draw.on_grid(self.kind, self.w_um, self.s_um, self.d_um, self.nr_r, cache=cache)

    def spice(self, name: str, nodes: str, cox: int = 1) -> str:
        """One instance line of the SPICE twin."""
        return (f"{name} {nodes} {self.kind} w={self.w_um:g}u s={self.s_um:g}u d={self.d_um:g}u "
                f"nr_r={self.nr_r} cox={cox}")


# ----------------------------------------------------------------------
# SPICE twin, one AC point
# ----------------------------------------------------------------------

@functools.lru_cache(maxsize=512)
def _constants(spiral: Spiral, rsh: float, f_skin_hz: float | None, proc_items: tuple) -> dict:
    """The frequency-independent elements of one spiral's network, computed once."""
    proc = dict(proc_items)
    l_total = spiral.l_h(proc)
    out = {"l_total": l_total, "r_total": spiral.r_ohm(rsh, f_skin_hz, proc), "half": spiral.c_oxide_f(proc) / 2}
    if spiral.kind == "inductor3":
        k = spiral.k_tap(proc)
        out.update(k=k, l_half=l_total / (2 * (1 + k)), r_tap=spiral.r_tap_ohm(rsh, f_skin_hz, proc),
                   l_tap=spiral.l_tap_h(), tap=spiral.c_tap_f(proc))
    return out


def spice_z(spiral: Spiral, f_hz: float, params: dict, mode: str, work: Path, lib: Path = LIB) -> complex:
    """Impedance from an ngspice AC run of the SPICE twin at one frequency.

    mode: "single" (one outer terminal, the other grounded), "diff" or
    "common" (inductor3, outer terminals into the grounded centre tap), as
    z_single, z_diff and z_common. params holds the deck's .param values,
    spiral_rsh and spiral_cscale among them, and each one is written.
    """
    import shutil
    import subprocess

    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiralError("ngspice is not on PATH (needed for the SPICE twin)")
    a, b = spiral.ports()
    if spiral.kind == "inductor2":
        pins = {"p": "a", "m": "b"}
        node = {"single": "a 0 0", "diff": "a b 0"}
    else:
        pins = {"la": "a", "lb": "b"}
        node = {"single": "a nc 0 0", "diff": "a nc b 0", "common": "a 0 a 0"}
    if mode not in node:
        raise SpiralError(f"{spiral.kind}: no AC mode '{mode}' (known: {', '.join(node)})")
    sources = {"single": "I1 0 a dc 0 ac 1",
               "diff": "I1 0 a dc 0 ac 1\nI2 b 0 dc 0 ac 1",
               "common": "I1 0 a dc 0 ac 1"}[mode]
    probe = "v(a) - v(b)" if mode == "diff" else "v(a)"
    param_lines = "\n".join(f".param {key}={value:.9g}" for key, value in params.items())
    deck = f"""spiral twin ac
.include {Path(lib).resolve()}
{param_lines}
X1 {node[mode]} {spiral.kind} w={spiral.w_um:g}u s={spiral.s_um:g}u d={spiral.d_um:g}u nr_r={spiral.nr_r} cox=1
{sources}
.control
ac lin 1 {f_hz:.9g} {f_hz:.9g}
let z = {probe}
let zre = real(z)
let zim = imag(z)
print zre
print zim
.endc
.end
"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "spiral_ac.sp").write_text(deck)
    try:
        done = subprocess.run([exe, "-b", "spiral_ac.sp"], cwd=work, capture_output=True, text=True,
                              timeout=120, env={**__import__("os").environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SpiralError(f"ngspice took over 120 s on {work / 'spiral_ac.sp'}") from None
    log = done.stdout + done.stderr
    (work / "spiral_ac.log").write_text(log)
    values = dict(re.findall(r"^(zre|zim) = (\S+)$", log, re.MULTILINE))
    if done.returncode != 0 or len(values) != 2 or re.search(r"^Error|error:", log, re.MULTILINE):
        first = next((line for line in log.splitlines() if "rror" in line or "Undefined parameter" in line),
                     log.strip()[-200:])
        raise SpiralError(f"ngspice failed on {work / 'spiral_ac.sp'}: {first.strip()}")
    try:
        return complex(float(values["zre"]), float(values["zim"]))
    except ValueError:
        raise SpiralError(f"{work / 'spiral_ac.log'}: unparsed impedance {values}") from None


# ----------------------------------------------------------------------
# Report and plot
# ----------------------------------------------------------------------

def report(spiral: Spiral, f_hz: float, limits: Path = LIMITS) -> str:
    """L, R, Q, Rp and self-resonance of one geometry at each corner."""
    head = (f"{'corner':<7} {'L/pH':>8} {'R/ohm':>7} {'Q':>6} {'Rp/ohm':>8} "
            f"{'Ldiff/pH':>9} {'Qdiff':>6} {'Rpdiff/ohm':>10} {'SRF/GHz':>8} {'Cox/fF':>7}")
    rows = [f"{spiral.spice('X1', ' '.join(spiral.ports()))} at {f_hz / 1e9:g} GHz", head, "-" * len(head)]
    for name, params in corners(limits).items():
        rsh, cscale = params["spiral_rsh"], params["spiral_cscale"]
        at = spiral.at(f_hz, rsh, cscale)
        rows.append(f"{name:<7} {at['l_ph']:8.1f} {at['r_ohm']:7.3f} {at['q']:6.2f} {at['rp_ohm']:8.1f} "
                    f"{at['ldiff_ph']:9.1f} {at['qdiff']:6.2f} {at['rpdiff_ohm']:10.1f} "
                    f"{spiral.srf_hz(rsh, cscale) / 1e9:8.1f} {spiral.cox_f(cscale) * 1e15:7.2f}")
    proc = process()
    rows.append(f"d_out {spiral.d_out_um:.2f} um, L turns {spiral.l_turns_h() * 1e12:.1f} pH, "
                f"L leads {spiral.l_leads_h(proc) * 1e12:.1f} pH, skin factor at "
                f"{proc['spiral_f_skin'] / 1e9:g} GHz")
    return "\n".join(rows)


def plot(spiral: Spiral, out: Path, limits: Path = LIMITS, f_ghz=(1.0, 40.0)) -> Path:
    """Write L and Q against frequency at each corner to out (PNG)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    freqs = np.geomspace(f_ghz[0], f_ghz[1], 120) * 1e9
    fig, (ax_l, ax_q) = plt.subplots(1, 2, figsize=(10, 4))
    for (name, params), colour in zip(corners(limits).items(), ("k", "tab:blue", "tab:red")):
        rsh, cscale = params["spiral_rsh"], params["spiral_cscale"]
        fixed = [spiral.at(f, rsh, cscale) for f in freqs]
        moving = [spiral.at(f, rsh, cscale, f_skin_hz=f) for f in freqs]
        ax_l.plot(freqs / 1e9, [a["l_ph"] for a in fixed], colour, label=name)
        ax_q.plot(freqs / 1e9, [a["q"] for a in fixed], colour, label=f"{name}, skin at 11.25 GHz (SPICE twin)")
        ax_q.plot(freqs / 1e9, [a["q"] for a in moving], colour, linestyle="--", label=f"{name}, skin at each f")
    for ax, label in ((ax_l, "L at one terminal / pH"), (ax_q, "Q at one terminal")):
        ax.set_xscale("log")
        ax.set_xlabel("frequency / GHz")
        ax.set_ylabel(label)
        ax.grid(True, which="both", alpha=0.3)
    ax_l.set_ylim(bottom=0)
    ax_q.set_ylim(bottom=0)
    ax_l.legend(fontsize=8)
    ax_q.legend(fontsize=7)
    fig.suptitle(f"{spiral.kind} w={spiral.w_um:g}u s={spiral.s_um:g}u d={spiral.d_um:g}u nr_r={spiral.nr_r}, "
                 "stated model, other terminal grounded", fontsize=10)
    fig.text(0.01, 0.01, "generated by dapsize spiral --plot (dapsize/spiral.py)", fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 0.95))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out
