# -----------------------------------------------------------------------------
# loss.py       Conductance on busq_fd's diode nodes, device by device
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from busq import headroom, trim
from busq.trim import TrimError


VALUES     = ("gm", "gmb", "gds", "ids", "vds", "sdint")
SUPPLIES   = ("vdd", "vss", "0")
CAPACITORS = ("c", "cap_cmim", "cap_rfcmim")   # cards that draw no DC current


# -----------------------------------------------------------------------------
# Nodes and roles
# -----------------------------------------------------------------------------
# A device's role comes from its instance name without the path. A loop
# device's gm is the filter's own, so where its gate sits on the node, the
# gate is held at AC ground and only its output conductance counts.

@dataclass(frozen=True)
class Role:
    name:    str                  # in the figure names
    label:   str                  # in the table
    pattern: str = ""             # instance names, without the path
    loop:    bool = False

    def owns(self, device):
        return bool(self.pattern) and re.fullmatch(self.pattern, leaf(device.path)) is not None


OTHER = Role("other", "other")


@dataclass(frozen=True)
class Node:
    key:   str                    # in the figure names, loss_KEY_gm1
    label: str
    net:   str
    roles: tuple


@dataclass(frozen=True)
class Filter:
    top_cell: Path
    top:      str
    nodes:    tuple
    unit:     Role                # gm1 is the sum of gm of this role's diodes on the first node


MNQ1 = Role("mnq1", "Mnq1", r"xmq1[pn]_\d+", loop=True)

NODE_A = Node("a", "node A", f"{headroom.DUT}.xcore.nap", (
    Role("mnb2",        "MnB2",               r"xmnb2[pn]"),
    MNQ1,
    Role("mnq2",        "Mnq2 fixed",         r"xmq2[pn]_\d+", loop=True),
    Role("mnq2_trim",   "Mnq2 trim branches", r"xmq2t\d+[pn]_\d+|xmsw\d+[pn]|xmst\d+[pn]", loop=True),
    Role("mnc",         "Mncp",               r"xmnc[pn]"),
    Role("mpa",         "Mpa",                r"xmpa[pn]"),
    Role("mpc",         "Mpc",                r"xmpc[pn]"),
    Role("mnq2_return", "Mnq2 returns",       r"xmqr\d*[pn]|xmsr\d+[pn]"),
))

NODE_B = Node("b", "node B", f"{headroom.DUT}.xcore.nbp", (
    Role("mnb",  "MnB",  r"xmnb[pn]", loop=True),
    Role("mnbx", "MnBx", r"xmnbx[pn]", loop=True),
    Role("mna2", "MnA2", r"xmna2[pn]"),
    Role("mpb",  "Mpb",  r"xmpb[pn]"),
))

FILTERS = {
    "fd": Filter(trim.ROOT / "cells" / "busq_fd.spice", "busq_fd", (NODE_A, NODE_B), MNQ1),
}


def leaf(path):
    return path.rsplit(".", 1)[-1]


def role_of(devices, roles):
    """Role of the first device that one of roles owns, top first, else OTHER."""
    for device in devices:
        for role in roles:
            if role.owns(device):
                return role
    return OTHER


# -----------------------------------------------------------------------------
# Branches on a node
# -----------------------------------------------------------------------------
# A branch is a device with its drain or source on the node and, where its
# other end is no supply, every device below it down to the supplies: a
# switch over its units, or a cascode over its copy. Its inner nets carry no
# gate and no port, so they float in the small-signal solution.

@dataclass(frozen=True)
class Branch:
    devices: tuple                # the device on the node first
    inner:   tuple                # nets inside the stack
    role:    Role


def branches(found, others, node):
    """Every branch on node.net, in netlist order. A card on the node or in a
    stack whose conductance is not read (a resistor, a kit device other than a
    capacitor) fails, and so does a node that no device reaches."""
    gates = {device.nets[1] for device in found}

    def inner(net):
        return net != node.net and net not in SUPPLIES and "." in net and net not in gates

    ends = {}
    for device in found:
        drain, _, source, _ = device.nets
        for net in {drain, source}:
            ends.setdefault(net, []).append(device)

    taken, result = set(), []
    for first in ends.get(node.net, []):
        if first.path in taken:
            continue
        members, nets = [first], []
        taken.add(first.path)
        waiting = [net for net in (first.nets[0], first.nets[2]) if inner(net)]
        while waiting:
            net = waiting.pop(0)
            if net in nets:
                continue
            nets.append(net)
            for device in ends[net]:
                if device.path not in taken:
                    taken.add(device.path)
                    members.append(device)
                    waiting += [end for end in (device.nets[0], device.nets[2]) if inner(end) and end not in nets]
        result.append(Branch(tuple(members), tuple(nets), role_of(members, node.roles)))
    if not result:
        raise TrimError(f"no device has its drain or source on {node.net}")

    reached = {node.net} | {net for branch in result for net in branch.inner}
    for element in others:
        if element.kind not in CAPACITORS and reached & set(element.nets):
            net = sorted(reached & set(element.nets))[0]
            raise TrimError(f"{element.path} ({element.kind}) is on {net}, and its conductance is not read")
    return result


def unit_devices(branches_a, node, unit):
    """The diodes of unit's role on node: gate and drain on it."""
    found = [device for branch in branches_a for device in branch.devices
             if unit.owns(device) and device.nets[1] == node.net and node.net in (device.nets[0], device.nets[2])]
    if not found:
        raise TrimError(f"no {unit.label} unit on {node.net}, so gm1 is not known")
    return found


# -----------------------------------------------------------------------------
# Small-signal solution
# -----------------------------------------------------------------------------
# Node at 1 V, every other net at AC ground but the stacks' inner nets,
# which KCL solves. Each device acts from its physical drain, the end that
# sdint names: i = gm vgs + gmb vbs + gds vds into that drain. PSP gives gm,
# gmb and gds in that orientation for a reversed device too. For one device
# over one conductance g below it, the branch gives
# gds g / (gm + gmb + gds + g).

def conductance(branch, node, points, roles=()):
    """Current drawn from node.net into the branch at 1 V, in S."""
    index = {net: number for number, net in enumerate(branch.inner)}
    size = len(index)
    matrix = np.zeros((size, size))
    constant = np.zeros(size)
    drawn = np.zeros(size + 1)                # coefficients of the inner nets, then the constant

    def voltage(net, held=False):
        form = np.zeros(size + 1)
        if net in index:
            form[index[net]] = 1.0
        elif net == node.net and not held:
            form[size] = 1.0
        return form

    for device in branch.devices:
        point = points[device.path]
        drain, gate, source, body = device.nets
        if point["sdint"] < 0:
            drain, source = source, drain
        loop_gate = gate == node.net and any(role.loop and role.owns(device) for role in roles)
        vs = voltage(source)
        current = (point["gm"] * (voltage(gate, loop_gate) - vs) + point["gmb"] * (voltage(body) - vs)
                   + point["gds"] * (voltage(drain) - vs))
        for net, into in ((drain, current), (source, -current)):
            if net in index:
                matrix[index[net]] += into[:size]
                constant[index[net]] += into[size]
            elif net == node.net:
                drawn += into

    if not size:
        return float(drawn[size])
    try:
        inner = np.linalg.solve(matrix, -constant)
    except np.linalg.LinAlgError:
        raise TrimError(f"the stack below {branch.devices[0].path} has no DC solution") from None
    value = float(drawn[:size] @ inner + drawn[size])
    if not math.isfinite(value):
        raise TrimError(f"the stack below {branch.devices[0].path} gives {value}")
    return value


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

def points_of(read, probed):
    """{path: {value: number}} from the probe columns value_index. sdint must
    be +1 or -1 and every value finite."""
    points = {}
    for number, device in enumerate(probed):
        point = {}
        for value in VALUES:
            column = f"{value}_{number}"
            if column not in read:
                raise TrimError(f"no {column} ({value} of {device.path}) in the operating point")
            if not math.isfinite(read[column]):
                raise TrimError(f"{value} of {device.path} is {read[column]}")
            point[value] = read[column]
        if point["sdint"] not in (1.0, -1.0):
            raise TrimError(f"sdint of {device.path} is {point['sdint']}, not +1 or -1")
        points[device.path] = point
    return points


# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

def starred(path):
    """A unit's name with its index as *, so the units of an array share one line."""
    return re.sub(r"_\d+$", "_*", path)


def branch_label(branch):
    """The device on the node, then the devices below it with their unit counts."""
    below = {}
    for device in branch.devices[1:]:
        name = starred(leaf(device.path))
        below[name] = below.get(name, 0) + 1
    text = starred(branch.devices[0].path)
    if below:
        text += " over " + ", ".join(name if count == 1 else f"{name} ({count})" for name, count in below.items())
    return text


@dataclass(frozen=True)
class Entry:
    role:   Role
    label:  str
    units:  int
    loss:   float                 # in units of gm1
    ids:    float                 # A, of the devices on the node


def entries(found_branches, node, points, gm1):
    """Table entries by role in node.roles order, then OTHER, each role's
    entries largest first. Branches with the same label add up."""
    merged = {}
    for branch in found_branches:
        key = (branch.role, branch_label(branch))
        loss = conductance(branch, node, points, node.roles) / gm1
        ids = abs(points[branch.devices[0].path]["ids"])
        units, total, current = merged.get(key, (0, 0.0, 0.0))
        merged[key] = (units + 1, total + loss, current + ids)
    order = list(node.roles) + [OTHER]
    listed = [Entry(role, label, *values) for (role, label), values in merged.items()]
    return sorted(listed, key=lambda entry: (order.index(entry.role), -entry.loss, entry.label))


def role_sums(listed, node):
    """{role: loss} for every role of node, zero where it has no entry, and OTHER where present."""
    sums = {role: 0.0 for role in node.roles}
    for entry in listed:
        sums[entry.role] = sums.get(entry.role, 0.0) + entry.loss
    return sums


def table(listed, node, voltage, gm1, units):
    """Lines of one node's table: its total, then each role and its entries."""
    sums = role_sums(listed, node)
    lines = [f"{node.label} ({node.net}) at {voltage:.4f} V: loss {sum(sums.values()):.4f} gm1, "
             f"gm1 = {gm1 * 1e6:.2f} uS from {units} Mnq1 units",
             f"  {'role':<20} {'device':<64} {'units':>5} {'loss (gm1)':>10} {'ids (uA)':>9}"]
    for role, total in sums.items():
        lines.append(f"  {role.label:<20} {'':<64} {'':>5} {total:10.4f}")
        for entry in (entry for entry in listed if entry.role == role):
            lines.append(f"  {'':<20} {entry.label:<64} {entry.units:5d} {entry.loss:10.4f} {entry.ids * 1e6:9.2f}")
    return lines


def figures(tables, gm1):
    """loss_KEY_gm1 for each node, then loss_KEY_ROLE_gm1 for each role."""
    found = [("gm1_us", gm1 * 1e6)]
    for node, listed in tables:
        found.append((f"loss_{node.key}_gm1", sum(role_sums(listed, node).values())))
    for node, listed in tables:
        found += [(f"loss_{node.key}_{role.name}_gm1", total) for role, total in role_sums(listed, node).items()]
    return found


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def codes(environment):
    """The trim search's codes, or both codes as given."""
    if environment.get("code_a") is not None:
        return {"code_f": environment["code_f"], "code_a": environment["code_a"]}
    found = trim.search(environment)
    return trim.codes_of(found)


def bench(environment):
    kind = FILTERS[environment["variant"]]
    found, others = headroom.flatten([environment["netlist"], kind.top_cell], kind.top)
    on_nodes = [(node, branches(found, others, node)) for node in kind.nodes]
    first, first_branches = on_nodes[0]
    units = unit_devices(first_branches, first, kind.unit)

    chosen = codes(environment)
    probed = list({device.path: device for _, found_branches in on_nodes
                   for branch in found_branches for device in branch.devices}.values())
    commands, outputs = headroom.probes(probed, VALUES, "loss")
    voltages = [f"v_{node.key}" for node in kind.nodes]
    commands = ["op", *(f"let v_{node.key} = v({node.net})" for node in kind.nodes),
                f"wrdata loss_nodes.txt {' '.join(voltages)}", *commands]
    outputs = {"loss_nodes.txt": voltages} | outputs
    paths = trim.simulate("loss", [(chosen, commands)], list(outputs), environment)
    read = headroom.read_all(paths, outputs)
    points = points_of(read, probed)

    gm1 = sum(points[device.path]["gm"] for device in units)
    if not gm1 > 0:
        raise TrimError(f"gm1 is {gm1} S, so no loss is read in its units")
    tables = [(node, entries(found_branches, node, points, gm1)) for node, found_branches in on_nodes]
    note(f"codes f {chosen['code_f']:04b}, A {chosen['code_a']:04b}")
    for node, listed in tables:
        for line in table(listed, node, read[f"v_{node.key}"], gm1, len(units)):
            note(line)
    return [("code_f", chosen["code_f"]), ("code_a", chosen["code_a"]), *figures(tables, gm1)]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def note(text):
    print(f"busq.loss: {text}", file=sys.stderr, flush=True)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m busq.loss")
    parser.add_argument("--filter", choices=sorted(FILTERS), required=True)
    parser.add_argument("--iref", type=headroom.scale, default=1.0)
    parser.add_argument("--code-f", type=headroom.code, help="f0 code, else the trim search's")
    parser.add_argument("--code-a", type=headroom.code, help="A code with --code-f, else the trim search's")
    options = parser.parse_args(arguments)
    if options.code_a is not None and options.code_f is None:
        parser.error("--code-a needs --code-f")

    given = {name: value for name, value in (("code_f", options.code_f), ("code_a", options.code_a))
             if value is not None}
    return trim.print_figures(lambda: bench(trim.environment_of(os.environ)
                                            | {"variant": options.filter, "iref_scale": options.iref} | given))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
