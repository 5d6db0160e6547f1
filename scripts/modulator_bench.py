#!/usr/bin/env python3
"""The whole modulator on transistors at one corner and DC input, and the real-number model on the same input."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import characterise  # noqa: E402
import density  # noqa: E402
import loop_sweep  # noqa: E402
import model_bench  # noqa: E402
import run_time  # noqa: E402

BENCH = os.path.join(characterise.ROOT, "bench", "modulator.sp")
GUARD = 100e-9               # s before the falling edge, as scripts/density.py samples
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# FIGURES OF THE DECK
PRINTED = ("power_uw", "power_vdd_uw", "power_refp_uw", "power_vcm_uw", "power_logic_uw",
           "cm1_mv", "cm2_mv", "cm_split_mv", "v1_rms_mv")
MEASURES = ("analog_w", "refp_w", "vcm_w", "logic_w", "cm1_v", "cm2_v", "v1_rms_v")
PARAMETERS = ("dc", "settle", "count", "cm1_start", "cm2_start", "v1_start", "v2_start")


class BenchError(Exception):
    pass


# DECK

def bench_parameters(path=BENCH):
    """Numeric .param values of the deck, each of PARAMETERS defined exactly once."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.lower().startswith(".param "):
                continue
            for name, value in re.findall(rf"(\w+)\s*=\s*({NUMBER})(?=\s|$)", line[len(".param "):]):
                if name in found:
                    raise BenchError(f"{path}: .param {name} is set twice")
                found[name] = float(value)
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise BenchError(f"{path}: no numeric .param {', '.join(missing)}")
    for name in ("settle", "count"):
        if not found[name].is_integer() or found[name] < 1:
            raise BenchError(f"{path}: {name} = {found[name]:g} is not a count of cycles")
        found[name] = int(found[name])
    return {name: found[name] for name in PARAMETERS}


def wrapper_deck(header, netlist, dc=None, count=None, bench=BENCH):
    """A deck that includes the bench unchanged, after the corner's header and cells.

    A .param after the include overrides the bench's own, since ngspice keeps the last value. The
    control block ahead of the bench's prints the input that the sources were given.
    """
    title = "Bazel modulator bench" + ("" if dc is None else f" at {dc:+g} full scale")
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "* INPUT AS SIMULATED",
        ".control",
        "let input_fs = (@vinp[pwl][3] - @vinn[pwl][3]) / @vdd[pwl][3]",
        "print input_fs",
        ".endc",
        "",
        f".include {bench}",
    ]
    if dc is not None:
        lines.append(f".param dc = {dc!r}")
    if count is not None:
        lines.append(f".param count = {count}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_log(path, dc):
    """The deck's printed figures, each checked, from its ngspice log.

    Every measure that a figure rests on must have printed its own line, since a failed meas keeps
    the preset. The input as simulated must be dc.
    """
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read()
    # A stop is allowed only where the deck ran the transient again.
    stops = retries = 0
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise BenchError(f"{path}: {line.strip()}")
        if "timestep too small" in lowered:
            stops += 1
            last_stop = line.strip()
        if lowered.startswith("solver_retry:"):
            retries += 1
    if stops > retries:
        raise BenchError(f"{path}: {last_stop}")

    figures, measured = {}, set()
    wanted = set(PRINTED) | {"input_fs"}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)(.*)$", line)
        if not match:
            continue
        name, value, rest = match.groups()
        if name in MEASURES and rest.strip().startswith("from="):
            measured.add(name)
            continue
        if name not in wanted:
            continue
        if name in figures:
            raise BenchError(f"{path}:{number}: {name} printed twice")
        if rest.strip() or not re.fullmatch(NUMBER, value):
            raise BenchError(f"{path}:{number}: {name} is not a number: {line.strip()}")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise BenchError(f"{path}:{number}: {name} is not finite")

    figures["solver_retries"] = float(retries)
    missing = sorted(wanted - set(figures)) + sorted(set(MEASURES) - measured)
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}, so the run stopped or a measure failed")
    if abs(figures["input_fs"] - dc) > 1e-9:
        raise BenchError(f"{path}: the sources give {figures['input_fs']:g} of full scale, not {dc:g}")
    return figures


def read_states(path):
    """time, v1p, v1n from an ngspice wrdata file of v1p, v1n, v2p, v2n and vcm."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    times, v1p, v1n = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 10:
                raise BenchError(f"{path}:{number}: expected 10 columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}:{number}: not a finite number: {line.strip()}")
            if times and values[0] < times[-1]:
                raise BenchError(f"{path}:{number}: time goes back")
            if times and values[0] == times[-1]:
                times.pop(), v1p.pop(), v1n.pop()
            times.append(values[0])
            v1p.append(values[1])
            v1n.append(values[3])
    if len(times) < 2:
        raise BenchError(f"{path}: no waveform")
    return times, v1p, v1n


# MEASURES

def ripple_rms(values):
    """rms about the mean."""
    if len(values) < 2:
        raise BenchError("too few samples for a ripple")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def transistor_figures(work, vdd, settle, count):
    """Ones-density and the rms of v1 at the end of phase 1, over the counted cycles."""
    times, clk, q, valid = density.read_waves(os.path.join(work, "modulator_waves.txt"))
    samples = density.sample_bits(times, clk, q, valid, vdd, GUARD)
    ones_density = density.density(samples, settle, count)
    state_times, v1p, v1n = read_states(os.path.join(work, "modulator_states.txt"))
    v1 = [density.value_at(state_times, v1p, instant) - density.value_at(state_times, v1n, instant)
          for instant, _ in samples[settle:settle + count]]
    return ones_density, ripple_rms(v1)


def agreement(model_density, model_ripple, transistor_density, transistor_ripple):
    """Density error, and ripple error in percent of the transistors' ripple."""
    if not transistor_ripple > 0:
        raise BenchError("the transistors' v1 has no ripple")
    return (abs(model_density - transistor_density),
            100.0 * abs(model_ripple - transistor_ripple) / transistor_ripple)


# RUNS

def run_transistors(work, text, name="modulator"):
    deck = os.path.join(work, f"{name}.sp")
    log = os.path.join(work, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, ROOT=characterise.ROOT)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=work, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(log):
        raise BenchError(f"ngspice exited {result.returncode} on {deck}, see {log}")
    return log


def run_model(corner, work, vdd, dc, settle, count, start):
    parameters, _ = characterise.characterise(**corner)
    characterise.print_parameters(parameters, {})
    chosen = model_bench.model_parameters(parameters)
    chosen.update(v1_start=start["v1_start"], v2_start=start["v2_start"])
    block, program = model_bench.compile_block(os.path.join(work, "characterise"), chosen)
    print(block)
    figures, _ = loop_sweep.simulate(program, os.path.join(work, "model_bits.txt"), count, settle,
                                     [f"+dc={dc!r}", f"+vdd={vdd!r}"], states=True)
    return figures["density"], 1e-3 * figures["v1_rms_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dc", type=float, help="DC input in full scale (default: the deck's)")
    parser.add_argument("--count", type=int, help="counted cycles (default: the deck's), fewer while designing")
    args = parser.parse_args(argv)

    try:
        if args.count is not None and args.count < 2:
            raise BenchError("--count must be 2 or more")
        corner = characterise.corner_from_environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise BenchError("SIGNOFF_VDD unset")
    except (BenchError, characterise.CharacteriseError) as error:
        print(f"modulator_bench: {error}", file=sys.stderr)
        return 1
    work = os.environ["SIGNOFF_DIR"]

    try:
        deck = bench_parameters()
        dc = deck["dc"] if args.dc is None else args.dc
        settle = deck["settle"]
        count = deck["count"] if args.count is None else args.count

        # MODEL AT THE CORNER, ON THE SAME INPUT, START AND CYCLES
        model_density, model_ripple = run_model(corner, work, vdd, dc, settle, count, deck)

        # TRANSISTORS
        text = wrapper_deck(corner["header"], corner["netlist"], args.dc, args.count)
        log = run_transistors(work, text)
        printed = read_log(log, dc)
        transistor_density, transistor_ripple = transistor_figures(work, vdd, settle, count)
        cost = run_time.read_log(log)

        density_error, ripple_error = agreement(model_density, model_ripple, transistor_density, transistor_ripple)
    except (BenchError, characterise.CharacteriseError, density.DataError, run_time.DataError,
            loop_sweep.RunError, OSError) as error:
        print(f"modulator_bench: {error}", file=sys.stderr)
        return 1

    print(f"input_fs = {printed['input_fs']:g}")
    print(f"density = {transistor_density:.6f}")
    for name in PRINTED:
        print(f"{name} = {printed[name]:.6g}")
    print(f"density_model = {model_density:.6f}")
    print(f"density_error = {density_error:.6f}")
    print(f"v1_end_rms_mv = {1e3 * transistor_ripple:.4f}")
    print(f"v1_end_rms_model_mv = {1e3 * model_ripple:.4f}")
    print(f"ripple_error_pct = {ripple_error:.2f}")
    print(f"solver_retries = {printed['solver_retries']:.0f}")
    print(f"cpu_s_per_cycle = {cost['cpu_s'] / (settle + count):.4f}")
    print(f"iterations_per_cycle = {cost['iterations'] / (settle + count):.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
