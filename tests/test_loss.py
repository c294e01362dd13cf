# -----------------------------------------------------------------------------
# test_loss.py    Node branches, stack conductance and the loss table
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "loss"
sys.path.insert(0, str(REPO))

from busq import headroom, loss  # noqa: E402
from busq.headroom import Device, Element  # noqa: E402
from busq.loss import NODE_A, NODE_B, Branch, Node  # noqa: E402
from busq.trim import TrimError  # noqa: E402


CELLS = [CASES / "cells.spice", CASES / "top.spice"]
NAP   = "xdut.xcore.nap"
N     = Node("a", "node", "n", NODE_A.roles)


def walk(paths=CELLS):
    return headroom.flatten(paths, top="busq_fd")


def paths_of(branch):
    return [device.path.rsplit(".", 1)[-1] for device in branch.devices]


def nmos(name, drain, gate, source, body="vss"):
    return Device(name, "sg13_lv_nmos", 1e-6, (drain, gate, source, body))


def values(gm, gds, gmb=0.0, sdint=1.0, ids=1e-6):
    return {"gm": gm, "gmb": gmb, "gds": gds, "ids": ids, "vds": 0.4, "sdint": sdint}


# -----------------------------------------------------------------------------
# Netlist walk with nets
# -----------------------------------------------------------------------------

def test_walk_names_nets_as_the_deck_does():
    found, others = walk()
    nets = {device.path: device.nets for device in found}
    assert nets["xdut.xcore.xq.xmsw0p"] == ("xdut.xcore.xq.nd0p", "trim_a0", NAP, "vss")
    assert nets["xdut.xcore.xmpap"] == (NAP, "xdut.vbp", "vdd", "vdd")
    assert nets["xdut.xmpbias"] == ("xdut.vbp", "xdut.vbp", "vdd", "vdd")
    assert {element.path: element.kind for element in others} == {
        "xdut.xcore.xcap": "cap_cmim", "xdut.xcore.cw_nap": "c"}
    assert [element.nets for element in others] == [(NAP, "vss"), (NAP, "vss")]


def test_walk_refuses_a_wrong_node_count(tmp_path):
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt busq_fd vdd vss\nXm a b vss sg13_lv_nmos w=1u l=1u\n.ends busq_fd\n")
    with pytest.raises(TrimError, match="3 nodes"):
        walk([wrong])
    wrong.write_text((CASES / "top.spice").read_text().replace("Xcore vdd vss", "Xcore vdd"))
    with pytest.raises(TrimError, match="ports of busq_fd_core"):
        walk([CASES / "cells.spice", wrong])


# -----------------------------------------------------------------------------
# Branches
# -----------------------------------------------------------------------------

def test_branches_on_node_a():
    found, others = walk()
    listed = loss.branches(found, others, NODE_A)
    assert [paths_of(branch) for branch in listed] == [
        ["xmq1p_0"], ["xmq1p_1"], ["xmq2p_0"], ["xmqrp"],
        ["xmsw0p", "xmq2t0p_0", "xmst0p"], ["xmsr0p", "xmqr0p"],
        ["xmncp"], ["xmpap"], ["xmnb2p"]]
    assert [branch.role.name for branch in listed] == [
        "mnq1", "mnq1", "mnq2", "mnq2_return", "mnq2_trim", "mnq2_return", "mnc", "mpa", "mnb2"]
    assert listed[4].inner == ("xdut.xcore.xq.nd0p",)


def test_branches_on_node_b():
    found, others = walk()
    listed = loss.branches(found, others, NODE_B)
    assert [paths_of(branch) for branch in listed] == [["xmna2p"], ["xmnbp"], ["xmnbxp"], ["xmpbp"]]
    assert [branch.role.name for branch in listed] == ["mna2", "mnb", "mnbx", "mpb"]


def test_a_cascode_takes_the_role_of_its_copy():
    copy = Device("xdut.xcore.xmpap", "sg13_lv_pmos", 2e-6, ("xdut.x", "xdut.vbp", "vdd", "vdd"))
    cascode = Device("xdut.xcore.xmcascode", "sg13_lv_pmos", 1e-6, ("xdut.n", "xdut.vbc", "xdut.x", "vdd"))
    listed = loss.branches([cascode, copy], [], Node("a", "node", "xdut.n", NODE_A.roles))
    assert [paths_of(branch) for branch in listed] == [["xmcascode", "xmpap"]]
    assert listed[0].role.name == "mpa" and listed[0].inner == ("xdut.x",)


def test_a_resistor_on_the_node_fails():
    found, others = headroom.flatten([CASES / "resistor.spice"], top="busq_fd")
    with pytest.raises(TrimError, match="rleak"):
        loss.branches(found, others, Node("a", "node", "xdut.nap", NODE_A.roles))


def test_a_resistor_in_a_stack_fails():
    found, others = walk()
    others = others + [Element("xdut.xcore.xq.rleak", "r", ("xdut.xcore.xq.nd0p", "vss"))]
    with pytest.raises(TrimError, match="nd0p"):
        loss.branches(found, others, NODE_A)


def test_a_node_without_drains_fails():
    found, others = headroom.flatten([CASES / "bare.spice"], top="busq_fd")
    with pytest.raises(TrimError, match="no device has its drain or source"):
        loss.branches(found, others, Node("a", "node", "xdut.nap", NODE_A.roles))


def test_unknown_devices_are_listed_as_other():
    found = [nmos("xdut.xmstrange", "xdut.nap", "bias", "vss")]
    listed = loss.branches(found, [], Node("a", "node", "xdut.nap", NODE_A.roles))
    assert listed[0].role is loss.OTHER


def test_unit_devices_are_the_diodes():
    found, others = walk()
    units = loss.unit_devices(loss.branches(found, others, NODE_A), NODE_A, loss.MNQ1)
    assert [device.path for device in units] == ["xdut.xcore.xq.xmq1p_0", "xdut.xcore.xq.xmq1p_1"]
    with pytest.raises(TrimError, match="no Mnq1 unit"):
        loss.unit_devices(loss.branches(found, others, NODE_B), NODE_B, loss.MNQ1)


# -----------------------------------------------------------------------------
# Conductance, known answers
# -----------------------------------------------------------------------------

def test_plain_drain_gives_gds():
    branch = Branch((nmos("m", "n", "g", "vss"),), (), loss.OTHER)
    assert loss.conductance(branch, N, {"m": values(gm=1e-4, gds=2e-6, gmb=1e-5)}) == pytest.approx(2e-6)


def test_loop_diode_gives_gds_other_diode_adds_gm():
    points = {"xmq1p_0": values(gm=1e-5, gds=4e-7), "xmdiode": values(gm=1e-5, gds=4e-7)}
    unit = Branch((nmos("xmq1p_0", "n", "n", "vss"),), (), loss.MNQ1)
    other = Branch((nmos("xmdiode", "n", "n", "vss"),), (), loss.OTHER)
    assert loss.conductance(unit, N, points, N.roles) == pytest.approx(4e-7)
    assert loss.conductance(other, N, points, N.roles) == pytest.approx(1.04e-5)


def stack(top_sdint, listed_on_node):
    """Conductance of a switch over a unit, the switch listed either way round."""
    top = nmos("sw", "n", "on", "x") if listed_on_node == "drain" else nmos("sw", "x", "on", "n")
    branch = Branch((top, nmos("unit", "x", "g", "vss")), ("x",), loss.OTHER)
    points = {"sw": values(gm=7e-5, gmb=9e-6, gds=6e-4, sdint=top_sdint), "unit": values(gm=1e-5, gds=4e-7)}
    return loss.conductance(branch, N, points)


def test_stack_gives_the_cascode_formula():
    expected = 6e-4 * 4e-7 / (7e-5 + 9e-6 + 6e-4 + 4e-7)
    assert stack(1.0, "drain") == pytest.approx(expected, rel=1e-9)


def test_reversed_switch_gives_the_same():
    expected = 6e-4 * 4e-7 / (7e-5 + 9e-6 + 6e-4 + 4e-7)
    assert stack(-1.0, "source") == pytest.approx(expected, rel=1e-9)


def test_source_on_the_node_is_a_follower():
    # physical source on the node: the branch draws gds_b (gm + gmb + gds) / (gds + gds_b)
    expected = 4e-7 * (7e-5 + 9e-6 + 6e-4) / (6e-4 + 4e-7)
    assert stack(-1.0, "drain") == pytest.approx(expected, rel=1e-9)
    assert stack(1.0, "source") == pytest.approx(expected, rel=1e-9)


def test_three_high_stack():
    cascode = nmos("c", "n", "vbc", "y")
    switch = nmos("s", "y", "on", "x")
    unit = nmos("u", "x", "g", "vss")
    points = {"c": values(gm=5e-5, gmb=6e-6, gds=2e-6), "s": values(gm=7e-5, gmb=9e-6, gds=6e-4),
              "u": values(gm=1e-5, gds=4e-7)}
    below = 6e-4 * 4e-7 / (7e-5 + 9e-6 + 6e-4 + 4e-7)
    expected = 2e-6 * below / (5e-5 + 6e-6 + 2e-6 + below)
    for order in ((cascode, switch, unit), (cascode, unit, switch)):
        for inner in (("y", "x"), ("x", "y")):
            branch = Branch(order, inner, loss.OTHER)
            assert loss.conductance(branch, N, points) == pytest.approx(expected, rel=1e-9)


def test_two_units_below_add():
    top = nmos("sw", "n", "on", "x")
    units = (nmos("u0", "x", "g", "vss"), nmos("u1", "x", "g", "vss"))
    points = {"sw": values(gm=7e-5, gmb=9e-6, gds=6e-4), "u0": values(gm=1e-5, gds=3e-7),
              "u1": values(gm=1e-5, gds=5e-7)}
    expected = 6e-4 * 8e-7 / (7e-5 + 9e-6 + 6e-4 + 8e-7)
    assert loss.conductance(Branch((top, *units), ("x",), loss.OTHER), N, points) == pytest.approx(expected)


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

PROBED = [nmos("xdut.xq.xmq1p_0", "n", "n", "vss"), nmos("xdut.xq.xmsw0p", "x", "on", "n")]


def read_case(name):
    commands, outputs = headroom.probes(PROBED, loss.VALUES, "loss")
    assert len(outputs) == 1
    return headroom.read_all([CASES / name], outputs)


def test_operating_point_read():
    points = loss.points_of(read_case("op.txt"), PROBED)
    assert points["xdut.xq.xmq1p_0"]["gm"] == pytest.approx(1e-5)
    assert points["xdut.xq.xmsw0p"]["gds"] == pytest.approx(5.9e-4)
    assert points["xdut.xq.xmsw0p"]["sdint"] == -1.0


def test_garbled_operating_point_fails():
    with pytest.raises(TrimError, match="not a number"):
        read_case("op_garbled.txt")


def test_missing_column_fails():
    with pytest.raises(TrimError, match="sdint_1"):
        read_case("op_missing.txt")
    with pytest.raises(TrimError):
        read_case("op_absent.txt")


def test_bad_values_fail():
    read = read_case("op.txt")
    with pytest.raises(TrimError, match="sdint of xdut.xq.xmsw0p"):
        loss.points_of(read | {"sdint_1": 0.5}, PROBED)
    with pytest.raises(TrimError, match="gds of xdut.xq.xmq1p_0 is nan"):
        loss.points_of(read | {"gds_0": float("nan")}, PROBED)
    del read["gmb_1"]
    with pytest.raises(TrimError, match="no gmb_1"):
        loss.points_of(read, PROBED)


# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

def case_points():
    """Values for every device of the case's node A, Mnq1 units unequal."""
    found, others = walk()
    points = {device.path: values(gm=1e-5, gds=4e-7) for device in found}
    points["xdut.xcore.xq.xmq1p_0"] = values(gm=3e-6, gds=1e-7)
    points["xdut.xcore.xq.xmq1p_1"] = values(gm=5e-6, gds=3e-7)
    points["xdut.xcore.xmnb2p"] = values(gm=2e-5, gds=8e-7)
    points["xdut.xcore.xq.xmsw0p"] = values(gm=7e-5, gmb=9e-6, gds=6e-4, sdint=-1.0)
    points["xdut.xcore.xq.xmsr0p"] = values(gm=1e-4, gmb=1e-5, gds=4e-5, sdint=-1.0)
    return found, others, points


def test_entries_and_role_sums():
    found, others, points = case_points()
    listed = loss.branches(found, others, NODE_A)
    gm1 = 8e-6
    entries = loss.entries(listed, NODE_A, points, gm1)
    sums = loss.role_sums(entries, NODE_A)
    assert sums[loss.MNQ1] == pytest.approx(4e-7 / gm1)
    mnq1 = [entry for entry in entries if entry.role is loss.MNQ1]
    assert [(entry.label, entry.units) for entry in mnq1] == [("xdut.xcore.xq.xmq1p_*", 2)]
    assert sums[NODE_A.roles[0]] == pytest.approx(8e-7 / gm1)
    trim_branch = 6e-4 * 8e-7 / (7e-5 + 9e-6 + 6e-4 + 8e-7)       # unit and steering switch below
    assert sums[NODE_A.roles[3]] == pytest.approx(trim_branch / gm1)
    returns = 4e-7 + 4e-5 * 4e-7 / (1e-4 + 1e-5 + 4e-5 + 4e-7)
    assert sums[NODE_A.roles[7]] == pytest.approx(returns / gm1)
    assert [entry.role.name for entry in entries][:3] == ["mnb2", "mnq1", "mnq2"]
    assert next(entry.label for entry in entries if entry.role.name == "mnq2_trim") == \
        "xdut.xcore.xq.xmsw0p over xmq2t0p_*, xmst0p"


def test_sums_do_not_follow_the_order():
    found, others, points = case_points()
    listed = loss.branches(found, others, NODE_A)
    forward = loss.figures([(NODE_A, loss.entries(listed, NODE_A, points, 8e-6))], 8e-6)
    backward = loss.figures([(NODE_A, loss.entries(listed[::-1], NODE_A, points, 8e-6))], 8e-6)
    assert dict(forward) == pytest.approx(dict(backward))
    total = dict(forward)["loss_a_gm1"]
    assert total == pytest.approx(sum(value for name, value in forward if name.startswith("loss_a_")
                                      and name != "loss_a_gm1"))


def test_figure_names_and_totals():
    found, others, points = case_points()
    tables = [(node, loss.entries(loss.branches(found, others, node), node, points, 8e-6))
              for node in (NODE_A, NODE_B)]
    found_figures = dict(loss.figures(tables, 8e-6))
    assert found_figures["gm1_us"] == pytest.approx(8.0)
    assert found_figures["loss_b_gm1"] == pytest.approx(4 * 4e-7 / 8e-6)
    assert found_figures["loss_b_mnbx_gm1"] == pytest.approx(0.05)
    assert list(found_figures)[:3] == ["gm1_us", "loss_a_gm1", "loss_b_gm1"]
    assert "loss_a_other_gm1" not in found_figures


def test_table_lines():
    found, others, points = case_points()
    entries = loss.entries(loss.branches(found, others, NODE_B), NODE_B, points, 8e-6)
    lines = loss.table(entries, NODE_B, 0.43, 8e-6, 2)
    assert lines[0].startswith(f"node B ({NODE_B.net}) at 0.4300 V: loss 0.2000 gm1, gm1 = 8.00 uS")
    assert lines[2].split() == ["MnB", "0.0500"]
    assert lines[3].split()[-3:] == ["1", "0.0500", "1.00"]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loss.main(["--filter", "fd"]) == 1


@pytest.mark.parametrize("arguments", [[], ["--filter", "se"], ["--filter", "fd", "--code-a", "3"],
                                       ["--filter", "fd", "--code-f", "16"]])
def test_command_refuses_bad_options(arguments):
    with pytest.raises(SystemExit) as exit:
        loss.main(arguments)
    assert exit.value.code != 0
