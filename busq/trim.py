# -----------------------------------------------------------------------------
# trim.py       Trim search and the benches built on it
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from busq import bias_chain, measure


ROOT    = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture.inc"
FIXTURE_FD = ROOT / "benches" / "fixture_fd.inc"
MODES   = ("trim", "thd", "noise", "dr", "held")

# An oscillating filter at mid-scale codes has no finite Q, and says so.
MAY_BE_INFINITE = {"q_raw"}


# -----------------------------------------------------------------------------
# Targets
# -----------------------------------------------------------------------------

CODES           = 16
MID_CODE        = 8
F0_TARGET       = 40e6            # Hz
Q_TARGET        = 8.0
Q_WINDOW        = (6.8, 9.2)
F0_WINDOW       = (38.8, 41.2)    # MHz
DECAY_LIMIT     = 0.5             # envelope from 300 to 400 ns over the first peak
MAX_MOVES       = 3               # one A step moves Q by about 1


# -----------------------------------------------------------------------------
# Simulation settings
# -----------------------------------------------------------------------------

AC_START        = 20e6            # Hz
AC_STOP         = 80e6
AC_POINTS       = 200             # per decade
MAX_STEP        = 0.2e-9          # s

# A sharp kick leaks through to out as a small dip ahead of the ringing.
# impulse_response skips it, and the first peak must still be half the largest.
KICK_START      = 20e-9           # s
KICK_WIDTH      = 2e-9
KICK_CHARGE     = 20e-15          # C
IMPULSE_STOP    = 600e-9
SEARCH_STOP     = 440e-9          # 20 ns past the decay window
FIRST_PEAK      = 0.5             # of the largest excursion, least first peak

TONES           = (20e6, 40e6, 80e6)
TONE_OUT        = 5e-6            # A peak at out, 40 MHz tone
SETTLE          = 400e-9          # s
TONE_STOP       = 510e-9          # two whole periods of 20 MHz after settling

THD_OUT         = 10e-6           # A peak at out
PEAK_RANGE      = (1e-7, 1e-4)    # A peak at out, for --peak
THD_TOLERANCE   = 0.05
HARMONICS       = 5
DR_THD          = -35.0           # dBc
DR_RANGE        = (2e-6, 100e-6)  # A peak at out
DR_RANGE_FD     = (2e-6, 400e-6)  # the pair clips near its taps' DC before THD reaches -35 dBc
DR_RUNS         = 6

NOISE_BAND      = (1e6, 200e6)    # Hz
NOISE_POINTS    = 400             # linear, so the sweep ends on 200 MHz
NOISE_LISTED    = 10
NOISE_ROLES     = 24
NOISE_CLOSURE   = 0.01            # device sum against the total, relative

# A reset reloads the kit and costs more than an AC sweep, so codes change
# between the runs of one process by current overlays on the trim pins.
TRIM_PINS       = ("a3", "a2", "a1", "a0", "f3", "f2", "f1", "f0")
TRIM_R          = 1e3             # Ohm, the fixture's trim pin resistors
PIN_MATCH       = 1e-3            # V, overlaid pin against its level
CODE_PARAMETERS = ("code_a", "code_f")
OVERLAY_VECTORS = (*(f"level_{pin}" for pin in TRIM_PINS), "level_vdd")

# PMOS current sources that feed nodes, on vbp and vbq
CURRENT_SOURCES = {
    "mpc": "xdut.xcore.xa.xmpc",
    "mpt": "xdut.xcore.xa.xmpt",
    "mpb": "xdut.xcore.xb.xmpb",
    "mpr": "xdut.xcore.xb.xmpr",
    "mpi": "xdut.xin.xmpi",
}



# -----------------------------------------------------------------------------
# Single-ended and fully differential filters
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    """How a fixture is driven and read.

    inputs holds (suffix, node, sign) for each driven input. The output is
    the vector output, built by the let lines from the saved currents, and
    sense turns it into the voltage nout for .noise.
    """
    fixture:         Path
    inputs:          tuple
    saved:           str
    lets:            tuple
    output:          str
    sense:           tuple
    noise_source:    str
    current_sources: dict = field(default_factory=dict)
    dr_range:        tuple = DR_RANGE


SINGLE_ENDED = Variant(
    fixture=FIXTURE, inputs=(("", "in", ""),), saved="i(vout)", lets=(), output="i(vout)",
    sense=("Hsense nout 0 Vout 1",), noise_source="isig", current_sources=CURRENT_SOURCES)

# i_out = i(outp) - i(outn), with the inputs driven in antiphase
DIFFERENTIAL = Variant(
    fixture=FIXTURE_FD, inputs=(("p", "inp", ""), ("n", "inn", "-")), saved="i(voutp) i(voutn)",
    lets=("let iout = i(voutp) - i(voutn)",), output="iout",
    sense=("Hsensep nout nsense Voutp 1", "Hsensen nsense 0 Voutn -1"), noise_source="isigp",
    current_sources={
        "mpap": "xdut.xcore.xa.xmpap",
        "mpbp": "xdut.xcore.xb.xmpbp",
        "mptp": "xdut.xcore.xa.xmptp",
        "mpcp": "xdut.xcore.xa.xmpcp",
        "mpip": "xdut.xinp.xmpi",
    },
    dr_range=DR_RANGE_FD)

VARIANTS = {"se": SINGLE_ENDED, "fd": DIFFERENTIAL}


def variant_of(settings):
    return VARIANTS[settings.get("variant", "se")]


def write_output(output, variant):
    """Control lines that build the output vector and write it to output."""
    return [*variant.lets, f"wrdata {output} {variant.output}"]


LOG_ERROR = re.compile(
    r"^[ \t]*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such vector|no such command|could not find|unable to open|"
    r"is not a valid|undefined parameter|too (few|many) parameters|doanalyses|"
    r"cannot|can't",
    re.I | re.M)


class TrimError(Exception):
    pass


# -----------------------------------------------------------------------------
# Code decisions
# -----------------------------------------------------------------------------

def pick_nearest(values, target, what, fail_off_range=True, window=None):
    """Code whose value lies nearest target, over a full code range.

    values[code] is the figure at that code. Where the nearest code is an end
    of the range, the step at that end is carried one code further; if that
    code would lie nearer still, the range has run out, unless the end code's
    value already lies inside window. A first pick that transients check later
    keeps the end code instead.
    """
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise TrimError(f"{what}: values are not numbers: {values!r}") from None
    if len(values) < 2:
        raise TrimError(f"{what}: {len(values)} codes, at least 2 are needed")
    if not all(math.isfinite(value) for value in values):
        raise TrimError(f"{what}: a value is not finite: {values}")

    distance = [abs(value - target) for value in values]
    best = min(range(len(values)), key=lambda code: (distance[code], code))

    # off either end
    ends = {0: (values[0], values[1], -1), len(values) - 1: (values[-1], values[-2], len(values))}
    if best in ends and fail_off_range:
        end, inner, beyond = ends[best]
        inside = window is not None and window[0] <= end <= window[1]
        if abs(2 * end - inner - target) < distance[best] and not inside:
            raise TrimError(f"{what} range runs out: code {best} gives {end:.4g}, the target "
                            f"{target:.4g} needs code {beyond}, outside 0 to {len(values) - 1}")
    return best


def first_a_code(qs):
    """A code that the impulse checks start from: the AC Q nearest the target.

    The top code has no code above to check its decay against, so a pick
    there starts one below it and moves up only if the transient asks.
    """
    return min(pick_nearest(qs, Q_TARGET, "A code", fail_off_range=False), len(qs) - 2)


def a_move(q, decay_above, window=Q_WINDOW, limit=DECAY_LIMIT):
    """Step for the A code from the impulse at the code and at the code above.

    A Q outside the window moves one step toward it (an undamped ring has
    q = inf and moves down). A code whose next code up does not decay moves
    down.
    """
    try:
        q = float(q)
        decay_above = float(decay_above)
    except (TypeError, ValueError):
        raise TrimError(f"impulse result undecided: q {q!r}, decay above {decay_above!r}") from None
    if math.isnan(q) or not math.isfinite(decay_above) or decay_above < 0:
        raise TrimError(f"impulse result undecided: q {q}, decay above {decay_above}")
    if q < window[0]:
        return 1
    if q > window[1]:
        return -1
    if decay_above > limit:
        return -1
    return 0


def settle_a(start, impulses, highest=CODES - 1, max_moves=MAX_MOVES, rising=False):
    """A code after the impulse checks, from the code that the AC chose.

    impulses(codes) returns {code: impulse result} for the codes asked. Returns
    the code and the results at it and at the code above. rising says that
    the AC Q rises with the A code, so centring may walk (see walk_a).
    """
    known = {}
    visited = []
    code = start
    while True:
        if code < 0 or code + 1 > highest:
            raise TrimError(f"A code range runs out: the check needs codes {code} and {code + 1}, "
                            f"outside 0 to {highest} (visited {visited}; {_impulse_table(known)})")
        if code in visited:
            raise TrimError(f"no A code fits: the search returns to code {code} "
                            f"(visited {visited}, {_impulse_table(known)})")
        if len(visited) > max_moves:
            raise TrimError(f"A search took more than {max_moves} moves from code {start} "
                            f"(visited {visited}, {_impulse_table(known)})")
        visited.append(code)

        fetch((code, code + 1), known, impulses)
        step = a_move(known[code]["q"], known[code + 1]["decay"])
        if step == 0:
            code = centre_a(code, known, impulses, highest, rising=rising)
            return code, known[code], known[code + 1]
        code += step


def fetch(codes, known, impulses):
    """Impulse results of the codes not yet known, asked in one call, into known."""
    wanted = [c for c in codes if c not in known]
    if wanted:
        found = impulses(wanted)
        missing = [c for c in wanted if c not in found]
        if missing:
            raise TrimError(f"no impulse result for A codes {missing}")
        known.update({c: found[c] for c in wanted})


def in_window(q, window=Q_WINDOW):
    return window[0] <= q <= window[1]


def centre_a(code, known, impulses, highest=CODES - 1, window=Q_WINDOW, limit=DECAY_LIMIT, rising=False):
    """Code nearest Q_TARGET in 1/Q among the fitting codes around code.

    One A step spans most of the Q window, so a first fitting code often sits
    at an edge while its neighbour lies nearer the middle. A code fits when
    its impulse Q lies in the window and the code above it decays. known is
    filled in with whatever impulses the neighbours need. Where Q rises with
    the code, walk_a finds the same code with fewer impulses.
    """
    if rising:
        walked = walk_a(code, known, impulses, highest, window, limit)
        if walked is not None:
            return walked
    fitting = [code]
    low, high = code, code
    while True:
        down = low - 1 if low > 0 else None
        up = high + 1 if high + 2 <= highest and in_window(float(known[high + 1]["q"]), window) else None
        fetch([c for c in (down, None if up is None else up + 1) if c is not None], known, impulses)
        grew = False
        if down is not None and in_window(float(known[down]["q"]), window):
            a_move(known[down]["q"], known[low]["decay"], window, limit)
            fitting.append(down)
            low, grew = down, True
        if up is not None and a_move(known[up]["q"], known[up + 1]["decay"], window, limit) == 0:
            fitting.append(up)
            high, grew = up, True
        if not grew:
            break
    return min(sorted(fitting), key=lambda c: abs(1 / float(known[c]["q"]) - 1 / Q_TARGET))


def walk_a(code, known, impulses, highest=CODES - 1, window=Q_WINDOW, limit=DECAY_LIMIT):
    """centre_a's code, walked to from code one fitting step at a time.

    Where 1/Q falls with the code, its distance from 1/Q_TARGET falls and
    then rises, so the nearest fitting code is the last step that comes
    nearer, and no code beyond it or behind the start can be nearer. The
    walk asks one impulse a step instead of both neighbours of every fitting
    code. Returns None where two impulses show Q not rising, so the caller
    grows the whole fitting range instead.
    """
    def distance(c):
        return abs(1 / float(known[c]["q"]) - 1 / Q_TARGET)

    while True:
        q = float(known[code]["q"])
        if q < Q_TARGET:
            up = code + 1
            q_up = float(known[up]["q"])
            if not q_up > q:
                return None
            if up + 1 > highest or not in_window(q_up, window) or not distance(up) < distance(code):
                return code
            fetch([up + 1], known, impulses)
            if a_move(q_up, known[up + 1]["decay"], window, limit) != 0:
                return code
            code = up
        elif q > Q_TARGET:
            if code == 0:
                return code
            down = code - 1
            fetch([down], known, impulses)
            q_down = float(known[down]["q"])
            if not q_down < q:
                return None
            if not in_window(q_down, window) or distance(down) > distance(code):
                return code
            a_move(q_down, known[code]["decay"], window, limit)
            code = down
        else:
            return code


def rises(qs):
    """True where 1/Q falls at every step of the code, through 0 beyond oscillation."""
    inverse = [1 / float(q) for q in qs]
    return all(upper < lower for lower, upper in zip(inverse, inverse[1:]))


def a_step(qs, code):
    """Largest change of 1/Q from code to either neighbouring A code, by AC.

    qs[code] is the AC Q at every A code. A pair past oscillation has a
    negative Q, so 1/Q stays continuous through it.
    """
    try:
        values = [float(q) for q in qs]
        inverse = [1 / value for value in values]
    except (TypeError, ValueError, ZeroDivisionError):
        raise TrimError(f"A step: Q values are not finite non-zero numbers: {qs!r}") from None
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise TrimError(f"A step: needs at least 2 finite Q values: {qs!r}")
    if not isinstance(code, int) or not 0 <= code < len(inverse):
        raise TrimError(f"A step: code {code!r} lies outside 0 to {len(inverse) - 1}")
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c < len(inverse)]
    return max(abs(inverse[code] - inverse[c]) for c in neighbours)


def a_floor(qs):
    """1/Q by AC at A code 0000, the most loss that the A trim can leave.

    qs[code] is the AC Q at every A code. A pair that oscillates even there
    has a negative Q, and the figure is negative with it.
    """
    try:
        first = float(qs[0])
        inverse = 1 / first
    except (TypeError, ValueError, ZeroDivisionError, IndexError, KeyError):
        raise TrimError(f"A floor: no finite non-zero Q at A code 0000: {qs!r}") from None
    if not math.isfinite(inverse) or inverse == 0:
        raise TrimError(f"A floor: no finite non-zero Q at A code 0000: {qs!r}")
    return inverse


def _impulse_table(known):
    return ", ".join(f"code {code}: q {known[code]['q']:.3g} decay {known[code]['decay']:.3g}"
                     for code in sorted(known))


def bandwidth_q(freq, response):
    return measured(measure.bandwidth_q, freq, response, what="AC Q")


def amplitude_at(freq, response, frequency):
    """Magnitude of an AC response at one frequency, on log axes between points."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if not freq[0] <= frequency <= freq[-1]:
        raise TrimError(f"{frequency:.4g} Hz lies outside the AC sweep")
    return float(np.exp(np.interp(np.log(frequency), np.log(freq), np.log(magnitude))))


def threshold_crossing(points, level):
    """Amplitude at which THD reaches level, on log amplitude between bracket ends.

    points holds (amplitude, thd_dbc) pairs. The crossing must be bracketed by
    an amplitude below level and a larger one above it.
    """
    points = sorted(points)
    if not points or any(not math.isfinite(a) or a <= 0 or not math.isfinite(d) for a, d in points):
        raise TrimError(f"THD points undecided: {points}")
    below = [(a, d) for a, d in points if d < level]
    above = [(a, d) for a, d in points if d >= level]
    if not below or not above or below[-1][0] >= above[0][0]:
        raise TrimError(f"THD {level} dBc is not bracketed by {_thd_table(points)}")
    (a_low, d_low), (a_high, d_high) = below[-1], above[0]
    fraction = (level - d_low) / (d_high - d_low)
    return a_low * (a_high / a_low) ** fraction


def _thd_table(points):
    return ", ".join(f"{1e6 * a:.3g} uA: {d:.1f} dBc" for a, d in points)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def netlist(settings):
    """Deck up to .control. Every run uses the same cards, so each mismatch
    sample draws the same devices in every ngspice process."""
    variant = variant_of(settings)
    lines = [
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".param code_a = {settings.get('code_a', MID_CODE)} code_f = {settings.get('code_f', MID_CODE)} iref_scale = {settings.get('iref_scale', 1):.6g}",
        f".param tone_low = {settings.get('tone_low', 0):.6g} tone_mid = {settings.get('tone_mid', 0):.6g}",
        f".param tone_high = {settings.get('tone_high', 0):.6g} kick = {settings.get('kick', 0):.6g}",
        f".include {variant.fixture}",
        *source_lines(settings),
        "",
        "* Output current as a voltage, for .noise",
        *variant.sense,
        "",
        "* Stimuli into in, beside Isig",
    ]
    for suffix, node, sign in variant.inputs:
        lines += [
            f"Ilow{suffix}   0 {node} sin(0 {{{sign}tone_low}} {TONES[0]:.0f})",
            f"Imid{suffix}   0 {node} sin(0 {{{sign}tone_mid}} {TONES[1]:.0f})",
            f"Ihigh{suffix}  0 {node} sin(0 {{{sign}tone_high}} {TONES[2]:.0f})",
            f"Ikick{suffix}  0 {node} pwl(0 0 {KICK_START:.6g} 0 {KICK_START + KICK_WIDTH / 2:.6g} {{{sign}kick}} "
            f"{KICK_START + KICK_WIDTH:.6g} 0)",
        ]
    lines += ["", "* Trim overlays, off in the cards", *(f"Gtrim_{pin} 0 trim_{pin} vdd 0 0" for pin in TRIM_PINS)]
    return "\n".join(lines)


def deck(title, runs, environment):
    """A deck whose control block runs each (parameters, commands) in turn.

    Codes that differ from the cards are set by the trim overlays. Other
    parameters are set by alterparam and reset, after which every overlay
    is set again. A deck that uses the overlays first sets every pin to its
    other level and writes the pins, for overlay_check.
    """
    first = dict(runs[0][0])
    cards = card_codes(environment | first)
    lines = [f"* busq trim: {title}", netlist(environment | first), "", ".control",
             "set num_threads = 1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    codes = run_codes(runs, environment)
    if any(code != cards for code in codes):
        flipped = {pin: 1 - 2 * level for pin, level in pin_levels(cards).items()}
        lines += overlay_lines(flipped) + ["op", *(f"let level_{pin} = v(trim_{pin})" for pin in TRIM_PINS),
                                           "let level_vdd = v(vdd)",
                                           f"wrdata {title}_overlay.txt {' '.join(OVERLAY_VECTORS)}"]
        lines += overlay_lines(dict.fromkeys(TRIM_PINS, 0))
    current = dict(first)
    overlay = dict.fromkeys(TRIM_PINS, 0)
    for number, ((parameters, commands), code) in enumerate(zip(runs, codes)):
        changed = {name: value for name, value in parameters.items()
                   if name not in CODE_PARAMETERS and current.get(name) != value}
        if number and changed:
            lines += [f"alterparam {name} = {value:.6g}" for name, value in changed.items()]
            lines.append("reset")
            overlay = {}
        current.update(changed)
        wanted = {pin: level - pin_levels(cards)[pin] for pin, level in pin_levels(code).items()}
        lines += overlay_lines({pin: step for pin, step in wanted.items() if overlay.get(pin) != step})
        overlay = wanted
        lines += commands
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def card_codes(settings):
    return {name: int(settings.get(name, MID_CODE)) for name in CODE_PARAMETERS}


def run_codes(runs, environment):
    """Codes of each run. A run that names no code keeps the one before."""
    codes = card_codes(environment | dict(runs[0][0]))
    found = []
    for parameters, _ in runs:
        codes = codes | {name: int(parameters[name]) for name in CODE_PARAMETERS if name in parameters}
        found.append(codes)
    return found


def pin_levels(codes):
    """Logic level of each trim pin at codes {"code_a": ..., "code_f": ...}."""
    return {pin: (codes[f"code_{pin[0]}"] >> int(pin[1])) & 1 for pin in TRIM_PINS}


def overlay_lines(steps):
    """alter lines that move each pin by steps[pin] levels from its card."""
    return [f"alter gtrim_{pin} gain = {step / TRIM_R:.6g}" for pin, step in steps.items()]


def overlay_check(path, cards):
    """Every pin at the level opposite its card, read with all overlays on.

    A pin resistor other than TRIM_R or an overlay that did not take moves a
    pin off its level, so the deck's codes would be wrong.
    """
    data = read(path, list(OVERLAY_VECTORS))
    if len(data["level_vdd"]) != 1:
        raise TrimError(f"{path}: {len(data['level_vdd'])} rows, an operating point has one")
    vdd = float(data["level_vdd"][0])
    levels = pin_levels(cards)
    wrong = {pin: float(data[f"level_{pin}"][0]) for pin in TRIM_PINS
             if not abs(float(data[f"level_{pin}"][0]) - (1 - levels[pin]) * vdd) <= PIN_MATCH}
    if not vdd > 0 or wrong:
        raise TrimError(f"{path}: the trim overlays leave pins off their levels at vdd {vdd:.4g} V: "
                        + ", ".join(f"trim_{pin} {value:.4g} V" for pin, value in wrong.items()))


def simulate(name, runs, outputs, environment):
    """Run one deck in the run folder and return the paths of its outputs."""
    folder = environment["folder"]
    cards = card_codes(environment | dict(runs[0][0]))
    overlaid = any(code != cards for code in run_codes(runs, environment))
    paths = [folder / output for output in outputs]
    check = folder / f"{name}_overlay.txt"
    for path in [*paths, check]:
        path.unlink(missing_ok=True)
    run_ngspice(folder, name, deck(name, runs, environment))

    missing = [path.name for path in paths + [check] * overlaid if not path.exists()]
    if missing:
        raise TrimError(f"ngspice wrote no {', '.join(missing)}; see {folder / f'{name}.log'}")
    if overlaid:
        overlay_check(check, cards)
    return paths


def run_ngspice(folder, name, text):
    """Writes text as folder/name.sp, runs it and returns its log, which must be clean."""
    source, log = folder / f"{name}.sp", folder / f"{name}.log"
    source.write_text(text)
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT)
    except OSError as error:
        raise TrimError(f"ngspice did not start: {error}") from None
    output = log.read_text(errors="replace")
    line = log_error(output)
    if done.returncode != 0 or line:
        raise TrimError(f"ngspice failed on {source.name}: {line or f'exit code {done.returncode}'}; see {log}")
    return output


def log_error(text):
    """First line of an ngspice log that voids its results, or None."""
    found = LOG_ERROR.search(text)
    if not found:
        return None
    return text[text.rfind("\n", 0, found.start()) + 1:].split("\n")[0].strip()


def read(path, columns):
    try:
        return measure.read_wrdata(path, columns)
    except (OSError, ValueError) as error:
        raise TrimError(str(error)) from None


def measured(function, *arguments, what):
    try:
        return function(*arguments)
    except ValueError as error:
        raise TrimError(f"{what}: {error}") from None


# -----------------------------------------------------------------------------
# Analyses
# -----------------------------------------------------------------------------

def ac_sweeps(name, points, environment):
    """AC response at out for each (code_f, code_a), in one process."""
    variant = variant_of(environment)
    runs = []
    outputs = []
    for code_f, code_a in points:
        output = f"{name}_f{code_f}_a{code_a}.txt"
        runs.append(({"code_f": code_f, "code_a": code_a},
                     [f"ac dec {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}", *write_output(output, variant)]))
        outputs.append(output)
    paths = simulate(name, runs, outputs, environment)

    sweeps = {}
    for point, path in zip(points, paths):
        data = read(path, [variant.output])
        if not np.iscomplexobj(data[variant.output]):
            raise TrimError(f"{path}: {variant.output} is not complex, so it is no AC response")
        sweeps[point] = (data["frequency"], data[variant.output])
    return sweeps


def transients(name, runs, stops, environment):
    """Output current of one transient per parameter set and stop time, in one process."""
    variant = variant_of(environment)
    deck_runs = []
    outputs = []
    for number, (parameters, stop) in enumerate(zip(runs, stops, strict=True)):
        output = f"{name}_{number}.txt"
        deck_runs.append((parameters, [f"save {variant.saved}", f"tran {MAX_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
                                       *write_output(output, variant)]))
        outputs.append(output)
    paths = simulate(name, deck_runs, outputs, environment)

    traces = []
    for path, stop in zip(paths, stops):
        data = read(path, [variant.output])
        if data["time"][-1] < stop * (1 - 1e-6):
            raise TrimError(f"{path}: the transient ends at {data['time'][-1]:.4g} s, before {stop:.4g} s")
        traces.append((data["time"], data[variant.output]))
    return traces


def impulses(points, environment, whole=()):
    """Impulse figures at each (code_f, code_a).

    A decaying ring is largest in its first period after the decay window,
    so the search's records end at SEARCH_STOP with the same figures up to
    a Q of about 12. Points in whole, whose Q may be higher, run to
    IMPULSE_STOP.
    """
    runs = [{"code_f": f, "code_a": a, "kick": 2 * KICK_CHARGE / KICK_WIDTH} for f, a in points]
    stops = [IMPULSE_STOP if point in whole else SEARCH_STOP for point in points]
    traces = transients("impulse_" + "_".join(f"f{f}a{a}" for f, a in points), runs, stops, environment)

    results = {}
    for point, (time, current) in zip(points, traces):
        what = f"impulse at code_f {point[0]}, code_a {point[1]}"
        result = measured(measure.impulse_response, time, current, KICK_START, what=what)
        check_first_peak(result, what)
        results[point] = result
        note(f"impulse f{point[0]} a{point[1]}: q {result['q']:.3f}, ring {result['ring_pct']:.3g} %, "
             f"decay {result['decay']:.3g}, f_ring {result['f_ring_hz'] / 1e6:.2f} MHz")
    return results


def check_first_peak(result, what):
    """A feedthrough lobe ahead of the ringing must not pass for the first peak.

    A ring that grows (q = inf) has its largest excursion at the end of the
    record by nature, so only a decaying ring is held to the rule.
    """
    if result["q"] == math.inf:
        return
    if not result["peak"] >= FIRST_PEAK * result["largest"]:
        raise TrimError(f"{what}: first peak {result['peak']:.3g} A is below "
                        f"{FIRST_PEAK:.0%} of the largest excursion {result['largest']:.3g} A")


def tone_runs(name, runs, environment):
    return transients(name, runs, [TONE_STOP] * len(runs), environment)


def fundamental(time, current):
    return measured(measure.tone_amplitude, time, current, TONES[1], SETTLE, what="40 MHz tone")


def thd(time, current):
    return measured(measure.thd_dbc, time, current, TONES[1], SETTLE, HARMONICS, what="THD")


def noise(found, environment):
    """Output noise, the per-device breakdown and the current sources' margins."""
    variant = variant_of(environment)
    sources = variant.current_sources
    if not sources:
        raise TrimError("no current sources are listed for this filter's noise bench")
    probes = []
    for short, device in sources.items():
        instance = f"@n.{device}.nsg13_lv_pmos"
        probes += [f"let vds_{short} = {instance}[vds]", f"let vdsat_{short} = {instance}[vdss]"]
    names = [f"{kind}_{short}" for short in sources for kind in ("vds", "vdsat")]
    commands = ["op", *probes, f"wrdata noise_op.txt {' '.join(names)}",
                f"noise v(nout) {variant.noise_source} lin {NOISE_POINTS} {NOISE_BAND[0]:.6g} {NOISE_BAND[1]:.6g} 1",
                "setplot noise1", "wrdata noise_spectrum.txt onoise_spectrum",
                "setplot noise2", "print all > noise_devices.txt"]
    operating, spectrum, devices = simulate("noise", [(codes_of(found), commands)],
                                            ["noise_op.txt", "noise_spectrum.txt", "noise_devices.txt"],
                                            environment)

    # integrated output noise
    data = read(spectrum, ["onoise_spectrum"])
    rms = measured(measure.integrated_noise, data["frequency"], data["onoise_spectrum"], *NOISE_BAND,
                   what="output noise")

    # saturation margins
    point = read(operating, names)
    margins = {}
    for short in sources:
        vds, vdsat = (float(point[f"{kind}_{short}"][0]) for kind in ("vds", "vdsat"))
        margins[short] = abs(vds) - abs(vdsat)

    return rms, margins, device_noise(devices)


def device_noise(path):
    """RMS output noise of each device, from ngspice's integrated noise plot.

    PSP's OSDI entries carry one unsuffixed value per device that is not its
    total, so each device is the root sum of squares of its suffixed sources.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(str(error)) from None

    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*", line)
        if found:
            try:
                value = float(found[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value < 0:
                raise TrimError(f"{path}: {line.strip()!r} holds no noise figure")
            values.setdefault(found[1], []).append(value)
    if None not in values:
        raise TrimError(f"{path}: no onoise_total")
    total = values.pop(None)[0]

    parents = {name for name in values if any(other.startswith(name + "_") for other in values)}
    devices = {}
    for name, entries in values.items():
        if name in parents:
            continue
        owners = [parent for parent in parents if name.startswith(parent + "_")]
        owner = max(owners, key=len) if owners else name
        devices[owner] = devices.get(owner, 0.0) + sum(value ** 2 for value in entries)

    summed = math.sqrt(sum(devices.values()))
    if not total > 0 or abs(summed / total - 1) > NOISE_CLOSURE:
        raise TrimError(f"{path}: devices add to {summed:.4g}, the total is {total:.4g}")
    return {name: math.sqrt(power) for name, power in devices.items()}


def device_label(name):
    name = re.sub(r"^n\.", "", name)
    name = re.sub(r"\.nsg13_\w+$", "", name)
    return re.sub(r"\W", "_", name)


# Devices inside the core are grouped by role, every other block as a whole.
CORE_PATH       = ("xdut", "xcore")
SIDES           = {"p": "n", "n": "p"}


def instance_path(name):
    """Instance path of a noise source without its unit index.

    n.xdut.xcore.xq.xmq1p_3.nsg13_lv_nmos gives (xdut, xcore, xq, xmq1p). The
    device letter that ngspice puts ahead of a subcircuit path is dropped.
    """
    name = re.sub(r"^[a-z]\.", "", name)
    name = re.sub(r"\.nsg13_\w+$", "", name)
    return tuple(re.sub(r"_\d+$", "", part) for part in name.split("."))


def device_roles(names):
    """Role of each noise source, as a dotted path.

    A p or n that ends a path part is a side where the same path with the
    other letter exists, and is dropped, so both halves share a role. Inside
    the core the role is the device, elsewhere the block under the top level
    (the bias block, the input stages, each load), and a device at the top
    level is its own role.
    """
    paths = {name: instance_path(name) for name in names}
    present = set(paths.values())
    roles = {}
    for name, path in paths.items():
        parts = list(path)
        for index, part in enumerate(path):
            if part[-1:] in SIDES and path[:index] + (part[:-1] + SIDES[part[-1]],) + path[index + 1:] in present:
                parts[index] = part[:-1]
        if tuple(parts[:len(CORE_PATH)]) != CORE_PATH:
            parts = parts[:2] if parts[0] == CORE_PATH[0] else parts[:1]
        roles[name] = ".".join(parts)
    return roles


def role_noise(devices):
    """RMS output noise of each role, its devices added in power."""
    roles = device_roles(devices)
    power = {}
    for name, value in devices.items():
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"noise of {name} is {value!r}, not a number") from None
        if not math.isfinite(value) or value < 0:
            raise TrimError(f"noise of {name} is {value}, not a noise figure")
        power[roles[name]] = power.get(roles[name], 0.0) + value ** 2
    if not power:
        raise TrimError("no device noise to group")
    return {role: math.sqrt(total) for role, total in power.items()}


def largest(values, count):
    """The count largest (name, value) pairs, ties in name order."""
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:count]


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def f_peaks(name, code_a, environment):
    """AC peak in MHz at every f0 code for one A code."""
    sweeps = ac_sweeps(name, [(code, code_a) for code in range(CODES)], environment)
    peaks = [measured(measure.peak_frequency, *sweeps[(code, code_a)], what=f"AC peak at code_f {code}") / 1e6
             for code in range(CODES)]
    note(f"f0 in MHz by code_f at code_a {code_a}: " + " ".join(f"{peak:.2f}" for peak in peaks))
    return peaks


def a_sweeps(name, code_f, environment):
    """AC at every A code for one f0 code, and the Q of each."""
    sweeps = ac_sweeps(name, [(code_f, code) for code in range(CODES)], environment)
    qs = []
    for code in range(CODES):
        try:
            qs.append(bandwidth_q(*sweeps[(code_f, code)]))
        except TrimError as error:
            raise TrimError(f"AC at code_f {code_f}, code_a {code}: {error}") from None
    note(f"AC q by code_a at code_f {code_f}: " + " ".join(f"{q:.2f}" for q in qs))
    return sweeps, qs


def search(environment, raw=False):
    """Trim codes by AC, then the A code checked and moved by impulse transients."""
    result = {}

    # f0 code from AC peaks at mid-scale A
    peaks = f_peaks("ac_f", MID_CODE, environment)
    code_f = environment.get("code_f")
    if code_f is None:
        code_f = pick_nearest(peaks, F0_TARGET / 1e6, "f0 code", window=F0_WINDOW)
    result["f0_raw_mhz"] = peaks[MID_CODE]

    # A code from AC bandwidth
    sweeps, qs = a_sweeps("ac_a", code_f, environment)
    code_a = first_a_code(qs)

    # f0 moves with A, so a part that needs an A code far from mid-scale
    # picks its f0 code again at that A code
    if environment.get("code_f") is None and code_a != MID_CODE:
        moved = pick_nearest(f_peaks("ac_f2", code_a, environment), F0_TARGET / 1e6, "f0 code", window=F0_WINDOW)
        if moved != code_f:
            code_f = moved
            sweeps, qs = a_sweeps("ac_a2", code_f, environment)
            code_a = first_a_code(qs)

    # impulse checks, with the mid-scale impulse in the first process
    known = {}
    middle = [(MID_CODE, MID_CODE)] if raw else []
    waiting = list(middle)

    def impulses_at(codes):
        points = [(code_f, code) for code in codes]
        points += [point for point in waiting if point not in points]
        waiting.clear()
        known.update(impulses(points, environment, whole=middle))
        return {code: known[(code_f, code)] for code in codes}

    try:
        code_a, chosen, above = settle_a(code_a, impulses_at, rising=rises(qs))
    except TrimError as error:
        raise TrimError(f"{error}; AC q by code_a: {' '.join(f'{q:.2f}' for q in qs)}") from None
    if raw:
        if (MID_CODE, MID_CODE) not in known:
            known.update(impulses(middle, environment, whole=middle))
        result["q_raw"] = known[(MID_CODE, MID_CODE)]["q"]

    response = sweeps[(code_f, code_a)]
    result.update({
        "code_f":       code_f,
        "code_a":       code_a,
        "f0_mhz":       measured(measure.peak_frequency, *response, what="AC peak at the chosen codes") / 1e6,
        "gain_40":      amplitude_at(*response, TONES[1]),
        "q":            chosen["q"],
        "ring_pct":     chosen["ring_pct"],
        "decay_chosen": chosen["decay"],
        "decay_above":  above["decay"],
        "a_step":       a_step(qs, code_a),
        "a_floor":      a_floor(qs),
    })
    note(f"chosen code_f {code_f}, code_a {code_a}")
    return result


def codes_of(found):
    return {"code_f": found["code_f"], "code_a": found["code_a"]}


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def bench_trim(environment):
    found = search(environment, raw=True)

    # equal tones at 20, 40 and 80 MHz
    size = TONE_OUT / found["gain_40"]
    tones = codes_of(found) | {"tone_low": size, "tone_mid": size, "tone_high": size}
    (time, current), = tone_runs("tones", [tones], environment)
    reject = measured(measure.rejection_db, time, current, TONES[1], [TONES[0], TONES[2]], SETTLE,
                      what="rejection")

    return [("f0_mhz", found["f0_mhz"]), ("q", found["q"]), ("ring_pct", found["ring_pct"]),
            ("decay_chosen", found["decay_chosen"]), ("decay_above", found["decay_above"]),
            ("a_step", found["a_step"]), ("a_floor", found["a_floor"]), ("reject_db", reject),
            ("f0_raw_mhz", found["f0_raw_mhz"]),
            ("q_raw", found["q_raw"]), ("code_f", found["code_f"]), ("code_a", found["code_a"])] \
        + source_figures(found, environment)


def bench_thd(environment):
    found = search(environment)
    peak = environment.get("peak", THD_OUT)

    # peak at out, rescaled once from the simulated fundamental
    size = peak / found["gain_40"]
    for attempt in range(2):
        (time, current), = tone_runs(f"thd_{attempt}", [codes_of(found) | {"tone_mid": size}], environment)
        out = fundamental(time, current)
        note(f"thd run {attempt}: input {size * 1e6:.3g} uA, out {out * 1e6:.3g} uA")
        if abs(out / peak - 1) <= THD_TOLERANCE:
            break
        size *= peak / out
    else:
        raise TrimError(f"out is {out * 1e6:.3g} uA peak after one rescale, not {peak * 1e6:.3g} uA "
                        f"within {THD_TOLERANCE:.0%}")

    return [("thd_dbc", thd(time, current)), ("out_peak_ua", out * 1e6),
            ("code_f", found["code_f"]), ("code_a", found["code_a"])]


def bench_noise(environment):
    found = search(environment)
    rms, margins, devices = noise(found, environment)

    figures = [("out_na", rms * 1e9), ("code_f", found["code_f"]), ("code_a", found["code_a"])]
    figures += [(f"margin_{short}_mv", margin * 1e3) for short, margin in margins.items()]
    figures += [(f"noise_role_{device_label(role)}_na", value * 1e9)
                for role, value in largest(role_noise(devices), NOISE_ROLES)]
    figures += [(f"noise_{device_label(name)}_na", value * 1e9) for name, value in largest(devices, NOISE_LISTED)]
    return figures


def bench_dr(environment):
    found = search(environment)
    gain = found["gain_40"]

    # THD against amplitude, bisected on log amplitude
    points = []

    def run(target):
        (time, current), = tone_runs(f"dr_{len(points)}", [codes_of(found) | {"tone_mid": target / gain}],
                                     environment)
        points.append((target, fundamental(time, current), thd(time, current)))
        note(f"dr run {len(points)}: aimed {target * 1e6:.3g} uA, out {points[-1][1] * 1e6:.3g} uA, "
             f"thd {points[-1][2]:.2f} dBc")
        return points[-1][2]

    low, high = variant_of(environment).dr_range
    if run(low) >= DR_THD or run(high) < DR_THD:
        raise TrimError(f"THD {DR_THD} dBc is not bracketed from {low * 1e6:.3g} to {high * 1e6:.3g} uA: "
                        f"{_thd_table([(out, level) for _, out, level in points])}")
    while len(points) < DR_RUNS:
        middle = math.sqrt(low * high)
        if run(middle) < DR_THD:
            low = middle
        else:
            high = middle
    peak = threshold_crossing([(out, level) for _, out, level in points], DR_THD)

    rms, _, _ = noise(found, environment)
    return [("dr_db", 20 * math.log10(peak / math.sqrt(2) / rms)), ("out_peak_ua_at_35dbc", peak * 1e6),
            ("out_na", rms * 1e9), ("code_f", found["code_f"]), ("code_a", found["code_a"])]


BENCHES = {"trim": bench_trim, "thd": bench_thd, "noise": bench_noise, "dr": bench_dr}


# -----------------------------------------------------------------------------
# Driver coupling
# -----------------------------------------------------------------------------
# The fixture's Norton resistor returns to ground, so it draws DC from in, and
# every trim assumes that draw. --source ac returns it through a large
# capacitor instead. With --source given, the trim and held benches also
# print the DC that the resistor draws at the chosen codes.

SOURCES         = ("dc", "ac")
SOURCE_R        = 20e3            # Ohm, the fixture's Norton resistor
SOURCE_MATCH    = 0.01            # resistor current against v(in)/R, relative
SOURCE_OPEN     = 0.01            # uA, most an AC-coupled source may draw


def source_lines(settings):
    """Cards after the fixture that set the Norton source's coupling."""
    source = settings.get("source", "dc")
    if source not in SOURCES:
        raise TrimError(f"source {source!r} is not one of {', '.join(SOURCES)}")
    if "source" in settings and variant_of(settings) is not SINGLE_ENDED:
        raise TrimError("--source serves the single-ended fixture only")
    return [".param source_ac = 1"] if source == "ac" else []


def source_draw(in_v, source_ua, source):
    """DC in uA that the Norton resistor draws from in, checked against its coupling.

    A DC-coupled resistor must carry v(in)/R, so a wrong device or sign fails.
    An AC-coupled one must carry nothing, so a coupling that did not take
    effect fails.
    """
    try:
        in_v, source_ua = float(in_v), float(source_ua)
    except (TypeError, ValueError):
        raise TrimError(f"source draw undecided: v(in) {in_v!r}, current {source_ua!r}") from None
    if not (math.isfinite(in_v) and math.isfinite(source_ua)):
        raise TrimError(f"source draw undecided: v(in) {in_v}, current {source_ua}")
    if source == "dc":
        expected = 1e6 * in_v / SOURCE_R
        if not abs(source_ua - expected) <= SOURCE_MATCH * abs(expected):
            raise TrimError(f"DC-coupled source carries {source_ua:.4g} uA, v(in)/R is {expected:.4g} uA")
    elif source == "ac":
        if abs(source_ua) > SOURCE_OPEN:
            raise TrimError(f"AC-coupled source draws {source_ua:.4g} uA, so its capacitor is not in place")
    else:
        raise TrimError(f"source {source!r} is not one of {', '.join(SOURCES)}")
    return source_ua


def source_figures(found, environment):
    if "source" not in environment:
        return []
    commands = ["op", "let in_v = v(in)", "let source_ua = @rs[i]*1e6", "wrdata source_op.txt in_v source_ua"]
    path, = simulate("source_op", [(codes_of(found), commands)], ["source_op.txt"], environment)
    point = read(path, ["in_v", "source_ua"])
    if len(point["source_ua"]) != 1:
        raise TrimError(f"{path}: {len(point['source_ua'])} rows, an operating point has one")
    draw = source_draw(point["in_v"][0], point["source_ua"][0], environment["source"])
    note(f"{environment['source']}-coupled source draws {draw:.4g} uA at v(in) {point['in_v'][0]:.4f} V")
    return [("source_dc_ua", draw)]


# -----------------------------------------------------------------------------
# Held trim
# -----------------------------------------------------------------------------
# The codes trimmed at the bench's own corner are held while the supply or
# the temperature moves alone. Each condition runs in its own ngspice process,
# and probes of v(vdd) and temper must show that condition in every analysis.

HELD_SUPPLIES   = (1.08, 1.32)    # V, at the bench's own temperature
HELD_TEMPS      = (-20.0, 85.0)   # C, at the bench's own supply
HELD_VDD_RANGE  = (0.9, 1.5)      # V, for --hold-vdd
HELD_TEMP_RANGE = (-40.0, 125.0)  # C, for --hold-temp
HELD_AC         = (10e6, 160e6)   # Hz, wider than the search for parts far off 40 MHz
CONDITION_MATCH = 1e-4            # V or C, probe against the asked condition


def held_values(text, bounds, what):
    """Values of a --hold-vdd or --hold-temp list, "none" for no value."""
    if text == "none":
        return ()
    try:
        values = tuple(float(word) for word in text.split(","))
    except ValueError:
        raise TrimError(f"{what} {text!r} is not a list of numbers or none") from None
    if not all(bounds[0] <= value <= bounds[1] for value in values):
        raise TrimError(f"{what} {text!r} leaves {bounds[0]:g} to {bounds[1]:g}")
    if len(set(values)) != len(values):
        raise TrimError(f"{what} {text!r} names a value twice")
    return values


def held_label(kind, value):
    if kind == "supply":
        return f"{value:.2f}".replace(".", "v")
    return ("m" if value < 0 else "") + f"{abs(value):g}".replace(".", "p") + "c"


def held_conditions(own, supplies=HELD_SUPPLIES, temps=HELD_TEMPS):
    """Held conditions: each supply at the own temperature, each temperature at the own supply."""
    conditions = [{"kind": "supply", "label": held_label("supply", float(vdd)), "vdd": float(vdd),
                   "temp": own["temp"]} for vdd in supplies]
    conditions += [{"kind": "temp", "label": held_label("temp", float(temp)), "vdd": own["vdd"],
                    "temp": float(temp)} for temp in temps]
    if not conditions:
        raise TrimError("no held condition is asked for")
    labels = [condition["label"] for condition in conditions]
    if len(set(labels)) != len(labels):
        raise TrimError(f"held conditions share a name: {labels}")
    return conditions


def own_condition(variables):
    """Supply and temperature of the bench's own corner, as signoff sets them."""
    own = {}
    for key, name in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        try:
            own[key] = float(variables[name])
        except KeyError:
            raise TrimError(f"{name} not set; run through signoff") from None
        except ValueError:
            raise TrimError(f"{name} is {variables[name]!r}, not a number") from None
        if not math.isfinite(own[key]):
            raise TrimError(f"{name} is {variables[name]!r}, not a finite number")
    return own


def check_condition(vdd, temp, condition, what):
    """Every probed supply and temperature must equal the asked condition."""
    vdd, temp = np.atleast_1d(np.asarray(vdd, dtype=float)), np.atleast_1d(np.asarray(temp, dtype=float))
    if not len(vdd) or not len(temp) or not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(temp))):
        raise TrimError(f"{what}: no finite probe of supply and temperature")
    wrong_vdd = vdd[np.argmax(np.abs(vdd - condition["vdd"]))]
    wrong_temp = temp[np.argmax(np.abs(temp - condition["temp"]))]
    if abs(wrong_vdd - condition["vdd"]) > CONDITION_MATCH or abs(wrong_temp - condition["temp"]) > CONDITION_MATCH:
        raise TrimError(f"{what} ran at {wrong_vdd:.4g} V and {wrong_temp:.4g} C, "
                        f"not at {condition['vdd']:.4g} V and {condition['temp']:.4g} C")


def held_deck(found, condition, environment):
    """One condition: the header's own point probed, then the condition set and probed in each analysis.

    reset reloads the header's .temp, so the option temp must follow it.
    """
    label = condition["label"]
    settings = environment | codes_of(found) | {"kick": 2 * KICK_CHARGE / KICK_WIDTH}
    variant = variant_of(environment)
    probes = "v(vdd) v(held_temp)"
    return "\n".join([
        f"* busq trim: held at {label}", netlist(settings), "",
        "* Temperature probe",
        "Bheld_temp held_temp 0 V = temper", "",
        ".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames", "option noinit",
        f"save {probes}", "op", f"wrdata held_{label}_own.txt {probes}",
        f"alterparam vdd = {condition['vdd']:.6g}", "reset", f"option temp = {condition['temp']:.6g}",
        f"save {variant.saved} {probes}", "op", f"wrdata held_{label}_point.txt {probes}",
        f"ac dec {AC_POINTS} {HELD_AC[0]:.6g} {HELD_AC[1]:.6g}", *write_output(f"held_{label}_ac.txt", variant),
        f"tran {MAX_STEP:.6g} {IMPULSE_STOP:.6g} 0 {MAX_STEP:.6g}",
        *variant.lets, f"wrdata held_{label}_tran.txt {variant.output} {probes}",
        "quit", ".endc", ".end", ""])


def held_run(found, condition, own, environment):
    """AC peak, AC Q and the impulse at the held codes under one condition."""
    label, folder = condition["label"], environment["folder"]
    names = {part: folder / f"held_{label}_{part}.txt" for part in ("own", "point", "ac", "tran")}
    for path in names.values():
        path.unlink(missing_ok=True)
    run_ngspice(folder, f"held_{label}", held_deck(found, condition, environment))
    if missing := [path.name for path in names.values() if not path.exists()]:
        raise TrimError(f"ngspice wrote no {', '.join(missing)}; see {folder / f'held_{label}.log'}")

    # the header's own point, then the held condition in every analysis
    point = read(names["own"], ["v(vdd)", "v(held_temp)"])
    check_condition(point["v(vdd)"], point["v(held_temp)"], own, f"held_{label}: the header's own point")
    point = read(names["point"], ["v(vdd)", "v(held_temp)"])
    check_condition(point["v(vdd)"], point["v(held_temp)"], condition, f"held_{label}: operating point")
    output = variant_of(environment).output
    trace = read(names["tran"], [output, "v(vdd)", "v(held_temp)"])
    check_condition(trace["v(vdd)"], trace["v(held_temp)"], condition, f"held_{label}: impulse")
    if trace["time"][-1] < IMPULSE_STOP * (1 - 1e-6):
        raise TrimError(f"{names['tran']}: the transient ends at {trace['time'][-1]:.4g} s")

    sweep = read(names["ac"], [output])
    if not np.iscomplexobj(sweep[output]):
        raise TrimError(f"{names['ac']}: {output} is not complex, so it is no AC response")
    what = f"held at {label}"
    impulse = measured(measure.impulse_response, trace["time"], trace[output], KICK_START,
                       what=f"impulse {what}")
    check_first_peak(impulse, f"impulse {what}")
    result = {
        "f0_mhz": measured(measure.peak_frequency, sweep["frequency"], sweep[output], what=f"AC peak {what}") / 1e6,
        "q_ac":   bandwidth_q(sweep["frequency"], sweep[output]),
        "q":      impulse["q"],
        "decay":  impulse["decay"],
    }
    note(f"held at {label} ({condition['vdd']:.3g} V, {condition['temp']:.3g} C): f0 {result['f0_mhz']:.2f} MHz, "
         f"AC q {result['q_ac']:.3f}, q {result['q']:.3f}, decay {result['decay']:.3g}")
    return result


def worst_deviation_pct(values_mhz, target_mhz=F0_TARGET / 1e6):
    """The f0 deviation from target of largest size, in percent with its sign."""
    try:
        values = [float(value) for value in values_mhz]
    except (TypeError, ValueError):
        raise TrimError(f"f0 values are not numbers: {values_mhz!r}") from None
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise TrimError(f"f0 values undecided: {values}")
    deviations = [100 * (value / target_mhz - 1) for value in values]
    return max(deviations, key=abs)


def held_temperature_ends(conditions, results, own):
    """Impulse Q and f0 at the coldest held temperature below the own one and at
    the hottest above it."""
    temps = [condition for condition in conditions if condition["kind"] == "temp"]
    colder = [condition for condition in temps if condition["temp"] < own["temp"]]
    hotter = [condition for condition in temps if condition["temp"] > own["temp"]]
    ends = []
    if colder:
        ends.append(("cold", min(colder, key=lambda condition: condition["temp"])))
    if hotter:
        ends.append(("hot", max(hotter, key=lambda condition: condition["temp"])))

    figures = []
    for end, condition in ends:
        try:
            result = results[condition["label"]]
            q, f0 = float(result["q"]), float(result["f0_mhz"])
        except (KeyError, TypeError, ValueError):
            raise TrimError(f"held {end} end at {condition['label']} has no Q and f0") from None
        if math.isnan(q) or q <= 0 or not (math.isfinite(f0) and f0 > 0):
            raise TrimError(f"held {end} end at {condition['label']} undecided: Q {q}, f0 {f0} MHz")
        figures += [(f"held_q_{end}", q), (f"held_f0_{end}_mhz", f0)]
    return figures


def held_figures(found, conditions, results, own):
    """Figures of the held bench: own trim, each condition, and the worst of them."""
    figures = [("code_f", found["code_f"]), ("code_a", found["code_a"]),
               ("f0_mhz", found["f0_mhz"]), ("q", found["q"])]
    for condition in conditions:
        label = condition["label"]
        result = results[label]
        figures += [(f"held_f0_{label}_mhz", result["f0_mhz"]), (f"held_q_ac_{label}", result["q_ac"]),
                    (f"held_q_{label}", result["q"]), (f"held_decay_{label}", result["decay"])]
    figures.append(("held_f0_dev_pct", worst_deviation_pct([results[c["label"]]["f0_mhz"] for c in conditions])))

    # supply pair
    supply = [results[c["label"]] for c in conditions if c["kind"] == "supply"]
    if supply:
        qs = [float(result["q"]) for result in supply]
        if any(math.isnan(q) for q in qs):
            raise TrimError(f"held Q undecided at the supplies: {qs}")
        figures += [("held_f0_dev_supply_pct", worst_deviation_pct([result["f0_mhz"] for result in supply])),
                    ("held_q_supply_min", min(qs)), ("held_q_supply_max", max(qs))]
    return figures + held_temperature_ends(conditions, results, own)


def held_bias(found, own, supplies, environment):
    """Operating point of the bias chain at the own supply and each held one, at
    the own temperature, as note lines and figures."""
    rows = measured(bias_chain.items, environment.get("variant", "se"), what="held bias chain")
    runs = [(held_label("supply", vdd), vdd, own["temp"]) for vdd in sorted({own["vdd"], *map(float, supplies)})]
    labels = [label for label, _, _ in runs]
    if len(set(labels)) != len(labels):
        raise TrimError(f"held bias chain supplies share a name: {labels}")

    folder, probes = environment["folder"], "v(vdd) v(held_temp)"
    paths = {label: folder / bias_chain.output(label) for label in labels}
    for path in paths.values():
        path.unlink(missing_ok=True)
    run_ngspice(folder, "held_bias", "\n".join([
        "* busq trim: held bias chain", netlist(environment | codes_of(found)), "",
        "* Temperature probe",
        "Bheld_temp held_temp 0 V = temper", "",
        ".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames", "option noinit",
        *bias_chain.control(rows, runs, probes), "quit", ".endc", ".end", ""]))
    if missing := [path.name for path in paths.values() if not path.exists()]:
        raise TrimError(f"ngspice wrote no {', '.join(missing)}; see {folder / 'held_bias.log'}")

    points = {}
    for label, vdd, temp in runs:
        data = read(paths[label], [*bias_chain.vectors(rows), "v(vdd)", "v(held_temp)"])
        check_condition(data["v(vdd)"], data["v(held_temp)"], {"vdd": vdd, "temp": temp},
                        f"held bias chain at {label}")
        points[label] = measured(bias_chain.point, data, rows, paths[label].name, what="held bias chain")
    own_label = held_label("supply", own["vdd"])
    for line in measured(bias_chain.table, rows, points, runs, own_label, what="held bias chain"):
        note(line)
    return measured(bias_chain.figures, rows, points, runs, own_label, what="held bias chain")


def bench_held(environment):
    own = own_condition(os.environ)
    supplies = environment.get("hold_vdd", HELD_SUPPLIES)
    conditions = held_conditions(own, supplies, environment.get("hold_temp", HELD_TEMPS))
    found = search(environment)
    results = {condition["label"]: held_run(found, condition, own, environment) for condition in conditions}
    return (held_figures(found, conditions, results, own) + held_bias(found, own, supplies, environment)
            + source_figures(found, environment))


BENCHES["held"] = bench_held


def may_be_infinite(name):
    """An oscillating part has no finite impulse Q, and says so."""
    return name in MAY_BE_INFINITE or re.fullmatch(r"held_q_(?!ac_)\w+", name) is not None


def extra_option(mode, flag, value):
    """--source for the trim and held benches, --hold-vdd and --hold-temp for held."""
    if flag == "--source" and mode in ("trim", "held") and value in SOURCES:
        return {"source": value}
    if flag == "--hold-vdd" and mode == "held":
        return {"hold_vdd": held_values(value, HELD_VDD_RANGE, flag)}
    if flag == "--hold-temp" and mode == "held":
        return {"hold_temp": held_values(value, HELD_TEMP_RANGE, flag)}
    raise ValueError


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def note(text):
    print(f"busq.trim: {text}", file=sys.stderr, flush=True)


def environment_of(variables):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not variables.get(name)]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set; run through signoff")
    paths = {key: Path(variables[name]).resolve() for key, name in
             (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("folder", "SIGNOFF_DIR"))}
    for key, path in paths.items():
        if not path.exists():
            raise TrimError(f"{path} does not exist")
    return paths


def options_of(arguments):
    """Mode and its options: --iref SCALE, --code-f CODE, --filter se|fd, --peak AMPS (thd),
    --source (trim, held), --hold-vdd and --hold-temp (held)."""
    if not arguments or arguments[0] not in MODES or len(arguments) % 2 != 1:
        raise TrimError(f"usage: python3 -m busq.trim {{{','.join(MODES)}}} [--iref SCALE] [--code-f CODE] "
                        f"[--filter se|fd] [--peak AMPS] [--source dc|ac] [--hold-vdd VOLTS,...|none] "
                        f"[--hold-temp C,...|none]")
    options = {}
    for flag, value in zip(arguments[1::2], arguments[2::2]):
        try:
            if flag == "--iref" and 0 < float(value) < 2:
                options["iref_scale"] = float(value)
            elif flag == "--code-f" and int(value) in range(CODES):
                options["code_f"] = int(value)
            elif flag == "--filter" and value in VARIANTS:
                options["variant"] = value
            elif flag == "--peak" and arguments[0] == "thd" and PEAK_RANGE[0] <= float(value) <= PEAK_RANGE[1]:
                options["peak"] = float(value)
            else:
                options.update(extra_option(arguments[0], flag, value))
        except (ValueError, TrimError):
            raise TrimError(f"{flag} {value} is not an option of busq.trim {arguments[0]}") from None
    return arguments[0], options


def main(arguments):
    try:
        mode, options = options_of(arguments)
    except TrimError as error:
        print(error, file=sys.stderr)
        return 2
    return print_figures(lambda: BENCHES[mode](environment_of(os.environ) | options),
                         lambda name, value: math.isfinite(value) or may_be_infinite(name) and value == math.inf)


def print_figures(compute, allowed=lambda name, value: math.isfinite(value)):
    """Runs a bench and prints its figures; exit code 1 on a bench error or a figure not allowed."""
    try:
        figures = compute()
        for name, value in figures:
            if not allowed(name, value):
                raise TrimError(f"{name} is {value}")
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
