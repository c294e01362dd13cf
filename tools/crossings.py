#!/usr/bin/env python3
# ==============================================================================
# crossings.py              the crossings sweep, run outside CI
# ==============================================================================

import argparse
import concurrent.futures
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "sweeps/crossings.toml"
OUT     = Path("build/crossings")
TABLE   = "crossings.rst"
AT_ONCE = 3

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE        = re.compile(rf"([a-z_]\w*)=({NUMBER}|none)")
MORE          = re.compile(r"(.*) and (\d+) more")
LOG_VALUE     = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
SHORT_MOST    = 160

# The startup bench runs again at fixed codes, given by --at after the deck's
# own .param lines, so they override its mid-scale codes. The reset code is
# A 0000 with f0 code 1000, as in the reset_code_q row. The trimmed and top
# points take the trim search's f0 code, the top point with A code 1111.
STARTUP       = "startup"
TRIM          = "trim"
RESET_CODES   = {"code_f": 8, "code_a": 0}
CODE_NAMES    = ("code_f", "code_a")
CODE_RANGE    = range(16)
POINTS        = {"reset":   "startup at the reset code",
                 "trimmed": "startup at the trimmed codes",
                 "top":     "startup at the top A code"}
DEFAULT_POINTS = ("reset", "trimmed")


class CrossingsError(Exception):
    pass


@dataclass
class Outcome:
    """One bench at one crossing: its figures as (name, text), or its fault."""

    figures: list = field(default_factory=list)
    fault: str = ""
    more: int = 0                  # names that signoff left out of its line

    @property
    def result(self):
        if self.fault:
            return f"failed: {short_reason(self.fault)}"
        if not self.figures:
            return "failed: no figures printed"
        return ", ".join(f"{name}={value}" for name, value in self.figures)


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def read_config(path):
    """Crossing names and bench names, in the order of the file."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise CrossingsError(f"{path}: needs [[corner]] and [[bench]] entries")
    if config.get("spec"):
        raise CrossingsError(f"{path}: holds [[spec]] rows, and this script reads bench lines only")
    return corners, benches


# -----------------------------------------------------------------------------
# What signoff sim printed
# -----------------------------------------------------------------------------
# signoff sim prints one line a bench, "BENCH CORNER: name=value, ..." at five
# digits ("none" for no finite value), cut after 30 names with " and N more",
# or the bench's fault ending in "; see PATH". It exits 1 when a bench failed.
# spec/values.csv holds [[spec]] row values only, so here just its header.
# The codes line is cut, and the rest comes from the run's own logs.

def parse_stdout(text, corner, benches, source="stdout"):
    """{bench: Outcome} from signoff sim's stdout at one crossing.

    Every line must be a bench line of this crossing or the closing
    "Not a sign-off." line, and every bench must have exactly one line.
    """
    found = {}
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[-1].startswith("Not a sign-off. "):
        last = lines[-1] if lines else "nothing"
        raise CrossingsError(f"{source}: does not end in signoff's 'Not a sign-off.' line, but in: {last!r}")
    for number, line in enumerate(lines[:-1], 1):
        match = re.fullmatch(r"(\w[\w-]*) (\S+): (.+)", line)
        if not match or match[1] not in benches or match[2] != corner:
            raise CrossingsError(f"{source}, line {number}: not a line of a bench at {corner}: {line!r}")
        if match[1] in found:
            raise CrossingsError(f"{source}, line {number}: a second line for bench {match[1]}: {line!r}")
        found[match[1]] = parse_summary(match[3], f"{source}, line {number}")
    if missing := [bench for bench in benches if bench not in found]:
        raise CrossingsError(f"{source}: no line for bench {', '.join(missing)}")
    return {bench: found[bench] for bench in benches}


def parse_summary(text, where):
    """Figures "name=value, ..." (perhaps cut with " and N more"), or else a fault."""
    if text == "no line 'name = number' was printed":
        return Outcome()
    if not re.match(r"[a-z_]\w*=", text):
        return Outcome(fault=text)
    more = 0
    if match := MORE.fullmatch(text):
        text, more = match[1], int(match[2])
    figures = []
    for word in text.split(", "):
        match = FIGURE.fullmatch(word)
        if not match:
            raise CrossingsError(f"{where}: {word!r} is not a figure 'name=number' or 'name=none'")
        if match[1] in (name for name, _ in figures):
            raise CrossingsError(f"{where}: the figure {match[1]} is printed twice")
        figures.append((match[1], match[2] if match[2] == "none" else f"{float(match[2]):.5g}"))
    return Outcome(figures, more=more)


def parse_values(path):
    """The rows of spec/values.csv as dicts. A missing or garbled file fails."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, csv.Error) as error:
        raise CrossingsError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingsError(f"{path}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, line))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise CrossingsError(f"{path}, line {number}: value {row['value']!r} is not a number") from None
        if not row["row"] or not row["where"]:
            raise CrossingsError(f"{path}, line {number}: no row or no place")
        rows.append(row)
    return rows


def log_figures(paths):
    """{name: value} of the lines "name = value" in a bench's logs, in order, as signoff reads them."""
    figures = {}
    for path in paths:
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise CrossingsError(f"{path}: {error}") from None
        for line in text.split("\n"):
            match = LOG_VALUE.match(line)
            if not match or match[2] == "bytes.":
                continue
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            figures.setdefault(match[1].lower(), "none" if not math.isfinite(value) else f"{value:.5g}")
    return figures


def complete(outcome, run_folder, where):
    """The outcome with the figures that signoff's line left out, from the run's logs.

    The logs must give the printed figures first, with the same values, and
    exactly as many more as the line says.
    """
    if not outcome.more:
        return outcome
    folder = Path(run_folder)
    logs = [folder / "command.log"] if (folder / "command.log").exists() else \
           [path for path in (folder / "run.log", folder / "post.log") if path.exists()]
    if not logs:
        raise CrossingsError(f"{where}: the line leaves {outcome.more} figures out, and {folder} holds no log")
    figures = list(log_figures(logs).items())
    shown = len(outcome.figures)
    if figures[:shown] != outcome.figures or len(figures) != shown + outcome.more:
        raise CrossingsError(f"{where}: the logs in {folder} give {len(figures)} figures that do not continue "
                             f"the {shown} printed and {outcome.more} more")
    return Outcome(figures)


def short_reason(fault):
    """A bench's fault without signoff's wrapping, the log's path and the details."""
    text = re.sub(r"; see \S+$", "", fault.strip())
    text = re.sub(r"^the (command|post) of bench \S+ exited with -?\d+: ", "", text)
    text = re.sub(r"^error: ", "", text)
    text = re.split(r" \(|; ", text)[0].strip() or fault.strip()
    if len(text) > SHORT_MOST:
        text = text[:SHORT_MOST].rsplit(" ", 1)[0] + " ..."
    return text


def collect(folder, corner, benches):
    """{bench: Outcome} of one crossing from its folder after a run."""
    folder = Path(folder)
    stdout = folder / "sim.out"
    try:
        text = stdout.read_text()
        code = int((folder / "sim.rc").read_text())
    except (OSError, ValueError) as error:
        raise CrossingsError(f"{folder}: no complete record of the run: {error}") from None
    if code not in (0, 1):
        lines = text.strip().splitlines()
        raise CrossingsError(f"{stdout}: signoff sim exited with {code}: {lines[-1] if lines else 'no output'}")
    outcomes = parse_stdout(text, corner, benches, stdout)
    rows = parse_values(folder / "spec" / "values.csv")
    if rows:
        raise CrossingsError(f"{folder / 'spec' / 'values.csv'}: holds {len(rows)} row values, and the crossings "
                             "have no [[spec]] rows")
    failed = any(outcome.fault for outcome in outcomes.values())
    if failed != (code == 1):
        raise CrossingsError(f"{stdout}: signoff sim exited with {code}, but "
                             f"{'a bench failed' if failed else 'no bench failed'}")
    return {bench: complete(outcome, folder / "spec" / bench / safe(corner), f"{stdout}, bench {bench}")
            for bench, outcome in outcomes.items()}


def safe(point):
    """A run's folder name, as signoff makes it."""
    return re.sub(r"[^\w.+-]", "_", point)


# -----------------------------------------------------------------------------
# Startup at fixed codes
# -----------------------------------------------------------------------------
# signoff sim names a run at --at values "BENCH CORNER NAME=VALUE ...: ...".

def point_folder(out, corner, kind):
    return Path(out) / f"{corner}.{kind}"


def trimmed_codes(outcome):
    """{code_f, code_a} that a trim search printed. A failed or garbled one fails."""
    if outcome.fault:
        raise CrossingsError(f"the trim search failed: {short_reason(outcome.fault)}")
    figures = dict(outcome.figures)
    codes = {}
    for name in CODE_NAMES:
        if name not in figures:
            raise CrossingsError(f"the trim search printed no {name}")
        try:
            value = float(figures[name])
        except ValueError:
            raise CrossingsError(f"the trim search printed {name}={figures[name]}, not a code") from None
        if not value.is_integer() or int(value) not in CODE_RANGE:
            raise CrossingsError(f"the trim search printed {name}={figures[name]}, not a code")
        codes[name] = int(value)
    return codes


def parse_point_stdout(text, corner, codes, bench=STARTUP, source="stdout"):
    """(Outcome, where) of the one bench run at corner with codes set by --at."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[-1].startswith("Not a sign-off. "):
        last = lines[-1] if lines else "nothing"
        raise CrossingsError(f"{source}: does not end in signoff's 'Not a sign-off.' line, but in: {last!r}")
    if len(lines) != 2:
        raise CrossingsError(f"{source}: {len(lines) - 1} bench lines, one was expected")
    match = re.fullmatch(rf"{re.escape(bench)} ({re.escape(corner)}((?: [a-z_]\w*=\S+)+)): (.+)", lines[0])
    if not match:
        raise CrossingsError(f"{source}, line 1: not a line of bench {bench} at {corner} with codes: {lines[0]!r}")
    given = {}
    for word in match[2].split():
        name, value = word.split("=", 1)
        try:
            given[name] = float(value)
        except ValueError:
            raise CrossingsError(f"{source}, line 1: {word!r} is not a parameter's value") from None
    if given != {name: float(value) for name, value in codes.items()}:
        raise CrossingsError(f"{source}, line 1: ran at {match[2].strip()}, not at "
                             f"{' '.join(f'{name}={value}' for name, value in codes.items())}")
    return parse_summary(match[3], f"{source}, line 1"), match[1]


def collect_point(folder, corner, codes, bench=STARTUP):
    """Outcome of one bench run at fixed codes, from its folder after a run."""
    folder = Path(folder)
    stdout = folder / "sim.out"
    try:
        text = stdout.read_text()
        code = int((folder / "sim.rc").read_text())
    except (OSError, ValueError) as error:
        raise CrossingsError(f"{folder}: no complete record of the run: {error}") from None
    if code not in (0, 1):
        lines = text.strip().splitlines()
        raise CrossingsError(f"{stdout}: signoff sim exited with {code}: {lines[-1] if lines else 'no output'}")
    outcome, where = parse_point_stdout(text, corner, codes, bench, stdout)
    if rows := parse_values(folder / "spec" / "values.csv"):
        raise CrossingsError(f"{folder / 'spec' / 'values.csv'}: holds {len(rows)} row values, and the sweeps "
                             "have no [[spec]] rows")
    if bool(outcome.fault) != (code == 1):
        raise CrossingsError(f"{stdout}: signoff sim exited with {code}, but "
                             f"{'the bench failed' if outcome.fault else 'the bench did not fail'}")
    return complete(outcome, folder / "spec" / bench / safe(where), f"{stdout}, bench {bench}")


def codes_text(codes):
    return f"f {codes['code_f']:04b}, A {codes['code_a']:04b}"


def point_codes(kind, trimmed=None):
    """Codes of one startup point; all but the reset code need the trim search's."""
    if kind == "reset":
        return dict(RESET_CODES)
    if kind == "trimmed":
        return dict(trimmed)
    return {"code_f": trimmed["code_f"], "code_a": CODE_RANGE[-1]}


def parse_points(text):
    """Startup points of --points, each of POINTS once."""
    names = [name for name in text.split(",") if name]
    if not names or len(set(names)) != len(names) or any(name not in POINTS for name in names):
        raise CrossingsError(f"--points {text!r} must name some of {', '.join(POINTS)}, each once")
    return tuple(names)


def startup_rows(outcomes, out, trimmed=True, points=DEFAULT_POINTS):
    """(crossing, bench, result) rows of the startup bench at each point.

    Where the trim search gave no codes, the rows that need them say why and fail.
    """
    rows = []
    for corner, benches in outcomes.items():
        for kind in points:
            if kind == "reset":
                codes = point_codes(kind)
            elif not trimmed:
                continue
            else:
                try:
                    codes = point_codes(kind, trimmed_codes(benches[TRIM]))
                except CrossingsError as error:
                    rows.append((corner, POINTS[kind], f"failed: not run, {error}"))
                    continue
            rows.append((corner, f"{POINTS[kind]} ({codes_text(codes)})",
                         collect_point(ROOT / point_folder(out, corner, kind), corner, codes).result))
    return rows


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def escape(text):
    """Text that reStructuredText takes as it is, with no inline markup."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?!\w)", r"\\_", text)


def table(results):
    """One list-table of (crossing, bench, result) rows."""
    if not results:
        raise CrossingsError("no results to tabulate")
    lines = [".. list-table:: Crossings: figures of each bench, or why it failed",
             "   :header-rows: 1", "",
             "   * - Crossing", "     - Bench", "     - Result"]
    for crossing, bench, result in results:
        lines += [f"   * - {escape(crossing)}", f"     - {escape(bench)}", f"     - {escape(result)}"]
    return "\n".join(lines) + "\n"


def results_of(outcomes):
    """(crossing, bench, result) rows from {crossing: {bench: Outcome}}."""
    return [(crossing, bench, outcome.result)
            for crossing, benches in outcomes.items() for bench, outcome in benches.items()]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(corner, benches, out, config=CONFIG, codes=None, folder=None):
    """One signoff sim at one crossing; its stdout, stderr and exit code go into its folder.

    codes, where given, are set by --at for every bench of the run.
    """
    folder = folder or out / corner
    argv = ["signoff", "sim", config, *benches, "--corner", corner, "--out", str(folder), "-j", "1"]
    for name in CODE_NAMES if codes else ():
        argv += ["--at", f"{name}={codes[name]}"]
    note(f"{corner}: {' '.join(argv)}")
    started = time.monotonic()
    try:
        done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CrossingsError(f"signoff did not start: {error}") from None
    # signoff empties the folder when it starts, so the record is written after it ends.
    target = ROOT / folder
    target.mkdir(parents=True, exist_ok=True)
    (target / "sim.out").write_text(done.stdout)
    (target / "sim.err").write_text(done.stderr)
    (target / "sim.rc").write_text(f"{done.returncode}\n")
    note(f"{corner}: exit {done.returncode} after {time.monotonic() - started:.0f} s")
    return done.returncode


def note(text):
    print(f"crossings: {text}", file=sys.stderr, flush=True)


def chosen(benches, wanted):
    """The benches of --benches, each of the configuration, in the order given."""
    if wanted is None:
        return benches
    names = [name for name in wanted.split(",") if name]
    if not names or len(set(names)) != len(names):
        raise CrossingsError(f"--benches {wanted!r} names no bench, or one twice")
    if unknown := [name for name in names if name not in benches]:
        raise CrossingsError(f"--benches names {', '.join(unknown)}, not benches of the configuration")
    return names


def sweep(config, corners, benches, out, points=DEFAULT_POINTS):
    """Every bench at every crossing, then the startup bench at each point.

    A point that needs the trim search's codes waits for its crossing's
    search, so at most AT_ONCE runs (and ngspice processes) are under way at
    any time.
    """
    points = points if STARTUP in benches else ()
    with concurrent.futures.ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
        mains = {pool.submit(run, corner, benches, out, config): corner for corner in corners}
        waiting = [pool.submit(run, corner, [STARTUP], out, config, RESET_CODES, point_folder(out, corner, "reset"))
                   for corner in corners if "reset" in points]
        trimmed = [kind for kind in points if kind != "reset"]
        for future in concurrent.futures.as_completed(mains):
            future.result()
            corner = mains[future]
            if not (trimmed and TRIM in benches):
                continue
            try:
                codes = trimmed_codes(collect(ROOT / out / corner, corner, benches)[TRIM])
            except CrossingsError as error:
                note(f"{corner}: no startup at the trimmed codes: {error}")
                continue
            waiting += [pool.submit(run, corner, [STARTUP], out, config, point_codes(kind, codes),
                                    point_folder(out, corner, kind)) for kind in trimmed]
        for future in waiting:
            future.result()


def main(argv):
    parser = argparse.ArgumentParser(description="the crossings sweep of sweeps/crossings.toml or another sweep file")
    parser.add_argument("--table", action="store_true", help="remake the table from the last run, simulating nothing")
    parser.add_argument("--config", default=CONFIG, help="a sweep configuration of the project")
    parser.add_argument("--benches", help="these benches of it, with commas between them")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs and the table")
    parser.add_argument("--points", default=",".join(DEFAULT_POINTS),
                        help=f"startup points with commas between them, of {', '.join(POINTS)}")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        points = parse_points(args.points)
        corners, benches = read_config(ROOT / args.config)
        benches = chosen(benches, args.benches)
        if not args.table:
            sweep(args.config, corners, benches, args.out, points)
        outcomes = {corner: collect(ROOT / args.out / corner, corner, benches) for corner in corners}
        rows = results_of(outcomes)
        if STARTUP in benches:
            rows += startup_rows(outcomes, args.out, TRIM in benches, points)
        text = table(rows)
    except CrossingsError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    (ROOT / args.out / TABLE).write_text(text)
    sys.stdout.write(text)
    note(f"{args.out / TABLE} written after {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
