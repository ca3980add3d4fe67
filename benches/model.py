"""Model bench: block runs at the corner and seed, then the real-number model with the sequencer in Icarus."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pyras_bench as bench
import spectrum

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "pyras_core_model.sv", BENCHES / "model_tb.sv"]

# Drawn sizes and the kit's cap_cmim matching, sigma(dC/C) = 1 %·um/sqrt(W·L)
MATCHING_PCT_UM = 1.0
UNIT_AREA_UM2 = 4.5 * 4.5
BRIDGE_AREA_UM2 = 5.762 * 5.762
MSB_UNITS = 16
LSB_UNITS = 24

# Sine record: coherent, 4096 conversions at 16 kS/s, bin 7 (27.3 Hz), -1 dBFS
CLOCK_HZ = 1.024e6
CONVERSION_HZ = CLOCK_HZ / 64
POINTS = 4096
SIGNAL_BIN = 7
AMPLITUDE_DBFS = -1.0

# Conversions before the calibration, whose codes must equal the design sum read from the bus
DESIGN_CHECKS = 2


class ModelError(Exception):
    """A block run or model run that gives no trustworthy figure."""


# Block runs

def nominal_capacitors(header):
    """The run's header with the capacitor library's plain section, because the model draws the
    capacitor mismatch itself, unit by unit."""
    lines = header.splitlines()
    changed = 0
    for index, line in enumerate(lines):
        if "cornerCAP.lib" in line:
            lines[index] = re.sub(r"(cap_\w+?)_mismatch\b", r"\1", line)
            changed += 1
    if changed != 1:
        raise ModelError(f"the header has {changed} capacitor library lines, not one")
    return "\n".join(lines) + "\n"


def subckt_ports(netlist, name):
    """Port names of a subcircuit in a SPICE netlist, continuation lines included."""
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ModelError(f"the netlist has no subcircuit {name}")


def instance(instance_name, subckt, ports, connections):
    """An instance line that connects every port by name; a port with no connection is refused."""
    missing = [port for port in ports if port.upper() not in connections]
    if missing:
        raise ModelError(f"no connection for port(s) {', '.join(missing)} of {subckt}")
    nets = [connections[port.upper()] for port in ports]
    return f"{instance_name} " + " ".join(nets) + f" {subckt}"


def cdac_charge_connections():
    """One array side with every group on VREFN, bit 4 and bit 0 stepped by the deck."""
    connections = {"TOP": "top", "LSB": "lsb", "VIN": "vcm", "VG": "0", "VO": "vcm", "VREFP": "refp",
                   "VREFN": "refn", "VCM": "vcm", "TOPRST": "rst", "TOPRSTB": "rstb", "LSBRST": "rst",
                   "LSBRSTB": "rstb", "VOS": "0", "VOSB": "vdd", "MID5": "vdd", "MID5B": "0", "VDD": "vdd",
                   "VSS": "0"}
    for group in [str(bit) for bit in range(8)] + ["T", "E"]:
        connections[f"RPB{group}"] = "vdd"
        connections[f"RN{group}"] = "vdd"
    connections.update({"RPB4": "rpb4", "RN4": "rn4", "RPB0": "rpb0", "RN0": "rn0"})
    for switch in ("MIDL", "MIDX", "MIDT", "MIDE"):
        connections[switch] = "0"
        connections[switch + "B"] = "vdd"
    return connections


def cdac_load_connections(side):
    """An array side at code 127 with E = +1 and the termination high, as in integration at zero input."""
    top, lsb, out = ("topp", "lsbp", "outp") if side == "p" else ("topn", "lsbn", "outn")
    connections = {"TOP": top, "LSB": lsb, "VIN": "vcm", "VG": "low", "VO": out, "VREFP": "vrefp",
                   "VREFN": "vrefn", "VCM": "vcm", "TOPRST": "low", "TOPRSTB": "high", "LSBRST": "low",
                   "LSBRSTB": "high", "VOS": "low", "VOSB": "high", "MID5": "high", "MID5B": "low",
                   "VDD": "vdd_load", "VSS": "0"}
    levels = {str(bit): bit != 7 for bit in range(8)}
    levels.update({"T": True, "E": True})
    for group, high in levels.items():
        # a high level puts the P side on VREFP and the N side on VREFN
        on_vrefp = high if side == "p" else not high
        connections[f"RPB{group}"] = "low" if on_vrefp else "high"
        connections[f"RN{group}"] = "low" if on_vrefp else "high"
    for switch in ("MIDL", "MIDX", "MIDT", "MIDE"):
        connections[switch] = "low"
        connections[switch + "B"] = "high"
    return connections


SPICEINIT = bench.SPICEINIT


def run_deck(name, text, folder):
    """Runs one block deck in its own folder and returns the values that it printed."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (run_folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    deck = run_folder / f"{name}.sp"
    deck.write_text(text)
    log = run_folder / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    print(f"block run {name}: {time.monotonic() - started:.1f} s", flush=True)
    log_text = log.read_text(errors="replace")
    if status != 0:
        raise ModelError(f"block run {name} ended with {status}, see {log}")
    for marker in ("error", "Error", "ERROR"):
        for line in log_text.splitlines():
            if marker in line and "tolerance" not in line and "SOA" not in line:
                raise ModelError(f"block run {name}: {line.strip()}")
    return bench.parse_values(log_text)


def deck_text(template, header, cells, replacements):
    """A block deck: title line, the run's header and cells, then the template's body."""
    text = (BENCHES / template).read_text()
    title, _, body = text.partition("\n")
    for key, value in replacements.items():
        if key not in body:
            raise ModelError(f"{template} has no {key}")
        body = body.replace(key, value)
    return f"{title}\n{header}.include {cells}\n{body}"


def block_runs(folder):
    """Block runs at the run's corner and seed; returns the model's parameters and the figures read."""
    header = nominal_capacitors(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    cells_path = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    cells = cells_path.read_text()
    cdac_ports = subckt_ports(cells, "cdac")
    started = time.monotonic()

    cdac = run_deck("model_cdac", deck_text("model_cdac.sp", header, cells_path, {
        "{instance}": instance("xdac", "cdac", cdac_ports, cdac_charge_connections())}), folder)
    integrator = run_deck("model_integrator", deck_text("model_integrator.sp", header, cells_path, {
        "{instance_p}": instance("xcdacp", "cdac", cdac_ports, cdac_load_connections("p")),
        "{instance_n}": instance("xcdacn", "cdac", cdac_ports, cdac_load_connections("n"))}), folder)
    comparators = run_deck("model_comparators", deck_text("model_comparators.sp", header, cells_path, {}), folder)
    noise = run_deck("comparator_noise", deck_text("comparator_noise.sp", header, cells_path, {}), folder)

    figures = {}
    for values in (cdac, integrator, comparators, noise):
        figures.update(values)
    figures["block_runs_s"] = time.monotonic() - started
    return parameters_from(figures), figures


def parameters_from(figures):
    """Model parameters from the block runs' figures, each checked for a plausible value."""
    def need(name, low, high):
        value = bench.required(figures, name)
        if not math.isfinite(value) or not low <= value <= high:
            raise ModelError(f"block run figure {name} = {value:g} lies outside {low:g} to {high:g}")
        return value

    unit = need("unit_cap_f", 20, 45)
    bridge = need("bridge_cap_f", 30, 80)
    lsb_node = need("lsb_node_f", LSB_UNITS * unit, LSB_UNITS * unit + 200)
    top_node = need("top_node_f", MSB_UNITS * unit, MSB_UNITS * unit + 200)
    lsb_parasitic = lsb_node - LSB_UNITS * unit - bridge
    top_parasitic = top_node - MSB_UNITS * unit - bridge * (lsb_node - bridge) / lsb_node
    feedback = need("feedback_cap_f", 2 * unit, 4 * unit)
    summing_node = need("summing_node_f", top_node, top_node + 800)
    gain = need("ota_gain", 10, 1e6)
    gain_swing = need("ota_gain_swing", 2, 1e6)
    beta = feedback / (feedback + summing_node)
    if lsb_parasitic < 0 or top_parasitic < 0:
        raise ModelError(f"negative parasitic: LSB node {lsb_parasitic:.2f} fF, top plate {top_parasitic:.2f} fF")
    return {
        "unit_cap_f": unit,
        "bridge_cap_f": bridge,
        "lsb_parasitic_f": lsb_parasitic,
        "top_parasitic_f": top_parasitic,
        "feedback_cap_f": feedback,
        # everything else on the joined summing node in phase 2: OTA input, switches, comparator, wire
        "sum_parasitic_f": summing_node - top_node,
        "ota_gain": gain,
        "ota_gain_swing": min(gain_swing, gain),
        "ota_swing_v": 0.24,
        "vo_limit_v": need("vo_limit_v", 0.05, 1.0),
        "ota_offset_v": need("ota_offset_v", -0.05, 0.05),
        # referred to the OTA input: the sampled output noise times the feedback factor
        "ota_noise_v": beta * need("output_noise_v", 0.0, 0.1),
        "sar_offset_v": need("sar_offset_v", -0.03, 0.03),
        "sar_noise_v": 1e-6 * need("vn_uv", 0.0, 5000),
        "loop_offset_v": need("loop_offset_v", -0.03, 0.03),
        "loop_noise_v": 1e-6 * need("vn_uv", 0.0, 5000),
        "matching_pct_um": MATCHING_PCT_UM,
        "unit_area_um2": UNIT_AREA_UM2,
        "bridge_area_um2": BRIDGE_AREA_UM2,
    }


def write_parameters(path, parameters):
    lines = ["# Pyras core model parameters, from the block runs of this corner and seed"]
    lines += [f"{name} = {value!r}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# Model runs

def compile_bench(folder):
    """Compiles the testbench, the sequencer and the model into this run's own folder."""
    image = Path(folder) / "model_tb.vvp"
    log = Path(folder) / "iverilog.log"
    with open(log, "w") as output:
        status = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in SOURCES],
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0 or not image.exists():
        raise ModelError(f"Icarus could not compile the model bench, see {log}")
    return image


def run_model(image, folder, name, plusargs):
    """Runs the testbench once and returns its record: the codes read in each section."""
    record = Path(folder) / f"{name}.record"
    log = Path(folder) / f"{name}.log"
    if record.exists():
        record.unlink()
    arguments = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    arguments.append(f"+record={record}")
    # The testbench bounds the calibration in clock cycles, and every other step is a fixed count
    with open(log, "w") as output:
        status = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"model run {name} ended with {status}, see {log}")
    return read_record(record)


RECORD_LINE = re.compile(r"^code (\d+) coarse (\d+) loop (-?\d+) fine (\d+)$")
NUMBER = r"(-?\d+\.\d+)"
EXTREMES_LINE = re.compile(rf"^extremes lsb_min {NUMBER} lsb_max {NUMBER} vo_peak {NUMBER}$")


def read_record(path):
    """Sections of a testbench record, each a list of (code, coarse, loop sum, fine), and the extremes
    of the LSB nodes and of V_o under "extremes"."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"the model run wrote no record {path}")
    sections = {}
    current = None
    ended = False
    for line in path.read_text().splitlines():
        line = line.strip()
        match = RECORD_LINE.match(line)
        extremes = EXTREMES_LINE.match(line)
        if extremes:
            sections["extremes"] = {"lsb_min_v": float(extremes.group(1)), "lsb_max_v": float(extremes.group(2)),
                                    "vo_peak_v": float(extremes.group(3))}
        elif match:
            if current is None:
                raise ModelError(f"{path}: a code before any section")
            sections[current].append(tuple(int(group) for group in match.groups()))
        elif line in ("design", "record"):
            current = line
            sections[current] = []
        elif line.startswith("calibrated after"):
            current = "calibrated"
            sections[current] = []
        elif line == "end":
            ended = True
        elif line:
            raise ModelError(f"{path}: cannot read the line '{line}'")
    if not ended:
        raise ModelError(f"{path} has no end line: the run did not finish")
    if "extremes" not in sections:
        raise ModelError(f"{path} has no extremes line")
    return sections


def design_codes(entries):
    """The design-weight code of each conversion from its coarse code, loop sum and fine code."""
    return [bench.design_sum(coarse, loop, fine) for _, coarse, loop, fine in entries]


def check_design_sum(entries):
    """Conversions with design weights: the code on the bus must equal the design sum."""
    for code, coarse, loop, fine in entries:
        if code != bench.design_sum(coarse, loop, fine):
            raise ModelError(f"code {code} is not the design sum of coarse {coarse}, loop {loop:+d} and fine {fine}")


def sine_plusargs(parameters_file, corner, seed):
    # the testbench takes the amplitude as a fraction of the full-scale span 2·VREF
    amplitude = 10 ** (AMPLITUDE_DBFS / 20) / 2
    return {"pyras_model": parameters_file, "pyras_seed": seed, "vref": corner["vref"], "mode": "sine",
            "amplitude": f"{amplitude:.9f}", "frequency": f"{SIGNAL_BIN * CONVERSION_HZ / POINTS:.12g}",
            "conversions": POINTS, "calibrate": 1, "warmup": DESIGN_CHECKS}


def dc_codes(corner, folder, inputs):
    """Codes of DC inputs on the noiseless model with nominal capacitors and design weights, from the
    block runs of this corner. Each input is one conversion from reset."""
    parameters, figures = block_runs(folder)
    parameters["temperature_c"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    parameters["mismatch"] = 0
    parameters["noise"] = 0
    parameters_file = Path(folder) / "model_parameters.txt"
    write_parameters(parameters_file, parameters)
    image = compile_bench(folder)
    codes = {}
    for name, fraction in inputs.items():
        sections = run_model(image, folder, f"dc_{name}", {
            "pyras_model": parameters_file, "vref": corner["vref"], "mode": "dc", "input": f"{fraction!r}",
            "conversions": 1})
        entries = sections.get("record", [])
        if len(entries) != 1:
            raise ModelError(f"the model run of the {name} input gave {len(entries)} codes, not one")
        check_design_sum(entries)
        codes[name] = entries[0][0]
    return codes, parameters


def seed_from_environment():
    """The sign-off seed of a mismatch sample, or None for a nominal run."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed:
        return None
    if not seed.isdigit():
        raise ModelError(f"SIGNOFF_SEED {seed!r} is not a number")
    return int(seed)


def main():
    started = time.monotonic()
    try:
        corner, folder = bench.corner_from_environment()
        seed = seed_from_environment()
        parameters, figures = block_runs(folder)
        parameters["temperature_c"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
        parameters["mismatch"] = 0 if seed is None else 1
        parameters["noise"] = 1
        parameters_file = Path(folder) / "model_parameters.txt"
        write_parameters(parameters_file, parameters)

        image = compile_bench(folder)
        model_started = time.monotonic()
        sections = run_model(image, folder, "sine", sine_plusargs(parameters_file, corner, seed or 1))
        model_s = time.monotonic() - model_started
        check_design_sum(sections.get("design", []))
        if len(sections.get("design", [])) != DESIGN_CHECKS:
            raise ModelError("the conversions before the calibration are missing")
        entries = sections.get("record", [])
        if len(entries) != POINTS:
            raise ModelError(f"the record holds {len(entries)} conversions, not {POINTS}")
        extremes = sections["extremes"]
        calibrated = spectrum.sine_figures([entry[0] for entry in entries], SIGNAL_BIN)
        design = spectrum.sine_figures(design_codes(entries), SIGNAL_BIN)
    except (ModelError, bench.MeasurementError, spectrum.SpectrumError, OSError) as error:
        bench.fail(str(error))

    print(f"model parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in parameters.items()), flush=True)
    print(f"largest spur after calibration in bin {calibrated['spur_bin']}, "
          f"with design weights in bin {design['spur_bin']}", flush=True)
    bench.report("sndr_db", calibrated["sndr_db"])
    bench.report("sfdr_db", calibrated["sfdr_db"])
    bench.report("sndr_design_db", design["sndr_db"])
    bench.report("sfdr_design_db", design["sfdr_db"])
    bench.report("ota_gain_db", 20 * math.log10(parameters["ota_gain"]))
    for name, value in extremes.items():
        bench.report(name, value)
    bench.report("block_runs_s", figures["block_runs_s"])
    bench.report("model_run_s", model_s)
    bench.report("runtime_s", time.monotonic() - started)
    bench.finish()


if __name__ == "__main__":
    main()
