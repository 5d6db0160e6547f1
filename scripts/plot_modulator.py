#!/usr/bin/env python3
"""Datasheet plots from the run folders of the modulator and doubler benches."""

import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PERIOD = 3.90625e-6


def load(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SystemExit(f"{path}: expected {2 * columns} columns")
    return data[:, 0], data[:, 1::2]


def modulator(folder, output, cycles):
    time, states = load(os.path.join(folder, "modulator_states.txt"), 5)
    time_bits, bits = load(os.path.join(folder, "modulator_waves.txt"), 3)
    end = time[-1]
    start = end - cycles * PERIOD
    keep = time >= start
    keep_bits = time_bits >= start

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 4.8), sharex=True)
    axes[0].plot(1e6 * time[keep], 1e3 * (states[keep, 0] - states[keep, 1]), label="v1")
    axes[0].plot(1e6 * time[keep], 1e3 * (states[keep, 2] - states[keep, 3]), label="v2")
    axes[0].set_ylabel("differential (mV)")
    axes[0].legend(loc="upper right", fontsize="small")
    common_1 = 0.5 * (states[keep, 0] + states[keep, 1]) - states[keep, 4]
    common_2 = 0.5 * (states[keep, 2] + states[keep, 3]) - states[keep, 4]
    axes[1].plot(1e6 * time[keep], 1e3 * common_1, label="integrator1")
    axes[1].plot(1e6 * time[keep], 1e3 * common_2, label="integrator2")
    axes[1].set_ylabel("CM - vcm (mV)")
    axes[1].legend(loc="upper right", fontsize="small")
    axes[2].plot(1e6 * time_bits[keep_bits], bits[keep_bits, 0], label="clk", lw=0.6)
    axes[2].plot(1e6 * time_bits[keep_bits], bits[keep_bits, 1], label="q", lw=1.2)
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def doubler(folder, output):
    time, waves = load(os.path.join(folder, "doubler_waves.txt"), 5)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for index, name in enumerate(["vdd", "ph1b", "ph2b", "dacppb", "dacnpb"]):
        axis.plot(1e6 * time, waves[:, index], label=name, lw=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize="small", ncol=5)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--modulator", help="run folder of the modulator bench")
    parser.add_argument("--doubler", help="run folder of the doubler bench")
    parser.add_argument("--cycles", type=int, default=24)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    if args.modulator:
        modulator(args.modulator, os.path.join(args.out, "modulator_tt.png"), args.cycles)
    if args.doubler:
        doubler(args.doubler, os.path.join(args.out, "doubler_tt.png"))


if __name__ == "__main__":
    main()
