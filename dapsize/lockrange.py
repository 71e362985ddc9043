# ----------------------------------------------------------------------
# lockrange.py  Superharmonic lock range of the divide-by-4 QVCO
# ----------------------------------------------------------------------
"""Lock range of the QVCO injected at 4 f0 on node A.

Switching pair. A pair with tail current i_t(t) steers the differential
current i_t s(v) into its tank, s being the pair's steering function of
its differential gate voltage v. For a square-law pair with the balanced
overdrive Vov = 2 / (gm/ID),

    s(x) = (x / 2) sqrt(4 - x^2)  for |x| < sqrt(2),  sign(x) beyond,  x = v / Vov,

so the pair's small-signal transconductance is that of one device, gm.
With v = A cos(wt), s = sum of c_n cos(n wt) over odd n, and c1 is the
pair's describing function (pair_c1).

Eight devices. The core and coupling devices share I_tail through node A
(steering8). Each carries its DC share times its own law against its
gate step, and node A moves so that the currents add up to I_tail at every
instant. The fundamental of the I tank's differential current sets the
free-running swing and the tank's phase (Curve).

Injection. Node A's current at 4 f0 modulates the channel current,
I_tail (1 + (i4 / I_tail) cos(4 wt + psi)), clipped where a channel
current would reverse. The switching turns the I tank's current by an
angle that depends on psi (injected_angles).

Lock range. The oscillator stays locked while some psi gives the turn
that the tank's phase needs, so the edges are where the tank's phase is
its free-running value plus the largest turn either way (edges). This is
the wide-injection form of Adler's equation (*A Study of Injection Locking
and Pulling in Oscillators*, Section III: for a circle of injected current
of radius r the largest turn is asin r, so the half-width is
w0 / (2 Q) r / sqrt(1 - r^2)), applied to superharmonic injection as
*Superharmonic Injection-Locked Frequency Dividers*, Section III, does.
The edges are found on the node's own admittance, so the off-resonance
operation of the QVCO (tank phase atan(m)) and its Q penalty are included.

Match. 0 dBm available behind 50 ohm drives RFIN through the L5/C1 match
into node A: series (C1 then L5 in series into node A) or an L-section
(L5 shunt at RFIN to VSS, C1 in series into node A). The small-signal run
gives node A's voltage V_A (inject). The channels' current at 4 f0 is
their large-signal answer to V_A (channel_current), which saturates as
they cut off, and it is capped at INJECTION_CAP times I_tail (capped).
"""

from __future__ import annotations

import cmath
import math
from dataclasses import dataclass
from typing import Callable

import numpy as np

# Bound of the 4 f0 channel current, in units of I_tail. A channel current
# that never reverses has a 4 f0 part of at most twice its mean, so the
# large-signal channel current stays under it and only a small-signal
# current can reach it.
INJECTION_CAP = 2.0

# Source: 0 dBm available behind 50 ohm
R_SOURCE_OHM = 50.0
P_AVAILABLE_W = 1e-3

# Samples of one period for the steering harmonics
SAMPLES = 256

# Bisection steps of an edge
STEPS = 40

MATCH_FORMS = ("series", "lsection")


class LockRangeError(ValueError):
    """An injection, a match or an edge that cannot be computed."""


# ----------------------------------------------------------------------
# Switching pair
# ----------------------------------------------------------------------

def steering(x):
    """Square-law pair's differential current over its tail current, x = v / Vov."""
    x = np.asarray(x, dtype=float)
    inner = np.abs(x) < math.sqrt(2)
    out = np.sign(x)
    out[inner] = x[inner] / 2 * np.sqrt(4 - x[inner] ** 2)
    return out


_THETA = 2 * math.pi * np.arange(SAMPLES) / SAMPLES


def harmonics(a_over_vov: float) -> dict[int, float]:
    """c1, c3 and c5 of s(a cos(wt)) for a drive amplitude a in units of Vov."""
    if not (a_over_vov > 0 and math.isfinite(a_over_vov)):
        raise LockRangeError(f"drive amplitude {a_over_vov!r} Vov must be positive")
    s = steering(a_over_vov * np.cos(_THETA))
    return {n: float(2 * np.mean(s * np.cos(n * _THETA))) for n in (1, 3, 5)}


# Drives of the c1 table, 40 per decade from 1e-4 to 1e3
_PAIR_LOG_X0, _PAIR_LOG_STEP, _PAIR_POINTS = math.log(1e-4), math.log(10) / 40, 281
_PAIR_LOG_C1: list[float] = []


def pair_c1(x: float) -> float:
    """c1 of s(x cos(wt)), interpolated in its logarithm on a table of the drive x = a / Vov."""
    if not _PAIR_LOG_C1:
        _PAIR_LOG_C1.extend(math.log(harmonics(math.exp(_PAIR_LOG_X0 + k * _PAIR_LOG_STEP))[1])
                            for k in range(_PAIR_POINTS))
    if x <= 1e-4:
        return float(x)
    pos = (math.log(x) - _PAIR_LOG_X0) / _PAIR_LOG_STEP
    if pos >= _PAIR_POINTS - 1:
        return 4 / math.pi
    k = int(pos)
    return math.exp(_PAIR_LOG_C1[k] + (pos - k) * (_PAIR_LOG_C1[k + 1] - _PAIR_LOG_C1[k]))


# ----------------------------------------------------------------------
# Eight devices on node A
# ----------------------------------------------------------------------

# Drain, gate and kind of M1..M8; gates and drains are IP, IM, QP, QM
DEVICES = (
    ("IP", "IM", "core"), ("IM", "IP", "core"), ("QP", "QM", "core"), ("QM", "QP", "core"),
    ("IP", "QP", "coupling"), ("IM", "QM", "coupling"), ("QP", "IM", "coupling"), ("QM", "IP", "coupling"),
)
SHARE_STEPS = 60
STEERING_SAMPLES = 64
_THETA8 = 2 * math.pi * np.arange(STEERING_SAMPLES) / STEERING_SAMPLES


@dataclass(frozen=True)
class Law:
    """A device's drain current over its DC current against its VGS step, on an even grid."""
    dv_v: np.ndarray
    current: np.ndarray
    gm_per_v: np.ndarray

    def __post_init__(self):
        step = np.diff(self.dv_v)
        if self.dv_v.size < 2 or np.any(np.abs(step - step[0]) > 1e-9 * max(1.0, abs(step[0]))):
            raise LockRangeError("a device law needs an even grid of gate steps")

    def at(self, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Current and gm at gate steps x, linear between nodes, zero below the grid."""
        x0 = self.dv_v[0]
        if np.any(x > self.dv_v[-1]):
            raise LockRangeError(f"a gate step of {float(np.max(x)):.3g} V is past the device law's "
                                 f"{self.dv_v[-1]:.3g} V")
        below = x < x0
        i = np.interp(x, self.dv_v, self.current)
        g = np.interp(x, self.dv_v, self.gm_per_v)
        return np.where(below, 0.0, i), np.where(below, 0.0, g)


def steps(low_v: float, high_v: float, step_v: float) -> np.ndarray:
    """Gate steps from low to high on multiples of step, so that 0 is a node."""
    return np.arange(math.ceil(low_v / step_v), math.floor(high_v / step_v) + 1) * step_v


def square_law(vov_v: float, span_v: float = 2.0, step_v: float = 0.002) -> Law:
    """(1 + x / Vov)^2 while on, the square-law device of balanced overdrive Vov."""
    x = steps(-vov_v - step_v, span_v, step_v)
    on = np.clip(1 + x / vov_v, 0, None)
    return Law(x, on ** 2, 2 * on / vov_v)


def _gates(a_v: float, lag: float = 0.0) -> dict[str, np.ndarray]:
    """Gate voltages over one period, Q lagging I, differential amplitude a_v, delayed by lag."""
    half = a_v / 2
    theta = _THETA8 - lag
    return {"IP": half * np.cos(theta), "IM": -half * np.cos(theta),
            "QP": half * np.sin(theta), "QM": -half * np.sin(theta)}


def _source(v: np.ndarray, share: np.ndarray, law: Law, tail: np.ndarray) -> np.ndarray:
    """Node A's swing u(theta) where the device currents add up to the tail current.

    Newton's method from u = 0, each step kept inside the bracket that a
    bisection would hold.
    """
    low = np.full(v.shape[0], v.min() - 1.0)
    high = v.max(axis=1) - law.dv_v[0]
    u = np.zeros(v.shape[0])
    for _ in range(SHARE_STEPS):
        current, gm = law.at(v - u[:, None])
        excess = np.sum(share * current, axis=1) - tail
        slope = np.sum(share * gm, axis=1)
        low = np.where(excess > 0, u, low)
        high = np.where(excess > 0, high, u)
        if np.max(np.abs(excess)) < 1e-10:
            return u
        step = np.where(slope > 0, u + excess / np.where(slope > 0, slope, 1.0), 0.5 * (low + high))
        inside = (step > low) & (step < high)
        u = np.where(inside, step, 0.5 * (low + high))
    raise LockRangeError("node A's swing did not converge")


@dataclass(frozen=True)
class Steering:
    """Fundamental of the I tank's differential current and the 4 f0 conversion, per unit I_tail."""
    fundamental: complex
    p3: complex
    p5: complex

    @property
    def quadrature(self) -> float:
        """Largest injected current in quadrature per unit i4 / I_tail, over the oscillation current."""
        return abs(self.p3 - self.p5) / abs(self.fundamental)


def steering8(a_v: float, m_width: float, law: Law, lag_rad: float = 0.0,
              tail: np.ndarray | None = None) -> Steering:
    """The eight devices of qvco_core sharing I_tail through node A.

    Each device carries its DC share of I_tail (by width, m_width = W5 / W1)
    times law(v_g - u), and node A moves by u so that the currents add up
    to I_tail at every instant. The I tank's differential current is
    (i2 + i6) - (i1 + i5). A tail increment divides as the devices' gm at
    that instant, which gives the 4 f0 conversion. The coupling devices'
    gates see their drive lag_rad late (a phase shift in the coupling
    path). tail is the channel current over I_tail at each sample (1 when
    not injected). Note that square-law
    devices that all stay on hold node A still and convert nothing: the
    conversion comes from devices leaving square law or cutting off.
    """
    if not (a_v > 0 and math.isfinite(a_v)) or m_width < 0:
        raise LockRangeError(f"drive {a_v!r} V must be positive and width ratio {m_width!r} not negative")
    gates = {"core": _gates(a_v), "coupling": _gates(a_v, lag_rad)}
    weight = {"core": 1.0, "coupling": m_width}
    share = np.array([weight[k] for _, _, k in DEVICES]) / (4 * (1 + m_width))
    v = np.stack([gates[k][g] for _, g, k in DEVICES], axis=1)
    tail = np.ones(STEERING_SAMPLES) if tail is None else tail
    if tail.shape != (STEERING_SAMPLES,) or np.any(tail <= 0):
        raise LockRangeError("the channel current must be positive at every sample")
    u = _source(v, share, law, tail)
    current, gm = law.at(v - u[:, None])
    current, gm = share * current, share * gm
    sign = np.array([{"IP": -1, "IM": 1}.get(d, 0) for d, _, _ in DEVICES])
    delta = current @ sign
    split = (gm @ sign) / gm.sum(axis=1)
    phasor = np.exp(-1j * _THETA8)
    fundamental = complex(2 * np.mean(delta * phasor))
    p0 = complex(2 * np.mean(np.cos(4 * _THETA8) * split * phasor))
    p90 = complex(2 * np.mean(-np.sin(4 * _THETA8) * split * phasor))
    return Steering(fundamental, (p0 - 1j * p90) / 2, (p0 + 1j * p90) / 2)


# Drive amplitudes of the steering curve, V
CURVE_A_V = np.geomspace(1e-3, 1.5, 24)


@dataclass(frozen=True)
class Curve:
    """The I tank's fundamental current per unit I_tail against the differential swing."""
    m_width: float
    law: Law
    lag_rad: float
    a_v: np.ndarray
    fundamental: np.ndarray

    def swing(self, g_s: float, i_tail_a: float) -> float:
        """A where G A = Re(fundamental) I_tail; zero when the small-signal gain is 1 or less."""
        if g_s <= 0 or i_tail_a <= 0:
            raise LockRangeError(f"loss {g_s!r} S and tail current {i_tail_a!r} A must be positive")
        gain = self.fundamental.real * i_tail_a / (self.a_v * g_s)
        if gain[0] <= 1:
            return 0.0
        if gain[-1] >= 1:
            raise LockRangeError(f"the swing exceeds {self.a_v[-1]:g} V, past the steering curve")
        k = int(np.flatnonzero(gain < 1)[0])
        x0, x1 = math.log(self.a_v[k - 1]), math.log(self.a_v[k])
        y0, y1 = math.log(gain[k - 1]), math.log(gain[k])
        guess = math.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))
        # refinements on the exact steering
        for _ in range(2):
            exact = self.at(guess).fundamental.real * i_tail_a / (guess * g_s)
            slope = (y1 - y0) / (x1 - x0)
            guess = math.exp(math.log(guess) - math.log(exact) / slope)
        return guess

    def at(self, a_v: float) -> Steering:
        return steering8(a_v, self.m_width, self.law, self.lag_rad)

    def angle(self, a_v: float) -> float:
        """Phase of the I tank's current against its voltage at swing a_v (small-signal at 0)."""
        return cmath.phase(self.at(a_v).fundamental if a_v > 0 else self.fundamental[0])


# Injection phases sampled for the lock angles, and the least channel current kept
PSI_COUNT = 12
TAIL_FLOOR = 1e-3


def injected_angles(cur: Curve, a_v: float, ratio: float) -> tuple[float, float]:
    """Most negative and most positive turn of the I tank's current under injection, rad.

    The channels carry I_tail (1 + ratio cos(4 wt + psi)), clipped where it
    would fall below TAIL_FLOOR: a channel current cannot reverse, so the
    rest of the injected current goes into node A's capacitance. The turn
    is that of the fundamental against the free-running one, sampled over
    psi and refined by a parabola through the extreme samples.
    """
    if ratio < 0 or not math.isfinite(ratio):
        raise LockRangeError(f"injection ratio {ratio!r} must be a non-negative number")
    if ratio == 0:
        return 0.0, 0.0
    free = cur.at(a_v).fundamental
    psi = 2 * math.pi * np.arange(PSI_COUNT) / PSI_COUNT
    turn = np.array([cmath.phase(steering8(a_v, cur.m_width, cur.law, cur.lag_rad,
                                           np.maximum(1 + ratio * np.cos(4 * _THETA8 + p), TAIL_FLOOR))
                                 .fundamental / free) for p in psi])

    def extreme(values):
        k = int(np.argmax(values))
        y0, y1, y2 = values[k - 1], values[k], values[(k + 1) % values.size]
        bend = y0 - 2 * y1 + y2
        return y1 - (y2 - y0) ** 2 / (8 * bend) if bend < 0 else y1

    return -extreme(-turn), extreme(turn)


# Injection phases sampled for the channel current
CHANNEL_PSI_COUNT = 4


def channel_current(cur: Curve, a_v: float, v_a: float) -> float:
    """4 f0 channel current over I_tail with node A driven at amplitude v_a.

    At 4 f0 node A is mostly capacitive (480 fF against 50 mS in the first
    cut), so the match sets its voltage, and the eight devices answer with
    their own law: node A swings by v_a cos(4 wt + psi) about the level
    where their mean current is I_tail. The amplitude of their summed
    current at 4 f0 is taken, averaged over psi. It saturates as the
    channels cut off and tends to 2 I_tail, the 4 f0 part of narrow pulses,
    as the drive grows. Note that the law holds VDS and VSB at their bias,
    so node A's swing acts through VGS alone, and the body and drain terms
    (gmb + gds) that the devices add are left out.
    """
    if v_a < 0 or not math.isfinite(v_a):
        raise LockRangeError(f"node A amplitude {v_a!r} V must be a non-negative number")
    if v_a == 0:
        return 0.0
    gates = {"core": _gates(a_v), "coupling": _gates(a_v, cur.lag_rad)}
    weight = {"core": 1.0, "coupling": cur.m_width}
    share = np.array([weight[k] for _, _, k in DEVICES]) / (4 * (1 + cur.m_width))
    v = np.stack([gates[k][g] for _, g, k in DEVICES], axis=1)
    out = []
    for psi in 2 * math.pi * np.arange(CHANNEL_PSI_COUNT) / CHANNEL_PSI_COUNT:
        swing = v_a * np.cos(4 * _THETA8 + psi)
        low, high = v.min() - v_a - 1.0, v.max() + v_a - cur.law.dv_v[0]
        for _ in range(SHARE_STEPS):
            mid = 0.5 * (low + high)
            mean = np.mean(np.sum(share * cur.law.at(v - (mid + swing)[:, None])[0], axis=1))
            low, high = (mid, high) if mean > 1.0 else (low, mid)
        total = np.sum(share * cur.law.at(v - (0.5 * (low + high) + swing)[:, None])[0], axis=1)
        out.append(abs(2 * np.mean(total * np.exp(-4j * _THETA8))))
    return float(np.mean(out))


def curve(m_width: float, law: Law, lag_rad: float = 0.0) -> Curve:
    """Steering of the eight devices over CURVE_A_V, for one width ratio and device law."""
    a = CURVE_A_V[CURVE_A_V < 2 * (law.dv_v[-1] - 0.05)]
    return Curve(m_width, law, lag_rad, a, np.array([steering8(x, m_width, law, lag_rad).fundamental for x in a]))


# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Edges:
    """Output frequencies of one VTUNE, and the input edges at 4 times them."""
    f0_hz: float
    f_low_hz: float
    f_high_hz: float

    @property
    def in_low_hz(self) -> float:
        return 4 * self.f_low_hz

    @property
    def in_high_hz(self) -> float:
        return 4 * self.f_high_hz

    @property
    def range_hz(self) -> float:
        return self.in_high_hz - self.in_low_hz


def _solve(phase: Callable[[float], float], target: float, low: float, high: float) -> float:
    """f in (low, high) where phase(f) = target, phase rising with f."""
    if not (phase(low) < target < phase(high)):
        raise LockRangeError(f"the tank's phase does not reach {math.degrees(target):.3g} deg between "
                             f"{low / 1e9:.4g} and {high / 1e9:.4g} GHz")
    for _ in range(STEPS):
        mid = 0.5 * (low + high)
        if phase(mid) < target:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def edges(phase: Callable[[float], float], beta0: float, phi_max: float, f_hint_hz: float,
          band: float = 0.4, phi_low: float | None = None) -> Edges:
    """Free-running frequency and both lock edges at the output.

    phase(f) is the tank's phase, arg Y of one output node, rising with f;
    beta0 its free-running value, the angle of the pair currents' sum. The
    injection can turn the tank current by phi_max up and by phi_low down
    (phi_low = -phi_max unless given).
    """
    phi_low = -phi_max if phi_low is None else phi_low
    if not (0 <= phi_max < math.pi / 2 and -math.pi / 2 < phi_low <= 0):
        raise LockRangeError(f"lock angles {phi_low!r} and {phi_max!r} rad are outside -pi/2 to pi/2")
    low, high = f_hint_hz * (1 - band), f_hint_hz * (1 + band)
    lo_target = max(beta0 + phi_low, -math.pi / 2 + 1e-9)
    hi_target = min(beta0 + phi_max, math.pi / 2 - 1e-9)
    f0 = _solve(phase, beta0, low, high)
    f_low = _solve(phase, lo_target, low, f0) if phi_low < 0 else f0
    f_high = _solve(phase, hi_target, f0, high) if phi_max > 0 else f0
    return Edges(f0, f_low, f_high)


# ----------------------------------------------------------------------
# Injection through the match
# ----------------------------------------------------------------------

def v_open() -> float:
    """Open-circuit amplitude of P_AVAILABLE_W behind R_SOURCE_OHM, 0.6325 V at 1 mW."""
    return math.sqrt(8 * R_SOURCE_OHM * P_AVAILABLE_W)


@dataclass(frozen=True)
class Injection:
    i_in_a: complex
    v_a_v: complex
    i_channels_a: float
    z_in_ohm: complex


def inject(form: str, y_l5: np.ndarray, y_c1_s: complex, y_a_s: complex, g_channels_s: float) -> Injection:
    """Currents from 0 dBm available through the match into node A.

    y_l5 is L5's 2 x 2 admittance matrix (terminals p, m, substrate on
    VSS), y_c1_s C1's admittance, y_a_s node A's admittance and
    g_channels_s the part of it that is channel conductance.
    """
    if form not in MATCH_FORMS:
        raise LockRangeError(f"unknown match form '{form}' (known: {', '.join(MATCH_FORMS)})")
    y_l5 = np.asarray(y_l5, dtype=complex)
    if y_l5.shape != (2, 2):
        raise LockRangeError(f"L5 needs a 2 x 2 admittance matrix, found shape {y_l5.shape}")
    # nodes RFIN, A and, in the series form, NM between C1 and L5
    nodes = ["rfin", "a"] + (["nm"] if form == "series" else [])
    index = {n: i for i, n in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), complex)

    def stamp(a, b, value):
        ia, ib = index[a], index.get(b)
        y[ia, ia] += value
        if ib is not None:
            y[ib, ib] += value
            y[ia, ib] -= value
            y[ib, ia] -= value

    def stamp_two_port(a, b):
        ends = (a, b)
        for i, ni in enumerate(ends):
            for j, nj in enumerate(ends):
                if ni is not None and nj is not None:
                    y[index[ni], index[nj]] += y_l5[i, j]

    y[index["rfin"], index["rfin"]] += 1 / R_SOURCE_OHM
    y[index["a"], index["a"]] += y_a_s
    if form == "series":
        stamp("rfin", "nm", y_c1_s)
        stamp_two_port("nm", "a")
    else:
        stamp_two_port("rfin", None)
        stamp("rfin", "a", y_c1_s)
    rhs = np.zeros(len(nodes), complex)
    rhs[index["rfin"]] = v_open() / R_SOURCE_OHM
    v = np.linalg.solve(y, rhs)
    v_rf, v_a = v[index["rfin"]], v[index["a"]]
    i_in = (v_open() - v_rf) / R_SOURCE_OHM
    return Injection(complex(i_in), complex(v_a), float(abs(v_a) * g_channels_s), complex(v_rf / i_in))


def capped(i_channels_a: float, i_tail_a: float, cap: float = INJECTION_CAP) -> float:
    """The 4 f0 channel current, capped at cap times I_tail."""
    if i_tail_a <= 0:
        raise LockRangeError(f"tail current {i_tail_a!r} A must be positive")
    return min(i_channels_a, cap * i_tail_a)
