# ----------------------------------------------------------------------
# test_measure.py  Phase, amplitude and lock measurements
# ----------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dapsize import gmid, measure
from dapsize.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "ilfd.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}

F0 = 11.8e9
AMP = 0.35


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def uneven_time(t_stop, step=1e-12, seed=7):
    """Time points of about step, uneven as a simulator's."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.0, int(t_stop / step * 1.3) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop - 0.1 * step], t_stop)


def write_record(path, t, **vectors):
    names = list(vectors)
    with open(path, "w") as out:
        out.write(" time " + " ".join(names) + "\n")
        rows = np.column_stack([t] + [vectors[n] for n in names])
        np.savetxt(out, rows, fmt="%.10e")
    return path


def sines(t, f=F0, amp_i=AMP, amp_q=AMP, q_lag_deg=90.0, phase0=0.3):
    """I and Q with Q lagging I by q_lag_deg."""
    wt = 2 * np.pi * f * t + phase0
    return amp_i * np.cos(wt), amp_q * np.cos(wt - math.radians(q_lag_deg))


def phasors(t, vi, vq, f=F0, cycles=100):
    return (measure.fundamental(t, vi, f, t[-1], cycles),
            measure.fundamental(t, vq, f, t[-1], cycles))


# ----------------------------------------------------------------------
# Phase error, imbalance, amplitude
# ----------------------------------------------------------------------

def test_87_degree_shift_gives_3_degrees():
    t = uneven_time(10e-9)
    zi, zq = phasors(t, *sines(t, q_lag_deg=87.0))
    assert measure.phase_error_deg(zi, zq) == pytest.approx(3.0, abs=0.01)


def test_reversed_sequence_reads_about_180_never_0():
    t = uneven_time(10e-9)
    for lead in (90.0, 87.0, 93.0):
        zi, zq = phasors(t, *sines(t, q_lag_deg=-lead))
        assert abs(measure.phase_error_deg(zi, zq)) == pytest.approx(180.0 - abs(90 - lead), abs=0.01)
        assert abs(measure.phase_error_deg(zi, zq)) > 170.0


@pytest.mark.parametrize("error, passes", [(2.05, False), (-2.05, False), (1.95, True), (-1.95, True)])
def test_phase_error_just_past_the_limit(error, passes):
    limit = ROWS["phase_error_centre"]["max"]
    t = uneven_time(10e-9)
    zi, zq = phasors(t, *sines(t, q_lag_deg=90.0 - error))
    signed = measure.phase_error_deg(zi, zq)
    assert signed == pytest.approx(error, abs=0.005)
    assert (abs(signed) <= limit) == passes


@pytest.mark.parametrize("error, passes", [(0.51, False), (-0.51, False), (0.49, True), (-0.49, True)])
def test_imbalance_just_past_the_limit(error, passes):
    limit = ROWS["iq_imbalance_centre"]["max"]
    t = uneven_time(10e-9)
    zi, zq = phasors(t, *sines(t, amp_i=AMP * 10 ** (error / 20)))
    signed = measure.imbalance_db(zi, zq)
    assert signed == pytest.approx(error, abs=0.002)
    assert (abs(signed) <= limit) == passes


def test_imbalance_is_i_over_q():
    t = uneven_time(10e-9)
    zi, zq = phasors(t, *sines(t, amp_i=2 * AMP))
    assert measure.imbalance_db(zi, zq) == pytest.approx(6.02, abs=0.01)


def test_fundamental_amplitude_and_frequency_by_hand():
    t = uneven_time(10e-9)
    vi, _ = sines(t)
    assert abs(measure.fundamental(t, vi, F0, t[-1], 100)) == pytest.approx(AMP, rel=1e-4)
    assert measure.half_swing_v(t, vi, 5e-9, 10e-9) == pytest.approx(AMP, rel=1e-3)
    assert measure.frequency_hz(t, vi, 1e-9, 10e-9) == pytest.approx(F0, rel=1e-6)
    assert measure.frequency_hz(t, 1e-6 * np.ones_like(t), 1e-9, 10e-9) is None


def test_noise_counts_no_cycle():
    t = uneven_time(10e-9)
    noise = 2e-3 * np.random.default_rng(5).standard_normal(len(t))
    assert measure.frequency_hz(t, noise, 0.0, 10e-9) is None
    vi, _ = sines(t)
    assert measure.frequency_hz(t, vi + noise, 1e-9, 10e-9) == pytest.approx(F0, rel=1e-4)


def test_window_outside_the_record_fails():
    t = uneven_time(5e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.half_swing_v(t, np.sin(t), 4e-9, 6e-9)


# ----------------------------------------------------------------------
# Proof of lock
# ----------------------------------------------------------------------

FIN = 4 * F0
MIN_SWING = ROWS["startup_swing"]["min"]


def injected(t, f=F0, **kw):
    return sines(t, f=f, **kw)


def proof_of(t, vi, vq):
    return measure.prove_lock(t, vi, vq, FIN, MIN_SWING)


def test_locked_record_is_proven():
    t = uneven_time(40e-9)
    proof = proof_of(t, *injected(t))
    assert proof.locked, proof.reason
    assert proof.cycles == [measure.LOCK_CYCLES] * measure.LOCK_WINDOWS


def test_record_that_dies_halfway_fails_proof():
    t = uneven_time(40e-9)
    vi, vq = injected(t)
    fade = np.clip((30e-9 - t) / 10e-9, 0.0, 1.0)
    proof = proof_of(t, vi * fade, vq * fade)
    assert not proof.locked


def test_dead_record_fails_proof():
    t = uneven_time(40e-9)
    rng = np.random.default_rng(3)
    proof = proof_of(t, 1e-4 * rng.standard_normal(len(t)), 1e-4 * rng.standard_normal(len(t)))
    assert not proof.locked


def test_record_with_one_slipped_cycle_fails_proof():
    t = uneven_time(40e-9)
    # the output loses one whole cycle over 0.5 ns late in the record
    slip = 2 * np.pi * np.clip((t - 33e-9) / 0.5e-9, 0.0, 1.0)
    wt = 2 * np.pi * F0 * t - slip
    proof = proof_of(t, AMP * np.cos(wt), AMP * np.cos(wt - np.pi / 2))
    assert not proof.locked
    assert "cycles" in proof.reason


def test_record_that_slips_one_input_cycle_fails_proof():
    t = uneven_time(40e-9)
    # a quarter output cycle, one input cycle, keeps the cycle count
    slip = 0.5 * np.pi * np.clip((t - 33e-9) / 0.5e-9, 0.0, 1.0)
    wt = 2 * np.pi * F0 * t - slip
    proof = proof_of(t, AMP * np.cos(wt), AMP * np.cos(wt - np.pi / 2))
    assert not proof.locked


def test_record_in_the_wrong_sequence_fails_proof():
    t = uneven_time(40e-9)
    proof = proof_of(t, *injected(t, q_lag_deg=-90.0))
    assert not proof.locked
    assert "sequence" in proof.reason


def test_record_beating_past_the_phase_bound_fails_proof():
    t = uneven_time(40e-9)
    # 2 MHz off f_in / 4 drifts about 2 deg per 32-cycle window, 10 deg over six
    proof = proof_of(t, *injected(t, f=F0 + 2e6))
    assert not proof.locked
    assert "spreads" in proof.reason


def test_swing_just_under_the_floor_fails_proof():
    t = uneven_time(40e-9)
    assert proof_of(t, *injected(t, amp_i=MIN_SWING * 1.01, amp_q=MIN_SWING * 1.01)).locked
    assert not proof_of(t, *injected(t, amp_i=MIN_SWING * 0.99, amp_q=MIN_SWING * 1.01)).locked


# ----------------------------------------------------------------------
# Bench folders
# ----------------------------------------------------------------------

FREE_LOG = "start_ns = 30\nwindow_ns = 5\nramp_from_ns = 30\nramp_to_ns = 70\nstop_ns = 75\n"
KVCO = 1.1e9


def free_start(path, t_stop=30e-9, amp=AMP, q_lag_deg=90.0, vt=0.0, power_w=3e-3, f=None):
    t = uneven_time(t_stop, step=2e-12)
    f = f or F0 + KVCO * (vt - 0.6)
    vi, vq = sines(t, f=f, amp_i=amp, amp_q=amp, q_lag_deg=q_lag_deg)
    one = np.ones_like(t)
    write_record(path, t, vi=vi, vq=vq, vt=vt * one, vdd=1.2 * one, idd=power_w / 1.2 * one)


def free_ramp(path, amp=AMP, power_w=3e-3):
    t = uneven_time(75e-9, step=2e-12)
    vt = np.interp(t, [0, 30e-9, 70e-9, 75e-9], [0.0, 0.0, 1.2, 1.2])
    f = F0 + KVCO * (vt - 0.6)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    one = np.ones_like(t)
    write_record(path, t, vi=amp * np.cos(phase), vq=amp * np.cos(phase - np.pi / 2), vt=vt,
                 vdd=1.2 * one, idd=power_w / 1.2 * one)


def free_folder(folder, **starts):
    """A free run: the ramp and three starts, each start's arguments overridable."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(FREE_LOG)
    free_ramp(folder / "free_ramp.dat", **starts.get("ramp", {}))
    for name, vt in (("v0_lead", 0.0), ("v12_lag", 1.2), ("v12_lead", 1.2)):
        free_start(folder / f"free_{name}.dat", vt=vt, **starts.get(name, {}))
    return folder


@pytest.fixture(scope="module")
def free_ok(tmp_path_factory):
    return measure.free_figures(free_folder(tmp_path_factory.mktemp("free")))


def test_free_figures_by_hand(free_ok):
    assert free_ok["designed_sequence"] == 1.0
    assert free_ok["swing_v"] == pytest.approx(AMP, rel=2e-3)
    assert free_ok["power_mw"] == pytest.approx(3.0, rel=1e-6)
    assert free_ok["f0_v0_ghz"] == pytest.approx((F0 - 0.6 * KVCO) / 1e9, rel=1e-5)
    assert free_ok["f0_v06_ghz"] == pytest.approx(F0 / 1e9, rel=1e-5)
    assert free_ok["f0_v12_ghz"] == pytest.approx((F0 + 0.6 * KVCO) / 1e9, rel=1e-5)
    assert free_ok["kvco_mhz_per_v"] == pytest.approx(KVCO / 1e6, rel=0.01)
    assert free_ok["kvco_falls"] == 0 and free_ok["kvco_rises"] > 400
    assert free_ok["kvco_sign"] == 1.0


def test_free_swing_is_zero_unless_both_starts_settle(tmp_path):
    figures = measure.free_figures(free_folder(tmp_path, v12_lead={"q_lag_deg": -90.0}))
    assert figures["v12_lead_settled"] == 0.0
    assert figures["swing_v"] == 0.0


def test_free_swing_of_a_dead_start_reads_near_zero(tmp_path):
    figures = measure.free_figures(free_folder(tmp_path, v12_lag={"amp": 1e-4}))
    assert figures["swing_v"] < 1e-3
    assert figures["v12_lag_swing_v"] < 1e-3


@pytest.mark.parametrize("small, large", [("v0_lead", "v12_lag"), ("v12_lag", "v0_lead")])
def test_free_least_swing_and_greatest_power_in_both_orders(tmp_path, small, large):
    figures = measure.free_figures(free_folder(
        tmp_path, **{small: {"amp": 0.25, "power_w": 2.5e-3}, large: {"amp": 0.45, "power_w": 3.6e-3}}))
    assert figures["swing_v"] == pytest.approx(0.25, rel=2e-3)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-6)


def quad_folder(folder, f_out=F0, amp_q=AMP, q_lag_deg=90.0, pre_f0=F0, log_f0=None):
    folder.mkdir(parents=True, exist_ok=True)
    log_f0 = pre_f0 if log_f0 is None else log_f0
    (folder / "run.log").write_text(
        f"pre_from_ns = 10\npre_stop_ns = 15\ninject_ns = 40\ndead_v = 0.01\nf0_pre_ghz = {log_f0 / 1e9:.6g}\n"
        f"fin_hz = {4 * log_f0:.6g}\n")
    t = uneven_time(15e-9)
    write_record(folder / "quad_pre.dat", t, **dict(zip(("vi", "vq"), sines(t, f=pre_f0))))
    t = uneven_time(40e-9)
    vi, vq = sines(t, f=f_out, amp_q=amp_q, q_lag_deg=q_lag_deg)
    one = np.ones_like(t)
    write_record(folder / "quad_inj.dat", t, vi=vi, vq=vq, vdd=1.2 * one, idd=2.5e-3 * one)
    return folder


def test_quad_figures_locked(tmp_path):
    figures, proof = measure.quad_figures(quad_folder(tmp_path, q_lag_deg=88.5, amp_q=AMP / 1.05))
    assert proof.locked
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(1.05), abs=0.002)
    assert figures["power_mw"] == pytest.approx(3.0, rel=1e-6)


def test_quad_prints_failing_figures_without_lock(tmp_path):
    figures, proof = measure.quad_figures(quad_folder(tmp_path, q_lag_deg=-90.0))
    assert not proof.locked
    assert figures["phase_error_deg"] == 180.0
    assert figures["imbalance_db"] == 99.0


def test_quad_preamble_that_disagrees_with_the_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="preamble"):
        measure.quad_figures(quad_folder(tmp_path, log_f0=F0 * 1.001))


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_record_is_an_error_naming_the_file(tmp_path):
    folder = quad_folder(tmp_path)
    (folder / "quad_inj.dat").unlink()
    with pytest.raises(MeasureError, match="quad_inj.dat"):
        measure.quad_figures(folder)


def test_empty_record_is_an_error(tmp_path):
    folder = quad_folder(tmp_path)
    (folder / "quad_inj.dat").write_text("")
    with pytest.raises(MeasureError, match="quad_inj.dat: the record is empty"):
        measure.quad_figures(folder)


@pytest.mark.parametrize("damage", ["header", "row", "short", "time"])
def test_garbled_record_is_an_error(tmp_path, damage):
    folder = free_folder(tmp_path)
    path = folder / "free_v12_lag.dat"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = " x vi vq"
    elif damage == "row":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "short":
        lines[500] = " ".join(lines[500].split()[:-1])
    else:
        lines[500], lines[501] = lines[501], lines[500]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="free_v12_lag.dat"):
        measure.free_figures(folder)


def test_record_cut_short_is_an_error(tmp_path):
    folder = quad_folder(tmp_path)
    lines = (folder / "quad_inj.dat").read_text().splitlines()
    (folder / "quad_inj.dat").write_text("\n".join(lines[:-200]) + "\n")
    with pytest.raises(MeasureError, match="quad_inj.dat: the record ends at"):
        measure.quad_figures(folder)


def test_log_without_a_setting_is_an_error(tmp_path):
    folder = free_folder(tmp_path)
    (folder / "run.log").write_text(FREE_LOG.replace("window_ns = 5\n", ""))
    with pytest.raises(MeasureError, match="run.log: no line 'window_ns"):
        measure.free_figures(folder)


def test_command_fails_on_a_garbled_folder_and_prints_figures_on_a_good_one(tmp_path, capsys):
    folder = quad_folder(tmp_path / "good")
    assert measure.main(["quad", str(folder)]) == 0
    assert "phase_error_deg = " in capsys.readouterr().out
    (folder / "quad_pre.dat").write_text(" time vi vq\n1 2\n")
    assert measure.main(["quad", str(folder)]) == 1
    assert "quad_pre.dat" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Second simulation: the free bench against run A
# ----------------------------------------------------------------------

RUN_A_F0_TOL = 0.01


def run_bench(deck: Path, corner: str, work: Path) -> Path:
    """Run a bench deck with a header of the corner's MOS, MIM and resistor models, vdd, the
    spiral parameters and the schematic of ilfd_core, the parts of signoff's header it needs."""
    row = next(c for c in LIMITS["corner"] if c["name"] == corner)
    models = gmid.kit_dir() / "libs.tech" / "ngspice" / "models"
    header = [f"* {deck.name} at {corner}",
              f".lib {models}/cornerMOSlv.lib mos_{row['process']}",
              f".lib {models}/cornerCAP.lib cap_{row.get('cap', 'typ')}",
              f".lib {models}/cornerRES.lib res_{row.get('res', 'typ')}",
              f".param vdd={row['vdd']}"]
    header += [f".param {k}={v}" for k, v in row["params"].items()]
    header += [f".include {ROOT}/models/spiral.lib",
               f".include {ROOT}/cells/ilfd_core/ilfd_core.spice"]
    body = [line for line in deck.read_text().splitlines() if line.strip().lower() != ".end"]
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(gmid.kit_dir() / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    (work / "run.sp").write_text("\n".join(header + body + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (work / "run.log").write_text(done.stdout)
    assert done.returncode == 0, f"{deck.name}: {done.stdout[-400:]} {done.stderr[-400:]}"
    return work


def test_free_bench_f0_against_run_a(tmp_path):
    from test_predict import BENCHES, run_deck
    run_a = run_deck(BENCHES / "core_ac_tt.spice", tmp_path / "run_a")
    figures = measure.free_figures(run_bench(ROOT / "benches" / "free.sp", "tt", tmp_path / "free"))
    assert figures["f0_v06_ghz"] == pytest.approx(run_a["q-90_vt0.6_fosc_ghz"], rel=RUN_A_F0_TOL)


# ----------------------------------------------------------------------
# Bench decks on a dead core and on a locked one
# ----------------------------------------------------------------------

def deck_copy(deck: Path, work: Path, changes: dict[str, str]) -> Path:
    """A copy of the deck with lines changed, each of which must be found."""
    text = deck.read_text()
    for old, new in changes.items():
        assert old in text, f"{deck.name}: no line '{old}'"
        text = text.replace(old, new)
    work.mkdir(parents=True, exist_ok=True)
    copy = work / deck.name
    copy.write_text(text)
    return copy


def test_free_bench_on_a_dead_core_prints_no_swing(tmp_path):
    deck = deck_copy(ROOT / "benches" / "free.sp", tmp_path, {
        "IB vdd ib dc 100u": "IB vdd ib dc 0",
        "set start_ns = 30": "set start_ns = 10", "set ramp_from_ns = 30": "set ramp_from_ns = 10",
        "set ramp_to_ns = 70": "set ramp_to_ns = 20", "set stop_ns = 75": "set stop_ns = 25"})
    figures = measure.free_figures(run_bench(deck, "tt", tmp_path / "run"))
    assert figures["swing_v"] < 1e-3
    assert figures["designed_sequence"] == 0.0
    assert "f0_v06_ghz" not in figures


def test_quad_bench_on_a_dead_core_prints_failing_figures(tmp_path):
    deck = deck_copy(ROOT / "benches" / "quad.sp", tmp_path, {
        "IB vdd ib dc 100u": "IB vdd ib dc 0",
        "set pre_from_ns = 10": "set pre_from_ns = 5", "set pre_stop_ns = 15": "set pre_stop_ns = 8",
        "set inject_ns = 40": "set inject_ns = 20"})
    figures, proof = measure.quad_figures(run_bench(deck, "tt", tmp_path / "run"))
    assert figures["f0_pre_ghz"] == 0.0
    assert not proof.locked
    assert figures["phase_error_deg"] == 180.0 and figures["imbalance_db"] == 99.0


def test_quad_bench_proves_a_real_lock(tmp_path):
    """A copy with IBIAS 120 uA, for a swing over 0.3 V, injected 25 MHz above 4 f0.

    The first hand sizing's lock window lies above 4 f0 (Predictor, Section
    5.2), so the copy injects inside it.
    """
    deck = deck_copy(ROOT / "benches" / "quad.sp", tmp_path, {
        "IB vdd ib dc 100u": "IB vdd ib dc 120u", "let fin4 = 4*f0": "let fin4 = 4*f0 + 25e6"})
    figures, proof = measure.quad_figures(run_bench(deck, "tt", tmp_path / "run"))
    assert proof.locked, proof.reason
    assert figures["phase_error_deg"] < 0.5 and figures["imbalance_db"] < 0.05


# ----------------------------------------------------------------------
# Specification's least swing
# ----------------------------------------------------------------------

def test_least_swing_is_the_specification_figure():
    row = next(r for r in LIMITS["spec"] if r["name"] == "startup_swing")
    assert measure.min_swing_v() == row["min"] == 0.3


@pytest.mark.parametrize("text,match", [
    (None, r"nothere\.toml: cannot read the specification"),
    ('[[spec]\nname = "startup_swing"\n', r"limits\.toml: not valid TOML"),
    ('[[spec]]\nname = "startup_swing"\nmax = 0.3\n', r"limits\.toml: no startup_swing row with a min"),
])
def test_missing_or_garbled_specification_fails(tmp_path, text, match):
    path = tmp_path / ("nothere.toml" if text is None else "limits.toml")
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=match):
        measure.min_swing_v(path)

