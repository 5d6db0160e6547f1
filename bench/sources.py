#!/usr/bin/env python3
"""Writes the piecewise-linear sources of the integrator, integrator1, doubler and gate stress testbenches."""

import argparse
import os
import sys

PERIOD = 3906.25  # ns
HERE = os.path.dirname(os.path.abspath(__file__))


# INTEGRATOR BENCH
def integrator_bit(cycle):
    """q = 1 for six cycles, q = 0 for six, then alternating."""
    if cycle < 6:
        return 1
    if cycle < 12:
        return 0
    return 1 if cycle % 2 == 0 else 0


def integrator_gate(name, on_when, off_level, on_level, cycles=48):
    """A DAC gate closing 840 ns after each clock edge and opening with ph1e."""
    pulses = [cycle for cycle in range(cycles) if integrator_bit(cycle) == on_when]
    lines = [f"v{name} {name}_src 0 pwl("]
    previous = "0"
    for cycle in pulses:
        start = cycle * PERIOD
        lines.append(f"+ {previous} {off_level} {start + 840:.2f}n {off_level} "
                     f"{start + 845:.2f}n {on_level} {start + 1953.125:.2f}n {on_level}")
        previous = f"{start + 1958.125:.2f}n"
    lines.append(f"+ {previous} {off_level} )")
    return "\n".join(lines)


def integrator_sources():
    high = "{2*vdd}"
    return "\n".join([
        integrator_gate("dacnp", 0, "0", high),
        integrator_gate("dacnn", 1, "0", high),
        integrator_gate("dacpp", 1, high, "0"),
        integrator_gate("dacpn", 0, high, "0"),
    ])


# DOUBLER BENCH
def level(share):
    return "0" if share == 0 else f"{{vdd*{share:.6f}}}"


def doubler_clock_ramp(cycles=3, ramp=10000.0):
    """The clock follows the 10 us supply ramp for its first cycles."""
    points = [(0.0, "0")]
    for cycle in range(cycles):
        start = cycle * PERIOD
        if cycle:
            points.append((start, "0"))
        for offset in (5.0, 1953.125):
            points.append((start + offset, level((start + offset) / ramp)))
        points.append((start + 1958.125, "0"))
    points.append((cycles * PERIOD, "0"))
    body = " ".join(f"{time:.4f}n {value}" for time, value in points)
    return f"vclk_ramp clk_src clk_mid pwl({body})"


def doubler_bit(name, inverted, first=3, last=10):
    """q toggles 300 ns into phase 1 from clock `first` to `last`, then holds 0."""
    state = 0
    points = [(0.0, state)]
    for cycle in range(first, last + 1):
        edge = cycle * PERIOD + 300
        points.append((edge, state))
        state = 1 - state
        points.append((edge + 5, state))
    body = " ".join(f"{time:.4f}n {('{vdd*1}' if value != inverted else '0')}"
                    for time, value in points)
    return f"v{name} {name}_src 0 pwl({body})"


def doubler_sources():
    return "\n".join([doubler_clock_ramp(), doubler_bit("q", 0), doubler_bit("qb", 1)])


# GATE STRESS BENCH
STRESS_FIRST = 3             # first clock at full swing
STRESS_SWITCH = 11           # input steps from -0.5 to +0.5 full scale
STRESS_LAST = 18


def stress_bit(cycle):
    """Ones-density 0.25 at -0.5 full scale and 0.75 at +0.5, as the loop gives near there."""
    if cycle < STRESS_FIRST:
        return 0
    if cycle < STRESS_SWITCH:
        return 1 if cycle % 4 == 0 else 0
    return 0 if cycle % 4 == 0 else 1


def stress_bit_source(name, inverted):
    """q settles 300 ns into phase 1 of each cycle."""
    points = [(0.0, stress_bit(0))]
    for cycle in range(1, STRESS_LAST + 1):
        if stress_bit(cycle) != stress_bit(cycle - 1):
            edge = cycle * PERIOD + 300
            points.append((edge, stress_bit(cycle - 1)))
            points.append((edge + 5, stress_bit(cycle)))
    body = " ".join(f"{time:.4f}n {('{vdd*1}' if value != inverted else '0')}" for time, value in points)
    return f"v{name} {name}_src 0 pwl({body})"


def stress_input_source(name, sign):
    """Input side at -0.5 full scale, then +0.5 from clock STRESS_SWITCH, following the ramp."""
    low, high = ("0.25", "0.75") if sign > 0 else ("0.75", "0.25")
    edge = STRESS_SWITCH * PERIOD
    return (f"v{name} {name}_src 0 pwl(0 0 10u {{vdd*{low}}} {edge:.4f}n {{vdd*{low}}} "
            f"{edge + 5:.4f}n {{vdd*{high}}})")


def gate_stress_sources():
    return "\n".join([doubler_clock_ramp(), stress_bit_source("q", 0), stress_bit_source("qb", 1),
                      stress_input_source("inp", 1), stress_input_source("inn", -1)])


def check():
    decks = {"integrator.sp": integrator_sources(), "integrator1.sp": integrator_sources(),
             "doubler.sp": doubler_sources(), "gate_stress.sp": gate_stress_sources()}
    missing = []
    for deck, text in decks.items():
        with open(os.path.join(HERE, deck)) as handle:
            content = handle.read()
        for source in text.split("\nv"):
            source = source if source.startswith("v") else "v" + source
            if source not in content:
                missing.append(f"{deck}: {source[:60]}")
    return missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", choices=["integrator", "doubler", "gate_stress", "check"])
    args = parser.parse_args()
    if args.deck == "integrator":
        print(integrator_sources())
    elif args.deck == "doubler":
        print(doubler_sources())
    elif args.deck == "gate_stress":
        print(gate_stress_sources())
    else:
        missing = check()
        for line in missing:
            print(f"differs from bench/sources.py: {line}", file=sys.stderr)
        return 1 if missing else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
