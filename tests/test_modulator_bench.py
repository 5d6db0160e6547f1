import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import modulator_bench  # noqa: E402

CASES = os.path.join(HERE, "cases")
LOG = os.path.join(CASES, "modulator_log.txt")
STANDIN = os.path.join(CASES, "modulator_standin.sp")
PERIOD = 3.90625e-6
VDD = 0.6


# DECK PARAMETERS

def test_parameters_of_the_bench():
    assert modulator_bench.bench_parameters() == {"dc": 0.25, "settle": 8, "count": 256, "cm1_start": 0.017,
                                                  "cm2_start": 0.021, "v1_start": 0.005, "v2_start": 0.004}


@pytest.mark.parametrize("old, new", [
    (".param dc = 0.25", ".param dc = {0.5/2}"),
    (".param settle = 8 count = 256", ".param settle = 8"),
    (".param settle = 8 count = 256", ".param settle = 8 count = 25.6"),
    ("v2_start = 0.004", "v2_start = 0.004 dc = 0.3"),
])
def test_missing_garbled_or_repeated_parameter_fails(tmp_path, old, new):
    text = open(modulator_bench.BENCH).read()
    assert text.count(old) == 1
    path = tmp_path / "modulator.sp"
    path.write_text(text.replace(old, new))
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.bench_parameters(str(path))


def test_missing_bench_fails(tmp_path):
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.bench_parameters(str(tmp_path / "none.sp"))


# WRAPPER DECK

def test_wrapper_includes_the_bench_after_the_corner():
    lines = modulator_bench.wrapper_deck("h.spice", "n.spice").splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [".include h.spice", ".include n.spice", f".include {modulator_bench.BENCH}"]
    assert not any(line.startswith(".param") for line in lines)
    assert lines[-1] == ".end"


def test_wrapper_overrides_after_the_include():
    lines = modulator_bench.wrapper_deck("h.spice", "n.spice", dc=-0.15, count=16).splitlines()
    include = lines.index(f".include {modulator_bench.BENCH}")
    assert lines.index(".param dc = -0.15") > include
    assert lines.index(".param count = 16") > include


def test_bench_is_the_deck_itself():
    # The bench's first line is a comment, so that it reads the same as a title and as an included card.
    with open(modulator_bench.BENCH) as handle:
        assert handle.readline().startswith("* ")


def run_standin(tmp_path, dc=None, count=None):
    text = modulator_bench.wrapper_deck(os.path.join(CASES, "modulator_header.spice"),
                                        os.path.join(CASES, "modulator_cells.spice"), dc, count, bench=STANDIN)
    return modulator_bench.run_transistors(str(tmp_path), text)


def test_standin_takes_the_later_parameters(tmp_path):
    log = run_standin(tmp_path, dc=-0.15, count=6)
    figures = modulator_bench.read_log(log, -0.15)
    assert figures["input_fs"] == pytest.approx(-0.15)
    assert figures["power_uw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["cm1_mv"] == pytest.approx(1e3 * 0.6 * (0.5 - 0.075), rel=1e-6)
    assert figures["cm2_mv"] == pytest.approx(1e3 * 0.6 * (0.5 + 0.075), rel=1e-6)
    assert f"to=  {10e-6 + 8 * PERIOD:e}" in open(log).read()


def test_standin_with_its_own_parameters(tmp_path):
    log = run_standin(tmp_path)
    figures = modulator_bench.read_log(log, 0.25)
    assert figures["input_fs"] == pytest.approx(0.25)
    assert figures["cm_split_mv"] == pytest.approx(1e3 * 0.6 * 0.25, rel=1e-6)
    assert f"to=  {10e-6 + 6 * PERIOD:e}" in open(log).read()
    with pytest.raises(modulator_bench.BenchError, match="not 0.25"):
        modulator_bench.read_log(run_standin(tmp_path, dc=-0.25), 0.25)


def test_standin_with_a_broken_bench_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(open(STANDIN).read().replace("rload vdd 0 600k", "xload vdd 0 nosuchcell"))
    text = modulator_bench.wrapper_deck(os.path.join(CASES, "modulator_header.spice"),
                                        os.path.join(CASES, "modulator_cells.spice"), bench=str(broken))
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.read_log(modulator_bench.run_transistors(str(tmp_path), text), 0.25)


# LOG

def test_log_figures_are_read():
    figures = modulator_bench.read_log(LOG, 0.25)
    assert figures["power_uw"] == pytest.approx(0.23395606)
    assert figures["power_vcm_uw"] == pytest.approx(-6.052452e-4)
    assert figures["cm_split_mv"] == pytest.approx(-3.24892)
    assert figures["v1_rms_mv"] == pytest.approx(21.3388)
    assert sorted(figures) == sorted(modulator_bench.PRINTED + ("input_fs", "solver_retries"))
    assert figures["solver_retries"] == 0


STOP = "doAnalyses: TRAN:  Timestep too small; time = 5e-05, timestep = 1e-20: trouble with node \"refp\"\n"
RETRY = "solver_retry: stopped at 5e-05 s, run again with trtol 7\n"


def test_stop_run_again_by_the_deck_is_counted(tmp_path):
    text = open(LOG).read().replace("No. of Data Rows : 7214\n", STOP + RETRY + "No. of Data Rows : 7214\n")
    path = tmp_path / "modulator.log"
    path.write_text(text)
    assert modulator_bench.read_log(str(path), 0.25)["solver_retries"] == 1


def test_second_stop_after_the_retry_fails(tmp_path):
    text = open(LOG).read().replace("No. of Data Rows : 7214\n", STOP + RETRY + STOP + "No. of Data Rows : 7214\n")
    path = tmp_path / "modulator.log"
    path.write_text(text)
    with pytest.raises(modulator_bench.BenchError, match="Timestep too small"):
        modulator_bench.read_log(str(path), 0.25)


@pytest.mark.parametrize("old, new", [
    ("cm2_mv = 2.2018430000e+01\n", ""),
    ("cm2_v               =  2.201843e-02 from=  4.125000e-05 to=  7.250000e-05\n", ""),
    ("v1_rms_mv = 2.1338800000e+01", "v1_rms_mv = nan"),
    ("power_uw = 2.3395606000e-01", "power_uw = 2.33956O6000e-01"),
    ("power_uw = 2.3395606000e-01", "power_uw = 2.3395606000e-01 uW"),
    ("cm1_mv = 1.8769510000e+01\n", "cm1_mv = 1.8769510000e+01\ncm1_mv = 1.9e+01\n"),
    ("No. of Data Rows : 7214\n", "doAnalyses: TRAN:  Timestep too small; trouble with node refp\n"),
    ("No. of Data Rows : 7214\n", "Error: measure  cm1_v  tran : failed\n"),
])
def test_missing_garbled_or_stopped_log_fails(tmp_path, old, new):
    text = open(LOG).read()
    assert text.count(old) == 1
    path = tmp_path / "modulator.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.read_log(str(path), 0.25)


def test_log_with_the_input_of_the_other_sign_fails():
    with pytest.raises(modulator_bench.BenchError, match="not -0.25"):
        modulator_bench.read_log(LOG, -0.25)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.read_log(str(tmp_path / "none.log"), 0.25)
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.read_log(str(tmp_path / "empty.log"), 0.25)


# TRANSISTOR FIGURES

def write_run(folder, bits, v1_mv):
    """Waves and states as the deck writes them: a decided bit and a settled v1 through each phase 1."""
    step = PERIOD / 100
    with open(os.path.join(folder, "modulator_waves.txt"), "w") as waves, \
            open(os.path.join(folder, "modulator_states.txt"), "w") as states:
        for cycle, (bit, v1) in enumerate(zip(bits, v1_mv)):
            for index in range(100):
                time = 10e-6 + (cycle + index / 100) * PERIOD
                clk = VDD if index < 50 else 0.0
                waves.write(f" {time:.10e} {clk:e} {time:.10e} {bit * VDD:e} {time:.10e} {VDD:e}\n")
                v1p, v1n = 0.17 + 0.5e-3 * v1, 0.17 - 0.5e-3 * v1
                states.write(f" {time:.10e} {v1p:e} {time:.10e} {v1n:e} {time:.10e} 0.17 {time:.10e} 0.17 "
                             f"{time:.10e} 0.15\n")


def test_transistor_figures_known_answer(tmp_path):
    # Two settling cycles far off, then three ones in four with v1 at 1 and 3 mV in turn.
    bits = [0, 0] + [1, 1, 0, 1] * 4
    v1_mv = [50.0, -50.0] + [1.0, 3.0] * 8
    write_run(str(tmp_path), bits + [0], v1_mv + [0.0])
    density, ripple = modulator_bench.transistor_figures(str(tmp_path), VDD, 2, 16)
    assert density == pytest.approx(0.75)
    assert ripple == pytest.approx(1e-3, rel=1e-6)


def test_transistor_figures_need_every_cycle(tmp_path):
    write_run(str(tmp_path), [1, 0] * 5, [1.0, 3.0] * 5)
    with pytest.raises(modulator_bench.density.DataError):
        modulator_bench.transistor_figures(str(tmp_path), VDD, 2, 16)


def test_ripple_is_rms_about_the_mean():
    assert modulator_bench.ripple_rms([5.0 + value for value in (1, -1, 1, -1)]) == pytest.approx(1.0)
    assert modulator_bench.ripple_rms([0.0, 2.0, 4.0]) == pytest.approx((8.0 / 3.0) ** 0.5)
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.ripple_rms([1.0])


# STATES

def write_states(path, rows):
    with open(path, "w") as handle:
        for time, v1p, v1n in rows:
            handle.write(f" {time:e} {v1p:e} {time:e} {v1n:e} {time:e} 0.15 {time:e} 0.15 {time:e} 0.15\n")


def test_states_are_read(tmp_path):
    path = tmp_path / "states.txt"
    write_states(path, [(0.0, 0.16, 0.14), (1e-6, 0.17, 0.13)])
    times, v1p, v1n = modulator_bench.read_states(str(path))
    assert times == [0.0, 1e-6] and v1p == [0.16, 0.17] and v1n == [0.14, 0.13]


def test_repeated_time_stamp_in_states_keeps_the_later_point(tmp_path):
    path = tmp_path / "states.txt"
    write_states(path, [(0.0, 0.16, 0.14), (1e-6, 0.17, 0.13), (1e-6, 0.18, 0.12), (2e-6, 0.19, 0.11)])
    times, v1p, v1n = modulator_bench.read_states(str(path))
    assert times == [0.0, 1e-6, 2e-6] and v1p == [0.16, 0.18, 0.19] and v1n == [0.14, 0.12, 0.11]


def test_missing_or_garbled_states_fail(tmp_path):
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.read_states(str(tmp_path / "none.txt"))
    short = tmp_path / "short.txt"
    short.write_text(" 0 0.1 0 0.1\n")
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.read_states(str(short))
    garbled = tmp_path / "garbled.txt"
    write_states(garbled, [(0.0, 0.16, 0.14), (1e-6, 0.17, 0.13)])
    garbled.write_text(garbled.read_text().replace("1.700000e-01", "nan?"))
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.read_states(str(garbled))
    backwards = tmp_path / "backwards.txt"
    write_states(backwards, [(1e-6, 0.16, 0.14), (0.0, 0.17, 0.13)])
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.read_states(str(backwards))


# AGREEMENT

@pytest.mark.parametrize("model, transistors", [(0.43, 0.42), (0.42, 0.43)])
def test_density_error_in_either_order(model, transistors):
    density_error, _ = modulator_bench.agreement(model, 0.02, transistors, 0.02)
    assert density_error == pytest.approx(0.01)


@pytest.mark.parametrize("model", [0.022, 0.018])
def test_ripple_error_is_percent_of_the_transistors(model):
    _, ripple_error = modulator_bench.agreement(0.4, model, 0.4, 0.02)
    assert ripple_error == pytest.approx(10.0)


def test_transistors_without_ripple_fail():
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.agreement(0.4, 0.02, 0.4, 0.0)


# COMMAND

def test_command_without_a_corner_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "modulator_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=str(tmp_path))
    assert result.returncode != 0 and "unset" in result.stderr
