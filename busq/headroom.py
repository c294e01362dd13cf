# -----------------------------------------------------------------------------
# headroom.py   Saturation margin of every device at fixed codes
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from busq import trim
from busq.model import MNQ1_UNITS
from busq.trim import TrimError


TOP           = "busq"
DUT           = "xdut"
MOS_MODELS    = ("sg13_lv_nmos", "sg13_lv_pmos")
VALUES        = ("ids", "vds", "vdss")
PER_FILE      = 20                # devices in one wrdata file, to keep its line short

# A device drawn at the minimum length is a switch or a trim pin inverter,
# which sits in triode by design, so its margin is listed but not judged.
SWITCH_LENGTH = 0.13e-6           # m
OFF_CURRENT   = 10e-9             # A, below this a device is off

# Operating point figures
MNB           = f"{DUT}.xcore.xb.xmnb"
MN5           = f"{DUT}.xcore.xb.xmn5"
MNQ1_UNIT     = f"{DUT}.xcore.xq.xmq1_0"


@dataclass(frozen=True)
class Filter:
    """Top cell, output DC and node A probe of one filter, and the branch
    currents printed beside the margins as (device, units)."""
    top_cell: Path
    top:      str
    lets:     tuple
    node_a:   str
    currents: dict


FILTERS = {
    "se": Filter(trim.ROOT / "cells" / "busq.spice", "busq", ("let out_dc = i(vout)",), f"{DUT}.xcore.na",
                 {"mnb_ua": (MNB, 1), "mn5_ua": (MN5, 1), "mnq1_ua": (MNQ1_UNIT, MNQ1_UNITS)}),
    "fd": Filter(trim.ROOT / "cells" / "busq_fd.spice", "busq_fd", ("let out_dc = i(voutp) - i(voutn)",),
                 f"{DUT}.xcore.nap", {}),
}

SCALES        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                 "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER        = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


@dataclass(frozen=True)
class Device:
    path:   str                   # instance path in the deck, xdut.xcore.xb.xmpb
    model:  str
    length: float                 # m
    nets:   tuple = ()            # drain, gate, source and body as deck nets, xdut.xcore.nap

    @property
    def switch(self):
        return math.isclose(self.length, SWITCH_LENGTH, rel_tol=1e-6)

    def probe(self, value):
        return f"@n.{self.path}.n{self.model}[{value}]"


@dataclass(frozen=True)
class Element:
    """A card below the top that is no MOS device: a kit device such as
    cap_cmim by its model, or a C or R card by its letter."""
    path:   str
    kind:   str
    nets:   tuple


@dataclass(frozen=True)
class Point:
    device: Device
    ids:    float                 # A
    vds:    float                 # V
    vdss:   float                 # V

    @property
    def margin(self):
        return saturation_margin(self.vds, self.vdss)

    @property
    def off(self):
        return abs(self.ids) < OFF_CURRENT

    @property
    def judged(self):
        return not (self.device.switch or self.off)


# -----------------------------------------------------------------------------
# Netlist walk
# -----------------------------------------------------------------------------

def spice_number(text, what):
    found = NUMBER.fullmatch(text.lower())
    if not found:
        raise TrimError(f"{what}: {text!r} is not a number")
    return float(found[1]) * SCALES.get(found[2], 1.0)


def cards(path):
    """Lines of a SPICE file with continuations joined and comments removed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(str(error)) from None

    joined = []
    for number, line in enumerate(text.lower().splitlines(), start=1):
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise TrimError(f"{path}:{number}: continuation without a card")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def subcircuits(paths):
    """Every subcircuit in the files as (ports, instances, cards): instances
    as (name, nodes, model, parameters), other cards as (name, nodes)."""
    cells = {}
    for path in paths:
        current = None
        for number, line in cards(path):
            fields = re.sub(r"\s*=\s*", "=", line).split()
            where = f"{path}:{number}"
            nodes = [field for field in fields[1:] if "=" not in field]
            if fields[0] == ".subckt":
                if current is not None:
                    raise TrimError(f"{where}: .subckt inside {current}")
                if not nodes:
                    raise TrimError(f"{where}: .subckt without a name")
                current = nodes[0]
                if current in cells:
                    raise TrimError(f"{where}: {current} is defined twice")
                cells[current] = (nodes[1:], [], [])
            elif fields[0] == ".ends":
                if current is None:
                    raise TrimError(f"{where}: .ends outside a subcircuit")
                current = None
            elif current is None or fields[0].startswith("."):
                continue
            elif fields[0].startswith("x"):
                if not nodes:
                    raise TrimError(f"{where}: {fields[0]} names no subcircuit")
                parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                cells[current][1].append((fields[0], nodes[:-1], nodes[-1], parameters))
            else:
                cells[current][2].append((fields[0], nodes[:2] if fields[0][0] in "rcl" else nodes))
        if current is not None:
            raise TrimError(f"{path}: {current} has no .ends")
    return cells


def flatten(paths, top=TOP, prefix=DUT):
    """MOS devices and other cards below top, with their nets as the deck
    names them. The top's ports keep their own names, such as vdd and vss."""
    cells = subcircuits(paths)
    if top not in cells:
        raise TrimError(f"no subcircuit {top} in {', '.join(str(path) for path in paths)}")

    found, others = [], []

    def walk(cell, path, ports, above):
        def net(node):
            return ports.get(node, node if node == "0" else f"{path}.{node}")

        _, instances, elements = cells[cell]
        for name, nodes, model, parameters in instances:
            here = f"{path}.{name}"
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise TrimError(f"{here}: {len(nodes)} nodes, a MOS device has 4")
                if "l" not in parameters:
                    raise TrimError(f"{here}: no length")
                found.append(Device(here, model, spice_number(parameters["l"], f"{here} length"),
                                    tuple(net(node) for node in nodes)))
            elif model in cells:
                if model in above:
                    raise TrimError(f"{here}: {model} contains itself")
                inner = cells[model][0]
                if len(nodes) != len(inner):
                    raise TrimError(f"{here}: {len(nodes)} nodes for the {len(inner)} ports of {model}")
                walk(model, here, dict(zip(inner, (net(node) for node in nodes))), above | {model})

            # Other undefined models are kit devices such as cap_cmim.
            elif model.startswith(f"{top}_"):
                raise TrimError(f"{here}: no file defines {model}, so its devices would be missed")
            else:
                others.append(Element(here, model, tuple(net(node) for node in nodes)))
        for name, nodes in elements:
            others.append(Element(f"{path}.{name}", name[0], tuple(net(node) for node in nodes)))

    walk(top, prefix, {port: port for port in cells[top][0]}, {top})
    return found, others


def devices(paths, top=TOP, prefix=DUT):
    """Every MOS instance below top, by its path in the deck."""
    found, _ = flatten(paths, top, prefix)
    if not found:
        raise TrimError(f"no {' or '.join(MOS_MODELS)} device below {top}")
    return found


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def saturation_margin(vds, vdss):
    """|vds| - |vdsat| in V, the same for a PMOS and its NMOS mirror image."""
    return abs(vds) - abs(vdss)


def least_margin(points):
    """Point with the least margin among the devices that must saturate."""
    judged = [point for point in points if point.judged]
    if not judged:
        raise TrimError("every device is a switch or off, so no margin is judged")
    return min(judged, key=lambda point: point.margin)


def values(path, names):
    """One number for each name, from a wrdata file written after op."""
    data = trim.read(path, names)
    found = {}
    for name in names:
        column = data[name]
        if len(column) != 1:
            raise TrimError(f"{path}: {name} holds {len(column)} values, not one operating point")
        found[name] = float(column[0])
    return found


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def probes(found, names, stem):
    """let and wrdata lines that read each value of every device after op,
    and the files they write with their columns, value_index."""
    commands, outputs = [], {}
    for start in range(0, len(found), PER_FILE):
        columns = []
        for index in range(start, min(start + PER_FILE, len(found))):
            for value in names:
                commands.append(f"let {value}_{index} = {found[index].probe(value)}")
                columns.append(f"{value}_{index}")
        output = f"{stem}_{start // PER_FILE}.txt"
        commands.append(f"wrdata {output} {' '.join(columns)}")
        outputs[output] = columns
    return commands, outputs


def read_all(paths, outputs):
    """Every column of the files that probes listed, as {column: number}."""
    read = {}
    for path, columns in zip(paths, outputs.values()):
        read |= values(path, columns)
    return read


def operating_points(environment):
    kind = FILTERS[environment.get("variant", "se")]
    netlists = [environment["netlist"], kind.top_cell]
    found = devices(netlists, top=kind.top)

    # probes, one wrdata file a group of devices
    commands, outputs = probes(found, VALUES, "headroom")
    commands = ["op", *kind.lets, f"let na_v = v({kind.node_a})", "wrdata headroom_nodes.txt out_dc na_v",
                *commands]
    outputs = {"headroom_nodes.txt": ["out_dc", "na_v"]} | outputs

    parameters = {"code_f": environment["code_f"], "code_a": environment["code_a"]}
    paths = trim.simulate("headroom", [(parameters, commands)], list(outputs), environment)

    read = read_all(paths, outputs)
    points = [Point(device, *(read[f"{value}_{index}"] for value in VALUES))
              for index, device in enumerate(found)]
    return points, read["out_dc"], read["na_v"]


def table(points):
    """Lines of the headroom table, least margin first."""
    lines = [f"{'device':<28} {'ids (uA)':>10} {'vds (V)':>9} {'vdsat (V)':>9} {'margin (mV)':>11}"]
    for point in sorted(points, key=lambda point: point.margin):
        status = "switch" if point.device.switch else "off" if point.off else ""
        lines.append(f"{point.device.path:<28} {point.ids * 1e6:10.3f} {point.vds:9.3f} "
                     f"{point.vdss:9.3f} {point.margin * 1e3:11.1f}  {status}".rstrip())
    return lines


def current_of(points, path):
    for point in points:
        if point.device.path == path:
            return point.ids
    raise TrimError(f"no device {path} in the netlist")


def bench(environment):
    points, out_dc, na_v = operating_points(environment)
    for line in table(points):
        note(line)
    least = least_margin(points)
    note(f"least margin: {least.device.path}")

    kind = FILTERS[environment.get("variant", "se")]
    return [("margin_min_mv", least.margin * 1e3),
            *((name, units * current_of(points, path) * 1e6) for name, (path, units) in kind.currents.items()),
            ("out_dc_ua",     out_dc * 1e6),
            ("na_v",          na_v)]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def note(text):
    print(f"busq.headroom: {text}", file=sys.stderr, flush=True)


def code(text):
    if not text.isdigit() or int(text) not in range(trim.CODES):
        raise argparse.ArgumentTypeError(f"{text} is not a code from 0 to {trim.CODES - 1}")
    return int(text)


def scale(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not 0 < value < 2:
        raise argparse.ArgumentTypeError(f"{text} is not a scale between 0 and 2")
    return value


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m busq.headroom")
    parser.add_argument("--code-f", type=code, default=trim.CODES - 1)
    parser.add_argument("--code-a", type=code, default=trim.CODES - 1)
    parser.add_argument("--iref", type=scale, default=1.0)
    parser.add_argument("--filter", choices=sorted(FILTERS), default="se")
    options = parser.parse_args(arguments)

    return trim.print_figures(lambda: bench(trim.environment_of(os.environ) | {
        "code_f": options.code_f, "code_a": options.code_a, "iref_scale": options.iref,
        "variant": options.filter}))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
