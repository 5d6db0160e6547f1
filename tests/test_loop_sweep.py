import os
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import loop_sweep  # noqa: E402
import sndr  # noqa: E402

CASES = os.path.join(HERE, "cases")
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


# PRINTED FIGURES

def model_output():
    with open(os.path.join(CASES, "model_output.txt")) as handle:
        return handle.read()


def test_printed_figures_are_read():
    figures = loop_sweep.read_figures(model_output(), 1024, states=True)
    assert figures["ones"] == 429 and isinstance(figures["ones"], int)
    assert figures["density"] == pytest.approx(429 / 1024)
    assert figures["v1_rms_mv"] == pytest.approx(20.8406)
    assert figures["v2_mean_mv"] == pytest.approx(-1.0551)


@pytest.mark.parametrize("old, new", [
    ("ones = 429\n", ""),
    ("density = 0.418945312\n", ""),
    ("ones = 429", "ones = 428"),
    ("ones = 429", "ones = 429.5"),
    ("ones = 429", "ones = 2048"),
    ("v1_rms_mv = 20.8406", "v1_rms_mv = nan?"),
    ("v1_rms_mv = 20.8406", "v1_rms_mv = nan"),
    ("v2_rms_mv = 1.2041\n", ""),
])
def test_missing_or_garbled_figures_fail(old, new):
    text = model_output()
    assert old in text
    with pytest.raises(loop_sweep.RunError):
        loop_sweep.read_figures(text.replace(old, new), 1024, states=True)


def test_states_are_needed_only_when_asked_for():
    text = model_output().replace("v2_rms_mv = 1.2041\n", "")
    assert loop_sweep.read_figures(text, 1024)["ones"] == 429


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


# tests/cases/model_tone_bits.txt and model_dc_figures.txt were written by the testbench and model of
# commit 726fa5b, which wrote the bit file and summed the states every cycle, run with these
# parameters and the same arguments as the two tests below.
REFERENCE = {"p1": 0.9648, "p2": 0.9488, "a": 0.19, "a_full": 0.18, "gain_input": 1.86, "gain_reference": 1.71,
             "cs2_kick": 0.0146, "offset": 0.00034, "noise": 1e-3, "ktc_noise": 1.1e-5, "leak": 5.5e-6, "seed": 3}


def test_tone_repeats_the_reference_stream(work):
    program = loop_sweep.compile_model(work, REFERENCE)
    figures, bits = loop_sweep.simulate(program, os.path.join(work, "tone.txt"), 1024, 128,
                                        ["+dbfs=-6.0", "+bin=5", "+points=1024", "+vdd=0.6"])
    reference = sndr.read_bits(os.path.join(CASES, "model_tone_bits.txt"), 1024)
    assert numpy.array_equal(bits, reference)
    assert figures["ones"] == int((reference > 0).sum())


def test_dc_repeats_the_reference_figures(work):
    program = loop_sweep.compile_model(work, REFERENCE)
    figures, bits = loop_sweep.simulate(program, None, 1024, 64, ["+dc=-0.15", "+vdd=0.55"], states=True)
    assert bits is None
    with open(os.path.join(CASES, "model_dc_figures.txt")) as handle:
        reference = dict(line.split(" = ") for line in handle.read().splitlines())
    assert sorted(reference) == sorted(["density", *loop_sweep.STATES])
    for key, value in reference.items():
        assert figures[key] == float(value), key


def test_count_without_a_bit_file(work, tmp_path, monkeypatch):
    program = loop_sweep.compile_model(work, {**REFERENCE, "seed": 4})
    with_file, bits = loop_sweep.simulate(program, os.path.join(work, "bits.txt"), 2048, 64, "+dc=0.1")
    monkeypatch.chdir(tmp_path)
    without, none = loop_sweep.simulate(program, None, 2048, 64, "+dc=0.1")
    assert none is None and with_file["ones"] == without["ones"] == int((bits > 0).sum())
    assert "v1_rms_mv" not in without
    assert loop_sweep.simulate(program, None, 2048, 64, "+dc=0.1", states=True)[0]["ones"] == without["ones"]
    assert os.listdir(tmp_path) == []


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
