#!/usr/bin/env python3
# ==============================================================================
# plots.py                  datasheet figures from recorded bench runs
# ==============================================================================

import argparse
import io
import math
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from busq import measure, trim  # noqa: E402

OUT        = Path("build/plots")
FIGURES    = Path("doc/figures")
CAPTIONS   = "captions.txt"
RECORD     = "plots.cmd"
SIZE       = (6.0, 4.0)           # inches
DPI        = 100
MOST_BYTES = 100_000
PALETTE    = 128                  # colours

AC_BAND    = (10e6, 160e6)        # Hz
THD_LIMIT  = -35.0                # dBc
THD_AT     = 10e-6                # A peak at out
THD_MATCH  = 0.01                 # dB, file against the bench's figure
EXTRACTED  = "* busq_core, extracted by the project"
CODES      = 16
MID_CODE   = 8

SOURCE = ("The core (both integrators and the Q-setting pair) is simulated from its extraction, "
          "the merged netlist with every capacitor that Magic extracts. The bias block and the "
          "input stage are schematic, with junction areas and estimated wire loads.")


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Each run writes into its own folder under build/plots, so that a later make
# sim or sign-off run cannot replace the data behind a figure.
@dataclass(frozen=True)
class Run:
    name: str
    config: str
    bench: str
    corner: str
    at: str = ""

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner]
        if self.at:
            words += ["--at", self.at]
        return words + ["--samples", "0", "-j", "1", "--out", str(OUT / self.name)]

    def text(self):
        return shlex.join(self.command())

    def point(self):
        """The corner as signoff names it, with a set value written as a float (temp=85.0)."""
        if not self.at:
            return self.corner
        name, value = self.at.split("=")
        return f"{self.corner} {name}={float(value)}"

    def folder(self, root=ROOT):
        return Path(root) / OUT / self.name / "spec" / self.bench / safe(self.point())


def safe(point):
    """A run's folder name, as signoff makes it."""
    return re.sub(r"[^\w.+-]", "_", point)


CODES_RUN = Run("codes", "signoff/busq.toml", "codes", "typ")
TRIM_RUN  = Run("trim", "signoff/busq.toml", "trim", "typ")
NOISE_RUN = Run("noise", "signoff/busq.toml", "noise", "slow_cold", "temp=85")


def thd_run(peak):
    """THD run at a peak output in uA. The 10 uA point is the sign-off's own thd bench."""
    if peak == 10:
        return Run("thd_peak_10u", "signoff/busq.toml", "thd", "typ")
    return Run(f"thd_peak_{peak}u", "sweeps/records.toml", f"thd_peak_{peak}u", "typ")


THD_RUNS = [thd_run(peak) for peak in (2, 3, 5, 7, 10, 14, 20)]

RUNS = [CODES_RUN, TRIM_RUN, NOISE_RUN, *THD_RUNS]


def simulate(run, root=ROOT):
    """Run one bench with signoff sim and record its command and output."""
    record = Path(root) / OUT / run.name
    (record / RECORD).unlink(missing_ok=True)
    print(f"plots: {run.text()}", flush=True)
    try:
        done = subprocess.run(run.command(), cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"signoff did not start: {error}") from None
    output = done.stdout + done.stderr
    record.mkdir(parents=True, exist_ok=True)
    (record / "sim.out").write_text(output)
    for line in sim_outcome(output, run, done.returncode):
        print(f"plots: {run.name}: {line}, drawn all the same", flush=True)
    (record / RECORD).write_text(run.text() + "\n")


def sim_outcome(output, run, code):
    """Rows that the run missed. A fault of the bench, or any other exit, fails.

    signoff sim exits 1 on a missed row as well as on a failed bench. A missed
    row leaves good data (the noise row is open), so exit 1 passes only with a
    missed row and a bench line that holds figures.
    """
    lines = output.strip().splitlines()
    last = lines[-1] if lines else "no output"
    if code not in (0, 1):
        raise PlotError(f"{run.text()} exited with {code}: {last}")
    prefix = f"{run.bench} {run.point()}: "
    bench_lines = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    if len(bench_lines) != 1:
        raise PlotError(f"{run.text()}: {len(bench_lines)} lines of bench {run.bench} at {run.point()}, not one")
    if not re.match(r"[a-z_]\w*=", bench_lines[0]):
        raise PlotError(f"{run.text()}: the bench failed: {bench_lines[0]}")
    missed = [line for line in lines if re.match(r"row \S+, missed", line)]
    if code == 1 and not missed:
        raise PlotError(f"{run.text()} exited with 1, and no row was missed: {last}")
    return missed


def check_record(run, root=ROOT):
    """The run's folder must hold a finished run of exactly this command."""
    path = Path(root) / OUT / run.name / RECORD
    try:
        recorded = path.read_text().strip()
    except OSError:
        raise PlotError(f"{path} is missing, so {run.name} has no finished run; run make plots") from None
    if recorded != run.text():
        raise PlotError(f"{path}: made by '{recorded}', not by '{run.text()}'; run make plots")


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def wrdata(path, columns):
    try:
        return measure.read_wrdata(path, columns)
    except (OSError, ValueError) as error:
        raise PlotError(str(error)) from None


def read_ac(path):
    """Frequency and complex i(vout) of one AC file, with the AC Q."""
    data = wrdata(path, ["i(vout)"])
    if "frequency" not in data:
        raise PlotError(f"{path}: the scale is {next(iter(data))}, not frequency")
    freq, response = data["frequency"], data["i(vout)"]
    if not np.iscomplexobj(response):
        raise PlotError(f"{path}: i(vout) is not complex, so it is no AC response")
    if len(freq) < 3 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: the frequencies are not positive and rising")
    if np.any(response == 0):
        raise PlotError(f"{path}: i(vout) is zero at a point, so it has no gain in dB")
    try:
        q = measure.bandwidth_q(freq, response)
    except ValueError as error:
        raise PlotError(f"{path}: AC Q: {error}") from None
    return freq, response, q


def gain_db(response):
    return 20 * np.log10(np.abs(response))


def read_transient(path):
    """Time and i(vout) of one transient file."""
    data = wrdata(path, ["i(vout)"])
    if "time" not in data:
        raise PlotError(f"{path}: the scale is {next(iter(data))}, not time")
    time, current = data["time"], data["i(vout)"]
    if np.iscomplexobj(current):
        raise PlotError(f"{path}: i(vout) is complex, so it is no transient")
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time does not rise")
    return time, current


def read_noise(path):
    """Frequency and output noise density in A/sqrt(Hz), with its integral over the band."""
    data = wrdata(path, ["onoise_spectrum"])
    if "frequency" not in data:
        raise PlotError(f"{path}: the scale is {next(iter(data))}, not frequency")
    freq, density = data["frequency"], data["onoise_spectrum"]
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise PlotError(f"{path}: the density is not real and positive")
    try:
        rms = measure.integrated_noise(freq, density, *trim.NOISE_BAND)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    return freq, density, rms


def read_figures(path):
    """{name: value} of the lines "name = value" that a command bench printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(str(error)) from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("busq."):
            continue
        found = re.fullmatch(r"([a-z_]\w*) = (\S+)", line.strip())
        if not found:
            raise PlotError(f"{path}:{number}: not a line 'name = value': {line.strip()!r}")
        try:
            value = float(found[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {found[2]!r} is not a number") from None
        if found[1] in figures:
            raise PlotError(f"{path}:{number}: {found[1]} is printed twice")
        figures[found[1]] = value
    return figures


def figures_of(folder, names):
    """The bench figures that a plot needs, from the run's command.log."""
    figures = read_figures(Path(folder) / "command.log")
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{Path(folder) / 'command.log'}: no {', '.join(missing)}")
    return figures


def condition(path):
    """Process, supply, temperature and capacitor corner of a run's deck.

    signoff sets vdd again at the end of a deck, so a value may repeat, but
    only one value of each is taken.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(str(error)) from None
    patterns = {"process": r"^\.lib \S*cornerMOSlv\.lib mos_(\w+)\s*$",
                "cap":     r"^\.lib \S*cornerCAP\.lib cap_(\w+)\s*$",
                "temp":    r"^\.temp (\S+)\s*$",
                "vdd":     r"^\.param vdd\s*=\s*(\S+)\s*$"}
    found = {}
    for key, pattern in patterns.items():
        values = set(re.findall(pattern, text, re.M))
        if len(values) != 1:
            raise PlotError(f"{path}: {len(values)} values of the {key} ({', '.join(sorted(values))}), not one")
        found[key] = values.pop()
    try:
        temp, vdd = float(found["temp"]), float(found["vdd"])
    except ValueError:
        raise PlotError(f"{path}: temperature {found['temp']!r} or supply {found['vdd']!r} is not a number") from None
    return f"{found['process']}, {vdd:g} V, {temp:g} C, cap {found['cap']}"


def check_extracted(path):
    """The run must have simulated the core's extraction, as every caption says."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(str(error)) from None
    if EXTRACTED not in (line.strip() for line in lines):
        raise PlotError(f"{path}: busq_core is not the extracted netlist, so the caption would be wrong")


def impulse_points(names):
    """{(code_f, code_a): name} of a trim run's impulse files.

    A file impulse_f6a5_f6a6_f8a8_1.txt holds the second point of its deck,
    here f0 code 6 and A code 6.
    """
    points = {}
    for name in names:
        found = re.fullmatch(r"impulse_((?:f\d+a\d+_)+)(\d+)\.txt", name)
        if not found:
            continue
        deck = [(int(f), int(a)) for f, a in re.findall(r"f(\d+)a(\d+)_", found[1])]
        number = int(found[2])
        if number >= len(deck):
            raise PlotError(f"{name}: file {number} of a deck with {len(deck)} points")
        point = deck[number]
        if point in points:
            raise PlotError(f"{points[point]} and {name} both hold f0 code {point[0]}, A code {point[1]}")
        points[point] = name
    return points


def last_thd(names):
    """Name of the thd bench's last tone run, the one that it judged."""
    attempts = {}
    for name in names:
        found = re.fullmatch(r"thd_(\d+)_0\.txt", name)
        if found:
            attempts[int(found[1])] = name
    if not attempts:
        raise PlotError("no thd_N_0.txt tone run")
    if sorted(attempts) != list(range(len(attempts))):
        raise PlotError(f"tone runs {sorted(attempts)} are not numbered from 0 without gaps")
    return attempts[max(attempts)]


def binary(code):
    return f"{code:04b}"


# -----------------------------------------------------------------------------
# Figure data
# -----------------------------------------------------------------------------

def codes_data(folder, kind):
    """AC sweeps of the codes bench, kind "a" or "f", with each code's AC Q."""
    sweeps = [read_ac(Path(folder) / f"codes_{kind}_{code}") for code in range(CODES)]
    for freq, _, _ in sweeps:
        if freq[0] > AC_BAND[0] * 1.001 or freq[-1] < AC_BAND[1] * 0.999:
            raise PlotError(f"{folder}: a sweep runs {freq[0]:.4g} to {freq[-1]:.4g} Hz, not over the plot's band")
    return sweeps


def impulse_data(folder):
    """The chosen codes and the impulse traces at the chosen A code and one above."""
    folder = Path(folder)
    figures = figures_of(folder, ["code_f", "code_a", "q", "decay_above"])
    code_f, code_a = int(figures["code_f"]), int(figures["code_a"])
    points = impulse_points(path.name for path in folder.iterdir())
    traces = []
    for code in (code_a, code_a + 1):
        if (code_f, code) not in points:
            raise PlotError(f"{folder}: no impulse file at f0 code {code_f}, A code {code}")
        time, current = read_transient(folder / points[(code_f, code)])
        try:
            result = measure.impulse_response(time, current, trim.KICK_START)
        except ValueError as error:
            raise PlotError(f"{folder / points[(code_f, code)]}: {error}") from None
        traces.append((code, time, current, result))
    if not math.isclose(traces[0][3]["q"], figures["q"], rel_tol=1e-4):
        raise PlotError(f"{folder}: the impulse file gives Q {traces[0][3]['q']:.5g}, "
                        f"the bench printed {figures['q']:.5g}")
    return code_f, code_a, traces


def thd_point(folder):
    """Output peak, THD and codes of one thd run, checked against its printed figures."""
    folder = Path(folder)
    figures = figures_of(folder, ["thd_dbc", "out_peak_ua", "code_f", "code_a"])
    path = folder / last_thd(path.name for path in folder.iterdir())
    time, current = read_transient(path)
    try:
        peak = measure.tone_amplitude(time, current, trim.TONES[1], trim.SETTLE)
        thd = measure.thd_dbc(time, current, trim.TONES[1], trim.SETTLE, trim.HARMONICS)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if abs(thd - figures["thd_dbc"]) > THD_MATCH or not math.isclose(peak * 1e6, figures["out_peak_ua"], rel_tol=1e-4):
        raise PlotError(f"{path}: gives {peak * 1e6:.4g} uA and {thd:.2f} dBc, the bench printed "
                        f"{figures['out_peak_ua']:.4g} uA and {figures['thd_dbc']:.2f} dBc")
    return peak, thd, (int(figures["code_f"]), int(figures["code_a"]))


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def pyplot():
    # Imported here, because CI runs the reader tests without matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(plt, figure, path, caption):
    from PIL import Image, PngImagePlugin

    # Antialiased curves take thousands of colours, so the picture is cut to a
    # palette to stay under the size limit.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "Generated by tools/plots.py (make plots)")
    text.add_text("Description", caption)
    image.save(path, optimize=True, pnginfo=text)

    size = path.stat().st_size
    if size > MOST_BYTES:
        raise PlotError(f"{path} is {size} bytes, more than {MOST_BYTES}")


def code_colours(plt, figure, axes, label):
    from matplotlib.colors import BoundaryNorm
    from matplotlib.cm import ScalarMappable
    norm = BoundaryNorm(np.arange(CODES + 1) - 0.5, CODES)
    mappable = ScalarMappable(norm=norm, cmap=plt.get_cmap("viridis", CODES))
    bar = figure.colorbar(mappable, ax=axes, ticks=[0, 4, 8, 12, 15], pad=0.02)
    bar.ax.set_yticklabels([binary(code) for code in (0, 4, 8, 12, 15)])
    bar.set_label(label)
    return lambda code: mappable.to_rgba(code)


def draw_codes(plt, sweeps, label, path, caption):
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    colour = code_colours(plt, figure, axes, label)
    for code, (freq, response, q) in enumerate(sweeps):
        inside = (freq >= AC_BAND[0] * 0.999) & (freq <= AC_BAND[1] * 1.001)
        axes.semilogx(freq[inside] / 1e6, gain_db(response[inside]), color=colour(code),
                      linestyle="-" if q > 0 else "--")
    axes.set_xlim(AC_BAND[0] / 1e6, AC_BAND[1] / 1e6)
    axes.set_xticks([10, 20, 40, 80, 160], ["10", "20", "40", "80", "160"])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel(r"$|i_\mathrm{out}\,/\,i_\mathrm{in}|$ (dB)")
    save(plt, figure, path, caption)


def draw_impulse(plt, code_a, traces, path, caption):
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for code, time, current, result in traces:
        before = np.interp(trim.KICK_START, time, current)
        chosen = " (chosen)" if code == code_a else ""
        axes.plot(time * 1e9, (current - before) * 1e6,
                  label=f"A code {binary(code)}{chosen}, Q {result['q']:.1f}")
    axes.set_xlim(0, time[-1] * 1e9)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel(r"$i_\mathrm{out}$ change (µA)")
    axes.legend(loc="upper right")
    save(plt, figure, path, caption)


def draw_thd(plt, points, path, caption):
    from matplotlib import ticker
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    peaks = np.array([peak for peak, _ in points]) * 1e6
    levels = [level for _, level in points]
    axes.semilogx(peaks, levels, "o-", markersize=4, label="typ, after trim")
    axes.axhline(THD_LIMIT, color="tab:red", linestyle="--", label=f"limit, {THD_LIMIT:g} dBc at {THD_AT * 1e6:g} µA")
    axes.plot([THD_AT * 1e6], [THD_LIMIT], "v", color="tab:red", markersize=7)
    axes.axvline(THD_AT * 1e6, color="tab:red", linestyle=":", linewidth=0.8)
    axes.set_xlim(1.8, 22)
    axes.set_xticks([2, 3, 5, 7, 10, 14, 20], ["2", "3", "5", "7", "10", "14", "20"])
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.yaxis.set_major_locator(ticker.MultipleLocator(5))
    axes.set_xlabel("Output peak amplitude (µA)")
    axes.set_ylabel("THD (dBc)")
    axes.legend(loc="upper left")
    save(plt, figure, path, caption)


def draw_noise(plt, freq, density, rms, path, caption):
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    inside = (freq >= trim.NOISE_BAND[0]) & (freq <= trim.NOISE_BAND[1])
    axes.loglog(freq[inside] / 1e6, density[inside],
                label=f"{rms * 1e9:.0f} nA rms from 1 to 200 MHz")
    axes.set_xlim(trim.NOISE_BAND[0] / 1e6, trim.NOISE_BAND[1] / 1e6)
    axes.set_xticks([1, 10, 40, 100, 200], ["1", "10", "40", "100", "200"])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel(r"Output noise density (A/$\sqrt{\mathrm{Hz}}$)")
    axes.legend(loc="lower left")
    save(plt, figure, path, caption)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def unstable(sweeps):
    return [binary(code) for code, (_, _, q) in enumerate(sweeps) if q < 0]


def unstable_text(sweeps):
    codes = unstable(sweeps)
    if not codes:
        return "Every code has a positive AC Q, so the filter is stable at each."
    numbers = [int(code, 2) for code in codes]
    if len(codes) > 2 and numbers == list(range(numbers[0], numbers[-1] + 1)):
        listed = f"{codes[0]} to {codes[-1]}"
    else:
        listed = ", ".join(codes)
    return (f"Codes {listed} have a negative AC Q (poles in the right half plane), so the filter "
            "oscillates at these codes, and their curves are dashed.")


def figure_ac_a(plt, root, out):
    folder = CODES_RUN.folder(root)
    check_extracted(folder / "cells.spice")
    sweeps = codes_data(folder, "a")
    qs = [q for _, _, q in sweeps]
    caption = (f"Gain of the 16 A codes at f0 code {binary(MID_CODE)}, typ ({condition(folder / 'run.sp')}). "
               f"The AC Q is {qs[0]:.2f} at A code 0000 and {qs[MID_CODE]:.1f} at A code 1000. "
               f"{unstable_text(sweeps)} {SOURCE}")
    draw_codes(plt, sweeps, "A code", out / "ac_a_codes.png", caption)
    return caption, [CODES_RUN], f"typ ({condition(folder / 'run.sp')})"


def figure_ac_f(plt, root, out):
    folder = CODES_RUN.folder(root)
    check_extracted(folder / "cells.spice")
    sweeps = codes_data(folder, "f")
    peaks = [measure.peak_frequency(freq, response) / 1e6 for freq, response, _ in sweeps]
    caption = (f"Gain of the 16 f0 codes at A code {binary(MID_CODE)}, typ ({condition(folder / 'run.sp')}). "
               f"The peak moves from {peaks[0]:.1f} MHz at f0 code 0000 to {peaks[-1]:.1f} MHz at f0 code 1111. "
               f"{unstable_text(sweeps)} {SOURCE}")
    draw_codes(plt, sweeps, "f0 code", out / "ac_f_codes.png", caption)
    return caption, [CODES_RUN], f"typ ({condition(folder / 'run.sp')})"


def figure_impulse(plt, root, out):
    folder = TRIM_RUN.folder(root)
    check_extracted(folder / "cells.spice")
    code_f, code_a, traces = impulse_data(folder)
    before = np.interp(trim.KICK_START, traces[0][1], traces[0][2])
    caption = (f"Impulse response at f0 code {binary(code_f)}, chosen by the trim at typ "
               f"({condition(folder / 'header.spice')}), at the chosen A code {binary(code_a)} "
               f"and at A code {binary(code_a + 1)}. The kick is {trim.KICK_CHARGE * 1e15:g} fC, "
               f"a triangle {trim.KICK_WIDTH * 1e9:g} ns wide starting at {trim.KICK_START * 1e9:g} ns. "
               f"The output's DC before the kick ({before * 1e6:.2f} uA) is subtracted. "
               f"The decay from 300 to 400 ns is {traces[0][3]['decay']:.3f} and {traces[1][3]['decay']:.3f} "
               f"of the first peak. {SOURCE}")
    draw_impulse(plt, code_a, traces, out / "impulse.png", caption)
    return caption, [TRIM_RUN], f"typ ({condition(folder / 'header.spice')})"


def figure_thd(plt, root, out):
    points, codes, conditions = {}, set(), set()
    for run in THD_RUNS:
        folder = run.folder(root)
        check_extracted(folder / "cells.spice")
        peak, level, trimmed = thd_point(folder)
        points[run.name] = (peak, level)
        codes.add(trimmed)
        conditions.add(condition(folder / "header.spice"))
    if len(codes) != 1 or len(conditions) != 1:
        raise PlotError(f"the THD runs differ in trim codes (code_f, code_a) {sorted(codes)} "
                        f"or in condition {sorted(conditions)}")
    (code_f, code_a), = codes
    (corner,) = conditions
    at_limit = points[thd_run(round(THD_AT * 1e6)).name][1]
    caption = (f"THD of the output at 40 MHz against its peak amplitude, typ ({corner}), after trim to "
               f"f0 code {binary(code_f)} and A code {binary(code_a)}. Harmonics 2 to {trim.HARMONICS} "
               f"are summed. At {THD_AT * 1e6:g} uA, the amplitude of the limit, THD is {at_limit:.1f} dBc "
               f"against {THD_LIMIT:g} dBc. {SOURCE}")
    draw_thd(plt, sorted(points.values()), out / "thd_amplitude.png", caption)
    return caption, THD_RUNS, f"typ ({corner})"


def figure_noise(plt, root, out):
    folder = NOISE_RUN.folder(root)
    check_extracted(folder / "cells.spice")
    figures = figures_of(folder, ["out_na", "code_f", "code_a"])
    freq, density, rms = read_noise(folder / "noise_spectrum.txt")
    if not math.isclose(rms * 1e9, figures["out_na"], rel_tol=1e-4):
        raise PlotError(f"{folder}: the spectrum integrates to {rms * 1e9:.4g} nA, "
                        f"the bench printed {figures['out_na']:.4g} nA")
    caption = (f"Output noise density by .noise at the noise row's condition "
               f"({condition(folder / 'header.spice')}), after trim to f0 code "
               f"{binary(int(figures['code_f']))} and A code {binary(int(figures['code_a']))}. "
               f"It integrates to {rms * 1e9:.0f} nA over 1 to 200 MHz. {SOURCE}")
    draw_noise(plt, freq, density, rms, out / "noise_density.png", caption)
    return caption, [NOISE_RUN], f"{NOISE_RUN.point()} ({condition(folder / 'header.spice')})"


FIGURES_MADE = {
    "ac_a_codes.png":    figure_ac_a,
    "ac_f_codes.png":    figure_ac_f,
    "impulse.png":       figure_impulse,
    "thd_amplitude.png": figure_thd,
    "noise_density.png": figure_noise,
}


def captions_text(entries):
    lines = ["# Generated by tools/plots.py (make plots) from the runs named below.", ""]
    for name, (caption, runs, corner) in entries.items():
        lines += [name, f"  Corner:  {corner}"]
        lines += [f"  Run:     {run.text()}" for run in runs]
        lines += [f"  Caption: {caption}", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet figures from bench runs")
    parser.add_argument("--run", action="store_true", help="run every bench first, one after another")
    parser.add_argument("--out", type=Path, default=ROOT / FIGURES)
    options = parser.parse_args(arguments)

    try:
        if options.run:
            for run in RUNS:
                simulate(run)
        for run in RUNS:
            check_record(run)

        plt = pyplot()
        options.out.mkdir(parents=True, exist_ok=True)
        entries = {name: make(plt, ROOT, options.out) for name, make in FIGURES_MADE.items()}
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    (options.out / CAPTIONS).write_text(captions_text(entries))
    for name, (_, runs, corner) in entries.items():
        print(os.path.relpath(options.out / name))
        print(f"    corner  {corner}")
        for run in runs:
            print(f"    run     {run.text()}")
    print(f"captions in {os.path.relpath(options.out / CAPTIONS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
