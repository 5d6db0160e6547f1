import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import agreement  # noqa: E402


def test_ripple_is_rms_about_the_mean():
    assert agreement.ripple_rms([5.0 + value for value in (1, -1, 1, -1)]) == pytest.approx(1.0)
    assert agreement.ripple_rms([0.0, 2.0, 4.0]) == pytest.approx((8.0 / 3.0) ** 0.5)
    with pytest.raises(agreement.AgreementError):
        agreement.ripple_rms([1.0])


@pytest.mark.parametrize("model, transistors", [(0.43, 0.42), (0.42, 0.43)])
def test_density_error_in_either_order(model, transistors):
    density_error, _ = agreement.agreement(model, 0.02, transistors, 0.02)
    assert density_error == pytest.approx(0.01)


@pytest.mark.parametrize("model", [0.022, 0.018])
def test_ripple_error_is_percent_of_the_transistors(model):
    _, ripple_error = agreement.agreement(0.4, model, 0.4, 0.02)
    assert ripple_error == pytest.approx(10.0)


def test_transistors_without_ripple_fail():
    with pytest.raises(agreement.AgreementError):
        agreement.agreement(0.4, 0.02, 0.4, 0.0)


def write_states(path, rows):
    with open(path, "w") as handle:
        for time, v1p, v1n in rows:
            handle.write(f" {time:e} {v1p:e} {time:e} {v1n:e} {time:e} 0.15 {time:e} 0.15 {time:e} 0.15\n")


def test_states_are_read(tmp_path):
    path = tmp_path / "states.txt"
    write_states(path, [(0.0, 0.16, 0.14), (1e-6, 0.17, 0.13)])
    times, v1p, v1n = agreement.read_states(str(path))
    assert times == [0.0, 1e-6] and v1p == [0.16, 0.17] and v1n == [0.14, 0.13]


def test_missing_or_garbled_states_fail(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.read_states(str(tmp_path / "none.txt"))
    short = tmp_path / "short.txt"
    short.write_text(" 0 0.1 0 0.1\n")
    with pytest.raises(agreement.AgreementError):
        agreement.read_states(str(short))
    garbled = tmp_path / "garbled.txt"
    write_states(garbled, [(0.0, 0.16, 0.14), (1e-6, 0.17, 0.13)])
    garbled.write_text(garbled.read_text().replace("1.700000e-01", "nan?"))
    with pytest.raises(agreement.AgreementError):
        agreement.read_states(str(garbled))
    backwards = tmp_path / "backwards.txt"
    write_states(backwards, [(1e-6, 0.16, 0.14), (0.0, 0.17, 0.13)])
    with pytest.raises(agreement.AgreementError):
        agreement.read_states(str(backwards))


def test_transistor_deck_takes_the_input_start_and_length():
    text = agreement.transistor_deck("h.spice", "n.spice", 8, 256)
    assert f".param dc = {agreement.DC!r}" in text
    assert ".param cm1_start = 0.017 cm2_start = 0.021 v1_start = 0 v2_start = 0" in text
    assert "tran 10n 1041.2500u 0 50n uic" in text
    assert "from=41.2500u to=1041.2500u" in text and "1041.25u" not in text.replace("1041.2500u", "")
    short = agreement.transistor_deck("h.spice", "n.spice", 8, 16)
    assert "tran 10n 103.7500u 0 50n uic" in short


def test_transistor_deck_fails_when_the_bench_changed(tmp_path, monkeypatch):
    bench = tmp_path / "modulator.sp"
    bench.write_text(open(agreement.MODULATOR_BENCH).read().replace(".param dc = 0.25", ".param dc = 0.3"))
    monkeypatch.setattr(agreement, "MODULATOR_BENCH", str(bench))
    with pytest.raises(agreement.characterise.CharacteriseError):
        agreement.transistor_deck("h.spice", "n.spice", 8, 256)
