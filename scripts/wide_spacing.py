"""Wide-line spacing of Metal1 to Metal5 in drawn blocks: the kit's rules M1.e, M1.f, Mn.e and Mn.f.

A space under the rule's value between two lines, at least one of them wider than the rule's
width, over a parallel run longer than the rule's run, is a violation. The values are read from
the kit's KLayout rule table. The kit's own deck (run_drc.py, tables metal1 and metaln) reported
none of M1.e, M1.f, M2.f, M3.e and M5.f on small layouts that break them, among them two
15.34 um Metal5 plates 0.26 um apart, so this check stands in for these rules.

    python scripts/wide_spacing.py GDS [GDS ...] [--rules JSON]

Prints one line a layer and rule with its count and the first places, and exits 1 on any
violation, 2 on input that can't be read.
"""
import argparse
import json
import os
import sys

import klayout.db as db

LAYERS = [("Metal1", (8, 0), "M1"), ("Metal2", (10, 0), "Mn"), ("Metal3", (30, 0), "Mn"),
          ("Metal4", (50, 0), "Mn"), ("Metal5", (67, 0), "Mn")]
RULES = ("e", "f")
DEFAULT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
SHOWN = 3


class InputError(Exception):
    pass


def read_rules(path):
    try:
        with open(path) as handle:
            table = json.load(handle)
    except (OSError, ValueError) as error:
        raise InputError(f"can't read the rule table {path}: {error}")
    rules = table.get("drc_rules", table)
    values = {}
    for prefix in {prefix for _, _, prefix in LAYERS}:
        for rule in RULES:
            keys = (f"{prefix}_{rule}", f"{prefix}_{rule}_w", f"{prefix}_{rule}_cr")
            try:
                space, width, run = (float(rules[key]) for key in keys)
            except (KeyError, TypeError, ValueError):
                raise InputError(f"the rule table {path} has no usable {', '.join(keys)}")
            if min(space, width, run) <= 0:
                raise InputError(f"the rule table {path} gives {prefix}.{rule} a value of zero or less")
            values[prefix, rule] = (space, width, run)
    return values


def read_layout(path):
    if not os.path.isfile(path):
        raise InputError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"can't read the layout {path}: {error}")
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    return layout, layout.cell(tops[0])


def on_wide(edge, wide_edges, run):
    """True where more than the run of the edge lies on the boundary of a wide part."""
    return (db.Edges([edge]) & wide_edges).length() > run


def violations(region, space, width, run, dbu):
    """Edge pairs closer than space, beside a part of a line wider than width, over a run of that
    part longer than run."""
    to_dbu = lambda value: int(round(value / dbu))
    half = to_dbu(width) // 2
    wide_edges = region.sized(-half).sized(half).edges()
    pairs = region.space_check(to_dbu(space), False, db.Metrics.Projection, None, to_dbu(run) + 1, None)
    return [pair for pair in pairs.each()
            if on_wide(pair.first, wide_edges, to_dbu(run)) or on_wide(pair.second, wide_edges, to_dbu(run))]


def check(path, rules):
    layout, top = read_layout(path)
    dbu = layout.dbu
    lines, total = [], 0
    for name, (layer, datatype), prefix in LAYERS:
        index = layout.find_layer(layer, datatype)
        region = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        for rule in RULES:
            space, width, run = rules[prefix, rule]
            found = sorted(violations(region, space, width, run, dbu),
                           key=lambda pair: (pair.bbox().center().x, pair.bbox().center().y))
            total += len(found)
            places = ", ".join(f"({pair.bbox().center().x * dbu:.2f}, {pair.bbox().center().y * dbu:.2f})"
                               for pair in found[:SHOWN])
            more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
            label = f"{prefix.replace('n', name[-1])}.{rule}"
            lines.append(f"{top.name} {label}: {len(found)} under {space} um beside a line wider than {width} um "
                         f"over more than {run} um" + (f" at {places}{more}" if found else "")
                         + ("" if region.count() else f" (no {name} shapes)"))
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layouts", nargs="+")
    parser.add_argument("--rules", default=None)
    args = parser.parse_args(argv)
    rules_path = args.rules
    if rules_path is None:
        if not os.environ.get("PDK_ROOT"):
            print("wide_spacing: PDK_ROOT is not set and no --rules was given", file=sys.stderr)
            return 2
        rules_path = os.path.join(os.environ["PDK_ROOT"], DEFAULT_RULES)
    try:
        rules = read_rules(rules_path)
        total = 0
        for path in args.layouts:
            lines, count = check(path, rules)
            print("\n".join(lines))
            total += count
    except InputError as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2
    print(f"wide_spacing: {total} violations in {len(args.layouts)} layouts")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
