#!/usr/bin/env python3
"""Worst gate-to-terminal voltage of every MOS device over a transient run."""

import argparse
import os
import re
import sys

import numpy

# n.xdut.xmin.nsg13_lv_nmos d g s b xdut.xmin:sg13g2_lv_nmos_psp w=...
DEVICE = re.compile(r"^\s*(?:\d+\s*:\s*)?(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*sg13g2_\w+_[np]mos_psp\b",
                    re.IGNORECASE)


class DataError(Exception):
    pass


def read_devices(path):
    """MOS devices of an ngspice expanded listing, as {name: (drain, gate, source, bulk)}."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    devices = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = DEVICE.match(line)
            if match:
                name = match.group(1).lower()
                devices[name] = tuple(node.lower() for node in match.group(2, 3, 4, 5))
    if not devices:
        raise DataError(f"{path}: no MOS device found")
    return devices


def read_raw(path):
    """Node voltages of a binary ngspice raw file, as {node: samples}, ground included."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DataError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin1").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:")).split(":")[1].split()
        first = header.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise DataError(f"{path}: header incomplete")
    if "complex" in flags:
        raise DataError(f"{path}: complex data, a transient is needed")
    names = []
    for line in header[first:first + count]:
        fields = line.split()
        if len(fields) < 3:
            raise DataError(f"{path}: bad variable line {line!r}")
        names.append((fields[1].lower(), fields[2].lower()))
    if len(names) != count or names[0][1] != "time":
        raise DataError(f"{path}: variable list incomplete or not a transient")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points or points < 2:
        raise DataError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = numpy.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise DataError(f"{path}: data not finite")
    voltages = {"0": numpy.zeros(points)}
    for index, (name, kind) in enumerate(names):
        if kind == "voltage":
            match = re.fullmatch(r"v\((.+)\)", name)
            voltages[match.group(1) if match else name] = values[:, index]
    return voltages


def gate_stress(devices, voltages):
    """Largest |Vg - Vd|, |Vg - Vs| or |Vg - Vb| of any device, with the device and terminal."""
    worst = (-1.0, None, None)
    for name in sorted(devices):
        drain, gate, source, bulk = devices[name]
        for terminal, node in (("drain", drain), ("source", source), ("bulk", bulk)):
            for wanted in (gate, node):
                if wanted not in voltages:
                    raise DataError(f"{name}: node {wanted} not in the run")
            value = float(numpy.max(numpy.abs(voltages[gate] - voltages[node])))
            if value > worst[0]:
                worst = (value, name, terminal)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="binary raw file of the transient, node voltages")
    parser.add_argument("listing", help="ngspice 'listing expand' of the same circuit")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    paths = [path if os.path.isabs(path) else os.path.join(folder, path) for path in (args.raw, args.listing)]
    try:
        devices = read_devices(paths[1])
        value, name, terminal = gate_stress(devices, read_raw(paths[0]))
    except DataError as error:
        print(f"gate_stress: {error}", file=sys.stderr)
        return 1
    print(f"gate_stress: worst is {name}, gate to {terminal}, over {len(devices)} devices")
    print(f"gate_stress_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
