#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py           latch-up and wide-metal spacing on the GDS
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

TIE_REACH_UM  = 20.0
CIRCLE_POINTS = 128
SEEN_FACTOR   = 2             # gaps are reported out to twice the rule
GDS_HEADER    = b"\x00\x06\x00\x02"

# rule, layer, wider than (um), run above (um), least space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
]


class LayoutError(Exception):
    pass


@dataclass
class Result:
    rule: str
    violations: int | None    # None when the rule cannot decide
    worst: float | None       # um
    note: str

    @property
    def passed(self):
        return self.violations == 0

    def line(self):
        if self.violations is None:
            return f"{self.rule:<7} undecided                          {self.note}"
        worst = "none" if self.worst is None else f"{self.worst:.3f} um"
        return f"{self.rule:<7} {self.violations:>4} violations  worst {worst:>10}  {self.note}"


# ------------------------------------------------------------------------------
# Layout input
# ------------------------------------------------------------------------------

def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise LayoutError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None

    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path}: no cell {top}")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def dilated(region, radius):
    """Region grown by a polygon inscribed in a circle of radius (dbu)."""
    if radius < 1:
        return region.dup()
    step = 2 * math.pi / CIRCLE_POINTS
    circle = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                         for k in range(CIRCLE_POINTS)])
    return region.minkowski_sum(circle)


def farthest(region, ties):
    """Largest distance from any point of region to ties, in dbu."""
    box = region.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (region - dilated(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latch_up(shapes, dbu):
    activ = shapes("Activ")
    wells = shapes("NWell") + shapes("PWell.block")
    n_plus = activ - shapes("pSD") - shapes("nSD.block") - wells

    # GatPoly is tested against the P+ part alone. A tie butted to an NMOS in
    # the same Activ therefore still counts.
    ties = ((activ & shapes("pSD")) - wells).not_interacting(shapes("GatPoly"))

    if n_plus.is_empty():
        return Result("LU.b", None, None, "no N+ Activ outside NWell")
    if ties.is_empty():
        return Result("LU.b", n_plus.count(), None, "no substrate tie")
    # Every portion of N+ is held to the reach, not only one point of each area
    far = n_plus - dilated(ties, TIE_REACH_UM / dbu)
    return Result("LU.b", n_plus.interacting(far).count(), farthest(n_plus, ties) * dbu,
                  f"N+ at most {TIE_REACH_UM:g} um from a substrate tie")


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_space(shapes, dbu, rule, layer, width, run, space):
    metal = shapes(layer)
    lines = metal - shapes("IND") if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Result(rule, 0, None, f"no {layer} wider than {width:g} um")

    # Shielding is turned off because each wide part lies on its own metal,
    # whose coincident edge would hide every gap between two wide lines.
    def gaps(limit):
        return metal.separation_check(wide, round(limit / dbu), shielded=False,
                                      min_projection=round(run / dbu) + 1)

    errors = gaps(space)
    seen = [pair.distance() * dbu for pair in gaps(SEEN_FACTOR * space).each()]
    return Result(rule, errors.polygons().merged().count(), min(seen, default=None),
                  f"space at least {space:g} um beside {layer} wider than {width:g} um over {run:g} um")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def check(path, top=None):
    layout, cell = load(path, top)

    def shapes(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    return [latch_up(shapes, layout.dbu)] + [wide_space(shapes, layout.dbu, *rule) for rule in WIDE_RULES]


def main(arguments):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the GDS holds more than one")
    options = parser.parse_args(arguments)

    try:
        results = check(options.gds, options.top)
    except LayoutError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        print("layout rules: FAIL")
        return 2

    for result in results:
        print(result.line())
    passed = all(result.passed for result in results)
    print(f"layout rules: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
