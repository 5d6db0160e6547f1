#!/usr/bin/env python3
"""Comparator noise at the summing input: the .noise density weighted by the preamplifier's integration window."""

import argparse
import math
import os
import re
import sys


class DataError(Exception):
    pass


def read_spectrum(path):
    """Read an ngspice wrdata file of frequency and input-referred density (V/sqrt(Hz))."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    frequencies, densities = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise DataError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                frequency, density = (float(field) for field in fields)
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {line.strip()}")
            if frequency <= 0 or density < 0 or not math.isfinite(density):
                raise DataError(f"{path}:{number}: frequency or density out of range: {line.strip()}")
            if frequencies and frequency <= frequencies[-1]:
                raise DataError(f"{path}:{number}: frequency does not increase")
            frequencies.append(frequency)
            densities.append(density)
    if len(frequencies) < 10:
        raise DataError(f"{path}: {len(frequencies)} points, too few for a spectrum")
    return frequencies, densities


def read_window(path):
    """The integration window in ns, from the window_ns line of the ngspice log."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = re.findall(r"^window_ns = (.*)$", handle.read(), re.MULTILINE)
    if len(lines) != 1:
        raise DataError(f"{path}: {len(lines)} window_ns lines, one expected")
    try:
        window = float(lines[0])
    except ValueError:
        raise DataError(f"{path}: window_ns is not a number: {lines[0].strip()}")
    if not window > 0:
        raise DataError(f"{path}: window_ns is {lines[0].strip()}")
    return window * 1e-9


def window_noise(frequencies, densities, window):
    """rms of the density weighted by |sinc(pi f T)|^2, trapezoids on the given points."""
    def power(index):
        angle = math.pi * frequencies[index] * window
        return densities[index] ** 2 * (math.sin(angle) / angle) ** 2

    variance = 0.0
    for index in range(1, len(frequencies)):
        step = frequencies[index] - frequencies[index - 1]
        variance += step * (power(index) + power(index - 1)) / 2
    return math.sqrt(variance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum", help="wrdata file of frequency and inoise_spectrum")
    parser.add_argument("log", help="ngspice log with the window_ns line")
    args = parser.parse_args(argv)

    paths = [args.spectrum, args.log]
    if "SIGNOFF_DIR" in os.environ:
        paths = [path if os.path.isabs(path) else os.path.join(os.environ["SIGNOFF_DIR"], path) for path in paths]

    try:
        frequencies, densities = read_spectrum(paths[0])
        window = read_window(paths[1])
    except DataError as error:
        print(f"window_noise: {error}", file=sys.stderr)
        return 1
    if frequencies[-1] * window < 10:
        print(f"window_noise: the spectrum ends at {frequencies[-1]:g} Hz, under 10 over the window", file=sys.stderr)
        return 1
    print(f"noise_mv = {1e3 * window_noise(frequencies, densities, window):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
