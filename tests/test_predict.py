# ----------------------------------------------------------------------
# test_predict.py  Predictor of the first sizing against its runs
# ----------------------------------------------------------------------

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dapsize import cli, gmid, predict, varactor
from dapsize.predict import PredictError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sizing"

# Agreement with the small-signal run A and the transient run F
RUN_A_TOL = 0.10
RUN_F_F0_TOL = 0.03
RUN_F_SWING_TOL = 0.10
POWER_TOL = 0.02


def run_deck(deck: Path, work: Path) -> dict:
    """Run one committed deck of First hand sizing in a scratch folder; its name = number lines."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(gmid.kit_dir() / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.MULTILINE))
    assert done.returncode == 0 and found, f"{deck.name}: {done.stdout[-400:]} {done.stderr[-400:]}"
    return {k: float(v) for k, v in found.items()}


# Runs A and F, the transient lock runs and the figures of Predictor, Section
# 4.1, used the kit's quasi-static model on every device: they are held
# against the quasi-static prediction.
QS = predict.Options(var_model="qs")


@pytest.fixture(scope="module")
def first():
    """The quasi-static predicted figures of the committed sizing at every corner."""
    return predict.predict(predict.design(), QS)


@pytest.fixture(scope="module")
def worse():
    """The predicted figures of the committed sizing under the worse of the two varactor models."""
    return predict.predict(predict.design())


@pytest.fixture(scope="module")
def run_a(tmp_path_factory):
    work = tmp_path_factory.mktemp("run_a")
    return {c: run_deck(BENCHES / f"core_ac_{c}.spice", work) for c in ("tt", "ff", "ss")}


@pytest.fixture(scope="module")
def run_f(tmp_path_factory):
    return run_deck(BENCHES / "free_tran_tt.spice", tmp_path_factory.mktemp("run_f"))


# ----------------------------------------------------------------------
# Second simulation: run A (small signal) and run F (transient)
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_designed_mode_at_vtune_0_against_run_a(first, run_a, corner):
    got = first["corners"][corner]["vtune"]["0"]
    assert got["margin"] == pytest.approx(run_a[corner]["q-90_vt0_margin"], rel=RUN_A_TOL)
    assert got["f0_ghz"] == pytest.approx(run_a[corner]["q-90_vt0_fosc_ghz"], rel=RUN_A_TOL)
    assert got["f_start_ghz"] == pytest.approx(run_a[corner]["q-90_vt0_fosc_ghz"], rel=RUN_A_TOL)


@pytest.mark.parametrize("corner", ["tt", "ff"])
@pytest.mark.parametrize("vtune", ["0", "0.6", "1.2"])
def test_other_mode_against_run_a(first, run_a, corner, vtune):
    got = first["corners"][corner]["vtune"][vtune]["margin_other"]
    assert got == pytest.approx(run_a[corner][f"q90_vt{vtune}_margin"], rel=RUN_A_TOL)


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_bias_and_power_against_run_a(first, run_a, corner):
    got = first["corners"][corner]
    assert got["v_a_v"] == pytest.approx(run_a[corner]["op_vA_v"], rel=0.01)
    assert got["i_tail_ma"] == pytest.approx(run_a[corner]["op_itail_ma"], rel=0.01)
    assert got["gm_core_ms"] == pytest.approx(run_a[corner]["op_gm_core_ms"], rel=0.01)
    assert got["power_mw"] == pytest.approx(run_a[corner]["op_power_mw"], rel=POWER_TOL)
    y_a, _ = predict.node_a(predict.bias(predict.design(), corner, 1.2), 45e9)
    assert 1 / y_a == pytest.approx(complex(run_a[corner]["a_z_re_ohm"], run_a[corner]["a_z_im_ohm"]), rel=0.05)


@pytest.mark.parametrize("vtune", ["0", "0.6"])
def test_free_running_against_run_f(first, run_f, vtune):
    got = first["corners"]["tt"]["vtune"][vtune]
    assert got["f0_ghz"] == pytest.approx(run_f[f"vt{vtune}_f0_ghz"], rel=RUN_F_F0_TOL)
    assert got["swing_v"] == pytest.approx(run_f[f"vt{vtune}_swing_i_v"], rel=RUN_F_SWING_TOL)
    assert first["corners"]["tt"]["power_mw"] == pytest.approx(run_f[f"vt{vtune}_power_mw"], rel=POWER_TOL)


# ----------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------

def test_kvco_from_the_varactor_slope(first):
    # df / dV = (f0 / 2) |dC/dV| / C of the node, one varactor per output
    d = predict.design()
    got = first["corners"]["tt"]
    f0 = got["vtune"]["0.6"]["f0_ghz"]
    c_node = got["vtune"]["0.6"]["c_node_f"]
    c = [varactor.lookup("tt", d.varactor["l_um"], v, d.varactor["w_um"]).c_f for v in (0.575, 0.625)]
    hand = f0 / 2 * (c[0] - c[1]) / 0.05 / c_node
    assert got["kvco_ghz_v"] == pytest.approx(hand, rel=0.05)


def test_edges_straddle_four_f0_and_the_band(first):
    for corner in first["corners"].values():
        for p in corner["vtune"].values():
            assert p["f_low_ghz"] < 4 * p["f0_ghz"] < p["f_high_ghz"]
        assert corner["range_tuned_ghz"] == pytest.approx(corner["f_high_ghz"] - corner["f_low_ghz"])


def test_phase_budget_of_the_committed_sizing(first):
    # Predictor, Section 4: 4.05 deg at tt, 1.35 deg of sigma at VTUNE 1.2 V
    assert first["corners"]["tt"]["phase_budget_deg"] == pytest.approx(4.05, abs=0.05)


def _device(gm_s, id_a):
    return predict.Device(id_a, gm_s, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


def test_pair_sigma_by_hand():
    # gm/ID 10 /V, W L = 4 um2: hypot(10 /V x 4 mV / 2, 0.5 % / 2) = 2.0156 %
    mm = {"sg13g2_lv_nmos_delvto_mm": 0.004, "sg13g2_lv_nmos_factuo_mm": 0.005}
    got = predict._pair_sigma(_device(10e-3, 1e-3), {"w_um": 4.0, "l_um": 1.0}, mm)
    assert got == pytest.approx(0.020156, rel=1e-4)


def test_node_and_pair_sigmas_by_hand():
    # cap_cmim 10 x 10 um at 1.5 fF/um2 is 150 fF, 1 % / 10 gives 0.15 fF; the
    # varactor's 100 fF/V x 2.2 mV / sqrt(4 um2) gives 0.11 fF; hypot 0.1860 fF
    # over 300 fF. Pairs at gm/ID 10 /V: core 4 um2 as above, coupling 16 um2
    # hypot(10 /V x 4 mV / 4, 0.5 % / 4) = 1.0078 %.
    d = dataclasses.replace(predict.design(), tank_c={"w_um": 10.0, "l_um": 10.0},
                            varactor={"w_um": 4.0, "l_um": 1.0}, core={"w_um": 4.0, "l_um": 1.0},
                            coupling={"w_um": 16.0, "l_um": 1.0})
    kit = {"carea_f_m2": 1.5e-3, "cjsw_f_m": 0.0, "esr_ohm": 0.055}
    mm = {"cap_carea_mm": 0.01, "sg13g2_lv_pmos_delvto_mm": 0.0022,
          "sg13g2_lv_nmos_delvto_mm": 0.004, "sg13g2_lv_nmos_factuo_mm": 0.005}
    b = predict.Bias(0.6, 0.5, 3e-3, _device(10e-3, 1e-3), _device(5e-3, 0.5e-3), _device(20e-3, 3e-3))
    got = predict.sigma_rel(d, kit, b, mm, {"dc_dv_f": 100e-15, "c_node_f": 300e-15})
    assert got == pytest.approx({"c": 6.200e-4, "core": 0.020156, "coupling": 0.010078}, rel=1e-3)


def test_pair_sigmas_of_the_committed_sizing(first):
    # gm/ID 15.57 /V from run A, 7.233 mS over I_tail / 6 = 0.4645 mA; the
    # kit's 3.9 mV and 0.5 % over sqrt(13 um2) (core) and sqrt(6.5 um2) (coupling)
    got = first["corners"]["tt"]["sigma_rel"]
    assert got["core"] == pytest.approx(0.01690, rel=0.01)
    assert got["coupling"] == pytest.approx(0.02390, rel=0.01)


# ----------------------------------------------------------------------
# Corner picks
# ----------------------------------------------------------------------

# VTUNE points in the predictor's order, reversed and rotated
ORDERS = [(0.0, 0.6, 1.2), (1.2, 0.6, 0.0), (0.6, 1.2, 0.0)]
VTUNES = (0.0, 0.6, 1.2)


def _point(swing=0.25, f_low=45.0, f_high=45.1, range_mhz=50.0, k=0.0, phase_sd=1.0, amp_sd=0.1):
    """One oscillating VTUNE point as the predictor leaves it."""
    return {"swing_v": swing, "f_low_ghz": f_low, "f_high_ghz": f_high, "range_mhz": range_mhz,
            "phase_k_deg": k, "phase_mc_sigma_deg": phase_sd, "imbalance_mc_sigma_db": amp_sd}


def _dead():
    """A VTUNE point without oscillation, as at_vtune leaves it."""
    return {"swing_v": 0.0, "f_low_ghz": None, "f_high_ghz": None, "range_mhz": None}


def _picks(points, order, sigmas=None):
    return predict.picks({vt: points[vt] for vt in order}, sigmas)


def _spread(key, values):
    return {vt: _point(**{key: v}) for vt, v in zip(VTUNES, values)}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("values", [(0.30, 0.25, 0.20), (0.20, 0.30, 0.25), (0.25, 0.20, 0.30)])
def test_swing_is_the_least_over_vtune(order, values):
    assert _picks(_spread("swing", values), order)["swing_v"] == 0.20


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("values", [(40.0, 55.0, 61.0), (61.0, 40.0, 55.0), (55.0, 61.0, 40.0)])
def test_fixed_range_is_the_least_over_vtune(order, values):
    assert _picks(_spread("range_mhz", values), order)["range_fixed_mhz"] == 40.0


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("missing", VTUNES)
def test_fixed_range_needs_a_range_at_every_vtune(order, missing):
    points = _spread("range_mhz", (40.0, 55.0, 61.0))
    points[missing]["range_mhz"] = None
    assert _picks(points, order)["range_fixed_mhz"] is None


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("values", [(1.0, 1.3, 1.2), (1.3, 1.2, 1.0), (1.2, 1.0, 1.3)])
def test_phase_budget_is_the_greatest_over_vtune(order, values):
    # 3 x 1.3 deg
    assert _picks(_spread("phase_sd", values), order)["phase_budget_deg"] == pytest.approx(3.9)


@pytest.mark.parametrize("order", ORDERS)
def test_phase_budget_is_k_error_plus_three_sigma(order):
    # |-0.4| + 3 x 0.5 = 1.9 deg at VTUNE 0, against 0.6 and 1.0 deg
    points = {0.0: _point(k=-0.4, phase_sd=0.5), 0.6: _point(k=0.0, phase_sd=0.2), 1.2: _point(k=0.1, phase_sd=0.3)}
    assert _picks(points, order)["phase_budget_deg"] == pytest.approx(1.9)


@pytest.mark.parametrize("order", ORDERS)
def test_phase_budget_is_the_greatest_sum_not_the_sum_of_greatest(order):
    # 2.0 + 3 x 0.1 = 2.3 deg beats 3 x 0.7 = 2.1 deg; the separate greatest would give 4.1
    points = {0.0: _point(k=2.0, phase_sd=0.1), 0.6: _point(k=0.0, phase_sd=0.7), 1.2: _point(k=0.0, phase_sd=0.5)}
    assert _picks(points, order)["phase_budget_deg"] == pytest.approx(2.3)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("values", [(0.10, 0.17, 0.12), (0.17, 0.12, 0.10), (0.12, 0.10, 0.17)])
def test_imbalance_is_three_times_the_greatest_sigma(order, values):
    # 3 x 0.17 dB
    assert _picks(_spread("amp_sd", values), order)["imbalance_3sigma_db"] == pytest.approx(0.51)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("values,worst", [((0.3, -0.5, 0.4), -0.5), ((-0.3, 0.5, -0.4), 0.5),
                                          ((-0.6, 0.5, 0.4), -0.6), ((0.3, 0.5, -0.7), -0.7)])
def test_k_error_keeps_the_sign_of_the_greatest_magnitude(order, values, worst):
    assert _picks(_spread("k", values), order)["phase_k_deg"] == worst


def test_k_error_of_equal_magnitudes_is_not_decided_by_the_order():
    points = _spread("k", (0.5, 0.1, -0.5))
    assert len({_picks(points, order)["phase_k_deg"] for order in ORDERS}) == 1


@pytest.mark.parametrize("order", ORDERS)
def test_band_edges_are_taken_at_the_end_vtunes(order):
    # f_low at VTUNE 0 and f_high at 1.2 V, though 0.6 V holds a lower f_low and a higher f_high
    points = {0.0: _point(f_low=43.0, f_high=43.1), 0.6: _point(f_low=41.0, f_high=50.0),
              1.2: _point(f_low=47.8, f_high=47.9)}
    got = _picks(points, order)
    assert (got["f_low_ghz"], got["f_high_ghz"]) == (43.0, 47.9)
    assert got["range_tuned_ghz"] == pytest.approx(4.9)


@pytest.mark.parametrize("order", ORDERS)
def test_tuning_of_the_wrong_sign_gives_no_tuned_band(order):
    # f falls with VTUNE: f_high at 1.2 V lies below f_low at 0 V, so no VTUNE band is contiguous upward
    points = {0.0: _point(f_low=49.6, f_high=49.7), 0.6: _point(f_low=49.4, f_high=49.5),
              1.2: _point(f_low=49.2, f_high=49.3)}
    assert _picks(points, order)["range_tuned_ghz"] == 0.0


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("dead", VTUNES)
def test_a_point_without_swing_voids_the_band_and_the_quadrature_figures(order, dead):
    points = {vt: _point(k=-0.2) for vt in VTUNES} | {dead: _dead()}
    got = _picks(points, order)
    assert got["swing_v"] == 0.0
    assert got["range_tuned_ghz"] is None and got["range_fixed_mhz"] is None
    assert got["phase_k_deg"] is None and got["phase_budget_deg"] is None
    assert got["imbalance_3sigma_db"] is None


@pytest.mark.parametrize("order", ORDERS)
def test_sigmas_are_those_of_the_greatest_budget(order):
    points = _spread("phase_sd", (1.0, 1.3, 1.2))
    sigmas = {0.0: {"c": 1e-4}, 0.6: {"c": 2e-4}, 1.2: {"c": 3e-4}}
    assert _picks(points, order, sigmas)["sigma_rel"] == {"c": 2e-4}


def test_committed_corner_figures_are_those_of_their_vtune(first):
    # Predictor, Section 4: least swing and fixed range at VTUNE 0 (0.192 V, 40 MHz at tt)
    got = first["corners"]["tt"]
    assert got["f_low_ghz"] == got["vtune"]["0"]["f_low_ghz"]
    assert got["f_high_ghz"] == got["vtune"]["1.2"]["f_high_ghz"]
    assert got["swing_v"] == pytest.approx(0.192, abs=0.002)
    assert got["range_fixed_mhz"] == pytest.approx(40, abs=1)


# ----------------------------------------------------------------------
# Senses
# ----------------------------------------------------------------------

def _with(tmp_path, **changes):
    data = json.loads((ROOT / "cells/ilfd_core/sizing.json").read_text())
    data["qvco_core"] = str(ROOT / "cells/qvco_core/sizing.json")
    data.update(changes)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return predict.design(path)


def test_more_tail_current_raises_the_margin_and_the_power(tmp_path, first):
    more = predict.predict(_with(tmp_path, ibias_ua=110), QS, names=("tt",))["corners"]["tt"]
    base = first["corners"]["tt"]
    assert more["vtune"]["0"]["margin"] > base["vtune"]["0"]["margin"]
    assert more["power_mw"] > base["power_mw"]


def test_dead_core_has_no_swing_no_lock_range_and_no_phase_figure(tmp_path):
    got = predict.predict(_with(tmp_path, ibias_ua=30), QS, names=("ss",))["corners"]["ss"]
    assert got["vtune"]["0"]["margin"] < 1
    assert got["vtune"]["0"]["swing_v"] == 0.0
    assert got["f_low_ghz"] is None and got["range_tuned_ghz"] is None
    assert got["phase_budget_deg"] is None and got["imbalance_3sigma_db"] is None
    assert "-" in predict.table({"sizing": "x", "theta_deg": 0, "k_iq": 0, "c_neutral_ff": 0,
                                 "varactor_model": "qs", "corners": {"ss": got}})


def test_tank_coupling_and_its_neutralisation(first):
    d = predict.design()
    plain = predict.predict(d, predict.Options(k_iq=0.001, var_model="qs"), names=("tt",))["corners"]["tt"]
    c_node = plain["vtune"]["0.6"]["c_node_f"]
    right = predict.predict(d, predict.Options(k_iq=0.001, c_neutral_f=0.001 * c_node, var_model="qs"),
                            names=("tt",))
    assert plain["vtune"]["0.6"]["phase_k_deg"] < -0.5
    assert abs(right["corners"]["tt"]["vtune"]["0.6"]["phase_k_deg"]) < 0.1


def test_inductor3_and_lsection_sizing_predicts(tmp_path):
    d = _with(tmp_path, tank_l={"model": "inductor3", "w_um": 8.0, "s_um": 2.1, "d_um": 85.0, "nr_r": 2},
              match_form="lsection")
    got = predict.predict(d, QS, names=("tt",))["corners"]["tt"]
    assert 5 < got["vtune"]["0.6"]["f0_ghz"] < 20
    assert got["vtune"]["0.6"]["i_channels_ma"] > first_channels()


def first_channels():
    return predict.predict(predict.design(), QS, names=("tt",))["corners"]["tt"]["vtune"]["0.6"]["i_channels_ma"]


# ----------------------------------------------------------------------
# Lock range against the transient run lock_fit
# ----------------------------------------------------------------------

LOCK_TOL = 0.25


def lock_fit():
    return json.loads((ROOT / "tests/cases/lock_fit_tt.json").read_text())


def _lsection(tmp_path):
    return _with(tmp_path, match_form="lsection", match_c={"model": "cap_cmim", "w_um": 17.95, "l_um": 17.95})


def _range_inside(predicted_mhz, run):
    locked = (run["lock_high_ghz"] - run["lock_low_ghz"]) * 1e3
    unlocked = (run["unlock_high_ghz"] - run["unlock_low_ghz"]) * 1e3
    return (1 - LOCK_TOL) * locked <= predicted_mhz <= (1 + LOCK_TOL) * unlocked


def test_lock_range_of_the_series_form_against_the_transient(first):
    run = lock_fit()["series"]
    assert _range_inside(first["corners"]["tt"]["vtune"]["0.6"]["range_mhz"], run)


@pytest.mark.xfail(strict=True, reason="listed miss: tests:miss:lock_range_lsection")
def test_lock_range_of_the_lsection_against_the_transient(tmp_path):
    run = lock_fit()["lsection"]
    got = predict.predict(_lsection(tmp_path), QS, names=("tt",))["corners"]["tt"]["vtune"]["0.6"]
    assert _range_inside(got["range_mhz"], run)


@pytest.mark.xfail(strict=True, reason="listed miss: tests:miss:lock_edge_offsets")
def test_lock_edges_as_offsets_from_four_f0_against_the_transient(first):
    run = lock_fit()["series"]
    got = first["corners"]["tt"]["vtune"]["0.6"]
    four_f0 = 4 * got["f0_ghz"]
    for predicted, low, high in ((got["f_low_ghz"] - four_f0, run["unlock_low_ghz"], run["lock_low_ghz"]),
                                 (got["f_high_ghz"] - four_f0, run["lock_high_ghz"], run["unlock_high_ghz"])):
        low, high = sorted((low - run["four_f0_ghz"], high - run["four_f0_ghz"]))
        assert low - LOCK_TOL * abs(low) <= predicted <= high + LOCK_TOL * abs(high)


def test_lock_fit_record_is_whole():
    data = lock_fit()
    for form in ("series", "lsection"):
        run = data[form]
        assert run["unlock_low_ghz"] < run["lock_low_ghz"] < run["lock_high_ghz"] < run["unlock_high_ghz"]


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

def test_missing_sizing_fails(tmp_path):
    with pytest.raises(PredictError, match=r"nothere\.json: sizing file not found"):
        predict.design(tmp_path / "nothere.json")


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"cell": "ilfd_core", "tank_l": ')
    with pytest.raises(PredictError, match=r"sizing\.json: not valid JSON"):
        predict.design(path)


def test_sizing_without_a_match_form_fails(tmp_path):
    data = json.loads((ROOT / "cells/ilfd_core/sizing.json").read_text())
    data.pop("match_form")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PredictError, match=r"sizing\.json: key 'match_form' is missing"):
        predict.design(path)


def test_missing_gmid_table_fails(tmp_path):
    opt = predict.Options(gmid_tables=tmp_path)
    with pytest.raises(gmid.GmidError, match=r"sg13_lv_nmos_tt\.json: no gm/ID table"):
        predict.predict(predict.design(), opt, names=("tt",))


def test_garbled_varactor_table_fails(tmp_path):
    (tmp_path / varactor.table_name("tt")).write_text('{"format": ')
    opt = predict.Options(var_tables=tmp_path, var_model="qs")
    with pytest.raises(gmid.GmidError, match=r"sg13_lv_pmos_direct_qs_tt\.json"):
        predict.predict(predict.design(), opt, names=("tt",))


def test_unknown_corner_fails():
    with pytest.raises(PredictError, match="no corner 'sf'"):
        predict.predict(predict.design(), names=("sf",))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(PredictError, match="no kit models at /nokit"):
        predict.cmim("typ")


KIT_FILES = ("sg13g2_moslv_mismatch.lib", "capacitors_mod_mismatch.lib", "cornerCAP.lib", "capacitors_mod.lib")
MOS_PARAMS = ["sg13g2_lv_nmos_delvto_mm", "sg13g2_lv_nmos_factuo_mm",
              "sg13g2_lv_pmos_delvto_mm", "sg13g2_lv_pmos_factuo_mm"]


def _kit(tmp_path, monkeypatch, name=None, pattern="", repl=""):
    """The predictor's kit files copied under tmp_path, one edited, and PDK_ROOT on the copy."""
    models = tmp_path / "ihp-sg13g2" / predict.MODELS
    models.mkdir(parents=True)
    for file in KIT_FILES:
        shutil.copy(predict._models() / file, models / file)
    if name:
        text, count = re.subn(pattern, repl, (models / name).read_text(), flags=re.MULTILINE)
        assert count, f"{name}: {pattern!r} matches nothing"
        (models / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_copied_kit_gives_the_kit_figures(tmp_path, monkeypatch):
    # cap_bcs: 0.9 x 1.5 fF/um2 = 1.35e-3 F/m2, CJSW 40 aF/m, R1 55 mohm
    _kit(tmp_path, monkeypatch)
    assert predict.mismatch() == pytest.approx({"sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_factuo_mm": 0.005,
                                                "sg13g2_lv_pmos_delvto_mm": 0.0022, "sg13g2_lv_pmos_factuo_mm": 0.0033,
                                                "cap_carea_mm": 0.01})
    assert predict.cmim("bcs") == pytest.approx({"carea_f_m2": 1.35e-3, "cjsw_f_m": 40e-18, "esr_ohm": 0.055})


@pytest.mark.parametrize("name", MOS_PARAMS)
def test_mismatch_without_a_mos_parameter_fails(tmp_path, monkeypatch, name):
    _kit(tmp_path, monkeypatch, "sg13g2_moslv_mismatch.lib", rf"^\.param\s+{name}\s*=.*$", "")
    with pytest.raises(PredictError, match=rf"sg13g2_moslv_mismatch\.lib: no \.param {name}$"):
        predict.mismatch()


@pytest.mark.parametrize("garble", ["0.00.39", "0.0039 mV"])
@pytest.mark.parametrize("name", MOS_PARAMS)
def test_mismatch_with_a_garbled_mos_parameter_fails(tmp_path, monkeypatch, name, garble):
    _kit(tmp_path, monkeypatch, "sg13g2_moslv_mismatch.lib", rf"^(\.param\s+{name}\s*=).*$", rf"\g<1> {garble}")
    message = rf"sg13g2_moslv_mismatch\.lib {name}: '{re.escape(garble)}' is not a number"
    with pytest.raises(PredictError, match=message):
        predict.mismatch()


def test_mismatch_without_the_mim_agauss_fails(tmp_path, monkeypatch):
    _kit(tmp_path, monkeypatch, "capacitors_mod_mismatch.lib", r"^\.param cap_carea_mm=.*$", "")
    with pytest.raises(PredictError, match=r"capacitors_mod_mismatch\.lib: no cap_carea_mm"):
        predict.mismatch()


@pytest.mark.parametrize("garble", ["0.0.1", "sigma"])
def test_mismatch_with_a_garbled_mim_agauss_fails(tmp_path, monkeypatch, garble):
    _kit(tmp_path, monkeypatch, "capacitors_mod_mismatch.lib", r"agauss\(1, 0\.01,", f"agauss(1, {garble},")
    message = rf"capacitors_mod_mismatch\.lib cap_carea_mm sigma: '{re.escape(garble)}' is not a number"
    with pytest.raises(PredictError, match=message):
        predict.mismatch()


def test_cmim_without_the_corner_section_fails():
    with pytest.raises(PredictError, match=r"cornerCAP\.lib: no section cap_nocorner"):
        predict.cmim("nocorner")


def test_cmim_section_without_cap_carea_fails(tmp_path, monkeypatch):
    # only cap_bcs loses it; cap_bcs_mismatch below still sets it
    _kit(tmp_path, monkeypatch, "cornerCAP.lib", r"^(\.LIB cap_bcs\n)\.param cap_carea = .*\n", r"\1")
    with pytest.raises(PredictError, match=r"cornerCAP\.lib: section cap_bcs sets no cap_carea"):
        predict.cmim("bcs")


@pytest.mark.parametrize("garble", ["1.2*x", "1.2.3", "1.1*1.5E-15 F"])
def test_cmim_with_a_garbled_cap_carea_fails(tmp_path, monkeypatch, garble):
    _kit(tmp_path, monkeypatch, "cornerCAP.lib", r"^\.param cap_carea = 1\.1\*1\.5E-15$",
         f".param cap_carea = {garble}")
    with pytest.raises(PredictError, match=rf"cornerCAP\.lib cap_wcs cap_carea: '{re.escape(garble)}' is not a number "
                                           "or a product of numbers"):
        predict.cmim("wcs")


@pytest.mark.parametrize("text", ["1.2*x", "1.2.3", "", "nan", "inf", "1.2*", "*1.2", "1_2"])
def test_garbled_product_fails(text):
    with pytest.raises(PredictError, match=rf"^here: '{re.escape(text)}' is not a number or a product of numbers$"):
        predict._product(text, "here")


def test_product_of_numbers():
    assert predict._product("1.1*1.5E-15", "here") == pytest.approx(1.65e-15)
    assert predict._product("55e-3", "here") == 0.055
    assert predict._product(".5 * -2", "here") == -1.0


CORNER_TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\nparams = {spiral_rsh = 0.011, spiral_cscale = 1.0}\n'


def _limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_corners_of_a_written_limits_file(tmp_path):
    assert predict.corners(_limits(tmp_path, CORNER_TT)) == {
        "tt": {"process": "tt", "cap": "typ", "vdd_v": 1.2, "spiral_rsh": 0.011, "spiral_cscale": 1.0}}


def test_limits_without_a_corner_table_fail(tmp_path):
    with pytest.raises(PredictError, match=r"limits\.toml: no \[\[corner\]\] table"):
        predict.corners(_limits(tmp_path, 'kind = "analog"\n'))


def test_corner_with_an_unknown_process_fails(tmp_path):
    path = _limits(tmp_path, CORNER_TT.replace('process = "tt"', 'process = "noprocess"'))
    with pytest.raises(PredictError, match=r"limits\.toml: corner 'tt' has process 'noprocess', not one of tt, ff, ss"):
        predict.corners(path)


def test_corner_without_a_process_fails(tmp_path):
    path = _limits(tmp_path, CORNER_TT.replace('process = "tt"\n', ""))
    with pytest.raises(PredictError, match=r"limits\.toml: corner 'tt' sets no process"):
        predict.corners(path)


def test_corner_without_vdd_fails(tmp_path):
    path = _limits(tmp_path, CORNER_TT.replace("vdd = 1.2\n", ""))
    with pytest.raises(PredictError, match=r"limits\.toml: corner 'tt' sets no vdd"):
        predict.corners(path)


@pytest.mark.parametrize("vdd", ['"high"', "0.0", "-1.2", "true"])
def test_corner_with_a_bad_vdd_fails(tmp_path, vdd):
    path = _limits(tmp_path, CORNER_TT.replace("vdd = 1.2", f"vdd = {vdd}"))
    with pytest.raises(PredictError, match=r"limits\.toml: corner 'tt' has vdd .*, not a positive number of volts"):
        predict.corners(path)


def test_core_and_coupling_of_unequal_l_fail(tmp_path):
    # one 5 nm grid step apart
    core = json.loads((ROOT / "cells/qvco_core/sizing.json").read_text())
    core["coupling"]["l_um"] = 0.135
    core_path = tmp_path / "qvco_core.json"
    core_path.write_text(json.dumps(core))
    top = json.loads((ROOT / "cells/ilfd_core/sizing.json").read_text()) | {"qvco_core": str(core_path)}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(top))
    with pytest.raises(PredictError, match=r"qvco_core\.json: core L 0\.13 um and coupling L 0\.135 um must be equal"):
        predict.design(path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_prints_the_table_and_json(capsys):
    assert cli.main(["predict", "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "f0 at VTUNE 0 / 0.6 / 1.2 V" in out and "prediction seconds" in out
    assert cli.main(["predict", "--corner", "tt", "--json"]) == 0
    data = json.loads(capsys.readouterr().out)
    assert math.isfinite(data["corners"]["tt"]["power_mw"])


def test_command_names_a_bad_sizing(tmp_path, capsys):
    assert cli.main(["predict", "--sizing", str(tmp_path / "none.json")]) == 2
    assert "none.json: sizing file not found" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Varactor model: the worse of the two
# ----------------------------------------------------------------------

# Synthetic varactor of each model: C at VTUNE 0 and 1.2 V (fF), Q at both
WIDE = {0.0: (100.0, 1000.0), 0.6: (90.0, 1500.0), 1.2: (80.0, 2000.0)}
NARROW = {0.0: (30.0, 3.0), 0.6: (32.0, 2.5), 1.2: (35.0, 2.0)}


def _fake_varactor(monkeypatch, models):
    def lookup(corner, l_um, vtune_v, w_um, tables=None, *, form="direct", model="qs", finger_um=2.0):
        # straight lines between the three points, for the pick's sweep over the VTUNE grid
        points = sorted(models[model].items())
        c_ff = float(np.interp(vtune_v, [v for v, _ in points], [c for _, (c, _) in points]))
        q = float(np.interp(vtune_v, [v for v, _ in points], [q for _, (_, q) in points]))
        return varactor.Varactor(c_ff * 1e-15, 2 * math.pi * varactor.FREQ_HZ * c_ff * 1e-15 / q, q)
    monkeypatch.setattr(varactor, "lookup", lookup)


@pytest.mark.parametrize("qs,rf,c_model", [(WIDE, NARROW, "rf"), (NARROW, WIDE, "qs")], ids=["rf_narrow", "qs_narrow"])
def test_worse_pick_takes_c_of_the_narrower_range_and_the_lower_q(monkeypatch, qs, rf, c_model):
    _fake_varactor(monkeypatch, {"qs": qs, "rf": rf})
    d = predict.design()
    pick = predict.var_pick(d, "tt", None)
    assert pick.c_model == c_model and set(pick.q_models) == {"qs", "rf"}
    for vt in (0.0, 0.6, 1.2):
        got, q_model = predict.var_at(d, "tt", vt, None, pick)
        # C of the narrow model, Q of the lower: 2.0 to 3.0 here, in whichever model holds it
        assert got.c_f == pytest.approx(NARROW[vt][0] * 1e-15)
        assert got.q == NARROW[vt][1] and q_model == ("rf" if rf is NARROW else "qs")
        assert got.g_s == pytest.approx(2 * math.pi * varactor.FREQ_HZ * got.c_f / got.q)


def test_worse_pick_mixes_c_of_one_model_with_q_of_the_other(monkeypatch):
    # qs tunes less but rf has the lower Q: C from qs, Q from rf, G = w C / Q by hand
    narrow_high_q = {vt: (c, 500.0) for vt, (c, _) in NARROW.items()}
    wide_low_q = {vt: (c, 4.0) for vt, (c, _) in WIDE.items()}
    _fake_varactor(monkeypatch, {"qs": narrow_high_q, "rf": wide_low_q})
    d = predict.design()
    got, q_model = predict.var_at(d, "tt", 0.6, None, predict.var_pick(d, "tt", None))
    assert (got.c_f, got.q, q_model) == (pytest.approx(32e-15), 4.0, "rf")
    assert got.g_s == pytest.approx(2 * math.pi * 11.25e9 * 32e-15 / 4.0)


@pytest.mark.parametrize("how", ["qs", "rf"])
def test_one_model_alone_when_named(monkeypatch, how):
    _fake_varactor(monkeypatch, {"qs": WIDE, "rf": NARROW})
    assert predict.var_pick(predict.design(), "tt", None, how) == predict.VarPick(how, (how,))


def test_varactor_drawn_as_the_rf_cell_takes_the_rf_form_alone(monkeypatch):
    # even where the quasi-static model is the worse
    _fake_varactor(monkeypatch, {"qs": NARROW, "rf": WIDE})
    d = dataclasses.replace(predict.design(), varactor=dict(predict.design().varactor, drawn_as="rfpmos"))
    assert predict.var_pick(d, "tt", None) == predict.VarPick("rf", ("rf",))
    assert predict.var_pick(d, "tt", None, "qs") == predict.VarPick("rf", ("rf",))


def test_unknown_varactor_model_fails():
    with pytest.raises(PredictError, match="varactor model 'bsim' is not one of worse, qs, rf"):
        predict.var_pick(predict.design(), "tt", None, "bsim")


def test_first_sizing_under_the_worse_model_is_the_rf_form_and_tunes_the_wrong_way(worse):
    # the RF form keeps about 30 fF of the varactor's C and a Q of 2 to 3 (Varactor tables)
    for corner in worse["corners"].values():
        assert corner["varactor_c_model"] == "rf"
        assert {p["varactor_q_model"] for p in corner["vtune"].values()} == {"rf"}
        assert corner["kvco_ghz_v"] < 0 and corner["range_tuned_ghz"] == 0.0


def test_worse_prediction_against_the_budget_deck_with_rf_varactors(project, worse):
    # second simulation: qvco_core rendered with its varactors drawn as the RF cell
    # (rfmode=1 on XMV1 to XMV4 alone) in the budget deck at tt, VTUNE 0
    f = project / "cells" / "qvco_core" / "sizing.json"
    data = json.loads(f.read_text())
    data["varactor"]["drawn_as"] = "rfpmos"
    f.write_text(json.dumps(data))
    from dapsize import netlist
    core = netlist.write_all(root=project, out_dir=project / "rendered")[0]
    deck = (ROOT / "benches" / "budget_schematic.sp").read_text()
    for old, new in ((".include cells/qvco_core/qvco_core.spice", f".include {core}"),
                     ("VTUNE VTUNE 0 0.6", "VTUNE VTUNE 0 0")):
        assert deck.count(old) == 1, old
        deck = deck.replace(old, new)
    work = project / "run"
    work.mkdir()
    (work / "budget_rf.sp").write_text(deck)
    init = (gmid.kit_dir() / "libs.tech/ngspice/.spiceinit").read_text()
    (work / ".spiceinit").write_text(init + f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    done = subprocess.run(["ngspice", "-b", "budget_rf.sp"], cwd=work, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    found = {k: float(v) for k, v in re.findall(r"^(f0_ghz|swing_i_v)\s*=\s*(\S+)", done.stdout, re.M)}
    assert set(found) == {"f0_ghz", "swing_i_v"}, f"{work}: {done.stdout[-400:]} {done.stderr[-400:]}"
    got = worse["corners"]["tt"]["vtune"]["0"]
    assert got["f0_ghz"] == pytest.approx(found["f0_ghz"], rel=RUN_F_F0_TOL)
    assert got["swing_v"] == pytest.approx(found["swing_i_v"], rel=RUN_F_SWING_TOL)
