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
