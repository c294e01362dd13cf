# -----------------------------------------------------------------------------
# test_measure.py    Bench measurements against synthetic signals
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPO))

from busq import measure  # noqa: E402


# -----------------------------------------------------------------------------
# Synthetic signals
# -----------------------------------------------------------------------------

F0       = 40e6
F_LOW    = 20e6
F_HIGH   = 80e6
T_START  = 500e-9
T_STOP   = 1.5e-6
T_PULSE  = 20e-9


def uneven_time(t_stop, step, seed=1):
    """Time points with steps spread from half to one and a half of step."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def tones(t, amplitudes):
    """Sum of sines at the given frequencies, each with its own phase."""
    y = np.zeros_like(t)
    for k, (frequency, amplitude) in enumerate(amplitudes.items()):
        y += amplitude * np.sin(2 * np.pi * frequency * t + 0.7 * k + 0.3)
    return y


def start_transient(t):
    """Offset and a large decay that is gone by T_START."""
    return 0.2 + 10 * np.exp(-t / 20e-9)


def resonance(freq, f0, q):
    s  = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return (s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2)


def damped_sine(t, f, q):
    """exp(-pi f t / q) sin(2 pi f t) from T_PULSE, zero before it."""
    since = np.clip(t - T_PULSE, 0, None)
    return np.exp(-np.pi * f * since / q) * np.sin(2 * np.pi * f * since)


def damped_sine_first_peak(f, q):
    alpha = np.pi * f / q
    omega = 2 * np.pi * f
    crest = math.atan(omega / alpha) / omega
    return math.exp(-alpha * crest) * math.sin(omega * crest)


def bump(t, centre, height):
    return height * np.exp(-0.5 * ((t - centre) / 1e-9) ** 2)


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def test_wrdata_reads_named_columns():
    data = measure.read_wrdata(CASES / "tran.txt", ["V(OUT)", "i(vdd)"])

    assert set(data) == {"time", "V(OUT)", "i(vdd)"}
    assert data["time"].tolist()   == [0.0, 1e-9, 2e-9, 3e-9]
    assert data["V(OUT)"].tolist() == [0.6, 0.65, 0.7, 0.72]
    assert data["i(vdd)"].tolist() == [-1e-4, -1.25e-4, -1.5e-4, -1.375e-4]


def test_wrdata_complex_vector():
    data = measure.read_wrdata(CASES / "ac.txt", ["v(out)"])
    response = data["v(out)"]

    assert np.iscomplexobj(response)
    assert len(response) == 14
    expected = resonance(data["frequency"], 40.3e6, 8)
    assert np.allclose(response, expected, rtol=1e-6, atol=1e-8)
    assert measure.peak_frequency(data["frequency"], response) == pytest.approx(40.3e6, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("empty.txt",            "empty file"),
    ("header_only.txt",      "no data"),
    ("blank_first_line.txt", "line 1 is blank"),
    ("no_header.txt",        "not vector names"),
    ("garbled.txt",          ":3: a cell is not a number"),
    ("nan.txt",              ":3: a value is not finite"),
    ("overflow.txt",         ":4: a value is not finite"),
    ("ragged.txt",           ":3: 2 cells"),
    ("two_sweeps.txt",       ":4: blank line"),
    ("scale_repeats.txt",    "scale time repeats"),
    ("scale_twice.txt",      "time is written 2 times"),
])
def test_wrdata_rejects_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, ["v(out)"])


def test_wrdata_rejects_missing_file():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "absent.txt", ["v(out)"])


def test_wrdata_rejects_missing_column():
    with pytest.raises(ValueError, match="v\\(in\\)"):
        measure.read_wrdata(CASES / "tran.txt", ["v(out)", "v(in)"])


def test_wrdata_rejects_column_string():
    with pytest.raises(TypeError):
        measure.read_wrdata(CASES / "tran.txt", "v(out)")


# -----------------------------------------------------------------------------
# Peak frequency
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("per_decade", [10, 100])
@pytest.mark.parametrize("f0", [38.3e6, 40.0e6, 41.7e6])
@pytest.mark.parametrize("q", [2, 8])
def test_peak_frequency_of_resonance(per_decade, f0, q):
    freq      = np.logspace(6, 9, 3 * per_decade + 1)
    magnitude = 0.37 * np.abs(resonance(freq, f0, q))

    assert measure.peak_frequency(freq, magnitude) == pytest.approx(f0, rel=1e-6)


@pytest.mark.parametrize("f0", [38.3e6, 41.7e6])
def test_peak_frequency_between_grid_points(f0):
    freq    = np.logspace(6, 9, 61)
    nearest = freq[np.argmin(np.abs(freq - f0))]
    assert abs(nearest / f0 - 1) > 0.02

    assert measure.peak_frequency(freq, resonance(freq, f0, 8)) == pytest.approx(f0, rel=1e-6)


@pytest.mark.parametrize("magnitude", [
    np.linspace(1, 2, 20),
    np.linspace(2, 1, 20),
])
def test_peak_frequency_rejects_peak_at_edge(magnitude):
    with pytest.raises(ValueError, match="edge"):
        measure.peak_frequency(np.logspace(7, 8, 20), magnitude)


def test_peak_frequency_rejects_bad_sweep():
    freq      = np.logspace(7, 8, 9)
    magnitude = np.abs(resonance(freq, 30e6, 4))

    with pytest.raises(ValueError):
        measure.peak_frequency(freq[3:7], magnitude[3:7])
    with pytest.raises(ValueError):
        measure.peak_frequency(freq, np.where(freq == freq[5], np.nan, magnitude))
    with pytest.raises(ValueError):
        measure.peak_frequency(freq, np.where(freq == freq[0], 0, magnitude))
    with pytest.raises(ValueError):
        measure.peak_frequency(freq[::-1], magnitude[::-1])


# -----------------------------------------------------------------------------
# Tones and rejection
# -----------------------------------------------------------------------------

def test_tone_amplitude():
    t = uneven_time(T_STOP, 0.2e-9)
    y = tones(t, {F0: 0.37, F_HIGH: 0.5}) + start_transient(t)

    assert measure.tone_amplitude(t, y, F0, T_START) == pytest.approx(0.37, rel=1e-4)


@pytest.mark.parametrize("stop_low, stop_high", [(0.1, 0.03), (0.03, 0.1)])
def test_rejection_takes_larger_stop_tone(stop_low, stop_high):
    t = uneven_time(T_STOP, 0.2e-9)
    y = tones(t, {F_LOW: stop_low, F0: 1.0, F_HIGH: stop_high}) + start_transient(t)

    assert measure.rejection_db(t, y, F0, [F_LOW, F_HIGH], T_START) == pytest.approx(20, abs=0.01)


def test_rejection_flips_sign_when_stop_is_larger():
    t = uneven_time(T_STOP, 0.2e-9)
    y = tones(t, {F_LOW: 1.0, F0: 0.1, F_HIGH: 0.03}) + start_transient(t)

    assert measure.rejection_db(t, y, F0, [F_LOW, F_HIGH], T_START) == pytest.approx(-20, abs=0.01)


def test_rejection_rejects_bad_input():
    t = uneven_time(T_STOP, 0.2e-9)
    y = tones(t, {F_LOW: 0.1, F0: 1.0, F_HIGH: 0.03})

    # window shorter than one period of 20 MHz
    with pytest.raises(ValueError, match="whole period"):
        measure.rejection_db(t, y, F0, [F_LOW, F_HIGH], t[-1] - 40e-9)

    with pytest.raises(ValueError):
        measure.rejection_db(t, y, F0, [F_LOW, F_HIGH], t[-1] + 1e-9)
    with pytest.raises(ValueError):
        measure.rejection_db(t, np.where(t > 1e-6, np.nan, y), F0, [F_LOW, F_HIGH], T_START)
    with pytest.raises(ValueError):
        measure.rejection_db(t, y, F0, [], T_START)
    with pytest.raises(ValueError):
        measure.rejection_db(t, y, F0, [F_LOW + 0.5], T_START)
    with pytest.raises(ValueError):
        measure.rejection_db(t[:1], y[:1], F0, [F_LOW, F_HIGH], 0)


def test_tone_amplitude_rejects_short_window():
    t = uneven_time(T_STOP, 0.2e-9)
    y = tones(t, {F0: 1.0})

    with pytest.raises(ValueError, match="whole period"):
        measure.tone_amplitude(t, y, F0, t[-1] - 20e-9)


# -----------------------------------------------------------------------------
# Harmonic distortion
# -----------------------------------------------------------------------------

HARMONICS = {F0: 1.0, 2 * F0: 0.01, 3 * F0: 0.005, 5 * F0: 0.002, 6 * F0: 0.02}


def test_harmonic_amplitudes():
    t = uneven_time(T_STOP, 0.05e-9)
    y = tones(t, HARMONICS) + start_transient(t)

    found = measure.harmonic_amplitudes(t, y, F0, T_START)
    assert found == pytest.approx([1.0, 0.01, 0.005, 0.0, 0.002], abs=1e-5)


@pytest.mark.parametrize("harmonics, distortion", [
    (5, 0.01 ** 2 + 0.005 ** 2 + 0.002 ** 2),
    (6, 0.01 ** 2 + 0.005 ** 2 + 0.002 ** 2 + 0.02 ** 2),
])
def test_thd_of_known_harmonics(harmonics, distortion):
    t = uneven_time(T_STOP, 0.05e-9)
    y = tones(t, HARMONICS) + start_transient(t)

    expected = 10 * math.log10(distortion)
    assert measure.thd_dbc(t, y, F0, T_START, harmonics) == pytest.approx(expected, abs=0.01)


def test_thd_of_one_harmonic():
    t = uneven_time(T_STOP, 0.1e-9)
    y = tones(t, {F0: 0.5, 2 * F0: 0.005})

    assert measure.thd_dbc(t, y, F0, T_START) == pytest.approx(-40, abs=0.01)


def test_thd_rejects_bad_input():
    t = uneven_time(T_STOP, 0.1e-9)
    y = tones(t, {F0: 0.5, 2 * F0: 0.005})

    with pytest.raises(ValueError, match="whole period"):
        measure.thd_dbc(t, y, F0, t[-1] - 20e-9)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, y, F0, T_START, harmonics=1)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, np.where(t > 1e-6, np.nan, y), F0, T_START)


# -----------------------------------------------------------------------------
# Impulse response
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("q", [4, 8, 16])
def test_impulse_of_damped_sine(q):
    t     = uneven_time(1e-6, 0.1e-9)
    y     = 0.3 + damped_sine(t, F0, q)
    alpha = np.pi * F0 / q

    found = measure.impulse_response(t, y, T_PULSE)
    assert found["q"]         == pytest.approx(q, rel=0.02)
    assert found["f_ring_hz"] == pytest.approx(F0, rel=0.005)
    assert found["peak"]      == pytest.approx(damped_sine_first_peak(F0, q), rel=0.005)
    assert found["decay"]     == pytest.approx(math.exp(-alpha * 300e-9), rel=0.01)
    assert found["largest"]   == pytest.approx(found["peak"], rel=1e-6)
    assert found["ring_pct"]  == pytest.approx(100 * math.exp(-alpha * 400e-9), rel=0.01)


def test_impulse_skips_feedthrough_lobe():
    t     = uneven_time(1e-6, 0.1e-9)
    dip   = -bump(t, T_PULSE - 0.5e-9, 5e-3)
    y     = 0.3 + dip + damped_sine(t, F0, 8)
    found = measure.impulse_response(t, y, T_PULSE - 3e-9)
    assert found["peak"]     == pytest.approx(damped_sine_first_peak(F0, 8), rel=0.01)
    alpha = np.pi * F0 / 8
    assert 100 * math.exp(-alpha * 422e-9) <= found["ring_pct"] <= 100 * math.exp(-alpha * 397e-9)


def test_impulse_of_bandpass():
    q      = 8
    t      = uneven_time(1e-6, 0.1e-9)
    since  = np.clip(t - T_PULSE, 0, None)
    alpha  = np.pi * F0 / q
    f_ring = F0 * math.sqrt(1 - 1 / (4 * q ** 2))
    omega  = 2 * np.pi * f_ring
    y = np.where(t >= T_PULSE,
                 np.exp(-alpha * since) * (np.cos(omega * since) - alpha / omega * np.sin(omega * since)),
                 0)

    found = measure.impulse_response(t, y, T_PULSE)
    assert found["q"]         == pytest.approx(q, rel=0.02)
    assert found["f_ring_hz"] == pytest.approx(f_ring, rel=0.005)


@pytest.mark.parametrize("decay_bumps, ring_bumps", [
    ((0.2, 0.1), (0.04, 0.015)),
    ((0.1, 0.2), (0.015, 0.04)),
])
def test_impulse_takes_largest_late_excursion(decay_bumps, ring_bumps):
    t     = uneven_time(1e-6, 0.1e-9)
    first = damped_sine_first_peak(F0, 8)

    # Bumps sit on zero crossings of the ring, so the ring does not add to their height.
    y = (damped_sine(t, F0, 8)
         + bump(t, T_PULSE + 325e-9, first * decay_bumps[0])
         + bump(t, T_PULSE + 375e-9, -first * decay_bumps[1])
         + bump(t, T_PULSE + 600e-9, -first * ring_bumps[0])
         + bump(t, T_PULSE + 800e-9, first * ring_bumps[1]))

    found = measure.impulse_response(t, y, T_PULSE)
    assert found["decay"]    == pytest.approx(0.2, rel=0.01)
    assert found["ring_pct"] == pytest.approx(4.0, rel=0.01)
    assert found["q"]        == pytest.approx(8, rel=0.02)


def test_impulse_late_excursion_above_first_peak():
    t     = uneven_time(1e-6, 0.1e-9)
    first = damped_sine_first_peak(F0, 8)
    y = (damped_sine(t, F0, 8)
         + bump(t, T_PULSE + 325e-9, first * 1.2)
         + bump(t, T_PULSE + 600e-9, -first * 1.5))

    found = measure.impulse_response(t, y, T_PULSE)
    assert found["peak"]     == pytest.approx(first, rel=0.005)
    assert found["decay"]    == pytest.approx(1.2, rel=0.01)
    assert found["ring_pct"] == pytest.approx(150, rel=0.01)
    assert found["largest"]  == pytest.approx(1.5 * first, rel=0.01)


def test_impulse_rejects_bad_input():
    t = uneven_time(1e-6, 0.1e-9)
    y = damped_sine(t, F0, 8)

    with pytest.raises(ValueError, match="before the impulse"):
        measure.impulse_response(t, y, t[0])
    with pytest.raises(ValueError, match="record ends"):
        measure.impulse_response(t[t < 300e-9], y[t < 300e-9], T_PULSE)
    with pytest.raises(ValueError):
        measure.impulse_response(t, np.zeros_like(t), T_PULSE)
    with pytest.raises(ValueError):
        measure.impulse_response(t, np.where(t > 100e-9, np.nan, y), T_PULSE)
    with pytest.raises(ValueError):
        measure.impulse_response(t[:2], y[:2], 0.5e-9)

    # two lobes, no ringing
    with pytest.raises(ValueError, match="peaks"):
        measure.impulse_response(t, bump(t, 50e-9, 1.0) - bump(t, 60e-9, 1.0), T_PULSE)


# -----------------------------------------------------------------------------
# Decay without ringing
# -----------------------------------------------------------------------------

TAU_SLOW = 60e-9
TAU_FAST = 5e-9


def two_poles(t, height=1.0):
    """height*(exp(-t/TAU_SLOW) - exp(-t/TAU_FAST)) from T_PULSE, zero before it."""
    since = np.clip(t - T_PULSE, 0, None)
    return height * (np.exp(-since / TAU_SLOW) - np.exp(-since / TAU_FAST))


def two_poles_peak():
    crest = math.log(TAU_SLOW / TAU_FAST) * TAU_SLOW * TAU_FAST / (TAU_SLOW - TAU_FAST)
    return math.exp(-crest / TAU_SLOW) - math.exp(-crest / TAU_FAST), crest


@pytest.mark.parametrize("height", [2e-6, -2e-6])
def test_decay_of_two_real_poles(height):
    t = uneven_time(1e-6, 0.1e-9)
    peak, crest = two_poles_peak()
    late = math.exp(-300e-9 / TAU_SLOW) - math.exp(-300e-9 / TAU_FAST)

    found = measure.decay(t, 0.3e-6 + two_poles(t, height), T_PULSE)
    assert found["peak"]      == pytest.approx(abs(height) * peak, rel=0.002)
    assert found["peak_time"] == pytest.approx(T_PULSE + crest, abs=0.2e-9)
    assert found["decay"]     == pytest.approx(late / peak, rel=0.01)


def test_decay_of_exponential():
    t     = uneven_time(1e-6, 0.1e-9)
    since = np.clip(t - T_PULSE, 0, None)
    y     = np.where(t >= T_PULSE, 5.0 * np.exp(-since / TAU_SLOW), 0.0)

    found = measure.decay(t, y, T_PULSE)
    assert found["peak"]  == pytest.approx(5.0, rel=0.005)
    assert found["decay"] == pytest.approx(math.exp(-300e-9 / TAU_SLOW), rel=0.01)


def test_decay_of_damped_sine_matches_impulse():
    t = uneven_time(1e-6, 0.1e-9)
    y = damped_sine(t, F0, 8)
    assert measure.decay(t, y, T_PULSE)["decay"] == pytest.approx(
        measure.impulse_response(t, y, T_PULSE)["decay"], rel=1e-6)


def test_decay_skips_feedthrough():
    t    = uneven_time(1e-6, 0.1e-9)
    peak = two_poles_peak()[0]
    y    = two_poles(t) - bump(t, T_PULSE - 0.5e-9, 0.05 * peak)

    found = measure.decay(t, y, T_PULSE - 3e-9)
    assert found["peak"] == pytest.approx(peak, rel=0.002)


@pytest.mark.parametrize("bumps", [(0.2, 0.1), (0.1, 0.2)])
def test_decay_takes_largest_late_excursion(bumps):
    t    = uneven_time(1e-6, 0.1e-9)
    peak = two_poles_peak()[0]
    y    = (two_poles(t) + bump(t, T_PULSE + 325e-9, peak * bumps[0])
            - bump(t, T_PULSE + 375e-9, peak * bumps[1]))

    # the slow pole still adds to the positive bump and takes from the negative one
    base = {centre: two_poles(np.array([T_PULSE + centre]))[0] / peak for centre in (325e-9, 375e-9)}
    expected = max(bumps[0] + base[325e-9], bumps[1] - base[375e-9])
    assert measure.decay(t, y, T_PULSE)["decay"] == pytest.approx(expected, rel=0.005)


def test_decay_rejects_bad_input():
    t = uneven_time(1e-6, 0.1e-9)
    y = two_poles(t)

    with pytest.raises(ValueError, match="before the impulse"):
        measure.decay(t, y, t[0])
    with pytest.raises(ValueError, match="record ends"):
        measure.decay(t[t < 300e-9], y[t < 300e-9], T_PULSE)
    with pytest.raises(ValueError, match="no response"):
        measure.decay(t, np.zeros_like(t), T_PULSE)
    with pytest.raises(ValueError):
        measure.decay(t, np.where(t > 100e-9, np.nan, y), T_PULSE)
    with pytest.raises(ValueError):
        measure.decay(t[:2], y[:2], 0.5e-9)


# -----------------------------------------------------------------------------
# Integrated noise
# -----------------------------------------------------------------------------

NOISE_FREQ = np.logspace(5, 10, 51)


def test_white_noise():
    level   = 4e-24
    density = np.full_like(NOISE_FREQ, math.sqrt(level))

    found = measure.integrated_noise(NOISE_FREQ, density, 1e6, 200e6)
    assert found == pytest.approx(math.sqrt(level * (200e6 - 1e6)), rel=1e-9)


def test_flicker_noise():
    freq    = np.logspace(5, 10, 251)
    level   = 1e-12
    density = np.sqrt(level / freq)

    found = measure.integrated_noise(freq, density, 1.3e6, 170e6)
    assert found == pytest.approx(math.sqrt(level * math.log(170e6 / 1.3e6)), rel=1e-3)


def test_rising_noise_on_coarse_grid():
    freq    = np.logspace(5, 10, 11)
    level   = 1e-30
    density = np.sqrt(level * freq)

    found = measure.integrated_noise(freq, density, 1.3e6, 170e6)
    assert found == pytest.approx(math.sqrt(level * (170e6 ** 2 - 1.3e6 ** 2) / 2), rel=1e-9)


def test_noise_outside_band_is_left_out():
    freq    = np.union1d(NOISE_FREQ, [1e6, 200e6])
    density = np.where((freq < 1e6) | (freq > 200e6), 1e3, 1.0)

    found = measure.integrated_noise(freq, density, 1e6, 200e6)
    assert found == pytest.approx(math.sqrt(200e6 - 1e6), rel=1e-9)


def test_noise_rejects_bad_input():
    density = np.ones_like(NOISE_FREQ)

    with pytest.raises(ValueError, match="cover"):
        measure.integrated_noise(NOISE_FREQ, density, 1e4, 200e6)
    with pytest.raises(ValueError, match="cover"):
        measure.integrated_noise(NOISE_FREQ, density, 1e6, 2e10)
    with pytest.raises(ValueError):
        measure.integrated_noise(NOISE_FREQ, density, 200e6, 1e6)
    with pytest.raises(ValueError):
        measure.integrated_noise(NOISE_FREQ, np.where(NOISE_FREQ > 1e7, np.nan, density), 1e6, 200e6)
    with pytest.raises(ValueError):
        measure.integrated_noise(NOISE_FREQ, -density, 1e6, 200e6)
    with pytest.raises(ValueError):
        measure.integrated_noise(NOISE_FREQ[:1], density[:1], 1e6, 200e6)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("side", [1, -1])
def test_settle_of_exponential(side):
    tau = 100e-9
    t   = np.arange(0, 2e-6, 1e-9)
    y   = 1 - side * np.exp(-t / tau)

    found = measure.settle_time(t, y, 1.0, 0.01)
    assert found == pytest.approx(tau * math.log(100), abs=0.5e-9)


@pytest.mark.parametrize("side", [1, -1])
def test_settle_takes_last_exit(side):
    t = np.arange(7.0)
    y = 1 + side * np.array([-1.0, 0.01, -0.1, 0.03, -0.01, 0.0, 0.0])

    assert measure.settle_time(t, y, 1.0, 0.02) == pytest.approx(3.25, abs=1e-12)
    assert measure.settle_time(t, y, 1.0, 0.02, t_start=1.0) == pytest.approx(3.25, abs=1e-12)


def test_settle_inside_from_start():
    t = np.arange(7.0)
    y = np.array([0.0, 0.5, 0.99, 1.01, 1.0, 1.0, 1.0])

    assert measure.settle_time(t, y, 1.0, 0.02, t_start=2.5) == 2.5


def test_settle_rejects_bad_input():
    t = np.arange(7.0)
    y = np.array([0.0, 0.5, 0.9, 0.99, 1.0, 1.0, 1.05])

    with pytest.raises(ValueError, match="never settles"):
        measure.settle_time(t, y, 1.0, 0.02)
    with pytest.raises(ValueError):
        measure.settle_time(t, y, 1.0, 0)
    with pytest.raises(ValueError):
        measure.settle_time(t, y, 1.0, 0.1, t_start=7.0)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.where(t == 3, np.nan, y), 1.0, 0.1)
    with pytest.raises(ValueError):
        measure.settle_time(t[:1], y[:1], 1.0, 0.1)
