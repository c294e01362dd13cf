# -----------------------------------------------------------------------------
# test_trim_held.py    Held trim and driver coupling of the trim benches
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from busq import trim  # noqa: E402
from busq.trim import TrimError  # noqa: E402


OWN   = {"vdd": 1.2, "temp": 27.0}
FOUND = {"code_f": 7, "code_a": 5, "f0_mhz": 40.4, "q": 7.9}


# -----------------------------------------------------------------------------
# Synthetic records
# -----------------------------------------------------------------------------

def bandpass(freq, f0, q):
    """Band-pass response; a negative q puts the pair in the right half plane."""
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return (s * w0 / abs(q)) / (s ** 2 + s * w0 / q + w0 ** 2)


def ringing(time, f0, q, size=1e-6, limit=None):
    """Output after a kick at KICK_START; limit caps a growing ring."""
    w0 = 2 * np.pi * f0
    alpha = w0 / (2 * q)
    omega = w0 * math.sqrt(1 - 1 / (4 * q * q))
    since = np.clip(time - trim.KICK_START, 0, None)
    envelope = size * np.exp(-alpha * since)
    if limit is not None:
        envelope = envelope / (1 + envelope / limit)
    return 2e-6 + envelope * np.sin(omega * since)


def write(path, scale, columns):
    """wrdata layout; a complex vector takes two columns under one name."""
    names, data = [scale[0]], [scale[1]]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    table = np.column_stack([np.broadcast_to(column, scale[1].shape) for column in data])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


class Ngspice:
    """Stands in for ngspice: writes the held files of one condition.

    own, point and tran give the (vdd, temp) that each file's probes show,
    so a run whose condition did not take effect can be staged.
    """

    def __init__(self, f0, q, limit=None, own=None, point=None, tran=None, skip=()):
        self.f0, self.q, self.limit = f0, q, limit
        self.states = {"own": own, "point": point, "tran": tran}
        self.skip = skip
        self.decks = []

    def __call__(self, folder, name, text):
        self.decks.append(text)
        condition = self.condition
        states = {part: state or condition for part, state in self.states.items()}
        states["own"] = self.states["own"] or (OWN["vdd"], OWN["temp"])
        label = name.removeprefix("held_")
        files = {part: folder / f"held_{label}_{part}.txt" for part in ("own", "point", "ac", "tran")}

        one = np.array([0.0])
        for part in ("own", "point"):
            vdd, temp = states[part]
            write(files[part], ("v(vdd)", one + vdd), [("v(held_temp)", one + temp)])
        freq = np.logspace(7, math.log10(160e6), 240)
        write(files["ac"], ("frequency", freq), [("i(vout)", bandpass(freq, self.f0, self.q))])
        time = np.arange(0, trim.IMPULSE_STOP + trim.MAX_STEP / 2, trim.MAX_STEP)
        vdd, temp = states["tran"]
        write(files["tran"], ("time", time), [("i(vout)", ringing(time, self.f0, self.q, limit=self.limit)),
                                              ("v(vdd)", time * 0 + vdd), ("v(held_temp)", time * 0 + temp)])
        for part in self.skip:
            files[part].unlink()
        return ""


def held(monkeypatch, tmp_path, ngspice, condition):
    if isinstance(ngspice, Ngspice):
        ngspice.condition = (condition["vdd"], condition["temp"])
    monkeypatch.setattr(trim, "run_ngspice", ngspice)
    environment = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    return trim.held_run(FOUND, condition, OWN, environment)


COLD = {"kind": "temp", "label": "m20c", "vdd": 1.2, "temp": -20.0}


# -----------------------------------------------------------------------------
# One held condition
# -----------------------------------------------------------------------------

def test_held_run_known_answer(monkeypatch, tmp_path):
    result = held(monkeypatch, tmp_path, Ngspice(41.7e6, 9.4), COLD)
    assert result["f0_mhz"] == pytest.approx(41.7, rel=1e-3)
    assert result["q_ac"] == pytest.approx(9.4, rel=0.01)
    assert result["q"] == pytest.approx(9.4, rel=0.03)
    alpha = 2 * math.pi * 41.7e6 / (2 * 9.4)
    assert math.exp(-alpha * 324e-9) < result["decay"] < math.exp(-alpha * 276e-9)


def test_held_deck_sets_the_temperature_after_reset(monkeypatch, tmp_path):
    ngspice = Ngspice(40e6, 8.0)
    held(monkeypatch, tmp_path, ngspice, COLD)
    lines = ngspice.decks[0].splitlines()
    assert "alterparam vdd = 1.2" in lines
    assert lines.index("option temp = -20") == lines.index("reset") + 1
    assert lines.index("wrdata held_m20c_own.txt v(vdd) v(held_temp)") < lines.index("reset")
    assert ".param code_a = 5 code_f = 7 iref_scale = 1" in lines


def test_held_run_oscillating(monkeypatch, tmp_path):
    result = held(monkeypatch, tmp_path, Ngspice(44.4e6, -12.0, limit=20e-6), COLD)
    assert result["q"] == math.inf
    assert result["q_ac"] == pytest.approx(-12.0, rel=0.03)
    assert result["decay"] > 1
    assert result["f0_mhz"] == pytest.approx(44.4, rel=1e-3)


@pytest.mark.parametrize("states, says", [
    ({"point": (1.2, 27.0)}, "operating point ran at 1.2 V and 27 C"),
    ({"tran": (1.2, 27.0)}, "impulse ran at"),
    ({"tran": (1.08, -20.0)}, "impulse ran at 1.08 V"),
    ({"own": (1.2, -20.0)}, "the header's own point ran at"),
])
def test_held_run_at_another_condition_fails(monkeypatch, tmp_path, states, says):
    with pytest.raises(TrimError, match=says):
        held(monkeypatch, tmp_path, Ngspice(40e6, 8.0, **states), COLD)


@pytest.mark.parametrize("part", ["own", "point", "ac", "tran"])
def test_held_run_missing_file_fails(monkeypatch, tmp_path, part):
    with pytest.raises(TrimError, match=f"wrote no held_m20c_{part}.txt"):
        held(monkeypatch, tmp_path, Ngspice(40e6, 8.0, skip=[part]), COLD)


def test_held_run_garbled_file_fails(monkeypatch, tmp_path):
    ngspice = Ngspice(40e6, 8.0)
    ngspice.condition = (COLD["vdd"], COLD["temp"])

    def garble(folder, name, text):
        ngspice(folder, name, text)
        (folder / "held_m20c_ac.txt").write_text("frequency i(vout) i(vout)\n1e7 0.1 x\n")

    with pytest.raises(TrimError, match="not a number"):
        held(monkeypatch, tmp_path, garble, COLD)


# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

def test_default_conditions_move_one_thing_each():
    conditions = trim.held_conditions(OWN)
    assert [(c["label"], c["vdd"], c["temp"], c["kind"]) for c in conditions] == [
        ("1v08", 1.08, 27.0, "supply"), ("1v32", 1.32, 27.0, "supply"),
        ("m20c", 1.2, -20.0, "temp"), ("85c", 1.2, 85.0, "temp")]


def test_fast_part_is_held_cold_at_its_own_supply():
    conditions = trim.held_conditions({"vdd": 1.32, "temp": 27.0}, (), (-20.0,))
    assert [(c["label"], c["vdd"], c["temp"]) for c in conditions] == [("m20c", 1.32, -20.0)]


def test_conditions_must_exist_and_differ():
    with pytest.raises(TrimError, match="no held condition"):
        trim.held_conditions(OWN, (), ())
    with pytest.raises(TrimError, match="share a name"):
        trim.held_conditions(OWN, (1.08, 1.081), ())


def test_labels():
    assert trim.held_label("supply", 1.2) == "1v20"
    assert trim.held_label("temp", -20.0) == "m20c"
    assert trim.held_label("temp", 2.5) == "2p5c"


def test_held_values():
    assert trim.held_values("1.08,1.32", trim.HELD_VDD_RANGE, "--hold-vdd") == (1.08, 1.32)
    assert trim.held_values("-20", trim.HELD_TEMP_RANGE, "--hold-temp") == (-20.0,)
    assert trim.held_values("none", trim.HELD_TEMP_RANGE, "--hold-temp") == ()


@pytest.mark.parametrize("text", ["", "1.08;1.32", "1.08,x", "3.3", "1.08,1.08", "None"])
def test_bad_held_values(text):
    with pytest.raises(TrimError):
        trim.held_values(text, trim.HELD_VDD_RANGE, "--hold-vdd")


def test_own_condition():
    assert trim.own_condition({"SIGNOFF_VDD": "1.32", "SIGNOFF_TEMP": "27"}) == {"vdd": 1.32, "temp": 27.0}


@pytest.mark.parametrize("variables", [{"SIGNOFF_VDD": "1.2"}, {"SIGNOFF_TEMP": "27"},
                                       {"SIGNOFF_VDD": "1.2V", "SIGNOFF_TEMP": "27"},
                                       {"SIGNOFF_VDD": "nan", "SIGNOFF_TEMP": "27"}])
def test_own_condition_missing_or_garbled(variables):
    with pytest.raises(TrimError):
        trim.own_condition(variables)


def test_check_condition():
    condition = {"vdd": 1.08, "temp": 85.0}
    trim.check_condition([1.08, 1.08], [85.0, 85.0], condition, "here")
    with pytest.raises(TrimError, match="1.09 V"):
        trim.check_condition([1.08, 1.09], [85.0, 85.0], condition, "here")
    with pytest.raises(TrimError, match="27 C"):
        trim.check_condition([1.08], [27.0], condition, "here")
    with pytest.raises(TrimError, match="no finite probe"):
        trim.check_condition([], [85.0], condition, "here")
    with pytest.raises(TrimError, match="no finite probe"):
        trim.check_condition([1.08], [math.nan], condition, "here")


# -----------------------------------------------------------------------------
# Worst of the held conditions
# -----------------------------------------------------------------------------

def test_worst_deviation_keeps_its_sign_in_either_order():
    assert trim.worst_deviation_pct([41.2, 38.0]) == pytest.approx(-5.0)
    assert trim.worst_deviation_pct([38.0, 41.2]) == pytest.approx(-5.0)
    assert trim.worst_deviation_pct([42.0, 39.0]) == pytest.approx(5.0)
    assert trim.worst_deviation_pct([39.0, 42.0]) == pytest.approx(5.0)
    assert trim.worst_deviation_pct([44.4]) == pytest.approx(11.0)


@pytest.mark.parametrize("values", [[], ["x"], [math.nan], [0.0], None])
def test_worst_deviation_refuses_bad_values(values):
    with pytest.raises(TrimError):
        trim.worst_deviation_pct(values)


def results_of(figures):
    return {label: {"f0_mhz": f0, "q_ac": q_ac, "q": q, "decay": decay}
            for label, (f0, q_ac, q, decay) in figures.items()}


def test_held_figures():
    conditions = trim.held_conditions(OWN)
    results = results_of({"1v08": (38.0, 6.5, 6.4, 0.05), "1v32": (41.7, 9.6, 9.4, 0.02),
                          "m20c": (44.0, 16.0, 15.7, 0.1), "85c": (35.0, 4.8, 4.7, 0.01)})
    figures = dict(trim.held_figures(FOUND, conditions, results, OWN))
    assert figures["code_f"] == 7 and figures["code_a"] == 5
    assert figures["held_f0_1v32_mhz"] == 41.7
    assert figures["held_q_ac_m20c"] == 16.0
    assert figures["held_q_85c"] == 4.7
    assert figures["held_decay_1v08"] == 0.05
    assert figures["held_f0_dev_pct"] == pytest.approx(-12.5)
    assert figures["held_f0_dev_supply_pct"] == pytest.approx(-5.0)
    assert (figures["held_q_supply_min"], figures["held_q_supply_max"]) == (6.4, 9.4)

    # the other order of the supplies, and the hot end the smaller
    results = results_of({"1v08": (41.7, 9.6, 9.4, 0.02), "1v32": (38.0, 6.5, 6.4, 0.05),
                          "m20c": (44.4, 16.0, 15.7, 0.1), "85c": (36.0, 4.8, 4.7, 0.01)})
    figures = dict(trim.held_figures(FOUND, conditions, results, OWN))
    assert figures["held_f0_dev_pct"] == pytest.approx(11.0)
    assert (figures["held_q_supply_min"], figures["held_q_supply_max"]) == (6.4, 9.4)


def test_held_figures_with_an_oscillating_supply():
    conditions = trim.held_conditions(OWN, (1.08, 1.32), ())
    results = results_of({"1v08": (38.0, 6.5, 6.4, 0.05), "1v32": (44.0, -50.0, math.inf, 3.0)})
    figures = dict(trim.held_figures(FOUND, conditions, results, OWN))
    assert figures["held_q_supply_max"] == math.inf
    assert figures["held_q_supply_min"] == 6.4
    results["1v32"]["q"] = math.nan
    with pytest.raises(TrimError, match="undecided"):
        trim.held_figures(FOUND, conditions, results, OWN)


def test_held_figures_without_supplies():
    conditions = trim.held_conditions({"vdd": 1.32, "temp": 27.0}, (), (-20.0,))
    own = {"vdd": 1.32, "temp": 27.0}
    figures = dict(trim.held_figures(FOUND, conditions, results_of({"m20c": (41.2, -164.0, math.inf, 2.5)}), own))
    assert figures["held_f0_dev_pct"] == pytest.approx(3.0)
    assert "held_q_supply_min" not in figures


def test_held_figures_give_the_temperature_ends():
    conditions = trim.held_conditions(OWN)
    results = results_of({"1v08": (39.2, 7.6, 7.7, 0.01), "1v32": (41.5, 7.9, 8.0, 0.01),
                          "m20c": (41.7, 9.1, 9.21, 0.02), "85c": (38.0, 6.3, 6.40, 0.004)})
    figures = dict(trim.held_figures(FOUND, conditions, results, OWN))
    assert (figures["held_q_cold"], figures["held_f0_cold_mhz"]) == (9.21, 41.7)
    assert (figures["held_q_hot"], figures["held_f0_hot_mhz"]) == (6.40, 38.0)


# -----------------------------------------------------------------------------
# Temperature ends
# -----------------------------------------------------------------------------

def temp_conditions(*temps):
    return [{"kind": "temp", "label": trim.held_label("temp", t), "vdd": 1.2, "temp": t} for t in temps]


def test_temperature_ends_in_either_order():
    results = results_of({"m20c": (41.7, 9.1, 9.21, 0.02), "85c": (38.0, 6.3, 6.40, 0.004),
                          "0c": (40.9, 8.5, 8.6, 0.01), "60c": (38.8, 6.9, 6.95, 0.005)})
    for conditions in (temp_conditions(-20.0, 0.0, 60.0, 85.0), temp_conditions(85.0, 60.0, 0.0, -20.0)):
        ends = dict(trim.held_temperature_ends(conditions, results, OWN))
        assert ends == {"held_q_cold": 9.21, "held_f0_cold_mhz": 41.7, "held_q_hot": 6.40, "held_f0_hot_mhz": 38.0}


def test_temperature_ends_on_one_side_and_supplies_ignored():
    conditions = trim.held_conditions(OWN, (1.08,), (-20.0,))
    results = results_of({"1v08": (30.0, 2.0, 2.0, 0.1), "m20c": (41.7, -50.0, math.inf, 3.0)})
    ends = dict(trim.held_temperature_ends(conditions, results, OWN))
    assert ends == {"held_q_cold": math.inf, "held_f0_cold_mhz": 41.7}
    assert trim.may_be_infinite("held_q_cold") and not trim.may_be_infinite("held_f0_cold_mhz")


@pytest.mark.parametrize("result", [
    {"f0_mhz": 41.7, "q": math.nan},
    {"f0_mhz": 41.7, "q": "x"},
    {"f0_mhz": math.inf, "q": 9.2},
    {"f0_mhz": 41.7, "q": -9.2},
    {"q": 9.2},
])
def test_temperature_ends_refuse_garbled_results(result):
    with pytest.raises(TrimError):
        trim.held_temperature_ends(temp_conditions(-20.0), {"m20c": result}, OWN)


def test_temperature_ends_without_a_result_fail():
    with pytest.raises(TrimError, match="no Q and f0"):
        trim.held_temperature_ends(temp_conditions(-20.0, 85.0), results_of({"85c": (38.0, 6.3, 6.4, 0.004)}), OWN)


# -----------------------------------------------------------------------------
# Bias chain over the supply
# -----------------------------------------------------------------------------

def bias_ngspice(scales, wrong=None):
    """Writes each supply's bias file; the currents scale with the supply's factor."""
    rows = trim.bias_chain.items("fd")
    raw = {"iref_v": 0.55, "iref_ua": 20e-6, "mpfix_ua": 23.65e-6, "mpfix_vds": 0.85, "mnbp_ua": 24.58e-6,
           "mnbp_vds": 0.18, "vbp_v": 0.583, "source_finger_ua": 95e-6, "mnq1_ua": 0.949e-6}
    decks = []

    def run(folder, name, text):
        decks.append(text)
        lines = text.splitlines()
        for number, line in enumerate(lines):
            if line.startswith("wrdata held_bias_"):
                vdd = float(lines[number - len(rows) - 4].split("=")[1])
                temp = float(lines[number - len(rows) - 2].split("=")[1])
                scale = scales[round(vdd, 2)]
                values = [raw[row.key] * (scale if row.move else 1) for row in rows]
                if wrong == round(vdd, 2):
                    vdd += 0.01
                one = np.array([0.0])
                write(folder / line.split()[1], ("rampn", one + 1),
                      [*((name, one + value) for name, value in zip(trim.bias_chain.vectors(rows), values)),
                       ("v(vdd)", one + vdd), ("v(held_temp)", one + temp)])
        return ""
    return run, decks


def test_held_bias_known_answer(monkeypatch, tmp_path):
    run, decks = bias_ngspice({1.08: 0.99, 1.2: 1.0, 1.32: 1.02})
    monkeypatch.setattr(trim, "run_ngspice", run)
    environment = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "variant": "fd"}
    figures = dict(trim.held_bias(FOUND, OWN, (1.08, 1.32), environment))
    assert figures["bias_source_finger_ua_1v32"] == pytest.approx(0.95 * 1.02)
    assert figures["bias_mnbp_move_pct"] == pytest.approx(2.0)
    assert figures["bias_iref_v_1v08"] == pytest.approx(0.55)
    assert ".param code_a = 5 code_f = 7 iref_scale = 1" in decks[0].splitlines()


def test_held_bias_at_another_supply_fails(monkeypatch, tmp_path):
    run, _ = bias_ngspice({1.08: 0.99, 1.2: 1.0, 1.32: 1.02}, wrong=1.32)
    monkeypatch.setattr(trim, "run_ngspice", run)
    environment = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "variant": "fd"}
    with pytest.raises(TrimError, match="ran at 1.33 V"):
        trim.held_bias(FOUND, OWN, (1.08, 1.32), environment)


def test_held_bias_without_its_files_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "run_ngspice", lambda folder, name, text: "")
    environment = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "variant": "fd"}
    with pytest.raises(TrimError, match="wrote no held_bias_1v08.txt"):
        trim.held_bias(FOUND, OWN, (1.08, 1.32), environment)


def test_which_figures_may_be_infinite():
    assert trim.may_be_infinite("held_q_m20c")
    assert trim.may_be_infinite("held_q_supply_max")
    assert trim.may_be_infinite("q_raw")
    assert not trim.may_be_infinite("held_q_ac_m20c")
    assert not trim.may_be_infinite("held_f0_m20c_mhz")
    assert not trim.may_be_infinite("q")


# -----------------------------------------------------------------------------
# Driver coupling
# -----------------------------------------------------------------------------

def test_source_lines():
    assert trim.source_lines({}) == []
    assert trim.source_lines({"source": "dc"}) == []
    assert trim.source_lines({"source": "ac"}) == [".param source_ac = 1"]
    with pytest.raises(TrimError):
        trim.source_lines({"source": "AC"})


def test_coupling_follows_the_fixture():
    """The last .param of a name wins, so the coupling must come after the fixture."""
    lines = trim.netlist({"header": "h", "netlist": "n", "source": "ac"}).splitlines()
    assert lines.index(".param source_ac = 1") > lines.index(f".include {trim.FIXTURE}")
    assert ".param source_ac = 1" not in trim.netlist({"header": "h", "netlist": "n"})


def test_source_draw():
    assert trim.source_draw(0.62, 31.0, "dc") == pytest.approx(31.0)
    assert trim.source_draw(0.62, 0.0004, "ac") == pytest.approx(0.0004)


@pytest.mark.parametrize("in_v, source_ua, source", [
    (0.62, -31.0, "dc"),            # swapped sign
    (0.62, 62.0, "dc"),             # factor of 2
    (0.62, 31.0, "ac"),             # the capacitor is not in place
    (0.62, "x", "dc"),
    (math.nan, 31.0, "dc"),
    (0.62, 31.0, "both"),
])
def test_source_draw_refuses(in_v, source_ua, source):
    with pytest.raises(TrimError):
        trim.source_draw(in_v, source_ua, source)


# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------

def test_held_and_source_options():
    assert trim.options_of(["held"]) == ("held", {})
    assert trim.options_of(["held", "--hold-vdd", "none", "--hold-temp", "-20"]) == (
        "held", {"hold_vdd": (), "hold_temp": (-20.0,)})
    assert trim.options_of(["trim", "--source", "ac"]) == ("trim", {"source": "ac"})
    assert trim.options_of(["held", "--source", "dc", "--iref", "0.9"]) == (
        "held", {"source": "dc", "iref_scale": 0.9})


@pytest.mark.parametrize("arguments", [["thd", "--source", "ac"], ["trim", "--source", "AC"],
                                       ["trim", "--hold-temp", "-20"], ["held", "--hold-temp", "-60"],
                                       ["held", "--hold-vdd", "1.08,x"], ["held", "--hold-vdd"]])
def test_bad_held_and_source_options(arguments):
    with pytest.raises(TrimError):
        trim.options_of(arguments)
