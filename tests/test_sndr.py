import math
import os
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import sndr  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "sndr.py")
POINTS = 65536
TONE = 23
EDGE = 64                    # 250 Hz at 256 kHz
AMPLITUDE = 0.5
SIX_DB = 20.0 * math.log10(2.0)


def sine(cycles, points=POINTS, amplitude=AMPLITUDE):
    return amplitude * numpy.sin(2.0 * numpy.pi * cycles * numpy.arange(points) / points + 0.3)


def comb(amplitude, bins, points=POINTS):
    """Tones three bins apart, so that their Hann lobes neither overlap nor add."""
    return sum(sine(k, points, amplitude) for k in bins)


def bitstream(target, seed, hold=1):
    """Bits with mean target, drawn independently for each block of hold samples."""
    generator = numpy.random.default_rng(seed)
    blocks = len(target) // hold
    draws = generator.random(blocks) < (1.0 + target[::hold]) / 2.0
    return numpy.repeat(draws, hold).astype(int)


def write_bits(path, bits):
    with open(path, "w") as handle:
        handle.write("".join(f"{bit}\n" for bit in bits))


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "sndr_db"
    return float(value)


def white_noise_sndr(amplitude, points, edge):
    """Expected SNDR of bits drawn independently with mean amplitude * sine."""
    variance = 1.0 - amplitude ** 2 / 2.0
    noise_bins = edge - sndr.DC_BINS + 1 - 3
    return 10.0 * math.log10((amplitude ** 2 / 2.0) / (variance * 2.0 * noise_bins / points))


# KNOWN ANSWERS

FLOOR_BINS = list(range(6, 19, 3)) + list(range(27, 61, 3))


def test_known_floor():
    floor = 1e-3
    value = sndr.sndr_db(sine(TONE) + comb(floor, FLOOR_BINS), TONE, EDGE)
    expected = 20.0 * math.log10(AMPLITUDE / floor) - 10.0 * math.log10(len(FLOOR_BINS))
    assert value == pytest.approx(expected, abs=0.01)


def test_floor_twice_as_large_costs_six_db():
    quiet = sndr.sndr_db(sine(TONE) + comb(1e-3, FLOOR_BINS), TONE, EDGE)
    loud = sndr.sndr_db(sine(TONE) + comb(2e-3, FLOOR_BINS), TONE, EDGE)
    assert quiet - loud == pytest.approx(SIX_DB, abs=0.01)


def test_white_noise_twice_as_large_costs_six_db():
    noise = numpy.random.default_rng(11).standard_normal(POINTS)
    quiet = sndr.sndr_db(sine(TONE) + 1e-3 * noise, TONE, EDGE)
    loud = sndr.sndr_db(sine(TONE) + 2e-3 * noise, TONE, EDGE)
    assert quiet - loud == pytest.approx(SIX_DB, abs=0.05)


def test_band_edge_and_dc_bins():
    floor = sine(TONE) + comb(1e-4, FLOOR_BINS)
    base = sndr.sndr_db(floor, TONE, EDGE)
    assert sndr.sndr_db(floor + 0.2, TONE, EDGE) == pytest.approx(base, abs=0.01)
    assert sndr.sndr_db(floor - 0.2, TONE, EDGE) == pytest.approx(base, abs=0.01)
    assert sndr.sndr_db(floor + sine(67, amplitude=0.01), TONE, EDGE) == pytest.approx(base, abs=0.01)
    inside = sndr.sndr_db(floor + sine(63, amplitude=0.01), TONE, EDGE)
    assert inside == pytest.approx(20.0 * math.log10(AMPLITUDE / 0.01), abs=0.1)


def test_tone_at_bin_2_counts():
    # Bins 2 and 3 of its three Hann bins are counted, 1 + 1/4 of the tone's 1.5.
    floor = sine(TONE) + comb(1e-4, FLOOR_BINS)
    low = sndr.sndr_db(floor + sine(2, amplitude=0.01), TONE, EDGE)
    assert low == pytest.approx(20.0 * math.log10(AMPLITUDE / 0.01) + 10.0 * math.log10(1.5 / 1.25), abs=0.02)


def test_bitstream_known_floor(tmp_path):
    write_bits(tmp_path / "bits.txt", bitstream(sine(TONE), seed=3))
    expected = white_noise_sndr(AMPLITUDE, POINTS, 2048)
    assert figure(run(tmp_path / "bits.txt", "--band", "8000")) == pytest.approx(expected, abs=0.5)


def test_bitstream_noise_twice_as_large_costs_six_db(tmp_path):
    # Holding each draw for 4 samples raises the noise density near DC 4 times (droop under
    # 0.02 dB up to 4 kHz), with the same tone and the same total noise.
    points = 4 * POINTS
    write_bits(tmp_path / "white.txt", bitstream(sine(TONE, points), seed=5))
    write_bits(tmp_path / "held.txt", bitstream(sine(TONE, points), seed=6, hold=4))
    options = ("--points", str(points), "--band", "4000")
    white = figure(run(tmp_path / "white.txt", *options))
    held = figure(run(tmp_path / "held.txt", *options))
    assert white == pytest.approx(white_noise_sndr(AMPLITUDE, points, 4096), abs=0.5)
    assert white - held == pytest.approx(SIX_DB, abs=0.5)


def test_default_band_and_bin(tmp_path):
    write_bits(tmp_path / "bits.txt", bitstream(sine(TONE), seed=7))
    expected = white_noise_sndr(AMPLITUDE, POINTS, EDGE)
    assert figure(run(tmp_path / "bits.txt")) == pytest.approx(expected, abs=2.0)


# TONE OFF ITS BIN

@pytest.mark.parametrize("cycles", [23.5, 22.5, 23.2, 22.8])
def test_tone_between_bins_fails(tmp_path, cycles):
    write_bits(tmp_path / "bits.txt", bitstream(sine(cycles), seed=9))
    result = run(tmp_path / "bits.txt")
    assert result.returncode != 0 and ("off its bin" in result.stderr or "largest" in result.stderr)


@pytest.mark.parametrize("cycles", [22, 24, 40])
def test_tone_on_another_bin_fails(tmp_path, cycles):
    write_bits(tmp_path / "bits.txt", bitstream(sine(cycles), seed=9))
    result = run(tmp_path / "bits.txt")
    assert result.returncode != 0 and f"largest in-band bin is {cycles}," in result.stderr


def test_spur_above_the_tone_fails():
    with pytest.raises(sndr.DataError, match="largest"):
        sndr.sndr_db(sine(TONE, amplitude=0.1) + sine(45, amplitude=0.2), TONE, EDGE)


def test_tone_clear_of_dc_and_band():
    with pytest.raises(sndr.DataError):
        sndr.sndr_db(sine(2), 2, EDGE)
    with pytest.raises(sndr.DataError):
        sndr.sndr_db(sine(64), 64, EDGE)
    floor = comb(1e-4, FLOOR_BINS)
    assert sndr.sndr_db(sine(3) + floor, 3, EDGE) == pytest.approx(sndr.sndr_db(sine(TONE) + floor, TONE, EDGE),
                                                                    abs=0.01)


# BAD FILES

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_short_file_fails():
    result = run(os.path.join(HERE, "cases", "sndr_short.txt"))
    assert result.returncode != 0 and "fewer than the 65536 needed" in result.stderr


def test_long_file_fails(tmp_path):
    write_bits(tmp_path / "bits.txt", bitstream(sine(TONE, POINTS + 1), seed=3))
    result = run(tmp_path / "bits.txt")
    assert result.returncode != 0 and "more than the 65536 taken" in result.stderr


def test_garbled_file_fails():
    result = run(os.path.join(HERE, "cases", "sndr_garbled.txt"))
    assert result.returncode != 0 and "sndr_garbled.txt:4: not a bit" in result.stderr


def test_blank_line_fails(tmp_path):
    bits = list(bitstream(sine(TONE), seed=3))
    with open(tmp_path / "bits.txt", "w") as handle:
        handle.write("".join(f"{bit}\n" for bit in bits[:100]) + "\n" + "".join(f"{bit}\n" for bit in bits[100:]))
    result = run(tmp_path / "bits.txt")
    assert result.returncode != 0 and ":101: not a bit" in result.stderr
