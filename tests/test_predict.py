# ----------------------------------------------------------------------
# test_predict.py  Predictor of the first sizing against its runs
# ----------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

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


@pytest.fixture(scope="module")
def first():
    """The predicted figures of the committed sizing at every corner."""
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


def test_phase_budget_is_k_error_plus_three_sigma(first):
    got = first["corners"]["tt"]["vtune"]["0.6"]
    assert got["phase_budget_deg"] == pytest.approx(abs(got["phase_k_deg"]) + 3 * got["phase_mc_sigma_deg"])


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
    more = predict.predict(_with(tmp_path, ibias_ua=110), names=("tt",))["corners"]["tt"]
    base = first["corners"]["tt"]
    assert more["vtune"]["0"]["margin"] > base["vtune"]["0"]["margin"]
    assert more["power_mw"] > base["power_mw"]


def test_dead_core_has_no_swing_no_lock_range_and_no_phase_figure(tmp_path):
    got = predict.predict(_with(tmp_path, ibias_ua=30), names=("ss",))["corners"]["ss"]
    assert got["vtune"]["0"]["margin"] < 1
    assert got["vtune"]["0"]["swing_v"] == 0.0
    assert got["f_low_ghz"] is None and got["range_tuned_ghz"] is None
    assert got["phase_budget_deg"] is None and got["imbalance_3sigma_db"] is None
    assert "-" in predict.table({"sizing": "x", "theta_deg": 0, "k_iq": 0, "c_neutral_ff": 0,
                                 "corners": {"ss": got}})


def test_tank_coupling_and_its_neutralisation(first):
    d = predict.design()
    plain = predict.predict(d, predict.Options(k_iq=0.001), names=("tt",))["corners"]["tt"]
    c_node = plain["vtune"]["0.6"]["c_node_f"]
    right = predict.predict(d, predict.Options(k_iq=0.001, c_neutral_f=0.001 * c_node), names=("tt",))
    assert plain["vtune"]["0.6"]["phase_k_deg"] < -0.5
    assert abs(right["corners"]["tt"]["vtune"]["0.6"]["phase_k_deg"]) < 0.1


def test_inductor3_and_lsection_sizing_predicts(tmp_path):
    d = _with(tmp_path, tank_l={"model": "inductor3", "w_um": 8.0, "s_um": 2.1, "d_um": 85.0, "nr_r": 2},
              match_form="lsection")
    got = predict.predict(d, names=("tt",))["corners"]["tt"]
    assert 5 < got["vtune"]["0.6"]["f0_ghz"] < 20
    assert got["vtune"]["0.6"]["i_channels_ma"] > first_channels()


def first_channels():
    return predict.predict(predict.design(), names=("tt",))["corners"]["tt"]["vtune"]["0.6"]["i_channels_ma"]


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
    got = predict.predict(_lsection(tmp_path), names=("tt",))["corners"]["tt"]["vtune"]["0.6"]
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
    opt = predict.Options(var_tables=tmp_path)
    with pytest.raises(gmid.GmidError, match=r"sg13_lv_pmos_tt\.json"):
        predict.predict(predict.design(), opt, names=("tt",))


def test_unknown_corner_fails():
    with pytest.raises(PredictError, match="no corner 'sf'"):
        predict.predict(predict.design(), names=("sf",))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(PredictError, match="no kit models at /nokit"):
        predict.cmim("typ")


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
