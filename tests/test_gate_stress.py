import os
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import gate_stress  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "gate_stress.py")
LISTING = os.path.join(HERE, "cases", "gate_stress_listing.txt")


def write_raw(path, waves, points=5, truncate=0):
    """A binary ngspice raw file of a transient with the given node voltages."""
    names = ["time"] + list(waves)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(waves, 1)]
    columns = [numpy.linspace(0.0, 1e-6, points)] + [numpy.asarray(wave, dtype=float) for wave in waves.values()]
    data = numpy.column_stack(columns).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data[:len(data) - truncate])


def run(raw, listing=LISTING):
    return subprocess.run([sys.executable, SCRIPT, str(raw), str(listing)], capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    name, value = lines[-1].split(" = ")
    assert name == "gate_stress_v"
    return float(value)


# Two switches of the case listing: xa (gate xdut.ga, drain xdut.da, source 0, bulk 0) and
# xb (gate xdut.gb, drain xdut.db, source xdut.sb, bulk vdd).
QUIET = {"xdut.ga": [0, 0, 0, 0, 0], "xdut.da": [0, 0, 0, 0, 0], "xdut.gb": [0, 0, 0, 0, 0],
         "xdut.db": [0, 0, 0, 0, 0], "xdut.sb": [0, 0, 0, 0, 0], "vdd": [0.6] * 5}


def test_known_answer(tmp_path):
    waves = dict(QUIET, **{"xdut.ga": [0, 1.3, 1.3, 0, 0], "xdut.da": [0, 0, -0.1, 0, 0]})
    write_raw(tmp_path / "run.raw", waves)
    assert figure(run(tmp_path / "run.raw")) == pytest.approx(1.4, abs=1e-4)


def test_drain_above_gate_counts(tmp_path):
    # A boosted drain over a gate at 0 V: Vg - Vd is negative, and it is as much stress.
    waves = dict(QUIET, **{"xdut.db": [0, 0, 1.25, 1.25, 0]})
    write_raw(tmp_path / "run.raw", waves)
    assert figure(run(tmp_path / "run.raw")) == pytest.approx(1.25, abs=1e-4)


def test_bulk_is_a_terminal(tmp_path):
    # xb's bulk is vdd at 0.6 V, so a gate at -0.7 V gives 1.3 V even with drain and source at 0.
    waves = dict(QUIET, **{"xdut.gb": [0, -0.7, 0, 0, 0]})
    write_raw(tmp_path / "run.raw", waves)
    assert figure(run(tmp_path / "run.raw")) == pytest.approx(1.3, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.1, 1.2), (1.2, 1.1)])
def test_worst_of_two_in_both_orders(first, second):
    devices = {"n.xa": ("d1", "g1", "0", "0"), "n.xb": ("d2", "g2", "0", "0")}
    voltages = {"0": numpy.zeros(3), "d1": numpy.zeros(3), "d2": numpy.zeros(3),
                "g1": numpy.array([0, first, 0]), "g2": numpy.array([0, second, 0])}
    value, name, terminal = gate_stress.gate_stress(devices, voltages)
    assert value == pytest.approx(1.2)
    assert name == ("n.xb" if second > first else "n.xa")


def test_listing_gives_both_devices():
    devices = gate_stress.read_devices(LISTING)
    assert devices == {"n.xdut.xa.nsg13_lv_nmos": ("xdut.da", "xdut.ga", "0", "0"),
                       "n.xdut.xb.nsg13_lv_pmos": ("xdut.db", "xdut.gb", "xdut.sb", "vdd")}


def test_missing_raw_fails(tmp_path):
    result = run(tmp_path / "absent.raw")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "run.raw", QUIET, truncate=16)
    result = run(tmp_path / "run.raw")
    assert result.returncode != 0
    assert "bytes of data" in result.stderr


def test_node_missing_from_run_fails(tmp_path):
    waves = dict(QUIET)
    del waves["xdut.sb"]
    write_raw(tmp_path / "run.raw", waves)
    result = run(tmp_path / "run.raw")
    assert result.returncode != 0
    assert "xdut.sb" in result.stderr


def test_listing_without_devices_fails(tmp_path):
    write_raw(tmp_path / "run.raw", QUIET)
    (tmp_path / "empty.txt").write_text("* nothing here\n")
    result = run(tmp_path / "run.raw", tmp_path / "empty.txt")
    assert result.returncode != 0
    assert "no MOS device" in result.stderr
