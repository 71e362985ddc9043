# ----------------------------------------------------------------------
# test_varactor.py  Varactor C and Q tables, lookups and their ngspice sweep
# ----------------------------------------------------------------------

import json
import re
import time

import numpy as np
import pytest

from dapsize import varactor
from dapsize.gmid import GmidError
from dapsize.varactor import VaractorError

# Agreement of table and direct run
DIRECT_TOL = 0.01
# Agreement with run V of benches/sizing/varactor_cv.cir
RUN_V_TOL = 0.03

# Run V: C in fF of the tank varactor, 28u/0.5u in 14 fingers, by VTUNE
RUN_V_FF = {
    ("tt", 0.0): 162.7, ("tt", 0.3): 118.3, ("tt", 0.6): 68.2, ("tt", 0.9): 54.9, ("tt", 1.2): 50.4,
    ("ff", 0.0): 167.8, ("ff", 1.2): 51.5,
    ("ss", 0.0): 158.0, ("ss", 1.2): 49.4,
}

TANK = {"l_um": 0.5, "w_um": 28.0, "ng": 14}


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """A sweep of its own, every corner and length: under a second."""
    out = tmp_path_factory.mktemp("varactor")
    varactor.sweep(out)
    return out


# ----------------------------------------------------------------------
# Table against a direct ngspice run
# ----------------------------------------------------------------------

# One device, as in benches/sizing/varactor_cv.cir
DIRECT_DECK = """* direct AC run of one varactor
.lib cornerMOSlv.lib mos_{corner}
.option temp=27 tnom=27
XMV vt out vt vt sg13_lv_pmos w={w_um}u l={l_um}u ng={ng} m=1
VOUT out 0 dc 1.2 ac 1
VT vt 0 dc {vtune}
.control
set noaskquit
ac lin 1 11.25e9 11.25e9
let y = -i(vout)
let c_f = imag(y)/(2*pi*11.25e9)
let g_s = real(y)
echo "c_f = $&c_f"
echo "g_s = $&g_s"
.endc
.end
"""


def direct(tmp_path, corner, l_um, vtune, w_um, ng):
    deck = tmp_path / "direct.sp"
    deck.write_text(DIRECT_DECK.format(corner=corner, l_um=l_um, vtune=vtune, w_um=w_um, ng=ng))
    log = varactor.run_ngspice(deck, varactor.kit_dir())
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    return float(found["c_f"]), float(found["g_s"])


# The tank varactor on two nodes, and other devices between nodes
POINTS = [
    ("tt", 0.5, 0.0, 28.0, 14),
    ("tt", 0.5, 0.6, 28.0, 14),
    ("ss", 0.13, 0.3125, 6.0, 3),
    ("ff", 1.0, 1.0125, 64.0, 32),
]


@pytest.mark.parametrize("corner,l_um,vtune,w_um,ng", POINTS)
def test_table_agrees_with_direct_run(tables, tmp_path, corner, l_um, vtune, w_um, ng):
    c_f, g_s = direct(tmp_path, corner, l_um, vtune, w_um, ng)
    got = varactor.lookup(corner, l_um, vtune, w_um, tables)
    assert got.c_f == pytest.approx(c_f, rel=DIRECT_TOL)
    assert got.g_s == pytest.approx(g_s, rel=DIRECT_TOL)
    assert got.q == pytest.approx(2 * np.pi * varactor.FREQ_HZ * c_f / g_s, rel=DIRECT_TOL)


@pytest.mark.parametrize("corner,vtune", sorted(RUN_V_FF))
def test_table_agrees_with_run_v(tables, corner, vtune):
    got = varactor.lookup(corner, TANK["l_um"], vtune, TANK["w_um"], tables)
    assert got.c_f * 1e15 == pytest.approx(RUN_V_FF[corner, vtune], rel=RUN_V_TOL)


# ----------------------------------------------------------------------
# Sanity of the swept tables
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", varactor.CORNERS)
def test_c_falls_as_vtune_rises(tables, corner):
    # accumulation: the gate at 1.2 V, C falls as VTUNE takes the well up
    tab = varactor.table(corner, tables)
    for l_um in (0.25, 0.5, 1.0):
        c = [varactor.lookup(corner, l_um, v, TANK["w_um"], tables).c_f for v in tab.vtune_v]
        assert np.all(np.diff(c) < 0), l_um


def test_short_varactor_turns_up_near_vdd(tables):
    # at L = 0.13 um C has its least value inside the grid, near 0.8 V
    for corner in varactor.CORNERS:
        tab = varactor.table(corner, tables)
        c = tab.values["c_ff_um"][tab.l_index(0.13)]
        least = tab.vtune_v[int(np.argmin(c))]
        assert 0.6 < least < 1.0, corner
        assert c[0] > 1.3 * c[-1] and c[-1] < 1.05 * c.min(), corner


def test_corners_order_c_at_vtune_0(tables):
    # run V: ff 167.8 fF, tt 162.7 fF, ss 158.0 fF
    c = {k: varactor.lookup(k, TANK["l_um"], 0.0, TANK["w_um"], tables).c_f for k in varactor.CORNERS}
    assert c["ff"] > c["tt"] > c["ss"]


def test_q_is_a_model_figure_in_the_thousands(tables):
    # no gate or well resistance in the kit model
    for corner in varactor.CORNERS:
        q = varactor.table(corner, tables).values["q"]
        assert np.all(q > 1000) and np.all(q < 10000)
    tank = varactor.lookup("tt", TANK["l_um"], 0.0, TANK["w_um"], tables)
    assert tank.q == pytest.approx(1437, rel=0.01)


def test_per_device_part_is_small(tables):
    # C = c_ff_um W + c0_ff: the part that does not scale with W is 0.40 fF
    for corner in varactor.CORNERS:
        tab = varactor.table(corner, tables)
        assert np.allclose(tab.values["c0_ff"], 0.403, atol=0.01)
        small = varactor.lookup(corner, 0.5, 0.6, 2.0, tables)
        large = varactor.lookup(corner, 0.5, 0.6, 40.0, tables)
        assert large.c_f - small.c_f == pytest.approx(38 * tab.values["c_ff_um"][tab.l_index(0.5)][24] * 1e-15)


def test_table_names_generator_kit_and_grid(tables):
    path = tables / varactor.table_name("tt")
    text = path.read_text()
    assert text.splitlines()[0] == '{"generated_by": "python -m dapsize.varactor sweep: do not edit",'
    data = json.loads(text)
    assert data["kit_section"] == "cornerMOSlv.lib mos_tt"
    assert data["ngspice"].startswith("ngspice-")
    assert all(key.startswith("$PDK_ROOT/") and len(value) == 64 for key, value in data["kit"]["sha256"].items())
    assert data["frequency_hz"] == 11.25e9 and data["gate_v"] == 1.2 and data["temp_c"] == 27
    assert data["units"] == {"c_ff_um": "fF/um", "g_us_um": "uS/um", "q": "1", "c0_ff": "fF", "g0_us": "uS"}
    assert data["l_um"] == [0.13, 0.25, 0.5, 1.0]
    assert len(data["vtune_v"]) == 49 and data["vtune_v"][0] == 0.0 and data["vtune_v"][-1] == 1.2
    assert not any(part in text for part in ("/tmp", "/work", "/opt", "/home"))


def test_full_sweep_settings():
    assert varactor.LENGTHS_UM == (0.13, 0.25, 0.5, 1.0)
    assert varactor.CORNERS == ("tt", "ff", "ss")
    assert varactor.FREQ_HZ == 11.25e9 and varactor.GATE_V == 1.2
    assert varactor.VTUNE_MV == (0, 1200, 25)
    # every drawn copy in fingers of FINGER_UM
    assert all(w / ng == varactor.FINGER_UM for w, ng in varactor.DRAWN)


def test_deck_names_its_generator_and_every_copy():
    deck = varactor.render_sweep("ss")
    lines = deck.splitlines()
    assert lines[0].startswith("* generated by python -m dapsize.varactor sweep from "
                               "dapsize/templates/varactor_sweep.sp.j2")
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    for l_um in varactor.LENGTHS_UM:
        for w, ng in varactor.DRAWN:
            assert f"w={w:g}u l={l_um:g}u ng={ng} m=1" in deck
    assert "while kt < 49" in deck and "ac lin 1 1.125e+10 1.125e+10" in deck


# ----------------------------------------------------------------------
# Grid limits
# ----------------------------------------------------------------------

def test_vtune_past_either_end_fails(tables):
    with pytest.raises(VaractorError, match=r"VTUNE=-1e-06 V is outside the grid .*\(0 to 1\.2 V\)"):
        varactor.lookup("tt", 0.5, -1e-6, 28.0, tables)
    with pytest.raises(VaractorError, match=r"VTUNE=1\.2 V is outside the grid .*sg13_lv_pmos_tt\.json"):
        varactor.lookup("tt", 0.5, 1.2 + 1e-6, 28.0, tables)
    with pytest.raises(VaractorError, match="outside the grid"):
        varactor.lookup("tt", 0.5, float("nan"), 28.0, tables)


def test_vtune_just_inside_either_end_passes(tables):
    for v in (1e-6, 0.0, 1.2 - 1e-6, 1.2):
        assert 50e-15 < varactor.lookup("tt", 0.5, v, 28.0, tables).c_f < 165e-15


def test_length_not_swept_fails(tables):
    with pytest.raises(VaractorError, match=r"L=0\.3 um was not swept .*\(swept: 0\.13, 0\.25, 0\.5, 1 um\)"):
        varactor.lookup("tt", 0.3, 0.6, 28.0, tables)
    with pytest.raises(VaractorError, match=r"L=2 um was not swept"):
        varactor.lookup("tt", 2.0, 0.6, 28.0, tables)


def test_width_below_one_finger_and_unknown_corner_fail(tables):
    with pytest.raises(VaractorError, match=r"W=1 um is below one 2 um finger"):
        varactor.lookup("tt", 0.5, 0.6, 1.0, tables)
    with pytest.raises(VaractorError, match="unknown corner 'sf'"):
        varactor.lookup("sf", 0.5, 0.6, 28.0, tables)


# ----------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------

def test_table_read_once_and_lookup_fast(tables, monkeypatch):
    varactor.lookup("ss", 0.5, 0.6, 28.0, tables)
    reads = []
    monkeypatch.setattr(varactor, "load_table", lambda path: reads.append(path))
    count = 5000
    start = time.perf_counter()
    for k in range(count):
        varactor.lookup("ss", 0.5, 1.2 * k / count, 28.0, tables)
    each = (time.perf_counter() - start) / count
    assert reads == []
    assert each < 50e-6


def test_rewritten_table_is_read_again(tables, tmp_path):
    data = json.loads((tables / varactor.table_name("tt")).read_text())
    path = tmp_path / varactor.table_name("tt")
    path.write_text(json.dumps(data))
    before = varactor.lookup("tt", 0.5, 0.6, 28.0, tmp_path).c_f
    data["tables"]["c0_ff"] = [[x + 10.0 for x in row] for row in data["tables"]["c0_ff"]]
    path.write_text(json.dumps(data, indent=1))
    assert varactor.lookup("tt", 0.5, 0.6, 28.0, tmp_path).c_f == pytest.approx(before + 10e-15)


# ----------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_ff\.json: no varactor table \(run make varactor\)"):
        varactor.lookup("ff", 0.5, 0.6, 28.0, tmp_path)


def test_truncated_table_fails(tables, tmp_path):
    text = (tables / varactor.table_name("tt")).read_text()
    (tmp_path / varactor.table_name("tt")).write_text(text[: len(text) // 2])
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_tt\.json: not a JSON table"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, tmp_path)


def _edited(tables, tmp_path, edit):
    data = json.loads((tables / varactor.table_name("tt")).read_text())
    edit(data)
    (tmp_path / varactor.table_name("tt")).write_text(json.dumps(data))
    return tmp_path


@pytest.mark.parametrize("text", ["0.4fF", "1.5"])
def test_table_with_a_text_value_fails(tables, tmp_path, text):
    def edit(d):
        d["tables"]["c_ff_um"][2][7] = text
    folder = _edited(tables, tmp_path, edit)
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_tt\.json: quantity 'c_ff_um' is not a regular array of numbers"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_with_a_short_row_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d["tables"]["g_us_um"][1].pop())
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_tt\.json: quantity 'g_us_um' is not a regular array"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_with_a_missing_quantity_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d["tables"].pop("c0_ff"))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_tt\.json: quantity 'c0_ff' is missing"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_with_an_unsorted_grid_fails(tables, tmp_path):
    def edit(d):
        d["vtune_v"][3], d["vtune_v"][4] = d["vtune_v"][4], d["vtune_v"][3]
    folder = _edited(tables, tmp_path, edit)
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_tt\.json: key 'vtune_v' must be at least 2 increasing"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_of_another_format_or_corner_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d.update(format="dapsize-gmid-1"))
    with pytest.raises(VaractorError, match=r"format is 'dapsize-gmid-1', expected 'dapsize-varactor-1'"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)
    folder = _edited(tables, tmp_path, lambda d: d.update(corner="ff"))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_tt\.json: holds corner ff, expected tt"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


# ----------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------

def test_sweep_bias_off_the_grid_fails(tmp_path):
    vtune = np.arange(49) * 0.025
    ac = np.ones((49, 5))
    ac[:, 0] = vtune + 0.001
    with pytest.raises(VaractorError, match=r"ac\.txt: VTUNE does not follow the grid"):
        varactor.tabulate(ac, (0.5,), tmp_path / "ac.txt")


def test_sweep_with_positive_gate_current_fails(tmp_path):
    # a current out of the probe into the gate is C < 0
    ac = np.ones((49, 5))
    ac[:, 0] = np.arange(49) * 0.025
    with pytest.raises(VaractorError, match=r"ac\.txt: C <= 0 at L=0\.5 um"):
        varactor.tabulate(ac, (0.5,), tmp_path / "ac.txt")


def test_errors_are_gmid_errors():
    # one except clause catches the shared kit and ngspice helpers too
    assert issubclass(VaractorError, GmidError)
