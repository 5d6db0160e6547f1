import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import model_bench  # noqa: E402

CYCLES = 100
STEPS = list(range(-4, 5))


def test_dead_zone_known_width():
    ones = [40, 44, 47, 50, 50, 50, 53, 56, 60]
    assert model_bench.dead_zone_pct(STEPS, ones, CYCLES) == pytest.approx(3 * 100 * model_bench.DC_STEP)


@pytest.mark.parametrize("ones", [
    [40, 50, 50, 47, 50, 50, 50, 56, 60],
    [40, 50, 50, 50, 53, 50, 50, 56, 60],
])
def test_widest_of_two_runs_in_either_order(ones):
    assert model_bench.dead_zone_pct(STEPS, ones, CYCLES) == pytest.approx(3 * 100 * model_bench.DC_STEP)


def test_no_input_at_half_density_is_no_dead_zone():
    ones = [40, 44, 47, 49, 51, 52, 53, 56, 60]
    assert model_bench.dead_zone_pct(STEPS, ones, CYCLES) == 0.0


def test_sweep_that_does_not_rise_through_half_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.dead_zone_pct(STEPS, list(reversed([40, 44, 47, 50, 50, 50, 53, 56, 60])), CYCLES)
    with pytest.raises(model_bench.BenchError):
        model_bench.dead_zone_pct(STEPS, [50] * len(STEPS), CYCLES)
    with pytest.raises(model_bench.BenchError):
        model_bench.dead_zone_pct(STEPS, [40, 60], CYCLES)


def test_noise_factor_scales_the_comparator_noise_alone():
    parameters = {"p1": 0.97, "p2": 0.95, "a": 0.2, "a_full": 0.19, "gain_input": 1.86, "gain_reference": 1.71,
                  "cs2_kick": 0.015, "offset": -1e-3, "ktc_noise": 1e-5, "leak": 2e-6, "noise": 3e-4}
    chosen = model_bench.model_parameters(parameters, 3.0)
    assert chosen["noise"] == pytest.approx(9e-4)
    assert chosen["offset"] == -1e-3 and chosen["ktc_noise"] == 1e-5
    assert chosen["seed"] == model_bench.SEED


def test_loop_zero_known_answer():
    assert model_bench.loop_zero(0.95, 0.2) == pytest.approx(0.70)
    assert model_bench.loop_zero(0.95, 1.0) == pytest.approx(0.90)
    assert model_bench.loop_zero(0.905, 0.2) == pytest.approx(0.43)
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_zero(0.95, 0.0)


# SEEDS

@pytest.mark.parametrize("values", [
    {1: 74.51, 2: 71.97, 3: 72.49, 4: 72.18, 5: 74.00, 6: 71.62, 7: 73.03, 8: 73.33},
    {1: 71.62, 2: 73.33, 3: 73.03, 4: 74.00, 5: 72.18, 6: 72.49, 7: 71.97, 8: 74.51},
])
def test_lowest_seed_and_mean_in_either_order(values):
    seed, worst, mean = model_bench.lowest(values)
    assert worst == 71.62 and values[seed] == 71.62
    assert mean == pytest.approx(583.13 / 8)


def test_tie_goes_to_the_first_seed():
    assert model_bench.lowest({3: 70.0, 1: 70.0, 2: 72.0})[0] == 1


def test_no_seeds_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.lowest({})


def test_bench_judges_eight_seeds():
    assert list(model_bench.SEEDS) == [1, 2, 3, 4, 5, 6, 7, 8]


def test_offset_known_answer_and_sign():
    assert model_bench.offset_pct([0.50021]) == pytest.approx(0.042)
    assert model_bench.offset_pct([0.49979]) == pytest.approx(-0.042)
    assert model_bench.offset_pct([0.5001, 0.5003]) == pytest.approx(0.04)
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_pct([])


def test_seed_is_passed_to_the_model(tmp_path):
    parameters = {"p1": 0.97, "p2": 0.95, "a": 0.2, "a_full": 0.19, "gain_input": 1.86, "gain_reference": 1.71,
                  "cs2_kick": 0.015, "offset": -1e-3, "ktc_noise": 1e-5, "leak": 2e-6, "noise": 3e-4}
    assert model_bench.model_parameters(parameters, 3.0, seed=5)["seed"] == 5
    block, _ = model_bench.compile_block(str(tmp_path), model_bench.model_parameters(parameters, seed=5))
    assert block.endswith(".seed(5))")


# RECORDED BLOCK
# tests/cases/model_block_tt.txt holds lines that the model bench printed at tt (see its first line).
# Compiled as printed, the block must give the same lowest SNDR again.

def test_printed_block_reproduces_the_lowest_sndr(tmp_path):
    with open(os.path.join(HERE, "cases", "model_block_tt.txt")) as handle:
        text = handle.read()
    recorded = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    parameters = model_bench.characterise.read_parameter_block(text)
    assert parameters["seed"] == recorded["sndr_worst_seed"]
    program = model_bench.loop_sweep.compile_model(str(tmp_path), parameters)
    value, _ = model_bench.tone(program, str(tmp_path / "tone.txt"), 0.6)
    assert value == pytest.approx(recorded["sndr_db"], abs=0.005)
