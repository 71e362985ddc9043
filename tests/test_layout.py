# ----------------------------------------------------------------------
# test_layout.py  qvco_core layout, mirror symmetry and I-Q coupling
# ----------------------------------------------------------------------
# Tests that draw need KLayout and the kit under $PDK_ROOT/ihp-sg13g2.
# DRC and LVS are left to signoff.

import json
import re
from pathlib import Path

import pytest

from dapsize import layout, netlist
from dapsize.layout import iq_coupling, symmetry, tech
from dapsize.layout.qvco_core import MIRROR, NMOS_ORDER, PORTS, VCO_I, VCO_Q

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "qvco_core.gds"


# Use build/gds/qvco_core.gds when present (make gds writes it), else build it
# once for the session.
@pytest.fixture(scope="session")
def gds():
    # No kit or no KLayout is a failure of the test (layout.build names what is missing), never a skip.
    if not GDS.is_file():
        layout.build("qvco_core")
    return GDS


def top_texts(path):
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell("qvco_core")
    assert top is not None, f"{path} has no cell qvco_core"
    found = {}
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add((info.layer, info.datatype))
    return ly, found


# --- the drawn cell ---------------------------------------------------

def test_top_cell_holds_every_port_label_on_metal(gds):
    t = tech.load("sg13g2")
    metal_texts = {t.layer(m, "text") for m in t.data["metals"]}
    ly, found = top_texts(gds)
    assert [c.name for c in ly.top_cells()] == ["qvco_core"]
    for port in PORTS:
        assert port in found, f"no label {port} in the top cell"
        assert found[port] <= metal_texts, f"label {port} is on {found[port]}, not on a metal's text layer"


def test_every_schematic_device_is_a_named_instance(gds):
    boxes, _ = symmetry.read(gds)
    names = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "MV1", "MV2", "MV3", "MV4", "R1", "C1"]
    nd, pd = netlist.dummies(json.loads((ROOT / "cells/qvco_core/sizing.json").read_text()))
    names += [f"XMDN{i + 1}" for i in range(len(nd))] + [f"XMDP{i + 1}" for i in range(len(pd))]
    missing = [n for n in names if n not in boxes]
    assert not missing, f"instances without their schematic name: {missing}"


def test_vcos_are_mirror_images_about_node_a(gds):
    boxes, axis = symmetry.read(gds)
    assert symmetry.mismatch(boxes, axis, MIRROR) == []
    assert symmetry.mismatch(boxes, axis, symmetry.inverse(MIRROR)) == []
    # each VCO in one half (by the centre: a PCell's NWell may reach over the axis)
    assert all(boxes[n][0] + boxes[n][2] < 2 * axis for n in VCO_I)
    assert all(boxes[n][0] + boxes[n][2] > 2 * axis for n in VCO_Q)


def test_a_device_moved_by_one_nm_is_caught_in_both_orders(gds):
    boxes, axis = symmetry.read(gds)
    x0, y0, x1, y1 = boxes["M5"]
    moved = dict(boxes, M5=(x0 - 1, y0, x1 - 1, y1))
    forward = symmetry.mismatch(moved, axis, MIRROR)
    backward = symmetry.mismatch(moved, axis, symmetry.inverse(MIRROR))
    assert len(forward) == 1 and "M5" in forward[0] and "M7" in forward[0]
    assert len(backward) == 1 and "M7" in backward[0] and "M5" in backward[0]


def test_two_devices_swapped_are_caught_in_both_orders(gds):
    boxes, axis = symmetry.read(gds)
    swapped = dict(boxes, M3=boxes["M4"], M4=boxes["M3"])
    assert {m.split()[0] for m in symmetry.mismatch(swapped, axis, MIRROR)} == {"M1", "M2"}
    assert {m.split()[0] for m in symmetry.mismatch(swapped, axis, symmetry.inverse(MIRROR))} == {"M3", "M4"}


def test_a_missing_device_is_a_mismatch():
    boxes = {"M1": (0, 0, 10, 10)}
    assert symmetry.mismatch(boxes, 20, {"M1": "M3"}) == ["M1 -> M3: M3 not in the layout"]
    assert symmetry.mismatch({"M1": (0, 0, 10, 10), "M3": (30, 0, 40, 10)}, 20, {"M1": "M3"}) == []
    # half-nm axis: exact, not rounded
    assert symmetry.mismatch({"M1": (0, 0, 10, 10), "M3": (11, 0, 21, 10)}, 10.5, {"M1": "M3"}) == []
    assert symmetry.mismatch({"M1": (0, 0, 10, 10), "M3": (11, 0, 21, 10)}, 10, {"M1": "M3"}) != []


# --- another sizing ---------------------------------------------------

def test_other_finger_counts_and_widths_draw_and_stay_mirrored(tmp_path):
    sz = json.loads((ROOT / "cells/qvco_core/sizing.json").read_text())
    sz["core"].update(w_um=8.0, ng=4)
    sz["coupling"].update(w_um=3.0, ng=3)
    sz["varactor"].update(w_um=6.0, ng=5, l_um=0.35)
    sz["tail"].update(w_um=12.0, ng=6)
    sz["bias_c"].update(w_um=12.0, l_um=9.0)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sz))
    out = layout.build("qvco_core", sizing_path=path, out=tmp_path / "alt.gds", work=ROOT / "build" / "layout_work")
    boxes, axis = symmetry.read(out)
    assert symmetry.check(out) == []
    _, found = top_texts(out)
    assert set(PORTS) <= set(found)
    assert boxes["M1"][2] - boxes["M1"][0] < 3000  # 4 fingers of 2 um, not the default 40


def test_coupling_devices_sit_next_to_the_axis(gds):
    boxes, axis = symmetry.read(gds)
    # from the axis outward M5 M6 M1 M2 (mirror M7 M8 M3 M4): each output crosses only to a near coupling gate
    assert NMOS_ORDER[:2] == ["M5", "M6"]
    outward = [boxes[n][0] for n in NMOS_ORDER]
    assert outward == sorted(outward, reverse=True)
    assert [2 * axis - boxes[MIRROR[n]][2] for n in NMOS_ORDER] == outward


def test_the_generator_nets_are_the_schematics():
    # the crossing stack routes each output to the coupling gate the schematic gives it
    from dapsize.layout.qvco_core import NMOS_NETS, VARACTOR_GATE

    found = {}
    for line in (ROOT / "cells/qvco_core/qvco_core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM") and not words[0].startswith("XMD"):
            found[words[0][1:]] = (words[1], words[2])
    for name, (drain, gate) in NMOS_NETS.items():
        assert found[name] == (drain, gate), f"{name}: schematic {found[name]}, generator {(drain, gate)}"
    for name, gate in VARACTOR_GATE.items():
        assert found[name][1] == gate
    assert {NMOS_NETS[n][1]: n for n in ("M5", "M6", "M7", "M8")} == {"QP": "M5", "QM": "M6", "IM": "M7", "IP": "M8"}


def test_c1_lies_below_every_transistor(gds):
    boxes, _ = symmetry.read(gds)
    # no plate of the bias capacitor over the core or its outputs
    mos = [n for n in boxes if n.startswith(("M", "XMD"))]
    assert boxes["C1"][3] < min(boxes[n][1] for n in mos)


def test_a_fresh_build_keeps_the_mirror_and_the_labels(tmp_path):
    out = layout.build("qvco_core", out=tmp_path / "fresh.gds", work=ROOT / "build" / "layout_work")
    assert symmetry.check(out) == []
    boxes, axis = symmetry.read(out)
    assert axis == 0
    _, found = top_texts(out)
    assert set(PORTS) <= set(found)


# --- bad input --------------------------------------------------------

def test_unknown_kit_fails_clearly():
    with pytest.raises(layout.LayoutError, match=r"unknown kit 'nokit'.*tech/nokit/nokit.yaml.*sg13g2"):
        layout.build("qvco_core", kit_name="nokit")


def test_cli_names_an_unknown_kit(capsys):
    from dapsize.layout import main

    assert main(["qvco_core", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_garbled_sizing_names_the_file_and_key(tmp_path):
    bad = tmp_path / "sizing.json"
    sz = json.loads((ROOT / "cells/qvco_core/sizing.json").read_text())
    sz["core"]["ng"] = "four"
    bad.write_text(json.dumps(sz))
    with pytest.raises(layout.LayoutError, match=rf"{bad}.*core\.ng"):
        layout.build("qvco_core", sizing_path=bad)
    bad.write_text("{ not json")
    with pytest.raises(layout.LayoutError, match=rf"{bad}: not valid JSON"):
        layout.build("qvco_core", sizing_path=bad)


def test_missing_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layout.LayoutError, match="PDK_ROOT is not set"):
        layout.build("qvco_core")


def test_missing_kit_folder_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(layout.LayoutError, match=rf"no ihp-sg13g2 kit at {tmp_path}/ihp-sg13g2"):
        layout.build("qvco_core")


# --- the technology files ---------------------------------------------

def test_rule_values_are_the_kits():
    t = tech.load("sg13g2")
    kit = json.loads(t.drc_rules_file.read_text())["drc_rules"]
    for name, value in t.data["rules"].items():
        assert name in kit, f"{name} is no rule of the kit"
        assert float(kit[name]) == pytest.approx(float(value)), f"{name}: tech says {value}, the kit {kit[name]}"


def test_no_machine_path_in_the_layout_sources():
    for folder in (ROOT / "dapsize" / "layout", ROOT / "tech" / "sg13g2"):
        for path in folder.rglob("*"):
            if path.is_file() and path.suffix in (".py", ".yaml"):
                text = path.read_text()
                for bad in (f"/{top}/" for top in ("opt", "work", "tmp")):
                    assert bad not in text, f"{path.relative_to(ROOT)} names {bad}"


# --- I-Q coupling of an extracted netlist -----------------------------

HAND = """* qvco_core, extracted by Magic (hand-written: the figures below are worked by hand)
.subckt qvco_core VSS A VTUNE IBIAS IP IM QP QM
X0 IP IM A VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
Cw0 IP QP 2e-15
Cw1 QM IM 3f
Cw2 IP QM 0.5e-15
Cw3 QP IM 1.5fF
Cw4 IP VSS 1e-14
Cw5 ip qp 0.001p
Cw6 A IM 4e-15
Cw7 IP IP 9e-15
Cw8 QM
+ VSS 2e-15
.ends qvco_core
"""


def write(tmp_path, text, name="x.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_coupling_figures_of_a_hand_netlist(tmp_path):
    f = iq_coupling.figures(write(tmp_path, HAND))
    # by hand: C(IP,QP) = 2 + 1 (two capacitors, either case); a capacitor from a net to itself counts nothing
    assert f.c_ip_qp == pytest.approx(3.0)
    assert f.c_im_qm == pytest.approx(3.0)
    assert f.c_ip_qm == pytest.approx(0.5)
    assert f.c_im_qp == pytest.approx(1.5)
    assert f.differential == pytest.approx(3.0 + 3.0 - 0.5 - 1.5)
    assert f.mirror == pytest.approx(0.5 - 1.5)
    # totals: IP = 3 + 0.5 + 10; IM = 3 + 1.5 + 4; QP = 3 + 1.5; QM = 3 + 0.5 + 2 (a continued line)
    assert f.total == pytest.approx({"IP": 13.5, "IM": 8.5, "QP": 4.5, "QM": 5.5})


PIECES = """* qvco_core, extracted by Magic with wire resistance (hand-written)
.subckt qvco_core VSS A VTUNE IBIAS IP IM QP QM
Rw0 IP IP__label0xt1 12.5
Rw1 QP QP__label2xn3 7.0
Cw0 IP__label0xt1 QP__label2xn3 2e-15
Cw1 IP QP__label2xt9 1f
Cw2 QM IM__label1xt4 3f
Cw3 IP__label0xn2 QM__label3xt7 0.5e-15
Cw4 QP__label2xt1 IM 1.5f
Cw5 IP__label0xt1 IP__label0xn2 9e-15
.ends qvco_core
"""


def test_pieces_of_a_net_count_as_the_net(tmp_path):
    f = iq_coupling.figures(write(tmp_path, PIECES))
    # by hand: C(IP,QP) = 2 + 1 over two pairs of pieces; a capacitor between two pieces of IP counts nothing
    assert f.c_ip_qp == pytest.approx(3.0)
    assert (f.c_im_qm, f.c_ip_qm, f.c_im_qp) == pytest.approx((3.0, 0.5, 1.5))
    assert f.total == pytest.approx({"IP": 3.5, "IM": 4.5, "QP": 4.5, "QM": 3.5})


@pytest.mark.parametrize("order", ["IP-QM larger", "IM-QP larger"])
def test_unequal_couplings_keep_their_side_and_sign(tmp_path, order):
    big, small = ("IP QM", "IM QP") if order == "IP-QM larger" else ("IM QP", "IP QM")
    text = (".subckt qvco_core VSS A VTUNE IBIAS IP IM QP QM\n"
            f"C1 {big} 2f\nC2 {small} 0.5f\nC3 IP QP 4f\nC4 IM QM 1f\n.ends\n")
    f = iq_coupling.figures(write(tmp_path, text))
    ip_qm, im_qp = (2.0, 0.5) if order == "IP-QM larger" else (0.5, 2.0)
    assert (f.c_ip_qm, f.c_im_qp) == pytest.approx((ip_qm, im_qp))
    assert f.mirror == pytest.approx(ip_qm - im_qp)          # signed, not abs()
    assert f.differential == pytest.approx(4.0 + 1.0 - 2.5)
    assert f.total["IP"] == pytest.approx(4.0 + ip_qm) and f.total["IM"] == pytest.approx(1.0 + im_qp)


def test_spice_values_read_with_their_scale():
    assert iq_coupling.spice_number("2.77726e-14") == pytest.approx(2.77726e-14)
    assert iq_coupling.spice_number("27.7f") == pytest.approx(27.7e-15)
    assert iq_coupling.spice_number("27.7fF") == pytest.approx(27.7e-15)
    assert iq_coupling.spice_number("0.0277P") == pytest.approx(27.7e-15)
    assert iq_coupling.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        iq_coupling.spice_number("f27")


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    ("* only a comment\n", "empty"),
    (".subckt qvco_core IP IM QP QM\nX0 IP IM A VSS sg13_lv_nmos w=1u l=1u\n.ends\n", "no capacitor"),
    (".subckt qvco_core IP IM QP QM\nC1 IP QP 2e-15\nC2 IM QM twelve\n.ends\n", r"x.spice:3: 'twelve' is no number"),
    (".subckt qvco_core IP IM QP QM\nC1 IP QP\n.ends\n", "two nodes and a value"),
    (".subckt qvco_core IP IM QP QM\nC1 IP QP 2e-15\nC2 IP IM 1e-15\n.ends\n", "no capacitor on output.*QM"),
])
def test_garbled_or_empty_netlist_is_an_error_naming_the_file(tmp_path, text, why):
    path = write(tmp_path, text)
    with pytest.raises(iq_coupling.CouplingError, match=re.escape(str(path))) as err:
        iq_coupling.figures(path)
    assert err.match(why)


def test_missing_netlist_is_an_error_and_the_cli_says_so(tmp_path, capsys):
    path = tmp_path / "none.spice"
    with pytest.raises(iq_coupling.CouplingError, match=re.escape(f"{path}: no such")):
        iq_coupling.figures(path)
    assert iq_coupling.main([str(path)]) == 1
    assert str(path) in capsys.readouterr().err
    assert iq_coupling.main([str(write(tmp_path, HAND))]) == 0
    assert "differential I-Q" in capsys.readouterr().out
