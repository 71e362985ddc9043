# ----------------------------------------------------------------------
# quadrature.py  Quadrature phase and amplitude errors of the QVCO
# ----------------------------------------------------------------------
"""Off-resonance operation and the I/Q errors of the coupled tanks.

The steady state of the two coupled tanks, per output node in the
differential mode, with V_I = A_I and V_Q = A_Q e^(j phi):

    Y_I(w) A_I + y_m A_Q e^(j phi) = I_cI - I_kI e^(j phi)
    Y_Q(w) A_Q e^(j phi) + y_m A_I = I_cQ e^(j phi) + I_kQ

I_c is the fundamental current of a VCO's core pair, in phase with its own
output, and I_k that of its coupling pair, in phase with the other VCO's
output (M5, M6 draw from I with Q's phase; M7, M8 feed Q with I's). Each
is a function of the amplitude that drives it (the pair's describing
function), which the caller gives; constant currents are the current-
limited case. y_m is the reactive coupling of the two tanks: a mutual
inductance k between the I and Q tanks gives y_m = j k / (w L), and a
capacitor C_n between same-sign outputs (IP-QP, IM-QM) adds -j w C_n. The
four real unknowns w, phi, A_I, A_Q are solved by Newton's method from the
matched solution.

The designed mode has phi = -90 deg (Q lagging I). The signed phase error
is phi + 90 deg: positive when Q lags by less than 90 deg. The amplitude
error is 20 log10(A_I / A_Q).

Results, derived here from these equations after *On the Amplitude and
Phase Errors of Quadrature LC-Tank CMOS Oscillators*, Sections II and III,
with m = gm(M5..M8) / gm(M1..M4):

    offset        2 Q (f - f_r) / f_r = m, the tank's phase atan(m)
    Q penalty     the tank's phase slope falls to Q / (1 + m^2), and |Z| to
                  Rp / sqrt(1 + m^2)
    tank k        phase error -k Q_L / m rad for a small k between same-sign
                  outputs, cancelled by C_n = k C_node
    C mismatch    phase error Q_C / (2 m^2) rad and imbalance
                  -(20 / ln 10) Q_C / m dB per unit I-Q difference
    pair current  phase error 1 / (2 m) rad per unit I-Q difference of the
                  core pairs' current, -1 / (2 m) rad of the coupling pairs'

Q_C = w C / G and Q_L = Rp / (w L) are taken at the operating frequency,
and the mismatch terms hold for current-limited pairs.

Monte Carlo spread: the sensitivities of the solved errors to a tank's C
and G and to each pair's current, times the kit's mismatch of the devices
that set them, summed in quadrature.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np

# Newton steps of the steady state, and the relative step of its Jacobian
NEWTON_STEPS = 40
JACOBIAN_STEP = 1e-7
TOLERANCE = 1e-12


class QuadratureError(ValueError):
    """A steady state or a spread that cannot be computed."""


# ----------------------------------------------------------------------
# Steady state of the coupled tanks
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Tank:
    """One VCO's node: Y = G + j (w C - 1 / (w L)), and its pair currents."""
    g_s: float
    c_f: float
    l_h: float
    core_a: Callable[[float], float]
    coupling_a: Callable[[float], float]

    def y(self, w: float) -> complex:
        return complex(self.g_s, w * self.c_f - 1 / (w * self.l_h))


@dataclass(frozen=True)
class State:
    f_hz: float
    phase_error_deg: float
    imbalance_db: float
    a_i_v: float
    a_q_v: float


def wrap_deg(angle: float) -> float:
    """An angle in degrees folded into [-180, 180)."""
    return (angle + 180.0) % 360.0 - 180.0


def constant(amps: float) -> Callable[[float], float]:
    """A current-limited pair: the same fundamental at any amplitude."""
    return lambda _a: amps


def _residual(x, tank_i: Tank, tank_q: Tank, k: float, c_n: float, lag: complex) -> np.ndarray:
    w, phi, a_i, a_q = x
    e = complex(math.cos(phi), math.sin(phi))
    y_m = 1j * (k / (w * math.sqrt(tank_i.l_h * tank_q.l_h)) - w * c_n)
    eq_i = (tank_i.y(w) + 1j * w * c_n) * a_i + y_m * a_q * e - tank_i.core_a(a_i) + tank_i.coupling_a(a_q) * lag * e
    eq_q = (tank_q.y(w) + 1j * w * c_n) * a_q * e + y_m * a_i - tank_q.core_a(a_q) * e - tank_q.coupling_a(a_i) * lag
    return np.array([eq_i.real, eq_i.imag, eq_q.real, eq_q.imag])


def steady(tank_i: Tank, tank_q: Tank, k: float = 0.0, c_n_f: float = 0.0, theta_deg: float = 0.0) -> State:
    """Steady state of the designed mode, from the solution of tank_i alone.

    k is the I-Q coupling of the tank inductors, c_n_f a neutralising
    capacitor between same-sign outputs (negative: between IP and QM),
    theta_deg a lag of the coupling currents.
    """
    theta = math.radians(theta_deg)
    lag = complex(math.cos(theta), -math.sin(theta))
    # matched start: Im Y / Re Y = I_k / I_c, amplitude by fixed point
    a = 0.1
    for _ in range(60):
        i_c, i_k = tank_i.core_a(a), tank_i.coupling_a(a)
        if i_c <= 0:
            raise QuadratureError("the core pair gives no current")
        # Y A = I_c + I_k e^(-j theta) e^(j 90 deg)
        total = i_c + i_k * lag * 1j
        target = tank_i.g_s * total.imag / total.real
        w0 = 1 / math.sqrt(tank_i.l_h * tank_i.c_f)
        # w C - 1/(w L) = target
        b = target
        w = (b + math.sqrt(b * b + 4 * tank_i.c_f / tank_i.l_h)) / (2 * tank_i.c_f)
        a_new = abs(total) / abs(tank_i.y(w))
        if abs(a_new - a) < 1e-15:
            break
        a = a_new
    x = np.array([w / w0, -math.pi / 2, a, a])
    scale = np.array([w0, 1.0, 1.0, 1.0])

    def f(xs):
        return _residual(xs * scale, tank_i, tank_q, k, c_n_f, lag)

    ref = max(abs(tank_i.g_s * a), 1e-30)
    for _ in range(NEWTON_STEPS):
        r = f(x)
        if np.max(np.abs(r)) < TOLERANCE * ref:
            break
        jac = np.empty((4, 4))
        for col in range(4):
            step = JACOBIAN_STEP * max(abs(x[col]), 1e-3)
            xp = x.copy()
            xp[col] += step
            jac[:, col] = (f(xp) - r) / step
        x = x - np.linalg.solve(jac, r)
    else:
        raise QuadratureError("the steady state of the coupled tanks did not converge")
    w, phi, a_i, a_q = x * scale
    if a_i <= 0 or a_q <= 0:
        raise QuadratureError("the steady state has a non-positive amplitude")
    error = wrap_deg(math.degrees(phi) + 90.0)
    return State(w / (2 * math.pi), error, 20 * math.log10(a_i / a_q), a_i, a_q)


# ----------------------------------------------------------------------
# Mismatch sensitivities and the Monte Carlo spread
# ----------------------------------------------------------------------

# Relative step of each mismatch in the sensitivities
MISMATCH_STEP = 1e-4


def _scaled(tank: Tank, **rel) -> Tank:
    core = rel.get("core", 0.0)
    coupling = rel.get("coupling", 0.0)
    return Tank(tank.g_s * (1 + rel.get("g", 0.0)), tank.c_f * (1 + rel.get("c", 0.0)),
                tank.l_h * (1 + rel.get("l", 0.0)),
                lambda a, f=tank.core_a, s=core: f(a) * (1 + s),
                lambda a, f=tank.coupling_a, s=coupling: f(a) * (1 + s))


def sensitivities(tank: Tank, theta_deg: float = 0.0) -> dict[str, tuple[float, float]]:
    """Phase error (deg) and amplitude error (dB) per unit relative mismatch.

    Each parameter of the I tank is raised and that of the Q tank lowered by
    half the step: c, g and l of the tank, core and coupling currents.
    """
    out = {}
    for name in ("c", "g", "l", "core", "coupling"):
        h = MISMATCH_STEP
        up = steady(_scaled(tank, **{name: h / 2}), _scaled(tank, **{name: -h / 2}), theta_deg=theta_deg)
        down = steady(_scaled(tank, **{name: -h / 2}), _scaled(tank, **{name: h / 2}), theta_deg=theta_deg)
        out[name] = ((up.phase_error_deg - down.phase_error_deg) / (2 * h),
                     (up.imbalance_db - down.imbalance_db) / (2 * h))
    return out


def spread(sens: dict[str, tuple[float, float]], sigma_rel: dict[str, float]) -> tuple[float, float]:
    """One-sigma phase error (deg) and amplitude error (dB) from relative I-Q mismatches.

    sigma_rel holds the standard deviation of the I-Q difference of each
    parameter, relative; the contributions are independent.
    """
    unknown = set(sigma_rel) - set(sens)
    if unknown:
        raise QuadratureError(f"no sensitivity for {', '.join(sorted(unknown))}")
    phase = math.sqrt(sum((sens[n][0] * s) ** 2 for n, s in sigma_rel.items()))
    amp = math.sqrt(sum((sens[n][1] * s) ** 2 for n, s in sigma_rel.items()))
    return phase, amp
