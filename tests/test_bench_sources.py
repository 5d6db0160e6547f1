import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import sources  # noqa: E402


def test_decks_hold_the_generated_sources():
    assert sources.check() == []


def test_integrator_bit_pattern():
    bits = [sources.integrator_bit(cycle) for cycle in range(16)]
    assert bits == [1] * 6 + [0] * 6 + [1, 0, 1, 0]


def test_gate_opens_with_ph1e():
    text = sources.integrator_gate("dacnn", 1, "0", "{2*vdd}", cycles=1)
    assert "840.00n 0 845.00n {2*vdd} 1953.12n {2*vdd}" in text
    assert text.endswith("+ 1958.12n 0 )")


def test_pmos_gate_is_active_low():
    text = sources.integrator_gate("dacpp", 1, "{2*vdd}", "0", cycles=1)
    assert "840.00n {2*vdd} 845.00n 0 1953.12n 0" in text


def test_clock_follows_the_ramp():
    assert "1953.1250n {vdd*0.195312}" in sources.doubler_clock_ramp()


def test_altered_deck_is_caught(tmp_path, monkeypatch):
    for deck in ("integrator.sp", "integrator1.sp", "doubler.sp", "gate_stress.sp"):
        with open(os.path.join(HERE, "..", "bench", deck)) as handle:
            text = handle.read()
        (tmp_path / deck).write_text(text.replace("845.00n", "846.00n").replace("12023.7500n", "12024.7500n")
                                      .replace("58598.7500n", "58599.7500n"))
    monkeypatch.setattr(sources, "HERE", str(tmp_path))
    assert len(sources.check()) >= 4
