# ==============================================================================
# test_model_bench.py       readers and figures of the model bench
# ==============================================================================

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from busq import model_bench as bench
from busq.trim import TrimError

CASES = Path(__file__).parent / "cases" / "model_bench"


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def test_printed_reads_values_and_refuses_missing_or_garbled_ones():
    text = "foo = 1.5e-3\nbar = nan\nbaz = 2\nqux = Note: Starting dynamic gmin stepping\n"
    assert bench.printed(text, ["foo", "baz"]) == {"foo": 1.5e-3, "baz": 2.0}
    for name in ("bar", "qux", "quux"):
        with pytest.raises(TrimError):
            bench.printed(text, [name])


def test_printed_file_fails_on_a_missing_file(tmp_path):
    with pytest.raises(TrimError, match="wrote no"):
        bench.printed_file(tmp_path / "absent.txt", ["foo"])


def test_node_voltages_keep_nodes_only():
    found = bench.node_voltages(CASES / "all.txt")
    assert found == {"in": 0.40593093399, "iref": 0.40548590247, "xdut.xcore.na": 0.46999843529,
                     "xdut.xcore.xb.nc": 0.46917020047}


@pytest.mark.parametrize("name, message", [("all_garbled.txt", "holds no voltage"),
                                           ("all_branches.txt", "holds no node voltages"),
                                           ("absent.txt", "wrote no")])
def test_node_voltages_refuse_bad_files(name, message):
    with pytest.raises(TrimError, match=message):
        bench.node_voltages(CASES / name)


def test_mismatch_header_switches_only_the_mos_sections_and_sets_the_seed(tmp_path):
    environment = {"header": CASES / "header.spice", "folder": tmp_path}
    text = bench.mismatch_header(environment, 7).read_text()
    assert "mos_tt_mismatch" in text
    assert "res_typ\n" in text
    assert "seed=7 " in text and "seed=1" not in text


def test_pin_levels_follow_the_code_bits():
    levels = bench.pin_levels(0b0110, 0b1001, 1.2)
    assert [levels[f"trim_a{bit}"] for bit in range(4)] == [1.2, 0, 0, 1.2]
    assert [levels[f"trim_f{bit}"] for bit in range(4)] == [0, 1.2, 1.2, 0]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_worst_error_picks_the_largest_in_both_orders():
    model_f0 = {(0, 8): 31.0e6, (7, 5): 40.9e6, (15, 8): 49.0e6}
    transistor_f0 = {(0, 8): 31.3e6, (7, 5): 40.0e6, (15, 8): 50.0e6}
    assert bench.worst_error(model_f0, transistor_f0) == (pytest.approx(2.25), (7, 5))
    reordered = (dict(reversed(list(model_f0.items()))), dict(reversed(list(transistor_f0.items()))))
    assert bench.worst_error(*reordered) == (pytest.approx(2.25), (7, 5))
    model_f0[(15, 8)] = 47.0e6
    assert bench.worst_error(model_f0, transistor_f0) == (pytest.approx(6.0), (15, 8))


def test_worst_error_refuses_unmatched_or_missing_figures():
    with pytest.raises(TrimError, match="same codes"):
        bench.worst_error({(0, 8): 1.0}, {(1, 8): 1.0})
    with pytest.raises(TrimError, match="same codes"):
        bench.worst_error({}, {})
    with pytest.raises(TrimError, match="is nan"):
        bench.worst_error({(0, 8): math.nan}, {(0, 8): 1.0})


def test_largest_error_keeps_its_sign_in_both_orders():
    errors = {0: 0.002, 3: -0.006, 8: 0.005}
    assert bench.largest_error(errors) == (3, -0.006)
    assert bench.largest_error(dict(reversed(list(errors.items())))) == (3, -0.006)
    with pytest.raises(TrimError):
        bench.largest_error({0: math.nan})


def test_inverse_q_errors_subtract_the_transistors_in_both_orders():
    model_q = {(7, 9): 8.0, (7, 10): -20.0, (7, 11): 40.0}
    transistor_q = {(7, 9): 10.0, (7, 10): -25.0, (7, 11): 40.0}
    errors = bench.inverse_q_errors(model_q, transistor_q)
    assert errors == {(7, 9): pytest.approx(0.025), (7, 10): pytest.approx(-0.01), (7, 11): pytest.approx(0.0)}
    reordered = bench.inverse_q_errors(dict(reversed(list(model_q.items()))),
                                       dict(reversed(list(transistor_q.items()))))
    assert bench.largest_error(reordered) == ((7, 9), pytest.approx(0.025))
    assert bench.inverse_q_errors(transistor_q, model_q)[(7, 9)] == pytest.approx(-0.025)


def test_inverse_q_errors_across_oscillation_run_through_zero():
    errors = bench.inverse_q_errors({(7, 10): -50.0}, {(7, 10): 50.0})
    assert errors[(7, 10)] == pytest.approx(-0.04)


@pytest.mark.parametrize("model_q, transistor_q, message", [
    ({(7, 9): 8.0}, {(7, 10): 8.0}, "same codes"),
    ({}, {}, "same codes"),
    ({(7, 9): math.nan}, {(7, 9): 8.0}, "no 1/Q"),
    ({(7, 9): 8.0}, {(7, 9): 0.0}, "no 1/Q"),
    ({(7, 9): 8.0}, {(7, 9): math.inf}, "no 1/Q"),
])
def test_inverse_q_errors_refuse_unmatched_or_garbled_figures(model_q, transistor_q, message):
    with pytest.raises(TrimError, match=message):
        bench.inverse_q_errors(model_q, transistor_q)


def test_q_decomposition_of_a_known_loop():
    nodes = ("na", "npl")
    gm1, f0 = 1e-3, 40e6
    ca = gm1 / (2 * math.pi * f0)                    # q0 = 1
    conductance = np.zeros((16, 16, 2, 2))
    capacitance = np.zeros((16, 16, 2, 2))
    conductance[7, 5, 1, 0] = 0.25 * gm1 * math.cos(0.1)
    capacitance[7, 5, 1, 0] = 0.25 * gm1 * math.sin(0.1) / (2 * math.pi * bench.PROBE)
    capacitance[7, 5, 0, 0] = ca
    table = SimpleNamespace(conductance=conductance, capacitance=capacitance, gm1=np.full(16, gm1))
    q0, a, a_phase, share = bench.q_decomposition(SimpleNamespace(nodes=nodes), table, 7, 5, f0, 8.0)
    assert q0 == pytest.approx(1.0)
    assert a == pytest.approx(0.25)
    assert a_phase == pytest.approx(1 - 0.25 - 1 / 8)
    assert share == pytest.approx(0.625 / 0.875)


def test_inverse_q_spread():
    q = [8.0, 10.0, 6.0]
    assert bench.inverse_q_spread(q) == pytest.approx(np.std([1 / 8, 1 / 10, 1 / 6], ddof=1))
    for bad in ([8.0], [8.0, math.nan], [8.0, 0.0]):
        with pytest.raises(TrimError):
            bench.inverse_q_spread(bad)
