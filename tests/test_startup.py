# ----------------------------------------------------------------------
# test_startup.py  Start-up condition of both quadrature modes
# ----------------------------------------------------------------------

import math

import pytest

from dapsize import spiral, startup
from dapsize.startup import StartupError

F0 = 11e9
W0 = 2 * math.pi * F0


def rlc(rp, q=7.0):
    """A parallel RLC node of resonance F0, Rp and Q, as y(f)."""
    l_h = rp / (q * W0)
    c_f = 1 / (W0 * W0 * l_h)
    return lambda f: complex(1 / rp, 2 * math.pi * f * c_f - 1 / (2 * math.pi * f * l_h)), l_h, c_f


def series_r(rs, l_h, c_f):
    """An LC node whose loss is the coil's series R, so Rp grows as f^2."""
    return lambda f: 1 / (rs + 2j * math.pi * f * l_h) + 2j * math.pi * f * c_f


# ----------------------------------------------------------------------
# Pass and fail
# ----------------------------------------------------------------------

def test_margin_just_below_one_fails_and_just_above_passes():
    assert not startup.starts(0.99)
    assert startup.starts(1.01)
    assert not startup.starts(1.0)


def test_margin_not_a_number_fails():
    with pytest.raises(StartupError, match="not a number"):
        startup.starts(float("nan"))


def test_gm_just_past_their_limits():
    y, _, _ = rlc(200)
    # no coupling: the mode sits on resonance with margin gm1 Rp
    alone = startup.mode(y, 7e-3, 0.0, "lagging", F0)
    assert alone.f_hz == pytest.approx(F0, rel=1e-9)
    assert alone.margin == pytest.approx(1.4, rel=1e-9)
    with pytest.raises(StartupError, match="gm5 -1e-09 S not negative"):
        startup.mode(y, 7e-3, -1e-9, "lagging", F0)
    assert startup.mode(y, 1e-9, 3.5e-3, "lagging", F0).margin == pytest.approx(2e-7, rel=1e-9)
    with pytest.raises(StartupError, match="gm1 0.0 S must be positive"):
        startup.mode(y, 0.0, 3.5e-3, "lagging", F0)


@pytest.mark.parametrize("g_s", [0.0, -1e-6])
def test_node_loss_not_positive_fails_naming_the_mode(g_s):
    y, _, _ = rlc(200)
    lossy = startup.mode(lambda f: y(f) - 1 / 200 + 1e-6, 7e-3, 3.5e-3, "leading", F0)
    assert lossy.margin == pytest.approx(7e-3 / 1e-6, rel=1e-9)
    with pytest.raises(StartupError, match="leading mode: the node's loss .* is not positive"):
        startup.mode(lambda f: y(f) - 1 / 200 + g_s, 7e-3, 3.5e-3, "leading", F0)


def test_unknown_mode_fails():
    y, _, _ = rlc(200)
    with pytest.raises(StartupError, match="unknown mode 'other'"):
        startup.mode(y, 7e-3, 3.5e-3, "other", F0)


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

def test_rlc_mode_frequency_and_margin_by_hand():
    # w C - 1/(w L) = +gm5 (lagging) or -gm5 (leading), G fixed: margin = gm1 Rp
    y, l_h, c_f = rlc(200)
    gm1, gm5 = 7e-3, 3.5e-3
    for name, s in (("lagging", 1), ("leading", -1)):
        b = s * gm5
        w = (b + math.sqrt(b * b + 4 * c_f / l_h)) / (2 * c_f)
        got = startup.mode(y, gm1, gm5, name, F0)
        assert got.f_hz == pytest.approx(w / (2 * math.pi), rel=1e-9)
        assert got.margin == pytest.approx(1.4, rel=1e-9)
    modes = startup.both(lambda f, _m: y(f), gm1, gm5, F0)
    assert modes["lagging"].f_hz > F0 > modes["leading"].f_hz


def test_coupling_lag_favours_the_designed_mode():
    y, _, _ = rlc(200)
    plain = startup.both(lambda f, _m: y(f), 7e-3, 3.5e-3, F0)
    lagged = startup.both(lambda f, _m: y(f), 7e-3, 3.5e-3, F0, theta_deg=20)
    assert lagged["lagging"].margin == pytest.approx(200 * (7e-3 + 3.5e-3 * math.sin(math.radians(20))), rel=1e-9)
    assert lagged["lagging"].margin > plain["lagging"].margin
    assert lagged["leading"].margin < plain["leading"].margin


# ----------------------------------------------------------------------
# Senses
# ----------------------------------------------------------------------

def test_larger_rp_and_more_gm_raise_the_margin():
    base = startup.mode(rlc(200)[0], 7e-3, 3.5e-3, "lagging", F0).margin
    assert startup.mode(rlc(250)[0], 7e-3, 3.5e-3, "lagging", F0).margin > base
    assert startup.mode(rlc(200)[0], 8e-3, 4e-3, "lagging", F0).margin > base


def test_series_r_favours_the_lagging_mode_and_a_higher_q_discriminates_less():
    l_h, c_f = 400e-12, 1 / (W0 * W0 * 400e-12)
    ratios = {}
    for q in (7.0, 14.0):
        rs = W0 * l_h / q
        modes = startup.both(lambda f, _m, rs=rs: series_r(rs, l_h, c_f)(f), 8e-3, 4e-3, F0)
        assert modes["lagging"].margin > modes["leading"].margin
        ratios[q] = modes["lagging"].margin / modes["leading"].margin
    assert 1 < ratios[14.0] < ratios[7.0]


def test_leading_mode_with_a_coupling_lag_by_hand():
    # Im Y = -gm5 cos(theta), margin (gm1 - gm5 sin(theta)) Rp
    y, l_h, c_f = rlc(200)
    gm1, gm5, theta = 7e-3, 3.5e-3, math.radians(20)
    b = -gm5 * math.cos(theta)
    w = (b + math.sqrt(b * b + 4 * c_f / l_h)) / (2 * c_f)
    got = startup.mode(y, gm1, gm5, "leading", F0, theta_deg=20)
    assert got.f_hz == pytest.approx(w / (2 * math.pi), rel=1e-9)
    assert got.margin == pytest.approx(200 * (gm1 - gm5 * math.sin(theta)), rel=1e-9)
    assert got.f_hz < F0


def test_crossing_just_inside_and_just_past_the_band_top():
    # the lagging mode of the RLC at w C - 1/(w L) = gm5, searched up to f_hint (1 + BAND)
    y, l_h, c_f = rlc(200)
    w = (3.5e-3 + math.sqrt(3.5e-3 ** 2 + 4 * c_f / l_h)) / (2 * c_f)
    f_cross = w / (2 * math.pi)
    inside = startup.mode(y, 7e-3, 3.5e-3, "lagging", f_cross * 1.001 / (1 + startup.BAND))
    assert inside.f_hz == pytest.approx(f_cross, rel=1e-9)
    with pytest.raises(StartupError, match="lagging mode: Im Y does not cross 3.5 mS"):
        startup.mode(y, 7e-3, 3.5e-3, "lagging", f_cross / 1.001 / (1 + startup.BAND))


def test_mode_without_a_crossing_fails():
    with pytest.raises(StartupError, match="does not cross"):
        startup.mode(lambda f: complex(5e-3, 1.0), 7e-3, 3.5e-3, "lagging", F0)


# ----------------------------------------------------------------------
# Tank forms
# ----------------------------------------------------------------------

@pytest.mark.parametrize("f_hz", [5e9, 11e9, 45e9])
def test_tank_forms_against_the_spiral_network(f_hz):
    two = spiral.Spiral("inductor2", 4, 2.1, 45, 2)
    three = spiral.Spiral("inductor3", 8, 2.1, 85, 2)
    assert startup.spiral_admittance(two, f_hz, 0.011, 1.0) == pytest.approx(1 / two.z_single(f_hz, 0.011, 1.0), rel=1e-9)
    assert startup.spiral_admittance(three, f_hz, 0.011, 1.0) == pytest.approx(2 / three.z_diff(f_hz, 0.011, 1.0), rel=1e-9)


def test_differential_spiral_gives_half_its_inductance_per_output():
    three = spiral.Spiral("inductor3", 8, 2.1, 85, 2)
    f = 2e9
    y = startup.spiral_admittance(three, f, 0.011, 1.0)
    z = 1 / y
    assert z.imag / (2 * math.pi * f) == pytest.approx(three.l_h() / 2, rel=0.02)
    assert z.real == pytest.approx(three.r_ohm(0.011) / 2, rel=0.02)
