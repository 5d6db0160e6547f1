import os
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import loop_sweep  # noqa: E402

FIRST_CUT = {"gain_input": 1.89, "gain_reference": 1.77}
IDEAL = {"gain_input": 2.0, "gain_reference": 2.0}


# DEAD ZONE

def test_widest_run_at_half_density():
    inputs = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3]
    narrow_first = [10, 50, 60, 50, 50, 50, 70]
    assert loop_sweep.dead_zone(inputs, narrow_first, 100) == (0.0, 0.2)
    wide_first = [50, 50, 50, 60, 50, 40, 30]
    assert loop_sweep.dead_zone(inputs, wide_first, 100) == (-0.3, -0.1)


def test_tie_goes_to_the_run_nearer_zero():
    inputs = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3]
    assert loop_sweep.dead_zone(inputs, [50, 49, 50, 51, 52, 53, 54], 100) == (-0.1, -0.1)
    assert loop_sweep.dead_zone(inputs, [44, 45, 46, 47, 50, 51, 50], 100) == (0.1, 0.1)


def test_no_dead_zone():
    assert loop_sweep.dead_zone([-0.1, 0.0, 0.1], [49, 51, 53], 100) is None


# WINDOWS AGAINST THE LONG DENSITY

def test_window_errors_and_first_within():
    bits = numpy.array([0] * 8 + [1, 0] * 16)
    errors = loop_sweep.window_errors(bits, 0.5, 8)
    assert errors[0] == pytest.approx(-4.0)
    assert errors[8] == pytest.approx(0.0)
    assert loop_sweep.first_within(errors) == 5
    assert loop_sweep.first_within(loop_sweep.window_errors(numpy.ones(16), 0.25, 8)) is None


def test_worst_keeps_sign_in_either_order():
    assert loop_sweep.worst(numpy.array([0.5, -2.0, 1.5])) == pytest.approx(-2.0)
    assert loop_sweep.worst(numpy.array([-1.5, 2.0, -0.5])) == pytest.approx(2.0)


# MODEL IN ICARUS

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def model_run(work, fraction, **parameters):
    program = loop_sweep.compile_model(work, {**loop_sweep.LOOP, "a": 0.2, "offset": 0.0, "noise": 0.0,
                                              **parameters})
    return loop_sweep.simulate(program, os.path.join(work, "bits.txt"), 8192, 256, f"+dc={fraction!r}")


def density(work, gains, fraction):
    figures, bits = model_run(work, fraction, **gains)
    return figures["density"]


@pytest.mark.parametrize("gains, fraction, expected", [
    (FIRST_CUT, 0.25, 0.6335),
    (FIRST_CUT, -0.25, 0.3665),
    (IDEAL, 0.25, 0.625),
    (IDEAL, -0.25, 0.375),
])
def test_model_density(work, gains, fraction, expected):
    assert density(work, gains, fraction) == pytest.approx(expected, abs=0.002)


def test_leak_raises_density(work):
    # 0.4 mV a cycle on v1 balances 0.4 mV / ((1 - p1) gain_reference (refp - refn)) of the DAC mean
    figures, bits = model_run(work, 0.0, **FIRST_CUT, leak=0.4e-3)
    assert figures["density"] == pytest.approx(0.5 + 0.5 * 0.4e-3 / (0.03 * 1.77 * 0.6), abs=0.001)


def test_noise_is_repeatable_from_its_seed(work):
    noisy = {**FIRST_CUT, "noise": 3e-3, "ktc_noise": 0.1e-3}
    first = model_run(work, 0.1, **noisy, seed=4)[1]
    again = model_run(work, 0.1, **noisy, seed=4)[1]
    other = model_run(work, 0.1, **noisy, seed=5)[1]
    assert numpy.array_equal(first, again)
    assert not numpy.array_equal(first, other)


def test_bench_without_stimulus_fails(work):
    program = loop_sweep.compile_model(work, {"a": 0.2})
    with pytest.raises(loop_sweep.RunError, match="exited"):
        loop_sweep.simulate(program, os.path.join(work, "bits.txt"), 64, 0, "+bin=23")


def test_garbled_input_fails(work):
    program = loop_sweep.compile_model(work, {"a": 0.2})
    with pytest.raises(loop_sweep.RunError, match="not read"):
        loop_sweep.simulate(program, os.path.join(work, "bits.txt"), 64, 0, ["+dc=np.float64(0.2)", "+vdd=0.6"])


def test_sweep_fails_when_the_bench_does_not_compile(monkeypatch, tmp_path):
    monkeypatch.setattr(loop_sweep, "MODEL", [str(tmp_path / "absent.sv")])
    assert loop_sweep.main(["--weights", "0.2", "--noise-weights"]) == 1
