#!/usr/bin/env python3
"""Parameters of the real-number model from block decks at one corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import window_noise  # noqa: E402

PERIOD = 3.90625e-6          # s, 256 kHz
BOLTZMANN = 1.380649e-23
CMIM_PERIMETER = 40e-18      # F/um, CJSW of the kit's cmim_core
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# The model's weight is a within V1_KNEE of zero and the secant a_full at V1_FULL. Both are the
# v1 differentials of the comparator weight bench's first four cases.
V1_KNEE = 0.02
V1_FULL = 0.09


class CharacteriseError(Exception):
    pass


# DECKS

def deck_text(bench, header, netlist, changes=(), title=None):
    """A block bench as a deck of its own: the corner's header and netlist after its title line.

    Each change is (old line, new line), and old must occur exactly once.
    """
    with open(bench) as handle:
        lines = handle.read().split("\n")
    if title:
        lines[0] = title
    body = "\n".join(lines[1:])
    for old, new in changes:
        if body.count(old) != 1:
            raise CharacteriseError(f"{bench}: {old!r} found {body.count(old)} times, not once")
        body = body.replace(old, new)
    body = body.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
    if "$PDK_ROOT" in body:
        raise CharacteriseError(f"{bench}: PDK_ROOT is not set")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body])


def parse_figures(text):
    """Every 'name = number' line of an ngspice log, the last value of each name kept."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_deck(text, work, name):
    deck = os.path.join(work, f"{name}.sp")
    log = os.path.join(work, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=work, capture_output=True, text=True)
    if not os.path.isfile(log):
        raise CharacteriseError(f"{name}: ngspice wrote no log ({result.stderr.strip()})")
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise CharacteriseError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for line in output.splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise CharacteriseError(f"{name}: {line.strip()} (see {log})")
    return parse_figures(output)


def need(figures, name, bench, low=-math.inf, high=math.inf):
    if name not in figures:
        raise CharacteriseError(f"{bench} printed no {name}")
    value = figures[name]
    if not low < value < high:
        raise CharacteriseError(f"{bench}: {name} = {value:g}, outside {low:g} to {high:g}")
    return value


# COMMON MODES

SAMPLES_PER_CYCLE = 1000     # the integrator bench's uniform grid
FIRST_PAIR_CYCLE = 14        # the bit pattern alternates from cycle 12


def read_common_modes(path):
    """Cycle means in V of the two integrators' common modes from the integrator bench's wrdata file."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}")
    try:
        values = numpy.array(rows, dtype=float)
    except ValueError:
        raise CharacteriseError(f"{path}: a line is not four numbers")
    if values.ndim != 2 or values.shape[1] != 4 or not numpy.all(numpy.isfinite(values)):
        raise CharacteriseError(f"{path}: a line is not four numbers")
    cycles = len(values) // SAMPLES_PER_CYCLE
    if cycles < FIRST_PAIR_CYCLE + 12:
        raise CharacteriseError(f"{path}: {cycles} cycles, too few to fit the common modes")
    shaped = values[:cycles * SAMPLES_PER_CYCLE].reshape(cycles, SAMPLES_PER_CYCLE, 4)
    return shaped[:, :, [1, 3]].mean(axis=1)


def settled_common_modes(means):
    """Common modes (cm1, cm2) that the integrators settle to under the alternating bit pattern.

    The two settle together, with time constants of some 13 and 39 cycles, so neither is a single
    exponential. Over each pair of cycles the pair means follow c[j+1] = M c[j] + b, which is
    fitted by least squares and solved for its fixed point.
    """
    cycles = numpy.asarray(means, dtype=float)
    pairs = [(cycles[k] + cycles[k + 1]) / 2 for k in range(FIRST_PAIR_CYCLE, len(cycles) - 1, 2)]
    if len(pairs) < 6:
        raise CharacteriseError(f"{len(pairs)} cycle pairs, too few to fit the common modes")
    before = numpy.array([[*pair, 1.0] for pair in pairs[:-1]])
    after = numpy.array(pairs[1:])
    coefficients = numpy.linalg.lstsq(before, after, rcond=None)[0]
    step, offset = coefficients[:2].T, coefficients[2]
    if not numpy.all(numpy.abs(numpy.linalg.eigvals(step)) < 1.0):
        raise CharacteriseError("the common modes do not settle in the fit")
    settled = numpy.linalg.solve(numpy.eye(2) - step, offset)
    return float(settled[0]), float(settled[1])


# CAPACITORS

def cmim_area_density(header):
    """Area capacitance in F/um2 of the capacitor section that the corner's header selects."""
    with open(header) as handle:
        selected = re.search(r"^\.lib\s+(\S+)\s+(cap_\w+)\s*$", handle.read(), re.M | re.I)
    if not selected:
        raise CharacteriseError(f"{header}: no capacitor library selected")
    library, corner = selected.groups()
    with open(library) as handle:
        text = handle.read()
    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not section:
        raise CharacteriseError(f"{library}: no section {corner}")
    match = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", section.group(1), re.M)
    if not match:
        raise CharacteriseError(f"{library}: no cap_carea in {corner}")
    value = 1.0
    for factor in match.group(1).split("*"):
        value *= float(factor)
    return value


def integrator_capacitors(netlist, area_density):
    """C1 of each side and every Cs unit of integrator1, in F, from its cap_cmim instances."""
    with open(netlist) as handle:
        text = handle.read()
    block = re.search(r"^\.subckt\s+integrator1\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise CharacteriseError(f"{netlist}: no subcircuit integrator1")
    c1 = {"outp": 0.0, "outn": 0.0}
    sampling = []
    for line in block.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim":
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        try:
            width, length = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise CharacteriseError(f"{netlist}: unread cap_cmim line: {line.strip()}")
        farads = area_density * width * length + CMIM_PERIMETER * 2 * (width + length)
        nodes = {fields[1].lower(), fields[2].lower()}
        for side in c1:
            if nodes == {side, "vss"}:
                c1[side] += farads
        if re.fullmatch(r"s[ab][pn]_t", fields[1].lower()) and fields[2].lower() == fields[1].lower()[:-1] + "b":
            sampling.append(farads)
    if min(c1.values()) <= 0 or len(sampling) != 4:
        raise CharacteriseError(f"{netlist}: C1 {c1}, {len(sampling)} sampling capacitors instead of 4")
    return min(c1.values()), sum(sampling) / len(sampling)


def ktc_noise(p1, c1, cs, kelvin):
    """rms of the differential v1 noise added each cycle by integrator1's sampling and sharing.

    Each side stacks two Cs, each sampled with kT/Cs, and shares them with C1 through (1 - p1);
    the sharing switch leaves kT (1 - p1) / C1 on C1.
    """
    share = 1.0 - p1
    side = share ** 2 * 2 * BOLTZMANN * kelvin / cs + share * BOLTZMANN * kelvin / c1
    return math.sqrt(2 * side)


# CHARACTERISATION

def characterise(header, netlist, work, temp):
    os.makedirs(work, exist_ok=True)
    bench = lambda name: os.path.join(ROOT, "bench", f"{name}.sp")  # noqa: E731
    parameters = {}

    # INTEGRATORS
    figures = run_deck(deck_text(bench("integrator"), header, netlist), work, "integrator")
    if need(figures, "start_error", "integrator", high=1e-3) < 0:
        raise CharacteriseError("integrator: negative start error")
    parameters["p1"] = need(figures, "p1", "integrator", 0.5, 1.0)
    parameters["p2"] = need(figures, "p2", "integrator", 0.5, 1.0)
    parameters["gain_input"] = need(figures, "input_gain", "integrator", 0.5, 4.0)
    parameters["gain_reference"] = need(figures, "stack_gain", "integrator", 0.5, 4.0)
    parameters["cs2_kick"] = need(figures, "cs2_kick", "integrator", 0.0, 0.2)
    cm1, cm2 = settled_common_modes(read_common_modes(os.path.join(work, "integrator_cm.txt")))
    if not (abs(cm1) < 0.1 and abs(cm2) < 0.1):
        raise CharacteriseError(f"integrator: settled common modes {1e3 * cm1:g} and {1e3 * cm2:g} mV")

    # COMPARATOR WEIGHT AT THE INTEGRATORS' COMMON MODES
    changes = [(".param cm1 = 0.02 cm2 = 0.02 cases = 8", f".param cm1 = {cm1:.6f} cm2 = {cm2:.6f} cases = 4")]
    figures = run_deck(deck_text(bench("comparator_weight"), header, netlist, changes), work, "comparator_weight")
    parameters["a"] = need(figures, "weight", "comparator_weight", 0.0, 2.0)
    parameters["a_full"] = need(figures, "weight_full", "comparator_weight", 0.0, 2.0)
    parameters["offset"] = 1e-3 * need(figures, "offset_mv", "comparator_weight", -100, 100)

    # COMPARATOR NOISE
    figures = run_deck(deck_text(bench("comparator_noise"), header, netlist), work, "comparator_noise")
    try:
        frequencies, densities = window_noise.read_spectrum(os.path.join(work, "comparator_noise_spectrum.txt"))
        window = window_noise.read_window(os.path.join(work, "comparator_noise.log"))
    except window_noise.DataError as error:
        raise CharacteriseError(f"comparator_noise: {error}")
    parameters["noise"] = window_noise.window_noise(frequencies, densities, window)

    # SWITCH LEAKAGE
    # The worst switch's leakage on one side of C1 for a whole period, a bound on the differential
    # leak, since both sides leak alike.
    figures = run_deck(deck_text(bench("switch_leakage"), header, netlist), work, "switch_leakage")
    leak_na = need(figures, "leak_na", "switch_leakage", 0.0, 1e3)

    # KT/C
    c1, cs = integrator_capacitors(netlist, cmim_area_density(header))
    parameters["ktc_noise"] = ktc_noise(parameters["p1"], c1, cs, temp + 273.15)
    parameters["leak"] = 1e-9 * leak_na * PERIOD / c1

    details = {"cm1_mv": 1e3 * cm1, "cm2_mv": 1e3 * cm2, "c1_pf": 1e12 * c1, "cs_pf": 1e12 * cs, "leak_na": leak_na}
    return parameters, details


def corner_from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"unset: {' '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "work": os.path.join(os.environ["SIGNOFF_DIR"], "characterise"),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


BLOCK = ("p1", "p2", "a", "a_full", "gain_input", "gain_reference", "cs2_kick", "offset", "noise", "ktc_noise", "leak",
         "seed")
START = ("v1_start", "v2_start")


def parameter_block(parameters):
    """The model's parameter overrides in SystemVerilog, each value with every digit that it has.

    The loop is chaotic, so parameters rounded to 4 digits give another bitstream and another SNDR.
    """
    missing = [name for name in BLOCK if name not in parameters]
    if missing:
        raise CharacteriseError(f"no {', '.join(missing)} for the parameter block")
    names = BLOCK + tuple(name for name in START if name in parameters)
    return "modulator #(" + ", ".join(f".{name}({parameters[name]!r})" for name in names) + ")"


def read_parameter_block(text):
    """The parameters of the last block in text, exactly as printed."""
    blocks = [line.strip() for line in text.splitlines() if line.strip().startswith("modulator #(")]
    if not blocks:
        raise CharacteriseError("no parameter block")
    match = re.fullmatch(r"modulator #\((.*)\)", blocks[-1])
    body = match.group(1) if match else ""
    pairs = re.findall(r"\.(\w+)\(([^()]*)\)", body)
    if not match or ", ".join(f".{name}({value})" for name, value in pairs) != body:
        raise CharacteriseError(f"unread parameter block: {blocks[-1]}")
    names = [name for name, _ in pairs]
    if len(set(names)) != len(names) or not set(BLOCK) <= set(names) <= set(BLOCK + START):
        raise CharacteriseError(f"parameter block with {', '.join(names)} instead of {', '.join(BLOCK)}")
    parameters = {}
    for name, value in pairs:
        try:
            parameters[name] = int(value) if name == "seed" else float(value)
        except ValueError:
            raise CharacteriseError(f"parameter block: {name} = {value!r} is not a number")
        if not math.isfinite(parameters[name]):
            raise CharacteriseError(f"parameter block: {name} = {value!r} is not finite")
    return parameters


def print_parameters(parameters, details):
    print(f"p1 = {parameters['p1']:.6f}")
    print(f"p2 = {parameters['p2']:.6f}")
    print(f"a = {parameters['a']:.5f}")
    print(f"a_full = {parameters['a_full']:.5f}")
    print(f"gain_input = {parameters['gain_input']:.5f}")
    print(f"gain_reference = {parameters['gain_reference']:.5f}")
    print(f"cs2_kick = {parameters['cs2_kick']:.6f}")
    print(f"offset_mv = {1e3 * parameters['offset']:.4f}")
    print(f"noise_mv = {1e3 * parameters['noise']:.4f}")
    print(f"ktc_uv = {1e6 * parameters['ktc_noise']:.3f}")
    print(f"leak_uv = {1e6 * parameters['leak']:.4f}")
    for name, value in details.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="also write the parameters to this file")
    args = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        parameters, details = characterise(**corner)
    except (CharacteriseError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters, details)
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(parameters, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
