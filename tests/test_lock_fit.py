# ----------------------------------------------------------------------
# test_lock_fit.py  Lock judgement of the lock_fit driver
# ----------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "benches" / "sizing" / "lock_fit.py"
CASE = ROOT / "tests" / "cases" / "lock_fit_ss_quench.json"
DECK = "lock_fit_ss.spice"


@pytest.fixture(scope="module")
def lock_fit():
    spec = importlib.util.spec_from_file_location("lock_fit", DRIVER)
    assert spec is not None and spec.loader is not None, f"{DRIVER.name}: cannot be loaded"
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def case():
    data = json.loads(CASE.read_text())
    assert data["run"] and DECK in data["run"], f"{CASE.name}: run does not name {DECK}"
    return data


# ----------------------------------------------------------------------
# Quench and hold at ss, VTUNE 0
# ----------------------------------------------------------------------

def test_quenched_run_with_the_flag_set_is_not_locked(lock_fit, case):
    run = case["quenched"]
    free = case["free"]["free_swing_i_v"]
    assert run["locked"] == 1.0 and run["swing_i_v"] < 1e-3
    assert not lock_fit.judge(run, free, DECK)


def test_locked_run_with_full_swing_is_locked(lock_fit, case):
    run = case["minus_10dbm"]["injected"]
    free = case["minus_10dbm"]["free"]["free_swing_i_v"]
    assert lock_fit.judge(run, free, DECK)


@pytest.mark.parametrize("share, expected", [(0.499, False), (0.501, True)])
def test_swing_near_half_of_free_running(lock_fit, case, share, expected):
    run = dict(case["minus_10dbm"]["injected"])
    free = case["minus_10dbm"]["free"]["free_swing_i_v"]
    run["swing_i_v"] = share * free
    assert lock_fit.judge(run, free, DECK) is expected


# ----------------------------------------------------------------------
# Missing figures
# ----------------------------------------------------------------------

def test_missing_swing_fails(lock_fit, case):
    run = {k: v for k, v in case["minus_10dbm"]["injected"].items() if k != "swing_i_v"}
    free = case["minus_10dbm"]["free"]["free_swing_i_v"]
    with pytest.raises(lock_fit.LockFitError, match=r"lock_fit_ss\.spice: run at fin .* prints no figure swing_i_v"):
        lock_fit.judge(run, free, DECK)


def test_missing_free_running_swing_fails(lock_fit, case):
    with pytest.raises(lock_fit.LockFitError, match=r"lock_fit_ss\.spice: free-running swing"):
        lock_fit.judge(case["minus_10dbm"]["injected"], float("nan"), DECK)
