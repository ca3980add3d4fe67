"""Terminal-pair voltages of every MOS device, read from the accepted time points of a transient."""

import re
from pathlib import Path

import numpy

SOA_LIMIT_V = 1.6
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))

# One MOS instance of the expanded listing: 'n.xcore.xcdacp.xmi7.nsg13_lv_nmos d g s b model ...'
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+\.nsg13_lv_[np]mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)


class RawError(Exception):
    """A waveform or listing that cannot be read."""


def read_raw(path):
    """Variables of an ngspice binary raw file of a real transient, as {name: array of values}."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is no binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"{path}: unreadable variable line '{line}'")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path} holds complex data")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def mos_devices(listing):
    """(name, drain, gate, source, bulk) of every sg13_lv MOS in an expanded ngspice listing."""
    devices = [match.groups() for match in map(DEVICE_LINE.match, listing.splitlines()) if match]
    if not devices:
        raise RawError("the listing holds no sg13_lv MOS device")
    return [(name, *(node.lower() for node in nodes)) for name, *nodes in devices]


def node_voltage(waveforms, node, points):
    if node in ("0", "gnd"):
        return numpy.zeros(points)
    for name in (node, f"v({node})"):
        if name in waveforms:
            return waveforms[name]
    raise RawError(f"node {node} was not saved")


def terminal_pairs(devices, waveforms, limit=SOA_LIMIT_V):
    """Worst terminal pair of each device, and the accepted points at which any pair exceeds limit.

    Returns a list of (device, worst pair in V, pair name, points over the limit), worst first.
    """
    if "time" not in waveforms:
        raise RawError("the waveforms have no time axis")
    points = len(waveforms["time"])
    results = []
    for name, *nodes in devices:
        voltages = dict(zip("dgsb", (node_voltage(waveforms, node, points) for node in nodes)))
        worst = (0.0, "")
        over = numpy.zeros(points, dtype=bool)
        for first, second in PAIRS:
            difference = numpy.abs(voltages[first] - voltages[second])
            if difference.max() > worst[0]:
                worst = (float(difference.max()), f"V{first}{second}")
            over |= difference > limit
        results.append((name, worst[0], worst[1], int(over.sum())))
    return sorted(results, key=lambda result: result[1], reverse=True)
