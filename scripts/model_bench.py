#!/usr/bin/env python3
"""The real-number model at one corner, with its parameters from block decks: SNDR and DC sweep."""

import os
import resource
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import characterise  # noqa: E402
import loop_sweep  # noqa: E402
import sndr  # noqa: E402

SEED = 1
SEEDS = range(1, 9)          # noise draws of the tone, each judged
NOISE_FACTOR = 3.0           # the comparator noise is an estimate from .noise

# TONE
TONE_DBFS = -6.0
TONE_BIN = 23                # 89.8 Hz
POINTS = 65536
TONE_SETTLE = 4096
EDGE_BIN = sndr.band_edge_bin(250.0, 256000.0, POINTS)

# DC SWEEP THROUGH ZERO
DC_STEP = 0.0005             # 0.05% of full scale
DC_STEPS = 40                # each side, to 2%
DC_SETTLE = 2048
DC_CYCLES = 16384
DENSITY_INPUT = 0.25


class BenchError(Exception):
    pass


def model_parameters(parameters, noise_factor=1.0, seed=SEED):
    chosen = {name: parameters[name] for name in
              ("p1", "p2", "a", "a_full", "gain_input", "gain_reference", "cs2_kick", "offset", "ktc_noise", "leak")}
    chosen["noise"] = noise_factor * parameters["noise"]
    chosen["seed"] = seed
    return chosen


def compile_block(work, parameters):
    """The model compiled from its printed parameter block, so that the block is what was simulated."""
    block = characterise.parameter_block(parameters)
    return block, loop_sweep.compile_model(work, characterise.read_parameter_block(block))


def loop_zero(p2, a):
    """Zero of the loop filter seen at the summing input, v2 + a v1."""
    if a <= 0:
        raise BenchError(f"weight a = {a:g}")
    return p2 - (1.0 - p2) / a


def tone(program, path, vdd):
    """SNDR and ones-density of the tone's bitstream."""
    figures, bits = loop_sweep.simulate(program, path, POINTS, TONE_SETTLE, [f"+dbfs={TONE_DBFS!r}", f"+bin={TONE_BIN}",
                                                                             f"+points={POINTS}", f"+vdd={vdd!r}"])
    return sndr.sndr_db(bits, TONE_BIN, EDGE_BIN), figures["density"]


def lowest(values):
    """Seed and value of the lowest of values, a dict by seed (the lower seed on a tie), and their mean."""
    if not values:
        raise BenchError("no seeds")
    seed = min(values, key=lambda key: (values[key], key))
    return seed, values[seed], sum(values.values()) / len(values)


def offset_pct(densities):
    """DC offset in % of full scale from the mean ones-density of zero-mean tone streams."""
    if not densities:
        raise BenchError("no tone streams")
    return 200.0 * (sum(densities) / len(densities) - 0.5)


def seed_sweep(parameters, work, vdd, noise_factor, name):
    """SNDR and ones-density of the tone at each seed, and the block of each seed."""
    sndrs, densities, blocks = {}, {}, {}
    for seed in SEEDS:
        block, program = compile_block(work, model_parameters(parameters, noise_factor, seed))
        sndrs[seed], densities[seed] = tone(program, os.path.join(work, f"{name}_seed{seed}.txt"), vdd)
        blocks[seed] = block
    return sndrs, densities, blocks


def dc_sweep(program, vdd):
    """Ones in DC_CYCLES for each input step, from -DC_STEPS to +DC_STEPS."""
    steps = list(range(-DC_STEPS, DC_STEPS + 1))
    ones = []
    for step in steps:
        stimulus = [f"+dc={step * DC_STEP!r}", f"+vdd={vdd!r}"]
        figures, _ = loop_sweep.simulate(program, None, DC_CYCLES, DC_SETTLE, stimulus)
        ones.append(figures["ones"])
    return steps, ones


def dead_zone_pct(steps, ones, cycles):
    """Width in % of full scale of the widest run of inputs at exactly half density, one step each.

    The sweep must rise through half density: its ends must lie below and above it.
    """
    if len(steps) != len(ones) or len(steps) < 3:
        raise BenchError("the DC sweep has too few points")
    if not 2 * ones[0] < cycles < 2 * ones[-1]:
        raise BenchError(f"the DC sweep does not rise through half density ({ones[0]} and {ones[-1]} of {cycles})")
    zone = loop_sweep.dead_zone(steps, ones, cycles)
    if zone is None:
        return 0.0
    return 100.0 * DC_STEP * (zone[1] - zone[0] + 1)


def main():
    try:
        corner = characterise.corner_from_environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except (characterise.CharacteriseError, ValueError) as error:
        print(f"model_bench: {error or 'SIGNOFF_VDD unset'}", file=sys.stderr)
        return 1
    work = os.path.join(os.environ["SIGNOFF_DIR"], "model")
    os.makedirs(work, exist_ok=True)

    try:
        parameters, details = characterise.characterise(**corner)
        characterise.print_parameters(parameters, details)
        print(f"loop_zero = {loop_zero(parameters['p2'], parameters['a']):.4f}")

        # TONE AT EACH SEED
        sndrs, densities, blocks = seed_sweep(parameters, work, vdd, 1.0, "tone")
        for seed, value in sndrs.items():
            print(f"sndr_seed{seed}_db = {value:.2f}")
        worst_seed, worst, mean = lowest(sndrs)
        print(f"sndr_db = {worst:.2f}")
        print(f"sndr_mean_db = {mean:.2f}")
        print(f"sndr_worst_seed = {worst_seed}")
        print(blocks[worst_seed])
        print(f"offset_pct = {offset_pct(list(densities.values())):.4f}")

        noisy, _, _ = seed_sweep(parameters, work, vdd, NOISE_FACTOR, "tone_noise3x")
        for seed, value in noisy.items():
            print(f"sndr_noise3x_seed{seed}_db = {value:.2f}")
        _, worst, mean = lowest(noisy)
        print(f"sndr_noise3x_db = {worst:.2f}")
        print(f"sndr_noise3x_mean_db = {mean:.2f}")

        # DENSITY AND DC SWEEP AT THE FIRST SEED
        _, program = compile_block(work, model_parameters(parameters))
        figures, _ = loop_sweep.simulate(program, None, DC_CYCLES, DC_SETTLE,
                                         [f"+dc={DENSITY_INPUT!r}", f"+vdd={vdd!r}"], states=True)
        print(f"density = {figures['density']:.6f}")
        print(f"v1_rms_mv = {figures['v1_rms_mv']:.4f}")

        steps, ones = dc_sweep(program, vdd)
        print(f"dead_zone_pct = {dead_zone_pct(steps, ones, DC_CYCLES):.3f}")
    except (characterise.CharacteriseError, loop_sweep.RunError, sndr.DataError, BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
