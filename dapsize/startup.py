# ----------------------------------------------------------------------
# startup.py  Start-up condition of both quadrature modes
# ----------------------------------------------------------------------
"""Small-signal start-up of the parallel-coupled QVCO in each quadrature mode.

Per output node in the differential mode, node A at AC ground, KCL at IP:

    Y(w) V_I - gm1 V_I + gm5 e^(-j theta) V_Q = 0
    Y(w) V_Q - gm1 V_Q - gm5 e^(-j theta) V_I = 0

Y is the node's passive admittance (tank, varactor, load, the devices'
conductance and capacitance), gm1 the core device's and gm5 the coupling
device's transconductance, and theta a lag added in the coupling path (an
RC or a capacitive degeneration of M5..M8). Both lines hold only for
V_Q = V_I e^(j phi) with phi = -90 deg (Q lagging I, the designed mode) or
+90 deg (Q leading). Then

    lagging:  Y(w) = gm1 + gm5 sin(theta) + j gm5 cos(theta)
    leading:  Y(w) = gm1 - gm5 sin(theta) - j gm5 cos(theta)

so the lagging mode sits above the tank's resonance and the leading one
below it, each where Im Y = +-gm5 cos(theta), and each starts when its
margin

    margin = (gm1 +- gm5 sin(theta)) / Re Y(w)

exceeds 1. The margin is run A's of *First hand sizing*, Section 4.1: the
core device's gm over the node's loss with gds of M1 and M5 included. Mode
analysis after *On the Amplitude and Phase Errors of Quadrature LC-Tank
CMOS Oscillators*, Section II, whose coupled-tank equations these are with
the coupling phase added. The mode offset is about gm5 / (2 w C), that is
m / (2 Q) of f, so a tank whose Re Y falls with frequency (a spiral's
series R) favours the lagging mode, and a higher Q brings the two margins
closer.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

MODES = ("lagging", "leading")
DESIGNED = "lagging"

# Bisection steps of the mode frequency, and the search band around f_hint
STEPS = 40
BAND = 0.5


class StartupError(ValueError):
    """A mode without a frequency where its susceptance condition holds."""


@dataclass(frozen=True)
class Mode:
    name: str
    f_hz: float
    margin: float
    g_loss_s: float
    g_neg_s: float

    @property
    def starts(self) -> bool:
        return starts(self.margin)


def starts(margin: float) -> bool:
    """A mode starts when its small-signal margin exceeds 1."""
    if not math.isfinite(margin):
        raise StartupError(f"margin {margin!r} is not a number")
    return margin > 1.0


def sense(mode: str) -> int:
    """+1 for the lagging mode, -1 for the leading one."""
    if mode not in MODES:
        raise StartupError(f"unknown mode '{mode}' (known: {', '.join(MODES)})")
    return 1 if mode == "lagging" else -1


def mode(y_node: Callable[[float], complex], gm1_s: float, gm5_s: float, name: str,
         f_hint_hz: float, theta_deg: float = 0.0) -> Mode:
    """Frequency and margin of one quadrature mode.

    y_node(f) is the node's passive admittance in S. The frequency is where
    Im Y = +-gm5 cos(theta), found by bisection in f_hint (1 +- BAND).
    """
    if gm1_s <= 0 or gm5_s < 0:
        raise StartupError(f"gm1 {gm1_s!r} S must be positive and gm5 {gm5_s!r} S not negative")
    s = sense(name)
    theta = math.radians(theta_deg)
    target = s * gm5_s * math.cos(theta)

    def excess(f):
        return y_node(f).imag - target

    low, high = f_hint_hz * (1 - BAND), f_hint_hz * (1 + BAND)
    if excess(low) >= 0 or excess(high) <= 0:
        raise StartupError(f"{name} mode: Im Y does not cross {target * 1e3:.3g} mS between "
                           f"{low / 1e9:.3g} and {high / 1e9:.3g} GHz")
    for _ in range(STEPS):
        mid = 0.5 * (low + high)
        if excess(mid) < 0:
            low = mid
        else:
            high = mid
    f = 0.5 * (low + high)
    g_loss = y_node(f).real
    g_neg = gm1_s + s * gm5_s * math.sin(theta)
    if g_loss <= 0:
        raise StartupError(f"{name} mode: the node's loss {g_loss!r} S at {f / 1e9:.4g} GHz is not positive")
    return Mode(name, f, g_neg / g_loss, g_loss, g_neg)


def both(y_node: Callable[[float, str], complex], gm1_s: float, gm5_s: float, f_hint_hz: float,
         theta_deg: float = 0.0) -> dict[str, Mode]:
    """The designed (lagging) and the other (leading) mode; y_node(f, mode)."""
    return {name: mode(lambda f, n=name: y_node(f, n), gm1_s, gm5_s, name, f_hint_hz, theta_deg)
            for name in MODES}


# ----------------------------------------------------------------------
# Tank forms
# ----------------------------------------------------------------------

def spiral_admittance(spiral, f_hz: float, rsh: float, cscale: float) -> complex:
    """Admittance of the tank spiral at one output node in the differential mode.

    inductor2, one per output, other terminal on VDD: 1 / Z at that terminal.
    inductor3, one per VCO between the two outputs, centre tap on VDD: each
    output sees half the differential impedance, 2 / Z_diff, that is half
    the differential inductance and half the differential parallel
    resistance, or twice its parallel conductance.
    """
    if spiral.kind not in ("inductor2", "inductor3"):
        raise StartupError(f"no tank form for spiral kind '{spiral.kind}'")
    return spiral.tank_admittance(f_hz, rsh, cscale)
