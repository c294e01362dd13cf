# -----------------------------------------------------------------------------
# test_plots.py    Readers of the datasheet plot script
# -----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "plots"
sys.path.insert(0, str(REPO))

from tools import plots  # noqa: E402
from tools.plots import PlotError, Run  # noqa: E402


# -----------------------------------------------------------------------------
# AC files
# -----------------------------------------------------------------------------
# ac_peak.txt is 0.5 (s w0/Q) / (s^2 + s w0/Q + w0^2) with f0 = 40 MHz and
# Q = 8, at 61 points from 20 to 80 MHz, so 40 MHz is the middle point.

def test_ac_peak_gain_and_q():
    freq, response, q = plots.read_ac(CASES / "ac_peak.txt")
    gain = plots.gain_db(response)
    top = int(np.argmax(gain))
    assert len(freq) == 61
    assert freq[top] == pytest.approx(40e6, rel=1e-6)
    assert gain[top] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert q == pytest.approx(8.0, rel=0.02)


def test_ac_peak_case_follows_its_formula():
    freq, response, _ = plots.read_ac(CASES / "ac_peak.txt")
    s, w0, q = 2j * np.pi * freq, 2 * np.pi * 40e6, 8.0
    assert response == pytest.approx(0.5 * (s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2), rel=1e-9)


def test_ac_peak_skirts_fall_on_both_sides():
    _, response, _ = plots.read_ac(CASES / "ac_peak.txt")
    gain = plots.gain_db(response)
    assert gain[0] < gain[30] - 20 and gain[-1] < gain[30] - 20


@pytest.mark.parametrize("case, message", [
    ("ac_garbled.txt", "not a number"),
    ("ac_missing.txt", "No such file"),
    ("noise_flat.txt", "i\\(vout\\)"),
])
def test_ac_refuses_bad_files(case, message):
    with pytest.raises(PlotError, match=message):
        plots.read_ac(CASES / case)


def test_ac_refuses_a_transient(tmp_path):
    with pytest.raises(PlotError, match="not frequency"):
        plots.read_ac(thd_folder(tmp_path) / "thd_0_0.txt")


def test_unstable_codes_both_orders():
    sweeps = [(None, None, q) for q in (3.0, 8.0, -40.0, -8.0)]
    assert plots.unstable(sweeps) == ["0010", "0011"]
    assert plots.unstable(sweeps[::-1]) == ["0000", "0001"]


def test_unstable_codes_in_the_caption():
    qs = [3.0, 8.0, -40.0, -20.0, -8.0]
    assert "Codes 0010 to 0100 have a negative AC Q" in plots.unstable_text([(None, None, q) for q in qs])
    qs = [3.0, -8.0, 9.0, -8.0]
    assert "Codes 0001, 0011 have" in plots.unstable_text([(None, None, q) for q in qs])
    assert "positive AC Q" in plots.unstable_text([(None, None, 8.0)] * 3)


# -----------------------------------------------------------------------------
# Noise spectrum
# -----------------------------------------------------------------------------

def test_flat_noise_integrates_over_the_band():
    freq, density, rms = plots.read_noise(CASES / "noise_flat.txt")
    assert freq[0] == 1e6 and freq[-1] == 200e6
    assert np.all(density == 1e-10)
    assert rms == pytest.approx(1e-10 * math.sqrt(199e6), rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("noise_negative.txt", "positive"),
    ("noise_missing.txt", "No such file"),
    ("ac_garbled.txt", "not a number"),
    ("ac_peak.txt", "onoise_spectrum"),
])
def test_noise_refuses_bad_files(case, message):
    with pytest.raises(PlotError, match=message):
        plots.read_noise(CASES / case)


# -----------------------------------------------------------------------------
# Transients and THD
# -----------------------------------------------------------------------------
# The tone run is written here, -2 uA + 10 uA at 40 MHz + 0.1 uA at 80 MHz
# from 390 to 510 ns, so the output peak is 10 uA and THD is -40 dBc.
# thd_run/command.log holds what the bench printed for it.

def thd_folder(tmp_path, second=0.1e-6):
    folder = tmp_path / "thd_run"
    shutil.copytree(CASES / "thd_run", folder)
    time = np.arange(390e-9, 510e-9 + 1e-13, 0.125e-9)
    current = -2e-6 + 10e-6 * np.sin(2 * np.pi * 40e6 * time) + second * np.sin(2 * np.pi * 80e6 * time + 0.3)
    rows = [" time              i(vout)"] + [f" {t: .10e}  {i: .10e}" for t, i in zip(time, current)]
    (folder / "thd_0_0.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_thd_point(tmp_path):
    peak, thd, codes = plots.thd_point(thd_folder(tmp_path))
    assert peak == pytest.approx(10e-6, rel=1e-4)
    assert thd == pytest.approx(-40.0, abs=0.01)
    assert codes == (6, 5)


def test_thd_point_catches_a_doubled_harmonic(tmp_path):
    with pytest.raises(PlotError, match="-33.98 dBc, the bench printed"):
        plots.thd_point(thd_folder(tmp_path, second=0.2e-6))


@pytest.mark.parametrize("line", ["thd_dbc = -34", "out_peak_ua = 20", "out_peak_ua = 5"])
def test_thd_point_must_match_the_bench(tmp_path, line):
    folder = thd_folder(tmp_path)
    log = folder / "command.log"
    name = line.split()[0]
    log.write_text("\n".join(line if text.startswith(name + " ") else text
                             for text in log.read_text().splitlines()) + "\n")
    with pytest.raises(PlotError, match="the bench printed"):
        plots.thd_point(folder)


def test_thd_point_needs_its_tone_run(tmp_path):
    shutil.copy(CASES / "thd_run" / "command.log", tmp_path / "command.log")
    with pytest.raises(PlotError, match="no thd_N_0.txt"):
        plots.thd_point(tmp_path)


def test_last_thd_attempt():
    assert plots.last_thd(["thd_0_0.txt", "thd_0.sp", "command.log"]) == "thd_0_0.txt"
    assert plots.last_thd(["thd_1_0.txt", "thd_0_0.txt"]) == "thd_1_0.txt"
    assert plots.last_thd(["thd_0_0.txt", "thd_1_0.txt"]) == "thd_1_0.txt"
    with pytest.raises(PlotError, match="gaps"):
        plots.last_thd(["thd_0_0.txt", "thd_2_0.txt"])


def test_transient_refuses_garbled_and_missing_files():
    with pytest.raises(PlotError, match="not a number"):
        plots.read_transient(CASES / "ac_garbled.txt")
    with pytest.raises(PlotError, match="No such file"):
        plots.read_transient(CASES / "impulse_missing.txt")


def test_transient_refuses_an_ac_file():
    with pytest.raises(PlotError, match="not time"):
        plots.read_transient(CASES / "ac_peak.txt")


# -----------------------------------------------------------------------------
# Impulse files
# -----------------------------------------------------------------------------

def test_impulse_points_follow_the_deck_order():
    names = ["impulse_f6a5_f6a6_f8a8_0.txt", "impulse_f6a5_f6a6_f8a8_2.txt", "impulse_f6a5_f6a6_f8a8_1.txt",
             "impulse_f6a5_f6a6_f8a8.sp", "impulse_f6a4_0.txt", "ac_a_f6_a5.txt"]
    assert plots.impulse_points(names) == {
        (6, 5): "impulse_f6a5_f6a6_f8a8_0.txt",
        (6, 6): "impulse_f6a5_f6a6_f8a8_1.txt",
        (8, 8): "impulse_f6a5_f6a6_f8a8_2.txt",
        (6, 4): "impulse_f6a4_0.txt",
    }
    assert plots.impulse_points(["impulse_f13a12_f13a13_1.txt"]) == {(13, 13): "impulse_f13a12_f13a13_1.txt"}


def test_impulse_points_refuse_doubles_and_strays():
    with pytest.raises(PlotError, match="both hold"):
        plots.impulse_points(["impulse_f6a5_f6a6_0.txt", "impulse_f6a5_0.txt"])
    with pytest.raises(PlotError, match="of a deck with 2 points"):
        plots.impulse_points(["impulse_f6a5_f6a6_2.txt"])


# -----------------------------------------------------------------------------
# Bench figures, conditions and netlists
# -----------------------------------------------------------------------------

def test_bench_figures():
    figures = plots.read_figures(CASES / "trim_command.log")
    assert figures["q"] == 7.8148 and figures["code_a"] == 5 and figures["q_raw"] == math.inf
    assert len(figures) == 5


@pytest.mark.parametrize("case, message", [("garbled_command.log", "not a number"),
                                           ("missing_command.log", "No such file")])
def test_bench_figures_refuse_bad_logs(case, message):
    with pytest.raises(PlotError, match=message):
        plots.read_figures(CASES / case)


def test_figures_of_names_the_missing_figure():
    assert plots.figures_of(CASES / "thd_run", ["code_f", "thd_dbc"])["thd_dbc"] == -40
    with pytest.raises(PlotError, match="no q, decay_above"):
        plots.figures_of(CASES / "thd_run", ["code_f", "q", "decay_above"])


def test_condition():
    assert plots.condition(CASES / "header_slow_hot.spice") == "ss, 1.08 V, 85 C, cap wcs"


def test_condition_refuses_two_temperatures():
    with pytest.raises(PlotError, match="2 values of the temp"):
        plots.condition(CASES / "header_two_temps.spice")


def test_condition_takes_a_repeated_supply(tmp_path):
    deck = tmp_path / "run.sp"
    header = (CASES / "header_slow_hot.spice").read_text()
    deck.write_text(header + ".end\n.param vdd=1.08\n")
    assert plots.condition(deck) == "ss, 1.08 V, 85 C, cap wcs"
    deck.write_text(header + ".end\n.param vdd=1.2\n")
    with pytest.raises(PlotError, match="2 values of the vdd"):
        plots.condition(deck)
    deck.write_text(header.replace(".temp 85\n", ""))
    with pytest.raises(PlotError, match="0 values of the temp"):
        plots.condition(deck)


def test_extracted_core():
    plots.check_extracted(CASES / "cells_extracted.spice")
    with pytest.raises(PlotError, match="not the extracted"):
        plots.check_extracted(CASES / "cells_schematic.spice")
    with pytest.raises(PlotError, match="No such file"):
        plots.check_extracted(CASES / "cells_missing.spice")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

NOISE = Run("noise", "signoff/busq.toml", "noise", "slow_cold", "temp=85")


def test_run_command_and_folder():
    assert NOISE.text() == ("signoff sim signoff/busq.toml noise --corner slow_cold --at temp=85 "
                            "--samples 0 -j 1 --out build/plots/noise")
    assert NOISE.folder("/r") == Path("/r/build/plots/noise/spec/noise/slow_cold_temp_85.0")
    assert plots.CODES_RUN.folder("/r") == Path("/r/build/plots/codes/spec/codes/typ")


def test_record_must_match_the_command(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.check_record(NOISE, tmp_path)
    record = tmp_path / "build" / "plots" / "noise"
    record.mkdir(parents=True)
    (record / "plots.cmd").write_text(NOISE.text().replace("temp=85", "temp=27") + "\n")
    with pytest.raises(PlotError, match="made by"):
        plots.check_record(NOISE, tmp_path)
    (record / "plots.cmd").write_text(NOISE.text() + "\n")
    plots.check_record(NOISE, tmp_path)


NOISE_OUT = """noise slow_cold temp=85.0: out_na=966.3, code_f=13, code_a=12
row noise, missed on the schematic: 966.305 nA (at most 200) at slow_cold temp=85.0
Not a sign-off. Schematic of busq_bias, busq_input; runs in build/plots/noise/spec
"""


def test_sim_outcome_lists_missed_rows():
    assert plots.sim_outcome(NOISE_OUT, NOISE, 1) == [NOISE_OUT.splitlines()[1]]
    clean = NOISE_OUT.replace("missed", "met")
    assert plots.sim_outcome(clean, NOISE, 0) == []


@pytest.mark.parametrize("output, code, message", [
    (NOISE_OUT.replace("missed", "met"), 1, "no row was missed"),
    (NOISE_OUT.replace("out_na=966.3, code_f=13, code_a=12", "the command of bench noise exited with 1"), 1,
     "the bench failed"),
    (NOISE_OUT.replace("noise slow_cold temp=85.0:", "noise slow_cold:"), 1, "0 lines"),
    (NOISE_OUT, 2, "exited with 2"),
    ("", 1, "0 lines"),
])
def test_sim_outcome_refuses_failed_runs(output, code, message):
    with pytest.raises(PlotError, match=message):
        plots.sim_outcome(output, NOISE, code)
