# -----------------------------------------------------------------------------
# test_model.py    Model equations, corner model, trim search and Monte Carlo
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


# -----------------------------------------------------------------------------
# Known corner
# -----------------------------------------------------------------------------
# A Q-enhanced biquad on nodes in, na, nb and out. Every gm follows the f0
# code as 1 + x/2 with x the log of the design current, which the anchors'
# quadratic carries exactly, so f0 is 40 MHz (1 + x/2) and
# Q = Q0 / (1 - A(code)) with Q0 = 8 (1 - 25/67), Q = 8 at A code 1000.

NODES    = ("in", "na", "nb", "out")
G_IN     = 1e-3
C_SMALL  = 1e-15
G_LOAD   = 1e-3
Q0       = 8 * (1 - model.a_of_code(model.MID_CODE))
CA       = Q0 * GM_A / W0
CB       = GM_A / (Q0 * W0)


def scale_of(code):
    return 1 + 0.5 * math.log(model.CURRENT_SCALE[code])


def biquad_set(code_f, a, extra_a=0.0, extra_ca=0.0):
    """G and C of the biquad at an f0 code and a Mnq2 ratio a."""
    s = scale_of(code_f)
    gm1, gm_a2, gm_f = GM_A * s, GM_A * s, GM_A * s
    g = np.array([[G_IN, 0, 0, 0],
                  [0.25 * gm1, gm1 * (1 - a - extra_a), -gm_f, 0],
                  [0, gm_a2, 0, 0],
                  [0, model.K_TAP * gm1, 0, G_LOAD]])
    c = np.diag([C_SMALL, CA + extra_ca, CB, C_SMALL])
    return g, c


def biquad_qset(extra_a=0.0, extra_ca=0.0):
    g = np.zeros((16, 4, 1))
    c = np.zeros((16, 4, 1))
    for code in range(16):
        full_g, full_c = biquad_set(model.MID_CODE, model.a_of_code(code), extra_a, extra_ca)
        g[code, :, 0] = full_g[:, 1]
        c[code, :, 0] = full_c[:, 1]
    return g, c


def biquad_corner(deviations=(), codes=(0, 8, 15)):
    """deviations lists (extra A, extra CA) of each mismatch sample."""
    anchors = []
    for code in codes:
        g, c = biquad_set(code, model.a_of_code(0))
        anchors.append(model.Anchor(code_f=code, gm1=GM_A * scale_of(code), conductance=g, capacitance=c,
                                    load=(G_LOAD, 0.0)))
    samples = []
    for seed, (extra_a, extra_ca) in enumerate(deviations, start=1):
        g, c = biquad_set(model.MID_CODE, model.a_of_code(0), extra_a, extra_ca)
        qset_g, qset_c = biquad_qset(extra_a, extra_ca)
        samples.append(model.Sample(seed=seed, gm1=GM_A, conductance=g, capacitance=c, load=(G_LOAD, 0.0),
                                    qset_conductance=qset_g, qset_capacitance=qset_c))
    qset_g, qset_c = biquad_qset()
    return model.Corner(name="biquad", nodes=NODES, drive="in", output="out", qset_ports=("na",),
                        anchors=tuple(anchors), qset_conductance=qset_g, qset_capacitance=qset_c,
                        samples=tuple(samples))


def expected(code_f, code_a, extra_a=0.0):
    return F0 * scale_of(code_f), Q0 / (1 - model.a_of_code(code_a) - extra_a)


SPREAD = [0.011, -0.004, 0.020, -0.015, 0.002, 0.007, -0.021, 0.013, -0.009, -0.003]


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
# Loop equations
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


@pytest.mark.parametrize("pole", ["wl", "wp"])
def test_a_mirror_pole_raises_q_and_pulls_f0_down_with_a(pole):
    """A pole w in the np path lags node A's feedback by w0/w, which acts as
    a negative conductance of w0 CA w0/w, so 1/Q falls by w0/w, and it gives
    node A a capacitance of A gm1 / w."""
    w = W0 / 0.01
    _, q = model.peak(ideal(2.0, 0.75, **{pole: w}))
    assert 1 / 8.0 - 1 / q == pytest.approx(0.01, rel=0.05)

    low, _ = model.peak(ideal(2.0, 0.5, **{pole: w}))
    high, _ = model.peak(ideal(2.0, 0.75, **{pole: w}))
    ca = 2.0 * GM_A / W0
    assert high / low - 1 == pytest.approx(-(0.75 - 0.5) * GM_A / w / (2 * ca), rel=0.05)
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
                                    dict(wl=-1.0), dict(A=math.inf), dict(gmB="0.4 mS")])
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
    expected_rms = (model.K_TAP / 0.25) * math.sqrt(1e-24 * (math.pi / 2 * bandwidth - bandwidth ** 2 / 200e6))
    assert model.noise_sum({"Mnq1": (1e-24, gain)}, BAND_GRID) == pytest.approx(expected_rms, rel=2e-3)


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
    assert model.CURRENT_SCALE[0] == pytest.approx(26 / 44)
    assert model.CURRENT_SCALE[1] == pytest.approx(26 / 44 * 63 / 59)
    assert model.CURRENT_SCALE[2] == pytest.approx(26 / 44 * 57 / 50)
    assert model.CURRENT_SCALE[4] == pytest.approx(26 / 44 * 26 / 20)
    assert model.CURRENT_SCALE[15] == pytest.approx(63 / 59 * 57 / 50 * 26 / 20)
    assert np.all(np.diff(model.CURRENT_SCALE) > 0)


def test_a_by_code():
    assert model.a_of_code(0) == pytest.approx(1 / 67)
    assert model.a_of_code(8) == pytest.approx(25 / 67)
    assert model.a_of_code(15) == pytest.approx(46 / 67)


# -----------------------------------------------------------------------------
# Corner model
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [(0, 8, 15), (15, 0, 8), (3, 8, 12)])
def test_anchor_weights_reproduce_the_anchors_and_a_quadratic(codes):
    x = np.log(model.CURRENT_SCALE)
    for code in range(16):
        weights = model._weights(codes, code)
        assert weights.sum() == pytest.approx(1.0, abs=1e-12)
        values = [2 + x[anchor] - 3 * x[anchor] ** 2 for anchor in codes]
        assert weights @ values == pytest.approx(2 + x[code] - 3 * x[code] ** 2, abs=1e-12)
        if code in codes:
            assert weights[codes.index(code)] == pytest.approx(1.0)


@pytest.mark.parametrize("code_f, code_a", [(8, 8), (0, 8), (15, 8), (3, 8), (11, 2), (5, 13), (8, 0)])
def test_known_corner_gives_its_f0_and_q_without_fitting(code_f, code_a):
    f0, q = model.corner_figures(biquad_corner())(code_f, code_a)
    want_f0, want_q = expected(code_f, code_a)
    assert f0 == pytest.approx(want_f0, rel=1e-3)
    assert q == pytest.approx(want_q, rel=2e-3)


@pytest.mark.parametrize("code_f, scale", [(7, 0.9), (8, 0.9), (0, 1.1), (15, 0.9)])
def test_iref_scale_moves_f0_with_the_bias_current_and_leaves_q(code_f, scale):
    f0, q = model.corner_figures(biquad_corner(), iref_scale=scale)(code_f, 5)
    assert f0 == pytest.approx(F0 * (1 + 0.5 * math.log(model.CURRENT_SCALE[code_f] * scale)), rel=1e-3)
    assert q == pytest.approx(expected(code_f, 5)[1], rel=2e-3)


@pytest.mark.parametrize("scale", [0.0, -0.9, math.nan, math.inf, "0.9", True])
def test_iref_scale_must_be_a_positive_number(scale):
    with pytest.raises(ValueError, match="iref scale"):
        model.tables(biquad_corner(), iref_scale=scale)


def test_anchors_in_any_order_give_the_same_corner():
    first = biquad_corner(codes=(0, 8, 15))
    again = biquad_corner(codes=(15, 8, 0))
    assert model.corner_figures(first)(4, 6) == pytest.approx(model.corner_figures(again)(4, 6), rel=1e-4)


def test_a_step_follows_gm1_with_the_f0_code():
    corner = biquad_corner()
    table = model.tables(corner)
    step = table.conductance[0, 12] - table.conductance[0, 0]
    assert step[1, 1] == pytest.approx(-GM_A * scale_of(0) * 36 / 67, rel=1e-3)
    assert np.count_nonzero(np.abs(step) > 1e-12) == 1


def test_each_sample_gives_its_own_q():
    corner = biquad_corner([(extra, 0.0) for extra in SPREAD])
    for index, extra in enumerate(SPREAD):
        f0, q = model.corner_figures(corner, sample=index)(8, 8)
        assert q == pytest.approx(expected(8, 8, extra)[1], rel=2e-3)
        assert f0 == pytest.approx(F0, rel=1e-3)


def test_a_sample_deviation_follows_gm1_with_the_f0_code():
    corner = biquad_corner([(0.02, 0.0), (-0.02, 0.0)])
    _, q = model.corner_figures(corner, sample=0)(0, 8)
    assert q == pytest.approx(expected(0, 8, 0.02)[1], rel=2e-3)


def test_sample_capacitance_moves_f0_and_q():
    corner = biquad_corner([(0.0, 0.1 * CA), (0.0, -0.1 * CA)])
    f0, q = model.corner_figures(corner, sample=0)(8, 8)
    assert f0 == pytest.approx(F0 / math.sqrt(1.1), rel=1e-3)
    assert q == pytest.approx(8.0 * math.sqrt(1.1), rel=2e-3)


def test_an_a_codes_dc_moves_the_sink_entry():
    """Codes that draw 2% of the sink's current from the sink's node take it
    from the sink, so with gm following the current, the feedback gm of
    this corner falls 2% and f0 and Q with its root."""
    corner = biquad_corner()
    dc = 0.02e-3 * np.array([code / 8 for code in range(16)])
    sunk = dataclasses.replace(corner, sink=("na", "nb"), sink_current=1e-3, sink_exponent=1.0, qset_dc=dc)
    f0, q = model.corner_figures(sunk)(8, 8)
    want_f0, want_q = expected(8, 8)
    assert f0 == pytest.approx(want_f0 * math.sqrt(0.98), rel=1e-3)
    assert q == pytest.approx(want_q * math.sqrt(0.98), rel=2e-3)
    assert model.corner_figures(sunk)(8, 0) == pytest.approx(expected(8, 0), rel=2e-3)
    with pytest.raises(ValueError, match="exceeds"):
        dataclasses.replace(sunk, qset_dc=100 * dc)


def test_a_samples_own_dc_moves_its_own_sink_entry():
    corner = biquad_corner([(0.0, 0.0), (0.0, 0.0)])
    samples = (dataclasses.replace(corner.samples[0], qset_dc=np.linspace(0, 0.03e-3, 16), sink_current=1e-3),
               corner.samples[1])
    sunk = dataclasses.replace(corner, sink=("na", "nb"), sink_current=1e-3, sink_exponent=1.0, samples=samples)
    f0, _ = model.corner_figures(sunk, sample=0)(8, 15)
    assert f0 == pytest.approx(F0 * math.sqrt(0.97), rel=1e-3)
    assert model.corner_figures(sunk, sample=1)(8, 15)[0] == pytest.approx(F0, rel=1e-3)


def test_corner_refuses_bad_parts():
    corner = biquad_corner()
    with pytest.raises(ValueError, match="three anchors"):
        dataclasses.replace(corner, anchors=corner.anchors[:2])
    with pytest.raises(ValueError, match="one of them 8"):
        biquad_corner(codes=(0, 7, 15))
    with pytest.raises(ValueError, match="not a node"):
        dataclasses.replace(corner, qset_ports=("nq",))
    with pytest.raises(ValueError, match="16 x 4 x 1"):
        dataclasses.replace(corner, qset_conductance=corner.qset_conductance[:15])
    with pytest.raises(ValueError, match="one sample"):
        biquad_corner([(0.01, 0.0)])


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
def test_trim_nearest_q_in_one_over_q_both_orders(q_row, code_a):
    assert model.trim_search(tables(F_ROW, q_row)).code_a == code_a
    assert model.trim_search(tables(F_ROW, q_row[::-1])).code_a == 15 - code_a


def test_trim_keeps_the_middle_of_the_window_not_the_first_code_that_fits():
    # the AC pick is code 5 (7.1, nearer 8 in Q), but code 6 (9.0) lies nearer in 1/Q
    q_row = [2, 3, 4, 5, 6.0, 7.1, 9.0, 10.5, 11, 12, 13, 14, 15, 16, 17, 18]
    assert model.trim_search(tables(F_ROW, q_row)).code_a == 6
    assert model.trim_search(tables(F_ROW, q_row[::-1])).code_a == 9


def test_trim_moves_down_from_a_code_whose_next_code_oscillates():
    q_row = [2, 3, 4, 5, 6, 7.0, 8.0, -40, -30, -20, -10, -9, -8, -7, -6, -5]
    assert model.trim_search(tables(F_ROW, q_row)).code_a == 5


def test_trim_callable_matches_tables():
    f0, q = tables(F_ROW, Q_UP, 0.01)
    assert model.trim_search(lambda code_f, code_a: (f0[code_f, code_a], q[code_f, code_a])) == \
        model.trim_search((f0, q))


def test_trim_reports_an_f0_miss():
    found = model.trim_search(tables([38.6 + 2.7 * (code - 7) for code in range(16)], Q_UP))
    assert found.f0 == pytest.approx(41.3e6)
    assert (found.f0_ok, found.q_ok, found.passed) == (False, True, False)


def test_trim_fails_when_the_a_range_runs_out():
    with pytest.raises(TrimError, match="A code range runs out"):
        model.trim_search(tables(F_ROW, [2 + 0.2 * code for code in range(16)]))


def test_trim_fails_when_one_step_jumps_the_window():
    q_row = [2, 3, 4, 5, 6, 6.5, 9.5, 10, 11, 12, 13, 14, 15, 16, 17, 18]
    with pytest.raises(TrimError, match="no A code fits"):
        model.trim_search(tables(F_ROW, q_row))


def test_trim_fails_when_the_f0_range_runs_out():
    with pytest.raises(TrimError, match="runs out"):
        model.trim_search(tables([20 + 0.5 * code for code in range(16)], Q_UP))


def test_trim_fails_on_a_missing_figure():
    q_row = list(Q_UP)
    q_row[12] = math.nan
    with pytest.raises(TrimError, match="not finite"):
        model.trim_search(tables(F_ROW, q_row))
    with pytest.raises(ValueError, match="16 x 16"):
        model.trim_search((np.ones((16, 15)), np.ones((16, 16))))


def test_decay_of_a_known_pair():
    assert model.decay(40e6, 8.0) == pytest.approx(math.exp(-math.pi * 40e6 * 300e-9 / 8))
    assert model.decay(40e6, -8.0) > 1
    assert model.decay(40e6, math.inf) == 1.0


def test_known_corner_trims_to_its_middle_code():
    found = model.trim_search(model.corner_figures(biquad_corner()))
    assert (found.code_f, found.code_a) == (8, 8)
    assert found.f0 == pytest.approx(F0, rel=1e-3)
    assert found.q == pytest.approx(8.0, rel=2e-3)


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

def test_samples_without_spread_trim_every_part_like_the_nominal():
    corner = biquad_corner([(0.0, 0.0)] * 4)
    result = model.monte_carlo(corner, parts=12, seed=1)
    assert result.trim_yield == 1.0
    assert result.code_f[8] == 12
    assert result.code_a[8] == 12
    assert result.f0 == pytest.approx(np.full(12, F0), rel=1e-3)


def test_drawn_parts_carry_the_samples_spread():
    corner = biquad_corner([(extra, 0.0) for extra in SPREAD])
    table = model.tables(corner)
    weights = model.draw_weights(corner, 4000, np.random.default_rng(5))
    codes = np.full(4000, 8)
    _, q, problem = model.network_peaks(model.corner_network(corner, table, codes, codes,
                                                             model.mixed_deviation(table, weights, codes)))
    assert not problem.any()
    want = np.std(np.array(SPREAD), ddof=1) / Q0
    assert np.std(1 / q, ddof=1) == pytest.approx(want, rel=0.05)
    assert np.mean(1 / q) == pytest.approx(1 / 8.0, abs=0.1 * want)


def test_wide_spread_lowers_the_yield():
    corner = biquad_corner([(40 * extra, 0.0) for extra in SPREAD])
    result = model.monte_carlo(corner, parts=60, seed=1)
    assert result.trim_yield < 0.9
    assert result.failed["A code range runs out"] > 0
    assert result.code_f.sum() + sum(result.failed.values()) == 60


def test_same_seed_same_parts():
    corner = biquad_corner([(2 * extra, 0.0) for extra in SPREAD])
    first = model.monte_carlo(corner, parts=30, seed=7)
    again = model.monte_carlo(corner, parts=30, seed=7)
    other = model.monte_carlo(corner, parts=30, seed=8)
    assert np.array_equal(first.q, again.q, equal_nan=True)
    assert np.array_equal(first.code_a, again.code_a)
    assert not np.array_equal(first.q, other.q, equal_nan=True)


def test_monte_carlo_refuses_no_parts_or_no_samples():
    with pytest.raises(ValueError, match="parts"):
        model.monte_carlo(biquad_corner([(0.0, 0.0)] * 3), parts=0)
    with pytest.raises(ValueError, match="two samples"):
        model.monte_carlo(biquad_corner(), parts=5)


# -----------------------------------------------------------------------------
# Corner files
# -----------------------------------------------------------------------------

def test_corner_file_reads_back(tmp_path):
    corner = biquad_corner([(extra, 0.01 * CA) for extra in SPREAD[:3]])
    path = tmp_path / "biquad.toml"
    model.write_corner(path, corner, "generated by tests/test_model.py")
    assert path.read_text().splitlines()[0] == "# generated by tests/test_model.py"
    again = model.read_corner(path)
    assert again.nodes == corner.nodes and again.qset_ports == corner.qset_ports
    assert [sample.seed for sample in again.samples] == [1, 2, 3]
    assert model.corner_figures(again)(5, 9) == pytest.approx(model.corner_figures(corner)(5, 9), rel=1e-4)
    assert model.corner_figures(again, 2)(8, 8) == pytest.approx(model.corner_figures(corner, 2)(8, 8), rel=1e-4)


@pytest.mark.parametrize("name, message", [
    ("garbled", "not TOML"),
    ("missing_key", "lacks qset"),
    ("text_value", "must be a number"),
    ("absent", "no such file"),
])
def test_bad_corner_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        model.read_corner(CASES / f"{name}.toml")


@pytest.mark.parametrize("old, new, message", [
    ("code_f = 15", "code_f = 16", "code from 0 to 15"),
    ("code_f = 15", "code_f = 0", "distinct f0 codes"),
    ("seed = 2", "seed = 1", "seed repeats"),
    ('qset_ports    = ["na"]', 'qset_ports    = ["nx"]', "not a node"),
    ('sink          = []', 'sink          = ["na", "nx"]', "not one"),
    ("[qset]", "[qset]\nspare = 1", "unknown keys spare"),
    ("gm1 = ", "gm1 = -", "gm1 must be positive"),
])
def test_edited_corner_files_fail(tmp_path, old, new, message):
    path = tmp_path / "edited.toml"
    model.write_corner(path, biquad_corner([(0.01, 0.0), (-0.01, 0.0)]), "generated by tests/test_model.py")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        model.read_corner(path)


def test_a_short_matrix_row_fails(tmp_path):
    path = tmp_path / "short.toml"
    model.write_corner(path, biquad_corner(), "generated by tests/test_model.py")
    lines = path.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("  [") and "," in line)
    lines[row] = lines[row][:lines[row].rindex(",", 0, lines[row].rindex("]"))] + "],"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="must be a list of 4"):
        model.read_corner(path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "busq.model", *map(str, arguments)],
                          cwd=REPO, capture_output=True, text=True)


def test_command_writes_the_report(tmp_path):
    corner_file = tmp_path / "biquad.toml"
    model.write_corner(corner_file, biquad_corner([(extra, 0.0) for extra in SPREAD]), "generated by a test")
    out = tmp_path / "mc.txt"
    done = run("mc", "--corner-file", corner_file, "--parts", 5, "--seed", 1, "--out", out)
    assert done.returncode == 0, done.stderr
    assert "trim yield" in done.stdout
    assert "nominal part: codes f 1000, A 1000" in done.stdout
    assert out.read_text() == done.stdout
    assert sum(line[:4] in {f"{code:04b}" for code in range(16)} for line in done.stdout.splitlines()) == 16


@pytest.mark.parametrize("name", ["garbled", "absent"])
def test_command_fails_on_a_bad_corner_file(name, tmp_path):
    corner_file = tmp_path / "biquad.toml"
    model.write_corner(corner_file, biquad_corner([(extra, 0.0) for extra in SPREAD]), "generated by a test")
    done = run("mc", "--corner-file", corner_file, "--corner-file", CASES / f"{name}.toml",
               "--parts", 5, "--out", tmp_path / "mc.txt")
    assert done.returncode != 0
    assert f"{name}.toml" in done.stderr
    assert not (tmp_path / "mc.txt").exists()
