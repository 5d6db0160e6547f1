#!/usr/bin/env python3
"""Icarus bench of the decimator on bitstreams from the loop model: failures, unknown outputs and droop."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

import droop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["model/testbench.sv", "model/modulator.sv"]
BENCH_SOURCE = "bench/decimator/testbench.sv"
RTL_SOURCE = "rtl/decimator.sv"

# STREAMS
# Model plusargs of each bitstream. The DC runs are 32 word periods long, and at full scale the model
# gives all ones or all zeros.
TONE = ("+dbfs=-6", "+points=65536", "+cycles=65536")
DC_LEVELS = (-0.5, -0.1, 0.0, 0.25, 0.5, 1.0, -1.0)
STREAMS = [("tone_89hz", TONE + ("+bin=23",)), ("tone_250hz", TONE + ("+bin=64",))]
STREAMS += [(f"dc_{level:+g}", (f"+dc={level}", "+cycles=8192")) for level in DC_LEVELS]

# The reset falls in mid-stream and mid-word, so a count that survived it would move every word.
RESET_STREAM = "tone_89hz"
RESET_CYCLE = 30000
RESET_HOLD = 3

DROOP_TONE = "tone_250hz"
DROOP_DC = "dc_+0.25"
DROOP_BIN = 64
DROOP_POINTS = 65536
RATIO = 256

FIGURES = ("words_compared", "failures", "unknown_outputs")
FIRST_WORD = re.compile(r"first word after reset: cycle (\d+), data (\S+), reference (\d+)")


class BenchError(Exception):
    pass


def run(command, log_path):
    """Run a tool, keep its output in log_path, and return its standard output."""
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log_path, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}, see {log_path}:\n"
                         + "\n".join(tail))
    return result.stdout


def parse_bench(name, text):
    """Figures and the first word after a reset from the testbench's output, every line accounted for."""
    figures, first_word = {}, None
    for line in text.splitlines():
        figure = re.fullmatch(r"(\w+) = (\d+)", line)
        match = FIRST_WORD.fullmatch(line)
        if figure and figure.group(1) in FIGURES:
            if figure.group(1) in figures:
                raise BenchError(f"{name}: {figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif match:
            first_word = (int(match.group(1)), match.group(2), match.group(3))
        elif not (line.startswith("failure: ") or line.startswith("unknown: ")):
            raise BenchError(f"{name}: unparsed line: {line!r}")
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} printed")
    if figures["words_compared"] == 0:
        raise BenchError(f"{name}: no words compared")
    return figures, first_word


def bench(out, rtl):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in MODEL_SOURCES + [BENCH_SOURCE]:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise BenchError(f"{source}: no such file")
    if not os.path.isfile(rtl):
        raise BenchError(f"{rtl}: no such file")

    # COMPILE
    model = os.path.join(out, "model.vvp")
    testbench = os.path.join(out, "decimator.vvp")
    run(["iverilog", "-g2012", "-o", model] + [os.path.join(ROOT, source) for source in MODEL_SOURCES],
        os.path.join(out, "model_compile.log"))
    run(["iverilog", "-g2012", "-s", "decimator_testbench", "-o", testbench,
         os.path.join(ROOT, BENCH_SOURCE), rtl], os.path.join(out, "decimator_compile.log"))

    # BITSTREAMS
    for name, plusargs in STREAMS:
        text = run(["vvp", "-n", model, f"+bits={os.path.join(out, name + '_bits.txt')}", *plusargs],
                   os.path.join(out, name + "_model.log"))
        density = re.search(r"^density = (\S+)$", text, re.MULTILINE)
        if density is None:
            raise BenchError(f"{name}: the model printed no density")
        print(f"{name}: density {density.group(1)} from the model")

    # DECIMATOR
    totals = dict.fromkeys(FIGURES, 0)
    runs = [(name, []) for name, plusargs in STREAMS]
    runs.append(("reset", [f"+reset={RESET_CYCLE}", f"+hold={RESET_HOLD}"]))
    for name, plusargs in runs:
        stream = RESET_STREAM if name == "reset" else name
        text = run(["vvp", "-n", testbench, f"+bits={os.path.join(out, stream + '_bits.txt')}",
                    f"+words={os.path.join(out, name + '_words.txt')}", *plusargs],
                   os.path.join(out, name + "_decimator.log"))
        figures, first_word = parse_bench(name, text)
        for figure in FIGURES:
            totals[figure] += figures[figure]
        print(f"{name}: {figures['words_compared']} words compared, {figures['failures']} failures, "
              f"{figures['unknown_outputs']} unknown output bits")
        if name == "reset":
            if first_word is None:
                print("reset: no word was due after the release")
            elif first_word[1] == "missing":
                print(f"reset: the first word after the release, due at cycle {first_word[0]}, is missing")
            else:
                cycle, data, wanted = first_word
                verdict = "equals" if data == wanted else "differs from"
                print(f"reset: the first word after the release, at cycle {cycle}, is {data} and {verdict} "
                      f"its reference {wanted}")

    # DROOP
    try:
        value = droop.droop_db(droop.read_bits(os.path.join(out, DROOP_TONE + "_bits.txt")),
                               droop.read_words(os.path.join(out, DROOP_TONE + "_words.txt")),
                               droop.read_bits(os.path.join(out, DROOP_DC + "_bits.txt")),
                               droop.read_words(os.path.join(out, DROOP_DC + "_words.txt")),
                               DROOP_BIN / DROOP_POINTS, RATIO)
    except droop.DataError as error:
        raise BenchError(f"droop: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU: {usage.ru_utime + usage.ru_stime:.1f} s")
    for figure in FIGURES:
        print(f"{figure} = {totals[figure]}")
    print(f"droop_db = {value:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", help="run folder, when SIGNOFF_DIR is not set")
    parser.add_argument("--rtl", default=os.path.join(ROOT, RTL_SOURCE), help="decimator source")
    args = parser.parse_args(argv)

    out = os.environ.get("SIGNOFF_DIR") or args.out
    if not out:
        print("decimator_bench: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        os.makedirs(out, exist_ok=True)
        bench(os.path.abspath(out), os.path.abspath(args.rtl))
    except (BenchError, OSError) as error:
        print(f"decimator_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
