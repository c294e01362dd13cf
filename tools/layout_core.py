#!/usr/bin/env python3
# ==============================================================================
# layout_core.py            draws busq_core with gdstk
# ==============================================================================
# Every device is a run of kit PCell fingers in a row. Each row has a channel
# of Metal3 tracks below it for the source and drain columns and one above it
# for the gates. Metal2 only runs vertically from a column or a gate strap to
# its track, Metal3 only horizontally, and Metal4 spines between the NMOS
# rows (west) and the PMOS rows (east) join the tracks of a net. The
# capacitors sit on Metal5 and TopMetal1 over the spines.

import argparse
import datetime
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KIT_PYTHON = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python"))
PORTS = ["vdd", "vss", "in", "out", "vbp", "vbq", "trim_a3", "trim_a2", "trim_a1", "trim_a0"]

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL4_PIN, METAL4_TEXT = (50, 2), (50, 25)
DROPPED = {(8, 2), (5, 2), (31, 2), (63, 0), (31, 25), (40, 25)}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
PAD = 0.29                 # Metal1 via landing: a 0.19 via with 0.05 on every side
LINE = 0.2                 # Metal2 to Metal4 lines, narrow for low node capacitance
END = 0.16                 # line end past a via centre, for the 0.05 endcap
VIA = 0.19
TRACK_PITCH = 0.6
SPINE_PITCH = 0.6
CHANNEL_GAP = 1.2          # active edge to the first track
SEGMENT_GAP = 0.7          # between runs that share no column, for pSD.b
TIE = 1.0                  # tie size, 1 um for NBL.a
TAP_EVERY = 26.0           # ties along a row, so LU.a and LU.b hold
ROW_GAP = 0.9
ROW_WIDTH = 110.0
LOCAL_GAP = 1.0            # between local tracks that share a channel line

# Nets drawn inside one row, with no spine: the returns of a trim bit, whose
# load switches onto npl with the bit
LOCAL_NETS = {"nr0", "nr1", "nr2", "nr3"}

# A trim bit's source net floats while the bit is off, so its coupling to a
# signal net would change that net's load with the code. Rails and trim lines
# are kept between them, in the channels and among the spines.
SOURCE_NETS = ["ns0", "ns1", "ns2", "ns3"]
RAILS = {"vss", "vdd"}
FREE = "(free)"            # a spine track left empty


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    kind: str              # n or p
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 4)


def microns(token):
    return float(token.rstrip("u"))


def read_cell(cell, renamed):
    """Devices and capacitors of one subcircuit, with its nets renamed."""
    devices, capacitors = [], []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nets = [renamed.get(word, word) for word in words[1:5]]
        if "cap_cmim" in words:
            capacitors.append((words[0][1:].lower(), nets[0], nets[1],
                               microns(params["w"]), microns(params["l"])))
            continue
        kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[words[5]]
        devices.append(Device(words[0][1:].lower(), kind, nets[0], nets[1], nets[2],
                              microns(params["w"]), microns(params["l"]), int(params.get("ng", 1))))
    return devices, capacitors


def read_core():
    devices, capacitors = [], []
    for cell, renamed in (("busq_intg_a", {}), ("busq_qset", {"np": "npl"}), ("busq_intg_b", {})):
        found, caps = read_cell(cell, renamed)
        devices += found
        capacitors += caps
    return {device.name: device for device in devices}, capacitors


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------
class PCells:
    """Kit PCells, made one at a time by KLayout and read back into gdstk."""

    def __init__(self):
        sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
        # The kit's library writes and removes fixed-name files in the temp
        # folder, so two builds at once collide unless each has its own.
        self.scratch = tempfile.TemporaryDirectory()
        tempfile.tempdir = self.scratch.name
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = klayout.db
        self.layout = klayout.db.Layout()
        self.layout.technology_name = "sg13g2"
        self.names = set()

    def get(self, kind, **params):
        name = "busq_" + kind + "".join(f"_{key}{params[key]:g}" for key in sorted(params)).replace(".", "p")
        if name not in self.names:
            made = self.layout.create_cell(kind, "SG13_dev",
                                           {key: f"{number:g}u" if key in ("w", "l") else f"{number:g}"
                                            for key, number in params.items()})
            if made is None:
                sys.exit(f"layout_core: the kit has no PCell {kind}")
            static = self.layout.create_cell(name)
            static.insert(self.db.CellInstArray(made.cell_index(), self.db.Trans()))
            static.flatten(True)
            self.names.add(name)
        return name

    def cells(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pcells.gds"
            self.layout.write(str(path))
            library = gdstk.read_gds(str(path))
        kept = []
        for cell in library.cells:
            if cell.name in self.names:
                clean = gdstk.Cell(cell.name)
                clean.add(*[shape for shape in cell.polygons if (shape.layer, shape.datatype) not in DROPPED])
                kept.append(clean)
        return kept


# ------------------------------------------------------------------------------
# Runs of fingers
# ------------------------------------------------------------------------------
@dataclass
class Run:
    """Fingers of one device side by side, a dummy, or a tie."""
    kind: str              # n, p, ptap or ntap
    columns: list          # net of every source or drain column, left to right
    gate: str = ""
    finger_width: float = 0.0
    length: float = 0.0
    dummy: bool = False

    @property
    def fingers(self):
        return len(self.columns) - 1

    @property
    def width(self):
        if self.kind in ("ptap", "ntap"):
            return TIE
        return self.fingers * (self.length + 0.38) + 0.3

    def jumpered(self, net):
        """A drain on the device's own gate joins the gate strap in Metal1."""
        return self.kind in "np" and not self.dummy and net == self.gate

    def column_x(self):
        if self.kind in ("ptap", "ntap"):
            return [TIE / 2]
        return [0.15 + index * (self.length + 0.38) for index in range(self.fingers + 1)]

    def gate_x(self):
        return [0.34 + self.length / 2 + index * (self.length + 0.38) for index in range(self.fingers)]


def runs_of(device, size=2, flip=False):
    """A device cut into runs of up to size fingers, sources outermost."""
    runs, left = [], device.fingers
    while left > 0:
        count = min(size, left)
        nets = [device.source if index % 2 == 0 else device.drain for index in range(count + 1)]
        runs.append(Run(device.kind, nets[::-1] if flip else nets, device.gate,
                        device.finger_width, device.length))
        left -= count
    return runs


def interleave(*devices):
    """Orders the runs of several devices so that each spreads evenly."""
    runs = {device.name: runs_of(device) for device in devices}
    placed = dict.fromkeys(runs, 0)
    order = []
    while any(placed[name] < len(runs[name]) for name in runs):
        name = min((name for name in runs if placed[name] < len(runs[name])),
                   key=lambda name: ((placed[name] + 0.5) / len(runs[name]), name))
        order.append(runs[name][placed[name]])
        placed[name] += 1
    return order


def dummy(like, rail):
    return Run(like.kind, [rail, rail], rail, like.finger_width, like.length, dummy=True)


def tie(kind):
    return Run("ptap" if kind == "n" else "ntap", ["vss" if kind == "n" else "vdd"])


def rows_of(runs, rail, width=ROW_WIDTH):
    """Cuts a line of runs into rows, with a dummy at each end and ties along."""
    rows, row, used = [], [], 0.0
    for run in runs:
        if row and used + run.width > width:
            rows.append(row)
            row, used = [], 0.0
        row.append(run)
        used += run.width
    if row:
        rows.append(row)
    return [with_ties([dummy(row[0], rail)] + row + [dummy(row[-1], rail)]) for row in rows]


def with_ties(row):
    kind = next(run.kind for run in row if run.kind in "np")
    tied, since = [tie(kind)], 0.0
    for run in row:
        if since + run.width > TAP_EVERY:
            tied.append(tie(kind))
            since = 0.0
        tied.append(run)
        since += run.width
    return tied + [tie(kind)]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
class CentredRow(list):
    """A row centred under the west spines, so that its tracks run both ways
    and are about half as long."""


# Source and drain of an array cell: Mnq1, the fixed Mnq2 unit, and otherwise
# a trim unit, whose source is its bit's net
CELL_COLUMNS = {"na": ["vss", "na"], "fixed": ["vss", "npl"]}


def qset_array(devices):
    """Mnq1 and every Mnq2 unit in one common-centroid grid, dummies around."""
    rows, columns = 9, 13
    centre = (rows // 2, columns // 2)
    grid = {}
    grid[centre] = "fixed"
    for row, column in ((0, 1), (-1, -1), (1, 0)):
        grid[(centre[0] + row, centre[1] + column)] = "ns0"
    # Mnq1's three units beyond MnA2's 64 mirror ns0 through the centre
    beside = ((0, -1), (1, 1), (-1, 0))
    for row, column in beside:
        grid[(centre[0] + row, centre[1] + column)] = "na"
    pairs = sorted(((row, column) for row in range(rows) for column in range(columns)
                    if (row, column) not in grid and (row, column) < (rows - 1 - row, columns - 1 - column)),
                   key=lambda cell: (abs(cell[0] - centre[0]) + abs(cell[1] - centre[1]), cell))
    wanted = []
    mnq1 = sum(1 for name in devices if name.startswith("mq1_"))
    for net, units in (("ns1", 6), ("ns2", 12), ("ns3", 24), ("na", mnq1 - len(beside))):
        wanted += [net] * (units // 2)
    wanted += ["dummy"] * (len(pairs) - len(wanted))
    spread = sorted(range(len(pairs)), key=lambda index: (index * 7919) % len(pairs))
    for index, net in zip(spread, wanted):
        row, column = pairs[index]
        grid[(row, column)] = grid[(rows - 1 - row, columns - 1 - column)] = net
    unit = devices["mq1_0"]
    lines = []
    for row in [None] + list(range(rows)) + [None]:
        line = [dummy(Run("n", [], "", unit.finger_width, unit.length), "vss")]
        for column in range(columns):
            net = "dummy" if row is None else grid[(row, column)]
            if net == "dummy":
                line.append(dummy(line[0], "vss"))
            else:
                line.append(Run("n", CELL_COLUMNS.get(net, [net, "npl"]), "na", unit.finger_width, unit.length))
            if column in (3, columns - 5):
                line.append(tie("n"))
        line.append(dummy(line[0], "vss"))
        lines.append(CentredRow([tie("n")] + line + [tie("n")]))
    return lines


def matched_pair(first, second, rail):
    """Two devices on one gate as A B B A A B B A in a single run, dummies at the ends."""
    run = Run(first.kind, abba_columns(first.drain, second.drain, rail, first.fingers + second.fingers),
              first.gate, first.finger_width, first.length)
    return with_ties([dummy(run, rail), run, dummy(run, rail)])


def abba_columns(first, second, rail, fingers):
    """Column nets for fingers A B B A A B B A ..., each finger from a rail."""
    columns = [first]
    for index in range(fingers):
        drain = first if index % 4 in (0, 3) else second
        if columns[-1] == rail:
            columns.append(drain)
        else:
            columns.append(rail)
    return columns


def returns(devices, bit):
    return runs_of(devices[f"msr{bit}"]) + runs_of(devices[f"mqr{bit}"])


def floorplan(devices):
    """Rows west of the spines and rows east of them, bottom up.

    Each row holds devices of few nets, and the rows of node A, B and C sit
    next to the capacitors at the bottom, which keeps their wiring short."""
    d = devices
    tall = [d["mnb3"], d["mnb2"], d["mnb"], d["mn5"]]
    west = [with_ties([dummy(runs_of(tall[0])[0], "vss")] + [runs_of(device)[0] for device in tall]
                      + [dummy(runs_of(tall[0])[0], "vss")] + runs_of(d["mcr2"]) + runs_of(d["mnc"]))]
    west += rows_of(interleave(d["mnsd"], d["mnsc"]), "vss")
    west += rows_of(runs_of(d["mna2"]), "vss")
    west += qset_array(devices)
    west += rows_of(runs_of(d["mnt"]), "vss")
    west += rows_of(interleave(d["mcas"], d["mcas2"], d["mcr1"]), "vss")
    switches = []
    for bit in range(4):
        switches += runs_of(d[f"msw{bit}"]) + runs_of(d[f"min{bit}"])
    west += rows_of(switches, "vss")

    pairs = matched_pair(d["mpc1"], d["mpc2"], "vdd") + matched_pair(d["mpp1"], d["mpp2"], "vdd")
    east = [[run for index, run in enumerate(pairs)
              if not (index and run.kind == "ntap" and pairs[index - 1].kind == "ntap")]]
    east += rows_of(runs_of(d["mpb"]), "vdd")
    east += rows_of(interleave(d["mpsd"], d["mpcr"]), "vdd")
    east += rows_of(interleave(d["mqr"], d["mpr"]), "vdd")
    # each bit's returns beside their switch, so nr stays inside its row
    east += rows_of(returns(d, 3), "vdd") + rows_of(returns(d, 2) + returns(d, 1) + returns(d, 0), "vdd")
    east += rows_of([run for bit in range(4) for run in runs_of(d[f"mip{bit}"])], "vdd")
    # Mpa's row sits between the halves of the tap rows, at their centroid
    taps = rows_of(runs_of(d["mpt"]), "vdd")
    east += taps[: len(taps) // 2] + rows_of(interleave(d["mpa"], d["mpc"]), "vdd") + taps[len(taps) // 2:]
    return west, east


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def placement(runs):
    """Each run's x from the row's start, abutting runs sharing a column; and the row's length."""
    placed, x, previous = [], 0.0, None
    for run in runs:
        shares = (previous is not None and run.kind in "np" and previous.kind == run.kind
                  and previous.columns[-1] == run.columns[0]
                  and previous.finger_width == run.finger_width)
        if previous is not None:
            x += -0.3 if shares else SEGMENT_GAP
        placed.append((run, x))
        x += run.width
        previous = run
    return placed, x


class Drawing:
    def __init__(self):
        self.pcells = PCells()
        self.top = gdstk.Cell("busq_core")
        self.tracks = []           # (net, y, x, side)
        self.local_rows = {}       # local net: rows that hold it

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stub(self, x, y_via, y_track):
        """Via1 at y_via, a Metal2 line to the track, Via2 onto it."""
        self.square(VIA1, x, y_via, VIA)
        low, high = sorted((y_via, y_track))
        self.rect(METAL2, x - LINE / 2, low - END, x + LINE / 2, high + END)
        self.square(VIA2, x, y_track, VIA)

    def place(self, run, x, y):
        if run.kind in ("ptap", "ntap"):
            name = self.pcells.get(run.kind + "1", w=TIE, l=TIE)
        else:
            name = self.pcells.get({"n": "nmos", "p": "pmos"}[run.kind],
                                   w=round(run.finger_width * run.fingers, 4), l=run.length, ng=run.fingers)
        self.top.add(gdstk.Reference(name, (x, y)))

    def gates(self, run, x, y):
        """Poly pads, contacts and a Metal1 strap over the gates; returns the via point."""
        top = y + run.finger_width
        centres = [x + offset for offset in run.gate_x()]
        pad = max(run.length, 0.3)
        for centre in centres:
            self.rect(GATPOLY, centre - run.length / 2, top + 0.1, centre + run.length / 2, top + 0.2)
            self.rect(GATPOLY, centre - pad / 2, top + 0.17, centre + pad / 2, top + 0.5)
            self.square(CONT, centre, top + 0.34, 0.16)
        left = min(centres[0] - 0.13, centres[len(centres) // 2] - 0.145)
        right = max(centres[-1] + 0.13, centres[len(centres) // 2] + 0.145)
        if run.dummy:
            left = x + 0.07
            self.rect(METAL1, x + 0.07, top - 0.1, x + 0.23, top + 0.58)
        for offset, net in zip(run.column_x(), run.columns):
            if run.jumpered(net):
                left, right = min(left, x + offset - 0.08), max(right, x + offset + 0.08)
                self.rect(METAL1, x + offset - 0.08, top - 0.1, x + offset + 0.08, top + 0.58)
        self.rect(METAL1, left, top + 0.2, right, top + 0.58)
        return centres[len(centres) // 2], top + 0.34

    def row(self, runs, y, anchor, side):
        """Draws one row and its two channels, ending at anchor on the west side and
        starting there on the east side; returns the y above it.

        A local net runs only between its own columns, and local nets whose
        spans do not overlap share a track."""
        placed, x = placement(runs)
        if isinstance(runs, CentredRow):
            shift = anchor - x / 2
        else:
            shift = anchor - x if side == "west" else anchor

        spans = {}
        for run, x in placed:
            for offset, net in zip(run.column_x(), run.columns):
                if net in LOCAL_NETS and not run.jumpered(net):
                    low, high = spans.get(net, (x + shift + offset,) * 2)
                    spans[net] = (min(low, x + shift + offset), max(high, x + shift + offset))
        slots = []
        for net in sorted(spans, key=lambda net: spans[net]):
            for slot in slots:
                if spans[slot[-1]][1] + 2 * END + LOCAL_GAP <= spans[net][0]:
                    slot.append(net)
                    break
            else:
                slots.append([net])
            self.local_rows[net] = self.local_rows.get(net, 0) + 1

        bottom_nets = sorted({net for run in runs for net in run.columns
                              if not run.jumpered(net) and net not in LOCAL_NETS})
        if set(bottom_nets) & set(SOURCE_NETS):
            bottom_nets.sort(key=lambda net: (2 if net in SOURCE_NETS else 1 if net in RAILS else 0, net))
        gate_nets = sorted({run.gate for run in runs if run.kind in "np" and not run.dummy})
        y_active = y + CHANNEL_GAP + (len(slots) + len(bottom_nets)) * TRACK_PITCH
        height = max(run.finger_width if run.kind in "np" else TIE for run in runs)
        y_gates = y_active + height + 0.5 + CHANNEL_GAP
        bottom = {net: y_active - CHANNEL_GAP - index * TRACK_PITCH for index, net in enumerate(bottom_nets)}
        bottom |= {net: y_active - CHANNEL_GAP - (len(bottom_nets) + index) * TRACK_PITCH
                   for index, slot in enumerate(slots) for net in slot}
        above = {net: y_gates + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
        if set(gate_nets) & LOCAL_NETS:
            sys.exit(f"layout_core: local nets {sorted(set(gate_nets) & LOCAL_NETS)} drive gates")
        for net, (low, high) in spans.items():
            self.rect(METAL3, low - END, bottom[net] - LINE / 2, high + END, bottom[net] + LINE / 2)

        wells = []
        for run, x in placed:
            x += shift
            self.place(run, x, y_active)
            for offset, net in zip(run.column_x(), run.columns):
                column = x + offset
                if run.jumpered(net):
                    continue
                self.rect(METAL1, column - PAD / 2, y_active - 0.55, column + PAD / 2, y_active + 0.09)
                self.stub(column, y_active - 0.355, bottom[net])
                if net not in LOCAL_NETS:
                    self.tracks.append((net, bottom[net], column, side))
            if run.kind in "np":
                via_x, via_y = self.gates(run, x, y_active)
                if not run.dummy:
                    self.stub(via_x, via_y, above[run.gate])
                    self.tracks.append((run.gate, above[run.gate], via_x, side))
            if run.kind in ("p", "ntap"):
                wells.append((x, x + run.width, run.finger_width if run.kind == "p" else TIE))
        if wells:
            self.rect(NWELL, wells[0][0] - 0.6, y_active - 0.45,
                      wells[-1][1] + 0.6, y_active + max(well[2] for well in wells) + 0.35)
        return y_gates + max(len(gate_nets) - 1, 0) * TRACK_PITCH + ROW_GAP

    def spines(self, nets, x_west, x_east, y_top):
        """Metal4 spines for each side, Metal3 tracks out to them, and bridges below the rows."""
        used = {side: [net for net in nets if any(track[0] == net and track[3] == side for track in self.tracks)]
                for side in ("west", "east")}
        spine = {side: {net: x0 + nets.index(net) * SPINE_PITCH for net in used[side]}
                 for side, x0 in (("west", x_west), ("east", x_east))}
        for net, y, x, side in self.tracks:
            end = spine[side][net]
            self.rect(METAL3, min(x, end) - END, y - LINE / 2, max(x, end) + END, y + LINE / 2)
        for net, y, side in sorted({(net, y, side) for net, y, x, side in self.tracks}):
            self.square(VIA3, spine[side][net], y, VIA)
        both = [net for net in nets if net in spine["west"] and net in spine["east"]]
        span = {}
        for net, y, x, side in self.tracks:
            low, high = span.get((net, side), (y, y))
            span[(net, side)] = (min(low, y), max(high, y))
        for index, net in enumerate(both):
            y = -1.5 - index * TRACK_PITCH
            self.rect(METAL3, spine["west"][net] - END, y - LINE / 2, spine["east"][net] + END, y + LINE / 2)
            for side in spine:
                self.square(VIA3, spine[side][net], y, VIA)
                span[(net, side)] = (y, span[(net, side)][1])
        labelled = {**spine["east"], **spine["west"]}
        for net in PORTS:
            side = "west" if net in spine["west"] else "east"
            span[(net, side)] = (span[(net, side)][0], y_top)
            x = labelled[net]
            self.rect(METAL4_PIN, x - LINE / 2, y_top - 2.0, x + LINE / 2, y_top)
            self.top.add(gdstk.Label(net, (x, y_top - 1.0), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))
        self.span = span
        for side in spine:
            for net, x in spine[side].items():
                low, high = span[(net, side)]
                self.rect(METAL4, x - LINE / 2, low - END, x + LINE / 2, high + END)
        return labelled

    def capacitor(self, top_net, bottom_net, width, length, x, y, spine):
        """cap_cmim at (x, y): the bottom plate tabs down, the top plate up."""
        name = self.pcells.get("cmim", w=width, l=length)
        self.top.add(gdstk.Reference(name, (x, y)))
        tab = spine[bottom_net]
        self.rect(METAL5, tab - 0.5, y - 0.6, tab + 0.5, y - 1.6)
        self.square(VIA4, tab, y - 1.1, VIA)
        lead = spine[top_net]
        island = y + length + 0.6 + 1.2
        self.rect(TOPMETAL1, lead - 0.85, y + length - 1.5, lead + 0.85, island + 0.85)
        self.square(METAL5, lead, island, 1.0)
        self.square(TOPVIA1, lead, island, 0.42)
        self.square(VIA4, lead, island, VIA)
        for net, x_via, y_via in ((bottom_net, tab, y - 1.1), (top_net, lead, island)):
            low, high = self.span[(net, "west")]
            self.rect(METAL4, x_via - LINE / 2, min(low, y_via) - END, x_via + LINE / 2, max(high, y_via) + END)
        return island + 0.85


def build(out):
    devices, capacitors = read_core()
    west, east = floorplan(devices)
    cap_nets = list(dict.fromkeys(["vss"] + [net for cap in capacitors for net in cap[1:3]]))
    others = sorted({net for runs in west + east for run in runs
                     for net in run.columns + [run.gate] if net} - set(cap_nets) - LOCAL_NETS - set(SOURCE_NETS))
    nets = others[: len(others) // 2] + cap_nets + others[len(others) // 2:]
    after = nets.index("trim_a3") + 1
    nets[after:after] = SOURCE_NETS
    # npl's pole sets much of the loop's phase, so its spine has a free track on either side
    at = nets.index("npl")
    nets[at:at + 1] = [FREE, "npl", FREE]
    spine_west = 2.0
    centre = spine_west + (len(nets) - 1) * SPINE_PITCH / 2
    half = max(placement(runs)[1] for runs in west if isinstance(runs, CentredRow)) / 2
    spine_east = max(spine_west + len(nets) * SPINE_PITCH, centre + half + SEGMENT_GAP) + 1.0
    spine_end = spine_east + (len(nets) - 1) * SPINE_PITCH

    drawing = Drawing()
    top = 0.0
    for column, anchor, side in ((west, 0.0, "west"), (east, spine_end + 2.0, "east")):
        y = 0.0
        for runs in column:
            y = drawing.row(runs, y, centre if isinstance(runs, CentredRow) else anchor, side)
        top = max(top, y)
    split = {net: count for net, count in drawing.local_rows.items() if count != 1}
    if split:
        sys.exit(f"layout_core: local nets in more than one row: {split}")
    spine = drawing.spines(nets, spine_west, spine_east, top)
    y_cap = 2.0
    for name, top_net, bottom_net, width, length in capacitors:
        y_cap = drawing.capacitor(top_net, bottom_net, width, length, spine[top_net] - width / 2, y_cap, spine) + 2.5
    library = gdstk.Library("busq", unit=1e-6, precision=5e-9)
    for cell in drawing.pcells.cells():
        library.add(cell)
    library.add(drawing.top)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"busq_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(devices)} devices, {len(nets)} nets -> {out}")


def main():
    parser = argparse.ArgumentParser(description="draws busq_core")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "busq_core.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
