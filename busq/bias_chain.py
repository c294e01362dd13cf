# -----------------------------------------------------------------------------
# bias_chain.py   Operating points of the bias chain over the supply
# -----------------------------------------------------------------------------
# The held bench prints where the bias current goes as the supply moves: the
# iref pin, the trimmed line's PMOS copy and NMOS copy, one finger of a core
# source on vbp and one Mnq1 unit. A failure here raises ValueError.

import math
from dataclasses import dataclass


PREFIX          = "bias"
MOS             = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Item:
    """One row of the table: an ngspice expression times scale, in unit."""
    key:        str
    label:      str
    expression: str
    scale:      float
    unit:       str
    move:       bool              # printed as a move from the own supply


def node(key, label, name):
    return Item(key, label, f"v({name})", 1.0, "V", False)


def current(key, label, path, kind, fingers=1):
    """Drain current of one finger in uA; psp103 gives ids positive for both types."""
    return Item(key, label, f"@n.{path}.n{MOS[kind]}[ids]", 1e6 / fingers, "uA", True)


def drain(key, label, path, kind):
    """Drain voltage; psp103 gives vds positive for both types."""
    return Item(key, label, f"@n.{path}.n{MOS[kind]}[vds]", 1.0, "V", False)


# fingers of the core sources, as drawn in their cells
SOURCE_FINGERS  = {"se": 35, "fd": 100}
SOURCES         = {"se": "xdut.xcore.xa.xmpa", "fd": "xdut.xcore.xa.xmpap"}
MNQ1_UNITS      = {"se": "xdut.xcore.xq.xmq1_0", "fd": "xdut.xcore.xq.xmq1p_0"}


def items(variant):
    """Rows of the table for the single-ended (se) or differential (fd) filter."""
    if variant not in SOURCES:
        raise ValueError(f"no bias chain table for the filter {variant!r}")
    return (
        node("iref_v", "iref pin", "iref"),
        current("iref_ua", "iref pin", "xdut.xbias.xmpref", "p"),
        current("mpfix_ua", "Mpfix", "xdut.xbias.xmpfix", "p"),
        drain("mpfix_vds", "Mpfix vds", "xdut.xbias.xmpfix", "p"),
        current("mnbp_ua", "Mnbp", "xdut.xbias.xmnbp", "n"),
        drain("mnbp_vds", "Mnbp vds", "xdut.xbias.xmnbp", "n"),
        node("vbp_v", "vbp", "xdut.vbp"),
        current("source_finger_ua", "core source, one finger", SOURCES[variant], "p", SOURCE_FINGERS[variant]),
        current("mnq1_ua", "Mnq1 unit", MNQ1_UNITS[variant], "n"),
    )


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def output(label):
    return f"held_{PREFIX}_{label}.txt"


def vectors(rows):
    return [f"{PREFIX}_{number}" for number in range(len(rows))]


def control(rows, runs, probes):
    """Control lines: at each (label, vdd, temp) an operating point written to its file.

    reset reloads the header's .temp, so the option temp must follow it.
    """
    names = vectors(rows)
    lines = []
    for label, vdd, temp in runs:
        lines += [f"alterparam vdd = {vdd:.6g}", "reset", f"option temp = {temp:.6g}", "op"]
        lines += [f"let {name} = {row.expression}" for name, row in zip(names, rows)]
        lines.append(f"wrdata {output(label)} {' '.join(names)} {probes}")
    return lines


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def point(data, rows, where):
    """One value for each row from a wrdata table of one operating point."""
    values = {}
    for name, row in zip(vectors(rows), rows):
        if name not in data:
            raise ValueError(f"{where}: no {name} ({row.label})")
        column = data[name]
        if len(column) != 1:
            raise ValueError(f"{where}: {name} holds {len(column)} values, not one operating point")
        value = float(column[0]) * row.scale
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{where}: {row.label} {row.unit} is {value:.4g}, not a positive number")
        values[row.key] = value
    return values


def move_pct(values, own):
    """Largest move from the own supply's value in percent, with its sign."""
    if not own > 0 or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"bias moves undecided: {values} against {own}")
    moves = [100 * (value / own - 1) for value in values]
    return max(moves, key=abs) if moves else 0.0


# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

def table(rows, points, runs, own_label):
    """Note lines: one column a supply and, with more than one, the largest move."""
    labels = [label for label, _, _ in runs]
    head = f"{'bias chain at':<28}" + "".join(f"{vdd:>9.2f} V" for _, vdd, _ in runs)
    lines = [head + (f"{'move':>10}" if len(runs) > 1 else "")]
    for row in rows:
        values = [points[label][row.key] for label in labels]
        line = f"{row.label + ' (' + row.unit + ')':<28}" + "".join(f"{value:11.4f}" for value in values)
        if row.move and len(runs) > 1:
            others = [points[label][row.key] for label in labels if label != own_label]
            line += f"{move_pct(others, points[own_label][row.key]):+9.2f}%"
        lines.append(line)
    return lines


def figures(rows, points, runs, own_label):
    """Each row at each supply, and each current's largest move from the own supply."""
    if own_label not in points:
        raise ValueError(f"no operating point at the own supply ({own_label})")
    found = []
    for label, _, _ in runs:
        found += [(f"{PREFIX}_{row.key}_{label}", points[label][row.key]) for row in rows]
    others = [label for label, _, _ in runs if label != own_label]
    if others:
        found += [(f"{PREFIX}_{row.key.removesuffix('_ua')}_move_pct",
                   move_pct([points[label][row.key] for label in others], points[own_label][row.key]))
                  for row in rows if row.move]
    return found
