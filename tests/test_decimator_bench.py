import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import decimator_bench  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "decimator_bench.py")
OUTPUT = "words_compared = 249\nfailures = 0\nunknown_outputs = 0\n"
FIRST = "first word after reset: cycle 31029, data 12141311, reference 12141311\n"


def run(*arguments, environment=None):
    environment = dict(os.environ if environment is None else environment)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env=environment)


# TESTBENCH OUTPUT

def test_figures_and_first_word():
    diagnostic = "failure: cycle 1028, data 1, reference 2\n"
    figures, first = decimator_bench.parse_bench("reset", FIRST + diagnostic + OUTPUT)
    assert figures == {"words_compared": 249, "failures": 0, "unknown_outputs": 0}
    assert first == (31029, "12141311", "12141311")


def test_unknown_first_word_is_read():
    figures, first = decimator_bench.parse_bench("reset", FIRST.replace("data 12141311", "data x") + OUTPUT)
    assert first == (31029, "x", "12141311")


@pytest.mark.parametrize("line", ["$finish called at 10 (1ps)", "", "failures = 1.5", "density = 0.5"])
def test_unparsed_line_fails(line):
    with pytest.raises(decimator_bench.BenchError, match="unparsed line"):
        decimator_bench.parse_bench("tone", OUTPUT + line + "\n")


def test_missing_figure_fails():
    with pytest.raises(decimator_bench.BenchError, match="no unknown_outputs"):
        decimator_bench.parse_bench("tone", OUTPUT.replace("unknown_outputs = 0\n", ""))


def test_figure_printed_twice_fails():
    with pytest.raises(decimator_bench.BenchError, match="twice"):
        decimator_bench.parse_bench("tone", OUTPUT + "failures = 3\n")


def test_no_words_compared_fails():
    with pytest.raises(decimator_bench.BenchError, match="no words compared"):
        decimator_bench.parse_bench("tone", OUTPUT.replace("= 249", "= 0"))


# COMMAND

def test_run_folder_needed():
    result = run()
    assert result.returncode == 2 and "run folder" in result.stderr


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = run(str(tmp_path / "run"), environment=environment)
    assert result.returncode == 1 and "iverilog not found" in result.stderr


def test_missing_rtl_fails(tmp_path):
    result = run(str(tmp_path / "run"), "--rtl", str(tmp_path / "absent.sv"))
    assert result.returncode == 1 and "absent.sv: no such file" in result.stderr


def test_compile_error_fails(tmp_path):
    rtl = tmp_path / "broken.sv"
    rtl.write_text("module decimator (input logic clk;\nendmodule\n")
    result = run(str(tmp_path / "run"), "--rtl", str(rtl))
    assert result.returncode == 1 and "iverilog exited" in result.stderr


def test_missing_first_word_is_read():
    text = "first word after reset: cycle 31029, data missing, reference 12141311\n" + OUTPUT
    assert decimator_bench.parse_bench("reset", text)[1] == (31029, "missing", "12141311")
