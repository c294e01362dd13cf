# -----------------------------------------------------------------------------
# test_crossings.py    Crossings sweep parsing and table
# -----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "crossings"
sys.path.insert(0, str(REPO))

from tools import crossings  # noqa: E402
from tools.crossings import CrossingsError  # noqa: E402


BENCHES = ["select", "codes", "trim", "thd"]


def figures(outcome):
    return dict(outcome.figures)


# -----------------------------------------------------------------------------
# Two crossings
# -----------------------------------------------------------------------------

def test_two_crossings_keep_their_own_figures():
    fast = crossings.collect(CASES / "ff_cold_high", "ff_cold_high", BENCHES)
    slow = crossings.collect(CASES / "ss_hot_low", "ss_hot_low", BENCHES)
    assert figures(fast["select"]) == {"reject_db": "21.87"}
    assert figures(slow["select"]) == {"reject_db": "18.62"}
    assert figures(fast["thd"])["thd_dbc"] == "-44.1"
    assert figures(slow["thd"])["thd_dbc"] == "-36.9"
    assert figures(fast["trim"])["code_f"] == "5"
    assert figures(slow["thd"])["code_f"] == "15"


def test_bench_order_follows_the_list():
    outcomes = crossings.collect(CASES / "ff_cold_high", "ff_cold_high", BENCHES)
    assert list(outcomes) == BENCHES
    assert list(figures(outcomes["trim"]))[:2] == ["f0_mhz", "q"]


def test_failed_benches_are_results():
    slow = crossings.collect(CASES / "ss_hot_low", "ss_hot_low", BENCHES)
    assert slow["trim"].fault.startswith("the command of bench trim exited with 1")
    assert slow["trim"].result == ("failed: A code range runs out: the check needs codes 15 and 16, "
                                   "outside 0 to 15")
    assert slow["codes"].result == "failed: ngspice: Error: timestep too small"
    assert not slow["select"].fault


def test_cut_line_is_completed_from_the_logs():
    codes = figures(crossings.collect(CASES / "ff_cold_high", "ff_cold_high", BENCHES)["codes"])
    assert len(codes) == 36
    assert codes["q_code0"] == "3.1"
    assert codes["f0_code15_mhz"] == "44.5"
    assert codes["a_monotonic"] == "1"
    assert codes["f0_step_max_pct"] == "2.9605"


def test_logs_that_do_not_continue_the_line_fail(tmp_path):
    folder = tmp_path / "ff_cold_high"
    shutil.copytree(CASES / "ff_cold_high", folder)
    post = folder / "spec" / "codes" / "ff_cold_high" / "post.log"
    post.write_text(post.read_text().replace("q_code3 = ", "q_code3 = 2"))
    with pytest.raises(CrossingsError, match="do not continue"):
        crossings.collect(folder, "ff_cold_high", BENCHES)
    post.write_text("\n".join(post.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(CrossingsError, match="do not continue"):
        crossings.collect(folder, "ff_cold_high", BENCHES)


def test_cut_line_without_logs_fails(tmp_path):
    folder = tmp_path / "ff_cold_high"
    shutil.copytree(CASES / "ff_cold_high", folder)
    shutil.rmtree(folder / "spec" / "codes")
    with pytest.raises(CrossingsError, match="holds no log"):
        crossings.collect(folder, "ff_cold_high", BENCHES)


def test_exit_code_must_agree_with_the_lines(tmp_path):
    for name, code in (("ff_cold_high", "1"), ("ss_hot_low", "0"), ("ss_hot_low", "2")):
        folder = tmp_path / name
        shutil.copytree(CASES / name, folder, dirs_exist_ok=True)
        (folder / "sim.rc").write_text(code + "\n")
        with pytest.raises(CrossingsError, match="exited with"):
            crossings.collect(folder, name, BENCHES)


# -----------------------------------------------------------------------------
# Garbled and missing files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("garbled_figure.out", "not a figure"),
    ("stray_line.out", "not a line of a bench"),
    ("cut_short.out", "Not a sign-off"),
])
def test_garbled_stdout_fails(case, says):
    with pytest.raises(CrossingsError, match=says):
        crossings.parse_stdout((CASES / case).read_text(), "ss_hot_low", BENCHES, case)


def test_other_crossing_or_missing_bench_fails():
    text = (CASES / "ss_hot_low" / "sim.out").read_text()
    with pytest.raises(CrossingsError, match="not a line of a bench"):
        crossings.parse_stdout(text, "ff_cold_high", BENCHES)
    with pytest.raises(CrossingsError, match="no line for bench power"):
        crossings.parse_stdout(text, "ss_hot_low", BENCHES + ["power"])
    with pytest.raises(CrossingsError, match="second line"):
        crossings.parse_stdout("select ss_hot_low: reject_db=1\n" + text, "ss_hot_low", BENCHES)


def test_garbled_values_fail():
    with pytest.raises(CrossingsError, match="not a number"):
        crossings.parse_values(CASES / "garbled_values.csv")
    with pytest.raises(CrossingsError, match="header"):
        crossings.parse_values(CASES / "garbled_figure.out")


def test_header_only_values_hold_no_rows():
    assert crossings.parse_values(CASES / "ss_hot_low" / "spec" / "values.csv") == []


def test_missing_files_fail(tmp_path):
    with pytest.raises(CrossingsError):
        crossings.parse_values(CASES / "no_such_values.csv")
    with pytest.raises(CrossingsError, match="no complete record"):
        crossings.collect(CASES / "no_such_crossing", "no_such_crossing", BENCHES)
    folder = tmp_path / "ss_hot_low"
    shutil.copytree(CASES / "ss_hot_low", folder)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(CrossingsError, match="values.csv"):
        crossings.collect(folder, "ss_hot_low", BENCHES)


def test_values_rows_are_refused(tmp_path):
    folder = tmp_path / "ss_hot_low"
    shutil.copytree(CASES / "ss_hot_low", folder)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nf0,ss_hot_low,40.1,MHz,configured\n")
    with pytest.raises(CrossingsError, match="no \\[\\[spec\\]\\] rows"):
        crossings.collect(folder, "ss_hot_low", BENCHES)


# -----------------------------------------------------------------------------
# Summaries and reasons
# -----------------------------------------------------------------------------

def test_summary_forms():
    assert crossings.parse_summary("q=8.3, q_raw=none", "here").figures == [("q", "8.3"), ("q_raw", "none")]
    assert crossings.parse_summary("no line 'name = number' was printed", "here").result == "failed: no figures printed"
    assert crossings.parse_summary("a=1, b=2 and 3 more", "here").more == 3
    with pytest.raises(CrossingsError):
        crossings.parse_summary("q=7.5..8.1", "here")
    with pytest.raises(CrossingsError, match="twice"):
        crossings.parse_summary("q=7.5, q=8.1", "here")


def test_short_reason():
    assert crossings.short_reason("the command of bench thd had not finished after 10 minutes "
                                  "(patience = 3 triples every time-out); see x/command.log") == \
        "the command of bench thd had not finished after 10 minutes"
    assert crossings.short_reason("the post of bench codes exited with 1: codes: need at least two "
                                  "finite values; see x/post.log") == "codes: need at least two finite values"
    long = crossings.short_reason("ngspice: " + "word " * 100)
    assert len(long) <= crossings.SHORT_MOST + 4 and long.endswith(" ...")


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def test_table_rows_in_order():
    outcomes = {name: crossings.collect(CASES / name, name, BENCHES) for name in ("ss_hot_low", "ff_cold_high")}
    rows = crossings.results_of(outcomes)
    assert [(crossing, bench) for crossing, bench, _ in rows][:5] == [
        ("ss_hot_low", "select"), ("ss_hot_low", "codes"), ("ss_hot_low", "trim"), ("ss_hot_low", "thd"),
        ("ff_cold_high", "select")]
    assert rows[0][2] == "reject_db=18.62"
    assert rows[4][2] == "reject_db=21.87"


def test_table_is_restructuredtext():
    docutils = pytest.importorskip("docutils.core")
    rows = [("ss_hot_low", "trim", "failed: a *star*, a `tick`, a|bar and a link_"),
            ("ff_cold_high", "trim", "f0_mhz=40.12, q=8.31")]
    text = crossings.table(rows)
    tree = docutils.publish_doctree(text, settings_overrides={"report_level": 1, "halt_level": 2})
    cells = [entry.astext() for entry in tree.findall(lambda node: node.tagname == "entry")]
    assert cells == ["Crossing", "Bench", "Result", *rows[0], *rows[1]]


def test_empty_table_fails():
    with pytest.raises(CrossingsError):
        crossings.table([])


# -----------------------------------------------------------------------------
# Startup at the reset and the trimmed codes
# -----------------------------------------------------------------------------

def test_trimmed_codes_from_the_trim_search():
    fast = crossings.collect(CASES / "ff_cold_high", "ff_cold_high", BENCHES)
    assert crossings.trimmed_codes(fast["trim"]) == {"code_f": 5, "code_a": 7}


@pytest.mark.parametrize("figures, says", [
    ([("code_f", "5")], "no code_a"),
    ([("code_f", "5"), ("code_a", "7.5")], "not a code"),
    ([("code_f", "16"), ("code_a", "7")], "not a code"),
    ([("code_f", "-1"), ("code_a", "7")], "not a code"),
    ([("code_f", "none"), ("code_a", "7")], "not a code"),
])
def test_trimmed_codes_refuse_garbled_figures(figures, says):
    with pytest.raises(CrossingsError, match=says):
        crossings.trimmed_codes(crossings.Outcome(figures))


def test_failed_trim_search_gives_no_codes():
    slow = crossings.collect(CASES / "ss_hot_low", "ss_hot_low", BENCHES)
    with pytest.raises(CrossingsError, match="trim search failed: A code range runs out"):
        crossings.trimmed_codes(slow["trim"])


def test_point_run_figures():
    outcome = crossings.collect_point(CASES / "ss_hot_low.reset", "ss_hot_low", crossings.RESET_CODES)
    assert dict(outcome.figures)["out_dc_ua"] == "2.23"
    assert dict(outcome.figures)["settle_ns"] == "368.2"
    fast = crossings.collect_point(CASES / "ff_cold_high.reset", "ff_cold_high", {"code_a": 0, "code_f": 8})
    assert dict(fast.figures)["out_dc_ua"] == "-7.02"


def test_point_run_that_fails_is_a_result():
    outcome = crossings.collect_point(CASES / "ff_cold_high.trimmed", "ff_cold_high", {"code_f": 5, "code_a": 7})
    assert outcome.result == "failed: startup: never settles, 3.1e-06 from final at the end of the record"


@pytest.mark.parametrize("case, says", [
    ("point_other_codes.out", "ran at code_f=8.0 code_a=1.0"),
    ("point_no_codes.out", "not a line of bench startup at ss_hot_low with codes"),
    ("point_two_lines.out", "2 bench lines"),
    ("cut_short.out", "Not a sign-off"),
])
def test_garbled_point_stdout_fails(case, says):
    with pytest.raises(CrossingsError, match=says):
        crossings.parse_point_stdout((CASES / case).read_text(), "ss_hot_low", crossings.RESET_CODES, source=case)


def test_point_run_at_another_crossing_or_code_fails(tmp_path):
    with pytest.raises(CrossingsError, match="not a line of bench startup at ff_cold_high"):
        crossings.collect_point(CASES / "ss_hot_low.reset", "ff_cold_high", crossings.RESET_CODES)
    with pytest.raises(CrossingsError, match="ran at"):
        crossings.collect_point(CASES / "ff_cold_high.trimmed", "ff_cold_high", {"code_f": 7, "code_a": 5})
    folder = tmp_path / "ss_hot_low.reset"
    shutil.copytree(CASES / "ss_hot_low.reset", folder)
    (folder / "sim.rc").write_text("1\n")
    with pytest.raises(CrossingsError, match="did not fail"):
        crossings.collect_point(folder, "ss_hot_low", crossings.RESET_CODES)
    with pytest.raises(CrossingsError, match="no complete record"):
        crossings.collect_point(tmp_path / "nothing", "ss_hot_low", crossings.RESET_CODES)


def test_startup_rows(tmp_path):
    for name in ("ss_hot_low", "ff_cold_high", "ss_hot_low.reset", "ff_cold_high.reset", "ff_cold_high.trimmed"):
        shutil.copytree(CASES / name, tmp_path / name)
    outcomes = {name: crossings.collect(tmp_path / name, name, BENCHES) for name in ("ss_hot_low", "ff_cold_high")}
    rows = crossings.startup_rows(outcomes, tmp_path)
    assert [(crossing, bench) for crossing, bench, _ in rows] == [
        ("ss_hot_low", "startup at the reset code (f 1000, A 0000)"),
        ("ss_hot_low", "startup at the trimmed codes"),
        ("ff_cold_high", "startup at the reset code (f 1000, A 0000)"),
        ("ff_cold_high", "startup at the trimmed codes (f 0101, A 0111)")]
    assert "out_dc_ua=2.23" in rows[0][2]
    assert rows[1][2].startswith("failed: not run, the trim search failed: A code range runs out")
    assert "out_dc_ua=-7.02" in rows[2][2]
    assert rows[3][2].startswith("failed: startup: never settles")


def test_startup_rows_need_their_runs(tmp_path):
    shutil.copytree(CASES / "ff_cold_high", tmp_path / "ff_cold_high")
    outcomes = {"ff_cold_high": crossings.collect(tmp_path / "ff_cold_high", "ff_cold_high", BENCHES)}
    with pytest.raises(CrossingsError, match="no complete record"):
        crossings.startup_rows(outcomes, tmp_path)


def test_chosen_benches():
    assert crossings.chosen(["select", "trim", "startup"], None) == ["select", "trim", "startup"]
    assert crossings.chosen(["select", "trim", "startup"], "startup,trim") == ["startup", "trim"]
    for wanted in ("", "trim,trim", "trim,thd"):
        with pytest.raises(CrossingsError):
            crossings.chosen(["select", "trim", "startup"], wanted)


def test_run_sets_the_codes_by_at(monkeypatch, tmp_path):
    asked = []

    class Done:
        stdout, stderr, returncode = "Not a sign-off. \n", "", 0

    monkeypatch.setattr(crossings.subprocess, "run", lambda argv, **_: asked.append(argv) or Done())
    crossings.run("ff_cold_high", ["startup"], tmp_path, "sweeps/records.toml", {"code_f": 5, "code_a": 7},
                  tmp_path / "ff_cold_high.trimmed")
    assert asked[0][:4] == ["signoff", "sim", "sweeps/records.toml", "startup"]
    assert asked[0][-4:] == ["--at", "code_f=5", "--at", "code_a=7"]
    assert (tmp_path / "ff_cold_high.trimmed" / "sim.rc").read_text() == "0\n"
    crossings.run("ss_hot_low", ["select", "trim"], tmp_path)
    assert "--at" not in asked[1]
    assert asked[1][asked[1].index("--out") + 1] == str(tmp_path / "ss_hot_low")


# -----------------------------------------------------------------------------
# busq_fd's sweep: the top A code point and the loss bench
# -----------------------------------------------------------------------------

def test_points_parse():
    assert crossings.parse_points("reset,trimmed,top") == ("reset", "trimmed", "top")
    assert crossings.parse_points("top,reset") == ("top", "reset")
    for text in ("", "reset,reset", "reset,middle", ","):
        with pytest.raises(CrossingsError, match="--points"):
            crossings.parse_points(text)


def test_point_codes():
    trimmed = {"code_f": 5, "code_a": 7}
    assert crossings.point_codes("reset") == {"code_f": 8, "code_a": 0}
    assert crossings.point_codes("trimmed", trimmed) == {"code_f": 5, "code_a": 7}
    assert crossings.point_codes("top", trimmed) == {"code_f": 5, "code_a": 15}
    assert crossings.point_codes("top", {"code_f": 12, "code_a": 3}) == {"code_f": 12, "code_a": 15}


def test_startup_rows_with_the_top_point(tmp_path):
    for name in ("ss_hot_low", "ff_cold_high", "ss_hot_low.reset", "ff_cold_high.reset", "ff_cold_high.trimmed",
                 "ff_cold_high.top"):
        shutil.copytree(CASES / name, tmp_path / name)
    outcomes = {name: crossings.collect(tmp_path / name, name, BENCHES) for name in ("ss_hot_low", "ff_cold_high")}
    rows = crossings.startup_rows(outcomes, tmp_path, points=("reset", "trimmed", "top"))
    assert [(crossing, bench) for crossing, bench, _ in rows] == [
        ("ss_hot_low", "startup at the reset code (f 1000, A 0000)"),
        ("ss_hot_low", "startup at the trimmed codes"),
        ("ss_hot_low", "startup at the top A code"),
        ("ff_cold_high", "startup at the reset code (f 1000, A 0000)"),
        ("ff_cold_high", "startup at the trimmed codes (f 0101, A 0111)"),
        ("ff_cold_high", "startup at the top A code (f 0101, A 1111)")]
    assert rows[2][2].startswith("failed: not run, the trim search failed")
    assert rows[5][2] == "settle_ns=412.5, dm_a_op_mv=0.0012, dm_a_end_mv=0.0015, dm_a_error_mv=0.0003"


def test_top_point_run_at_other_codes_fails(tmp_path):
    shutil.copytree(CASES / "ff_cold_high.top", tmp_path / "ff_cold_high.top")
    with pytest.raises(CrossingsError, match="ran at code_a=15.0 code_f=5.0"):
        crossings.collect_point(tmp_path / "ff_cold_high.top", "ff_cold_high", {"code_f": 5, "code_a": 7})


def test_sweep_runs_each_point_at_its_codes(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(crossings, "run", lambda corner, benches, out, config, codes=None, folder=None:
                        asked.append((corner, tuple(benches), codes, folder and Path(folder).name)) or 0)
    monkeypatch.setattr(crossings, "collect", lambda folder, corner, benches:
                        {"trim": crossings.Outcome([("code_f", "5"), ("code_a", "7")])})
    crossings.sweep("sweeps/crossings_fd.toml", ["ff_cold_high"], ["trim", "startup", "loss"], tmp_path,
                    ("reset", "trimmed", "top"))
    points = sorted((entry for entry in asked if entry[1] == ("startup",)), key=lambda entry: entry[3])
    assert points == [("ff_cold_high", ("startup",), {"code_f": 8, "code_a": 0}, "ff_cold_high.reset"),
                      ("ff_cold_high", ("startup",), {"code_f": 5, "code_a": 15}, "ff_cold_high.top"),
                      ("ff_cold_high", ("startup",), {"code_f": 5, "code_a": 7}, "ff_cold_high.trimmed")]
    assert ("ff_cold_high", ("trim", "startup", "loss"), None, None) in asked


def test_sweep_without_the_top_point_keeps_busq_runs(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(crossings, "run", lambda corner, benches, out, config, codes=None, folder=None:
                        asked.append(folder and Path(folder).name) or 0)
    monkeypatch.setattr(crossings, "collect", lambda folder, corner, benches:
                        {"trim": crossings.Outcome([("code_f", "5"), ("code_a", "7")])})
    crossings.sweep("sweeps/crossings.toml", ["ss_hot_low"], ["trim", "startup"], tmp_path)
    assert sorted(name for name in asked if name) == ["ss_hot_low.reset", "ss_hot_low.trimmed"]


def test_fd_sweep_file_matches_busq_crossings():
    corners, benches = crossings.read_config(REPO / "sweeps" / "crossings.toml")
    fd_corners, fd_benches = crossings.read_config(REPO / "sweeps" / "crossings_fd.toml")
    assert fd_corners == corners
    for bench in ("trim", "trim_iref_low", "trim_iref_high", "thd", "startup", "loss"):
        assert bench in fd_benches
