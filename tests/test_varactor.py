# ----------------------------------------------------------------------
# test_varactor.py  Varactor C and Q tables, lookups and their ngspice sweep
# ----------------------------------------------------------------------

import json
import re
import shutil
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

# RF form of the fixture: tt, three lengths, two finger widths
RF_LENGTHS_UM = (0.13, 0.2, 0.35)
RF_FINGERS_UM = (1.0, 2.0)


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """A sweep of its own: the quasi-static form in full, the RF form at tt on a smaller grid."""
    out = tmp_path_factory.mktemp("varactor")
    varactor.sweep(out, models=("qs",))
    varactor.sweep(out, corners=("tt",), models=("rf",), lengths_um=RF_LENGTHS_UM, fingers_um=RF_FINGERS_UM)
    return out


# ----------------------------------------------------------------------
# Second simulation: table against a direct ngspice run
# ----------------------------------------------------------------------

# One device in its own deck, the default solver
DIRECT_DECK = """* direct AC run of one varactor
.lib cornerMOSlv.lib mos_{corner}
.option temp=27 tnom=27
XMV vt out vt vt sg13_lv_pmos w={w_um}u l={l_um}u ng={ng} m=1 rfmode={rfmode} pre_layout=1
VOUT out 0 dc {gate_v} ac 1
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


def direct(tmp_path, model, form, corner, l_um, vtune, w_um, ng):
    deck = tmp_path / "direct.sp"
    deck.write_text(DIRECT_DECK.format(corner=corner, l_um=l_um, vtune=vtune, w_um=w_um, ng=ng,
                                       rfmode=varactor.RFMODE[model], gate_v=varactor.FORM_GATE_V[form]))
    log = varactor.run_ngspice(deck, varactor.kit_dir())
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    return float(found["c_f"]), float(found["g_s"])


# The tank varactor on two nodes, devices between nodes, and the RF form
# at nodes, between finger counts and below three fingers
POINTS = [
    ("qs", "direct", "tt", 0.5, 0.0, 28.0, 14),
    ("qs", "direct", "tt", 0.5, 0.6, 28.0, 14),
    ("qs", "inversion", "ss", 0.13, 0.3125, 6.0, 3),
    ("qs", "direct", "ff", 1.0, 1.0125, 64.0, 32),
    ("rf", "inversion", "tt", 0.2, 0.4, 10.0, 5),
    ("rf", "direct", "tt", 0.2, 0.0, 10.0, 5),
    ("rf", "inversion", "tt", 0.35, 0.6125, 9.0, 9),
    ("rf", "inversion", "tt", 0.13, 1.2, 2.0, 2),
]


@pytest.mark.parametrize("model,form,corner,l_um,vtune,w_um,ng", POINTS)
def test_table_agrees_with_direct_run(tables, tmp_path, model, form, corner, l_um, vtune, w_um, ng):
    c_f, g_s = direct(tmp_path, model, form, corner, l_um, vtune, w_um, ng)
    got = varactor.lookup(corner, l_um, vtune, w_um, tables, form=form, model=model, finger_um=w_um / ng)
    assert got.c_f == pytest.approx(c_f, rel=DIRECT_TOL)
    assert got.g_s == pytest.approx(g_s, rel=DIRECT_TOL)
    assert got.q == pytest.approx(2 * np.pi * varactor.FREQ_HZ * c_f / g_s, rel=DIRECT_TOL)


@pytest.mark.parametrize("corner,vtune", sorted(RUN_V_FF))
def test_table_agrees_with_run_v(tables, corner, vtune):
    got = varactor.lookup(corner, TANK["l_um"], vtune, TANK["w_um"], tables)
    assert got.c_f * 1e15 == pytest.approx(RUN_V_FF[corner, vtune], rel=RUN_V_TOL)


def test_lookups_between_points_hold(tables, tmp_path):
    worst = varactor.between(tmp_path, tables=tables)
    for (model, group, name), (error, where, vtune) in worst.items():
        limit = 0.035 if group == "1 or 2 fingers" and name != "C" else DIRECT_TOL
        assert abs(error) < limit, (model, group, name, where, vtune)
    assert {key[:2] for key in worst} == {("qs", "1 or 2 fingers"), ("qs", "3 fingers or more"),
                                         ("rf", "at an ng node"), ("rf", "between ng nodes")}


# ----------------------------------------------------------------------
# Hand checks
# ----------------------------------------------------------------------

def test_rf_q_of_the_inversion_form_scales_as_one_over_l_squared(tables):
    # strong inversion, W 10 um in 5 fingers; a swapped axis or a
    # quasi-static table under the RF name breaks the ratio
    short, long = (varactor.lookup("tt", l, 1.2, 10.0, tables, form="inversion", model="rf") for l in (0.2, 0.35))
    assert short.q / long.q == pytest.approx((0.35 / 0.2) ** 2, rel=0.2)
    quasi = [varactor.lookup("tt", l, 1.2, 10.0, tables, form="inversion", model="qs") for l in (0.2, 0.35)]
    assert quasi[0].q / quasi[1].q != pytest.approx((0.35 / 0.2) ** 2, rel=0.2)


@pytest.mark.parametrize("corner", varactor.CORNERS)
def test_forms_are_not_swapped(tables, corner):
    # direct: C falls as VTUNE takes the well up; inversion: C rises
    direct_tab = varactor.table(corner, tables, "direct", "qs")
    inversion_tab = varactor.table(corner, tables, "inversion", "qs")
    assert np.all(direct_tab.values["c_ff_um"][:, :, -1] < direct_tab.values["c_ff_um"][:, :, 0])
    assert np.all(inversion_tab.values["c_ff_um"][:, :, -1] > inversion_tab.values["c_ff_um"][:, :, 0])


def test_forms_meet_at_equal_gate_to_well_voltage(tables):
    # direct at VTUNE 1.2 V and inversion at 0 V both hold the gate at the well's level
    for model in varactor.MODEL_NAMES:
        d = varactor.lookup("tt", 0.2, 1.2, 10.0, tables, form="direct", model=model)
        i = varactor.lookup("tt", 0.2, 0.0, 10.0, tables, form="inversion", model=model)
        assert d.c_f == pytest.approx(i.c_f, rel=1e-5) and d.g_s == pytest.approx(i.g_s, rel=1e-4)


def test_plan_figures_of_the_inversion_form(tables):
    # L 0.2 um, W 10 um in 5 fingers, tt: 13.4 to 27.8 fF at Q 6 to 15 in
    # the RF form, 11.2 to 24.3 fF quasi-static, direct RF 12.2 to 13.4 fF
    rf = varactor.summary("tt", "inversion", "rf", 0.2, tables=tables)
    assert (rf.c_min_ff, rf.c_max_ff) == pytest.approx((13.4, 27.8), abs=0.06)
    assert rf.q_worst == pytest.approx(6.0, abs=0.1) and rf.q_high == pytest.approx(14.9, abs=0.1)
    qs = varactor.summary("tt", "inversion", "qs", 0.2, tables=tables)
    assert (qs.c_min_ff, qs.c_max_ff) == pytest.approx((11.1, 24.3), abs=0.06)
    flat = varactor.summary("tt", "direct", "rf", 0.2, tables=tables)
    assert (flat.c_min_ff, flat.c_max_ff) == pytest.approx((12.2, 13.5), abs=0.06)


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
        c = tab.values["c_ff_um"][tab.finger_index(2.0), tab.l_index(0.13)]
        least = tab.vtune_v[int(np.argmin(c))]
        assert 0.6 < least < 1.0, corner
        assert c[0] > 1.3 * c[-1] and c[-1] < 1.05 * c.min(), corner


def test_corners_order_c_at_vtune_0(tables):
    # run V: ff 167.8 fF, tt 162.7 fF, ss 158.0 fF
    c = {k: varactor.lookup(k, TANK["l_um"], 0.0, TANK["w_um"], tables).c_f for k in varactor.CORNERS}
    assert c["ff"] > c["tt"] > c["ss"]


def test_q_is_a_model_figure_in_the_thousands(tables):
    # no gate or well resistance in the quasi-static model
    for corner in varactor.CORNERS:
        for form in varactor.FORM_NAMES:
            q = varactor.table(corner, tables, form, "qs").values["q"]
            assert np.all(q > 1000) and np.all(q < 10000)
    tank = varactor.lookup("tt", TANK["l_um"], 0.0, TANK["w_um"], tables)
    assert tank.q == pytest.approx(1437, rel=0.01)


def test_per_device_part_is_small(tables):
    # C = c_ff_um W + c0_ff: the part that does not scale with W is 0.40 fF in 2 um fingers
    for corner in varactor.CORNERS:
        tab = varactor.table(corner, tables)
        i = tab.finger_index(2.0)
        assert np.allclose(tab.values["c0_ff"][i], 0.403, atol=0.01)
        small = varactor.lookup(corner, 0.5, 0.6, 2.0, tables)
        large = varactor.lookup(corner, 0.5, 0.6, 40.0, tables)
        assert large.c_f - small.c_f == pytest.approx(38 * tab.values["c_ff_um"][i, tab.l_index(0.5), 24] * 1e-15)


# ----------------------------------------------------------------------
# Charge length
# ----------------------------------------------------------------------

def test_charge_length_by_hand():
    # sg13g2_lv_pmos_psp at pre_layout=1, L 0.13 um:
    # 130 + 96.95 (1 - 0.03438 / 0.13) - 2 x 25.254 - 95.922 = 54.88 nm
    found = varactor.charge_lengths(varactor.kit_dir(), lengths_um=(0.13, 0.5), fingers_um=(2.0,))
    hand = 130 + 96.95 * (1 - 0.03438 / 0.13) - 2 * 25.254 - 95.922
    assert found["lecv_nm"]["qs"][0][0] == pytest.approx(hand, abs=0.01)
    # RF form: DLQ 20 nm shorter from 3 fingers, 13.917 nm longer below
    assert found["lecv_nm"]["rf"][0][0] == pytest.approx(hand - 20.0, abs=0.01)
    assert found["lecv_nm"]["rf_ng_below_3"][0][0] == pytest.approx(hand + 13.917, abs=0.01)
    assert found["clip_nm"] == 1.0 and found["len_um"] == 1.0
    # at pre_layout=0 the RF form's charge length at 0.13 um is about 5 nm
    bare = varactor.charge_lengths(varactor.kit_dir(), lengths_um=(0.13,), fingers_um=(2.0,), pre_layout=0)
    assert bare["lecv_nm"]["rf"][0][0] == pytest.approx(4.88, abs=0.01)


def test_charge_length_holds_against_simulation(tables):
    # C per um at the strong end is a straight line in LEcv, not in L
    fit = varactor.charge_length_fit(tables)
    for form in varactor.FORM_NAMES:
        assert fit[form, "lecv"]["residual_pct"] < 1.0
        assert fit[form, "l"]["residual_pct"] > 4.0
        assert 11.0 < fit[form, "lecv"]["slope_ff_um2"] < 13.0


def test_tables_give_the_charge_length(tables):
    data = json.loads((tables / varactor.table_name("tt", "inversion", "rf")).read_text())
    block = data["charge_length"]
    assert block["clip_nm"] == 1.0 and block["pre_layout"] == 1
    assert set(block["lecv_nm"]) == {"qs", "rf", "rf_ng_below_3"}
    assert block["lecv_nm"]["rf"][0][0] == pytest.approx(34.88, abs=0.01)


@pytest.mark.parametrize("text,value", [("1 + 2 * 3", 7.0), ("-(1 - 4) / 2", 1.5), ("(ng<3 ? 4 : 0)", 4.0),
                                        ("(ng>3 ? 4 : 0)", 0.0), ("rfmode*(-2e-08 +(ng<3 ? 3e-08 : 0) )", 1e-08)])
def test_kit_expression(text, value):
    assert varactor._Expression(text, {"ng": 2, "rfmode": 1}, "here").value() == pytest.approx(value)


@pytest.mark.parametrize("text,message", [("1 + wmax", "names 'wmax'"), ("(1 + 2", "expected '\\)'"),
                                          ("1 + 2 $", "cannot read"), ("1 ? 2", "expected ':'")])
def test_kit_expression_that_cannot_be_read_fails(text, message):
    with pytest.raises(VaractorError, match=rf"parm\.lib dlq: .*{message}"):
        varactor._Expression(text, {"ng": 2}, "parm.lib dlq").value()


def _fake_kit(tmp_path, edit_parm=None, edit_module=None):
    kit = varactor.kit_dir()
    for name in (varactor.PARM_LIB, varactor.PSP_MODULE, varactor.PSP_MACROS):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / name, tmp_path / name)
    for name, edit in ((varactor.PARM_LIB, edit_parm), (varactor.PSP_MODULE, edit_module)):
        if edit:
            path = tmp_path / name
            path.write_text(edit(path.read_text()))
    return tmp_path


def test_kit_without_the_rf_model_card_fails(tmp_path):
    kit = _fake_kit(tmp_path, edit_parm=lambda t: t.replace(".model sg13g2_lv_pmos_psp_rf", ".model renamed_rf"))
    with pytest.raises(VaractorError, match=r"sg13g2_moslv_parm\.lib: no \.model sg13g2_lv_pmos_psp_rf"):
        varactor.charge_lengths(kit)


def test_kit_with_another_charge_length_form_fails(tmp_path):
    kit = _fake_kit(tmp_path, edit_module=lambda t: t.replace("- 2.0 * LAP + DLQ, 1.0e-9", "- LAP + DLQ, 1.0e-9"))
    with pytest.raises(VaractorError, match=r"PSP103_module\.include: the LEcv line is not in the form"):
        varactor.charge_lengths(kit)


def test_kit_without_dlq_fails(tmp_path):
    kit = _fake_kit(tmp_path, edit_parm=lambda t: t.replace("dlq ", "dlqx "))
    with pytest.raises(VaractorError, match=r"sg13g2_moslv_parm\.lib sg13g2_lv_pmos_psp: key 'dlq' is missing"):
        varactor.charge_lengths(kit)


# ----------------------------------------------------------------------
# Clipped lengths
# ----------------------------------------------------------------------

def _edited(tables, tmp_path, edit, form="direct", model="qs", name=None):
    data = json.loads((tables / varactor.table_name("tt", form, model)).read_text())
    edit(data)
    (tmp_path / (name or varactor.table_name("tt", form, model))).write_text(json.dumps(data))
    return tmp_path


def _set_lecv(key, value):
    def edit(d):
        d["charge_length"]["lecv_nm"][key][0][0] = value
    return edit


@pytest.mark.parametrize("key,model", [("rf", "rf"), ("qs", "qs"), ("rf_ng_below_3", "qs")])
def test_clipped_length_is_refused(tables, tmp_path, key, model):
    folder = _edited(tables, tmp_path, _set_lecv(key, 1.0), "inversion", model)
    finger = 1.0
    with pytest.raises(VaractorError, match=rf"L=0\.13 um is clipped in .*: the {key} model's charge length "
                                            r"LEcv is 1 nm, at or below its clip of 1 nm"):
        varactor.lookup("tt", 0.13, 0.6, 4.0, folder, form="inversion", model=model, finger_um=finger)


def test_length_just_above_the_clip_is_read(tables, tmp_path):
    folder = _edited(tables, tmp_path, _set_lecv("rf", 1.001), "inversion", "rf")
    assert varactor.lookup("tt", 0.13, 0.6, 4.0, folder, form="inversion", model="rf", finger_um=1.0).c_f > 0


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

@pytest.mark.parametrize("row,vtune", [(3, 0.075), (45, 1.125)])
def test_study_takes_the_least_q(tables, tmp_path, row, vtune):
    def edit(d):
        for finger in d["tables"]["g_us"]:
            for count in finger:
                for length in count:
                    length[row] *= 100.0
    folder = _edited(tables, tmp_path, edit, "inversion", "rf")
    s = varactor.summary("tt", "inversion", "rf", 0.2, tables=folder)
    assert s.vtune_worst_v == pytest.approx(vtune)
    assert s.q_worst < 0.05 * min(s.q_low, s.q_high)


def test_study_tuning_ratio_and_density(tables):
    s = varactor.summary("tt", "direct", "qs", 0.5, finger_um=2.0, ng=14, tables=tables)
    c = [varactor.lookup("tt", 0.5, v, 28.0, tables).c_f * 1e15 for v in varactor.grid(varactor.VTUNE_MV)]
    assert s.ratio == pytest.approx(max(c) / min(c))
    assert s.c_max_ff_um2 == pytest.approx(max(c) / 14.0)


@pytest.mark.parametrize("l_um,c_model", [(0.13, "rf"), (0.2, "qs")])
def test_tank_floor_takes_c_from_the_narrower_model(tables, l_um, c_model):
    # L 0.13 um: the RF form tunes less; L 0.2 um: the quasi-static model does
    f = varactor.tank_floor("tt", "inversion", l_um, tables=tables)
    assert f.c_model == c_model
    spans = {m: varactor.summary("tt", "inversion", m, l_um, tables=tables) for m in varactor.MODEL_NAMES}
    assert f.ratio == pytest.approx(spans[c_model].ratio)
    assert f.q_worst == pytest.approx(min(spans[m].q_worst for m in varactor.MODEL_NAMES))


def test_tank_floor_by_hand(tables):
    # fixed C beside the varactor: (Cmax - R Cmin) / (R - 1); Q on the tank: Q (C_f + C) / C
    f = varactor.tank_floor("tt", "inversion", 0.2, tables=tables, ratios=(1.09,))
    grid_v = varactor.grid(varactor.VTUNE_MV)
    c = [varactor.lookup("tt", 0.2, v, 10.0, tables, form="inversion", model="qs").c_f for v in grid_v]
    q = [min(varactor.lookup("tt", 0.2, v, 10.0, tables, form="inversion", model=m).q
             for m in varactor.MODEL_NAMES) for v in grid_v]
    fixed = (max(c) - 1.09 * min(c)) / 0.09
    assert f.tank_q[1.09] == pytest.approx(min(qk * (fixed + ck) / ck for qk, ck in zip(q, c)))


def test_tank_floor_just_past_the_tuning_ratio(tables):
    ratio = varactor.tank_floor("tt", "direct", 0.2, tables=tables).ratio
    f = varactor.tank_floor("tt", "direct", 0.2, tables=tables, ratios=(ratio - 1e-9, ratio + 1e-9))
    assert f.c_model == "rf" and f.tank_q[ratio - 1e-9] > 0 and f.tank_q[ratio + 1e-9] is None


def test_rf_form_is_not_affine_in_w(tables):
    # rgo and the well network are fixed per instance
    miss = varactor.rf_affine_miss(tables)
    assert miss["c"] > 0.2 and miss["g"] > 1.0


def test_study_command_prints_every_form_and_model(tables, tmp_path, capsys):
    # the fixture's RF form is swept at tt alone: its tables stand in for ff and ss
    for path in tables.glob("*.json"):
        shutil.copy(path, tmp_path / path.name)
    for form in varactor.FORM_NAMES:
        for corner in ("ff", "ss"):
            _edited(tables, tmp_path, lambda d: d.update(corner=corner), form, "rf",
                    name=varactor.table_name(corner, form, "rf"))
    assert varactor.main(["study", "--tables", str(tmp_path), "--finger", "2", "--ng", "5"]) == 0
    out = capsys.readouterr().out
    for form in varactor.FORM_NAMES:
        for model in varactor.MODEL_NAMES:
            assert f"{form} form, {model} model" in out
    assert "| inversion | tt | 0.2 | qs | 2.18 |" in out
    assert "LEcv rf nm by L" in out and "worst residual" in out


def test_show_command_fails_on_a_missing_table(tmp_path, capsys):
    assert varactor.main(["show", "0.2", "10", "--model", "rf", "--tables", str(tmp_path)]) == 2
    assert "sg13_lv_pmos_direct_rf_tt.json: no varactor table" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Tables, decks and settings
# ----------------------------------------------------------------------

def test_table_names_generator_kit_grid_form_and_model(tables):
    path = tables / varactor.table_name("tt", "inversion", "rf")
    text = path.read_text()
    assert text.splitlines()[0] == '{"generated_by": "python -m dapsize.varactor sweep: do not edit",'
    data = json.loads(text)
    assert (data["form"], data["model"], data["rfmode"], data["pre_layout"]) == ("inversion", "rf", 1, 1)
    assert data["kit_section"] == "cornerMOSlv.lib mos_tt"
    assert data["ngspice"].startswith("ngspice-")
    assert all(key.startswith("$PDK_ROOT/") and len(value) == 64 for key, value in data["kit"]["sha256"].items())
    assert "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi" in data["kit"]["sha256"]
    assert data["frequency_hz"] == 11.25e9 and data["gate_v"] == 0.0 and data["temp_c"] == 27
    assert data["units"] == {"c_ff": "fF", "g_us": "uS", "q": "1"}
    assert data["l_um"] == list(RF_LENGTHS_UM) and data["ng"] == list(varactor.NG_AXIS)
    assert len(data["vtune_v"]) == 49 and data["vtune_v"][0] == 0.0 and data["vtune_v"][-1] == 1.2
    qs = json.loads((tables / varactor.table_name("ss")).read_text())
    assert (qs["form"], qs["model"], qs["rfmode"], qs["gate_v"]) == ("direct", "qs", 0, 1.2)
    assert qs["units"] == {"c_ff_um": "fF/um", "g_us_um": "uS/um", "q": "1", "c0_ff": "fF", "g0_us": "uS"}
    assert not any(part in text for part in ("/tmp", "/work", "/opt", "/home"))


def test_full_sweep_settings():
    assert varactor.LENGTHS_UM == (0.13, 0.2, 0.25, 0.35, 0.5, 1.0)
    assert varactor.FINGERS_UM == (1.0, 2.0, 4.0)
    assert varactor.CORNERS == ("tt", "ff", "ss")
    assert varactor.FREQ_HZ == 11.25e9 and varactor.FORM_GATE_V == {"direct": 1.2, "inversion": 0.0}
    assert varactor.VTUNE_MV == (0, 1200, 25)
    assert varactor.MODEL_NAMES == ("qs", "rf") and varactor.FORM_NAMES == ("direct", "inversion")
    assert varactor.RFMODE == {"qs": 0, "rf": 1} and varactor.PRE_LAYOUT == 1
    assert varactor.NG_AXIS[:3] == (1, 2, 3) and 14 in varactor.NG_AXIS


def test_deck_names_its_generator_and_every_copy():
    deck = varactor.render_sweep("ss", "inversion", "rf")
    lines = deck.splitlines()
    assert lines[0].startswith("* generated by python -m dapsize.varactor sweep from "
                               "dapsize/templates/varactor_sweep.sp.j2")
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    for finger in varactor.FINGERS_UM:
        for l_um in varactor.LENGTHS_UM:
            for ng in varactor.NG_AXIS:
                assert f"w={finger * ng:g}u l={l_um:g}u ng={ng} m=1 rfmode=1 pre_layout=1" in deck
    assert deck.count(" dc 0 ac 1") == len(varactor.FINGERS_UM) * len(varactor.LENGTHS_UM) * len(varactor.NG_AXIS)
    assert "while kt < 49" in deck and "ac lin 1 1.125e+10 1.125e+10" in deck
    qs = varactor.render_sweep("tt")
    assert "w=10u l=0.5u ng=5 m=1 rfmode=0 pre_layout=1" in qs and "w=40u l=0.5u ng=20 m=1 rfmode=0" in qs
    assert " dc 1.2 ac 1" in qs


# ----------------------------------------------------------------------
# Grid limits
# ----------------------------------------------------------------------

def test_vtune_past_either_end_fails(tables):
    with pytest.raises(VaractorError, match=r"VTUNE=-1e-06 V is outside the grid .*\(0 to 1\.2 V\)"):
        varactor.lookup("tt", 0.5, -1e-6, 28.0, tables)
    with pytest.raises(VaractorError, match=r"VTUNE=1\.2 V is outside the grid .*sg13_lv_pmos_direct_qs_tt\.json"):
        varactor.lookup("tt", 0.5, 1.2 + 1e-6, 28.0, tables)
    with pytest.raises(VaractorError, match="outside the grid"):
        varactor.lookup("tt", 0.5, float("nan"), 28.0, tables)


def test_vtune_just_inside_either_end_passes(tables):
    for v in (1e-6, 0.0, 1.2 - 1e-6, 1.2):
        assert 50e-15 < varactor.lookup("tt", 0.5, v, 28.0, tables).c_f < 165e-15
        assert varactor.lookup("tt", 0.2, v, 10.0, tables, form="inversion", model="rf").c_f > 10e-15


def test_node_is_read_as_itself(tables):
    tab = varactor.table("tt", tables)
    i, j = tab.finger_index(2.0), tab.l_index(0.5)
    for k in (0, 24, 48):
        c = varactor.lookup("tt", 0.5, float(tab.vtune_v[k]), 28.0, tables).c_f
        assert c == (tab.values["c_ff_um"][i, j, k] * 28.0 + tab.values["c0_ff"][i, j, k]) * 1e-15


def test_length_not_swept_fails(tables):
    swept = r"\(swept: 0\.13, 0\.2, 0\.25, 0\.35, 0\.5, 1 um\)"
    with pytest.raises(VaractorError, match=rf"L=0\.3 um was not swept .*{swept}"):
        varactor.lookup("tt", 0.3, 0.6, 28.0, tables)
    with pytest.raises(VaractorError, match=r"L=2 um was not swept"):
        varactor.lookup("tt", 2.0, 0.6, 28.0, tables)


def test_width_below_one_finger_and_unknown_corner_fail(tables):
    with pytest.raises(VaractorError, match=r"W=1 um is below one 2 um finger"):
        varactor.lookup("tt", 0.5, 0.6, 1.0, tables)
    with pytest.raises(VaractorError, match="unknown corner 'sf'"):
        varactor.lookup("sf", 0.5, 0.6, 28.0, tables)


def test_unknown_form_or_model_fails(tables):
    with pytest.raises(VaractorError, match=r"unknown varactor form 'accumulation' \(known: direct, inversion\)"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, tables, form="accumulation")
    with pytest.raises(VaractorError, match=r"unknown varactor model 'nqs' \(known: qs, rf\)"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, tables, model="nqs")


def test_finger_width_and_count_off_the_rf_table_fail(tables):
    with pytest.raises(VaractorError, match=r"finger width 3 um was not swept .*\(swept: 1, 2 um\)"):
        varactor.lookup("tt", 0.2, 0.6, 9.0, tables, form="inversion", model="rf", finger_um=3.0)
    with pytest.raises(VaractorError, match=r"W=9 um is not a whole number of 2 um fingers"):
        varactor.lookup("tt", 0.2, 0.6, 9.0, tables, form="inversion", model="rf")
    with pytest.raises(VaractorError, match=r"ng=41 is outside the finger counts .* \(1 to 40\)"):
        varactor.lookup("tt", 0.2, 0.6, 82.0, tables, form="inversion", model="rf")
    assert varactor.lookup("tt", 0.2, 0.6, 80.0, tables, form="inversion", model="rf").c_f > 0


# ----------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------

@pytest.mark.parametrize("model", varactor.MODEL_NAMES)
def test_table_read_once_and_lookup_fast(tables, monkeypatch, model):
    varactor.lookup("tt", 0.2, 0.6, 18.0, tables, model=model)
    reads = []
    monkeypatch.setattr(varactor, "load_table", lambda path: reads.append(path))
    count = 5000
    start = time.perf_counter()
    for k in range(count):
        varactor.lookup("tt", 0.2, 1.2 * k / count, 18.0, tables, model=model)
    each = (time.perf_counter() - start) / count
    assert reads == []
    assert each < 50e-6


def test_rewritten_table_is_read_again(tables, tmp_path):
    data = json.loads((tables / varactor.table_name("tt")).read_text())
    path = tmp_path / varactor.table_name("tt")
    path.write_text(json.dumps(data))
    before = varactor.lookup("tt", 0.5, 0.6, 28.0, tmp_path).c_f
    data["tables"]["c0_ff"] = [[[x + 10.0 for x in row] for row in finger] for finger in data["tables"]["c0_ff"]]
    path.write_text(json.dumps(data, indent=1))
    assert varactor.lookup("tt", 0.5, 0.6, 28.0, tmp_path).c_f == pytest.approx(before + 10e-15)


# ----------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_ff\.json: no varactor table \(run make "
                                            r"varactor\)"):
        varactor.lookup("ff", 0.5, 0.6, 28.0, tmp_path)
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_inversion_rf_ff\.json: no varactor table"):
        varactor.lookup("ff", 0.5, 0.6, 28.0, tmp_path, form="inversion", model="rf")


def test_truncated_table_fails(tables, tmp_path):
    text = (tables / varactor.table_name("tt")).read_text()
    (tmp_path / varactor.table_name("tt")).write_text(text[: len(text) // 2])
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: not a JSON table"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, tmp_path)


@pytest.mark.parametrize("text", ["0.4fF", "1.5"])
def test_table_with_a_text_value_fails(tables, tmp_path, text):
    def edit(d):
        d["tables"]["c_ff_um"][1][2][7] = text
    folder = _edited(tables, tmp_path, edit)
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: quantity 'c_ff_um' is not a regular "
                                            r"array of numbers"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_with_a_short_row_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d["tables"]["g_us"][0][3][1].pop(), "inversion", "rf")
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_inversion_rf_tt\.json: quantity 'g_us' is not a regular"):
        varactor.lookup("tt", 0.2, 0.6, 10.0, folder, form="inversion", model="rf")


def test_table_with_a_missing_quantity_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d["tables"].pop("c0_ff"))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: quantity 'c0_ff' is missing"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_with_an_unsorted_grid_fails(tables, tmp_path):
    def edit(d):
        d["vtune_v"][3], d["vtune_v"][4] = d["vtune_v"][4], d["vtune_v"][3]
    folder = _edited(tables, tmp_path, edit)
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: key 'vtune_v' must be at least 2 "
                                            r"increasing"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_with_a_garbled_charge_length_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d["charge_length"]["lecv_nm"]["rf"][0].pop())
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: charge length 'rf' is not 3 x 6 "
                                            r"numbers"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)
    folder = _edited(tables, tmp_path, lambda d: d["charge_length"].pop("clip_nm"))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: key 'charge_length\.clip_nm' is "
                                            r"missing"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_of_another_format_or_corner_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d.update(format="dapsize-varactor-1"))
    with pytest.raises(VaractorError, match=r"format is 'dapsize-varactor-1', expected 'dapsize-varactor-2'"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)
    folder = _edited(tables, tmp_path, lambda d: d.update(corner="ff"))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: holds corner ff, expected tt"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)


def test_table_of_another_model_or_form_fails(tables, tmp_path):
    # the RF table under the quasi-static file's name
    folder = _edited(tables, tmp_path, lambda d: None, "inversion", "rf", name=varactor.table_name("tt", "inversion"))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_inversion_qs_tt\.json: holds model rf, expected qs"):
        varactor.lookup("tt", 0.2, 0.6, 10.0, folder, form="inversion")
    # the direct table under the inversion file's name
    folder = _edited(tables, tmp_path, lambda d: None, name=varactor.table_name("tt", "inversion"))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_inversion_qs_tt\.json: holds form direct, expected "
                                            r"inversion"):
        varactor.lookup("tt", 0.2, 0.6, 10.0, folder, form="inversion")


def test_table_whose_rfmode_does_not_match_its_model_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d.update(rfmode=1))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: model qs must be rfmode=0 pre_layout=1, "
                                            r"the header has rfmode=1 pre_layout=1"):
        varactor.lookup("tt", 0.5, 0.6, 28.0, folder)
    folder = _edited(tables, tmp_path, lambda d: d.update(pre_layout=0), "inversion", "rf")
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_inversion_rf_tt\.json: model rf must be rfmode=1 "
                                            r"pre_layout=1"):
        varactor.lookup("tt", 0.2, 0.6, 10.0, folder, form="inversion", model="rf")
    folder = _edited(tables, tmp_path, lambda d: d.update(model="nqs"))
    with pytest.raises(VaractorError, match=r"sg13_lv_pmos_direct_qs_tt\.json: key 'model' is 'nqs'"):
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
    with pytest.raises(VaractorError, match=r"ac\.txt: C <= 0 at L=0\.5 um, finger 2 um, ng=5"):
        varactor.tabulate(ac, (0.5,), tmp_path / "ac.txt")


def test_sweep_with_missing_columns_fails(tmp_path):
    ac = np.ones((49, 5))
    ac[:, 0] = np.arange(49) * 0.025
    with pytest.raises(VaractorError, match=r"ac\.txt: 5 columns, the sweep has 39"):
        varactor.tabulate(ac, (0.5,), tmp_path / "ac.txt", "rf")


def test_errors_are_gmid_errors():
    # one except clause catches the shared kit and ngspice helpers too
    assert issubclass(VaractorError, GmidError)
