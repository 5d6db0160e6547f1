#!/usr/bin/env python3
"""Droop of the decimator at a tone against DC, from its input bits and its output words."""

import argparse
import math
import os
import re
import sys

WORD_LIMIT = 2 ** 25 - 1     # 25-bit output register
SMALLEST_TONE = 1e-3         # bits, as a share of full density
DEEPEST_DROOP_DB = 120.0


class DataError(Exception):
    pass


def read_values(path, kind, largest):
    """Whole numbers from 0 to largest, one a line."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not re.fullmatch(r"[0-9]+", text) or int(text) > largest:
                raise DataError(f"{path}:{number}: not a {kind}: {text!r}")
            values.append(int(text))
    if not values:
        raise DataError(f"{path}: empty")
    return values


def read_bits(path):
    return read_values(path, "bit", 1)


def read_words(path):
    return read_values(path, "word", WORD_LIMIT)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system raises DataError."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    scale = max(abs(value) for row in matrix for value in row)
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) <= 1e-9 * scale:
            raise DataError("the fit is singular at this frequency")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            share = rows[index][column] / rows[column][column]
            for position in range(column, size + 1):
                rows[index][position] -= share * rows[column][position]
    solution = [0.0] * size
    for column in reversed(range(size)):
        known = sum(rows[column][position] * solution[position] for position in range(column + 1, size))
        solution[column] = (rows[column][size] - known) / rows[column][column]
    return solution


def tone_fit(samples, cycles_per_sample):
    """Least-squares mean and amplitude of a sine of known frequency in samples."""
    if len(samples) < 4:
        raise DataError(f"{len(samples)} samples, too few for a fit")
    columns = [[1.0] * len(samples),
               [math.cos(2.0 * math.pi * cycles_per_sample * index) for index in range(len(samples))],
               [math.sin(2.0 * math.pi * cycles_per_sample * index) for index in range(len(samples))]]
    matrix = [[sum(a * b for a, b in zip(left, right)) for right in columns] for left in columns]
    vector = [sum(a * b for a, b in zip(column, samples)) for column in columns]
    mean, cosine, sine = solve(matrix, vector)
    return mean, math.hypot(cosine, sine)


def droop_db(tone_bits, tone_words, dc_bits, dc_words, cycles_per_bit, ratio):
    """Loss in dB of the tone through the decimator, against its gain at DC."""
    _, bits_amplitude = tone_fit(tone_bits, cycles_per_bit)
    _, words_amplitude = tone_fit(tone_words, cycles_per_bit * ratio)
    if bits_amplitude < SMALLEST_TONE:
        raise DataError(f"no tone in the bits at {cycles_per_bit:.6g} cycles a bit")
    density = sum(dc_bits) / len(dc_bits)
    if density == 0.0:
        raise DataError("the DC bits hold no ones")
    dc_gain = sum(dc_words) / len(dc_words) / density
    if dc_gain <= 0.0:
        raise DataError("the DC words are all zero")
    tone_gain = words_amplitude / bits_amplitude
    if tone_gain <= dc_gain * 10.0 ** (-DEEPEST_DROOP_DB / 20.0):
        raise DataError(f"no tone in the words, over {DEEPEST_DROOP_DB:.0f} dB under DC")
    return 20.0 * math.log10(dc_gain / tone_gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", nargs=2, required=True, metavar=("BITS", "WORDS"),
                        help="bits of the tone, one a line, and the words that the decimator made of them")
    parser.add_argument("--dc", nargs=2, required=True, metavar=("BITS", "WORDS"),
                        help="bits of a DC input and their words")
    parser.add_argument("--bin", type=int, default=64, help="tone bin")
    parser.add_argument("--points", type=int, default=65536, help="points of the tone's period, in bits")
    parser.add_argument("--ratio", type=int, default=256, help="bits a word")
    args = parser.parse_args(argv)

    try:
        if args.bin < 1 or args.points < 2 or args.ratio < 1:
            raise DataError("bin, points and ratio must be positive, points 2 or more")
        value = droop_db(read_bits(args.tone[0]), read_words(args.tone[1]),
                         read_bits(args.dc[0]), read_words(args.dc[1]), args.bin / args.points, args.ratio)
    except DataError as error:
        print(f"droop: {error}", file=sys.stderr)
        return 1
    print(f"droop_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
