# ----------------------------------------------------------------------
# test_drawn.py  Netlist instances against the drawn devices
# ----------------------------------------------------------------------
# Tests that read the GDS need KLayout and the kit under $PDK_ROOT/ihp-sg13g2.

import json
import re
from pathlib import Path

import pytest

from dapsize import layout, netlist, sizing
from dapsize.layout import drawn
from dapsize.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "qvco_core.gds"
SCHEMATIC = ROOT / "cells" / "qvco_core" / "qvco_core.spice"


@pytest.fixture(scope="module")
def gds():
    # no kit or no KLayout fails here, naming what is missing
    if not GDS.is_file():
        layout.build("qvco_core")
    return GDS


@pytest.fixture(scope="module")
def devices(gds):
    return drawn.layout_devices(gds, "qvco_core")


def edited(tmp_path, text, old, new):
    """A copy of a netlist text with one line changed."""
    assert old in text, old
    path = tmp_path / "qvco_core.spice"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------
# The committed cell
# ----------------------------------------------------------------------

def test_rendered_netlist_writes_one_instance_per_drawn_device(devices):
    assert drawn.compare(drawn.netlist_devices(SCHEMATIC), devices) == []


def test_drawn_devices_are_read_from_their_gates(devices):
    sz = sizing.load(ROOT / "cells" / "qvco_core" / "sizing.json")
    for name, role in (("M1", "core"), ("M5", "coupling"), ("M9", "tail"), ("M10", "mirror"), ("MV1", "varactor")):
        dev = devices[name]
        assert (dev.ng, dev.w_um, dev.l_um) == pytest.approx(
            (sz[role]["ng"], sz[role]["w_um"], sz[role]["l_um"])), name
    assert devices["MV1"].model == drawn.PMOS and devices["M1"].model == drawn.NMOS
    # 4 core, 4 coupling, tail, mirror, 4 varactors and the dummies: R1 and C1 hold no gate
    nd, pd = netlist.dummies(json.loads((ROOT / "cells/qvco_core/sizing.json").read_text()))
    assert len(devices) == 14 + len(nd) + len(pd)


def test_ilfd_core_holds_the_same_devices_as_qvco_core():
    # ilfd_core carries qvco_core's subcircuit as rendered, device for device
    core = SCHEMATIC.read_text()
    body = core[core.index(".subckt qvco_core"):core.index(".ends qvco_core")]
    assert body in (ROOT / "cells" / "ilfd_core" / "ilfd_core.spice").read_text()


def test_schematic_stays_at_the_kit_default_pre_layout():
    # rule (2): pre_layout=1 on schematics, the kit's default, so no device names it
    for cell in ("qvco_core", "ilfd_core"):
        text = (ROOT / "cells" / cell / f"{cell}.spice").read_text()
        assert not re.search(r"pre_layout|rfmode", text), cell


# ----------------------------------------------------------------------
# A netlist that splits or resizes a drawn device
# ----------------------------------------------------------------------

M1 = "XM1 IP IM A VSS sg13_lv_nmos w=100u l=0.13u ng=40 m=1"


def test_a_device_split_into_two_instances_is_named(devices, tmp_path):
    split = ("XM1 IP IM A VSS sg13_lv_nmos w=50u l=0.13u ng=20 m=1\n"
             "XM1B IP IM A VSS sg13_lv_nmos w=50u l=0.13u ng=20 m=1")
    path = edited(tmp_path, SCHEMATIC.read_text(), M1, split)
    faults = drawn.compare(drawn.netlist_devices(path), devices)
    assert "M1: written with ng=20, drawn with 40 fingers" in faults
    assert "XM1B: in the netlist, not drawn" in faults


def test_a_device_written_twice_is_named(devices, tmp_path):
    path = edited(tmp_path, SCHEMATIC.read_text(), M1, M1 + "\n" + M1)
    with pytest.raises(drawn.DrawnError, match=r"line \d+: element 'XM1' is named twice"):
        drawn.netlist_devices(path)


def test_a_device_without_ng_is_one_finger_and_named(devices, tmp_path):
    # the kit's default ng is 1
    path = edited(tmp_path, SCHEMATIC.read_text(), M1, "XM1 IP IM A VSS sg13_lv_nmos w=100u l=0.13u m=1")
    assert "M1: written with ng=1, drawn with 40 fingers" in drawn.compare(drawn.netlist_devices(path), devices)


def test_a_device_split_by_m_is_named(devices, tmp_path):
    path = edited(tmp_path, SCHEMATIC.read_text(), M1, "XM1 IP IM A VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=40")
    faults = drawn.compare(drawn.netlist_devices(path), devices)
    assert "M1: written with m=40, drawn as one device" in faults
    assert "M1: written with ng=1, drawn with 40 fingers" in faults


@pytest.mark.parametrize("new,fault", [
    ("w=100.1u l=0.13u ng=40", "M1: written with w=100.1 um, drawn 100 um"),
    ("w=100u l=0.14u ng=40", "M1: written with l=0.14 um, drawn 0.13 um"),
    ("w=100u l=0.13u ng=41", "M1: written with ng=41, drawn with 40 fingers"),
], ids=["w", "l", "ng"])
def test_a_resized_device_is_named(devices, tmp_path, new, fault):
    path = edited(tmp_path, SCHEMATIC.read_text(), "w=100u l=0.13u ng=40", new)
    assert fault in drawn.compare(drawn.netlist_devices(path), devices)


def test_a_dropped_device_is_named(devices, tmp_path):
    path = edited(tmp_path, SCHEMATIC.read_text(), M1 + "\n", "")
    assert drawn.compare(drawn.netlist_devices(path), devices) == ["M1: drawn, not in the netlist"]


@pytest.mark.parametrize("line,words", [
    ("XM1 IP IM A VSS sg13_lv_nmos l=0.13u ng=40 m=1", "has no w="),
    ("XM1 IP IM A VSS sg13_lv_nmos w=100u l=0.13u ng=4.5 m=1", "ng=4.5 is not a whole number"),
    ("XM1 IP IM A VSS sg13_lv_nmos w=1x0u l=0.13u ng=40 m=1", "'1x0u' is not a number"),
], ids=["no_w", "fractional_ng", "garbled_w"])
def test_garbled_netlist_fails_naming_file_and_line(tmp_path, line, words):
    path = edited(tmp_path, SCHEMATIC.read_text(), M1, line)
    with pytest.raises(drawn.DrawnError) as err:
        drawn.netlist_devices(path)
    assert f"{path} line " in str(err.value) and words in str(err.value)


def test_missing_inputs_fail_naming_the_file(tmp_path):
    with pytest.raises(drawn.DrawnError, match=r"none\.spice: no netlist \(run make netlist\)"):
        drawn.netlist_devices(tmp_path / "none.spice")
    with pytest.raises(drawn.DrawnError, match="no such GDS"):
        drawn.layout_devices(tmp_path / "none.gds", "qvco_core")


# ----------------------------------------------------------------------
# A sizing whose netlist would split or miss a drawn device
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edit,words", [
    (lambda d: d["core"].update(m=2), "key 'core.m' is not a key of a MOS device"),
    (lambda d: d["varactor"].update(instances=5), "key 'varactor.instances' is not a key of a MOS device"),
    (lambda d: d["coupling"].update(w_um=10.0, ng=3), "device 'coupling' would be drawn wider or narrower"),
], ids=["m", "instances", "off_grid_finger"])
def test_sizing_that_would_split_a_drawn_device_fails_naming_it(project, edit, words):
    f = project / "cells" / "qvco_core" / "sizing.json"
    data = json.loads(f.read_text())
    edit(data)
    f.write_text(json.dumps(data))
    with pytest.raises(SizingError) as err:
        netlist.write_all(root=project)
    assert str(f) in str(err.value) and words in str(err.value)


def test_finger_just_on_the_grid_passes(project):
    f = project / "cells" / "qvco_core" / "sizing.json"
    data = json.loads(f.read_text())
    data["coupling"].update(w_um=10.005, ng=3)
    f.write_text(json.dumps(data))
    assert sizing.load(f)["coupling"]["ng"] == 3


# ----------------------------------------------------------------------
# A varactor drawn as the kit's RF cell
# ----------------------------------------------------------------------

def _varactor_as(project, drawn_as):
    f = project / "cells" / "qvco_core" / "sizing.json"
    data = json.loads(f.read_text())
    data["varactor"]["drawn_as"] = drawn_as
    f.write_text(json.dumps(data))
    return f


def test_varactor_drawn_as_rf_cell_is_written_in_the_rf_form_alone(project):
    _varactor_as(project, "rfpmos")
    text = netlist.write_all(root=project)[0].read_text()
    rf = [line.split()[0] for line in text.splitlines() if "rfmode=1" in line]
    assert rf == ["XMV1", "XMV2", "XMV3", "XMV4"]


def test_varactor_drawn_as_plain_pmos_is_the_default(project):
    f = _varactor_as(project, "pmos")
    assert sizing.load(f)["varactor"]["drawn_as"] == "pmos"
    assert "rfmode" not in netlist.write_all(root=project)[0].read_text()


def test_unknown_varactor_cell_fails_naming_the_key(project):
    f = _varactor_as(project, "varicap")
    with pytest.raises(SizingError) as err:
        sizing.load(f)
    assert str(f) in str(err.value) and "key 'varactor.drawn_as' must be one of 'pmos', 'rfpmos'" in str(err.value)


def test_layout_refuses_a_varactor_it_does_not_draw(project, tmp_path):
    f = _varactor_as(project, "rfpmos")
    with pytest.raises(layout.LayoutError, match="drawn_as 'rfpmos' is not drawn by this generator"):
        layout.build("qvco_core", sizing_path=f, out=tmp_path / "rf.gds", work=ROOT / "build" / "layout_work")
