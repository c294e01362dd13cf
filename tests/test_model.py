# -----------------------------------------------------------------------------
# test_model.py    Model equations, trim search and Monte Carlo
# -----------------------------------------------------------------------------

import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path.insert(0, str(REPO))

from busq import model  # noqa: E402
from busq.trim import TrimError  # noqa: E402


# -----------------------------------------------------------------------------
# Known parts
# -----------------------------------------------------------------------------

F0   = 40e6
W0   = 2 * math.pi * F0
GM_A = 0.56e-3
GM_B = 0.42e-3


def ideal(q0=1.0, a=0.0, f0=F0, **changes):
    """Lossless part with ideal mirrors whose f0 and unenhanced Q are q0 and f0.

    Node C is 1.3 times node B, with gm5 scaled to match, so a slip between
    C3 and CB shows.
    """
    w0 = 2 * math.pi * f0
    ca = q0 * GM_A / w0
    cb = GM_B / (q0 * w0)
    values = dict(gm1=GM_A, gmA2=GM_A, gmB=GM_B, gmB2=GM_B, gmB3=GM_B, gm5=1.3 * GM_B,
                  CA=ca, CB=cb, C3=1.3 * cb, gA=0.0, gB=0.0, gC=0.0, A=a)
    values.update(changes)
    return model.Params(**values)


def corner(name="typ", **spread):
    found = model.read_corner(CASES / f"{name}.toml")
    if spread:
        found = dataclasses.replace(found, spread=model.Spread(**spread))
    return found


# -----------------------------------------------------------------------------
# Closed forms
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("q", [2.0, 8.0, 9.2])
def test_a_for_unenhanced_q_of_one(q):
    assert model.a_for_q(q) == pytest.approx((q - 1) / q, rel=1e-12)


def test_a_for_q_scales_with_q0():
    assert model.a_for_q(8.0) == pytest.approx(0.875)
    assert model.a_for_q(8.0, 2.0) == pytest.approx(0.75)
    assert model.a_for_q(2.0, 8.0) == pytest.approx(-3.0)


def test_capacitance_ratio():
    assert model.capacitance_ratio(8) == pytest.approx(24 / 66, rel=1e-12)
    assert round(100 * model.capacitance_ratio(8), 1) == 36.4
    assert model.capacitance_ratio(2) == pytest.approx(1.0)
    assert model.capacitance_ratio(4) == pytest.approx(2 / 3)


def test_ideal_f0_q_known_part():
    f0, q = model.ideal_f0_q(GM_A, GM_B, 2.0 * GM_A / W0, GM_B / (2.0 * W0), 0.75)
    assert f0 == pytest.approx(F0, rel=1e-12)
    assert q == pytest.approx(8.0, rel=1e-12)


# -----------------------------------------------------------------------------
# General solve
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("q0, a", [(1.0, model.a_for_q(8.0)), (1.0, 0.5), (2.0, 0.75), (2.9, 25 / 64), (0.7, 0.0)])
def test_solve_gives_q0_over_one_minus_a(q0, a):
    f0, q = model.peak(ideal(q0, a))
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert q == pytest.approx(q0 / (1 - a), rel=1e-4)


def test_peak_matches_closed_form():
    cb, c3 = 0.80e-12, 0.82e-12
    part = model.Params(gm1=GM_A, gmA2=GM_A, gmB=GM_B, gmB2=GM_B, gmB3=GM_B, gm5=GM_B * c3 / cb,
                        CA=2.4e-12, CB=cb, C3=c3, gA=0.0, gB=0.0, gC=0.0, A=25 / 64)
    f0, q = model.peak(part)
    f0_ideal, q_ideal = model.ideal_f0_q(GM_A, GM_B, 2.4e-12, cb, 25 / 64)
    assert f0 == pytest.approx(f0_ideal, rel=1e-3)
    assert q == pytest.approx(q_ideal, rel=1e-3)


def test_passband_gain_and_sign():
    part = ideal(2.0, 0.75)
    gain = model.response(part, F0)
    assert abs(gain - (-model.K_TAP * model.COPY / 0.25)) < 1e-6 * abs(gain)


def test_transfer_from_each_node_at_f0():
    part = ideal(2.0, 0.75)
    assert model.transfer(part, F0, "a") == pytest.approx(model.K_TAP / 0.25, rel=1e-6)
    assert model.transfer(part, F0, "np") == pytest.approx(-model.K_TAP / 0.25, rel=1e-6)
    assert model.transfer(part, F0, "b") == pytest.approx(-1j * model.K_TAP * 2.0 / 0.25, rel=1e-6)
    assert model.transfer(part, F0, "c") == pytest.approx(-1j * model.K_TAP * 2.0 / 0.25, rel=1e-6)
    assert model.transfer(part, F0, "out") == pytest.approx(-1.0)
    with pytest.raises(ValueError, match="node"):
        model.transfer(part, F0, "nd")


def test_mirror_diodes_pass_through_their_poles():
    part = ideal(2.0, 0.5, wp=2 * math.pi * 150e6, wc=2 * math.pi * 250e6)
    freq = np.array([20e6, 40e6, 80e6])
    np_mirror = 1 / (1 + 1j * freq / 150e6)
    npc_mirror = 1 / (1 + 1j * freq / 250e6)
    assert model.transfer(part, freq, "np") == pytest.approx(-np_mirror * model.transfer(part, freq, "a"), rel=1e-9)
    assert model.transfer(part, freq, "npc") == pytest.approx(-npc_mirror * model.transfer(part, freq, "c"), rel=1e-9)


def test_loss_at_node_a_lowers_q():
    lossless = ideal(2.0, 0.75)
    lossy = dataclasses.replace(lossless, gA=0.02 * GM_A)
    q0 = math.sqrt(lossless.gmB * lossless.CA / (lossless.gm1 * lossless.CB))
    rise = lossy.gA / (lossy.gm1 * q0)                      # gA / (w0 CA)

    f0, q = model.peak(lossy)
    assert rise == pytest.approx(0.01)
    assert 1 / q == pytest.approx(1 / 8.0 + rise, rel=1e-4)
    assert q < 8.0
    assert f0 == pytest.approx(F0, rel=1e-4)


def test_excess_delay_raises_q_and_pulls_f0_down_with_a():
    """A delay tau in the np mirror gives node A a negative conductance of
    w0^2 CA tau, so 1/Q falls by w0 tau, and a capacitance of A gm1 tau."""
    tau = 0.01 / W0
    _, q = model.peak(ideal(2.0, 0.75, tau_a=tau))
    assert 1 / 8.0 - 1 / q == pytest.approx(0.01, rel=0.05)

    low, _ = model.peak(ideal(2.0, 0.5, tau_a=tau))
    high, _ = model.peak(ideal(2.0, 0.75, tau_a=tau))
    ca = 2.0 * GM_A / W0
    assert high / low - 1 == pytest.approx(-(0.75 - 0.5) * GM_A * tau / (2 * ca), rel=0.05)
    low, _ = model.peak(ideal(2.0, 0.5))
    high, _ = model.peak(ideal(2.0, 0.75))
    assert high == pytest.approx(low, rel=1e-6)


def test_unstable_pair_has_negative_q():
    _, q = model.peak(ideal(1.0, 1.125))
    assert q == pytest.approx(-8.0, rel=1e-3)


@pytest.mark.parametrize("f0", [300e6, 5e6])
def test_peak_outside_range_fails(f0):
    with pytest.raises(ValueError, match="no peak is inside"):
        model.peak(ideal(1.0, 0.5, f0=f0))


def test_peak_without_3db_inside_fails():
    with pytest.raises(ValueError, match="3 dB"):
        model.peak(ideal(0.2, 0.0))


def test_peak_of_response_not_finite_fails():
    with pytest.raises(ValueError, match="not finite"):
        model.peak(ideal(1.0, 0.5, k=1e308, copy=1e308))


def test_peak_takes_one_part():
    with pytest.raises(ValueError, match="one part"):
        model.peak(ideal(1.0, np.array([0.5, 0.75])))


def test_peaks_over_a_batch_match_single_parts():
    a = np.array([0.0, 0.5, 0.75])
    f0, q, problem = model.peaks(ideal(2.0, a))
    assert list(problem) == [0, 0, 0]
    assert q == pytest.approx(2.0 / (1 - a), rel=1e-4)
    assert f0 == pytest.approx(F0, rel=1e-4)


@pytest.mark.parametrize("change", [dict(gm1=math.nan), dict(CA=-1e-12), dict(gA=-1e-6), dict(wp=0.0),
                                    dict(A=math.inf), dict(gmB="0.4 mS")])
def test_params_refuse_bad_values(change):
    with pytest.raises(ValueError):
        ideal(1.0, 0.5, **change)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

BAND_GRID = np.linspace(1e6, 200e6, 20001)


def test_noise_of_one_flat_device():
    rms = model.noise_sum({"Mnq1": (1e-22, 2.0)}, BAND_GRID)
    assert rms == pytest.approx(math.sqrt(1e-22 * 4.0 * 199e6), rel=1e-9)


def test_noise_devices_add_in_power():
    grid = np.geomspace(1e6, 200e6, 20001)
    contributions = {"Mpp1": (1e-15 / grid, 1.0), "Mnt": (4e-23, 0.5 + 0j)}
    each = model.noise_by_device(contributions, grid)
    assert each["Mpp1"] == pytest.approx(math.sqrt(1e-15 * math.log(200)), rel=1e-6)
    assert each["Mnt"] == pytest.approx(math.sqrt(4e-23 * 0.25 * 199e6), rel=1e-9)
    assert model.noise_sum(contributions, grid) == pytest.approx(math.hypot(*each.values()), rel=1e-12)


def test_noise_through_the_band_pass():
    part = ideal(2.0, 0.75)
    gain = model.transfer(part, BAND_GRID, "a")
    bandwidth = F0 / 8.0
    expected = (model.K_TAP / 0.25) * math.sqrt(1e-24 * (math.pi / 2 * bandwidth - bandwidth ** 2 / 200e6))
    assert model.noise_sum({"Mnq1": (1e-24, gain)}, BAND_GRID) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("contributions, grid", [
    ({}, BAND_GRID),
    ({"Mnq1": (-1e-22, 1.0)}, BAND_GRID),
    ({"Mnq1": (math.nan, 1.0)}, BAND_GRID),
    ({"Mnq1": (1e-22, 1.0)}, np.linspace(2e6, 200e6, 100)),
])
def test_noise_refuses_bad_input(contributions, grid):
    with pytest.raises(ValueError):
        model.noise_sum(contributions, grid)


# -----------------------------------------------------------------------------
# Trim codes
# -----------------------------------------------------------------------------

def test_bias_current_by_code():
    assert model.CURRENT_SCALE[model.MID_CODE] == 1.0
    assert model.CURRENT_SCALE[0] == pytest.approx(28 / 47)
    assert model.CURRENT_SCALE[7] == pytest.approx(19 * 28 / (12 * 47))
    assert model.CURRENT_SCALE[15] == pytest.approx(19 / 12)


def test_part_params_follow_the_codes():
    typ = corner()
    nominal = typ.params
    assert model.part_params(typ, 8, 8).A == pytest.approx(nominal.A)
    assert model.part_params(typ, 8, 0).A == pytest.approx(nominal.A / 25)
    assert model.part_params(typ, 8, 15).A == pytest.approx(nominal.A * 46 / 25)
    assert model.a_of_code(8) == pytest.approx(25 / 64)

    low = model.part_params(typ, 0, 8)
    assert low.gm1 == pytest.approx(nominal.gm1 * typ.gm_scale[0])
    assert low.wp == pytest.approx(nominal.wp * typ.gm_scale[0])
    assert low.gA == pytest.approx(nominal.gA * 28 / 47)
    assert low.gB == pytest.approx(nominal.gB * 28 / 47)
    assert low.gC == pytest.approx(nominal.gC * 28 / 47)
    assert low.CA == nominal.CA


def test_drawn_spreads_have_their_sigmas():
    draw = model.draw_parts(model.Spread(a_unit=0.1, gm=0.02, cap=0.03), 40000, np.random.default_rng(3))
    assert np.std(np.log(draw.gm)) == pytest.approx(0.02, rel=0.03)
    assert np.std(np.log(draw.cap)) == pytest.approx(0.03, rel=0.03)
    for group, units in enumerate(model.A_GROUPS):
        sigma = np.std(np.log(draw.units[:, group] / units))
        assert sigma == pytest.approx(0.1 * math.sqrt(1 / units + 1 / 64), rel=0.03)


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

F_ROW = [30.0 + code for code in range(16)]                 # MHz, 40 at code 10
Q_UP  = [4.0 + 0.8 * code for code in range(16)]            # 8.0 at code 5


def tables(f_row, q_row, f_slope=0.0):
    """f0 (Hz) and Q over [code_f, code_a]; f0 falls by f_slope an A code."""
    codes = np.arange(16)
    f0 = 1e6 * np.array(f_row)[:, None] * (1 - f_slope * (codes - 8))[None, :]
    q = np.tile(np.array(q_row, dtype=float), (16, 1))
    return f0, q


def test_trim_keeps_the_f0_code():
    found = model.trim_search(tables(F_ROW, Q_UP))
    assert (found.code_f, found.code_a) == (10, 5)
    assert found.f0 == pytest.approx(40e6)
    assert found.q == pytest.approx(8.0)
    assert found.passed


@pytest.mark.parametrize("slope, code_f, f0", [(0.01, 9, 39 * 1.03), (-0.01, 11, 41 * 0.97)])
def test_trim_picks_the_f0_code_again_at_the_a_code(slope, code_f, f0):
    found = model.trim_search(tables(F_ROW, Q_UP, slope))
    assert (found.code_f, found.code_a) == (code_f, 5)
    assert found.f0 == pytest.approx(f0 * 1e6)


@pytest.mark.parametrize("q_row, code_a", [
    ([2, 3, 4, 5, 6, 7.7, 8.6, 10, 11, 12, 13, 14, 15, 16, 17, 18], 5),
    ([2, 3, 4, 5, 6, 7.4, 8.3, 10, 11, 12, 13, 14, 15, 16, 17, 18], 6),
])
def test_trim_nearest_q_both_orders(q_row, code_a):
    assert model.trim_search(tables(F_ROW, q_row)).code_a == code_a
    assert model.trim_search(tables(F_ROW, q_row[::-1])).code_a == 15 - code_a


def test_trim_nearest_f0_both_orders():
    f_row = list(F_ROW)
    f_row[9], f_row[10] = 39.7, 40.5
    assert model.trim_search(tables(f_row, Q_UP)).code_f == 9
    assert model.trim_search(tables(f_row[::-1], Q_UP)).code_f == 6
    f_row[9], f_row[10] = 39.5, 40.3
    assert model.trim_search(tables(f_row, Q_UP)).code_f == 10
    assert model.trim_search(tables(f_row[::-1], Q_UP)).code_f == 5


def test_trim_callable_matches_tables():
    f0, q = tables(F_ROW, Q_UP, 0.01)
    assert model.trim_search(lambda code_f, code_a: (f0[code_f, code_a], q[code_f, code_a])) == \
        model.trim_search((f0, q))


def test_trim_reports_misses():
    found = model.trim_search(tables(F_ROW, [2 + 0.2 * code for code in range(16)]))
    assert (found.code_a, found.q_ok, found.f0_ok, found.passed) == (15, False, True, False)

    found = model.trim_search(tables([38.6 + 2.7 * (code - 7) for code in range(16)], Q_UP))
    assert found.f0 == pytest.approx(41.3e6)
    assert (found.f0_ok, found.q_ok, found.passed) == (False, True, False)


def test_trim_fails_when_the_range_runs_out():
    with pytest.raises(TrimError, match="runs out"):
        model.trim_search(tables([20 + 0.5 * code for code in range(16)], Q_UP))


def test_trim_fails_on_a_missing_figure():
    q_row = list(Q_UP)
    q_row[12] = math.nan
    with pytest.raises(TrimError, match="not finite"):
        model.trim_search(tables(F_ROW, q_row))
    with pytest.raises(ValueError, match="16 x 16"):
        model.trim_search((np.ones((16, 15)), np.ones((16, 16))))


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

def test_zero_spread_trims_every_part_like_the_nominal():
    typ = corner(a_unit=0.0, gm=0.0, cap=0.0)
    nominal = model.trim_search(model.corner_figures(typ))
    result = model.monte_carlo(typ, parts=12, seed=1)
    assert result.trim_yield == 1.0
    assert result.code_f[nominal.code_f] == 12
    assert result.code_a[nominal.code_a] == 12
    assert result.f0 == pytest.approx(np.full(12, nominal.f0))


def test_huge_spread_gives_a_low_yield():
    result = model.monte_carlo(corner(a_unit=1.0, gm=0.3, cap=0.3), parts=60, seed=1)
    assert result.trim_yield < 0.5
    assert result.code_f.sum() + sum(result.failed.values()) == 60


def test_same_seed_same_parts():
    wide = corner(a_unit=0.1, gm=0.03, cap=0.03)
    first = model.monte_carlo(wide, parts=30, seed=7)
    again = model.monte_carlo(wide, parts=30, seed=7)
    other = model.monte_carlo(wide, parts=30, seed=8)
    assert np.array_equal(first.f0, again.f0, equal_nan=True)
    assert np.array_equal(first.code_a, again.code_a)
    assert not np.array_equal(first.f0, other.f0, equal_nan=True)


def test_monte_carlo_refuses_no_parts():
    with pytest.raises(ValueError, match="parts"):
        model.monte_carlo(corner(), parts=0)


# -----------------------------------------------------------------------------
# Corner files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["typ", "slow_cold", "fast_hot"])
def test_example_corners_trim(name):
    found = model.trim_search(model.corner_figures(corner(name)))
    assert found.passed


def test_gm_scale_table_and_exponent_agree():
    assert corner("fast_hot").gm_scale == pytest.approx(model.gm_scale_from_current(0.7), abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("garbled", "not TOML"),
    ("missing_key", "lacks gmB3"),
    ("text_value", "must be a number"),
    ("absent", "no such file"),
])
def test_bad_corner_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        model.read_corner(CASES / f"{name}.toml")


@pytest.mark.parametrize("old, new, message", [
    ("gm_exponent = 0.75", "gm_exponent = 0.75\ngm_scale = [1.0]", "exactly one"),
    ("gm_exponent = 0.75", "gm_scale = [1.0, 1.1]", "16 positive"),
    ("gmB3  =", "gm_B3 =", "unknown keys"),
    ("cap    = 0.01", "", "exactly a_unit"),
])
def test_edited_corner_files_fail(tmp_path, old, new, message):
    text = (CASES / "typ.toml").read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        model.read_corner(path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "busq.model", *map(str, arguments)],
                          cwd=REPO, capture_output=True, text=True)


def test_command_writes_the_report(tmp_path):
    out = tmp_path / "mc.txt"
    done = run("mc", "--corner-file", CASES / "typ.toml", "--parts", 5, "--seed", 1, "--out", out)
    assert done.returncode == 0, done.stderr
    assert "trim yield" in done.stdout
    assert out.read_text() == done.stdout
    assert sum(line[:4] in {f"{code:04b}" for code in range(16)} for line in done.stdout.splitlines()) == 16


@pytest.mark.parametrize("name", ["garbled", "absent"])
def test_command_fails_on_a_bad_corner_file(name, tmp_path):
    done = run("mc", "--corner-file", CASES / "typ.toml", "--corner-file", CASES / f"{name}.toml",
               "--parts", 5, "--out", tmp_path / "mc.txt")
    assert done.returncode != 0
    assert f"{name}.toml" in done.stderr
    assert not (tmp_path / "mc.txt").exists()
