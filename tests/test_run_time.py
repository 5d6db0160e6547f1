import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "run_time.py")
LOG = os.path.join(HERE, "cases", "run_time_log.txt")


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.strip().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_known_log():
    values = figures(run(LOG, "--cycles", "24"))
    assert values["cpu_s_per_cycle"] == pytest.approx(266.838 / 24, rel=1e-3)
    assert values["iterations_per_cycle"] == pytest.approx(68451 / 24, rel=1e-3)


def test_divides_by_the_cycles_given():
    assert figures(run(LOG, "--cycles", "12"))["cpu_s_per_cycle"] == pytest.approx(266.838 / 12, rel=1e-3)


def test_reads_the_transient_not_the_total_or_load_time(tmp_path):
    path = tmp_path / "run.log"
    with open(LOG) as source:
        text = source.read()
    path.write_text(text.replace("Transient analysis time = 266.838", "Transient analysis time = 100.0"))
    assert figures(run(path, "--cycles", "10"))["cpu_s_per_cycle"] == pytest.approx(10.0, rel=1e-6)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.log", "--cycles", "24")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_stopped_run_fails():
    result = run(os.path.join(HERE, "cases", "run_time_stopped.txt"), "--cycles", "24")
    assert result.returncode != 0 and "no 'Transient analysis time' line" in result.stderr


def test_garbled_time_fails():
    result = run(os.path.join(HERE, "cases", "run_time_garbled.txt"), "--cycles", "24")
    assert result.returncode != 0 and "not a number" in result.stderr


def test_two_transients_fail(tmp_path):
    path = tmp_path / "run.log"
    with open(LOG) as source:
        text = source.read()
    path.write_text(text + text)
    result = run(path, "--cycles", "24")
    assert result.returncode != 0 and "one transient expected" in result.stderr


def test_zero_time_fails(tmp_path):
    path = tmp_path / "run.log"
    with open(LOG) as source:
        text = source.read()
    path.write_text(text.replace("Transient analysis time = 266.838", "Transient analysis time = 0"))
    result = run(path, "--cycles", "24")
    assert result.returncode != 0


def test_cycles_needed():
    assert run(LOG).returncode != 0
    assert run(LOG, "--cycles", "0").returncode != 0
