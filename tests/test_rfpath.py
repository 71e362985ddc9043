# ----------------------------------------------------------------------
# test_rfpath.py  RF-path resistance and loss of the extracted core
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from dapsize import predict, rfpath
from dapsize.rfpath import RfPathError

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ROOT / "build" / "extracted" / "qvco_core.drawn.spice"
FINGERS = ROOT / "build" / "extracted" / "qvco_core.spice"

HEAD = ".subckt qvco_core VSS A VTUNE IBIAS IP IM QP QM"


def write(tmp_path, *lines, name="hand.spice"):
    path = tmp_path / name
    path.write_text("\n".join(["* hand netlist", HEAD, *lines, ".ends qvco_core", ""]))
    return path


# ----------------------------------------------------------------------
# Hand netlists of the whole core
# ----------------------------------------------------------------------

# Schematic devices: (role, drain, gate)
CORE = [("core", "IP", "IM"), ("core", "IM", "IP"), ("core", "QP", "QM"), ("core", "QM", "QP"),
        ("coupling", "IP", "QP"), ("coupling", "IM", "QM"), ("coupling", "QP", "IM"), ("coupling", "QM", "IP")]


def core_netlist(tmp_path, r_ohm, unwired=None):
    """Every device of the sizing on one line each, each terminal fed by r_ohm from its port."""
    d = predict.design()
    lines, feeds = [], []
    for k, (role, drain, gate) in enumerate(CORE):
        g = getattr(d, role)
        lines.append(f"X{k} {drain}__d{k} {gate}__g{k} A VSS sg13_lv_nmos "
                     f"w={g['w_um']:g}u l={g['l_um']:g}u ng={g['ng']}")
        feeds += [f"{drain}__d{k}", f"{gate}__g{k}"]
    for k, net in enumerate(rfpath.OUTPUTS):
        v = d.varactor
        lines.append(f"XV{k} VTUNE {net}__v{k} VTUNE VTUNE sg13_lv_pmos "
                     f"w={v['w_um']:g}u l={v['l_um']:g}u ng={v['ng']}")
        feeds.append(f"{net}__v{k}")
    for k, node in enumerate(feeds):
        if node != unwired:
            lines.append(f"R{k} {rfpath.net_of(node)} {node} {r_ohm}")
    return write(tmp_path, *lines)


# ----------------------------------------------------------------------
# DC resistance
# ----------------------------------------------------------------------

def test_series_and_parallel_resistors_give_the_hand_figure(tmp_path):
    path = write(tmp_path,
                 "R1 IP IP__n1 10",
                 "R2 IP__n1 IP__t1 20",
                 "R3 IP__n1 IP__t1 30",
                 "R4 IP__t1 IP__t2 5",
                 "R5 IP__n1 IP__t3 7",
                 "X1 IP__t1 IM A VSS sg13_lv_nmos w=2.5u l=0.13u",
                 "X2 A IM IP__t2 VSS sg13_lv_nmos w=2.5u l=0.13u",
                 "X3 VTUNE IP__t3 VTUNE VTUNE sg13_lv_pmos w=2u l=0.5u")
    net = rfpath.network(rfpath.read(path), "IP")

    # 10 + 20 || 30, then 5 more, the other terminals floating
    assert net.resistance("IP__t1") == pytest.approx(22.0, rel=1e-12)
    assert net.resistance("IP__t2") == pytest.approx(27.0, rel=1e-12)
    assert net.resistance("IP__t3") == pytest.approx(17.0, rel=1e-12)


@pytest.mark.parametrize("w, ng, m, fingers, w_um", [("100u", 40, "0.025", 1, 2.5),
                                                      ("28u", 14, "0.2142857142857143", 3, 6.0),
                                                      ("100u", 40, "1", 40, 100.0)])
def test_share_reads_as_its_fingers(tmp_path, w, ng, m, fingers, w_um):
    path = write(tmp_path, "R1 IP IP__t1 1", f"X1 IP__t1 IM A VSS sg13_lv_nmos w={w} l=0.13u ng={ng} m={m}")
    (finger,) = rfpath.read(path).devices
    assert (finger.count, finger.w_um) == (fingers, pytest.approx(w_um, rel=1e-12))


@pytest.mark.parametrize("m, reads", [("0.0250000000001", True), ("0.02500000006", False)])
def test_share_count_edge(tmp_path, m, reads):
    # ng x m is 1 + 4e-12 and 1 + 2.4e-9, against a tolerance of 1e-9
    path = write(tmp_path, "R1 IP IP__t1 1", f"X1 IP__t1 IM A VSS sg13_lv_nmos w=100u l=0.13u ng=40 m={m}")
    if reads:
        assert rfpath.read(path).devices[0].count == 1
    else:
        with pytest.raises(RfPathError, match=re.escape(f"{path} line 4: X1 ng=40 m={m} holds") + ".* not a whole"):
            rfpath.read(path)


def test_drain_is_the_channel_terminal_on_the_output(tmp_path):
    path = write(tmp_path, "R1 IP IP__s1 1", "X1 A IM IP__s1 VSS sg13_lv_nmos w=2.5u l=0.13u")
    (drain, gate) = rfpath.terminals(rfpath.read(path))
    assert (drain.role, drain.pin, drain.node) == ("core", "drain", "IP__s1")
    assert (gate.pin, gate.node) == ("gate", "IM")


# ----------------------------------------------------------------------
# Loss
# ----------------------------------------------------------------------

def test_one_branch_gives_the_series_rc_loss(tmp_path):
    r_ohm, c_f, f_hz = 10.0, 1e-15, 10e9
    w = 2 * math.pi * f_hz
    net = rfpath.network(rfpath.read(write(tmp_path, f"R1 IP IP__t1 {r_ohm}")), "IP")
    load = {"IP__t1": c_f}
    rp = 1 / net.admittance(load, f_hz).real

    # exact: Re Y = w^2 C^2 R / (1 + (w C R)^2), w C R = 6.3e-4 here
    assert w * c_f * r_ohm < 1e-3
    assert rp == pytest.approx(1 / (w * w * c_f * c_f * r_ohm), rel=1e-3)
    assert rp == pytest.approx((1 + (w * c_f * r_ohm) ** 2) / (w * w * c_f * c_f * r_ohm), rel=1e-9)
    assert rfpath.branch_sum(net, load, f_hz) == pytest.approx(1 / (w * w * c_f * c_f * r_ohm), rel=1e-12)


def test_shared_feed_carries_both_branch_currents(tmp_path):
    r_feed, r_1, r_2, c_1, c_2, f_hz = 20.0, 5.0, 8.0, 1e-15, 2e-15, 10e9
    w = 2 * math.pi * f_hz
    path = write(tmp_path, f"R1 IP IP__n1 {r_feed}", f"R2 IP__n1 IP__t1 {r_1}", f"R3 IP__n1 IP__t2 {r_2}")
    net = rfpath.network(rfpath.read(path), "IP")
    load = {"IP__t1": c_1, "IP__t2": c_2}

    # w C R << 1: the feed sees (C1 + C2), each branch its own C
    hand = w * w * ((c_1 + c_2) ** 2 * r_feed + c_1 ** 2 * r_1 + c_2 ** 2 * r_2)
    branches = w * w * (c_1 ** 2 * (r_feed + r_1) + c_2 ** 2 * (r_feed + r_2))
    assert net.admittance(load, f_hz).real == pytest.approx(hand, rel=1e-3)
    assert 1 / rfpath.branch_sum(net, load, f_hz) == pytest.approx(branches, rel=1e-12)


def test_wiring_capacitance_loads_the_net(tmp_path):
    path = write(tmp_path, "R1 IP IP__t1 10", "Cw1 IP__t1 QP__t2 1f", "Cw2 IP__t1 VSS 1f")
    net = rfpath.network(rfpath.read(path), "IP")
    assert net.c_wire.sum() == pytest.approx(2e-15)
    assert 1 / net.admittance({}, 10e9).real == pytest.approx(1 / ((2 * math.pi * 10e9 * 2e-15) ** 2 * 10), rel=1e-3)


@pytest.mark.parametrize("role, pin, hand_f", [
    ("core", "drain", 50e-15 + 40e-15), ("core", "gate", 100e-15 + 30e-15),
    ("coupling", "drain", 50e-15), ("coupling", "gate", 130e-15)])
def test_terminal_capacitance_in_the_differential_mode(role, pin, hand_f):
    # core: the far terminal swings against this one; coupling: in quadrature, 30-40-50 and 50-120-130
    core = SimpleNamespace(cdd_f=50e-15, cdg_f=40e-15, cgg_f=100e-15, cgd_f=30e-15)
    coupling = SimpleNamespace(cdd_f=30e-15, cdg_f=40e-15, cgg_f=120e-15, cgd_f=50e-15)
    b = SimpleNamespace(core=core, coupling=coupling)
    assert rfpath.terminal_c(role, pin, b) == pytest.approx(hand_f, rel=1e-12)


# ----------------------------------------------------------------------
# Capacitance only
# ----------------------------------------------------------------------

def test_shorted_netlist_keeps_ports_devices_and_wiring(tmp_path):
    path = write(tmp_path,
                 "R1 IP__n1 IP 10",
                 "R2 IP__n1 IP__t1 20",
                 "R3 IM__t1 IM 3",
                 "Cw1 IP__t1 IM__t1 1f",
                 "Cw2 IP__n1 IP__t1 2f",
                 "X1 IP__t1 IM__t1 A VSS sg13_lv_nmos w=2.5u l=0.13u")
    lines = rfpath.shorted(path).splitlines()
    assert lines[0].startswith("* hand.spice with every resistance shorted")
    assert HEAD in lines and ".ends qvco_core" in lines
    assert not any(line.startswith("R") for line in lines)
    # a capacitor inside one net goes, one between two nets joins their ports
    assert [line for line in lines if line.startswith("C")] == ["Cw1 IP IM 1f"]
    assert "X1 IP IM A VSS sg13_lv_nmos w=2.5u l=0.13u" in lines


def test_entry_writes_the_shorted_netlist(tmp_path):
    out = tmp_path / "out" / "qvco_core.c.spice"
    assert rfpath.main(["--shorted", str(out), str(write(tmp_path, "R1 IP IP__t1 10", "Cw1 IP__t1 VSS 1f"))]) == 0
    assert "Cw1 IP VSS 1f" in out.read_text().splitlines()


def test_shorted_netlist_of_a_garbled_extraction_fails(tmp_path):
    path = write(tmp_path, "R1 IP IP__t1 ten")
    with pytest.raises(RfPathError, match=re.escape(f"{path} line 3: resistor R1 on net IP, value 'ten'")):
        rfpath.shorted(path)


# ----------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worse_output_is_reported_in_either_order(order):
    losses = list({("IP", 0.6): 3000.0, ("IM", 0.6): 2500.0}.items())[::order]
    verdict = rfpath.budget(dict(losses), {0.6: 200.0})
    assert (verdict.net, verdict.vtune_v, verdict.ratio) == ("IM", 0.6, pytest.approx(12.5))


@pytest.mark.parametrize("times, passes", [(9.9, False), (10.1, True)])
def test_budget_edge(times, passes):
    verdict = rfpath.budget({("QM", 0.0): times * 180.0, ("QP", 0.0): 20 * 180.0}, {0.0: 180.0})
    assert verdict.passes is passes
    assert verdict.net == "QM"


def test_entry_passes_and_fails_a_hand_core(tmp_path, capsys):
    assert rfpath.main([str(core_netlist(tmp_path, 0.01))]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("rf-path budget: PASS")
    assert rfpath.main([str(core_netlist(tmp_path, 50))]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("rf-path budget: FAIL")


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    path = tmp_path / "qvco_core.spice"
    with pytest.raises(RfPathError, match=re.escape(f"{path}: no extracted netlist")):
        rfpath.read(path)


@pytest.mark.parametrize("line, fault", [
    ("Rw7 IP IP__t1", "line 4: cannot read"),
    ("Rw7 IP IP__t1 12x", "line 4: resistor Rw7 on net IP, value '12x' is not a number"),
    ("Rw7 IP IP__t1 -3", "line 4: resistor Rw7 on net IP, value '-3' must be positive"),
    ("Cw7 IP QP__t1 nan", "line 4: capacitor Cw7 on nets IP and QP, value 'nan' is not a number"),
    ("X7 IP__t1 IM A VSS sg13_lv_nmos w=2.5q l=0.13u", "line 4: X7 w '2.5q' is not a number"),
    ("L1 IP IP__t1 1n", "line 4: element 'L1' is of no kind read here"),
])
def test_garbled_netlist_fails(tmp_path, line, fault):
    path = write(tmp_path, "R1 IP IP__t1 10", line)
    with pytest.raises(RfPathError, match=re.escape(f"{path} {fault}")):
        rfpath.read(path)


def test_device_without_a_role_on_an_output_fails(tmp_path):
    path = write(tmp_path, "R1 IP IP__t1 10", "X1 A IP__t1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u")
    with pytest.raises(RfPathError, match=re.escape(f"{path} line 4: X1 (") + ".* fits no role"):
        rfpath.terminals(rfpath.read(path))


def test_port_without_a_path_to_a_terminal_fails(tmp_path, capsys):
    path = core_netlist(tmp_path, 1.0, unwired="IM__g0")
    with pytest.raises(RfPathError, match=re.escape(f"{path}: net IM: port IM has no resistive path to IM__g0")):
        rfpath.measure(path)
    assert rfpath.main([str(path)]) == 2
    assert f"{path}: net IM" in capsys.readouterr().err


def test_entry_fails_on_a_missing_netlist(tmp_path, capsys):
    assert rfpath.main([str(tmp_path / "none.spice")]) == 2
    assert "none.spice: no extracted netlist" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------

@pytest.mark.parametrize("model", ["qs", "worse"])
def test_drawn_core_meets_the_rf_path_budget(model):
    # the tank, f0 and the varactor's load follow the predictor's varactor model
    assert DRAWN.is_file(), f"{DRAWN} is missing (run make build/extracted/qvco_core.drawn.spice)"
    result = rfpath.measure(DRAWN, opt=predict.Options(var_model=model))
    assert result.verdict.passes, rfpath.table(result)


def test_shares_and_fingers_give_the_same_loss():
    assert FINGERS.is_file(), f"{FINGERS} is missing (run make build/extracted/qvco_core.spice)"
    drawn, fingers = rfpath.measure(DRAWN), rfpath.measure(FINGERS)
    for a, b in zip(drawn.points, fingers.points):
        for net in rfpath.OUTPUTS:
            assert a.rp_solve_ohm[net] == pytest.approx(b.rp_solve_ohm[net], rel=1e-9)
