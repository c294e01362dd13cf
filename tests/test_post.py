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


# -----------------------------------------------------------------------------
# Differential output
# -----------------------------------------------------------------------------

def write_pair(path, scale, dm, cm, columns=()):
    """i(voutp) and i(voutn) from a differential and a common-mode part."""
    write(path, scale, [("i(voutp)", cm + dm / 2), ("i(voutn)", cm - dm / 2), *columns])


def test_read_output_difference_and_common_mode(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    write(tmp_path / "out.txt", ("time", t), [("i(voutp)", 3e-6 + 0 * t), ("i(voutn)", 1e-6 + 0 * t)])
    data = post.read_output(tmp_path / "out.txt", diff=True)
    assert data["out"] == pytest.approx(np.full_like(t, 2e-6))
    assert data["out_cm"] == pytest.approx(np.full_like(t, 2e-6))

    write(tmp_path / "out.txt", ("time", t), [("i(voutp)", 1e-6 + 0 * t), ("i(voutn)", 3e-6 + 0 * t)])
    assert post.read_output(tmp_path / "out.txt", diff=True)["out"] == pytest.approx(np.full_like(t, -2e-6))


def test_read_output_needs_both_sides(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    write(tmp_path / "out.txt", ("time", t), [("i(voutp)", 0 * t)])
    with pytest.raises(ValueError, match="i\\(voutn\\)"):
        post.read_output(tmp_path / "out.txt", diff=True)
    write(tmp_path / "out.txt", ("time", t), [("i(vout)", 0 * t)])
    with pytest.raises(ValueError):
        post.read_output(tmp_path / "out.txt", diff=True)


def test_select_differential_rejects_common_mode(tmp_path):
    t = np.arange(0, 1000e-9, 0.1e-9)
    dm = (4e-6 * np.sin(2 * np.pi * 40e6 * t)
          + 0.4e-6 * np.sin(2 * np.pi * 20e6 * t) + 0.2e-6 * np.sin(2 * np.pi * 80e6 * t))
    cm = 3e-6 + 10e-6 * np.sin(2 * np.pi * 20e6 * t)
    write_pair(tmp_path / "select.txt", ("time", t), dm, cm)
    assert post.select(tmp_path, diff=True)["reject_db"] == pytest.approx(20.0, abs=0.05)


def test_codes_differential(tmp_path):
    freq = np.logspace(7, math.log10(160e6), 1200)
    q_values = 4 + 0.5 * np.arange(16)
    f0_values = 36e6 * 1.015 ** np.arange(16)
    for code in range(16):
        # a common-mode resonance at 60 MHz that must cancel
        cm = bandpass(freq, 60e6, 2.0, 20)
        write_pair(tmp_path / f"codes_a_{code}", ("frequency", freq), bandpass(freq, F0, q_values[code], 8), cm)
        write_pair(tmp_path / f"codes_f_{code}", ("frequency", freq), bandpass(freq, f0_values[code], 8.0, 8), cm)
    figures = post.codes(tmp_path, diff=True)
    assert figures["a_monotonic"] == 1
    assert figures["q_code0"] == pytest.approx(4.0, rel=0.02)
    assert figures["q_per_code"] == pytest.approx(0.5, rel=0.02)
    assert figures["f0_code15_mhz"] == pytest.approx(36 * 1.015 ** 15, rel=1e-3)
    assert figures["f0_step_max_pct"] == pytest.approx(1.5, rel=0.02)


# -----------------------------------------------------------------------------
# Differential startup bench
# -----------------------------------------------------------------------------

FD_FINAL = {"v(xdut.xcore.nap)": 0.42, "v(xdut.xcore.nan)": 0.42,
            "v(xdut.xcore.nbp)": 0.43, "v(xdut.xcore.nbn)": 0.43}


def write_startup_diff(folder, code, tau, nodes_end=None, suffix=None):
    """Records of A code code, or of the single-point deck under suffix."""
    suffix = suffix or f"a{code}"
    end = dict(FD_FINAL, **(nodes_end or {}))
    columns = [(name, np.array([value])) for name, value in FD_FINAL.items()]
    write_pair(folder / f"startup_op_{suffix}", ("time", np.array([0.0])),
               np.array([0.5e-6]), np.array([1e-6]), columns)
    t = np.arange(0, 3000e-9, 0.5e-9)
    dm = 0.5e-6 + 20e-6 * np.exp(-t / tau) * np.cos(2 * np.pi * 40e6 * t)
    cm = 1e-6 + 30e-6 * np.exp(-t / 30e-9)
    columns = [(name, np.full_like(t, value)) for name, value in end.items()]
    write_pair(folder / f"startup_tran_{suffix}", ("time", t), dm, cm, columns)


def expected_settle(tau):
    """Last exit of the ring envelope from 1 uA, near a crest of the cosine."""
    t = np.arange(0, 3000e-9, 0.5e-9)
    ring = 20e-6 * np.exp(-t / tau) * np.cos(2 * np.pi * 40e6 * t)
    return t[np.flatnonzero(np.abs(ring) > 1e-6)[-1]] * 1e9


@pytest.mark.parametrize("taus", [(50e-9, 200e-9), (200e-9, 50e-9)])
def test_startup_diff_takes_slower_code(tmp_path, taus):
    for code, tau in zip(post.STARTUP_CODES, taus):
        write_startup_diff(tmp_path, code, tau)
    figures = post.startup(tmp_path, diff=True)
    for code, tau in zip(post.STARTUP_CODES, taus):
        assert figures[f"settle_a{code}_ns"] == pytest.approx(expected_settle(tau), abs=0.6)
    assert figures["settle_ns"] == pytest.approx(expected_settle(200e-9), abs=0.6)


@pytest.mark.parametrize("shift", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_startup_diff_state_error(tmp_path, shift):
    write_startup_diff(tmp_path, 0, 50e-9)
    write_startup_diff(tmp_path, 15, 50e-9, {"v(xdut.xcore.nap)": 0.42 + shift[0],
                                            "v(xdut.xcore.nan)": 0.42 + shift[1]})
    figures = post.startup(tmp_path, diff=True)
    assert figures["dm_a_error_a0_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["dm_a_end_a15_mv"] == pytest.approx(1e3 * (shift[0] - shift[1]), rel=1e-6)
    assert figures["dm_a_error_a15_mv"] == pytest.approx(3.0, rel=1e-6)


def test_startup_diff_latched_pair_fails(tmp_path):
    write_startup_diff(tmp_path, 0, 50e-9)
    write_startup_diff(tmp_path, 15, 50e-9, {"v(xdut.xcore.nap)": 0.52, "v(xdut.xcore.nan)": 0.32})
    with pytest.raises(ValueError, match="A code 15"):
        post.startup(tmp_path, diff=True)


def test_startup_diff_missing_code(tmp_path):
    write_startup_diff(tmp_path, 0, 50e-9)
    with pytest.raises(OSError):
        post.startup(tmp_path, diff=True)


@pytest.mark.parametrize("tau, shift", [(50e-9, (2e-3, -1e-3)), (200e-9, (-1e-3, 2e-3))])
def test_startup_at_one_point(tmp_path, tau, shift):
    write_startup_diff(tmp_path, None, tau, {"v(xdut.xcore.nap)": 0.42 + shift[0],
                                             "v(xdut.xcore.nan)": 0.42 + shift[1]}, suffix="at")
    figures = post.DIFF_BENCHES["startup_at"](tmp_path)
    assert list(figures) == ["settle_ns", "dm_a_op_mv", "dm_a_end_mv", "dm_a_error_mv"]
    assert figures["settle_ns"] == pytest.approx(expected_settle(tau), abs=0.6)
    assert figures["dm_a_end_mv"] == pytest.approx(1e3 * (shift[0] - shift[1]), rel=1e-6)
    assert figures["dm_a_error_mv"] == pytest.approx(3.0, rel=1e-6)


def test_startup_at_needs_its_own_records(tmp_path):
    write_startup_diff(tmp_path, 0, 50e-9)
    with pytest.raises(OSError):
        post.startup_at(tmp_path)
    write_startup_diff(tmp_path, None, 50e-9, {"v(xdut.xcore.nbp)": 0.50}, suffix="at")
    with pytest.raises(ValueError, match="nbp"):
        post.startup_at(tmp_path)


# -----------------------------------------------------------------------------
# Common-mode bench
# -----------------------------------------------------------------------------

def write_cm(folder, height):
    t = np.arange(0, 600e-9, 0.1e-9)
    since = np.clip(t - post.KICK_TIME, 0, None)
    cm = 0.3e-6 + height * (np.exp(-since / 60e-9) - np.exp(-since / 5e-9))
    # a slow differential ring that must cancel in the sum
    dm = 5e-6 * np.exp(-since / 1e-6) * np.sin(2 * np.pi * 40e6 * since)
    write_pair(folder / "cm.txt", ("time", t), dm, cm)


@pytest.mark.parametrize("height", [1e-6, -1e-6])
def test_cm_decay(tmp_path, height):
    write_cm(tmp_path, height)
    crest = math.log(12) * 60e-9 * 5e-9 / 55e-9
    peak = math.exp(-crest / 60e-9) - math.exp(-crest / 5e-9)
    late = math.exp(-300e-9 / 60e-9) - math.exp(-300e-9 / 5e-9)
    figures = post.cm(tmp_path)
    assert figures["cm_peak_ua"] == pytest.approx(peak, rel=0.005)
    assert figures["cm_decay"] == pytest.approx(late / peak, rel=0.01)


def test_cm_missing_or_garbled(tmp_path):
    with pytest.raises(OSError):
        post.cm(tmp_path)
    (tmp_path / "cm.txt").write_text((Path(__file__).parent / "cases" / "garbled.txt").read_text())
    with pytest.raises(ValueError):
        post.cm(tmp_path)


def test_main_refuses_unknown_pairing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    with pytest.raises(SystemExit, match="usage"):
        post.main(["post", "cm"])
    with pytest.raises(SystemExit, match="usage"):
        post.main(["post", "--diff", "core"])
