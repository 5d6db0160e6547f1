#!/usr/bin/env python3
"""Ones-density of the modulator's bitstream, sampled at the edge that ends phase 1."""

import argparse
import os
import sys


class DataError(Exception):
    pass


def read_waves(path):
    """Read an ngspice wrdata file of time, clk, time, q, time, valid."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    times, clk, q, valid = [], [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                raise DataError(f"{path}:{number}: expected 6 columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {line.strip()}")
            if not (values[0] == values[2] == values[4]):
                raise DataError(f"{path}:{number}: the three time columns differ")
            if times and values[0] < times[-1]:
                raise DataError(f"{path}:{number}: time goes back")

            # Time points closer than the printed digits repeat a time stamp, so the later
            # point replaces the earlier one.
            if times and values[0] == times[-1]:
                times.pop(), clk.pop(), q.pop(), valid.pop()
            times.append(values[0])
            clk.append(values[1])
            q.append(values[3])
            valid.append(values[5])
    if len(times) < 2:
        raise DataError(f"{path}: no waveform")
    return times, clk, q, valid


def value_at(times, wave, instant):
    """Linear interpolation of wave at instant."""
    low, high = 0, len(times) - 1
    if instant <= times[low]:
        return wave[low]
    if instant >= times[high]:
        return wave[high]
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    share = (instant - times[low]) / (times[high] - times[low])
    return wave[low] + share * (wave[high] - wave[low])


def falling_edges(times, wave, threshold):
    edges = []
    for index in range(1, len(times)):
        if wave[index - 1] >= threshold > wave[index]:
            share = (wave[index - 1] - threshold) / (wave[index - 1] - wave[index])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def sample_bits(times, clk, q, valid, vdd, guard):
    """One sample per falling clock edge, taken guard seconds before it.

    A sample is (instant, bit), with bit None where valid is low or q is no logic level.
    """
    samples = []
    for edge in falling_edges(times, clk, 0.5 * vdd):
        instant = edge - guard
        level = value_at(times, q, instant)
        bit = 1 if level > 0.5 * vdd else 0
        if value_at(times, valid, instant) < 0.9 * vdd or 0.1 * vdd < level < 0.9 * vdd:
            bit = None
        samples.append((instant, bit))
    return samples


def density(samples, settle, count):
    if len(samples) < settle + count:
        raise DataError(f"{len(samples)} clock cycles, {settle + count} needed")
    counted = samples[settle:settle + count]
    for instant, bit in counted:
        if bit is None:
            raise DataError(f"no valid decision at {instant:.6e} s")
    return sum(bit for instant, bit in counted) / count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file: time clk time q time valid")
    parser.add_argument("--settle", type=int, default=64, help="cycles left out at the start")
    parser.add_argument("--count", type=int, default=256, help="cycles counted")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--guard", type=float, default=100e-9, help="sampling time before the edge, s")
    args = parser.parse_args(argv)

    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("density: no supply given and SIGNOFF_VDD unset", file=sys.stderr)
            return 2
    path = args.file
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)

    try:
        times, clk, q, valid = read_waves(path)
        samples = sample_bits(times, clk, q, valid, vdd, args.guard)
        value = density(samples, args.settle, args.count)
    except DataError as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    print(f"density = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
