# -----------------------------------------------------------------------------
# test_bias_chain.py  Operating-point table of the bias chain
# -----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPO))

from busq import bias_chain, headroom, measure, model  # noqa: E402


ROWS  = bias_chain.items("fd")
NAMES = bias_chain.vectors(ROWS)
RUNS  = [("1v08", 1.08, 27.0), ("1v20", 1.2, 27.0), ("1v32", 1.32, 27.0)]


def data(**changes):
    """One operating point as the reader returns it, raw ngspice values."""
    raw = {"iref_v": 0.55, "iref_ua": 20e-6, "mpfix_ua": 23.65e-6, "mpfix_vds": 0.85, "mnbp_ua": 24.58e-6,
           "mnbp_vds": 0.18, "vbp_v": 0.583, "source_finger_ua": 95e-6, "mnq1_ua": 0.949e-6} | changes
    return {name: np.array([raw[row.key]]) for name, row in zip(NAMES, ROWS)}


def points(scales):
    """Points at the three supplies, every current scaled by its supply's factor."""
    found = {}
    for (label, _, _), scale in zip(RUNS, scales):
        found[label] = bias_chain.point(data(), ROWS, label)
        for row in ROWS:
            if row.move:
                found[label][row.key] *= scale
    return found


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def fingers_of(cell, instance):
    text = (REPO / "cells" / cell).read_text()
    found = re.search(rf"^{instance}\s.*\bng=(\d+)", text, re.M | re.I)
    assert found, f"{instance} not in {cell}"
    return int(found[1])


def test_mnq1_units_follow_the_cells():
    qset = (REPO / "cells" / "busq_qset.spice").read_text()
    units = len(re.findall(r"^Xmq1_\d+\s", qset, re.M))
    assert units == model.MNQ1_UNITS == headroom.MNQ1_UNITS
    assert model.K_TAP == pytest.approx(fingers_of("busq_intg_a.spice", "Xmnt") / units)
    startup = (REPO / "benches" / "startup.sp").read_text()
    assert re.search(r"^let mnq1_ua = (\d+)\*@n\.xdut\.xcore\.xq\.xmq1_0\.", startup, re.M)[1] == str(units)


def test_source_fingers_follow_the_cells():
    assert bias_chain.SOURCE_FINGERS["fd"] == fingers_of("busq_fd_intg_a.spice", "Xmpap")
    assert bias_chain.SOURCE_FINGERS["se"] == fingers_of("busq_intg_a.spice", "Xmpa")


def test_rows_name_the_devices_of_each_filter():
    fd = {row.key: row.expression for row in bias_chain.items("fd")}
    se = {row.key: row.expression for row in bias_chain.items("se")}
    assert fd["source_finger_ua"] == "@n.xdut.xcore.xa.xmpap.nsg13_lv_pmos[ids]"
    assert fd["mnq1_ua"] == "@n.xdut.xcore.xq.xmq1p_0.nsg13_lv_nmos[ids]"
    assert se["source_finger_ua"] == "@n.xdut.xcore.xa.xmpa.nsg13_lv_pmos[ids]"
    assert fd["mnbp_ua"] == se["mnbp_ua"] == "@n.xdut.xbias.xmnbp.nsg13_lv_nmos[ids]"
    with pytest.raises(ValueError, match="no bias chain table"):
        bias_chain.items("diff")


def test_control_sets_the_temperature_after_each_reset():
    lines = bias_chain.control(ROWS, RUNS[:2], "v(vdd) v(held_temp)")
    resets = [number for number, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    assert all(lines[number + 1] == "option temp = 27" for number in resets)
    assert "alterparam vdd = 1.08" in lines and "alterparam vdd = 1.2" in lines
    assert lines[-1] == "wrdata held_bias_1v20.txt " + " ".join(NAMES) + " v(vdd) v(held_temp)"


# -----------------------------------------------------------------------------
# One operating point
# -----------------------------------------------------------------------------

def test_point_known_answer():
    found = bias_chain.point(data(), ROWS, "here")
    assert found["source_finger_ua"] == pytest.approx(0.95)
    assert found["mnq1_ua"] == pytest.approx(0.949)
    assert found["iref_ua"] == pytest.approx(20.0)
    assert found["mnbp_vds"] == pytest.approx(0.18)


def test_point_from_a_written_file():
    read = measure.read_wrdata(CASES / "bias_chain_point.txt", [*NAMES, "v(vdd)", "v(held_temp)"])
    found = bias_chain.point(read, ROWS, "bias_chain_point.txt")
    assert found["source_finger_ua"] == pytest.approx(0.95)
    assert found["mnbp_ua"] == pytest.approx(24.58)
    assert found["vbp_v"] == pytest.approx(0.583)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="not a number"):
        measure.read_wrdata(CASES / "bias_chain_garbled.txt", NAMES)


@pytest.mark.parametrize("changes, says", [
    ({"mnbp_ua": -24.58e-6}, "not a positive number"),       # swapped sign
    ({"iref_v": math.nan}, "not a positive number"),
    ({"mnq1_ua": 0.0}, "not a positive number"),
])
def test_point_refuses_bad_values(changes, says):
    with pytest.raises(ValueError, match=says):
        bias_chain.point(data(**changes), ROWS, "here")


def test_point_refuses_a_missing_or_swept_vector():
    missing = data()
    del missing[NAMES[4]]
    with pytest.raises(ValueError, match="no bias_4"):
        bias_chain.point(missing, ROWS, "here")
    swept = data()
    swept[NAMES[1]] = np.array([20e-6, 21e-6])
    with pytest.raises(ValueError, match="2 values"):
        bias_chain.point(swept, ROWS, "here")


# -----------------------------------------------------------------------------
# Moves, table and figures
# -----------------------------------------------------------------------------

def test_move_keeps_its_sign_in_either_order():
    assert bias_chain.move_pct([1.01, 0.98], 1.0) == pytest.approx(-2.0)
    assert bias_chain.move_pct([0.98, 1.01], 1.0) == pytest.approx(-2.0)
    assert bias_chain.move_pct([1.03, 0.98], 1.0) == pytest.approx(3.0)
    assert bias_chain.move_pct([0.98, 1.03], 1.0) == pytest.approx(3.0)


@pytest.mark.parametrize("values, own", [([math.nan], 1.0), ([1.0], 0.0), ([-1.0], 1.0)])
def test_move_refuses_bad_values(values, own):
    with pytest.raises(ValueError):
        bias_chain.move_pct(values, own)


def test_figures():
    found = dict(bias_chain.figures(ROWS, points([0.95, 1.0, 1.04]), RUNS, "1v20"))
    assert found["bias_source_finger_ua_1v08"] == pytest.approx(0.95 * 0.95)
    assert found["bias_mnq1_ua_1v32"] == pytest.approx(0.949 * 1.04)
    assert found["bias_vbp_v_1v20"] == pytest.approx(0.583)
    assert found["bias_mnbp_move_pct"] == pytest.approx(-5.0)
    assert found["bias_source_finger_move_pct"] == pytest.approx(-5.0)
    assert "bias_vbp_v_move_pct" not in found

    # the other order of the ends
    found = dict(bias_chain.figures(ROWS, points([1.04, 1.0, 0.95]), RUNS, "1v20"))
    assert found["bias_iref_move_pct"] == pytest.approx(-5.0)


def test_figures_at_the_own_supply_only():
    one = [RUNS[1]]
    found = dict(bias_chain.figures(ROWS, {"1v20": points([1, 1, 1])["1v20"]}, one, "1v20"))
    assert not any(name.endswith("_move_pct") for name in found)
    with pytest.raises(ValueError, match="own supply"):
        bias_chain.figures(ROWS, {"1v20": points([1, 1, 1])["1v20"]}, one, "1v32")


def test_table_lines():
    lines = bias_chain.table(ROWS, points([0.98, 1.0, 1.01]), RUNS, "1v20")
    assert len(lines) == len(ROWS) + 1
    assert "1.08 V" in lines[0] and "move" in lines[0]
    assert lines[ROWS.index(next(row for row in ROWS if row.key == "mnbp_ua")) + 1].endswith("-2.00%")
