"""Calibration conversions of bit 0, bit 7 and C_E in both orders on transistors, against a cdac block run."""

import os
import re
import subprocess
import time
from pathlib import Path

import pyras_bench as bench

ROOT = bench.ROOT
WRAPPER = ROOT / "benches" / "calibration_cosim.sv"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
WEIGHT_DECK = ROOT / "benches" / "cdac_weights.sp"

STEPS = {"bit0": 0, "bit7": 7, "loop_dac": bench.LOOP_DAC_WEIGHT}
PASSES = (0, 1)
MSB_UNITS = 16
UNIT_LSB = 4096
LSB_NODE_SWING_V = 0.56

# Waveforms kept for review
WAVEFORMS = ("v(clk)", "v(xcore.topp)", "v(xcore.topn)", "v(xcore.outp)", "v(xcore.outn)", "v(xcore.lsbp)",
             "v(xcore.lsbn)", "v(cmpsar)", "v(cmpdsm)", "v(xcore.cksar)", "v(xcore.ckdsm)", "v(xcore.toprst)",
             "v(xcore.lsbrst)") + tuple(
    f"v(xcore.xcdac{side}.{plate})" for side in "pn"
    for plate in ("bottom7", "bottom6", "bottom5", "bottom4", "bottom_fifth", "bottom3", "bottom2", "bottom1",
                  "bottom0", "bottom_term", "bottom_e"))


class BlockError(Exception):
    """A block run that gives no trustworthy figure."""


# Sequencer images

def compile_image(weight, pass_index, folder):
    image = Path(folder) / "images" / f"calibration_{weight}_{pass_index}.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", f"-DWEIGHT={weight}", f"-DPASS={pass_index}", "-o", str(image),
               str(SEQUENCER), str(WRAPPER)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise bench.MeasurementError(f"iverilog failed for step ({weight}, {pass_index}): {result.stderr.strip()}")
    return image


def calibration_conversions(folder):
    conversions = []
    for step, weight in STEPS.items():
        for pass_index in PASSES:
            image = compile_image(weight, pass_index, folder)
            control = bench.CALIBRATION_CONTROL + "write calibration.raw " + " ".join(WAVEFORMS) + "\n"
            conversions.append(bench.Conversion(f"{step}_pass{pass_index}", 0.0, cal=True, sequencer=image,
                                                saves=bench.CALIBRATION_SAVES + WAVEFORMS, control=control))
    return conversions


# Block run of the arrays

def subckt_ports(netlist, name):
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise BlockError(f"the netlist has no subcircuit {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def cdac_connections(side):
    """Nets of one array side in the weight deck, by port name, as adc_core wires that side."""
    nets = {"TOP": f"top{side}", "LSB": f"lsb{side}", "VIN": "vin", "VG": "vg", "VO": "vo", "VREFP": "vrefp",
            "VREFN": "vrefn", "VCM": "vcm", "TOPRST": "toprst", "TOPRSTB": "toprstb", "LSBRST": "lsbrst",
            "LSBRSTB": "lsbrstb", "VOS": "vos", "VOSB": "vosb", "RPBT": f"rpb{side}t", "RNT": f"rn{side}t",
            "RPBE": f"rpb{side}e", "RNE": f"rn{side}e", "MIDL": "midl", "MIDLB": "midlb", "MIDT": "midt",
            "MIDTB": "midtb", "MIDE": "mide", "MIDEB": "mideb", "MID5": "mid5", "MID5B": "mid5b", "VDD": "vdd",
            "VSS": "0"}
    for bit in range(8):
        nets[f"RPB{bit}"] = f"rpb{side}{bit}"
        nets[f"RN{bit}"] = f"rn{side}{bit}"
    return nets


def cdac_instance(name, ports, side):
    nets = cdac_connections(side)
    unknown = [port for port in ports if port.upper() not in nets]
    if unknown:
        raise BlockError(f"cdac port(s) {', '.join(unknown)} have no net in the weight deck")
    return f"{name} " + " ".join(nets[port.upper()] for port in ports) + " cdac"


def weight_sets(weights=None):
    """Sets of each weight as deck parameters, and the MSB unit that scales them to LSB.

    weights maps a run name to its weight index, the three steps of this bench by default.
    """
    sets = {}
    for step, weight in (STEPS if weights is None else weights).items():
        code_a, termination_a, loop_dac_a = bench.calibration_set(weight, False)
        code_b, termination_b, loop_dac_b = bench.calibration_set(weight, True)
        driven = int(weight == bench.LOOP_DAC_WEIGHT)
        sets[step] = {"code_a": code_a, "termination_a": termination_a, "loop_dac_a": loop_dac_a or 0,
                      "code_b": code_b, "termination_b": termination_b, "loop_dac_b": loop_dac_b or 0,
                      "loop_dac_driven": driven}
    sets["unit"] = {"code_a": bench.CENTRE_CODE | 0x10, "termination_a": 0, "loop_dac_a": 0,
                    "code_b": bench.CENTRE_CODE, "termination_b": 0, "loop_dac_b": 0, "loop_dac_driven": 0}
    return sets


def weight_deck(parameters, ports):
    text = WEIGHT_DECK.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
        if count != 1:
            raise BlockError(f"the weight deck has {count} lines for {name}, not one")
    for side in "pn":
        key = f"{{instance_{side}}}"
        if text.count(key) != 1:
            raise BlockError(f"the weight deck has no single {key}")
        text = text.replace(key, cdac_instance(f"xcdac{side}", ports, side))
    return text


def run_weight_deck(name, text, folder):
    run_folder = Path(folder) / "weights" / name
    run_folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (run_folder / ".spiceinit").write_text(bench.SPICEINIT.format(osdi=osdi))
    for link_name, target in {"header.spice": os.environ["SIGNOFF_HEADER"],
                              "cells.spice": os.environ["SIGNOFF_NETLIST"]}.items():
        link = run_folder / link_name
        if link.exists() or link.is_symlink():
            link.unlink()
        link.symlink_to(Path(target).resolve())
    (run_folder / "weights.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "weights.sp"], cwd=run_folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"weight deck {name}: ngspice ended with {result.returncode}")
    for marker in ("Error", "error:", "failed", "Timestep too small"):
        for line in log.splitlines():
            if marker in line and "SOA" not in line:
                raise BlockError(f"weight deck {name}: {line.strip()}")
    return bench.parse_values(log)


def exchange_charges(values):
    """Differential charge of the three exchanges of a run, each as φ1 = A, φ2 = B, in fC."""
    return [bench.required(values, f"exchange_{index}_p_fc") - bench.required(values, f"exchange_{index}_n_fc")
            for index in (1, 2, 3)]


def block_weights(runs, vref):
    """Expected δ of each step in LSB from the block runs, scaled by one MSB unit's full swing.

    Returns the expected δ, the spread of each run's three exchanges, the unit capacitance, the
    top-plate capacitance and the LSB-node extremes of the runs.
    """
    unit = exchange_charges(runs["unit"])
    unit_charge = sum(unit) / len(unit)
    if not 0.5 * 2 * 31 * vref < unit_charge < 2 * 2 * 31 * vref:
        raise BlockError(f"one MSB unit moves {unit_charge:.4f} fC, not about 2·31 fF·VREF")
    expected, spread = {}, {}
    for step in STEPS:
        charges = exchange_charges(runs[step])
        expected[step] = UNIT_LSB * (sum(charges) / len(charges)) / unit_charge
        spread[step] = UNIT_LSB * (max(charges) - min(charges)) / unit_charge
    unit_cap_ff = unit_charge / 2 / vref
    top_ff = sum(bench.required(runs["unit"], f"top_{side}_ff") for side in "pn") / 2
    extremes = {}
    for node in ("lsbp", "lsbn"):
        extremes[f"{node}_max_v"] = max(bench.required(values, f"{node}_max_v") for values in runs.values())
        extremes[f"{node}_min_v"] = min(bench.required(values, f"{node}_min_v") for values in runs.values())
    return expected, spread, unit_cap_ff, top_ff, extremes


# Figures

def pair_figures(readings):
    """δ and offset of each step from its two readings, in LSB."""
    figures = {}
    for step in STEPS:
        first, second = readings[f"{step}_pass0"], readings[f"{step}_pass1"]
        figures[step] = {"delta": (first - second) / 2, "offset": (first + second) / 2}
    return figures


def ota_offset_mv(offset_lsb, vref, unit_cap_ff, top_ff):
    """OTA input offset that gives a reading offset, since each cycle moves C_top·V_os onto the
    summing node where the input moves 16·C_u·v."""
    lsb_v = 2 * vref / bench.CODES
    return 1e3 * offset_lsb * lsb_v * MSB_UNITS * unit_cap_ff / top_ff


def lsb_node_extremes(conversions):
    """Highest and lowest level of each floating LSB node over the conversions' runs."""
    extremes = {}
    for node in ("lsbp", "lsbn"):
        extremes[f"{node}_max_v"] = max(bench.required(c.values, f"{node}_max") for c in conversions)
        extremes[f"{node}_min_v"] = min(bench.required(c.values, f"{node}_min") for c in conversions)
    return extremes


def lsb_node_figures(extremes, vdd, vref):
    vcm = vref / 2
    swing = max(extremes["lsbp_max_v"] - vcm, extremes["lsbn_max_v"] - vcm,
                vcm - extremes["lsbp_min_v"], vcm - extremes["lsbn_min_v"])
    rail_margin = min(extremes["lsbp_min_v"], extremes["lsbn_min_v"],
                      vdd - extremes["lsbp_max_v"], vdd - extremes["lsbn_max_v"])
    return swing, rail_margin


def main():
    try:
        corner, folder = bench.corner_from_environment()
        vdd, vref = corner["vdd"], corner["vref"]

        # Block runs first, because they take seconds
        started = time.monotonic()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        ports = subckt_ports(netlist, "cdac")
        runs = {name: run_weight_deck(name, weight_deck(parameters, ports), folder)
                for name, parameters in weight_sets().items()}
        expected, spread, unit_cap_ff, top_ff, block_extremes = block_weights(runs, vref)
        print(f"block run: C_u {unit_cap_ff:.3f} fF, top plate {top_ff:.2f} fF, "
              f"{time.monotonic() - started:.0f} s", flush=True)
        for step in STEPS:
            print(f"block run {step}: expected delta {expected[step]:+.3f} LSB, exchanges within "
                  f"{spread[step]:.3f} LSB", flush=True)

        conversions = calibration_conversions(folder)
        readings, results = {}, {}

        def landed(conversion):
            step, pass_index = conversion.name.rsplit("_pass", 1)
            result = bench.calibration_result(conversion.values, vdd, STEPS[step], int(pass_index))
            results[conversion.name] = result
            readings[conversion.name] = result["reading_lsb"]
            print(f"{conversion.name}: reading {result['reading_lsb']:+.2f} LSB (loop {result['loop_sum']:+d}, "
                  f"fine {result['fine']}), peak V_o {result['vo_peak_v']:.3f} V, {conversion.seconds:.0f} s, "
                  f"{bench.run_summary(conversion)}", flush=True)

        bench.run_conversions(conversions, folder, bench.LONG_RUN_BUDGET_S, landed)
        pairs = pair_figures(readings)
        extremes = lsb_node_extremes(conversions)
    except (bench.MeasurementError, BlockError, OSError, KeyError) as error:
        bench.fail(str(error))

    for conversion in conversions:
        bench.report(f"reading_{conversion.name}_lsb", readings[conversion.name])
    errors = []
    offsets = []
    for step in STEPS:
        delta, offset = pairs[step]["delta"], pairs[step]["offset"]
        error = delta - expected[step]
        errors.append(abs(error))
        offsets.append(offset)
        print(f"{step}: delta {delta:+.2f} LSB against {expected[step]:+.2f} from the block run "
              f"({error:+.2f}), offset {offset:+.2f} LSB")
        bench.report(f"delta_{step}_lsb", delta)
        bench.report(f"expected_delta_{step}_lsb", expected[step])
        bench.report(f"offset_{step}_lsb", offset)
        bench.report(f"ota_offset_{step}_mv", ota_offset_mv(offset, vref, unit_cap_ff, top_ff))
    bench.report("delta_error_lsb", max(errors))
    bench.report("ota_offset_mv", ota_offset_mv(sum(offsets) / len(offsets), vref, unit_cap_ff, top_ff))
    bench.report("unit_cap_ff", unit_cap_ff)
    bench.report("top_plate_ff", top_ff)
    for name, value in extremes.items():
        bench.report(name, value)
    for name, value in block_extremes.items():
        bench.report(f"block_{name}", value)
    swing, rail_margin = lsb_node_figures(extremes, vdd, vref)
    bench.report("lsb_swing_v", swing)
    bench.report("lsb_rail_margin_v", rail_margin)
    bench.report("vo_peak_v", max(result["vo_peak_v"] for result in results.values()))
    for conversion in conversions:
        bench.report(f"runtime_{conversion.name}_s", conversion.seconds)
        bench.report(f"runs_{conversion.name}", conversion.attempts)
    bench.report("conversions_rerun", sum(1 for conversion in conversions if conversion.attempts > 1))
    bench.finish()


if __name__ == "__main__":
    main()
