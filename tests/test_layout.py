"""Layout of qvco_core (dapsize.layout): the GDS, its labels, the VCOs' mirror symmetry, bad input.

The GDS is build/gds/qvco_core.gds when it is there (make gds writes it), else
it is built once for the session. Tests that draw need KLayout and the kit
($PDK_ROOT/ihp-sg13g2); DRC and LVS are signoff's (signoff run signoff/ilfd.toml).
"""

import json
import os
import shutil
from pathlib import Path

import pytest

from dapsize import layout, netlist
from dapsize.layout import symmetry, tech
from dapsize.layout.qvco_core import MIRROR, PORTS, VCO_I, VCO_Q

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "qvco_core.gds"

needs_kit = pytest.mark.skipif(not (os.environ.get("PDK_ROOT") and shutil.which("klayout")),
                               reason="needs KLayout and the kit under $PDK_ROOT")


@pytest.fixture(scope="session")
def gds():
    if not GDS.is_file():
        if not (os.environ.get("PDK_ROOT") and shutil.which("klayout")):
            pytest.skip("no build/gds/qvco_core.gds, and no KLayout or kit to build it")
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


# --- the drawn cell -----------------------------------------------------------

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


# --- another sizing ----------------------------------------------------------

@needs_kit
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


@needs_kit
@pytest.mark.parametrize("floorplan", ["below", "over"])
def test_both_floorplans_keep_the_mirror_and_the_labels(tmp_path, floorplan):
    out = layout.build("qvco_core", out=tmp_path / f"{floorplan}.gds", work=ROOT / "build" / "layout_work",
                       floorplan=floorplan)
    assert symmetry.check(out) == []
    boxes, axis = symmetry.read(out)
    assert axis == 0
    _, found = top_texts(out)
    assert set(PORTS) <= set(found)


# --- bad input ----------------------------------------------------------------

@needs_kit
def test_unknown_floorplan_fails_clearly():
    with pytest.raises(layout.LayoutError, match="floorplan 'sideways'"):
        layout.build("qvco_core", floorplan="sideways")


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


# --- the technology files ----------------------------------------------------

@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit under $PDK_ROOT")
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
