# ----------------------------------------------------------------------
# test_gmid.py  gm/ID tables, lookups and their ngspice sweep
# ----------------------------------------------------------------------

import json
import math
import shutil

import numpy as np
import pytest

from dapsize import gmid
from dapsize.gmid import GmidError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Lengths of the test sweep, a subset of the full set
TEST_LENGTHS_UM = (0.13, 0.5)

# Agreement of table and direct run, every compared quantity
POINT_TOL = 0.01


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """A sweep of its own: NMOS at tt, ff and ss, PMOS at tt, two lengths."""
    out = tmp_path_factory.mktemp("gmid")
    gmid.sweep(out, devices=(NMOS,), corners=gmid.CORNERS, lengths_um=TEST_LENGTHS_UM)
    gmid.sweep(out, devices=(PMOS,), corners=("tt",), lengths_um=TEST_LENGTHS_UM)
    return out


def grid_spec():
    return gmid.grid(gmid.VGS_MV), gmid.grid(gmid.VDS_MV)


# ----------------------------------------------------------------------
# Table against a direct ngspice run
# ----------------------------------------------------------------------

# Points between grid nodes in VSB, VGS and VDS, and one on a node; the
# first is the core pair's bias of the first hand sizing at tt
POINTS = [
    (NMOS, "tt", 0.13, 0.542, 0.542, 0.658),
    (NMOS, "tt", 0.13, 0.5125, 0.6125, 0.0),
    (NMOS, "ss", 0.5, 0.8, 0.6, 0.0),
    (PMOS, "tt", 0.5, 0.6125, 0.3125, 0.3),
]


@pytest.mark.parametrize("device,corner,l_um,vgs,vds,vsb", POINTS)
def test_table_agrees_with_direct_op(tables, tmp_path, device, corner, l_um, vgs, vds, vsb):
    direct = gmid.op_point(device, corner, l_um, vgs, vds, tmp_path, vsb)
    compared = ("id_w_ua_um", "gm_id_per_v", "gds_id_per_v", "ft_ghz", "cgg_ff_um", "cgd_ff_um", "cdg_ff_um",
                "cdd_ff_um", "css_ff_um", "gss_id_per_v")
    assert set(direct) == set(compared)
    for name in compared:
        table = gmid.lookup(device, corner, l_um, name, vgs, vds, tables, vsb)
        assert table == pytest.approx(direct[name], rel=POINT_TOL), name


def test_body_bias_raises_vth_and_lowers_the_current(tables):
    at = {vsb: gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, tables, vsb) for vsb in (0.0, 0.6)}
    vth = {vsb: gmid.lookup(NMOS, "tt", 0.13, "vth_v", 0.6, 0.6, tables, vsb) for vsb in (0.0, 0.6)}
    assert at[0.6] < 0.7 * at[0.0]
    assert vth[0.6] > vth[0.0] + 0.05


def test_direct_op_in_the_expected_range(tmp_path):
    # NMOS at 0.6 V gate and drain, moderately inverted
    direct = gmid.op_point(NMOS, "tt", 0.13, 0.6, 0.6, tmp_path)
    assert 5 < direct["id_w_ua_um"] < 100
    assert 5 < direct["gm_id_per_v"] < 20
    assert 10 < direct["ft_ghz"] < 200
    assert direct["gds_id_per_v"] < direct["gm_id_per_v"]


# ----------------------------------------------------------------------
# Sanity of the swept tables
# ----------------------------------------------------------------------

def test_gm_id_falls_as_id_rises_nmos_tt_013(tables):
    tab = gmid.table(NMOS, "tt", tables)
    k = tab.l_index(0.13)
    for h in range(tab.vsb_v.size):
        for j in range(tab.vds_v.size):
            id_w = tab.values["id_w_ua_um"][k][h][:, j]
            gm_id = tab.values["gm_id_per_v"][k][h][:, j]
            top = int(np.argmax(gm_id))
            # peak below threshold, then gm/ID falls as ID/W rises at every step
            where = (tab.vsb_v[h], tab.vds_v[j])
            assert id_w[top] < 1.0, where
            assert np.all(np.diff(id_w[top:]) > 0), where
            assert np.all(np.diff(gm_id[top:]) < 0), where


def test_gm_id_below_the_thermal_limit(tables):
    # gm/ID <= q/kT at 27 C, and a long device below threshold reaches
    # 1/(n kT/q) with n under 1.5
    limit = 1.602176634e-19 / (1.380649e-23 * (273.15 + gmid.TEMP_C))
    for corner in gmid.CORNERS:
        tab = gmid.table(NMOS, corner, tables)
        assert tab.values["gm_id_per_v"].max() < limit
        assert tab.values["gm_id_per_v"][tab.l_index(0.5)].max() > limit / 1.5


@pytest.mark.parametrize("vgs", [0.4, 0.6, 0.9, 1.2])
def test_corners_order_drain_current(tables, vgs):
    at = {c: gmid.lookup(NMOS, c, 0.13, "id_w_ua_um", vgs, 0.6, tables) for c in gmid.CORNERS}
    assert at["ff"] > at["tt"]
    assert at["tt"] < at["ff"]
    assert at["ss"] < at["tt"]
    assert at["tt"] > at["ss"]


def test_pmos_table_is_in_magnitudes(tables):
    tab = gmid.table(PMOS, "tt", tables)
    assert tab.vgs_v[0] == 0.0 and tab.vgs_v[-1] > 0
    assert gmid.lookup(PMOS, "tt", 0.13, "id_w_ua_um", 1.2, 1.2, tables) > 10
    assert gmid.lookup(PMOS, "tt", 0.13, "vth_v", 0.6, 0.6, tables) > 0


def test_table_names_generator_and_kit(tables):
    path = tables / gmid.table_name(NMOS, "tt")
    first = path.read_text().splitlines()[0]
    assert first.startswith('{"generated_by": "python -m dapsize.gmid sweep')
    data = json.loads(path.read_text())
    assert data["kit_section"] == "cornerMOSlv.lib mos_tt"
    assert data["ngspice"].startswith("ngspice-")
    assert all(key.startswith("$PDK_ROOT/") and len(value) == 64 for key, value in data["kit"]["sha256"].items())
    assert not any(part in path.read_text() for part in ("/tmp", "/work", "/opt", "/home"))


def test_full_sweep_settings():
    assert gmid.LENGTHS_UM == (0.13, 0.18, 0.25, 0.5, 1.0)
    assert gmid.CORNERS == ("tt", "ff", "ss")
    # finger width inside the model's range
    assert 0.15 <= gmid.W_UM / gmid.NG <= 10


# ----------------------------------------------------------------------
# Grid limits
# ----------------------------------------------------------------------

def test_vgs_above_grid_fails(tables):
    vgs, _ = grid_spec()
    with pytest.raises(GmidError, match=r"VGS=1\.5.* outside the grid .*\(0 to 1\.5 V\)"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", vgs[-1] + 1e-6, 0.6, tables)


def test_vds_below_grid_fails(tables):
    _, vds = grid_spec()
    with pytest.raises(GmidError, match=r"VDS=.* outside the grid .*\(0\.025 to 1\.5 V\)"):
        gmid.lookup(NMOS, "tt", 0.13, "gm_id_per_v", 0.6, vds[0] - 1e-6, tables)


def test_vsb_past_the_grid_fails(tables):
    with pytest.raises(GmidError, match=r"VSB=1.* outside the grid .*\(0 to 1 V\)"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, tables, 1.0 + 1e-6)
    with pytest.raises(GmidError, match=r"VSB=-1e-06 V is outside the grid"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, tables, -1e-6)
    assert gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, tables, 1.0 - 1e-6) > 0


def test_points_just_inside_the_edges_pass(tables):
    vgs, vds = grid_spec()
    for g, d in ((vgs[-1] - 1e-6, 0.6), (vgs[0] + 1e-6, 0.6), (0.6, vds[0] + 1e-6), (0.6, vds[-1] - 1e-6),
                 (vgs[-1], vds[-1]), (vgs[0], vds[0])):
        assert gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", g, d, tables) > 0


def test_length_not_swept_fails(tables):
    with pytest.raises(GmidError, match=r"L=0\.3 um was not swept .*\(swept: 0\.13, 0\.5 um\)"):
        gmid.lookup(NMOS, "tt", 0.3, "id_w_ua_um", 0.6, 0.6, tables)


def test_unknown_quantity_device_and_corner_fail(tables):
    with pytest.raises(GmidError, match="unknown quantity 'gm'"):
        gmid.lookup(NMOS, "tt", 0.13, "gm", 0.6, 0.6, tables)
    with pytest.raises(GmidError, match="unknown device 'nmos'"):
        gmid.lookup("nmos", "tt", 0.13, "id_w_ua_um", 0.6, 0.6, tables)
    with pytest.raises(GmidError, match="unknown corner 'sf'"):
        gmid.lookup(NMOS, "sf", 0.13, "id_w_ua_um", 0.6, 0.6, tables)


# ----------------------------------------------------------------------
# gm/ID-indexed lookup
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gm_id", [5.0, 12.0, 20.0])
def test_by_gmid_round_trip(tables, gm_id):
    vgs = gmid.by_gmid(NMOS, "tt", 0.13, gm_id, 0.6, "vgs_v", tables)
    assert gmid.lookup(NMOS, "tt", 0.13, "gm_id_per_v", vgs, 0.6, tables) == pytest.approx(gm_id, rel=1e-9)
    id_w = gmid.by_gmid(NMOS, "tt", 0.13, gm_id, 0.6, "id_w_ua_um", tables)
    assert id_w == pytest.approx(gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", vgs, 0.6, tables), rel=1e-12)


def test_by_gmid_range_edges(tables):
    tab = gmid.table(NMOS, "tt", tables)
    j = int(np.flatnonzero(np.isclose(tab.vds_v, 0.6))[0])
    column = tab.values["gm_id_per_v"][tab.l_index(0.13)][0][:, j]
    peak, least = column.max(), column[-1]
    assert gmid.by_gmid(NMOS, "tt", 0.13, peak - 1e-9, 0.6, "vgs_v", tables) >= 0
    assert gmid.by_gmid(NMOS, "tt", 0.13, least + 1e-9, 0.6, "vgs_v", tables) <= 1.5
    with pytest.raises(GmidError, match=r"gm/ID=.* outside the range"):
        gmid.by_gmid(NMOS, "tt", 0.13, peak + 1e-6, 0.6, "vgs_v", tables)
    with pytest.raises(GmidError, match=r"gm/ID=.* outside the range"):
        gmid.by_gmid(NMOS, "tt", 0.13, least - 1e-6, 0.6, "vgs_v", tables)


def test_ft_is_gm_over_cgg(tables):
    args = (NMOS, "tt", 0.13)
    id_w = gmid.lookup(*args, "id_w_ua_um", 0.7, 0.7, tables)
    gm_id = gmid.lookup(*args, "gm_id_per_v", 0.7, 0.7, tables)
    cgg = gmid.lookup(*args, "cgg_ff_um", 0.7, 0.7, tables)
    assert gmid.lookup(*args, "ft_ghz", 0.7, 0.7, tables) == pytest.approx(id_w * gm_id / (2 * math.pi * cgg))


# ----------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------

def synthetic(tmp_path, gm_id_of, device=NMOS, corner="tt"):
    """A table on a 1 x 5 x 4 grid with known functions of VGS and VDS, VSB 0 alone."""
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    vds = np.array([0.1, 0.2, 0.3, 0.4])
    g, d = np.meshgrid(vgs, vds, indexing="ij")
    values = {
        "id_w_ua_um":   np.exp(10 * g) * (1 + d),
        "gm_id_per_v":  gm_id_of(g, d),
        "gds_id_per_v": 0.1 + d,
        "ft_ghz":       np.ones_like(g),
        "cgg_ff_um":    1 + g ** 3 - 2 * d ** 2 + g * d,
        "cgd_ff_um":    np.ones_like(g),
        "cdg_ff_um":    np.ones_like(g),
        "cdd_ff_um":    np.ones_like(g),
        "css_ff_um":    np.ones_like(g),
        "gss_id_per_v": np.ones_like(g),
        "vth_v":        0.4 + 0 * g,
    }
    header = {"format": gmid.FORMAT, "device": device, "corner": corner, "l_um": [0.13], "vsb_v": [0.0],
              "vgs_v": vgs.tolist(), "vds_v": vds.tolist()}
    gmid.write_table(tmp_path / gmid.table_name(device, corner), header,
                     {k: v[None, None] for k, v in values.items()})
    return tmp_path


def test_interpolation_exact_for_cubic_and_exponential(tmp_path):
    folder = synthetic(tmp_path, lambda g, d: 30 - 50 * g)
    for g, d in ((0.05, 0.15), (0.37, 0.39), (0.21, 0.1), (0.4, 0.25)):
        assert gmid.lookup(NMOS, "tt", 0.13, "cgg_ff_um", g, d, folder) == pytest.approx(1 + g ** 3 - 2 * d ** 2 + g * d, rel=1e-6)
        assert gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", g, d, folder) == pytest.approx(math.exp(10 * g) * (1 + d), rel=2e-3)


def test_by_gmid_uses_the_falling_side_peak_first(tmp_path):
    # peak at the first node: every value below it resolves on the one branch
    folder = synthetic(tmp_path, lambda g, d: 30 - 50 * g)
    assert gmid.by_gmid(NMOS, "tt", 0.13, 20.0, 0.2, "vgs_v", folder) == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(GmidError, match=r"\(10 to 30 1/V\)"):
        gmid.by_gmid(NMOS, "tt", 0.13, 30.5, 0.2, "vgs_v", folder)


def test_by_gmid_uses_the_falling_side_peak_inside(tmp_path):
    # rises to a peak at 0.2 V, then falls: 20 1/V occurs on both sides
    # and must resolve above the peak
    folder = synthetic(tmp_path, lambda g, d: np.where(g <= 0.2, 10 + 100 * g, 50 - 100 * g))
    assert gmid.by_gmid(NMOS, "tt", 0.13, 20.0, 0.2, "vgs_v", folder) == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(GmidError, match=r"\(10 to 30 1/V\)"):
        gmid.by_gmid(NMOS, "tt", 0.13, 9.0, 0.2, "vgs_v", folder)


def test_by_gmid_refuses_a_rising_column(tmp_path):
    # peak at the last node: no falling side to invert
    folder = synthetic(tmp_path, lambda g, d: 10 + 50 * g)
    with pytest.raises(GmidError, match="gm/ID does not fall with VGS at VDS=0.2 V"):
        gmid.by_gmid(NMOS, "tt", 0.13, 20.0, 0.2, "vgs_v", folder)


def test_table_holding_another_device_fails(tmp_path):
    folder = synthetic(tmp_path, lambda g, d: 30 - 50 * g, device=NMOS)
    shutil.copy(folder / gmid.table_name(NMOS, "tt"), folder / gmid.table_name(PMOS, "tt"))
    with pytest.raises(GmidError, match="holds sg13_lv_nmos at tt, expected sg13_lv_pmos at tt"):
        gmid.lookup(PMOS, "tt", 0.13, "id_w_ua_um", 0.1, 0.2, folder)


# ----------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match=r"sg13_lv_nmos_ff\.json: no gm/ID table \(run make gmid\)"):
        gmid.lookup(NMOS, "ff", 0.13, "id_w_ua_um", 0.6, 0.6, tmp_path)


def test_truncated_table_fails(tables, tmp_path):
    text = (tables / gmid.table_name(NMOS, "tt")).read_text()
    (tmp_path / gmid.table_name(NMOS, "tt")).write_text(text[: len(text) // 2])
    with pytest.raises(GmidError, match=r"sg13_lv_nmos_tt\.json: not a JSON table"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, tmp_path)


def _edited(tables, tmp_path, edit):
    data = json.loads((tables / gmid.table_name(NMOS, "tt")).read_text())
    edit(data)
    (tmp_path / gmid.table_name(NMOS, "tt")).write_text(json.dumps(data))
    return tmp_path


def test_table_with_a_missing_quantity_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d["tables"].pop("cdd_ff_um"))
    with pytest.raises(GmidError, match=r"sg13_lv_nmos_tt\.json: quantity 'cdd_ff_um' is missing"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, folder)


def test_table_with_a_short_row_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d["tables"]["gm_id_per_v"][0][1][3].pop())
    with pytest.raises(GmidError, match=r"sg13_lv_nmos_tt\.json: quantity 'gm_id_per_v' is not a regular array"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, folder)


def test_table_with_a_text_value_fails(tables, tmp_path):
    def edit(d):
        d["tables"]["vth_v"][1][0][2][3] = "0.4V"
    folder = _edited(tables, tmp_path, edit)
    with pytest.raises(GmidError, match=r"quantity 'vth_v' is not a regular array of numbers"):
        gmid.lookup(NMOS, "tt", 0.13, "vth_v", 0.6, 0.6, folder)


def test_table_with_a_zero_current_fails(tables, tmp_path):
    def edit(d):
        d["tables"]["id_w_ua_um"][0][0][0][0] = 0.0
    folder = _edited(tables, tmp_path, edit)
    with pytest.raises(GmidError, match=r"quantity 'id_w_ua_um' holds values <= 0"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, folder)


def test_table_with_an_unsorted_grid_fails(tables, tmp_path):
    def edit(d):
        d["vgs_v"][3], d["vgs_v"][4] = d["vgs_v"][4], d["vgs_v"][3]
    folder = _edited(tables, tmp_path, edit)
    with pytest.raises(GmidError, match=r"key 'vgs_v' must be at least 2 increasing numbers"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, folder)


def test_table_of_another_format_fails(tables, tmp_path):
    folder = _edited(tables, tmp_path, lambda d: d.update(format="other-1"))
    with pytest.raises(GmidError, match=r"format is 'other-1', expected 'dapsize-gmid-2'"):
        gmid.lookup(NMOS, "tt", 0.13, "id_w_ua_um", 0.6, 0.6, folder)


# ----------------------------------------------------------------------
# Sweep data and ngspice runs
# ----------------------------------------------------------------------

def test_sweep_data_garbled_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(g) v(d)\n 0 0.0 0.1\n 0 0.0 O.2\n")
    with pytest.raises(GmidError, match=r"sweep\.txt:3: unparsed number"):
        gmid.read_wrdata(path, 2, 2, ["v(g)", "v(d)"])
    with pytest.raises(GmidError, match=r"sweep\.txt: 2 data rows, the grid has 3"):
        gmid.read_wrdata(path, 2, 3, ["v(g)", "v(d)"])
    with pytest.raises(GmidError, match=r"sweep\.txt: the first line does not name"):
        gmid.read_wrdata(path, 2, 2, ["v(g)", "v(x)"])
    bare = tmp_path / "caps.txt"
    bare.write_text(" 0 0.0 0.1\n 0 0.0 0.2\n")
    with pytest.raises(GmidError, match=r"caps\.txt:1: 3 columns, expected 4"):
        gmid.read_wrdata(bare, 3, 2)


def test_sweep_data_missing_or_empty_fails(tmp_path):
    with pytest.raises(GmidError, match=r"caps\.txt: cannot read the sweep data"):
        gmid.read_wrdata(tmp_path / "caps.txt", 2, 2)
    (tmp_path / "caps.txt").write_text("")
    with pytest.raises(GmidError, match=r"caps\.txt: sweep data is empty"):
        gmid.read_wrdata(tmp_path / "caps.txt", 2, 2)


def test_sweep_bias_off_the_grid_fails(tmp_path):
    vgs, vds = grid_spec()
    vsb = gmid.grid(gmid.VSB_MV)
    rows = vsb.size * vgs.size * vds.size
    dc = np.zeros((rows, 3 + len(gmid.VECTORS)))
    dc[:, 0] = np.tile(np.repeat(vgs, vds.size), vsb.size)
    dc[:, 1] = np.tile(vds, vsb.size * vgs.size) + 0.001
    dc[:, 2] = -np.repeat(vsb, vgs.size * vds.size)
    ac = np.zeros((rows, 9))
    with pytest.raises(GmidError, match=r"sweep\.txt: v\(d\) does not follow the grid"):
        gmid.tabulate(dc, ac, NMOS, (0.13,), (tmp_path / "sweep.txt", tmp_path / "caps.txt"))


def test_deck_names_its_generator_and_every_length():
    deck = gmid.render_sweep(PMOS, "ss")
    lines = deck.splitlines()
    assert lines[0].startswith("* generated by python -m dapsize.gmid sweep from dapsize/templates/gmid_sweep.sp.j2")
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    for l_um in gmid.LENGTHS_UM:
        assert f"l={l_um:g}u" in deck
    # PMOS biased with negative gate and drain voltages
    assert "dc vd -0.025 -1.5 -0.025 vg 0 -1.5 -0.025" in deck


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nXM1 d g 0 0 no_such_device w=1u l=1u\nV1 d 0 1\n.op\n.end\n")
    with pytest.raises(GmidError, match=r"ngspice failed on .*bad\.sp"):
        gmid.run_ngspice(deck, gmid.kit_dir())


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GmidError, match="ngspice is not on PATH"):
        gmid.ngspice_exe()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GmidError, match=r"kit file .*cornerMOSlv\.lib is missing"):
        gmid.kit_dir()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(GmidError, match="PDK_ROOT is not set"):
        gmid.kit_dir()


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def test_plot_written(tables, tmp_path):
    # the PMOS tables at ff and ss borrow the tt table, to keep the test sweep short
    for corner in ("ff", "ss"):
        data = json.loads((tables / gmid.table_name(PMOS, "tt")).read_text())
        data["corner"] = corner
        (tmp_path / gmid.table_name(PMOS, corner)).write_text(json.dumps(data))
    for corner in gmid.CORNERS:
        shutil.copy(tables / gmid.table_name(NMOS, corner), tmp_path / gmid.table_name(NMOS, corner))
    shutil.copy(tables / gmid.table_name(PMOS, "tt"), tmp_path / gmid.table_name(PMOS, "tt"))
    assert "generated by python -m dapsize.gmid plot" in gmid.figure(tmp_path).get_suptitle()
    out = gmid.plot(tmp_path / "gmid.png", tmp_path)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "doc/gmid.png" in gmid.plot.__doc__
