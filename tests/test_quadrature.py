# ----------------------------------------------------------------------
# test_quadrature.py  Coupling ratio and the quadrature errors
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from dapsize import quadrature
from dapsize.quadrature import QuadratureError

F0 = 11e9
W0 = 2 * math.pi * F0


def tank(q=10.0, m=0.5, rp=200.0, i_core=1e-3):
    """A parallel RLC node of Q and Rp with current-limited pairs in the ratio m."""
    l_h = rp / (q * W0)
    c_f = 1 / (W0 * W0 * l_h)
    return quadrature.Tank(1 / rp, c_f, l_h, quadrature.constant(i_core), quadrature.constant(m * i_core))


# ----------------------------------------------------------------------
# Ratio and off-resonance operation
# ----------------------------------------------------------------------

def test_ratio_offset_and_penalties_by_hand():
    assert quadrature.ratio(3.6e-3, 7.2e-3) == pytest.approx(0.5)
    assert quadrature.offset(0.5, 7.0) == pytest.approx(0.5 / 14)
    assert quadrature.q_penalty(0.5) == pytest.approx(0.8)
    assert quadrature.swing_penalty(0.5) == pytest.approx(1 / math.sqrt(1.25))


def test_ratio_of_a_dead_core_fails():
    with pytest.raises(QuadratureError, match="must be positive"):
        quadrature.ratio(3.6e-3, 0.0)


def test_steady_state_sits_at_the_offset():
    # tank phase atan(m): 2 Q (f - f_r) / f_r = m, to first order
    state = quadrature.steady(tank(), tank())
    assert (state.f_hz - F0) / F0 == pytest.approx(quadrature.offset(0.5, 10.0), rel=0.02)
    assert state.a_i_v == pytest.approx(math.hypot(1e-3, 0.5e-3) * 200 / math.sqrt(1.25), rel=1e-9)


# ----------------------------------------------------------------------
# Tank coupling and its neutralisation
# ----------------------------------------------------------------------

def test_zero_k_and_matched_tanks_give_no_error():
    state = quadrature.steady(tank(), tank(), k=quadrature.k_iq(np.zeros((4, 4))))
    assert abs(state.phase_error_deg) < 1e-9
    assert abs(state.imbalance_db) < 1e-9


def test_k_of_a_tenth_of_a_percent_at_q_10_and_m_half():
    # -k Q / m rad = -1.146 deg: Q lags I by more than 90 deg
    state = quadrature.steady(tank(), tank(), k=0.001)
    assert state.phase_error_deg == pytest.approx(-1.1, abs=0.1)
    assert quadrature.coupling_error_deg(0.001, 10.0, 0.5) == pytest.approx(-math.degrees(0.02), rel=1e-12)
    assert quadrature.steady(tank(), tank(), k=-0.001).phase_error_deg == pytest.approx(1.1, abs=0.1)


def test_neutralising_capacitor_of_the_right_size_and_of_the_wrong_sign():
    t = tank()
    plain = quadrature.steady(t, t, k=0.001).phase_error_deg
    right = quadrature.steady(t, t, k=0.001, c_n_f=0.001 * t.c_f).phase_error_deg
    wrong = quadrature.steady(t, t, k=0.001, c_n_f=-0.001 * t.c_f).phase_error_deg
    assert abs(right) < 0.1 * abs(plain)
    assert abs(wrong) > 1.8 * abs(plain)


def test_k_from_a_four_spiral_matrix():
    k = np.eye(4)
    k[0, 2] = k[2, 0] = 0.004
    k[0, 3] = k[3, 0] = 0.001
    k[1, 2] = k[2, 1] = 0.001
    k[1, 3] = k[3, 1] = 0.002
    assert quadrature.k_iq(k) == pytest.approx((0.004 - 0.001 - 0.001 + 0.002) / 2)
    assert quadrature.k_iq([[1, 0.003], [0.003, 1]]) == pytest.approx(0.003)


@pytest.mark.parametrize("bad,match", [
    (np.eye(3), "2 x 2 or 4 x 4"),
    ([[1, 0.01], [0.02, 1]], "not symmetric"),
    ([[1, 1.2], [1.2, 1]], "magnitude 1 or more"),
    ([[1, float("nan")], [float("nan"), 1]], "non-finite"),
])
def test_bad_k_matrix_fails(bad, match):
    with pytest.raises(QuadratureError, match=match):
        quadrature.k_iq(bad)


# ----------------------------------------------------------------------
# Mismatch and the spread
# ----------------------------------------------------------------------

def test_capacitance_mismatch_by_hand():
    # current-limited pairs: phase error Q / (2 m^2) per unit C mismatch, rad
    sens = quadrature.sensitivities(tank(q=10, m=0.5))
    assert sens["c"][0] == pytest.approx(math.degrees(10 / (2 * 0.25)), rel=0.05)
    assert sens["core"][0] == pytest.approx(-sens["coupling"][0], rel=0.01)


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
