"""Every internal net of a subcircuit connects at least two device terminals."""

import re
from pathlib import Path

import pytest

CIRCUITS = sorted((Path(__file__).resolve().parent.parent / "circuits").glob("*.spice"))

# Nets brought out for probing or left open on purpose
OPEN_NETS = {"adc_core": {"LSBP", "LSBN", "CMP_SARB", "CMP_DSMB"},
             "drivers": {"INT_LATE"}}  # the late INT latch is read from its inverted output only


def subcircuits(text):
    text = re.sub(r"\n\+", " ", text)
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        yield match.group(1), match.group(2).split(), match.group(3)


def terminal_counts(body):
    counts = {}
    for line in body.splitlines():
        fields = line.split(";")[0].split("$")[0].split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0][0].upper() == "X":
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
        else:
            nodes = fields[1:3]
        for node in nodes:
            counts[node.upper()] = counts.get(node.upper(), 0) + 1
    return counts


def lonely_nets(text):
    found = []
    for name, ports, body in subcircuits(text):
        counts = terminal_counts(body)
        ports = {port.upper() for port in ports}
        for node, count in counts.items():
            if count == 1 and node not in ports and node != "0" and node not in OPEN_NETS.get(name, set()):
                found.append(f"{name}:{node}")
        found += [f"{name}:{port} (port)" for port in ports if port not in counts]
    return found


@pytest.mark.parametrize("path", CIRCUITS, ids=[path.name for path in CIRCUITS])
def test_no_net_is_left_open(path):
    assert lonely_nets(path.read_text()) == []


def test_a_floating_gate_input_is_found():
    text = ".subckt cell A Y VDD VSS\nx1 Y A tap_fast VDD VSS sg13g2_nand2_1\n.ends\n"
    assert lonely_nets(text) == ["cell:TAP_FAST"]


def test_an_unused_port_is_found():
    text = ".subckt cell A B Y VDD VSS\nx1 Y A VDD VSS sg13g2_inv_1\n.ends\n"
    assert lonely_nets(text) == ["cell:B (port)"]
