"""Full calibration on transistors: the 36 calibration steps and three test inputs on an array with
planted unit errors, weights from the sequencer replaying the recorded decisions, against a cdac block run.

Passes 2 and 3 of a weight apply the same code sets in the same order as passes 0 and 1, and the
sequencer's outputs in them are compared with those of passes 0 and 1 in Icarus before any run. A
transient without noise then gives the same run, so passes 0 and 1 of each weight are run on
transistors (18 calibration conversions) and their recorded decisions and readings stand for passes
2 and 3 as well. On silicon the repeats average comparator noise, which no transient here carries.
"""

import os
import re
import subprocess
import time
from pathlib import Path

import calibration_steps as steps
import pyras_bench as bench

ROOT = bench.ROOT
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
RECORDER = ROOT / "benches" / "decision_recorder.sv"
CALIBRATION_WRAPPER = ROOT / "benches" / "calibration_cosim.sv"
CONVERSION_WRAPPER = ROOT / "benches" / "sequencer_cosim.sv"
REPLAY = ROOT / "benches" / "calibration_replay.sv"
PASS_REPEAT = ROOT / "benches" / "calibration_pass_repeat.sv"

WEIGHTS = range(9)
PASSES = range(4)
# Passes run on transistors, and the pass that each repeat takes its run from
RUN_PASSES = (0, 1)
REPEATS = {2: 0, 3: 1}
TESTS = ("minus", "zero", "plus")
CYCLES = 64

# Planted errors: one unit each of bits 7, 5 and 1 drawn longer. The cap_cmim area grows with the
# length, so these are about +1 %, +2 % and +8 % of one unit, or roughly 41, 82 and 20 LSB.
PLANTED_UNITS = {"XC7A": 4.545, "XC5A": 4.59, "XC1A": 4.86}
UNIT_LENGTH_UM = 4.5

TERMINATION_LSB = 256
QUARTER = 4


class ReplayError(Exception):
    """A replay or a decision record that gives no trustworthy figure."""


# Array with planted errors

def planted_netlist(text):
    """The cells' netlist with the planted units' lengths changed in the cdac subcircuit."""
    match = re.search(r"^\.subckt\s+cdac\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ReplayError("the netlist has no cdac subcircuit")
    body = match.group(0)
    for unit, length in PLANTED_UNITS.items():
        pattern = re.compile(rf"^({unit}\s.*\bl=){UNIT_LENGTH_UM}u\b", re.M)
        body, count = pattern.subn(rf"\g<1>{length}u", body)
        if count != 1:
            raise ReplayError(f"the cdac subcircuit has {count} units {unit} of length {UNIT_LENGTH_UM} um, not one")
    return text[:match.start()] + body + text[match.end():]


# Decisions

def step_index(weight, pass_index):
    return 4 * weight + pass_index


def parse_decisions(text, calibrating, weight=0, pass_index=0):
    """{(cycle, edge): decision} of one conversion from the recorder's lines, edge 0 rising, 1 falling."""
    decisions = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 6 or fields[4] not in ("rise", "fall"):
            raise ReplayError(f"decision line {number} is garbled: {line!r}")
        try:
            state, step_weight, step_pass, cycle = int(fields[0]), int(fields[1]), int(fields[2]), int(fields[3])
        except ValueError:
            raise ReplayError(f"decision line {number} is garbled: {line!r}") from None
        if fields[5] not in ("0", "1"):
            raise ReplayError(f"decision line {number} has the unknown decision {fields[5]!r}")
        if state != int(calibrating) or (calibrating and (step_weight, step_pass) != (weight, pass_index)):
            continue
        key = (cycle, 0 if fields[4] == "rise" else 1)
        decision = int(fields[5])
        if decisions.get(key, decision) != decision:
            raise ReplayError(f"cycle {cycle} has two {fields[4]} decisions")
        decisions[key] = decision
    if not decisions:
        raise ReplayError("no decision of this conversion was recorded")
    return decisions


def decision_memory(calibration, tests):
    """Lines of {known, decision} for $readmemb: 36 calibration steps, then the test conversions."""
    records = [calibration[(weight, pass_index)] for weight in WEIGHTS for pass_index in PASSES]
    records += [tests[name] for name in TESTS]
    lines = []
    for record in records:
        for cycle in range(CYCLES):
            for edge in (0, 1):
                decision = record.get((cycle, edge))
                lines.append("00" if decision is None else f"1{decision}")
    return "\n".join(lines) + "\n"


def hex_word(value):
    return f"{int(value) & 0xFFFF:04x}"


# Replay

def replay(calibration, readings_q, tests, design_codes, folder):
    """Weights in quarter LSB and calibrated codes from the sequencer replaying the decisions."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decisions.mem").write_text(decision_memory(calibration, tests))
    readings = [readings_q[(weight, pass_index)] for weight in WEIGHTS for pass_index in PASSES]
    (folder / "readings.mem").write_text("\n".join(hex_word(value) for value in readings) + "\n")
    (folder / "codes.mem").write_text("\n".join(hex_word(design_codes[name]) for name in TESTS) + "\n")
    image = folder / "replay.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(SEQUENCER), str(REPLAY)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ReplayError(f"iverilog failed for the replay: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "replay.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log.upper():
        raise ReplayError(f"the replay failed: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    return replay_figures(log)


def replay_figures(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (-?\d+)$", line.strip())
        if match:
            values[match.group(1)] = int(match.group(2))
    for name in ("missing", "mismatches"):
        if name not in values:
            raise ReplayError(f"the replay printed no {name}")
        if values[name] != 0:
            raise ReplayError(f"the replay found {values[name]} {name} (replay.log)")
    weights = {}
    for weight in WEIGHTS:
        key = "weight_e_q" if weight == bench.LOOP_DAC_WEIGHT else f"weight_{weight}_q"
        if key not in values:
            raise ReplayError(f"the replay printed no {key}")
        weights[weight] = values[key] / QUARTER
    codes = {}
    for index, name in enumerate(TESTS):
        key = f"calibrated_code_{index}"
        if key not in values:
            raise ReplayError(f"the replay printed no {key}")
        codes[name] = values[key]
    return weights, codes


# Repeated passes

def check_repeated_passes(folder):
    """Refuses the reuse of passes 0 and 1 unless the sequencer's outputs in passes 2 and 3 equal theirs
    over a calibration conversion's run, for every weight; returns the count of output changes compared."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pass_repeat.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(SEQUENCER), str(PASS_REPEAT)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ReplayError(f"iverilog failed for the pass comparison: {compiled.stderr.strip()}")
    compared = 0
    for weight in WEIGHTS:
        for repeat, run_pass in REPEATS.items():
            result = subprocess.run(["vvp", "-n", str(image), f"+weight={weight}", f"+pass={run_pass}",
                                     f"+other={repeat}"], capture_output=True, text=True)
            compared += pass_comparison(result.stdout + result.stderr, result.returncode, weight, run_pass, repeat)
    return compared


def pass_comparison(log, status, weight, run_pass, repeat):
    """Output changes compared between two passes of a weight, refused on any difference or a garbled log."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(compared|mismatches) = (\d+)$", line.strip())
        if match:
            values[match.group(1)] = int(match.group(2))
    if status != 0 or "FATAL" in log or set(values) != {"compared", "mismatches"}:
        raise ReplayError(f"the comparison of passes {run_pass} and {repeat} of weight {weight} gave no figure")
    if values["mismatches"]:
        raise ReplayError(f"the sequencer's outputs in passes {run_pass} and {repeat} of weight {weight} differ "
                          f"{values['mismatches']} times, so pass {repeat} needs its own run")
    if values["compared"] == 0:
        raise ReplayError(f"the comparison of passes {run_pass} and {repeat} of weight {weight} saw no output change")
    return values["compared"]


# Block run

def block_weights(deltas):
    """Weights in LSB that the sequencer's sums give from each δ: bit k on the termination and the bits
    below it, C_E on bit 3."""
    weights = {}
    base = TERMINATION_LSB
    for weight in range(8):
        weights[weight] = base + deltas[weight]
        base += weights[weight]
    weights[bench.LOOP_DAC_WEIGHT] = weights[3] + deltas[bench.LOOP_DAC_WEIGHT]
    return weights


def block_deltas(runs):
    unit = steps.exchange_charges(runs["unit"])
    unit_charge = sum(unit) / len(unit)
    deltas = {}
    for weight in WEIGHTS:
        charges = steps.exchange_charges(runs[f"w{weight}"])
        deltas[weight] = steps.UNIT_LSB * (sum(charges) / len(charges)) / unit_charge
    return deltas


# Conversions

def compile_image(sources, defines, image):
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-DRECORD_DECISIONS"] + [f"-D{d}" for d in defines]
    command += ["-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise bench.MeasurementError(f"iverilog failed for {image.name}: {result.stderr.strip()}")
    return image


def conversions(folder):
    images = Path(folder) / "images"
    runs = []
    for weight in WEIGHTS:
        for pass_index in RUN_PASSES:
            image = compile_image([SEQUENCER, RECORDER, CALIBRATION_WRAPPER],
                                  [f"WEIGHT={weight}", f"PASS={pass_index}"],
                                  images / f"calibration_{weight}_{pass_index}.vvp")
            runs.append(bench.Conversion(f"w{weight}_pass{pass_index}", 0.0, cal=True, sequencer=image,
                                         saves=bench.CALIBRATION_SAVES, control=bench.CALIBRATION_CONTROL))
    image = compile_image([SEQUENCER, RECORDER, CONVERSION_WRAPPER], [], images / "conversion.vvp")
    runs += [bench.Conversion(name, bench.TEST_INPUTS[name], sequencer=image) for name in TESTS]
    return runs


def main():
    try:
        corner, folder = bench.corner_from_environment()
        vdd = corner["vdd"]
        netlist = Path(folder) / "planted_cells.spice"
        netlist.write_text(planted_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
        os.environ["SIGNOFF_NETLIST"] = str(netlist)

        compared = check_repeated_passes(Path(folder) / "pass_repeat")
        print(f"passes 2 and 3 repeat passes 0 and 1: {compared} output changes compared over {len(WEIGHTS)} weights, "
              "none differs", flush=True)
        started = time.monotonic()
        ports = steps.subckt_ports(netlist.read_text(), "cdac")
        runs = {name: steps.run_weight_deck(name, steps.weight_deck(parameters, ports), folder)
                for name, parameters in steps.weight_sets({f"w{weight}": weight for weight in WEIGHTS}).items()}
        expected = block_weights(block_deltas(runs))
        print(f"block run: {time.monotonic() - started:.0f} s", flush=True)

        readings, readings_q, calibration, tests, design_codes, peaks = {}, {}, {}, {}, {}, []

        def landed(conversion):
            text = (Path(folder) / conversion.name / "decisions.txt").read_text()
            if conversion.name in TESTS:
                result = bench.conversion_result(conversion.values, vdd, corner["vref"])
                design_codes[conversion.name] = result["code"]
                tests[conversion.name] = parse_decisions(text, False)
                print(f"{conversion.name}: code {result['code']}, {conversion.seconds:.0f} s, "
                      f"{conversion.attempts} run(s)", flush=True)
                return
            weight, pass_index = (int(part) for part in conversion.name[1:].split("_pass"))
            result = bench.calibration_result(conversion.values, vdd, weight, pass_index)
            decisions = parse_decisions(text, True, weight, pass_index)
            for step_pass in [pass_index] + [repeat for repeat, source in REPEATS.items() if source == pass_index]:
                readings[(weight, step_pass)] = result["reading_lsb"]
                readings_q[(weight, step_pass)] = round(QUARTER * result["reading_lsb"])
                calibration[(weight, step_pass)] = decisions
            peaks.append(result["vo_peak_v"])
            print(f"{conversion.name}: reading {result['reading_lsb']:+.2f} LSB, peak V_o {result['vo_peak_v']:.3f} V, "
                  f"{conversion.seconds:.0f} s, {conversion.attempts} run(s)", flush=True)

        runs_to_make = conversions(folder)
        bench.run_conversions(runs_to_make, folder, bench.LONG_RUN_BUDGET_S, landed, jobs=os.cpu_count())
        weights, calibrated_codes = replay(calibration, readings_q, tests, design_codes, Path(folder) / "replay")
        extremes = steps.lsb_node_extremes([c for c in runs_to_make if c.name not in TESTS])
        design_zero = bench.signed_zero_error(design_codes)
        calibrated_zero = bench.signed_zero_error(calibrated_codes)
    except (bench.MeasurementError, steps.BlockError, ReplayError, OSError, KeyError) as error:
        bench.fail(str(error))

    errors = []
    for weight in WEIGHTS:
        name = "e" if weight == bench.LOOP_DAC_WEIGHT else str(weight)
        error = weights[weight] - expected[weight]
        errors.append(abs(error))
        print(f"w_{name}: {weights[weight]:.2f} LSB from the sequencer, {expected[weight]:.2f} from the block run "
              f"({error:+.2f})")
        bench.report(f"weight_{name}_lsb", weights[weight])
        bench.report(f"block_weight_{name}_lsb", expected[weight])
    for name in TESTS:
        print(f"{name}: code {design_codes[name]} with design weights, {calibrated_codes[name]} calibrated")
        bench.report(f"design_code_{name}", design_codes[name])
        bench.report(f"calibrated_code_{name}", calibrated_codes[name])
    bench.report("weight_error_lsb", max(errors))
    bench.report("design_zero_error_lsb", abs(design_zero))
    bench.report("calibrated_zero_error_lsb", abs(calibrated_zero))
    for name, value in extremes.items():
        bench.report(name, value)
    swing, rail_margin = steps.lsb_node_figures(extremes, vdd, corner["vref"])
    bench.report("lsb_swing_v", swing)
    bench.report("lsb_rail_margin_v", rail_margin)
    bench.report("vo_peak_v", max(peaks))
    bench.report("calibration_conversions_run", len(runs_to_make) - len(TESTS))
    bench.report("conversions_rerun", sum(1 for conversion in runs_to_make if conversion.attempts > 1))
    bench.finish()


if __name__ == "__main__":
    main()
