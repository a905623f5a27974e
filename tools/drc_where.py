#!/usr/bin/env python3
import collections
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rx16 import flow  # noqa: E402

# each rule's own layer (GDS layer, datatype) as the platform's deck reads it
LAYERS = {"M1": (19, 0), "M2": (20, 0), "M3": (30, 0), "M4": (40, 0), "M5": (50, 0), "M6": (60, 0),
          "V0": (18, 0), "V1": (21, 0), "V2": (25, 0), "LIG": (16, 0), "LISD": (17, 0), "GATE": (7, 0)}
NEAR_UM = 0.002


def layer_of(rule):
    """The layer a rule is about: its name's first part (M4.S.5 -> M4)."""
    head = rule.split(".")[0]
    if head not in LAYERS:
        raise ValueError(f"drc_where: no layer known for {rule}")
    return LAYERS[head]


def points(value):
    """The coordinates of a marker's value (polygon, box, edge or edge-pair), in um."""
    kind, _, rest = value.partition(":")
    numbers = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", rest)]
    if not kind.strip() or len(numbers) < 2 or len(numbers) % 2:
        raise ValueError(f"drc_where: garbled marker {value!r}")
    return numbers[0::2], numbers[1::2]


def owners(layout, top, rule, value):
    """Who owns the rule layer's shapes at a marker: routing, via or a cell's name."""
    xs, ys = points(value)
    box = db.DBox(min(xs) - NEAR_UM, min(ys) - NEAR_UM, max(xs) + NEAR_UM, max(ys) + NEAR_UM)
    shapes = db.RecursiveShapeIterator(layout, top, layout.layer(*layer_of(rule)), box.to_itype(layout.dbu), False)
    found = set()
    while not shapes.at_end():
        name = layout.cell(shapes.cell_index()).name
        found.add("routing" if name == top.name else "via" if name.lower().startswith("via") else name)
        shapes.next()
    return tuple(sorted(found))


def where(gds, lyrdb, rules=None):
    """{(rule, cell or owners): (count, [two marker centres])} for the chosen rules (all if None)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    counts, places = collections.Counter(), collections.defaultdict(list)
    for rule, cell, value in flow.drc_markers(lyrdb):
        if rules and rule not in rules:
            continue
        key = (rule, f"in {cell}") if cell != top.name else (rule, "at the top: " + (" + ".join(owners(layout, top, rule, value)) or "nothing"))
        counts[key] += 1
        if len(places[key]) < 2:
            xs, ys = points(value)
            places[key].append((round(sum(xs) / len(xs), 2), round(sum(ys) / len(ys), 2)))
    return {key: (counts[key], places[key]) for key in sorted(counts)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 tools/drc_where.py GDS LYRDB [RULE ...]  (doc/flow.md, Markers)", file=sys.stderr)
        return 2
    try:
        found = where(argv[0], Path(argv[1]).read_text(), set(argv[2:]) or None)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"drc_where: {error}", file=sys.stderr)
        return 1
    for (rule, place), (count, centres) in found.items():
        print(f"{rule:16s} {count:4d}  {place}  e.g. {centres}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
