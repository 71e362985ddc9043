# ----------------------------------------------------------------------
# test_lockrange.py  Superharmonic lock range and the injection
# ----------------------------------------------------------------------

import dataclasses
import math
import os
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


def rlc_crossing(q, angle):
    """f where the RLC's phase is angle: Q (x - 1/x) = tan(angle), x = f / F0."""
    t = math.tan(angle) / q
    return F0 * (t + math.sqrt(t * t + 4)) / 2


def circle_turn(r):
    """Largest turn of 1 + r e^(j psi) over psi, sampled; asin r for r < 1."""
    psi = np.linspace(0, 2 * math.pi, 7201)
    return float(np.max(np.abs(np.angle(1 + r * np.exp(1j * psi)))))


@pytest.fixture(scope="module")
def tt():
    """The first sizing and the predictor's quasi-static set-up of corner tt, as its runs were made."""
    d = predict.design()
    return d, predict.corner_of(d, "tt", predict.Options(var_model="qs"))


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


def test_width_ratio_just_below_zero_fails():
    law = lockrange.square_law(VOV)
    # m = 0: the core pair alone, gm of a device at I_tail / 4, 1 / (2 Vov) per unit I_tail
    alone = lockrange.steering8(1e-3, 0.0, law)
    assert alone.fundamental == pytest.approx(1e-3 / (2 * VOV), rel=1e-3)
    with pytest.raises(LockRangeError, match="width ratio -1e-09 not negative"):
        lockrange.steering8(1e-3, -1e-9, law)


def test_channel_current_not_positive_at_one_sample_fails():
    law = lockrange.square_law(VOV)
    tail = np.ones(lockrange.STEERING_SAMPLES)
    tail[17] = 1e-3
    assert lockrange.steering8(0.3, 0.5, law, tail=tail).fundamental.real > 0
    tail[17] = 0.0
    with pytest.raises(LockRangeError, match="positive at every sample"):
        lockrange.steering8(0.3, 0.5, law, tail=tail)
    with pytest.raises(LockRangeError, match="positive at every sample"):
        lockrange.steering8(0.3, 0.5, law, tail=np.ones(lockrange.STEERING_SAMPLES - 1))


# ----------------------------------------------------------------------
# Device law
# ----------------------------------------------------------------------

def test_law_on_an_uneven_grid_fails():
    x = np.array([0.0, 0.002, 0.005])
    with pytest.raises(LockRangeError, match="even grid"):
        lockrange.Law(x, np.ones(3), np.ones(3))


def test_law_just_at_and_past_its_last_node():
    law = lockrange.square_law(VOV)
    last = law.dv_v[-1]
    # square law at 2 V: (1 + 2 / Vov)^2 and its slope 2 (1 + 2 / Vov) / Vov
    current, gm = law.at(np.array([last]))
    assert current[0] == pytest.approx((1 + 2.0 / VOV) ** 2, rel=1e-12)
    assert gm[0] == pytest.approx(2 * (1 + 2.0 / VOV) / VOV, rel=1e-12)
    with pytest.raises(LockRangeError, match="past the device law's 2 V"):
        law.at(np.array([last + 1e-6]))


# ----------------------------------------------------------------------
# Free-running swing
# ----------------------------------------------------------------------

def test_swing_just_under_and_just_over_unit_loop_gain():
    cur = lockrange.curve(0.5, lockrange.square_law(VOV))
    i_tail = 1e-3
    # small-signal loop gain 1 where G = I_tail / (3 Vov), the core pair's gm
    g_unit = i_tail / (3 * VOV)
    assert cur.fundamental.real[0] * i_tail / cur.a_v[0] == pytest.approx(g_unit, rel=1e-3)
    assert cur.swing(g_unit * 1.002, i_tail) == 0.0
    small = cur.swing(g_unit / 1.002, i_tail)
    assert 0 < small < 0.03
    assert cur.swing(g_unit / 1.1, i_tail) > 3 * small


def test_swing_past_its_curve_fails():
    cur = lockrange.curve(0.5, lockrange.square_law(VOV))
    i_tail = 1e-3
    g_last = cur.fundamental.real[-1] * i_tail / cur.a_v[-1]
    assert cur.swing(g_last * 1.002, i_tail) == pytest.approx(cur.a_v[-1], rel=0.01)
    with pytest.raises(LockRangeError, match="exceeds 1.5 V, past the steering curve"):
        cur.swing(g_last / 1.002, i_tail)


# ----------------------------------------------------------------------
# Lock angle
# ----------------------------------------------------------------------

def test_circle_gives_the_wide_injection_form_of_adler():
    # a circle of radius r turns the current by asin r at most
    turn = circle_turn(0.3)
    assert turn == pytest.approx(math.asin(0.3), rel=1e-4)
    edges = lockrange.edges(rlc_phase(10.0), 0.0, turn, F0)
    half = (edges.f_high_hz - edges.f0_hz) / edges.f0_hz
    assert half == pytest.approx(0.3 / math.sqrt(1 - 0.09) / (2 * 10.0), rel=0.02)


def test_zero_injection_gives_zero_range():
    cur = lockrange.curve(0.5, lockrange.square_law(VOV))
    assert lockrange.injected_angles(cur, 0.3, 0.0) == (0.0, 0.0)
    edges = lockrange.edges(rlc_phase(10.0), 0.3, 0.0, F0)
    assert edges.f_low_hz == edges.f0_hz == edges.f_high_hz
    assert edges.range_hz == 0.0


def test_more_injection_widens_and_higher_q_narrows():
    cur = lockrange.curve(0.5, lockrange.square_law(VOV))
    weak = lockrange.injected_angles(cur, 0.3, 0.25)
    strong = lockrange.injected_angles(cur, 0.3, 0.5)
    assert 0 < weak[1] < strong[1]
    assert strong[0] < weak[0] < 0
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
# Edges
# ----------------------------------------------------------------------

def test_edges_straddle_four_f0():
    e = lockrange.edges(rlc_phase(7.0), 0.4, 0.05, F0)
    assert e.in_low_hz < 4 * e.f0_hz < e.in_high_hz


def test_edges_of_an_rlc_by_hand():
    # unequal angles down and up, so that swapped edges fail
    e = lockrange.edges(rlc_phase(7.0), 0.3, 0.05, F0, phi_low=-0.08)
    assert e.f0_hz == pytest.approx(rlc_crossing(7.0, 0.3), rel=1e-9)
    assert e.f_low_hz == pytest.approx(rlc_crossing(7.0, 0.22), rel=1e-9)
    assert e.f_high_hz == pytest.approx(rlc_crossing(7.0, 0.35), rel=1e-9)


@pytest.mark.parametrize("phi_low,phi_high,inside", [
    (-0.1, math.pi / 2 - 1e-3, True),
    (-0.1, math.pi / 2, False),
    (-(math.pi / 2 - 1e-3), 0.1, True),
    (-math.pi / 2, 0.1, False),
    (-0.1, -1e-9, False),
    (1e-9, 0.1, False),
])
def test_lock_angles_just_inside_and_outside_their_range(phi_low, phi_high, inside):
    # Q of 1e4 takes the phase to within 1 mrad of +-90 deg inside the band
    args = (rlc_phase(1e4), 0.0, phi_high, F0)
    if inside:
        e = lockrange.edges(*args, phi_low=phi_low)
        assert e.f_low_hz == pytest.approx(rlc_crossing(1e4, phi_low), rel=1e-9)
        assert e.f_high_hz == pytest.approx(rlc_crossing(1e4, phi_high), rel=1e-9)
    else:
        with pytest.raises(LockRangeError, match="outside -pi/2 to pi/2"):
            lockrange.edges(*args, phi_low=phi_low)


def test_phase_that_never_reaches_the_edge_fails():
    # Q 10 at the band's top, 1.4 F0: atan(10 (1.4 - 1 / 1.4)) = 1.42598 rad
    top = math.atan(10 * (1.4 - 1 / 1.4))
    assert top == pytest.approx(1.42598, abs=1e-5)
    e = lockrange.edges(rlc_phase(10.0), 0.3, top - 0.3 - 1e-3, F0)
    assert e.f_high_hz < 1.4 * F0
    with pytest.raises(LockRangeError, match="does not reach 81.8 deg between 11.17 and 15.4 GHz"):
        lockrange.edges(rlc_phase(10.0), 0.3, top - 0.3 + 1e-3, F0)
    with pytest.raises(LockRangeError, match="does not reach -85"):
        lockrange.edges(rlc_phase(10.0), 0.0, 0.1, F0, phi_low=-math.radians(85))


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


def test_match_currents_against_ngspice(tmp_path, tt):
    kit = gmid.kit_dir()
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    ca = 1 / (2 * math.pi * F4 * 6.4)
    deck = tmp_path / "match.sp"
    deck.write_text(MATCH_DECK.format(lib=ROOT / "models/spiral.lib", v=lockrange.v_open(), ca=ca))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    found = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    assert done.returncode == 0 and len(found) == 4, done.stdout[-500:] + done.stderr[-500:]

    corner = predict.corners()["tt"]
    kit_c = predict.cmim("typ")
    w = 2 * math.pi * F4
    y_a = 1 / Z_A
    d, cor = tt
    y_l5 = predict.l5_admittance(d.match_l, F4, corner)
    for form, side in (("series", 17.35), ("lsection", 17.9)):
        c1 = predict._cmim_f({"w_um": side, "l_um": side}, kit_c)
        got = lockrange.inject(form, y_l5, predict._series_rc(kit_c["esr_ohm"], c1, w), y_a, y_a.real)
        assert abs(got.i_in_a) == pytest.approx(found[f"i_{form}"], rel=0.01), form
        assert abs(got.v_a_v) == pytest.approx(found[f"a_{form}"], rel=0.01), form
    # the L-section drives node A harder; its small-signal channel current passes
    # the cap, while the channels' large-signal current of both forms stays under it
    assert found["a_lsection"] > found["a_series"]
    _, g_channels = predict.node_a(cor.bias, F4)
    assert found["a_lsection"] * g_channels > lockrange.INJECTION_CAP * cor.bias.i_tail_a
    for form in ("series", "lsection"):
        assert lockrange.channel_current(cor.curve, 0.262, found[f"a_{form}"]) < lockrange.INJECTION_CAP


# ----------------------------------------------------------------------
# Channel current and its cap
# ----------------------------------------------------------------------

def test_cap_just_past_the_limit():
    assert lockrange.capped(5.5e-3, 2.79e-3) == 5.5e-3
    assert lockrange.capped(5.6e-3, 2.79e-3) == pytest.approx(2 * 2.79e-3)
    with pytest.raises(LockRangeError, match="tail current"):
        lockrange.capped(1e-3, 0.0)


def test_cap_on_the_lsection_drive(tt):
    # the L-section of run lock_fit, 486 fF into node A, at tt and VTUNE 0.6 V
    d, cor = tt
    lsec = dataclasses.replace(d, match_form="lsection",
                               match_c={"model": "cap_cmim", "w_um": 17.95, "l_um": 17.95})
    got = predict.at_vtune(lsec, cor, 0.6, predict.Options(var_model="qs"))
    i_tail = cor.bias.i_tail_a
    small = got["i_channels_ma"] * 1e-3
    large = lockrange.channel_current(cor.curve, got["swing_v"], got["v_a_mv"] * 1e-3) * i_tail
    # small-signal 7.96 mA past the cap of 2 I_tail = 5.58 mA; large-signal 4.04 mA
    assert small > lockrange.INJECTION_CAP * i_tail
    assert lockrange.capped(small, i_tail) == pytest.approx(2 * i_tail, rel=1e-12)
    assert lockrange.capped(large, i_tail) == large < 2 * i_tail
    assert got["i4_ma"] == pytest.approx(large * 1e3, rel=1e-12)


def test_channel_current_of_a_small_drive_by_hand(tt):
    # all eight devices at one gm/ID: the channels answer V_A with (gm/ID) I_tail V_A
    _, cor = tt
    gm_id = cor.bias.core.gm_s / cor.bias.core.id_a
    assert lockrange.channel_current(cor.curve, 1e-3, 1e-3) == pytest.approx(gm_id * 1e-3, rel=0.02)
    assert lockrange.channel_current(cor.curve, 0.262, 0.0) == 0.0
    with pytest.raises(LockRangeError, match="non-negative"):
        lockrange.channel_current(cor.curve, 0.262, -1e-3)


# Quasi-static run of the eight devices, one copy per injection phase psi
# of the model, drains on VDD and bulk on VSS, and the same with VDS and VSB
# held at their bias as the model's law holds them
CHANNEL_DECK = """* channels.sp  Channel current of qvco_core under a node A drive
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 dc {vdd}
VIP ip 0 sin({vdd} {half} {f} 0 0 90)
VIM im 0 sin({vdd} {minus} {f} 0 0 90)
VQP qp 0 sin({vdd} {half} {f} 0 0 0)
VQM qm 0 sin({vdd} {minus} {f} 0 0 0)
{copies}
.control
set num_threads=1
tran {step} {stop} 0 {step}
linearize
wrdata channels.txt {vectors}
.endc
.end
"""

# Gate frequency, samples per period, periods and coupling capacitor
CHANNEL_F_HZ = 10e6
CHANNEL_POINTS = 128
CHANNEL_PERIODS = 12
CHANNEL_C_F = 5e-9

# Model against ngspice: the 25 mV nodes of the gm/ID table and the device
# capacitances at 10 MHz leave under 1 %
CHANNEL_TOL = 0.03

GROUPS = ("vdd", "held")


def _channel_copy(group, k, d, v_a0, vds0, i_tail, v_a):
    n = f"{group}{k}"
    lines = [f"* {group}, psi {90 * k} deg"]
    if group == "vdd":
        lines.append(f"VD{n} vdd d{n} dc 0")
        bulk = "0"
    else:
        lines += [f"ED{n} xd{n} 0 a{n} 0 1", f"VE{n} e{n} xd{n} dc {vds0}", f"VD{n} e{n} d{n} dc 0",
                  f"EB{n} xb{n} 0 a{n} 0 1", f"VB{n} b{n} xb{n} dc {-v_a0}"]
        bulk = f"b{n}"
    for index, (_, gate, kind) in enumerate(lockrange.DEVICES, start=1):
        dev = d.core if kind == "core" else d.coupling
        lines.append(f"XM{index}{n} d{n} {gate.lower()} a{n} {bulk} sg13_lv_nmos "
                     f"w={dev['w_um']}u l={dev['l_um']}u ng={dev['ng']}")
    # node A: ideal tail sink, and the drive v_a cos(4 wt + psi) through a large C
    lines += [f"IT{n} a{n} 0 dc {i_tail}", f"CB{n} a{n} s{n} {CHANNEL_C_F}",
              f"VS{n} s{n} 0 sin(0 {v_a} {4 * CHANNEL_F_HZ} 0 0 {90 + 90 * k})",
              f".nodeset v(a{n})={v_a0}"]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def channel_run(tt, tmp_path_factory):
    """Model and ngspice figures of the series form's drive at tt, VTUNE 0.6 V."""
    d, cor = tt
    if cor.curve.lag_rad != 0.0:
        raise RuntimeError("the deck drives the coupling gates without a lag")
    point = predict.at_vtune(d, cor, 0.6, predict.Options(var_model="qs"))
    b, vdd = cor.bias, cor.spec["vdd_v"]
    swing, v_a = point["swing_v"], point["v_a_mv"] * 1e-3
    copies = [_channel_copy(g, k, d, b.v_a, vdd - b.v_a, b.i_tail_a, v_a) for g in GROUPS for k in range(4)]
    vectors = " ".join(f"i(VD{g}{k}) v(a{g}{k})" for g in GROUPS for k in range(4))
    step = 1 / (CHANNEL_F_HZ * CHANNEL_POINTS)
    work = tmp_path_factory.mktemp("channels")
    (work / "channels.sp").write_text(CHANNEL_DECK.format(
        vdd=vdd, half=swing / 2, minus=-swing / 2, f=CHANNEL_F_HZ, copies="\n".join(copies),
        step=step, stop=CHANNEL_PERIODS / CHANNEL_F_HZ, vectors=vectors))
    shutil.copy(gmid.kit_dir() / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "channels.sp"], cwd=work, capture_output=True, text=True,
                          timeout=60, env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    out = work / "channels.txt"
    if done.returncode != 0 or re.search(r"error|singular|failed", log, re.IGNORECASE) or not out.is_file():
        raise RuntimeError(f"ngspice failed on {work / 'channels.sp'}: {log[-500:]}")

    # last gate period, every second column a value
    data = np.loadtxt(out)
    if data.shape != (CHANNEL_PERIODS * CHANNEL_POINTS + 1, 4 * len(GROUPS) * 2 * 2):
        raise RuntimeError(f"{out}: {data.shape} values, not one row per time step")
    last = data[-CHANNEL_POINTS - 1:-1]
    phasor = np.exp(-4j * 2 * np.pi * CHANNEL_F_HZ * last[:, 0])
    figures = {}
    for g_index, group in enumerate(GROUPS):
        cols = [(last[:, 4 * (4 * g_index + k) + 1], last[:, 4 * (4 * g_index + k) + 3]) for k in range(4)]
        current = np.mean([abs(2 * np.mean(i * phasor)) for i, _ in cols])
        node = np.mean([abs(2 * np.mean(v * phasor)) for _, v in cols])
        # settled: mean current I_tail, node A at the drive less the C's share
        if any(abs(np.mean(i) / b.i_tail_a - 1) > 1e-3 for i, _ in cols) or abs(node / v_a - 1) > 0.02:
            raise RuntimeError(f"{out}: the {group} copies did not settle to I_tail and v_a")
        # the model at node A's amplitude as the run shows it
        model = lockrange.channel_current(cor.curve, swing, float(node)) * b.i_tail_a
        figures[group] = (float(current), model)
    return figures


def test_channel_current_with_vds_and_vsb_held_against_ngspice(channel_run):
    sim, model = channel_run["held"]
    assert model == pytest.approx(sim, rel=CHANNEL_TOL)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: tests:miss:channel_current_body_effect")
def test_channel_current_against_ngspice(channel_run):
    sim, model = channel_run["vdd"]
    assert model == pytest.approx(sim, rel=CHANNEL_TOL)
