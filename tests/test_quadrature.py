# ----------------------------------------------------------------------
# test_quadrature.py  Steady state and the quadrature errors
# ----------------------------------------------------------------------

import math

import pytest

from dapsize import quadrature
from dapsize.quadrature import QuadratureError

F0 = 11e9
W0 = 2 * math.pi * F0
DB_PER_NEPER = 20 / math.log(10)


def tank(q=10.0, m=0.5, rp=200.0, i_core=1e-3, c_rel=0.0):
    """A parallel RLC node of Q and Rp with current-limited pairs in the ratio m."""
    l_h = rp / (q * W0)
    c_f = 1 / (W0 * W0 * l_h)
    return quadrature.Tank(1 / rp, c_f * (1 + c_rel), l_h, quadrature.constant(i_core),
                           quadrature.constant(m * i_core))


def operating_w(t, m=0.5):
    """w where the RLC's phase is atan(m): w C - 1 / (w L) = m G."""
    b = m * t.g_s
    return (b + math.sqrt(b * b + 4 * t.c_f / t.l_h)) / (2 * t.c_f)


# ----------------------------------------------------------------------
# Off-resonance operation
# ----------------------------------------------------------------------

def test_steady_state_sits_at_the_offset():
    # tank phase atan(m): 2 Q (f - f_r) / f_r = m, to first order
    state = quadrature.steady(tank(), tank())
    assert (state.f_hz - F0) / F0 == pytest.approx(0.5 / (2 * 10.0), rel=0.02)
    # |Z| = Rp / sqrt(1 + m^2) against |I_c + j I_k| = I_c sqrt(1 + m^2)
    assert state.a_i_v == pytest.approx(math.hypot(1e-3, 0.5e-3) * 200 / math.sqrt(1.25), rel=1e-9)


def test_q_penalty_in_the_pull_of_a_coupling_lag():
    # a lag theta turns the pair current by -m^2 theta / (1 + m^2); the tank's
    # phase slope Q / (1 + m^2) per unit 2 df / f gives df / f = -m^2 theta / (2 Q),
    # 1 + m^2 = 1.25 times what the slope Q of resonance would give
    plain = quadrature.steady(tank(), tank())
    lagged = quadrature.steady(tank(), tank(), theta_deg=0.5)
    pull = (lagged.f_hz - plain.f_hz) / plain.f_hz
    assert pull == pytest.approx(-0.25 * math.radians(0.5) / (2 * 10.0), rel=0.02)


# ----------------------------------------------------------------------
# Tank coupling and its neutralisation
# ----------------------------------------------------------------------

def test_zero_k_and_matched_tanks_give_no_error():
    state = quadrature.steady(tank(), tank(), k=0.0)
    assert abs(state.phase_error_deg) < 1e-9
    assert abs(state.imbalance_db) < 1e-9


def test_k_of_a_tenth_of_a_percent_at_q_10_and_m_half():
    # -k Q_L / m rad with Q_L = Rp / (w L) at the operating w: -1.118 deg,
    # Q lags I by more than 90 deg
    t = tank()
    q_l = 200.0 / (operating_w(t) * t.l_h)
    hand = -math.degrees(0.001 * q_l / 0.5)
    assert hand == pytest.approx(-1.118, abs=1e-3)
    assert quadrature.steady(t, t, k=0.001).phase_error_deg == pytest.approx(hand, rel=0.01)
    assert quadrature.steady(t, t, k=-0.001).phase_error_deg == pytest.approx(-hand, rel=0.01)


def test_neutralising_capacitor_of_the_right_size_and_of_the_wrong_sign():
    t = tank()
    plain = quadrature.steady(t, t, k=0.001).phase_error_deg
    right = quadrature.steady(t, t, k=0.001, c_n_f=0.001 * t.c_f).phase_error_deg
    wrong = quadrature.steady(t, t, k=0.001, c_n_f=-0.001 * t.c_f).phase_error_deg
    assert abs(right) < 0.1 * abs(plain)
    assert abs(wrong) > 1.8 * abs(plain)


# ----------------------------------------------------------------------
# Mismatch and the spread
# ----------------------------------------------------------------------

# Current-limited pairs, V_Q = V_I e^(j phi), phi = -90 deg + e, C of I raised
# by x / 2 and of Q lowered by x / 2, Q_C = w C / G at the operating w:
#   I:  Y_I A_I = I_c (1 - m e + j m),  Q:  Y_Q A_Q = I_c (1 + m e + j m)
#   arg Y_I = atan(m) + Q_C x / (2 (1 + m^2)),  arg of I's side = atan(m) + m^2 e / (1 + m^2)
#   so e = Q_C x / (2 m^2), and |Y_I| rises and |I's side| falls, each to first order:
#   A_I = A (1 - (m Q_C x / 2 + m e) / (1 + m^2)) = A (1 - Q_C x / (2 m)), A_Q = A (1 + Q_C x / (2 m))
#   20 log10(A_I / A_Q) = -(20 / ln 10) Q_C x / m: -178.1 dB per unit at Q 10, m 0.5
# (-173.7 with the Q of resonance; the operating w is 2.5 % above it).

def test_capacitance_mismatch_by_hand():
    t = tank(q=10, m=0.5)
    q_c = operating_w(t) * t.c_f * 200.0
    sens = quadrature.sensitivities(t)
    assert sens["c"][0] == pytest.approx(math.degrees(q_c / (2 * 0.25)), rel=0.01)
    assert sens["c"][1] == pytest.approx(-DB_PER_NEPER * q_c / 0.5, rel=0.01)
    assert sens["c"][1] == pytest.approx(-178.1, abs=0.1)


def test_i_tank_with_more_capacitance_has_the_smaller_amplitude():
    # C of I up by 0.1 %: A_I / A_Q = 1 - Q_C x / m, imbalance about -0.178 dB
    state = quadrature.steady(tank(c_rel=0.001), tank())
    assert state.a_i_v < state.a_q_v
    assert state.imbalance_db == pytest.approx(-0.178, rel=0.03)
    assert state.phase_error_deg > 0


# Core current of I raised by y / 2 and of Q lowered by y / 2, no C mismatch:
#   I's side I_c (1 + y/2 - m e + j m), Q's side I_c (1 - y/2 + m e + j m);
#   both tanks at one phase, so y/2 - m e = -(y/2 - m e): e = y / (2 m).
# Coupling current instead, I's side I_c (1 - m e + j m (1 + y/2)), Q's
# I_c (1 + m e + j m (1 - y/2)): equal phases need m y/2 + m^2 e = 0, e = -y / (2 m).
# At m = 0.5: +-57.30 deg per unit.

def test_pair_current_mismatch_by_hand():
    sens = quadrature.sensitivities(tank(q=10, m=0.5))
    assert sens["core"][0] == pytest.approx(math.degrees(1 / (2 * 0.5)), rel=0.01)
    assert sens["coupling"][0] == pytest.approx(-math.degrees(1 / (2 * 0.5)), rel=0.01)


def test_mismatch_sense_and_size_in_the_steady_state():
    t = tank()
    small = quadrature._scaled(t, c=0.0005)
    large = quadrature._scaled(t, c=0.001)
    e_small = quadrature.steady(small, t).phase_error_deg
    e_large = quadrature.steady(large, t).phase_error_deg
    assert e_small > 0
    assert e_large == pytest.approx(2 * e_small, rel=0.02)
    assert quadrature.steady(t, large).phase_error_deg == pytest.approx(-e_large, rel=0.02)


def test_spread_is_the_root_sum_of_squares():
    sens = {"c": (100.0, 10.0), "core": (50.0, -5.0)}
    phase, amp = quadrature.spread(sens, {"c": 0.003, "core": 0.008})
    assert phase == pytest.approx(math.hypot(0.3, 0.4))
    assert amp == pytest.approx(math.hypot(0.03, 0.04))
    with pytest.raises(QuadratureError, match="no sensitivity for g"):
        quadrature.spread(sens, {"g": 0.01})


# ----------------------------------------------------------------------
# Failing steady states
# ----------------------------------------------------------------------

def test_steady_state_out_of_newton_steps_fails(monkeypatch):
    # NEWTON_STEPS set low to reach the error: k = 0.001 needs 3 steps and a 4th check
    t = tank()
    monkeypatch.setattr(quadrature, "NEWTON_STEPS", 4)
    assert quadrature.steady(t, t, k=0.001).phase_error_deg < 0
    monkeypatch.setattr(quadrature, "NEWTON_STEPS", 3)
    with pytest.raises(QuadratureError, match="did not converge"):
        quadrature.steady(t, t, k=0.001)


def test_non_positive_amplitude_fails():
    with pytest.raises(QuadratureError, match="non-positive amplitude"):
        quadrature.steady(tank(), tank(i_core=-1e-3))


def test_dead_core_fails():
    tiny = quadrature.steady(tank(i_core=1e-12), tank(i_core=1e-12))
    assert tiny.a_i_v == pytest.approx(1e-12 * 200, rel=1e-9)
    with pytest.raises(QuadratureError, match="core pair gives no current"):
        quadrature.steady(tank(i_core=0.0), tank())


@pytest.mark.parametrize("angle,folded", [
    (179.999, 179.999), (180.001, -179.999), (-179.999, -179.999), (-180.001, 179.999),
    (180.0, -180.0), (-180.0, -180.0),
])
def test_phase_error_wraps_at_180_deg(angle, folded):
    assert quadrature.wrap_deg(angle) == pytest.approx(folded, abs=1e-9)
