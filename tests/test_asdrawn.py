# ----------------------------------------------------------------------
# test_asdrawn.py  Extracted fingers written as their drawn devices
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from dapsize import asdrawn, gmid, predict, rfpath
from dapsize.asdrawn import AsDrawnError
from dapsize.rfpath import RfPathError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "qvco_core.spice"

HEAD = ".subckt qvco_core VSS A VTUNE IBIAS IP IM QP QM"
FINGER = "sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0"


def write(tmp_path, name, *lines):
    path = tmp_path / name
    path.write_text("\n".join([f"* hand {name}", HEAD, *lines, ".ends qvco_core", ""]))
    return path


def schematic(tmp_path, *lines):
    return write(tmp_path, "schematic.spice", *lines)


def extraction(tmp_path, *lines):
    return write(tmp_path, "extracted.spice", *lines)


def devices(text):
    """Device lines of a rewritten netlist: name -> (nodes, model, parameters)."""
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            bare = [t for t in tokens if "=" not in t]
            out[bare[0]] = (bare[1:-1], bare[-1], params)
    return out


# ----------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------

def test_four_fingers_become_four_shares_of_one_device(tmp_path):
    sch = schematic(tmp_path, "XM1 IP IM A VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1")
    ext = extraction(tmp_path,
                     f"X0 IP__t0 IM__t9 A__t0 VSS__t0 {FINGER}",
                     f"X1 A__t1 IM__t9 IP__t1 VSS__t1 {FINGER}",
                     f"X2 IP__t2 IM__t9 A__t2 VSS__t2 {FINGER}",
                     f"X3 A__t3 IM__t9 IP__t3 VSS__t3 {FINGER}")
    out = devices(asdrawn.rewrite(ext, sch, pre_layout=1))

    # drain back on IP, whole device's w and ng, no junction figures
    assert sorted(out) == ["X0", "X1", "X2", "X3"]
    for k, (nodes, model, params) in out.items():
        assert nodes == [f"IP__t{k[1]}", "IM__t9", f"A__t{k[1]}", f"VSS__t{k[1]}"]
        assert model == "sg13_lv_nmos"
        assert params == {"w": "10u", "l": "0.13u", "ng": "4", "m": "0.25", "pre_layout": "1"}


def test_fingers_of_two_devices_on_one_gate_are_kept_apart(tmp_path):
    sch = schematic(tmp_path,
                    "XM1 IP IM A VSS sg13_lv_nmos w=7.5u l=0.13u ng=3 m=1",
                    "XM7 QP IM A VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1")
    ext = extraction(tmp_path,
                     f"X0 QP__t0 IM A__t0 VSS {FINGER}",
                     f"X1 IP__t1 IM A__t1 VSS {FINGER}",
                     f"X2 A__t2 IM QP__t2 VSS {FINGER}",
                     f"X3 IP__t3 IM A__t3 VSS {FINGER}",
                     f"X4 IP__t4 IM A__t4 VSS {FINGER}")
    out = devices(asdrawn.rewrite(ext, sch))
    for name in ("X1", "X3", "X4"):
        assert out[name][0][0].startswith("IP__") and out[name][2]["ng"] == "3" and out[name][2]["w"] == "7.5u"
    for name in ("X0", "X2"):
        assert out[name][0][0].startswith("QP__") and out[name][2]["ng"] == "2" and out[name][2]["w"] == "5u"


def test_dummies_of_one_signature_are_dealt_as_two_devices(tmp_path):
    sch = schematic(tmp_path,
                    "XMDN1 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1",
                    "XMDN2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1")
    ext = extraction(tmp_path,
                     f"X7 VSS__t1 VSS VSS__t2 VSS {FINGER}",
                     f"X8 VSS__t3 VSS VSS__t4 VSS {FINGER}")
    found = asdrawn.assign(rfpath.read(ext, rc=False), asdrawn.drawn_devices(sch)[1])
    assert {name: [f.name for f in fingers] for name, fingers in found.items()} == {"XMDN1": ["X7"], "XMDN2": ["X8"]}
    out = devices(asdrawn.rewrite(ext, sch))
    assert [(p["w"], p["ng"], p["m"]) for _, _, p in out.values()] == [("2.5u", "1", "1")] * 2


def test_capacitance_only_form_gives_one_line_per_device(tmp_path):
    sch = schematic(tmp_path,
                    "XM1 IP IM A VSS sg13_lv_nmos w=7.5u l=0.13u ng=3 m=1",
                    "XMV1 VTUNE IP VTUNE VTUNE sg13_lv_pmos w=4u l=0.5u ng=2 m=1",
                    "XR1 IBIAS NB VSS rppd w=0.5u l=10u m=1 b=0")
    ext = extraction(tmp_path,
                     f"X0 IP IM A VSS {FINGER}",
                     f"X1 A IM IP VSS {FINGER}",
                     "X2 VTUNE IP VTUNE VTUNE sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0",
                     "Cw0 IP IM 2.5e-15",
                     f"X3 IP IM A VSS {FINGER}",
                     "X4 VTUNE IP VTUNE VTUNE sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0",
                     "X5 IBIAS nb VSS rppd l=10u w=0.5u b=0 postsim=1")
    text = asdrawn.rewrite(ext, sch)
    out = devices(text)
    assert sorted(out) == ["X0", "X2", "X5"]
    assert out["X0"] == (["IP", "IM", "A", "VSS"], "sg13_lv_nmos",
                         {"w": "7.5u", "l": "0.13u", "ng": "3", "m": "1", "pre_layout": str(asdrawn.PRE_LAYOUT)})
    assert out["X2"][2]["m"] == "1" and out["X2"][2]["ng"] == "2"

    # wiring and other devices pass unchanged, in place
    lines = text.splitlines()
    assert lines[0] == f"* qvco_core written as drawn by python -m dapsize.asdrawn from {ext.name} and {sch.name}"
    assert lines[1:3] == ["* hand extracted.spice", HEAD]
    assert lines.index("Cw0 IP IM 2.5e-15") == lines.index(next(l for l in lines if l.startswith("X2 "))) + 1
    assert "X5 IBIAS nb VSS rppd l=10u w=0.5u b=0 postsim=1" in lines


def test_fingers_at_one_node_set_merge_in_shares(tmp_path):
    sch = schematic(tmp_path, "XM9 A NB VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 m=1")
    finger = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2.5u l=0.5u"
    ext = extraction(tmp_path,
                     f"X0 A__t0 nb VSS__t0 VSS {finger}",
                     f"X1 VSS__t0 nb A__t0 VSS {finger}",
                     f"X2 A__t2 nb VSS__t2 VSS {finger}",
                     f"X3 A__t0 nb VSS__t0 VSS {finger}")
    out = devices(asdrawn.rewrite(ext, sch))
    assert {name: (nodes[0], p["m"]) for name, (nodes, _, p) in out.items()} == {"X0": ("A__t0", "0.75"),
                                                                              "X2": ("A__t2", "0.25")}


def test_share_keeps_the_drawn_device_rf_form(tmp_path):
    sch = schematic(tmp_path, "XMV1 VTUNE IP VTUNE VTUNE sg13_lv_pmos w=4u l=0.5u ng=2 m=1 rfmode=1")
    ext = extraction(tmp_path, *[f"X{k} VTUNE__t{k} IP VTUNE__t{k} VTUNE sg13_lv_pmos w=2u l=0.5u pre_layout=0"
                                 for k in range(2)])
    assert [p["rfmode"] for _, _, p in devices(asdrawn.rewrite(ext, sch)).values()] == ["1", "1"]


@pytest.mark.parametrize("ng", [14, 28])
def test_share_multiplier_reads_back_exactly(tmp_path, ng):
    sch = schematic(tmp_path, f"XMV1 VTUNE IP VTUNE VTUNE sg13_lv_pmos w={2 * ng}u l=0.5u ng={ng} m=1")
    lines = [f"X{k} VTUNE__t{k} IP VTUNE__t{k} VTUNE sg13_lv_pmos w=2u l=0.5u" for k in range(ng)]
    for _, _, params in devices(asdrawn.rewrite(extraction(tmp_path, *lines), sch)).values():
        assert abs(float(params["m"]) * ng - 1) < 1e-12


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_extraction_fails(tmp_path):
    sch = schematic(tmp_path, "XM1 IP IM A VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1")
    path = tmp_path / "none.spice"
    with pytest.raises(RfPathError, match=re.escape(f"{path}: no netlist")):
        asdrawn.rewrite(path, sch)


@pytest.mark.parametrize("line, fault", [
    ("X0 IP IM A VSS sg13_lv_nmos w=2.5q l=0.13u", "line 3: X0 w '2.5q' is not a number"),
    ("X0 IP IM A sg13_lv_nmos w=2.5u l=0.13u", "line 3: sg13_lv_nmos 'X0' has 3 nodes"),
    ("L0 IP IM 1n", "line 3: element 'L0' is of no kind read here"),
])
def test_garbled_extraction_fails(tmp_path, line, fault):
    sch = schematic(tmp_path, "XM1 IP IM A VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1")
    ext = extraction(tmp_path, line)
    with pytest.raises(RfPathError, match=re.escape(f"{ext} {fault}")):
        asdrawn.rewrite(ext, sch)


def test_finger_of_no_drawn_device_fails(tmp_path):
    sch = schematic(tmp_path, "XM1 IP IM A VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1")
    ext = extraction(tmp_path, f"X0 IP IM A VSS {FINGER}", f"X1 IP QM A VSS {FINGER}", f"X2 A IM IP VSS {FINGER}")
    with pytest.raises(AsDrawnError, match=re.escape(f"{ext} line 4: finger X1 (sg13_lv_nmos, L 0.13 um, "
                                                     "finger 2.5 um, gate on QM") + ".* matches no drawn device"):
        asdrawn.rewrite(ext, sch)


def test_drawn_device_one_finger_short_fails(tmp_path):
    sch = schematic(tmp_path, "XM1 IP IM A VSS sg13_lv_nmos w=7.5u l=0.13u ng=3 m=1")
    ext = extraction(tmp_path, f"X0 IP IM A VSS {FINGER}", f"X1 A IM IP VSS {FINGER}")
    with pytest.raises(AsDrawnError, match=re.escape(f"{ext}: drawn device XM1 ({sch} line 3) has 2 fingers in "
                                                     "the extraction, its ng is 3")):
        asdrawn.rewrite(ext, sch)


def test_drawn_device_without_fingers_fails(tmp_path):
    sch = schematic(tmp_path,
                    "XMDN1 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1",
                    "XMDN2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1")
    ext = extraction(tmp_path, f"X0 VSS VSS VSS VSS {FINGER}")
    with pytest.raises(AsDrawnError, match=re.escape(f"{ext}: drawn device XMDN2 ({sch} line 4) has no fingers")):
        asdrawn.rewrite(ext, sch)


def test_drawn_device_split_by_m_fails(tmp_path):
    sch = schematic(tmp_path, "XM1 IP IM A VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=2")
    ext = extraction(tmp_path, *[f"X{k} IP IM A VSS {FINGER}" for k in range(4)])
    with pytest.raises(AsDrawnError, match=re.escape(f"{sch} line 3: drawn device XM1 is written with m=2")):
        asdrawn.rewrite(ext, sch)


def test_entry_writes_and_fails_naming_the_file(tmp_path, capsys):
    sch = schematic(tmp_path, "XM1 IP IM A VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1")
    out = tmp_path / "out" / "qvco_core.drawn.spice"
    assert asdrawn.main(["-o", str(out), str(extraction(tmp_path, f"X0 IP IM A VSS {FINGER}")), str(sch)]) == 0
    assert "X0 IP IM A VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1" in out.read_text()
    assert asdrawn.main(["-o", str(out), str(tmp_path / "none.spice"), str(sch)]) == 2
    assert "none.spice: no netlist" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------

def test_drawn_core_rewrites_with_ng_shares_per_device(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing (run make build/extracted/qvco_core.spice)"
    _, drawn = asdrawn.drawn_devices(asdrawn.SCHEMATIC)
    found = asdrawn.assign(rfpath.read(EXTRACTED), drawn)
    assert {d.device.name: len(found[d.device.name]) for d in drawn} == {d.device.name: d.device.count for d in drawn}

    # the rewrite read back: every device's share counts sum to its ng
    path = tmp_path / "qvco_core.drawn.spice"
    path.write_text(asdrawn.rewrite(EXTRACTED))
    shares = rfpath.read(path).devices
    for dev in drawn:
        mine = [f for f in shares if f.name in {g.name for g in found[dev.device.name]}]
        assert sum(f.count for f in mine) == dev.device.count
        assert sum(f.w_um for f in mine) == pytest.approx(dev.device.w_um, rel=1e-12)


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

SHARE_DECK = """shares of one device against its instance
.lib cornerMOSlv.lib mos_tt
.option temp=27 tnom=27

* whole device
VD1 d1 0 dc {vdd}
VG1 g1 0 dc {vdd} ac 1
VS1 s1 0 dc {v_a}
VB1 b1 0 dc 0
XW d1 g1 s1 b1 sg13_lv_nmos w=100u l=0.13u ng=40 m=1 pre_layout={pre_layout}

* its shares, nodes joined
VD2 d2 0 dc {vdd}
VG2 g2 0 dc {vdd} ac 1
VS2 s2 0 dc {v_a}
VB2 b2 0 dc 0
{shares}

* its single fingers, nodes joined
VD3 d3 0 dc {vdd}
VG3 g3 0 dc {vdd} ac 1
VS3 s3 0 dc {v_a}
VB3 b3 0 dc 0
{fingers}

.control
set num_threads=1
set numdgt=10
op
let id1 = -i(vd1)
let id2 = -i(vd2)
print id1
print id2
ac lin 1 11.25g 11.25g
let cgg1 = -imag(i(vg1)) / (2 * pi * 11.25e9)
let cgg2 = -imag(i(vg2)) / (2 * pi * 11.25e9)
let cgg3 = -imag(i(vg3)) / (2 * pi * 11.25e9)
print cgg1
print cgg2
print cgg3
.endc
.end
"""


def test_shares_match_the_instance_in_ngspice(tmp_path):
    lines = [f"X{k} IP__t{k} IM__t{k} A__t{k} VSS__t{k} {FINGER}" for k in range(40)]
    sch = schematic(tmp_path, "XM1 IP IM A VSS sg13_lv_nmos w=100u l=0.13u ng=40 m=1")
    text = asdrawn.rewrite(extraction(tmp_path, *lines), sch)

    # every share's nodes joined onto the second set of sources
    join = {"IP": "d2", "IM": "g2", "A": "s2", "VSS": "b2"}
    shares = [re.sub(r"\b(IP|IM|A|VSS)__t\d+", lambda m: join[m.group(1)], line)
              for line in text.splitlines() if line.startswith("X")]
    assert len(shares) == 40

    # M1 at tt: gate and drain at VDD, source at node A
    bias = predict.corner_of(predict.design(), "tt", predict.Options()).bias
    deck = tmp_path / "shares.sp"
    fingers = [f"XF{k} d3 g3 s3 b3 sg13_lv_nmos w=2.5u l=0.13u pre_layout={asdrawn.PRE_LAYOUT}" for k in range(40)]
    deck.write_text(SHARE_DECK.format(vdd=1.2, v_a=f"{bias.v_a:.6f}", pre_layout=asdrawn.PRE_LAYOUT,
                                      shares="\n".join(shares), fingers="\n".join(fingers)))
    log = gmid.run_ngspice(deck, gmid.kit_dir())

    def value(name):
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        assert found, f"no {name} in {deck.with_suffix('.log')}"
        return float(found[-1])

    id1, id2 = value("id1"), value("id2")
    cgg1, cgg2 = value("cgg1"), value("cgg2")
    assert 1e-4 < id1 < 1e-2 and 10e-15 < cgg1 < 1e-12
    assert id2 == pytest.approx(id1, rel=1e-3)
    assert cgg2 == pytest.approx(cgg1, rel=1e-3)

    # the per-finger form, which the shares replace, is far off
    assert value("cgg3") > 1.2 * cgg1
