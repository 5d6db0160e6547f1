#!/usr/bin/env python3
"""README results table: each row's worst figure at each corner and its margin, from a sign-off run's values.csv."""

import argparse
import csv
import os
import sys
import tomllib

CORNERS = ["tt", "slow", "fast"]


class DataError(Exception):
    pass


def read_rows(config):
    """Row name to (min, max, unit, source, bench) from a configuration and every file it includes.

    The source is "spec" for a row of a locked limits file and "own" for the project's rows."""
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        if not os.path.isfile(path):
            raise DataError(f"{path}: no such file")
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise DataError(f"{path}: {error}")
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        source = "spec" if path.endswith(".limits.toml") else "own"
        for spec in data.get("spec", []):
            bench = spec.get("figure", "").split(".")[0]
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), source, bench)
    return rows


def read_values(path):
    """(row, corner, value) for each line of values.csv; the corner is the first word of where."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}:{number}: not a number: {line['value']}")
            if not line["where"]:
                raise DataError(f"{path}:{number}: no corner")
            values.append((line["row"], line["where"].replace(",", " ").split()[0], value))
    if not values:
        raise DataError(f"{path}: no values")
    return values


def margin(value, low, high):
    """Distance to the nearer limit, negative when the value is outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise DataError("a row without limits")
    return min(distances)


def worst(values, low, high):
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def read_labels(pairs):
    """BENCH=LABEL pairs, the netlists or model that each bench's figures come from."""
    labels = {}
    for pair in pairs:
        bench, separator, label = pair.partition("=")
        if not separator or not bench or not label:
            raise DataError(f"--source {pair!r}: not BENCH=LABEL")
        labels[bench] = label
    return labels


def table(rows, values, first=(), labels=None):
    found = {}
    for row, corner, value in values:
        if row not in rows:
            raise DataError(f"values for {row}, which no configuration defines")
        found.setdefault(row, {}).setdefault(corner, []).append(value)

    if labels:
        lines = ["| row | from | made on | limit | tt | slow | fast | other | margin |",
                 "|---|---|---|---|---|---|---|---|---|"]
    else:
        lines = ["| row | from | limit | tt | slow | fast | other | margin |", "|---|---|---|---|---|---|---|---|"]
    for name in first:
        if name not in found:
            raise DataError(f"no values for {name}, asked to come first")
    order = {name: index for index, name in enumerate(first)}
    for row in sorted(found, key=lambda name: (order.get(name, len(order)), rows[name][3] != "spec", name)):
        low, high, unit, source, bench = rows[row]
        cells = []
        for corner in CORNERS:
            figures = found[row].get(corner)
            cells.append(f"{worst(figures, low, high):.4g}" if figures else "")
        others = [corner for corner in found[row] if corner not in CORNERS]
        cells.append(", ".join(f"{worst(found[row][corner], low, high):.4g} ({corner})" for corner in sorted(others)))
        every = [value for figures in found[row].values() for value in figures]
        least = worst(every, low, high)
        cells.append(f"{margin(least, low, high):.4g}{' ' + unit if unit else ''}")
        made_on = ""
        if labels:
            if bench not in labels:
                raise DataError(f"no --source for bench {bench} of row {row}")
            made_on = f" {labels[bench]} |"
        lines.append(f"| {row} | {source} |{made_on} {limit_text(low, high, unit)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("config", help="the configuration that the run used")
    parser.add_argument("--first", nargs="*", default=[], help="rows put ahead of the others, in this order")
    parser.add_argument("--source", nargs="*", default=[], metavar="BENCH=LABEL",
                        help="what each bench's figures are made on, printed as a column")
    args = parser.parse_args(argv)
    try:
        print(table(read_rows(args.config), read_values(args.values), args.first, read_labels(args.source)))
    except DataError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
