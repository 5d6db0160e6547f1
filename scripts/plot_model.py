#!/usr/bin/env python3
"""Datasheet plots of the model: spectrum at one corner, and density against DC input with the transistor points."""

import argparse
import csv
import os
import re
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import characterise  # noqa: E402
import loop_sweep  # noqa: E402
import model_bench  # noqa: E402


def read_parameters(log):
    """The characterised parameters from the model bench's parameter block, every digit as printed."""
    try:
        with open(log) as handle:
            return characterise.read_parameter_block(handle.read())
    except (OSError, characterise.CharacteriseError) as error:
        raise SystemExit(f"{log}: {error}")


def worst_corner(values_path, name):
    worst = None
    with open(values_path) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == name and (worst is None or float(row["value"]) < worst[1]):
                worst = (row["where"], float(row["value"]))
    if worst is None:
        raise SystemExit(f"{values_path}: no row {name}")
    return worst[0]


def printed(log, name):
    with open(log) as handle:
        for line in handle:
            match = re.fullmatch(rf"{name} = (\S+)", line.strip())
            if match:
                return float(match.group(1))
    raise SystemExit(f"{log}: no {name}")


def spectrum(bits_path, output, corner, seed):
    bits = np.array([1.0 if line.strip() == "1" else -1.0 for line in open(bits_path)])
    points = len(bits)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(points) / points)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) * 256000.0 / points

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), lw=0.6)
    axis.axvline(250.0, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB relative to the tone")
    axis.set_title(f"model at {corner}, seed {seed}, -6 dBFS at 89.8 Hz, 65536 samples, Hann")
    axis.set_ylim(-160, 5)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def transfer(parameters, vdd, points, output, corner):
    inputs = np.round(np.arange(-0.8, 0.8001, 0.05), 3)
    with tempfile.TemporaryDirectory() as work:
        chosen = model_bench.model_parameters(parameters)
        program = loop_sweep.compile_model(work, chosen)
        densities = []
        for value in inputs:
            figures, _ = loop_sweep.simulate(program, os.path.join(work, "bits.txt"), model_bench.DC_CYCLES,
                                             model_bench.DC_SETTLE, [f"+dc={float(value)!r}", f"+vdd={vdd!r}"])
            densities.append(figures["density"])

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(inputs, np.array(densities) - (0.5 + inputs / 2), label=f"model at {corner}")
    for label, value, measured in points:
        axis.plot([value], [measured - (0.5 + value / 2)], "o", label=label)
    axis.set_xlabel("DC input (full scale)")
    axis.set_ylabel("density - (1 + input)/2")
    axis.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the sign-off run's spec folder")
    parser.add_argument("--transfer", required=True, help="run folder of the modulator bench at a second input")
    parser.add_argument("--spectrum-corner", help="corner of the spectrum (default: the lowest sndr)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    corner = args.spectrum_corner or worst_corner(os.path.join(args.run, "values.csv"), "sndr")
    model_folder = os.path.join(args.run, "model", corner)
    seed = int(printed(os.path.join(model_folder, "command.log"), "sndr_worst_seed"))
    spectrum(os.path.join(model_folder, "model", f"tone_seed{seed}.txt"),
             os.path.join(args.out, "model_spectrum.png"), corner, seed)

    parameters = read_parameters(os.path.join(args.run, "model", "tt", "command.log"))
    modulator_log = os.path.join(args.run, "modulator", "tt", "command.log")
    transfer_log = os.path.join(args.transfer, "command.log")
    points = [(f"transistors at {printed(log, 'input_fs'):+g} full scale", printed(log, "input_fs"),
               printed(log, "density")) for log in (modulator_log, transfer_log)]
    transfer(parameters, 0.6, points, os.path.join(args.out, "model_transfer.png"), "tt")


if __name__ == "__main__":
    main()
