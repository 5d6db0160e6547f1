import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "window_noise.py")
CASES = os.path.join(HERE, "cases")
WHITE = os.path.join(CASES, "window_noise_white.txt")
LOG = os.path.join(CASES, "window_noise_log.txt")


def run(spectrum, log):
    return subprocess.run([sys.executable, SCRIPT, str(spectrum), str(log)], capture_output=True, text=True)


def noise_mv(spectrum, log):
    result = run(spectrum, log)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "noise_mv"
    return float(value)


def scaled_spectrum(tmp_path, factor):
    path = tmp_path / "spectrum.txt"
    rows = []
    with open(WHITE) as source:
        for line in source:
            frequency, density = line.split()
            rows.append(f"{frequency} {float(density) * factor:.10e}\n")
    path.write_text("".join(rows))
    return path


def log_with(tmp_path, line):
    path = tmp_path / "run.log"
    with open(LOG) as source:
        path.write_text(source.read().replace("window_ns = 2.0000000000e+01", line))
    return path


def test_white_density_known_answer():
    # 100 nV/sqrt(Hz) over a 20 ns window: sqrt(1e-14 / (2 * 20e-9)) = 0.5 mV
    assert noise_mv(WHITE, LOG) == pytest.approx(0.5, rel=0.03)


def test_twice_the_density_twice_the_noise(tmp_path):
    assert noise_mv(scaled_spectrum(tmp_path, 2), LOG) == pytest.approx(2 * noise_mv(WHITE, LOG), rel=1e-3)


def test_four_times_the_window_half_the_noise(tmp_path):
    longer = log_with(tmp_path, "window_ns = 8.0000000000e+01")
    assert noise_mv(WHITE, longer) == pytest.approx(noise_mv(WHITE, LOG) / 2, rel=0.03)


def test_missing_files_fail(tmp_path):
    assert run(tmp_path / "absent.txt", LOG).returncode != 0
    assert run(WHITE, tmp_path / "absent.log").returncode != 0


def test_garbled_spectrum_fails():
    result = run(os.path.join(CASES, "window_noise_garbled.txt"), LOG)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_log_without_window_fails(tmp_path):
    result = run(WHITE, log_with(tmp_path, "window = 20"))
    assert result.returncode != 0 and "0 window_ns lines" in result.stderr


def test_negative_window_fails(tmp_path):
    result = run(WHITE, log_with(tmp_path, "window_ns = -2.0000000000e+09"))
    assert result.returncode != 0


def test_spectrum_too_short_for_the_window_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    with open(WHITE) as source:
        path.write_text("".join(source.readlines()[:60]))
    result = run(path, LOG)
    assert result.returncode != 0 and "under 10 over the window" in result.stderr
