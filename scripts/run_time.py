#!/usr/bin/env python3
"""CPU time and Newton iterations a clock cycle, from the ngspice log of one transient run."""

import argparse
import os
import re
import sys


class DataError(Exception):
    pass


FIELDS = {
    "cpu_s": "Transient analysis time",
    "iterations": "Transient iterations",
}


def read_log(path):
    """Return the transient's CPU seconds and Newton iterations from `rusage all` output."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read()
    values = {}
    for key, label in FIELDS.items():
        lines = re.findall(rf"^{label} = (.*)$", text, re.MULTILINE)
        if not lines:
            raise DataError(f"{path}: no '{label}' line, so rusage was not printed or the run stopped")
        if len(lines) > 1:
            raise DataError(f"{path}: {len(lines)} '{label}' lines, one transient expected")
        try:
            values[key] = float(lines[0])
        except ValueError:
            raise DataError(f"{path}: '{label}' is not a number: {lines[0].strip()}")
        if not values[key] > 0:
            raise DataError(f"{path}: '{label}' is {lines[0].strip()}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ngspice log with the output of rusage all")
    parser.add_argument("--cycles", type=int, required=True, help="clock cycles simulated")
    args = parser.parse_args(argv)

    if args.cycles <= 0:
        print("run_time: --cycles must be positive", file=sys.stderr)
        return 2
    path = args.file
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)

    try:
        values = read_log(path)
    except DataError as error:
        print(f"run_time: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s_per_cycle = {values['cpu_s'] / args.cycles:.4f}")
    print(f"iterations_per_cycle = {values['iterations'] / args.cycles:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
