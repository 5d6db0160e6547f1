#!/usr/bin/env python3
"""Loop-weight sweep of the real-number model: dead zone through zero input and -6 dBFS SNDR."""

import argparse
import concurrent.futures
import math
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sndr  # noqa: E402

MODEL = [os.path.join(HERE, "..", "model", name) for name in ("testbench.sv", "modulator.sv")]

# LOOP AROUND THE WEIGHT
LOOP = {"p1": 0.97, "p2": 0.95, "gain_input": 1.89, "gain_reference": 1.77, "offset": 3e-3, "seed": 1}
NOISE = 1e-3
WEIGHTS = [0.05, 0.06, 0.08, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.6, 1.0]
NOISE_WEIGHTS = [0.1, 0.2, 0.4, 1.0]
NOISE_LEVELS = [0.0, 3e-3]
NOMINAL_WEIGHT = 0.2

# DC SWEEP
# A step of 0.05% of full scale moves the density by 0.0005 * 1.89 / 1.77 / 2, which is 4.4
# counts in 16384 cycles.
DC_STEP = 0.0005
DC_STEPS = 40                # each side of zero, to 2% of full scale
DC_SETTLE = 2048
DC_CYCLES = 16384

# TONE
TONE_DBFS = -6.0
TONE_BIN = 23
POINTS = 65536
TONE_SETTLE = 4096
EDGE_BIN = sndr.band_edge_bin(250.0, 256000.0, POINTS)

# START AT +0.25 FULL SCALE
START_DC = 0.25
WINDOW = 256
START_SETTLE = 4096
START_REFERENCE = 65536
BENCH_SETTLE = 64            # settling cycles of the modulator deck


class RunError(Exception):
    pass


def compile_model(work, parameters):
    name = "_".join(f"{key}{value:g}" for key, value in sorted(parameters.items()))
    target = os.path.join(work, f"{name}.vvp")
    overrides = [f"-Ptestbench.{key}={value!r}" for key, value in sorted(parameters.items())]
    result = subprocess.run(["iverilog", "-g2012", "-o", target, *overrides, *MODEL],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed for {name}: {result.stderr.strip()}")
    return target


STATES = ("v1_mean_mv", "v1_rms_mv", "v2_mean_mv", "v2_rms_mv")


def read_figures(text, cycles, states=False):
    """Figures that the testbench printed, with the count of ones checked against the density."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        key, value = (part.strip() for part in line.split(" = ", 1))
        try:
            figures[key] = float(value)
        except ValueError:
            raise RunError(f"not a number: {line.strip()!r}")
        if not math.isfinite(figures[key]):
            raise RunError(f"not a finite number: {line.strip()!r}")
    wanted = ["ones", "density"] + (list(STATES) if states else [])
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise RunError(f"the testbench printed no {', '.join(missing)}")
    ones = figures["ones"]
    if not ones.is_integer() or not 0 <= ones <= cycles:
        raise RunError(f"ones = {ones:g} is not a count of {cycles} cycles")
    if abs(ones / cycles - figures["density"]) > 1e-8:
        raise RunError(f"{ones:g} ones disagree with density {figures['density']}")
    figures["ones"] = int(ones)
    return figures


def simulate(program, bits_path, cycles, settle, stimulus, states=False):
    """Run the testbench and return its printed figures and bits.

    The bit file is written only when bits_path is given, and v1 and v2 are summed only when states
    is set, because each adds a tenth or more to the run in Icarus. Without a bit file the bits are
    None and the printed count of ones stands in for them.
    """
    stimulus = [stimulus] if isinstance(stimulus, str) else list(stimulus)
    command = ["vvp", "-n", program, f"+cycles={cycles}", f"+settle={settle}", *stimulus]
    if bits_path is not None:
        command.append(f"+bits={bits_path}")
    if states:
        command.append("+states")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"{' '.join(command)} exited {result.returncode}: {result.stderr.strip()}")
    # Icarus only warns about a plusarg it cannot read and runs on with the value at zero.
    if "Invalid" in result.stdout + result.stderr:
        raise RunError(f"{' '.join(command)}: a plusarg was not read: {(result.stdout + result.stderr).strip()}")
    try:
        figures = read_figures(result.stdout, cycles, states)
    except RunError as error:
        raise RunError(f"{' '.join(command)}: {error}")
    if bits_path is None:
        return figures, None
    try:
        bits = sndr.read_bits(bits_path, cycles)
    except sndr.DataError as error:
        raise RunError(str(error))
    if int((bits > 0).sum()) != figures["ones"]:
        raise RunError(f"{bits_path}: {int((bits > 0).sum())} ones disagree with ones = {figures['ones']}")
    return figures, bits


# MEASURES

def dead_zone(inputs, ones, cycles):
    """Widest run of neighbouring inputs at exactly half density, as (low, high), or None.

    Of two runs equally wide, the one nearer zero is taken.
    """
    runs = []
    start = None
    for index, count in enumerate(list(ones) + [None]):
        flat = count is not None and 2 * count == cycles
        if flat and start is None:
            start = index
        elif not flat and start is not None:
            runs.append((inputs[start], inputs[index - 1]))
            start = None
    if not runs:
        return None
    return max(runs, key=lambda run: (round(run[1] - run[0], 9), -abs(run[0] + run[1])))


def window_errors(bits, density, window):
    """Ones in each window of bits against density * window, for every start."""
    ones = numpy.convolve((bits > 0).astype(int), numpy.ones(window, dtype=int), "valid")
    return ones - density * window


def first_within(errors):
    """First start whose window is within one count, or None."""
    starts = numpy.flatnonzero(numpy.abs(errors) <= 1.0)
    return int(starts[0]) if len(starts) else None


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return float(errors[numpy.argmax(numpy.abs(errors))])


# JOBS

def dc_job(program, step):
    figures, _ = simulate(program, None, DC_CYCLES, DC_SETTLE, f"+dc={step * DC_STEP!r}")
    return figures["ones"]


def tone_job(program, work):
    path = os.path.join(work, f"{os.path.basename(program)}.tone.txt")
    _, bits = simulate(program, path, POINTS, TONE_SETTLE, f"+dbfs={TONE_DBFS!r}")
    os.remove(path)
    try:
        return sndr.sndr_db(bits, TONE_BIN, EDGE_BIN)
    except sndr.DataError as error:
        raise RunError(f"{path}: {error}")


def start_job(program, work):
    # Both runs start from v1 = v2 = 0 with one seed, so the short run is the start of the long one.
    path = os.path.join(work, f"{os.path.basename(program)}.start.txt")
    figures, steady = simulate(program, path, START_REFERENCE, START_SETTLE, f"+dc={START_DC!r}", states=True)
    early_path = os.path.join(work, f"{os.path.basename(program)}.early.txt")
    _, early = simulate(program, early_path, START_SETTLE + WINDOW, 0, f"+dc={START_DC!r}")
    os.remove(path)
    os.remove(early_path)
    early_errors = window_errors(early, figures["density"], WINDOW)
    steady_errors = window_errors(steady, figures["density"], WINDOW)
    return {
        "figures": figures,
        "first": first_within(early_errors),
        "early_worst": worst(early_errors[:BENCH_SETTLE + 1]),
        "steady_within": 100.0 * numpy.mean(numpy.abs(steady_errors) <= 1.0),
        "steady_worst": worst(steady_errors),
    }


def run_all(cases, steps, work, jobs):
    programs = {case: compile_model(work, {**LOOP, "a": case[0], "noise": case[1]}) for case in cases}
    futures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as executor:
        for case, program in programs.items():
            futures[case, "tone"] = executor.submit(tone_job, program, work)
            for step in steps:
                futures[case, step] = executor.submit(dc_job, program, step)
            if case[1] == NOISE:
                futures[case, "start"] = executor.submit(start_job, program, work)
        try:
            return {key: future.result() for key, future in futures.items()}
        except RunError:
            executor.shutdown(wait=True, cancel_futures=True)
            raise


def report(cases, steps, results):
    # LOOP-WEIGHT TABLE
    inputs = [100.0 * step * DC_STEP for step in steps]
    print(f"DC sweep: {len(steps)} inputs from {inputs[0]:g} to {inputs[-1]:g} % FS, "
          f"{DC_SETTLE} settling and {DC_CYCLES} counted cycles each")
    print(f"Tone: {TONE_DBFS:g} dBFS at bin {TONE_BIN} of {POINTS}, {TONE_SETTLE} settling cycles, "
          f"bins {sndr.DC_BINS} to {EDGE_BIN}")
    print()
    print("| a | noise, mV rms | dead zone, % FS | width, % FS | inputs at 0.5 | density at 0 | SNDR, dB |")
    print("|---|---|---|---|---|---|---|")
    for case in sorted(cases, key=lambda case: (case[1] != NOISE, case[1], case[0])):
        ones = [results[case, step] for step in steps]
        zone = dead_zone(inputs, ones, DC_CYCLES)
        span = "none" if zone is None else f"{zone[0]:+.2f} to {zone[1]:+.2f}"
        width = "none" if zone is None else f"{zone[1] - zone[0]:.2f}"
        flat = sum(2 * count == DC_CYCLES for count in ones)
        middle = ones[steps.index(0)] / DC_CYCLES
        print(f"| {case[0]:g} | {1e3 * case[1]:g} | {span} | {width} | {flat} | {middle:.5f} | "
              f"{results[case, 'tone']:.1f} |")

    # NOMINAL WEIGHT HALVED AND DOUBLED
    print()
    print("| noise, mV rms | " + " | ".join(f"SNDR at a = {weight:g}, dB" for weight in
                                             (NOMINAL_WEIGHT / 2, NOMINAL_WEIGHT, 2 * NOMINAL_WEIGHT)) + " |")
    print("|---|---|---|---|")
    for level in sorted({case[1] for case in cases}):
        row = []
        for weight in (NOMINAL_WEIGHT / 2, NOMINAL_WEIGHT, 2 * NOMINAL_WEIGHT):
            key = ((weight, level), "tone")
            row.append(f"{results[key]:.1f}" if key in results else "not run")
        print(f"| {1e3 * level:g} | " + " | ".join(row) + " |")

    # START AND STATES AT +0.25 FULL SCALE
    print()
    print(f"+{START_DC:g} FS from v1 = v2 = 0. Counts in {WINDOW}-cycle windows against the density over "
          f"{START_REFERENCE} cycles after {START_SETTLE}. States at the end of phase 1, differential, "
          f"rms about the mean.")
    print()
    print(f"| a | density | first window within one count, cycles | "
          f"worst error starting at 0 to {BENCH_SETTLE}, counts | steady windows within one count, % | "
          "worst steady error, counts | v1 mean, mV | v1 rms, mV | v2 mean, mV | v2 rms, mV |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for case in cases:
        if case[1] != NOISE:
            continue
        start = results[case, "start"]
        figures = start["figures"]
        first = "none" if start["first"] is None else str(start["first"])
        print(f"| {case[0]:g} | {figures['density']:.5f} | {first} | {start['early_worst']:+.2f} | "
              f"{start['steady_within']:.2f} | {start['steady_worst']:+.2f} | {figures['v1_mean_mv']:.2f} | "
              f"{figures['v1_rms_mv']:.2f} | {figures['v2_mean_mv']:.2f} | {figures['v2_rms_mv']:.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--weights", type=float, nargs="+", default=WEIGHTS, help="weights a at 1 mV rms")
    parser.add_argument("--noise-weights", type=float, nargs="*", default=NOISE_WEIGHTS,
                        help="weights a also run without noise and at 3 mV rms")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="simulations at once")
    parser.add_argument("--work", help="folder for the compiled benches, kept after the run")
    args = parser.parse_args(argv)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"loop_sweep: {tool} not found", file=sys.stderr)
            return 1
    work = args.work or tempfile.mkdtemp(prefix="loop_sweep.")
    os.makedirs(work, exist_ok=True)
    began = time.time()
    cases = [(weight, NOISE) for weight in args.weights]
    cases += [(weight, level) for weight in args.noise_weights for level in NOISE_LEVELS]
    cases = list(dict.fromkeys(cases))
    steps = list(range(-DC_STEPS, DC_STEPS + 1))
    try:
        results = run_all(cases, steps, work, args.jobs)
    except RunError as error:
        print(f"loop_sweep: {error}", file=sys.stderr)
        return 1
    finally:
        if not args.work:
            shutil.rmtree(work)

    report(cases, steps, results)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print()
    print(f"wall {time.time() - began:.0f} s, simulation CPU {usage.ru_utime + usage.ru_stime:.0f} s, "
          f"{len(results)} jobs, at most {args.jobs} at once")
    return 0


if __name__ == "__main__":
    sys.exit(main())
