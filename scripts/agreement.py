#!/usr/bin/env python3
"""The real-number model against the transistor modulator at one corner and one DC input."""

import argparse
import math
import os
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

# The modulator bench covers +0.25 full scale, so this bench takes a point on the other side.
DC = -0.15
SETTLE = 8
COUNT = 256
GUARD = 100e-9               # s before the falling edge, as the density script samples
MODULATOR_BENCH = os.path.join(characterise.ROOT, "bench", "modulator.sp")
BENCH_START = ".param cm1_start = 0.017 cm2_start = 0.021 v1_start = 0.005 v2_start = 0.004"
START = {"cm1_start": 0.017, "cm2_start": 0.021, "v1_start": 0.0, "v2_start": 0.0}


class AgreementError(Exception):
    pass


# TRANSISTORS

def transistor_deck(header, netlist, settle, count):
    start = " ".join(f"{name} = {value:g}" for name, value in START.items())
    stop = 10e-6 + (settle + count) * characterise.PERIOD
    counted = 10e-6 + settle * characterise.PERIOD
    changes = [
        (".param dc = 0.25", f".param dc = {DC!r}"),
        (BENCH_START, f".param {start}"),
        ("tran 10n 1041.25u 0 50n uic", f"tran 10n {1e6 * stop:.4f}u 0 50n uic"),
    ]
    text = characterise.deck_text(MODULATOR_BENCH, header, netlist, changes,
                                  title=f"Bazel modulator at a DC input of {DC:+g} full scale, against the model")
    # The counted window of the bench's measures follows the run length.
    return text.replace("from=41.25u to=1041.25u", f"from={1e6 * counted:.4f}u to={1e6 * stop:.4f}u")


def read_states(path):
    """time, v1p, v1n from an ngspice wrdata file of v1p, v1n, v2p, v2n and vcm."""
    if not os.path.isfile(path):
        raise AgreementError(f"{path}: no such file")
    times, v1p, v1n = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 10:
                raise AgreementError(f"{path}:{number}: expected 10 columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise AgreementError(f"{path}:{number}: not a number: {line.strip()}")
            if times and values[0] <= times[-1]:
                raise AgreementError(f"{path}:{number}: time does not increase")
            times.append(values[0])
            v1p.append(values[1])
            v1n.append(values[3])
    if len(times) < 2:
        raise AgreementError(f"{path}: no waveform")
    return times, v1p, v1n


def ripple_rms(values):
    """rms about the mean."""
    if len(values) < 2:
        raise AgreementError("too few samples for a ripple")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def transistor_figures(work, vdd, settle, count):
    times, clk, q, valid = density.read_waves(os.path.join(work, "modulator_waves.txt"))
    samples = density.sample_bits(times, clk, q, valid, vdd, GUARD)
    ones_density = density.density(samples, settle, count)
    state_times, v1p, v1n = read_states(os.path.join(work, "modulator_states.txt"))
    v1 = [density.value_at(state_times, v1p, instant) - density.value_at(state_times, v1n, instant)
          for instant, _ in samples[settle:settle + count]]
    return ones_density, ripple_rms(v1)


# COMPARISON

def agreement(model_density, model_ripple, transistor_density, transistor_ripple):
    """Density error and ripple error in percent of the transistors' ripple."""
    if transistor_ripple <= 0:
        raise AgreementError("the transistors' v1 has no ripple")
    return abs(model_density - transistor_density), 100.0 * abs(model_ripple - transistor_ripple) / transistor_ripple


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=COUNT, help="counted cycles (shorter runs while designing)")
    args = parser.parse_args(argv)

    try:
        corner = characterise.corner_from_environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except (characterise.CharacteriseError, ValueError) as error:
        print(f"agreement: {error or 'SIGNOFF_VDD unset'}", file=sys.stderr)
        return 1
    work = os.environ["SIGNOFF_DIR"]

    try:
        # TRANSISTORS
        deck = os.path.join(work, "agreement.sp")
        log = os.path.join(work, "agreement.log")
        with open(deck, "w") as handle:
            handle.write(transistor_deck(corner["header"], corner["netlist"], SETTLE, args.count))
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(log):
            raise AgreementError(f"ngspice exited {result.returncode} on {deck}, see {log}")
        transistor_density, transistor_ripple = transistor_figures(work, vdd, SETTLE, args.count)
        cost = run_time.read_log(log)

        # MODEL AT THE SAME CORNER, INPUT, START AND CYCLES
        parameters, details = characterise.characterise(**corner)
        characterise.print_parameters(parameters, details)
        chosen = model_bench.model_parameters(parameters)
        chosen.update(v1_start=START["v1_start"], v2_start=START["v2_start"])
        program = loop_sweep.compile_model(os.path.join(work, "characterise"), chosen)
        figures, _ = loop_sweep.simulate(program, os.path.join(work, "model_bits.txt"), args.count, SETTLE,
                                         [f"+dc={DC!r}", f"+vdd={vdd!r}"], states=True)
        model_density = figures["density"]
        model_ripple = 1e-3 * figures["v1_rms_mv"]

        density_error, ripple_error = agreement(model_density, model_ripple, transistor_density, transistor_ripple)
    except (AgreementError, characterise.CharacteriseError, density.DataError, run_time.DataError,
            loop_sweep.RunError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"density_transistors = {transistor_density:.6f}")
    print(f"density_model = {model_density:.6f}")
    print(f"density_error = {density_error:.6f}")
    print(f"v1_rms_transistors_mv = {1e3 * transistor_ripple:.4f}")
    print(f"v1_rms_model_mv = {1e3 * model_ripple:.4f}")
    print(f"ripple_error_pct = {ripple_error:.2f}")
    print(f"transistor_cpu_s_per_cycle = {cost['cpu_s'] / (SETTLE + args.count):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
