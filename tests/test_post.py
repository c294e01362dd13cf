# -----------------------------------------------------------------------------
# test_post.py    Deck figures against synthetic records
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from busq import post  # noqa: E402


F0 = 40e6


def bandpass(freq, f0, q, gain=1.0):
    s = 1j * freq / f0
    return gain * (s / q) / (s * s + s / q + 1)


def write(path, scale, columns):
    """wrdata layout; a complex vector takes two columns under one name."""
    names, data = [scale[0]], [scale[1]]
    for name, values in columns:
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value:16.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Order and steps
# -----------------------------------------------------------------------------

def test_monotonic_both_orders():
    assert post.monotonic([1, 2, 3, 4]) == 1
    assert post.monotonic([4, 3, 2, 1]) == 0
    assert post.monotonic([1, 3, 2, 4]) == 0
    assert post.monotonic([1, 2, 2, 4]) == 0


def test_monotonic_rejects_garbage():
    with pytest.raises(ValueError):
        post.monotonic([1.0])
    with pytest.raises(ValueError):
        post.monotonic([1.0, float("nan"), 3.0])


def test_largest_step_both_orders():
    assert post.largest_step_pct([100, 102, 106, 107]) == pytest.approx(100 * 4 / 102)
    assert post.largest_step_pct([107, 106, 102, 100]) == pytest.approx(100 * 4 / 102)


def test_largest_step_rejects_garbage():
    with pytest.raises(ValueError):
        post.largest_step_pct([40.0])
    with pytest.raises(ValueError):
        post.largest_step_pct([40.0, -1.0])


# -----------------------------------------------------------------------------
# Codes bench
# -----------------------------------------------------------------------------

def write_codes(folder, q_values, f0_values):
    freq = np.logspace(7, math.log10(160e6), 1200)
    for code in range(16):
        write(folder / f"codes_a_{code}", ("frequency", freq),
              [("i(vout)", bandpass(freq, F0, q_values[code], 8))])
        write(folder / f"codes_f_{code}", ("frequency", freq),
              [("i(vout)", bandpass(freq, f0_values[code], 8.0, 8))])


def test_codes_ordered(tmp_path):
    q_values = 4 + 0.5 * np.arange(16)
    f0_values = 36e6 * 1.015 ** np.arange(16)
    write_codes(tmp_path, q_values, f0_values)
    figures = post.codes(tmp_path)
    assert figures["a_monotonic"] == 1
    assert figures["f_monotonic"] == 1
    assert figures["q_per_code"] == pytest.approx(0.5, rel=0.02)
    assert figures["f0_step_max_pct"] == pytest.approx(1.5, rel=0.02)
    assert figures["f0_code0_mhz"] == pytest.approx(36.0, rel=1e-3)


def test_codes_top_code_beyond_oscillation(tmp_path):
    q_values = [4 + 0.5 * code for code in range(15)] + [-8.0]
    write_codes(tmp_path, q_values, 36e6 * 1.015 ** np.arange(16))
    assert post.codes(tmp_path)["a_monotonic"] == 1
    q_values[14], q_values[15] = -30.0, 11.0
    write_codes(tmp_path, q_values, 36e6 * 1.015 ** np.arange(16))
    assert post.codes(tmp_path)["a_monotonic"] == 0


def test_codes_swapped_bit(tmp_path):
    order = [code ^ 8 for code in range(16)]
    q_values = (4 + 0.5 * np.arange(16))[order]
    f0_values = 36e6 * 1.015 ** np.arange(16)
    write_codes(tmp_path, q_values, f0_values[::-1])
    figures = post.codes(tmp_path)
    assert figures["a_monotonic"] == 0
    assert figures["f_monotonic"] == 0


def test_codes_missing_file(tmp_path):
    write_codes(tmp_path, 4 + 0.5 * np.arange(16), 36e6 * 1.015 ** np.arange(16))
    (tmp_path / "codes_f_7").unlink()
    with pytest.raises(OSError):
        post.codes(tmp_path)


# -----------------------------------------------------------------------------
# Select bench
# -----------------------------------------------------------------------------

def test_select_known_rejection(tmp_path):
    t = np.arange(0, 1000e-9, 0.1e-9)
    y = (2e-6 + 4e-6 * np.sin(2 * np.pi * 40e6 * t)
         + 0.4e-6 * np.sin(2 * np.pi * 20e6 * t) + 0.2e-6 * np.sin(2 * np.pi * 80e6 * t))
    write(tmp_path / "select.txt", ("time", t), [("i(vout)", y)])
    assert post.select(tmp_path)["reject_db"] == pytest.approx(20.0, abs=0.05)


# -----------------------------------------------------------------------------
# Startup bench
# -----------------------------------------------------------------------------

def write_startup(folder, tau, nodes_end):
    final = [2e-6, 0.40, 0.30, 0.29]
    names = ["i(vout)"] + post.NODES
    write(folder / "startup_op.txt", ("time", np.array([0.0])),
          [(name, np.array([value])) for name, value in zip(names, final)])
    t = np.arange(0, 3000e-9, 0.5e-9)
    out = final[0] + 20e-6 * np.exp(-t / tau)
    columns = [("i(vout)", out)]
    columns += [(name, np.full_like(t, value)) for name, value in zip(post.NODES, nodes_end)]
    write(folder / "startup_tran.txt", ("time", t), columns)


@pytest.mark.parametrize("tau", [50e-9, 200e-9])
def test_startup_settles(tmp_path, tau):
    write_startup(tmp_path, tau, [0.40, 0.30, 0.29])
    assert post.startup(tmp_path)["settle_ns"] == pytest.approx(tau * math.log(20) * 1e9, rel=0.01)


@pytest.mark.parametrize("stuck", [0, 1, 2])
def test_startup_stuck_node_fails(tmp_path, stuck):
    nodes = [0.40, 0.30, 0.29]
    nodes[stuck] = 0.0
    write_startup(tmp_path, 50e-9, nodes)
    with pytest.raises(ValueError):
        post.startup(tmp_path)


def test_startup_missing_operating_point(tmp_path):
    write_startup(tmp_path, 50e-9, [0.40, 0.30, 0.29])
    (tmp_path / "startup_op.txt").unlink()
    with pytest.raises(OSError):
        post.startup(tmp_path)
