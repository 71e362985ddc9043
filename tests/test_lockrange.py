# ----------------------------------------------------------------------
# test_lockrange.py  Superharmonic lock range and the injection
# ----------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dapsize import gmid, lockrange, predict
from dapsize.lockrange import LockRangeError

ROOT = Path(__file__).resolve().parent.parent
F0 = 11e9
W0 = 2 * math.pi * F0
F4 = 45e9
VOV = 0.128


def rlc_phase(q):
    """Phase of a parallel RLC node of resonance F0 and quality Q."""
    return lambda f: math.atan(q * (f / F0 - F0 / f))


# ----------------------------------------------------------------------
# Switching pair and the eight devices
# ----------------------------------------------------------------------

def test_hard_switching_harmonics_by_hand():
    c = lockrange.harmonics(1e4)
    assert c[1] == pytest.approx(4 / math.pi, rel=1e-3)
    assert c[3] == pytest.approx(-4 / (3 * math.pi), rel=1e-3)
    assert c[5] == pytest.approx(4 / (5 * math.pi), rel=2e-3)
    assert lockrange.pair_c1(1e-3) == pytest.approx(1e-3, rel=1e-6)


def test_eight_devices_small_signal_and_hard_switching_by_hand():
    law = lockrange.square_law(VOV)
    # small drive: the core pair's gm, I_c0 / Vov, with I_c0 = I_tail / 3 at m = 0.5
    small = lockrange.steering8(1e-3, 0.5, law)
    assert small.fundamental == pytest.approx((1e-3 / VOV / 3) * (1 + 0.5j), rel=1e-3)
    # hard switching: each gate highest for 90 deg, 2 sqrt(2) / pi of the device's share
    hard = lockrange.steering8(6.0, 0.5, lockrange.square_law(VOV, span_v=4.0))
    assert hard.fundamental == pytest.approx(2 * math.sqrt(2) / math.pi * (2 / 3) * (1 + 0.5j), rel=0.01)


def test_square_law_devices_that_stay_on_convert_nothing():
    law = lockrange.square_law(VOV)
    assert lockrange.steering8(0.1, 0.5, law).quadrature < 1e-9
    assert lockrange.steering8(0.6, 0.5, law).quadrature > 0.02


# ----------------------------------------------------------------------
# Lock angle
# ----------------------------------------------------------------------

def test_circle_gives_the_wide_injection_form_of_adler():
    circle = lockrange.Conversion(0.3, 0.0)
    assert lockrange.lock_angle(circle, 1.0) == pytest.approx(math.asin(0.3), rel=1e-4)
    edges = lockrange.edges(rlc_phase(10.0), 0.0, math.asin(0.3), F0)
    half = (edges.f_high_hz - edges.f0_hz) / edges.f0_hz
    assert half == pytest.approx(0.3 / math.sqrt(1 - 0.09) / (2 * 10.0), rel=0.02)


def test_zero_injection_gives_zero_range():
    cur = lockrange.curve(0.5, lockrange.square_law(VOV))
    assert lockrange.injected_angles(cur, 0.3, 0.0) == (0.0, 0.0)
    assert lockrange.lock_angle(lockrange.Conversion(0.2, 0.1), 0.0) == 0.0
    edges = lockrange.edges(rlc_phase(10.0), 0.3, 0.0, F0)
    assert edges.f_low_hz == edges.f0_hz == edges.f_high_hz
    assert edges.range_hz == 0.0


def test_more_injection_widens_and_higher_q_narrows():
    cur = lockrange.curve(0.5, lockrange.square_law(VOV))
    weak = lockrange.injected_angles(cur, 0.3, 0.25)
    strong = lockrange.injected_angles(cur, 0.3, 0.5)
    assert 0 < weak[1] < strong[1]
    assert strong[0] < weak[0] < 0
    ellipse = lockrange.Conversion(-0.17, 0.1)
    assert 0 < lockrange.lock_angle(ellipse, 0.5) < lockrange.lock_angle(ellipse, 1.0)
    low_q = lockrange.edges(rlc_phase(5.0), 0.3, strong[1], F0, phi_low=strong[0])
    high_q = lockrange.edges(rlc_phase(10.0), 0.3, strong[1], F0, phi_low=strong[0])
    assert 0 < high_q.range_hz < low_q.range_hz


@pytest.mark.xfail(strict=True, reason="listed miss: the turn of the fundamental falls once the "
                   "injection clips the channel current for long (tests:miss:lock_angle_monotonic)")
def test_more_injection_widens_past_clipping():
    cur = lockrange.curve(0.5, lockrange.square_law(VOV))
    angles = [lockrange.injected_angles(cur, 0.3, r)[1] for r in (0.75, 1.0, 1.5)]
    assert angles[0] < angles[1] < angles[2]


def test_negative_injection_fails():
    cur = lockrange.curve(0.5, lockrange.square_law(VOV))
    with pytest.raises(LockRangeError, match="non-negative"):
        lockrange.injected_angles(cur, 0.3, -0.1)


# ----------------------------------------------------------------------
# Edges and the band
# ----------------------------------------------------------------------

def _edges(f0, half):
    return lockrange.Edges(f0, f0 - half, f0 + half)


def test_edges_straddle_four_f0():
    e = lockrange.edges(rlc_phase(7.0), 0.4, 0.05, F0)
    assert e.in_low_hz < 4 * e.f0_hz < e.in_high_hz


def test_band_and_least_range_in_both_orders():
    a, b = _edges(11.0e9, 20e6), _edges(11.9e9, 40e6)
    for order in ([a, b], [b, a]):
        assert lockrange.band(order) == (4 * (11.0e9 - 20e6), 4 * (11.9e9 + 40e6))
        assert lockrange.least_range(order) == pytest.approx(4 * 40e6)


def test_edges_out_of_order_fail():
    with pytest.raises(LockRangeError, match="out of order"):
        lockrange.band([lockrange.Edges(11e9, 11.1e9, 10.9e9)])
    with pytest.raises(LockRangeError, match="no edges"):
        lockrange.least_range([])


# ----------------------------------------------------------------------
# Injection through the match
# ----------------------------------------------------------------------

Z_A = complex(2.5, -6.4)


def ideal_l(l_h, f_hz):
    y = 1 / (2j * math.pi * f_hz * l_h)
    return np.array([[y, -y], [-y, y]])


def test_lossless_match_currents_by_hand():
    w = 2 * math.pi * F4
    y_a = 1 / Z_A
    # L-section, 40.6 pH shunt and 786 fF series: all of 1 mW into 2.5 ohm
    lsec = lockrange.inject("lsection", ideal_l(40.6e-12, F4), 1j * w * 786e-15, y_a, y_a.real)
    assert abs(lsec.v_a_v * y_a) == pytest.approx(math.sqrt(2 * 1e-3 / 2.5), rel=0.02)
    # series resonance: 0.6325 V over 52.5 ohm
    l_h = 50e-12
    c_f = 1 / (w * (w * l_h - 6.4))
    ser = lockrange.inject("series", ideal_l(l_h, F4), 1j * w * c_f, y_a, y_a.real)
    assert abs(ser.i_in_a) == pytest.approx(lockrange.v_open() / 52.5, rel=1e-6)
    assert abs(lsec.v_a_v * y_a) > 2 * abs(ser.i_in_a)


def test_unknown_match_form_fails():
    with pytest.raises(LockRangeError, match="unknown match form 'shunt'"):
        lockrange.inject("shunt", ideal_l(50e-12, F4), 1e-2j, 1 / Z_A, 0.4)


MATCH_DECK = """* match forms at 45 GHz into node A of 2.5 - j6.4 ohm
.lib cornerCAP.lib cap_typ
.include {lib}
.param spiral_rsh=0.011 spiral_cscale=1.0
V1 s1 0 dc 0 ac {v}
R1 s1 rf1 50
XC1 rf1 nm1 cap_cmim w=17.35u l=17.35u m=1
XL5 nm1 a1 0 inductor2 w=2u s=2.1u d=15.48u nr_r=1 cox=1
RA1 a1 ca1 2.5
CA1 ca1 0 {ca}
V2 s2 0 dc 0 ac {v}
R2 s2 rf2 50
XL6 rf2 0 0 inductor2 w=2u s=2.1u d=15.48u nr_r=1 cox=1
XC2 rf2 a2 cap_cmim w=17.9u l=17.9u m=1
RA2 a2 ca2 2.5
CA2 ca2 0 {ca}
.control
set num_threads=1
ac lin 1 45e9 45e9
let i_series = abs(i(v1))
let a_series = abs(v(a1))
let i_lsection = abs(i(v2))
let a_lsection = abs(v(a2))
echo "i_series = $&i_series"
echo "a_series = $&a_series"
echo "i_lsection = $&i_lsection"
echo "a_lsection = $&a_lsection"
.endc
.end
"""


def test_match_currents_against_ngspice(tmp_path):
    kit = gmid.kit_dir()
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    ca = 1 / (2 * math.pi * F4 * 6.4)
    deck = tmp_path / "match.sp"
    deck.write_text(MATCH_DECK.format(lib=ROOT / "models/spiral.lib", v=lockrange.v_open(), ca=ca))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**__import__("os").environ, "PDK": "ihp-sg13g2"})
    found = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    assert done.returncode == 0 and len(found) == 4, done.stdout[-500:] + done.stderr[-500:]

    corner = predict.corners()["tt"]
    kit_c = predict.cmim("typ")
    w = 2 * math.pi * F4
    y_a = 1 / Z_A
    l5 = predict.design().match_l
    y_l5 = predict.l5_admittance(l5, F4, corner)
    for form, side in (("series", 17.35), ("lsection", 17.9)):
        c1 = predict._cmim_f({"w_um": side, "l_um": side}, kit_c)
        got = lockrange.inject(form, y_l5, predict._series_rc(kit_c["esr_ohm"], c1, w), y_a, y_a.real)
        assert abs(got.i_in_a) == pytest.approx(found[f"i_{form}"], rel=0.01), form
        assert abs(got.v_a_v) == pytest.approx(found[f"a_{form}"], rel=0.01), form
    # the L-section drives node A harder; its small-signal channel current passes
    # the cap, while the channels' large-signal current of both forms stays under it
    assert found["a_lsection"] > found["a_series"]
    d = predict.design()
    b = predict.bias(d, "tt", 1.2)
    _, g_channels = predict.node_a(b, F4)
    cur = lockrange.curve(0.5, predict.law(d.core, "tt", b, 1.2, None))
    assert found["a_lsection"] * g_channels > lockrange.INJECTION_CAP * b.i_tail_a
    for form in ("series", "lsection"):
        assert lockrange.channel_current(cur, 0.262, found[f"a_{form}"]) < lockrange.INJECTION_CAP


def test_cap_just_past_the_limit():
    assert lockrange.capped(5.5e-3, 2.79e-3) == 5.5e-3
    assert lockrange.capped(5.6e-3, 2.79e-3) == pytest.approx(2 * 2.79e-3)
    with pytest.raises(LockRangeError, match="tail current"):
        lockrange.capped(1e-3, 0.0)


def test_channel_current_of_a_small_drive_by_hand():
    # all eight devices at one gm/ID: the channels answer V_A with (gm/ID) I_tail V_A
    d = predict.design()
    b = predict.bias(d, "tt", 1.2)
    cur = lockrange.curve(0.5, predict.law(d.core, "tt", b, 1.2, None))
    gm_id = b.core.gm_s / b.core.id_a
    assert lockrange.channel_current(cur, 1e-3, 1e-3) == pytest.approx(gm_id * 1e-3, rel=0.02)
    assert lockrange.channel_current(cur, 0.262, 0.0) == 0.0
    with pytest.raises(LockRangeError, match="non-negative"):
        lockrange.channel_current(cur, 0.262, -1e-3)
