# ----------------------------------------------------------------------
# test_spiral.py  Spiral model, its SPICE twin and its corners
# ----------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import pytest

from dapsize import cli, spiral
from dapsize.spiral import Spiral, SpiralError

F = 11.25e9
TT = {"spiral_rsh": 0.011, "spiral_cscale": 1.0}
FIRST_CUT = Spiral("inductor2", 4.0, 2.1, 45.0, 2)
KIT_CODE = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/ihp"

# Kit estimate tolerance, both L and DC R
ESTIMATE_TOL = 0.20


# ----------------------------------------------------------------------
# Python against the SPICE twin
# ----------------------------------------------------------------------

TWIN_CASES = [
    (FIRST_CUT, "single"),
    (Spiral("inductor2", 2.0, 2.1, 15.48, 1), "single"),
    (Spiral("inductor3", 8.0, 2.1, 85.0, 2), "single"),
    (Spiral("inductor3", 8.0, 2.1, 85.0, 2), "diff"),
    (Spiral("inductor3", 4.0, 2.1, 80.0, 4), "common"),
]


@pytest.mark.parametrize("geometry,mode", TWIN_CASES, ids=lambda v: getattr(v, "kind", v))
def test_python_and_spice_twin_agree_at_11g25(geometry, mode, tmp_path):
    zs = spiral.spice_z(geometry, F, TT, mode, tmp_path)
    zp = {"single": geometry.z_single, "diff": geometry.z_diff, "common": geometry.z_common}[mode](F, **_args(TT))
    w = 2 * math.pi * F
    assert zs.imag / w == pytest.approx(zp.imag / w, rel=0.01), "L"
    assert zs.real == pytest.approx(zp.real, rel=0.01), "R"


def _args(params):
    return {"rsh": params["spiral_rsh"], "cscale": params["spiral_cscale"]}


# ----------------------------------------------------------------------
# Hand calculation, first-cut tank spiral
# ----------------------------------------------------------------------

def test_first_cut_against_hand_calculation():
    # d_out = 45 + 2*2*4 + 2*2.1 + 0.02 = 65.22 um, fill = 20.22/110.22
    d_avg = 0.5 * (65.22 + 45.0) * 1e-6
    fill = 20.22 / 110.22
    l_turns = 2.25 * 4e-7 * math.pi * 4 * d_avg / (1 + 3.55 * fill)
    assert FIRST_CUT.l_turns_h() == pytest.approx(l_turns, rel=1e-6)
    assert l_turns * 1e12 == pytest.approx(377.5, abs=0.1)

    # DC R: two octagon turns of TopMetal2 on their centrelines, TopMetal1 leads
    # and one underpass, four arrays of 2 x 2 TopVia2
    turns_um = 8 * math.tan(math.pi / 8) * (2 * 49.0 + 2 * 6.1)
    lead_um = 30 + 6.1 + 2.0
    cross_um = math.sqrt(2) * 6.1 + 4.0
    r_dc = 0.011 * turns_um / 4 + 0.018 * (2 * lead_um + cross_um) / 4 + 4 * 1.1 / 4
    assert FIRST_CUT.r_ohm(0.011, f_skin_hz=1.0) == pytest.approx(r_dc, rel=1e-3)

    # Oxide C: plates on TopMetal2 (11.23 um up) and TopMetal1 (6.43 um up),
    # fringe eps 1.40 (t/h)^0.222 per edge on the rims, gaps and leads
    eox = 8.8541878e-12 * 4.1
    plate = eox * 4e-6 * (turns_um / 11.23e-6 + (2 * lead_um + cross_um) / 6.43e-6) * 1e-6
    fr2 = eox * 1.40 * (3.0 / 11.23) ** 0.222
    fr1 = eox * 1.40 * (2.0 / 6.43) ** 0.222
    octagon = 8 * math.tan(math.pi / 8)
    rim = octagon * (45.0 + 65.22) * 1e-6
    gap = 2 * octagon * (45.0 + 2 * 4.0 + 2.1) * 1e-6
    leads = 2 * lead_um * 1e-6 * (1 + 2.1 / (2.1 + 6.43))
    cox = plate + fr2 * (rim + gap * 2.1 / (2.1 + 11.23)) + fr1 * leads
    assert FIRST_CUT.cox_f(1.0) == pytest.approx(cox, rel=1e-6)
    assert cox * 1e15 == pytest.approx(26.5, abs=0.1)

    # Self-resonance: L against half the oxide C in series with the substrate C
    # below the plate of the same C
    cox_half = cox / 2
    csub_half = cox_half * 11.9 * 11.23 / (4.1 * 30.0)
    c = cox_half * csub_half / (cox_half + csub_half)
    srf = 1 / (2 * math.pi * math.sqrt(FIRST_CUT.l_h() * c))
    assert FIRST_CUT.srf_hz(**_args(TT)) == pytest.approx(srf, rel=0.02)


# ----------------------------------------------------------------------
# Kit PCell estimates
# ----------------------------------------------------------------------

def _kit_estimate(kind):
    """lEstim and rEstim, and the default geometry, from the kit's PCell code."""
    code = (KIT_CODE / "inductors_code.py").read_text()
    branch = code.split("if 'inductor2' in self.model")[1]
    two, three = branch.split("else :", 1)
    text = two if kind == "inductor2" else three
    l_ph = float(re.search(r"defL\s*=\s*'([0-9.]+)pH'", text).group(1))
    r_text = re.search(r"defR\s*=\s*'([0-9.]+)(m?)'", text)
    r_ohm = float(r_text.group(1)) * (1e-3 if r_text.group(2) else 1.0)
    cell = (KIT_CODE / f"{kind}_code.py").read_text()
    d_um = float(re.search(r"DMIN\s*=\s*'([0-9.]+)u'", cell).group(1))
    nr = int(re.search(r"\bNR\s*=\s*(\d+)", cell).group(1))
    return Spiral(kind, 2.0, 2.1, d_um, nr), l_ph, r_ohm


ESTIMATE_MISS = {
    ("inductor2", "l"): "tests:miss:spiral_kit_estimate_inductor2_l",
    ("inductor3", "r"): "tests:miss:spiral_kit_estimate_inductor3_r",
}


def _estimate_case(kind, figure):
    marks = []
    if (kind, figure) in ESTIMATE_MISS:
        marks.append(pytest.mark.xfail(strict=True, reason=f"listed miss {ESTIMATE_MISS[(kind, figure)]}"))
    return pytest.param(kind, figure, marks=marks, id=f"{kind}-{figure}")


@pytest.mark.parametrize("kind,figure", [_estimate_case(k, f) for k in spiral.KINDS for f in ("l", "r")])
def test_model_against_kit_estimate(kind, figure):
    geometry, l_ph, r_ohm = _kit_estimate(kind)
    if figure == "l":
        assert geometry.l_h() * 1e12 == pytest.approx(l_ph, rel=ESTIMATE_TOL)
    else:
        assert geometry.r_ohm(0.011, f_skin_hz=1.0) == pytest.approx(r_ohm, rel=ESTIMATE_TOL)


def test_kit_default_geometries_are_read():
    geometry, l_ph, r_ohm = _kit_estimate("inductor3")
    assert (geometry.d_um, geometry.nr_r, l_ph, r_ohm) == (25.84, 2, 221.5, 1.386)


# ----------------------------------------------------------------------
# Centre-tap coupling against the Neumann sum
# ----------------------------------------------------------------------

# judged on geometries the fit was not made on
KTAP_TOL = 0.10
KTAP_JUDGED = [
    pytest.param((6.0, 3.0, 70.0, 2), id="w6_s3_d70_nr2"),
    pytest.param((2.0, 2.1, 25.84, 2), id="w2_d25.84_nr2",
                 marks=pytest.mark.xfail(strict=True, reason="listed miss tests:miss:spiral_ktap_small_inductor3")),
]


@pytest.mark.parametrize("geometry", KTAP_JUDGED)
def test_centre_tap_coupling_against_neumann_sum(geometry):
    from dapsize import coupling

    l_half, m_halves, _ = coupling.half_coupling(*geometry)
    assert Spiral("inductor3", *geometry).k_tap() == pytest.approx(m_halves / l_half, rel=KTAP_TOL)


# ----------------------------------------------------------------------
# Geometry limits
# ----------------------------------------------------------------------

def test_diameter_below_the_pcell_minimum_fails():
    dmin = spiral.d_min_um(4.0, 2.1, 2)
    Spiral("inductor2", 4.0, 2.1, round(dmin + 0.01, 2), 2)
    with pytest.raises(SpiralError, match="below the PCell's minimum inner diameter"):
        Spiral("inductor2", 4.0, 2.1, round(dmin - 0.01, 2), 2)


@pytest.mark.parametrize("args,match", [
    (("inductor4", 4.0, 2.1, 45.0, 2), "not one of"),
    (("inductor3", 4.0, 2.1, 45.0, 1), "below the PCell's minimum 2"),
    (("inductor3", 4.0, 2.1, 80.0, 3), "odd"),
    (("inductor2", 1.99, 2.1, 45.0, 2), "below the PCell's minimum w"),
    (("inductor2", 4.005, 2.1, 45.0, 2), "not a multiple of 10 nm"),
    (("inductor2", 4.0, 2.1, 45.0, "2"), "integer"),
])
def test_bad_geometry_fails_clearly(args, match):
    with pytest.raises(SpiralError, match=match):
        Spiral(*args)


# The plan's off-grid sets all lie below the PCell's minimum inner diameter,
# which the PCell then raises to a value whose half is off the 5 nm grid.
GRID_CASES = [(("inductor2", 8.0, 2.1, 60.0, 2), False), (("inductor2", 5.0, 2.1, 50.0, 2), False),
              (("inductor2", 4.0, 2.1, 40.0, 3), False), (("inductor2", 10.0, 2.1, 100.0, 1), True),
              (("inductor2", 6.0, 3.0, 70.0, 2), True)]


@pytest.mark.parametrize("cases", [GRID_CASES, GRID_CASES[::-1]], ids=["off_first", "on_first"])
def test_model_answers_the_drawn_grid(cases):
    from dapsize import spiral_draw

    for args, on in cases:
        assert spiral_draw.on_grid(*args) is on
        if on:
            assert Spiral(*args).on_grid() is True
        else:
            with pytest.raises(SpiralError, match="below the PCell's minimum inner diameter"):
                Spiral(*args)


def test_cli_names_a_bad_geometry(capsys):
    assert cli.main(["spiral", "--w", "4", "--d", "30", "--nr", "2"]) == 2
    assert "minimum inner diameter" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def _limits(tmp_path, order):
    corners = {"tt": (0.011, 1.0), "ff": (0.0075, 0.77), "ss": (0.0145, 1.23)}
    text = "".join(f'[[corner]]\nname = "{name}"\nparams = {{spiral_rsh = {corners[name][0]}, '
                   f'spiral_cscale = {corners[name][1]}}}\n\n' for name in order)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [("tt", "ff", "ss"), ("ss", "ff", "tt")])
def test_ss_has_more_loss_and_ff_less(tmp_path, order):
    params = spiral.corners(_limits(tmp_path, order))
    r = {name: FIRST_CUT.at(F, **_args(p))["r_ohm"] for name, p in params.items()}
    c = {name: FIRST_CUT.cox_f(p["spiral_cscale"]) for name, p in params.items()}
    assert r["ss"] > r["tt"] > r["ff"]
    assert c["ss"] > c["tt"] > c["ff"]


def test_locked_corners_are_read():
    params = spiral.corners()
    assert set(params) == {"tt", "ff", "ss"}
    assert params["ss"]["spiral_rsh"] > params["tt"]["spiral_rsh"] > params["ff"]["spiral_rsh"]


def test_spice_twin_follows_the_corner(tmp_path):
    ss = spiral.spice_z(FIRST_CUT, F, {"spiral_rsh": 0.0145, "spiral_cscale": 1.23}, "single", tmp_path / "ss")
    ff = spiral.spice_z(FIRST_CUT, F, {"spiral_rsh": 0.0075, "spiral_cscale": 0.77}, "single", tmp_path / "ff")
    assert ss.real > ff.real * 1.2


@pytest.mark.parametrize("missing", ["spiral_rsh", "spiral_cscale"])
def test_deck_without_a_corner_parameter_fails(tmp_path, missing):
    params = {k: v for k, v in TT.items() if k != missing}
    with pytest.raises(SpiralError, match=rf"ngspice failed on .*spiral_ac\.sp: Undefined parameter \[{missing}\]$"):
        spiral.spice_z(FIRST_CUT, F, params, "single", tmp_path)


def test_limits_without_spiral_parameters_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nparams = {spiral_rsh = 0.011}\n')
    with pytest.raises(SpiralError, match=r"limits.toml: corner 'tt' sets no spiral_cscale"):
        spiral.corners(path)


@pytest.mark.parametrize("table,match", [
    ('params = {spiral_rsh = 0.011, spiral_cscale = 1.0}', r"limits\.toml: a \[\[corner\]\] table has no name"),
    ('name = "tt"\nparams = {spiral_rsh = "low", spiral_cscale = 1.0}', r"corner 'tt' has spiral_rsh 'low', not a positive"),
    ('name = "tt"\nparams = {spiral_rsh = 0.011, spiral_cscale = 0.0}', r"corner 'tt' has spiral_cscale 0\.0, not a positive"),
])
def test_limits_with_a_garbled_corner_fail(tmp_path, table, match):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[corner]]\n{table}\n")
    with pytest.raises(SpiralError, match=match):
        spiral.corners(path)


# ----------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------

def test_garbled_model_file_is_named(tmp_path):
    lib = tmp_path / "spiral.lib"
    text = spiral.LIB.read_text().replace(".param spiral_t_ox      = 11.23u", ".param spiral_t_ox      = 11.2.3u")
    lib.write_text(text)
    with pytest.raises(SpiralError, match=r"spiral.lib:\d+: '11.2.3u' is not a number"):
        spiral.process(lib)


def test_missing_model_file_is_named(tmp_path):
    with pytest.raises(SpiralError, match="nothing.lib: cannot read"):
        spiral.process(tmp_path / "nothing.lib")


def test_model_file_without_a_parameter_is_named(tmp_path):
    lib = tmp_path / "spiral.lib"
    lib.write_text(re.sub(r"^\.param spiral_h_sub.*$", "", spiral.LIB.read_text(), flags=re.MULTILINE))
    with pytest.raises(SpiralError, match="no top-level .param for spiral_h_sub"):
        spiral.process(lib)


def _at_or_above_minimum():
    out = []
    for kind, turns in (("inductor2", (1, 2, 3)), ("inductor3", (2, 4))):
        for w in (2.0, 4.0, 6.0, 8.0, 10.0):
            for s in (2.1, 3.0):
                for nr in turns:
                    dmin = math.ceil(round(spiral.d_min_um(w, s, nr) * 100, 6)) / 100
                    out += [(kind, w, s, dmin, nr), (kind, w, s, round(dmin + 1.23, 2), nr)]
    return out


def test_minimum_off_10nm_draws_off_the_grid():
    from dapsize import spiral_draw

    dmin = spiral.d_min_um(4.0, 2.1, 3)
    assert round(dmin, 3) == 71.675 and not spiral_draw.on_grid("inductor2", 4.0, 2.1, dmin, 3)
    with pytest.raises(SpiralError, match="d=71.675u is not a multiple of 10 nm"):
        Spiral("inductor2", 4.0, 2.1, dmin, 3)


def test_geometries_at_or_above_the_minimum_draw_on_the_grid(tmp_path):
    from dapsize import spiral_draw

    cases = _at_or_above_minimum()
    spiral_draw.prefetch([spiral_draw.geometry(c) for c in cases], cache=tmp_path)
    off = [c for c in cases if not Spiral(*c).on_grid(cache=tmp_path)]
    assert len(cases) == 100 and not off


def test_metal_stack_agrees_with_the_kit_itf():
    # The Neumann sum reads the kit's ITF and the model the process specification
    from dapsize import coupling

    itf, proc = coupling.stack(), spiral.process()
    assert itf["t_tm2_um"] == pytest.approx(proc["spiral_t_tm2"] * 1e6, rel=1e-6)
    assert itf["t_tm1_um"] == pytest.approx(proc["spiral_t_tm1"] * 1e6, rel=1e-6)
    gap_um = (proc["spiral_t_ox"] - proc["spiral_t_ox1"] - proc["spiral_t_tm1"]) * 1e6
    centres_um = gap_um + (proc["spiral_t_tm1"] + proc["spiral_t_tm2"]) * 1e6 / 2
    assert itf["dz_um"] == pytest.approx(centres_um, rel=1e-6)
