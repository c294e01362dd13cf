# -----------------------------------------------------------------------------
# test_headroom.py    Headroom walk, margins and operating point reads
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPO))

from busq import headroom  # noqa: E402
from busq.headroom import Device, Point  # noqa: E402
from busq.trim import TrimError  # noqa: E402


CELLS = [CASES / "headroom_cells.spice", CASES / "headroom_top.spice"]
PATHS = ["xdut.xmload", "xdut.xleaf.xmsrc", "xdut.xleaf.xmsw", "xdut.xmoff"]
NAMES = ["ids_0", "vds_0", "vdss_0", "ids_1", "vds_1", "vdss_1"]


def point(path, ids, vds, vdss, length=2e-6, model="sg13_lv_nmos"):
    return Point(Device(path, model, length), ids, vds, vdss)


# -----------------------------------------------------------------------------
# Netlist walk
# -----------------------------------------------------------------------------

def test_walk_finds_every_device():
    found = headroom.devices(CELLS)
    assert [device.path for device in found] == PATHS
    assert [device.model for device in found] == ["sg13_lv_pmos"] + ["sg13_lv_nmos"] * 3
    assert [device.length for device in found] == pytest.approx([1e-6, 2e-6, 0.13e-6, 4e-6])


def test_walk_picks_the_switch_by_length():
    assert [device.path for device in headroom.devices(CELLS) if device.switch] == ["xdut.xleaf.xmsw"]


def test_walk_ignores_file_order():
    assert [device.path for device in headroom.devices(CELLS[::-1])] == PATHS


def test_walk_undefined_cell_raises():
    with pytest.raises(TrimError, match="busq_leaf"):
        headroom.devices([CASES / "headroom_top.spice"])


def test_walk_without_devices_raises():
    with pytest.raises(TrimError, match="no sg13_lv_nmos"):
        headroom.devices([CASES / "headroom_no_devices.spice"])


def test_walk_without_top_raises():
    with pytest.raises(TrimError, match="no subcircuit busq"):
        headroom.devices([CASES / "headroom_cells.spice"])


def test_walk_missing_file_raises():
    with pytest.raises(TrimError):
        headroom.devices([CASES / "headroom_absent.spice"])


def test_spice_numbers():
    assert headroom.spice_number("0.13u", "l") == pytest.approx(0.13e-6)
    assert headroom.spice_number("2um", "l") == pytest.approx(2e-6)
    assert headroom.spice_number("1meg", "r") == pytest.approx(1e6)
    assert headroom.spice_number("4e-6", "l") == pytest.approx(4e-6)
    with pytest.raises(TrimError):
        headroom.spice_number("{lq}", "l")


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def test_margin_known_answer():
    assert headroom.saturation_margin(0.6, 0.2) == pytest.approx(0.4)


def test_pmos_margin_equals_its_nmos_mirror():
    nmos = point("xdut.xmn", 10e-6, 0.45, 0.3)
    pmos = point("xdut.xmp", -10e-6, -0.45, -0.3, model="sg13_lv_pmos")
    assert pmos.margin == pytest.approx(0.15)
    assert pmos.margin == pytest.approx(nmos.margin)


def test_least_margin_either_order():
    wide = point("xdut.xwide", 10e-6, 0.5, 0.2)
    tight = point("xdut.xtight", 10e-6, 0.3, 0.2)
    assert headroom.least_margin([wide, tight]) is tight
    assert headroom.least_margin([tight, wide]) is tight


def test_least_margin_negative():
    saturated = point("xdut.xsat", 10e-6, 0.5, 0.2)
    triode = point("xdut.xtri", 10e-6, 0.1, 0.25)
    assert headroom.least_margin([saturated, triode]).margin == pytest.approx(-0.15)
    assert headroom.least_margin([triode, saturated]).margin == pytest.approx(-0.15)


def test_least_margin_skips_switches_and_off_devices():
    load, source, switch, off = headroom.devices(CELLS)
    points = [Point(load, -20e-6, -0.45, -0.3),          # 150 mV
              Point(source, 20e-6, 0.5, 0.25),            # 250 mV
              Point(switch, 20e-6, 0.02, 0.22),           # triode by design
              Point(off, 5e-9, 0.0, 0.4)]                 # off
    assert headroom.least_margin(points).device.path == "xdut.xmload"
    assert headroom.least_margin(points[::-1]).device.path == "xdut.xmload"


def test_off_threshold():
    assert point("xdut.xm", 9e-9, 0.5, 0.2).off
    assert not point("xdut.xm", -11e-9, -0.5, -0.2).off


def test_least_margin_nothing_judged_raises():
    with pytest.raises(TrimError):
        headroom.least_margin([point("xdut.xsw", 10e-6, 0.02, 0.2, length=0.13e-6),
                               point("xdut.xoff", 1e-9, 0.5, 0.2)])


def test_table_least_margin_first():
    lines = headroom.table([point("xdut.xwide", 10e-6, 0.5, 0.2), point("xdut.xtight", 10e-6, 0.3, 0.2)])
    assert lines[1].startswith("xdut.xtight") and lines[2].startswith("xdut.xwide")
    assert lines[1].split()[-1] == "100.0"


# -----------------------------------------------------------------------------
# Operating point files
# -----------------------------------------------------------------------------

def test_values_read():
    found = headroom.values(CASES / "headroom_op.txt", NAMES)
    assert found["vds_0"] == pytest.approx(0.6)
    assert found["vdss_1"] == pytest.approx(-0.3)
    assert headroom.saturation_margin(found["vds_1"], found["vdss_1"]) == pytest.approx(0.1)


def test_values_missing_raises():
    with pytest.raises(TrimError, match="vdss_0"):
        headroom.values(CASES / "headroom_missing.txt", NAMES)


def test_values_garbled_raises():
    with pytest.raises(TrimError, match="not a number"):
        headroom.values(CASES / "headroom_garbled.txt", NAMES)


def test_values_more_than_one_point_raises():
    with pytest.raises(TrimError, match="2 values"):
        headroom.values(CASES / "headroom_two_points.txt", NAMES[:3])


def test_values_absent_file_raises():
    with pytest.raises(TrimError):
        headroom.values(CASES / "headroom_absent.txt", NAMES)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert headroom.main([]) == 1


def test_command_refuses_a_code_out_of_range():
    with pytest.raises(SystemExit) as exit:
        headroom.main(["--code-f", "16"])
    assert exit.value.code != 0


def test_command_refuses_an_unknown_filter():
    with pytest.raises(SystemExit):
        headroom.main(["--filter", "nokit"])


def test_filters_name_their_top_cells_and_outputs():
    single, differential = headroom.FILTERS["se"], headroom.FILTERS["fd"]
    assert (single.top, differential.top) == ("busq", "busq_fd")
    assert single.top_cell.name == "busq.spice" and differential.top_cell.name == "busq_fd.spice"
    assert differential.lets == ("let out_dc = i(voutp) - i(voutn)",)
    assert differential.node_a.endswith(".xcore.nap")
