import math
import os
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import droop  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "droop.py")
POINTS = 65536
BIN = 64                     # 250 Hz at 256 kHz
RATIO = 256
SIX_DB = 20.0 * math.log10(2.0)
SINC3_DB = -60.0 * math.log10(math.sin(math.pi * BIN * RATIO / POINTS)
                              / (RATIO * math.sin(math.pi * BIN / POINTS)))


def modulate(density):
    """First-order delta-sigma bits whose local mean follows density."""
    bits, error = [], 0.0
    for value in density:
        bit = 1 if value + error >= 0.5 else 0
        error += value - bit
        bits.append(bit)
    return numpy.array(bits)


def tone_bits(amplitude=0.25):
    return modulate(0.5 + amplitude * numpy.sin(2.0 * numpy.pi * BIN * numpy.arange(POINTS) / POINTS + 0.3))


def dc_bits(density=0.625, points=8192):
    return modulate(numpy.full(points, density))


def sinc3_words(bits):
    """Words of complete 766-bit windows, one every RATIO bits."""
    kernel = numpy.convolve(numpy.convolve(numpy.ones(RATIO), numpy.ones(RATIO)), numpy.ones(RATIO))
    sums = numpy.convolve(bits, kernel)[len(kernel) - 1:len(bits)]
    return numpy.rint(sums[::RATIO]).astype(int)


def scaled(words, factor):
    """Words with their swing about the mean scaled by factor."""
    mean = words.mean()
    return numpy.rint(mean + factor * (words - mean)).astype(int)


def write(path, values):
    with open(path, "w") as handle:
        handle.write("".join(f"{value}\n" for value in values))
    return str(path)


def command(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def run(tmp_path, tone=None, tone_words=None, dc=None, dc_words=None, *extra):
    tone = tone_bits() if tone is None else tone
    dc = dc_bits() if dc is None else dc
    tone_words = sinc3_words(tone) if tone_words is None else tone_words
    dc_words = sinc3_words(dc) if dc_words is None else dc_words
    paths = [write(tmp_path / name, values) for name, values in
             (("tone.txt", tone), ("tone_words.txt", tone_words), ("dc.txt", dc), ("dc_words.txt", dc_words))]
    return command("--tone", paths[0], paths[1], "--dc", paths[2], paths[3], *extra)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "droop_db"
    return float(value)


# KNOWN ANSWERS

def test_sinc3_droop_at_250_hz(tmp_path):
    assert SINC3_DB == pytest.approx(2.736, abs=1e-3)
    assert figure(run(tmp_path)) == pytest.approx(SINC3_DB, abs=0.01)


def test_tone_twice_as_large_in_the_words_reads_six_db_less(tmp_path):
    words = scaled(sinc3_words(tone_bits()), 2.0)
    assert figure(run(tmp_path, tone_words=words)) == pytest.approx(SINC3_DB - SIX_DB, abs=0.01)


def test_dc_twice_as_large_in_the_words_reads_six_db_more(tmp_path):
    words = 2 * sinc3_words(dc_bits())
    assert figure(run(tmp_path, dc_words=words)) == pytest.approx(SINC3_DB + SIX_DB, abs=0.01)


def test_tone_amplitude_of_the_input_cancels(tmp_path):
    assert figure(run(tmp_path, tone=tone_bits(0.125))) == pytest.approx(SINC3_DB, abs=0.02)


def test_a_tone_that_gains_reads_negative(tmp_path):
    words = scaled(sinc3_words(tone_bits()), 10.0 ** (2.0 * SINC3_DB / 20.0))
    assert figure(run(tmp_path, tone_words=words)) == pytest.approx(-SINC3_DB, abs=0.01)


def test_fit_of_a_known_sine():
    samples = [3.0 + 2.0 * math.cos(2.0 * math.pi * 0.25 * index + 1.0) for index in range(64)]
    assert droop.tone_fit(samples, 0.25) == pytest.approx((3.0, 2.0), abs=1e-9)
    samples = [3.0 - 4.0 * math.sin(2.0 * math.pi * 0.1 * index) for index in range(64)]
    assert droop.tone_fit(samples, 0.1) == pytest.approx((3.0, 4.0), abs=1e-9)


# BAD INPUTS

@pytest.mark.parametrize("cycles", [0.0, 0.5, 1.0])
def test_fit_where_the_sine_vanishes_fails(cycles):
    with pytest.raises(droop.DataError, match="singular"):
        droop.tone_fit([1.0, 2.0, 3.0, 4.0, 5.0, 6.0], cycles)


def test_missing_file_fails(tmp_path):
    paths = [write(tmp_path / "tone.txt", tone_bits()), str(tmp_path / "absent.txt")]
    result = command("--tone", *paths, "--dc", *paths)
    assert result.returncode != 0 and "absent.txt: no such file" in result.stderr


def test_garbled_words_fail(tmp_path):
    tone = tone_bits()
    paths = [write(tmp_path / "tone.txt", tone), os.path.join(HERE, "cases", "droop_words_garbled.txt")]
    result = command("--tone", *paths, "--dc", *paths)
    assert result.returncode != 0 and "droop_words_garbled.txt:4: not a word" in result.stderr


def test_garbled_bits_fail(tmp_path):
    paths = [os.path.join(HERE, "cases", "droop_bits_garbled.txt"), write(tmp_path / "w.txt", [8388608] * 8)]
    result = command("--tone", *paths, "--dc", *paths)
    assert result.returncode != 0 and "droop_bits_garbled.txt:6: not a bit" in result.stderr


def test_word_past_the_register_fails(tmp_path):
    words = sinc3_words(tone_bits())
    words[5] = 2 ** 25
    result = run(tmp_path, tone_words=words)
    assert result.returncode != 0 and "tone_words.txt:6: not a word" in result.stderr


def test_empty_file_fails(tmp_path):
    result = run(tmp_path, dc_words=[])
    assert result.returncode != 0 and "dc_words.txt: empty" in result.stderr


def test_bits_without_the_tone_fail(tmp_path):
    result = run(tmp_path, tone=dc_bits(0.5, POINTS))
    assert result.returncode != 0 and "no tone in the bits" in result.stderr


def test_words_without_the_tone_fail(tmp_path):
    result = run(tmp_path, tone_words=[8388608] * 252)
    assert result.returncode != 0 and "no tone in the words" in result.stderr


def test_dc_bits_without_ones_fail(tmp_path):
    result = run(tmp_path, dc=numpy.zeros(8192, dtype=int))
    assert result.returncode != 0 and "no ones" in result.stderr


def test_dc_words_of_zero_fail(tmp_path):
    result = run(tmp_path, dc_words=[0] * 28)
    assert result.returncode != 0 and "DC words are all zero" in result.stderr
