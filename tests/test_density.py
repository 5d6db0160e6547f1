import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import density  # noqa: E402

PERIOD = 3.90625e-6
VDD = 0.6
SCRIPT = os.path.join(HERE, "..", "scripts", "density.py")


def write_waves(path, bits, valid_from_rise=False, q_level=None):
    """Piecewise-linear clk, q and valid as the modulator deck writes them."""
    rows = []
    step = PERIOD / 200
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD
        for index in range(200):
            time = start + index * step
            phase = index / 200
            clk = VDD if phase < 0.5 else 0.0
            previous = bits[cycle - 1] if cycle else 0
            decided = phase >= 0.2
            level = (bit if decided else previous) * VDD
            if q_level is not None and cycle == len(bits) // 2 and decided:
                level = q_level
            if valid_from_rise:
                valid = VDD if phase < 0.6 else 0.0
            else:
                valid = VDD if 0.2 <= phase < 0.6 else 0.0
            rows.append((time, clk, level, valid))
    with open(path, "w") as handle:
        for time, clk, level, valid in rows:
            handle.write(f" {time:.10e} {clk:.6e} {time:.10e} {level:.6e} {time:.10e} {valid:.6e}\n")


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", str(VDD), *extra],
                          capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "density"
    return float(value)


def test_known_stream(tmp_path):
    pattern = [1, 1, 0, 1, 0, 1, 1, 0]
    write_waves(tmp_path / "w.txt", pattern * 10)
    assert figure(run(tmp_path / "w.txt", "--settle", "8", "--count", "64")) == pytest.approx(0.625, abs=1e-9)


def test_quarter_density_is_not_halved_or_doubled(tmp_path):
    write_waves(tmp_path / "w.txt", [1, 0, 0, 0] * 20)
    assert figure(run(tmp_path / "w.txt", "--settle", "4", "--count", "64")) == pytest.approx(0.25, abs=1e-9)


def test_polarity(tmp_path):
    write_waves(tmp_path / "w.txt", [1, 1, 1, 0] * 20)
    assert figure(run(tmp_path / "w.txt", "--settle", "4", "--count", "64")) == pytest.approx(0.75, abs=1e-9)


def test_settling_cycles_are_left_out(tmp_path):
    write_waves(tmp_path / "w.txt", [1] * 16 + [0] * 64)
    assert figure(run(tmp_path / "w.txt", "--settle", "16", "--count", "64")) == pytest.approx(0.0, abs=1e-9)
    write_waves(tmp_path / "v.txt", [0] * 16 + [1] * 64)
    assert figure(run(tmp_path / "v.txt", "--settle", "16", "--count", "64")) == pytest.approx(1.0, abs=1e-9)


def test_sampled_before_the_falling_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    clk = [VDD, VDD, 0.0, 0.0, VDD]
    q = [0.0, VDD, VDD, 0.0, 0.0]
    valid = [VDD] * 5
    assert density.sample_bits(times, clk, q, valid, VDD, 0.1) == [(1.4, 1)]


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_garbled_file_fails():
    result = run(os.path.join(HERE, "cases", "density_garbled.txt"))
    assert result.returncode != 0 and "not a number" in result.stderr


def test_truncated_columns_fail():
    result = run(os.path.join(HERE, "cases", "density_short_row.txt"))
    assert result.returncode != 0 and "columns" in result.stderr


def test_too_few_cycles_fail(tmp_path):
    write_waves(tmp_path / "w.txt", [1, 0] * 10)
    result = run(tmp_path / "w.txt")
    assert result.returncode != 0 and "needed" in result.stderr


def test_missing_decision_fails(tmp_path):
    write_waves(tmp_path / "w.txt", [1, 0] * 200, valid_from_rise=False)
    assert run(tmp_path / "w.txt").returncode == 0
    path = tmp_path / "dead.txt"
    with open(tmp_path / "w.txt") as source, open(path, "w") as target:
        for line in source:
            fields = line.split()
            fields[5] = "0.0"
            target.write(" ".join(fields) + "\n")
    result = run(path)
    assert result.returncode != 0 and "no valid decision" in result.stderr


def test_undecided_level_fails(tmp_path):
    write_waves(tmp_path / "w.txt", [1, 0] * 200, q_level=0.3)
    result = run(tmp_path / "w.txt")
    assert result.returncode != 0 and "no valid decision" in result.stderr


def test_missing_decision_while_settling_is_allowed():
    samples = [(0.0, None)] + [(float(index), index % 2) for index in range(1, 9)]
    assert density.density(samples, 1, 8) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(density.DataError):
        density.density(samples, 0, 8)


def test_supply_needed(tmp_path):
    write_waves(tmp_path / "w.txt", [1, 0] * 200)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "w.txt")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 2


def test_repeated_time_stamp_keeps_the_later_point(tmp_path):
    path = tmp_path / "repeat.txt"
    rows = [(0.0, 0.0, 0.0, 0.0), (1e-9, 0.6, 0.1, 0.0), (1e-9, 0.6, 0.5, 0.0), (2e-9, 0.6, 0.6, 0.6)]
    path.write_text("".join(f" {t:.10e} {c:.6e} {t:.10e} {q:.6e} {t:.10e} {v:.6e}\n" for t, c, q, v in rows))
    times, clk, q, valid = density.read_waves(str(path))
    assert times == [0.0, 1e-9, 2e-9]
    assert q == [0.0, 0.5, 0.6]


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "back.txt"
    rows = [(0.0, 0.0, 0.0, 0.0), (2e-9, 0.6, 0.1, 0.0), (1e-9, 0.6, 0.5, 0.0)]
    path.write_text("".join(f" {t:.10e} {c:.6e} {t:.10e} {q:.6e} {t:.10e} {v:.6e}\n" for t, c, q, v in rows))
    with pytest.raises(density.DataError):
        density.read_waves(str(path))
