# -----------------------------------------------------------------------------
# measure.py    Bench figures from ngspice wrdata output
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

POINTS_PER_PERIOD = 64            # resampling grid, per period of the fastest tone
MAX_GRID_POINTS   = 20_000_000
DECAY_START       = 300e-9        # s after the impulse
RING_START        = 400e-9        # s after the impulse
ENVELOPE_END      = 0.02          # of the first peak, ends the Q fit
NOISE_FLOOR       = 1e-3          # of the largest excursion, below it a sample counts as zero
FIRST_LOBE        = 0.1           # of the largest excursion, least first lobe
FLAT_ENVELOPE     = 1e-4          # fitted fall across the peaks, below it q is inf


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns the scale under its ngspice name ("time", "frequency") and every
    name in columns, matched without regard to case. A complex vector is
    written as two columns under the same name (real, then imaginary) and is
    returned as a complex array, so no vector may be listed twice in the
    wrdata command.
    """
    if isinstance(columns, str):
        raise TypeError("columns must be a list of vector names, not a string")

    path = Path(path)
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: line 1 is blank, not vector names")
    if _is_number(names[0]):
        raise ValueError(f"{path}: line 1 holds numbers, not vector names (set wr_vecnames)")

    fields = {}
    column = 0
    while column < len(names):
        name = names[column]
        width = 1
        while column + width < len(names) and names[column + width] == name:
            width += 1
        if (column == 0 and width > 1) or width > 2:
            raise ValueError(f"{path}: {name} is written {width} times side by side")
        if name.lower() in fields:
            if name.lower() == names[0].lower():
                raise ValueError(f"{path}: the scale {name} repeats (set wr_singlescale)")
            raise ValueError(f"{path}: {name} is written twice")
        fields[name.lower()] = (column, width)
        column += width

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if not cells:
            raise ValueError(f"{path}:{number}: blank line inside the data (more than one sweep)")
        if len(cells) != len(names):
            raise ValueError(f"{path}:{number}: {len(cells)} cells, the header names {len(names)}")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise ValueError(f"{path}:{number}: a cell is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header but no data")
    table = np.array(rows)

    # requested vectors
    missing = [name for name in columns if name.lower() not in fields]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)} (found {', '.join(dict.fromkeys(names))})")

    data = {names[0]: table[:, 0]}
    for name in columns:
        column, width = fields[name.lower()]
        if width == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
    return data


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _trace(t, y, minimum=2):
    t = np.asarray(t)
    y = np.asarray(y)
    if np.iscomplexobj(t) or np.iscomplexobj(y):
        raise ValueError("a transient trace must be real")
    t = t.astype(float)
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError(f"time and values differ in shape ({t.shape}, {y.shape})")
    if len(t) < minimum:
        raise ValueError(f"{len(t)} points, at least {minimum} are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    return t, y


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


# -----------------------------------------------------------------------------
# Peak interpolation
# -----------------------------------------------------------------------------

def _parabola_vertex(x, y):
    """Vertex of the parabola through three points, or None for a straight line."""
    slope_left = (y[1] - y[0]) / (x[1] - x[0])
    slope_right = (y[2] - y[1]) / (x[2] - x[1])
    curvature = (slope_right - slope_left) / (x[2] - x[0])
    if curvature == 0:
        return None
    vertex = (x[0] + x[1]) / 2 - slope_left / (2 * curvature)
    value = y[0] + slope_left * (vertex - x[0]) + curvature * (vertex - x[0]) * (vertex - x[1])
    return vertex, value


def _largest(t, x, indices, t_from=-math.inf, t_to=math.inf):
    """Time and size of the largest |x| over the samples at indices.

    A sample that is a local extremum of |x| is replaced by the vertex of the
    parabola through it and its neighbours, because transient samples seldom
    fall on the crest.
    """
    sizes = np.abs(x[indices])
    best = int(np.argmax(sizes))
    time, size = t[indices[best]], sizes[best]

    inner = indices[(indices > 0) & (indices < len(x) - 1)]
    crest = ((np.abs(x[inner]) >= np.abs(x[inner - 1])) & (np.abs(x[inner]) >= np.abs(x[inner + 1]))
             & (x[inner - 1] * x[inner] > 0) & (x[inner + 1] * x[inner] > 0))
    for i in inner[crest]:
        vertex = _parabola_vertex(t[i - 1:i + 2], x[i - 1:i + 2])
        if vertex and t_from <= vertex[0] <= t_to and abs(vertex[1]) > size:
            time, size = vertex[0], abs(vertex[1])
    return time, size


def _largest_in_window(t, x, t_from, t_to):
    """Largest |x| from t_from to t_to, with x interpolated at both ends."""
    size = max(abs(np.interp(t_from, t, x)), abs(np.interp(t_to, t, x)))
    inside = np.flatnonzero((t > t_from) & (t < t_to))
    if len(inside):
        size = max(size, _largest(t, x, inside, t_from, t_to)[1])
    return size


# -----------------------------------------------------------------------------
# AC sweep
# -----------------------------------------------------------------------------

def peak_frequency(freq, magnitude):
    """Peak of a band-pass response from the largest swept point and its neighbours.

    magnitude is the linear magnitude or the complex response. For a second
    order band-pass, f**2 / |H|**2 is a quadratic in f**2 whose constant over
    its square term is f0**4, whatever the gain. The three points fix that
    quadratic, so f0 is exact for such a response on any grid, where a
    parabola in dB is off by 1% at 20 points a decade and Q = 8.
    """
    freq = np.asarray(freq)
    magnitude = np.asarray(magnitude)
    if np.iscomplexobj(freq):
        raise ValueError("frequency must be real")
    if np.iscomplexobj(magnitude):
        magnitude = np.abs(magnitude)
    freq = freq.astype(float)
    magnitude = magnitude.astype(float)

    if freq.ndim != 1 or freq.shape != magnitude.shape:
        raise ValueError(f"frequency and magnitude differ in shape ({freq.shape}, {magnitude.shape})")
    if len(freq) < 5:
        raise ValueError(f"{len(freq)} points, at least 5 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise ValueError("sweep holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increase strictly")
    if np.any(magnitude <= 0):
        raise ValueError("magnitude must be positive")

    top = int(np.argmax(magnitude))
    if top == 0 or top == len(magnitude) - 1:
        raise ValueError(f"maximum at {freq[top]:.6g} Hz, the edge of the sweep, so the peak is not inside")

    # resonance through three points
    square = (freq[top - 1:top + 2] / freq[top]) ** 2
    quartic, _, constant = np.polyfit(square, square / magnitude[top - 1:top + 2] ** 2, 2)
    if quartic <= 0 or constant <= 0:
        raise ValueError(f"the points around {freq[top]:.6g} Hz do not form a resonance")
    return float(freq[top] * (constant / quartic) ** 0.25)


def bandwidth_q(freq, response):
    """Q of a band-pass as its peak over its -3 dB width, crossings on log frequency.

    A pole pair in the right half plane turns the phase upward through the
    peak, and its Q is returned negative, so that a code beyond oscillation
    never looks like one near the target.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if not np.iscomplexobj(response):
        raise ValueError("the AC response must be complex, its phase marks an unstable pair")
    magnitude = np.abs(response)
    peak = peak_frequency(freq, magnitude)

    top = int(np.argmax(magnitude))
    edge = magnitude[top] / math.sqrt(2)
    below = np.flatnonzero(magnitude[:top] < edge)
    above = np.flatnonzero(magnitude[top:] < edge)
    if not len(below) or not len(above):
        raise ValueError("the AC sweep does not reach 3 dB below the peak on both sides")

    def crossing(first, second):
        fraction = (magnitude[first] - edge) / (magnitude[first] - magnitude[second])
        return freq[first] * (freq[second] / freq[first]) ** fraction

    low = crossing(below[-1] + 1, below[-1])
    high = crossing(top + above[0] - 1, top + above[0])
    phase = np.unwrap(np.angle(response[top - 1:top + 2]))
    sign = -1 if phase[2] > phase[0] else 1
    return sign * peak / (high - low)


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

def _whole_hertz(frequency):
    whole = int(round(float(frequency)))
    if whole < 1 or abs(frequency - whole) > max(1e-6, 1e-12 * frequency):
        raise ValueError(f"tone {frequency!r} Hz is not a whole number of hertz, so no common window exists")
    return whole


def _common_frequency(frequencies):
    """Greatest common divisor of tones given in whole hertz."""
    return float(math.gcd(*[_whole_hertz(frequency) for frequency in frequencies]))


def _tone_amplitudes(t, y, frequencies, base, t_start):
    """Peak amplitudes of tones that are all whole multiples of base.

    The window is the largest whole number of periods of base after t_start,
    so every tone completes whole periods in it and the projections do not
    leak into each other.
    """
    t, y = _trace(t, y)
    frequencies = [_positive(frequency, "tone frequency") for frequency in frequencies]
    base = _positive(base, "window frequency")
    t_start = _finite(t_start, "t_start")

    multiples = [frequency / base for frequency in frequencies]
    for frequency, multiple in zip(frequencies, multiples):
        if abs(multiple - round(multiple)) > 1e-9 * multiple:
            raise ValueError(f"tone {frequency} Hz is not a whole multiple of {base} Hz")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start {t_start} is outside the record ({t[0]} to {t[-1]} s)")

    # window
    periods = math.floor((t[-1] - t_start) * base + 1e-9)
    if periods < 1:
        raise ValueError(f"no whole period of {base} Hz after t_start")
    points = POINTS_PER_PERIOD * round(max(multiples)) * periods
    if points > MAX_GRID_POINTS:
        raise ValueError(f"{points} grid points, the tones are too far apart for the record")

    # uniform resampling
    duration = periods / base
    offset = np.arange(points) * (duration / points)
    first = max(int(np.searchsorted(t, t_start, side="right")) - 2, 0)
    samples = CubicSpline(t[first:], y[first:])(t_start + offset)

    # projection on cos and sin
    amplitudes = []
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * offset
        in_phase = 2 * np.mean(samples * np.cos(phase))
        quadrature = 2 * np.mean(samples * np.sin(phase))
        amplitudes.append(float(np.hypot(in_phase, quadrature)))
    return amplitudes


def tone_amplitude(t, y, f, t_start):
    """Peak amplitude of the tone at f over whole periods after t_start."""
    return _tone_amplitudes(t, y, [f], f, t_start)[0]


def rejection_db(t, y, f_pass, f_stops, t_start):
    """Pass tone over the largest stop tone, in dB.

    Every tone must be a whole number of hertz. The window is whole periods of
    their greatest common divisor (20 MHz for 20, 40 and 80 MHz), so the
    record must hold at least one period of it after t_start.
    """
    f_stops = list(f_stops)
    if not f_stops:
        raise ValueError("no stop tone given")
    tones = [f_pass] + f_stops
    if len(set(tones)) != len(tones):
        raise ValueError(f"a tone is given twice in {tones}")

    base = _common_frequency(tones)
    pass_amplitude, *stop_amplitudes = _tone_amplitudes(t, y, tones, base, t_start)

    # worst stop tone
    worst = max(stop_amplitudes)
    if pass_amplitude == 0 or worst == 0:
        raise ValueError("a tone amplitude is exactly zero")
    return 20 * math.log10(pass_amplitude / worst)


def harmonic_amplitudes(t, y, f0, t_start, harmonics=5):
    """Peak amplitudes of f0, 2*f0 ... harmonics*f0 over whole periods of f0."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be a whole number of at least 2, got {harmonics}")
    f0 = _positive(f0, "f0")
    orders = range(1, int(harmonics) + 1)
    return _tone_amplitudes(t, y, [order * f0 for order in orders], f0, t_start)


def thd_dbc(t, y, f0, t_start, harmonics=5):
    """Power of harmonics 2 to harmonics over the fundamental, in dBc."""
    fundamental, *overtones = harmonic_amplitudes(t, y, f0, t_start, harmonics)
    distortion = sum(amplitude ** 2 for amplitude in overtones)
    if fundamental == 0 or distortion == 0:
        raise ValueError("fundamental or harmonic power is exactly zero")
    return 10 * math.log10(distortion / fundamental ** 2)


# -----------------------------------------------------------------------------
# Impulse response
# -----------------------------------------------------------------------------

def _time_mean(t, y):
    if len(t) == 1:
        return y[0]
    return np.trapezoid(y, t) / (t[-1] - t[0])


def _lobes(t, x, start, floor):
    """Crest and closing zero crossing of every complete lobe from start.

    Samples up to the first one above floor are skipped, so numerical noise
    at the start of the response is not taken for a lobe.
    """
    loud = np.flatnonzero(np.abs(x[start:]) > floor)
    if not len(loud):
        return []
    first = start + loud[0]

    positive = x[first:] >= 0
    changes = first + np.flatnonzero(positive[1:] != positive[:-1])

    lobes = []
    opening = first
    for closing in changes:
        crest_time, crest = _largest(t, x, np.arange(opening, closing + 1))
        crossing = t[closing] - x[closing] * (t[closing + 1] - t[closing]) / (x[closing + 1] - x[closing])
        lobes.append((crest_time, crest, crossing))
        opening = closing + 1
    return lobes


def impulse_response(t, y, t_impulse):
    """Ringing frequency, Q, first peak, late ringing and decay of an impulse response.

    The DC level is the mean of y before t_impulse. Q comes from a least
    squares fit of log(crest) against time over the lobes from the first until
    the crest falls below 2% of the first or the record ends. An envelope that
    does not fall gives q = inf, so an oscillating filter can be reported.
    ring_pct and decay are both taken over the crest of the first lobe.
    """
    t, y = _trace(t, y, minimum=3)
    t_impulse = _finite(t_impulse, "t_impulse")

    before = t < t_impulse
    if not np.any(before):
        raise ValueError("no samples before the impulse to set the DC level")
    if t[-1] < t_impulse + RING_START:
        raise ValueError(f"record ends {t[-1] - t_impulse:.4g} s after the impulse, "
                         f"before {RING_START:.4g} s")
    x = y - _time_mean(t[before], y[before])
    start = int(np.flatnonzero(~before)[0])

    # lobes
    largest = _largest_in_window(t, x, t_impulse, t[-1])
    if largest == 0:
        raise ValueError("no response after the impulse")
    lobes = _lobes(t, x, start, NOISE_FLOOR * largest)

    # A sharp kick leaves a small feedthrough lobe ahead of the ringing.
    while lobes and lobes[0][1] < FIRST_LOBE * largest:
        lobes.pop(0)
    if not lobes:
        raise ValueError("no complete lobe after the impulse")
    first_peak = lobes[0][1]

    # lobes above 2% of the first
    used = []
    for lobe in lobes:
        if lobe[1] < ENVELOPE_END * first_peak:
            break
        used.append(lobe)
    if len(used) < 3:
        raise ValueError(f"{len(used)} peaks above {ENVELOPE_END:.0%} of the first, at least 3 are needed")
    crest_times = np.array([lobe[0] for lobe in used])
    crests = np.array([lobe[1] for lobe in used])
    crossings = np.array([lobe[2] for lobe in used])

    # ringing frequency over whole periods
    periods = (len(crossings) - 1) // 2
    f_ring = periods / (crossings[2 * periods] - crossings[0])

    # Q from the envelope
    slope = np.polyfit(crest_times - crest_times[0], np.log(crests), 1)[0]
    alpha = -slope
    if alpha * (crest_times[-1] - crest_times[0]) <= FLAT_ENVELOPE:
        q = math.inf
    else:
        omega_d = 2 * math.pi * f_ring
        omega_0 = math.sqrt(omega_d ** 2 + alpha ** 2)
        q = omega_0 / (2 * alpha)

    # late ringing
    ring = _largest_in_window(t, x, t_impulse + RING_START, t[-1])
    late = _largest_in_window(t, x, t_impulse + DECAY_START, t_impulse + RING_START)

    return {
        "f_ring_hz": float(f_ring),
        "q":         float(q),
        "peak":      float(first_peak),
        "ring_pct":  float(100 * ring / first_peak),
        "decay":     float(late / first_peak),
        "largest":   float(largest),
    }


def decay(t, y, t_impulse):
    """First peak and late excursion of a response that need not ring.

    The DC level is the mean of y before t_impulse. The first peak is the
    crest of the first rise that reaches FIRST_LOBE of the largest excursion,
    so a small feedthrough ahead of it is passed over. decay is the largest
    excursion from DECAY_START to RING_START after the impulse over that peak,
    the same window as impulse_response takes.
    """
    t, y = _trace(t, y, minimum=3)
    t_impulse = _finite(t_impulse, "t_impulse")

    before = t < t_impulse
    if not np.any(before):
        raise ValueError("no samples before the impulse to set the DC level")
    if t[-1] < t_impulse + RING_START:
        raise ValueError(f"record ends {t[-1] - t_impulse:.4g} s after the impulse, "
                         f"before {RING_START:.4g} s")
    x = y - _time_mean(t[before], y[before])
    start = int(np.flatnonzero(~before)[0])

    largest = _largest_in_window(t, x, t_impulse, t[-1])
    if largest == 0:
        raise ValueError("no response after the impulse")

    # first crest above FIRST_LOBE of the largest
    first = start + int(np.flatnonzero(np.abs(x[start:]) >= FIRST_LOBE * largest)[0])
    crest = first
    while (crest + 1 < len(x) and x[crest + 1] * x[first] > 0
           and abs(x[crest + 1]) >= abs(x[crest])):
        crest += 1
    low = max(first - 1, start)
    peak_time, peak = _largest(t, x, np.arange(low, min(crest + 2, len(x))), t[low], t[-1])

    late = _largest_in_window(t, x, t_impulse + DECAY_START, t_impulse + RING_START)
    return {"peak": float(peak), "peak_time": float(peak_time), "decay": float(late / peak)}


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def _density_at(frequency, freq, density):
    """Density at frequency, interpolated on log-log axes between neighbours."""
    upper = int(np.searchsorted(freq, frequency))
    if freq[upper] == frequency:
        return density[upper]
    lower = upper - 1
    if density[lower] == 0 or density[upper] == 0:
        return np.interp(frequency, freq[lower:upper + 1], density[lower:upper + 1])
    fraction = math.log(frequency / freq[lower]) / math.log(freq[upper] / freq[lower])
    return density[lower] * (density[upper] / density[lower]) ** fraction


def integrated_noise(freq, density, f_low, f_high):
    """RMS value of a noise density (units/sqrt(Hz)) from f_low to f_high.

    The integral of density**2 is taken by the trapezoid rule on the swept
    points, with the ends interpolated on log-log axes.
    """
    freq = np.asarray(freq)
    density = np.asarray(density)
    if np.iscomplexobj(freq) or np.iscomplexobj(density):
        raise ValueError("frequency and density must be real")
    freq = freq.astype(float)
    density = density.astype(float)
    f_low = _positive(f_low, "f_low")
    f_high = _positive(f_high, "f_high")

    if freq.ndim != 1 or freq.shape != density.shape:
        raise ValueError(f"frequency and density differ in shape ({freq.shape}, {density.shape})")
    if len(freq) < 2:
        raise ValueError(f"{len(freq)} points, at least 2 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("sweep holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increase strictly")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    if f_low >= f_high:
        raise ValueError(f"f_low {f_low} is not below f_high {f_high}")

    # Band ends that differ from a swept point only by rounding are moved onto it.
    tolerance = 1e-9
    if f_low < freq[0] * (1 - tolerance) or f_high > freq[-1] * (1 + tolerance):
        raise ValueError(f"sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover "
                         f"{f_low:.6g} to {f_high:.6g} Hz")
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate(([f_low], freq[inside], [f_high]))
    band_density = np.concatenate(([_density_at(f_low, freq, density)],
                                   density[inside],
                                   [_density_at(f_high, freq, density)]))
    return float(math.sqrt(np.trapezoid(band_density ** 2, band)))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def settle_time(t, y, final, tolerance, t_start=0):
    """First time after t_start from which |y - final| stays within tolerance.

    The last exit from the band sets the time, whatever came before it. The
    crossing is interpolated linearly between samples.
    """
    t, y = _trace(t, y)
    final = _finite(final, "final")
    tolerance = _positive(tolerance, "tolerance")
    t_start = _finite(t_start, "t_start")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start {t_start} is outside the record ({t[0]} to {t[-1]} s)")

    later = t > t_start
    times = np.concatenate(([t_start], t[later]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[later]))
    error = np.abs(values - final)
    if error[-1] > tolerance:
        raise ValueError(f"never settles, {error[-1]:.4g} from final at the end of the record "
                         f"(tolerance {tolerance:.4g})")

    # last sample outside the band
    outside = np.flatnonzero(error > tolerance)
    if not len(outside):
        return float(t_start)
    last = outside[-1]

    edge = final + tolerance if values[last] > final else final - tolerance
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))
