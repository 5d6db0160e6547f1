#!/usr/bin/env python3
"""SNDR of a modulator bitstream from a Hann-windowed FFT."""

import argparse
import math
import os
import sys

import numpy

DC_BINS = 2                  # a periodic Hann window puts DC into bins 0 and 1 alone
NEIGHBOUR_DB = 20.0 * math.log10(0.5)
NEIGHBOUR_TOLERANCE_DB = 1.0


class DataError(Exception):
    pass


def read_bits(path, points):
    """Samples of +1 and -1 from a file of one 0 or 1 a line, exactly points of them."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    samples = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if text not in ("0", "1"):
                raise DataError(f"{path}:{number}: not a bit: {text!r}")
            samples.append(1.0 if text == "1" else -1.0)
    if len(samples) < points:
        raise DataError(f"{path}: {len(samples)} samples, fewer than the {points} needed")
    if len(samples) > points:
        raise DataError(f"{path}: {len(samples)} samples, more than the {points} taken")
    return numpy.array(samples)


def band_edge_bin(band, rate, points):
    return int(math.floor(band * points / rate + 1e-9))


def sndr_db(samples, tone_bin, edge_bin):
    """SNDR in dB of samples whose tone sits on tone_bin, over bins DC_BINS to edge_bin."""
    points = len(samples)
    if not DC_BINS <= tone_bin - 1 or not tone_bin + 1 <= edge_bin:
        raise DataError(f"tone bin {tone_bin} and its neighbours are not inside bins {DC_BINS} to {edge_bin}")
    if edge_bin >= points // 2:
        raise DataError(f"band edge at bin {edge_bin} is past the Nyquist bin {points // 2}")

    # Periodic Hann, so that a tone on its bin spreads over exactly three bins
    window = 0.5 - 0.5 * numpy.cos(2.0 * numpy.pi * numpy.arange(points) / points)
    spectrum = numpy.abs(numpy.fft.rfft(samples * window))

    # TONE ON ITS BIN
    largest = DC_BINS + int(numpy.argmax(spectrum[DC_BINS:edge_bin + 1]))
    if largest != tone_bin:
        raise DataError(f"largest in-band bin is {largest}, not the tone bin {tone_bin}")
    for neighbour in (tone_bin - 1, tone_bin + 1):
        ratio = 20.0 * math.log10(max(spectrum[neighbour], 1e-300) / spectrum[tone_bin])
        if abs(ratio - NEIGHBOUR_DB) > NEIGHBOUR_TOLERANCE_DB:
            raise DataError(f"bin {neighbour} is {ratio:.2f} dB from the tone bin, not {NEIGHBOUR_DB:.2f} dB, "
                            f"so the tone is off its bin")

    # SIGNAL AGAINST NOISE AND DISTORTION
    power = spectrum ** 2
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    noise = power[DC_BINS:edge_bin + 1].sum() - signal
    if noise <= 0.0:
        raise DataError("no noise in band")
    return 10.0 * math.log10(signal / noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="bitstream, one 0 or 1 a line")
    parser.add_argument("--points", type=int, default=65536, help="samples in the file and the FFT")
    parser.add_argument("--bin", type=int, default=23, help="tone bin")
    parser.add_argument("--band", type=float, default=250.0, help="band edge, Hz")
    parser.add_argument("--rate", type=float, default=256000.0, help="sample rate, Hz")
    args = parser.parse_args(argv)

    try:
        if args.points < 8 or args.band <= 0.0 or args.rate <= 0.0:
            raise DataError("points, band and rate must be positive, points 8 or more")
        samples = read_bits(args.file, args.points)
        value = sndr_db(samples, args.bin, band_edge_bin(args.band, args.rate, args.points))
    except DataError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
