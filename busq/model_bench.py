#!/usr/bin/env python3
# ==============================================================================
# model_bench.py            block benches that feed the model, f0 check
# ==============================================================================
# The node benches run the drawn core's devices, capacitors and wiring with
# every core net held at its operating point by a voltage source. An AC volt
# on one net then gives that node's capacitance and loss, and the currents
# into the other sources give the transconductances between nodes, so the
# model's parameters come from the extracted core at the same corner.

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from busq import measure, model
from busq.trim import (CODES, FIXTURE, MID_CODE, TrimError, environment_of, measured, note, read,
                        run_ngspice)

CODE_F, CODE_A = MID_CODE, 4     # compared codes, stable at every corner
PROBE = 40e6                     # Hz, where node admittances are read
AC_START, AC_STOP, AC_POINTS = 10e6, 160e6, 400
MISMATCH_SEEDS = range(1, 11)
CORE = "busq_core"
DUT = "xdut.xcore"

# the core's signal nodes, the unknowns of the model's node equations
NODES = ["in", "na", "nb", "xb.nc", "np", "npl", "xb.npc", "vbp", "out"]

# nets held by sources in the node benches; the rest (trim switch drains,
# bias diodes inside the core) settle by themselves, so paths through them stay live
HELD = set(NODES) | {"vdd", "vss", "vbq"}

NORTON_R, NORTON_C = 20e3, 0.5e-12

# operating-point figures, by fixture path: the loop diodes in the core, and
# the input stage, bias diode and load stage outside it
OUTSIDE = {"mq1_gm": "xdut.xcore.xq.xmq1_0[gm]", "mnb_gm": "xdut.xcore.xb.xmnb[gm]",
           "in_gm": "xdut.xin.xmni[gm]", "in_gds": "xdut.xin.xmni[gds]", "in_cgg": "xdut.xin.xmni[cgg]",
           "in_cdd": "xdut.xin.xmpi[cdd]",
           "bias_gm": "xdut.xbias.xmpbp[gm]", "bias_gds": "xdut.xbias.xmnbp[gds]",
           "bias_cgg": "xdut.xbias.xmpbp[cgg]", "bias_cdd": "xdut.xbias.xmnbp[cdd]",
           "load_gm": "xld.xmni[gm]", "load_gds": "xld.xmpi[gds]", "load_cgg": "xld.xmni[cgg]",
           "load_cdd": "xld.xmpi[cdd]"}


def vector(path):
    """ngspice vector of a kit MOS figure, from 'instance[figure]'."""
    instance, figure = path[:-1].split("[")
    kind = "sg13_lv_pmos" if instance.split(".")[-1].startswith("xmp") else "sg13_lv_nmos"
    return f"@n.{instance}.n{kind}[{figure}]"


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def core_body(path):
    """Element lines of busq_core and its port list, from the simulated netlist."""
    body, ports, inside = [], None, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == CORE:
            ports, inside = [word.lower() for word in words[2:]], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            if words[0].startswith("+"):
                body[-1] += " " + line.strip()[1:].strip()
            else:
                body.append(line.strip())
    if ports is None:
        raise TrimError(f"no .subckt {CORE} in {path}")
    if not body:
        raise TrimError(f".subckt {CORE} in {path} holds nothing")
    return ports, body


def nets_of(body):
    """Every net of the core body, from its element lines."""
    nets = set()
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x":
            nets.update(word.lower() for word in words[1:-1])
        elif words[0][0].lower() == "c":
            nets.update(word.lower() for word in words[1:3])
    return sorted(nets)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# the core's ports as the fixture names them; vss is the fixture's ground
PORT_NETS = {"vdd": "vdd", "in": "in", "out": "out", "vbp": "xdut.vbp", "vbq": "iref"}


def probe_of(net):
    """The fixture's vector for a core net's voltage, or None for ground."""
    if net == "vss":
        return None
    if net in PORT_NETS:
        return f"v({PORT_NETS[net]})"
    if net.startswith("trim_a"):
        return f"v({net})"
    return f"v({DUT}.{net})"


def printed(text, names):
    """Values that ngspice printed as 'name = value', for every name asked."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise TrimError(f"ngspice printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise TrimError(f"{name} = {match[1]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise TrimError(f"{name} is {found[name]}")
    return found


def filter_run(environment, nets):
    """Whole filter at the compared codes: operating point and AC of i_out."""
    lines = [f"* busq model: whole filter at f0 code {CODE_F}, A code {CODE_A}",
             f".include {environment['header']}", f".include {environment['netlist']}",
             f".param code_a = {CODE_A} code_f = {CODE_F} iref_scale = 1",
             f".include {FIXTURE}", "", ".control", "set num_threads = 1", "set wr_singlescale",
             "set wr_vecnames", "option noinit", "op"]
    lines += [f"print {probe_of(net)}" for net in nets if probe_of(net)]
    lines += [f"print {vector(path)}" for path in OUTSIDE.values()]
    lines += ["save i(vout)", f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}", "wrdata model_ac.txt i(vout)",
              "quit", ".endc", ".end", ""]
    text = run_ngspice(environment["folder"], "model_filter", "\n".join(lines))
    voltages = printed(text, [probe_of(net) for net in nets if probe_of(net)])
    figures = printed(text, [vector(path) for path in OUTSIDE.values()])
    ac = read(environment["folder"] / "model_ac.txt", ["i(vout)"])
    return ({net: voltages[probe_of(net)] if probe_of(net) else 0.0 for net in nets},
            {key: figures[vector(path)] for key, path in OUTSIDE.items()},
            ac)


def held_nets(nets):
    """Nets that the node benches hold, in the order of their sources."""
    return [net for net in nets if net in HELD or net.startswith("trim_a")]


def node_deck(environment, header, body, nets, voltages, code_a, driven, title):
    """The core's elements with every net held at its operating point."""
    lines = [f"* busq model: {title}", f".include {header}", f".include {environment['netlist']}", ""]
    lines += body
    for index, net in enumerate(held_nets(nets)):
        level = voltages[net]
        if net.startswith("trim_a"):
            bit = int(net[-1])
            level = voltages["vdd"] if (code_a >> bit) & 1 else 0.0
        ac = " ac 1" if net == driven else ""
        lines.append(f"Vhold{index} {net} 0 dc {level:.6g}{ac}")
    return lines


def admittances(environment, body, nets, voltages, code_a, driven, header=None, name="node"):
    """Currents into every held net per volt on driven, at PROBE: {net: complex}."""
    header = header or environment["header"]
    lines = node_deck(environment, header, body, nets, voltages, code_a, driven,
                      f"admittances from {driven} at A code {code_a}")
    lines += [".control", "set num_threads = 1", "option noinit", f"ac lin 1 {PROBE:g} {PROBE:g}"]
    held = held_nets(nets)
    for index, net in enumerate(held):
        lines.append(f"print real(i(vhold{index})) imag(i(vhold{index}))")
    lines += ["quit", ".endc", ".end", ""]
    text = run_ngspice(environment["folder"], name, "\n".join(lines))
    found = {}
    for index, net in enumerate(held):
        values = printed(text, [f"real(i(vhold{index}))", f"imag(i(vhold{index}))"])
        # a source's current flows into its + node, so the core draws the negative
        found[net] = -complex(values[f"real(i(vhold{index}))"], values[f"imag(i(vhold{index}))"])
    return found


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def node_matrices(environment, context, code_a=CODE_A, header=None, name="node"):
    """G and C of the core between its signal nodes, column by driven node."""
    nets, voltages, body = context
    omega = 2 * math.pi * PROBE
    size = len(NODES)
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    for column, driven in enumerate(NODES):
        found = admittances(environment, body, nets, voltages, code_a, driven, header=header,
                            name=f"{name}_{column}")
        for row, net in enumerate(NODES):
            conductance[row, column] = found[net].real
            capacitance[row, column] = found[net].imag / omega
    return conductance, capacitance


def outside(op):
    """Admittance of what the core's ports see outside it: input stage and
    Norton source at in, the bias diode at vbp, the load stage at out."""
    return {"in": (1 / NORTON_R + op["in_gm"] + op["in_gds"], NORTON_C + op["in_cgg"] + op["in_cdd"]),
            "vbp": (op["bias_gm"] + op["bias_gds"], op["bias_cgg"] + op["bias_cdd"]),
            "out": (op["load_gm"] + op["load_gds"], op["load_cgg"] + op["load_cdd"])}


def parameters(environment):
    """The core's node network at this corner, the model's loop figures, and
    the transistors' AC of the whole filter."""
    _, body = core_body(environment["netlist"])
    nets = nets_of(body)
    voltages, op, ac = filter_run(environment, nets)
    context = (nets, voltages, body)
    conductance, capacitance = node_matrices(environment, context)
    network = model.Network(NODES, conductance, capacitance, outside(op), drive="in", output="out")
    return network, op, ac, context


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


def a_ratio(environment, context, gm1, code, header=None, name="a_code"):
    """A at PROBE: the current that the Mnq2 units draw from npl per volt at
    node A, over Mnq1's gm."""
    nets, voltages, body = context
    found = admittances(environment, body, nets, voltages, code, "na", header=header, name=name)
    return found["npl"] / gm1


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def gm1_at(environment, code_f):
    """Mnq1's gm at an f0 code, from an operating point of the whole filter."""
    lines = [f"* busq model: Mnq1 gm at f0 code {code_f}", f".include {environment['header']}",
             f".include {environment['netlist']}", f".param code_a = {MID_CODE} code_f = {code_f} iref_scale = 1",
             f".include {FIXTURE}", ".control", "set num_threads = 1", "option noinit", "op",
             f"print {vector(OUTSIDE['mq1_gm'])}", "quit", ".endc", ".end", ""]
    text = run_ngspice(environment["folder"], f"gm_code_{code_f}", "\n".join(lines))
    return model.MNQ1_UNITS * printed(text, [vector(OUTSIDE["mq1_gm"])])[vector(OUTSIDE["mq1_gm"])]


def fitted_loop(loop, network):
    """The loop with CA and the loop's excess delay set so that its peak and Q
    equal the node network's. The output load's Miller charge on node A and
    the phase of the npl, np and Mpc nodes, which the loop lumps, end up in
    these two."""
    f_net, q_net = model.network_peak(network)

    def trial(x):
        return dataclasses.replace(loop, CA=loop.CA * x[0], tau_a=max(x[1], 0.0) * 1e-9)

    def miss(x):
        f_loop, q_loop = model.peak(trial(x))
        return [f_loop / f_net - 1, 1 / q_loop - 1 / q_net]

    solution, _, found, message = optimize.fsolve(miss, [1.0, loop.tau_a * 1e9], full_output=True)
    if found != 1 or max(abs(value) for value in miss(solution)) > 1e-3 or solution[1] < 0:
        raise TrimError(f"the loop cannot be fitted to the node network: {message}")
    return trial(solution)


def bench(environment):
    network, op, ac, context = parameters(environment)
    f_transistors = measured(measure.peak_frequency, ac["frequency"], ac["i(vout)"],
                             what="transistor AC peak") / 1e6
    try:
        f_model, q_model = model.network_peak(network)
    except ValueError as error:
        raise TrimError(f"model peak: {error}") from None
    f_model /= 1e6
    note("node capacitance in fF: " + ", ".join(f"{node} {network.capacitance[index, index] * 1e15:.0f}"
                                                 for index, node in enumerate(NODES)))
    note(f"peak: model {f_model:.3f} MHz, transistors {f_transistors:.3f} MHz")

    # A per code, and its spread over fixed-seed mismatch samples at mid-scale
    gm1 = model.MNQ1_UNITS * op["mq1_gm"]
    ratios = [a_ratio(environment, context, gm1, code, name=f"a_code_{code}") for code in range(CODES)]
    note("A by code: " + " ".join(f"{abs(ratio):.4f}/{math.degrees(np.angle(ratio)):.1f}deg"
                                  for ratio in ratios))
    spread = [abs(a_ratio(environment, context, gm1, MID_CODE, header=mismatch_header(environment, seed),
                          name=f"a_seed_{seed}")) for seed in MISMATCH_SEEDS]
    sigma_a = float(np.std(spread, ddof=1))
    note(f"A at code {MID_CODE} over seeds {MISMATCH_SEEDS[0]} to {MISMATCH_SEEDS[-1]}: "
         + " ".join(f"{value:.4f}" for value in spread))

    # the loop of the Q-enhancement equation, fitted to the network at the compared codes
    try:
        loop = fitted_loop(model.loop_of(network, gm1, op["mnb_gm"], abs(ratios[CODE_A])), network)
    except ValueError as error:
        raise TrimError(f"loop: {error}") from None
    exponent = math.log(gm1_at(environment, 15) / gm1_at(environment, 0)) / \
        math.log(model.bias_current(15) / model.bias_current(0))
    mid = dataclasses.replace(loop, A=abs(ratios[MID_CODE]))
    a_unit = sigma_a / abs(ratios[MID_CODE]) / math.sqrt(1 / model.MID_A_UNITS + 1 / model.MNQ1_UNITS)
    write_corner(environment["folder"] / "model_corner.toml", os.environ.get("SIGNOFF_CORNER", "corner"),
                 mid, exponent, a_unit)
    f_loop, q_loop = model.peak(mid)
    return [("f0_model_mhz", f_model), ("f0_transistors_mhz", f_transistors),
            ("f0_err_pct", abs(f_model / f_transistors - 1) * 100), ("q_model", q_model),
            ("ca_pf", loop.CA * 1e12), ("cb_pf", loop.CB * 1e12), ("c3_pf", loop.C3 * 1e12),
            ("gm1_ms", loop.gm1 * 1e3), ("gmb_ms", loop.gmB * 1e3), ("a_mid", abs(ratios[MID_CODE])),
            ("a_step", (abs(ratios[-1]) - abs(ratios[0])) / (len(ratios) - 1)),
            ("a_phase_mid_deg", math.degrees(np.angle(ratios[MID_CODE]))), ("sigma_a", sigma_a),
            ("tau_ns", loop.tau_a * 1e9), ("gm_exponent", exponent), ("f0_mid_mhz", f_loop / 1e6),
            ("q_mid", q_loop)]


def write_corner(path, name, loop, exponent, a_unit):
    """The corner file that python3 -m busq.model mc reads."""
    lines = ["# generated by busq/model_bench.py; the model's corner at codes f 1000, A 1000",
             f'name = "{name}"', "", "[params]"]
    lines += [f"{item.name:<6}= {getattr(loop, item.name):.6e}" for item in dataclasses.fields(loop)]
    lines += ["", "[codes]", f"gm_exponent = {exponent:.4f}", "",
              "# A's mismatch only; gm and capacitance spreads are not drawn",
              "[spread]", f"a_unit = {a_unit:.4e}", "gm     = 0.0", "cap    = 0.0", ""]
    path.write_text("\n".join(lines))


def main():
    try:
        figures = bench(environment_of(os.environ))
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
