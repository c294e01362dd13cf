#!/usr/bin/env python3
# ==============================================================================
# model_bench.py            block benches that feed the model, f0 check
# ==============================================================================
# The node bench runs the whole filter deck with a voltage source on every
# signal and bias net of the core, each at the net's own operating point. An
# AC volt on one source then gives that net's capacitance and loss, and the
# currents in the other sources give the transadmittances, so every entry of
# the model's node equations is a measured block figure. The qset bench is the
# same deck with the A code stepped and the Q-setting pair's ports driven.
#
# What the model takes from where:
#   node figures        node bench at f0 codes 0000, 1000 and 1111, A code 0000
#   other f0 codes      quadratic in the log of the bias DAC's design current
#   A per code          qset bench at f0 code 1000, every A code, ports na, np,
#                       npl, vbp, every net held at A code 0000's operating point
#   gm1                 operating point of Mnq1 at the three f0 codes
#   Mn5 by A code       DC that the qset bench's npl source takes at each A
#                       code, Mn5's current and its gm against current
#   mismatch            node and qset benches of ten fixed-seed samples at f0
#                       code 1000, each at its own operating point
# No peak or Q of the filter enters the model, but the model is the core
# linearised at 40 MHz, so a comparison at a code that a bench read compares
# the filter with its own linearisation. The row model_f0 meets such codes at
# f0 codes 0000, 1000 and 1111, and at the trimmed codes wherever the trimmed
# f0 code is 1000. The bench therefore also prints the model against the
# transistors at A codes 1001 to 1111 at the trimmed f0 code, and at the
# trimmed codes with iref 10% low, a bias current that no bench read.

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from busq import measure, model, trim
from busq.trim import CODES, MID_CODE, TrimError, measured, note, read, run_ngspice

# model node: the fixture's net
HELD = {"in": "in", "out": "out", "vbp": "xdut.vbp", "vbq": "iref",
        "na": "xdut.xcore.na", "nb": "xdut.xcore.nb", "np": "xdut.xcore.np", "npl": "xdut.xcore.npl",
        "nc": "xdut.xcore.xb.nc", "npc": "xdut.xcore.xb.npc", "npcl": "xdut.xcore.xb.npcl",
        "vcas": "xdut.xcore.xb.vcas"}
NODES = tuple(HELD)
QSET_PORTS = ("na", "np", "npl", "vbp")
SINK = ("npl", "nc")             # Mn5, which takes the A codes' DC error
ANCHOR_CODES = (0, MID_CODE, CODES - 1)
RESET_CODE = 0
PROBE = 40e6                     # Hz, where the node figures are read
HOLD_LIMIT = 10e-9               # A, largest DC current in a hold source
MISMATCH_SEEDS = range(1, 11)
CHECKED_A = range(0, MID_CODE + 1)
UPPER_A = range(MID_CODE + 1, CODES)   # A codes the printed out-of-sample figures cover
IREF_LOW = 0.9
NODESET = "nodeset"              # key of every node's voltage beside the held nets
SWEEP_POINTS = 1000              # per decade, so a -3 dB edge at Q = 40 lies within 0.3%
DRAWN_PARTS = 10000
DRAW_SEED = 1

# operating-point figures: instance, figure, units in parallel
OP_FIGURES = {"gm1": ("xdut.xcore.xq.xmq1_0", "gm", model.MNQ1_UNITS),
              "gmb": ("xdut.xcore.xb.xmnb", "gm", 1),
              "gm5": ("xdut.xcore.xb.xmn5", "gm", 1),
              "i5":  ("xdut.xcore.xb.xmn5", "ids", 1)}


def vector(instance, figure):
    """ngspice vector of a kit MOS figure."""
    kind = "sg13_lv_pmos" if instance.split(".")[-1].startswith("xmp") else "sg13_lv_nmos"
    return f"@n.{instance}.n{kind}[{figure}]"


# -----------------------------------------------------------------------------
# Printed values
# -----------------------------------------------------------------------------

def printed(text, names):
    """Values that ngspice printed as 'name = value', for every name asked."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise TrimError(f"ngspice printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise TrimError(f"{name} = {match[1]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise TrimError(f"{name} is {found[name]}")
    return found


def mismatch_header(environment, seed):
    """The corner's header with the kit's MOS mismatch sections and a fixed seed."""
    lines = []
    for line in Path(environment["header"]).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 3 and words[2].startswith("mos_") \
                and not words[2].endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif words and words[0].lower() == ".option":
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        lines.append(line)
    path = environment["folder"] / f"header_seed{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# Every deck is the transistor benches' own card set, so a mismatch sample
# draws the same devices in each process. The hold sources come after it.

def cards(environment, header, code_f, code_a):
    return trim.netlist(environment | {"header": header, "code_f": code_f, "code_a": code_a})


def printed_file(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"ngspice wrote no {Path(path).name}: {error}") from None
    return printed(text, names)


def operating_points(environment, header, points, name):
    """Held nets' voltages and OP_FIGURES at each (code_f, code_a)."""
    folder = environment["folder"]
    nets = {**HELD, "vdd": "vdd"}
    vectors = [f"v({net})" for net in nets.values()]
    vectors += [vector(instance, figure) for instance, figure, _ in OP_FIGURES.values()]

    # Prints go to files, because ngspice's notes can break into its log's lines.
    lines = [f"* busq model: operating points, {name}", cards(environment, header, *points[0]), "",
             ".control", "set num_threads = 1", "set numdgt = 10", "option noinit"]
    outputs = []
    for index, (code_f, code_a) in enumerate(points):
        outputs.append((folder / f"{name}_{index}.txt", folder / f"{name}_{index}_all.txt"))
        for output in outputs[-1]:
            output.unlink(missing_ok=True)
        lines += [f"alterparam code_f = {code_f}", f"alterparam code_a = {code_a}", "reset", "op",
                  f"print {' '.join(vectors)} > {outputs[-1][0].name}", f"print all > {outputs[-1][1].name}"]
    lines += ["quit", ".endc", ".end", ""]
    run_ngspice(folder, name, "\n".join(lines))

    found = []
    for output, every in outputs:
        values = printed_file(output, vectors)
        voltages = {node: values[f"v({net})"] for node, net in nets.items()}
        figures = {key: units * values[vector(instance, figure)]
                   for key, (instance, figure, units) in OP_FIGURES.items()}
        found.append((voltages | {NODESET: node_voltages(every)}, figures))
    return found


def node_voltages(path):
    """Every node voltage of an operating point that 'print all' wrote."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"ngspice wrote no {Path(path).name}: {error}") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and not words[0].startswith("@"):
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise TrimError(f"{Path(path).name}: {line.strip()!r} holds no voltage") from None
    if not found:
        raise TrimError(f"{Path(path).name} holds no node voltages")
    return found


def pin_levels(code_f, code_a, vdd):
    """Trim pin voltages at the codes."""
    levels = {f"trim_a{bit}": vdd * ((code_a >> bit) & 1) for bit in range(4)}
    levels.update({f"trim_f{bit}": vdd * ((code_f >> bit) & 1) for bit in range(4)})
    return levels


def node_bench(environment, header, settings, name, qset=None):
    """G and C between the held nets at PROBE, and the load at out.

    settings lists (code_f, code_a, voltages), each driven at every held net.
    qset (code_f, voltages) adds every A code at that f0 code with only the
    qset ports driven. Returns {(code_f, code_a): (G, C, load)} and the qset
    columns [code_a, row, port] of G and C.
    """
    folder = environment["folder"]
    size = len(NODES)
    source = {node: f"vhold{index}" for index, node in enumerate(NODES)}
    currents = " ".join(f"i({source[node]})" for node in NODES) + " i(vout)"
    first = settings[0]
    vdd = first[2]["vdd"]

    # The trim pins are held too, so the codes change by alter and need no
    # reset, which costs more than the analyses themselves.
    lines = [f"* busq model: node bench, {name}", cards(environment, header, first[0], first[1]), ""]
    lines += [f"V{source[node][1:]} {net} 0 dc {first[2][node]:.10g} ac 0" for node, net in HELD.items()]
    lines += [f"Vhold_{pin} {pin} 0 dc {level:.10g}" for pin, level in pin_levels(first[0], first[1], vdd).items()]

    # Every AC analysis solves its operating point again. From the first
    # setting's node voltages it needs no gmin stepping, which at slow_cold
    # otherwise takes most of the bench's time.
    lines += [f".nodeset v({node})={value:.10g}" for node, value in first[2][NODESET].items()]
    lines += ["", ".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames", "option noinit",
              "alter isig ac = 0"]

    checks = {}

    def hold(code_f, code_a, voltages, key):
        block = [f"alter vhold_{pin} dc = {level:.10g}" for pin, level in pin_levels(code_f, code_a, vdd).items()]
        block += [f"alter {source[node]} dc = {voltages[node]:.10g}" for node in NODES]
        checks[key] = folder / f"{name}_hold{len(checks)}.txt"
        return block + ["op", f"print {' '.join(f'i({source[node]})' for node in NODES)} > {checks[key].name}"]

    def drive(node, output):
        return [f"alter {source[node]} ac = 1", f"ac lin 1 {PROBE:g} {PROBE:g}",
                f"wrdata {output} {currents}", f"alter {source[node]} ac = 0"]

    outputs = {}
    for code_f, code_a, voltages in settings:
        lines += hold(code_f, code_a, voltages, (code_f, code_a))
        for node in NODES:
            output = f"{name}_f{code_f}_a{code_a}_{node}.txt"
            outputs[(code_f, code_a, node)] = output
            lines += drive(node, output)
    if qset:
        code_f, voltages = qset
        for code_a in range(CODES):
            lines += hold(code_f, code_a, voltages, ("qset", code_a))
            for node in QSET_PORTS:
                output = f"{name}_qset_a{code_a}_{node}.txt"
                outputs[("qset", code_a, node)] = output
                lines += drive(node, output)
    lines += ["quit", ".endc", ".end", ""]

    for output in [*outputs.values(), *checks.values()]:
        (folder / output).unlink(missing_ok=True)
    run_ngspice(folder, name, "\n".join(lines))

    # Every hold source must carry no DC, or the nets are not at their
    # operating point. Other A codes move the Mnq2 units' DC against their
    # returns, which the npl source takes, so those are kept instead.
    dc = {key: printed_file(path, [f"i({source[node]})" for node in NODES]) for key, path in checks.items()}
    held = [abs(value) for key, values in dc.items() if key[0] != "qset" or key[1] == RESET_CODE
            for value in values.values()]
    if max(held) > HOLD_LIMIT:
        raise TrimError(f"{name}: a hold source carries {max(held):.3g} A of DC, so the held nets are "
                        f"not at the deck's operating point")

    def column(output):
        data = read(folder / output, [f"i({source[node]})" for node in NODES] + ["i(vout)"])
        if data["frequency"].size != 1:
            raise TrimError(f"{output}: one frequency expected, found {data['frequency'].size}")
        # a source's current flows into its + node, so the deck draws the negative
        return np.array([-data[f"i({source[node]})"][0] for node in NODES]), data["i(vout)"][0]

    omega = 2 * math.pi * PROBE
    found = {}
    for code_f, code_a, _ in settings:
        y = np.zeros((size, size), dtype=complex)
        load = 0j
        for index, node in enumerate(NODES):
            y[:, index], out_current = column(outputs[(code_f, code_a, node)])
            if node == "out":
                load = out_current
        found[(code_f, code_a)] = (y.real, y.imag / omega, (load.real, load.imag / omega))

    columns = None
    if qset:
        y = np.zeros((CODES, size, len(QSET_PORTS)), dtype=complex)
        for code_a in range(CODES):
            for port, node in enumerate(QSET_PORTS):
                y[code_a, :, port] = column(outputs[("qset", code_a, node)])[0]
        into_sink = np.array([-dc[("qset", code_a)][f"i({source[SINK[0]]})"] for code_a in range(CODES)])
        columns = (y.real, y.imag / omega, into_sink)
    return found, columns


def transistor_sweeps(environment, points, name, iref_scale=1.0):
    """The whole filter's AC of i(vout) at each (code_f, code_a), in one process.

    The grid is five times the trim search's, because its -3 dB level comes
    from the largest swept point, which at Q = 20 and 200 points a decade
    can sit 3% under the true peak and widen the band.
    """
    runs, outputs = [], []
    for code_f, code_a in points:
        outputs.append(f"{name}_f{code_f}_a{code_a}.txt")
        runs.append(({"code_f": code_f, "code_a": code_a, "iref_scale": iref_scale},
                     [f"ac dec {SWEEP_POINTS} {trim.AC_START:g} {trim.AC_STOP:g}", f"wrdata {outputs[-1]} i(vout)"]))
    paths = trim.simulate(name, runs, outputs, environment)

    found = {}
    for point, path in zip(points, paths):
        data = read(path, ["i(vout)"])
        what = f"AC at codes f {point[0]}, A {point[1]}"
        f0 = measured(measure.peak_frequency, data["frequency"], data["i(vout)"], what=what)
        q = measured(measure.bandwidth_q, data["frequency"], data["i(vout)"], what=what)
        found[point] = (f0, q)
    return found


# -----------------------------------------------------------------------------
# Model parameters
# -----------------------------------------------------------------------------

def nominal_sets(environment):
    """Anchors and qset columns of the corner at no mismatch."""
    header = environment["header"]
    points = [(code, RESET_CODE) for code in ANCHOR_CODES]
    ops = operating_points(environment, header, points, "model_op")
    settings = [(code_f, code_a, voltages) for (code_f, code_a), (voltages, _) in zip(points, ops)]
    reference = ops[ANCHOR_CODES.index(MID_CODE)][0]
    found, columns = node_bench(environment, header, settings, "model_node", qset=(MID_CODE, reference))
    anchors = tuple(model.Anchor(code_f=code_f, gm1=figures["gm1"], conductance=found[(code_f, RESET_CODE)][0],
                                 capacitance=found[(code_f, RESET_CODE)][1], load=found[(code_f, RESET_CODE)][2])
                    for (code_f, _), (_, figures) in zip(points, ops))

    # Mn5's gm against its current, between the bottom and top f0 codes
    low, high = ops[0][1], ops[-1][1]
    exponent = math.log(high["gm5"] / low["gm5"]) / math.log(high["i5"] / low["i5"])
    return anchors, columns, ops[ANCHOR_CODES.index(MID_CODE)][1], exponent


def sample_set(environment, seed):
    """One mismatch sample's own set at f0 code 1000, and the transistors'
    AC Q at codes 1000/1000 with the same seed."""
    header = mismatch_header(environment, seed)
    (voltages, figures), = operating_points(environment, header, [(MID_CODE, RESET_CODE)], f"model_op_seed{seed}")
    found, columns = node_bench(environment, header, [(MID_CODE, RESET_CODE, voltages)], f"model_node_seed{seed}",
                                qset=(MID_CODE, voltages))
    conductance, capacitance, load = found[(MID_CODE, RESET_CODE)]
    sample = model.Sample(seed=seed, gm1=figures["gm1"], conductance=conductance, capacitance=capacitance,
                          load=load, qset_conductance=columns[0], qset_capacitance=columns[1],
                          qset_dc=columns[2], sink_current=figures["i5"])

    _, q = transistor_sweeps(environment | {"header": header}, [(MID_CODE, MID_CODE)],
                             f"model_ac_seed{seed}")[(MID_CODE, MID_CODE)]
    return sample, q


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def worst_error(model_f0, transistor_f0):
    """Largest absolute error in percent and the point where it lies, over
    {point: Hz} of both."""
    if set(model_f0) != set(transistor_f0) or not model_f0:
        raise TrimError("the model and the transistors were not compared at the same codes")
    errors = {point: abs(model_f0[point] / transistor_f0[point] - 1) * 100 for point in model_f0}
    for point, error in errors.items():
        if not math.isfinite(error):
            raise TrimError(f"f0 error at codes f {point[0]}, A {point[1]} is {error}")
    point = max(sorted(errors), key=lambda item: errors[item])
    return errors[point], point


def inverse_q_errors(model_q, transistor_q):
    """{point: 1/Q of the model less the transistors'} over {point: Q} of
    both. Q is negative for a pair in the right half plane, so 1/Q runs on
    through zero where a code starts to oscillate."""
    if set(model_q) != set(transistor_q) or not model_q:
        raise TrimError("the model and the transistors were not compared at the same codes")
    errors = {}
    for point in sorted(model_q):
        pair = (model_q[point], transistor_q[point])
        if not all(math.isfinite(q) and q != 0 for q in pair):
            raise TrimError(f"Q of the model and the transistors at {point} are {pair}, which give no 1/Q")
        errors[point] = 1 / pair[0] - 1 / pair[1]
    return errors


def largest_error(errors):
    """(key, error) of the largest magnitude in {key: error}."""
    if not errors or not all(math.isfinite(value) for value in errors.values()):
        raise TrimError(f"errors undecided: {errors}")
    key = max(sorted(errors), key=lambda item: abs(errors[item]))
    return key, errors[key]


def q_decomposition(corner, table, code_f, code_a, f0, q):
    """Q0, A and the loop phase's equivalent A at trim codes.

    q0 is node A's own Q at the model's peak, 2 pi f0 CA / gm1, so that
    Q = q0 / (1 - A - A_phase) defines A_phase, the equivalent A of
    everything else in the loop (the mirrors' phase net of the node losses).
    A is the magnitude of the qset bench's ratio at the code.
    """
    at = corner.nodes.index
    gm1 = table.gm1[code_f]
    ca = table.capacitance[code_f, code_a, at("na"), at("na")]
    ratio = complex(table.conductance[code_f, code_a, at("npl"), at("na")],
                    2 * math.pi * PROBE * table.capacitance[code_f, code_a, at("npl"), at("na")]) / gm1
    q0 = 2 * math.pi * f0 * ca / gm1
    a = abs(ratio)
    a_phase = 1 - a - q0 / q
    return q0, a, a_phase, a_phase / (a + a_phase)


def inverse_q_spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise TrimError(f"Q values {values} give no spread of 1/Q")
    return float(np.std(1 / values, ddof=1))


def bench(environment):
    start = time.monotonic()

    # node and qset benches, nominal and ten samples
    anchors, columns, op, exponent = nominal_sets(environment)
    samples, sample_q = [], []
    for seed in MISMATCH_SEEDS:
        sample, q = sample_set(environment, seed)
        samples.append(sample)
        sample_q.append(q)
    name = os.environ.get("SIGNOFF_CORNER", "corner")
    corner = model.Corner(name=name, nodes=NODES, drive="in", output="out", qset_ports=QSET_PORTS,
                          anchors=anchors, qset_conductance=columns[0], qset_capacitance=columns[1],
                          samples=tuple(samples), qset_dc=columns[2], sink=SINK, sink_current=op["i5"],
                          sink_exponent=exponent)
    model.write_corner(environment["folder"] / "model_corner.toml", corner,
                       f"generated by busq/model_bench.py: node and qset benches of busq at {name}")
    table = model.tables(corner)
    nominal = model.corner_figures(corner)

    # the transistors at every f0 code at A code 1000, and the search's codes
    found = trim.search(environment)
    code_f, code_a = found["code_f"], found["code_a"]
    swept = transistor_sweeps(environment, [(code, MID_CODE) for code in range(CODES)] +
                              [(code_f, code) for code in range(CODES) if code != MID_CODE], "model_ac")
    transistor_f0 = {(code, MID_CODE): swept[(code, MID_CODE)][0] for code in range(CODES)}
    transistor_f0[(code_f, code_a)] = swept[(code_f, code_a)][0]
    transistor_q = [swept[(code_f, code)][1] for code in range(CODES)]

    try:
        model_f0, model_q = {}, {}
        for point in sorted(transistor_f0):
            model_f0[point], model_q[point] = nominal(*point)
        checked = {code: nominal(code_f, code) for code in CHECKED_A}
        upper = {(code_f, code): nominal(code_f, code) for code in UPPER_A}
        low_iref = model.corner_figures(corner, iref_scale=IREF_LOW)(code_f, code_a)
        sample_model_q = [model.corner_figures(corner, sample=index)(MID_CODE, MID_CODE)[1]
                          for index in range(len(samples))]
    except model.ModelError as error:
        raise TrimError(f"model: {error}") from None
    error_pct, worst = worst_error(model_f0, transistor_f0)
    for code in range(CODES):
        point = (code, MID_CODE)
        note(f"f0 code {code:04b} at A code 1000: model {model_f0[point] / 1e6:.3f} MHz, "
             f"transistors {transistor_f0[point] / 1e6:.3f} MHz")
    note(f"chosen codes f {code_f:04b}, A {code_a:04b}: model {model_f0[(code_f, code_a)] / 1e6:.3f} MHz, "
         f"transistors {transistor_f0[(code_f, code_a)] / 1e6:.3f} MHz")

    # 1/Q over the lower A codes at the chosen f0 code
    inverse_errors = inverse_q_errors({code: checked[code][1] for code in CHECKED_A},
                                      {code: transistor_q[code] for code in CHECKED_A})
    note(f"1/Q error (model - transistors) by A code at f0 code {code_f:04b}: "
         + " ".join(f"{code:04b} {error:+.4f}" for code, error in inverse_errors.items()))
    inverse_worst, inverse_error = largest_error(inverse_errors)

    # out of sample: A codes above 1000 at the chosen f0 code
    upper_f0_pct, upper_f0_worst = worst_error({point: f0 for point, (f0, _) in upper.items()},
                                               {point: swept[point][0] for point in upper})
    upper_q_worst, upper_q_error = largest_error(inverse_q_errors({point: q for point, (_, q) in upper.items()},
                                                                  {point: swept[point][1] for point in upper}))
    for point, (f0, q) in upper.items():
        note(f"A code {point[1]:04b} at f0 code {code_f:04b}: model {f0 / 1e6:.3f} MHz, Q {q:.2f}, "
             f"transistors {swept[point][0] / 1e6:.3f} MHz, Q {swept[point][1]:.2f}")

    # out of sample: iref low at the chosen codes
    chosen = (code_f, code_a)
    low_f0, low_q = transistor_sweeps(environment, [chosen], "model_ac_iref_low", IREF_LOW)[chosen]
    low_f0_pct, _ = worst_error({chosen: low_iref[0]}, {chosen: low_f0})
    low_q_error = inverse_q_errors({chosen: low_iref[1]}, {chosen: low_q})[chosen]
    note(f"iref x {IREF_LOW:g} at codes f {code_f:04b}, A {code_a:04b}: model {low_iref[0] / 1e6:.3f} MHz, "
         f"Q {low_iref[1]:.2f}, transistors {low_f0 / 1e6:.3f} MHz, Q {low_q:.2f}")

    # Q-enhancement at the chosen codes
    q0, a_chosen, a_phase, share = q_decomposition(corner, table, code_f, code_a, model_f0[(code_f, code_a)],
                                                   model_q[(code_f, code_a)])

    # spread of 1/Q at codes 1000/1000
    weights = model.draw_weights(corner, DRAWN_PARTS, np.random.default_rng(DRAW_SEED))
    codes = np.full(DRAWN_PARTS, MID_CODE)
    drawn = model.corner_network(corner, table, codes, codes, model.mixed_deviation(table, weights, codes))
    _, drawn_q, problem = model.network_peaks(drawn)
    if np.any(problem):
        raise TrimError(f"{int(np.count_nonzero(problem))} drawn parts have no peak at codes 1000/1000")
    note("Q at codes 1000/1000 by seed, transistors: " + " ".join(f"{q:.2f}" for q in sample_q))
    note("Q at codes 1000/1000 by seed, model:       " + " ".join(f"{q:.2f}" for q in sample_model_q))

    # the node network at the chosen codes, a check of the node bench alone
    (voltages, _), = operating_points(environment, environment["header"], [(code_f, code_a)], "model_op_chosen")
    check, _ = node_bench(environment, environment["header"], [(code_f, code_a, voltages)], "model_node_chosen")
    g, c, load = check[(code_f, code_a)]
    out = NODES.index("out")
    g[out, out] -= load[0]
    c[out, out] -= load[1]
    try:
        f_network, _ = model.network_peak(model.Network(list(NODES), g, c, {"out": load}, "in", "out"))
    except model.ModelError as error:
        raise TrimError(f"node network: {error}") from None

    # named figures at the reference codes
    at = NODES.index
    reference = table.conductance[MID_CODE, RESET_CODE], table.capacitance[MID_CODE, RESET_CODE]

    def pole(node):
        return reference[0][at(node), at(node)] / (2 * math.pi * reference[1][at(node), at(node)]) / 1e6

    ratio = complex(table.conductance[MID_CODE, MID_CODE, at("npl"), at("na")],
                    2 * math.pi * PROBE * table.capacitance[MID_CODE, MID_CODE, at("npl"), at("na")]) / op["gm1"]
    return [
        ("f0_err_pct", error_pct), ("f0_err_code_f", worst[0]), ("f0_err_code_a", worst[1]),
        ("code_f", code_f), ("code_a", code_a),
        ("f0_model_mhz", model_f0[chosen] / 1e6), ("f0_transistors_mhz", transistor_f0[chosen] / 1e6),
        ("q_model", model_q[chosen]), ("q_transistors", transistor_q[code_a]),
        ("inv_q_err_max", inverse_error), ("inv_q_err_code_a", inverse_worst),
        ("oos_f0_err_pct_max", upper_f0_pct), ("oos_f0_err_code_a", upper_f0_worst[1]),
        ("oos_inv_q_err_max", upper_q_error), ("oos_inv_q_err_code_a", upper_q_worst[1]),
        ("iref_low_f0_err_pct", low_f0_pct), ("iref_low_inv_q_err", low_q_error),
        ("q0", q0), ("a_chosen", a_chosen), ("a_phase_equivalent", a_phase), ("phase_share", share),
        ("sigma_inv_q_transistors", inverse_q_spread(sample_q)),
        ("sigma_inv_q_model_samples", inverse_q_spread(sample_model_q)),
        ("sigma_inv_q_model_drawn", inverse_q_spread(drawn_q)),
        ("f0_network_mhz", f_network / 1e6),
        ("f0_network_err_pct", abs(f_network / transistor_f0[chosen] - 1) * 100),
        ("ca_pf", reference[1][at("na"), at("na")] * 1e12), ("cb_pf", reference[1][at("nb"), at("nb")] * 1e12),
        ("c3_pf", reference[1][at("nc"), at("nc")] * 1e12),
        ("ga_us", (reference[0][at("na"), at("na")] - op["gm1"]) * 1e6),
        ("gb_us", (reference[0][at("nb"), at("nb")] - op["gmb"]) * 1e6),
        ("gc_us", reference[0][at("nc"), at("nc")] * 1e6),
        ("gm1_ms", op["gm1"] * 1e3), ("gmb_ms", op["gmb"] * 1e3), ("gm5_ms", op["gm5"] * 1e3),
        ("pole_np_mhz", pole("np")), ("pole_npl_mhz", pole("npl")), ("pole_npc_mhz", pole("npc")),
        ("pole_npcl_mhz", pole("npcl")),
        ("a_mid", abs(ratio)), ("a_mid_phase_deg", math.degrees(np.angle(ratio))),
        ("bench_s", time.monotonic() - start),
    ]


def main():
    try:
        figures = bench(trim.environment_of(os.environ))
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
