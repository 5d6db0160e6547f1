import os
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
