"""Transistor conversions of the Pyras core in ngspice, with the sequencer in Icarus through d_cosim."""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.0 / 1.024e6
CODES = 65536
ZERO_CODE = 32768
ZERO_WINDOW = 655
TEST_INPUTS = {"minus": -0.45, "zero": 0.0, "plus": 0.45}

# Cycle plan of the sequencer, as times in one conversion
SEQUENCER_VVP = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
OUTPUT_CYCLE = 52
COARSE_CYCLE = 20
LAST_INTEGRATION_CYCLE = 41
RAMP = 50e-9

# Integration methods and step limits, tried in turn when ngspice stops with 'Timestep too small'
SOLVERS = (("trap", 10e-9), ("gear", 13e-9), ("gear", 7e-9), ("trap", 13e-9), ("trap", 7e-9))


class MeasurementError(Exception):
    """A run that gives no trustworthy figure."""


def cycle_start(cycle):
    """The clock's first rising edge ends cycle 0; cycle c starts at T/2 + (c - 1) T."""
    return PERIOD / 2 + (cycle - 1) * PERIOD


@dataclass
class Conversion:
    name: str
    input_fraction: float
    ripple_vpp: float = 0.0
    common_mode_shift: float = 0.0
    values: dict = field(default_factory=dict)
    seconds: float = 0.0
    method: str = SOLVERS[0][0]
    step_limit: float = SOLVERS[0][1]
    attempts: int = 0


# Deck

def deck_text(conversion, corner):
    vdd = corner["vdd"]
    vref = corner["vref"]
    vin = conversion.input_fraction * 2 * vref
    vicm = vref / 2 + conversion.common_mode_shift
    t_ready = cycle_start(OUTPUT_CYCLE) + 0.75 * PERIOD
    t_stop = cycle_start(OUTPUT_CYCLE) + 0.9 * PERIOD
    t_coarse = cycle_start(COARSE_CYCLE) + 0.75 * PERIOD
    t_vo = cycle_start(LAST_INTEGRATION_CYCLE + 1) - 10e-9
    t_power = (cycle_start(2), cycle_start(OUTPUT_CYCLE + 1))

    if conversion.ripple_vpp:
        half = conversion.ripple_vpp / 2
        # The ripple steps 20 ns after each clock edge, as a busy digital neighbour would
        ripple = f"pulse({-half} {half} {PERIOD / 2 + 20e-9} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})"
    else:
        ripple = "0"

    outputs = ([f"d{bit}" for bit in range(7, -1, -1)] + ["e", "sampin", "sampvo", "int", "rst", "ready", "calbusy"]
               + [f"data{bit}" for bit in range(15, -1, -1)])
    digital = " ".join(f"q_{name}" for name in outputs)
    analog = " ".join(outputs)

    measures = [f"meas tran ready_now find v(ready) at={t_ready}",
                f"meas tran ready_before find v(ready) at={t_ready - PERIOD}"]
    measures += [f"meas tran data{bit} find v(data{bit}) at={t_ready}" for bit in range(16)]
    measures += [f"meas tran coarse{bit} find v(d{bit}) at={t_coarse}" for bit in range(8)]
    measures += [f"meas tran fine{bit} find v(d{bit}) at={t_ready}" for bit in range(8)]
    measures += ["let vo = v(xcore.outp) - v(xcore.outn)", f"meas tran vo_end find vo at={t_vo}"]
    for node in ("lsbp", "lsbn"):
        measures += [f"meas tran {node}_max max v(xcore.{node}) from={cycle_start(1)} to={t_stop}",
                     f"meas tran {node}_min min v(xcore.{node}) from={cycle_start(1)} to={t_stop}"]
    for source in ("vdda", "vddd", "vrefp", "vcm"):
        measures += [f"meas tran i_{source} avg i({source}) from={t_power[0]} to={t_power[1]}"]
    measure_block = "\n".join(measures)

    return f"""* Pyras conversion {conversion.name}, input {conversion.input_fraction} of full scale
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {ROOT / "circuits" / "adc_core.spice"}
.option method={conversion.method} reltol=1e-3

* Supplies and references through their source impedance
* Every source ramps up from 0 V and the run starts from zero (uic), because the floating top plates
* and summing nodes give the circuit no DC operating point.
vdda vdda_source 0 pwl(0 0 {RAMP} {vdd})
vripple vdda_source vdda_ripple {ripple}
rdda vdda_ripple vdda 1
vddd vddd_source 0 pwl(0 0 {RAMP} {vdd})
rddd vddd_source vddd 1
vrefp vrefp_source 0 pwl(0 0 {RAMP} {vref})
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0
rrefn vrefn_source vrefn 10
vcm vcm_source 0 pwl(0 0 {RAMP} {vref / 2})
rcm vcm_source vcm 10

* Sensor with its filter capacitor
vinp vinp_source 0 pwl(0 0 {RAMP} {vicm + vin / 2})
rinp vinp_source vinp 1k
cinp vinp 0 50p
vinn vinn_source 0 pwl(0 0 {RAMP} {vicm - vin / 2})
rinn vinn_source vinn 1k
cinn vinn 0 50p

* Clock and reset
vclk clk_source 0 pulse(0 {vdd} {PERIOD / 2} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {PERIOD / 4} 0 {PERIOD / 4 + 1e-9} {vdd})
rrst rst_source rst_n 50
vcal cal 0 0

* Sequencer
atobits [clk rst_n cal cmpsar cmpdsm] [q_clk q_rst_n q_cal q_cmpsar q_cmpdsm] tobits
.model tobits adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
asequencer [q_clk q_rst_n q_cal q_cmpsar q_cmpdsm] [{digital}] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
atolevels [{digital}] [{analog}] tolevels
.model tolevels dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

xcore vinp vinn vrefp vrefn vcm clk d7 d6 d5 d4 d3 d2 d1 d0 e sampin sampvo int rst cmpsar cmpdsm
+ vdda vddd 0 adc_core

.control
save v(ready) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(data15) v(data14) v(data13) v(data12) v(data11) v(data10) v(data9) v(data8)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xcore.outp) v(xcore.outn) v(xcore.lsbp) v(xcore.lsbn) i(vdda) i(vddd) i(vrefp) i(vcm)
tran 1n {t_stop} 0 {conversion.step_limit} uic
{measure_block}
.endc
.end
"""


SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


# Runs

def run_conversions(conversions, corner, folder, timeout_s):
    """Runs every conversion as its own ngspice process, side by side, each in its own folder.

    A run that stops with 'Timestep too small' is run again with the next solver setting. Every other
    failure, and a run that fails with every setting, ends the bench.
    """
    if not SEQUENCER_VVP.exists():
        raise MeasurementError(f"{SEQUENCER_VVP} is missing: run make first")
    pending = list(conversions)
    for method, step_limit in SOLVERS:
        for conversion in pending:
            conversion.method = method
            conversion.step_limit = step_limit
        pending = _run_side_by_side(pending, corner, folder, timeout_s)
        if not pending:
            return
    names = ", ".join(conversion.name for conversion in pending)
    raise MeasurementError(f"{names}: timestep too small with every solver setting")


def _run_side_by_side(conversions, corner, folder, timeout_s):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    running = []
    for conversion in conversions:
        conversion.attempts += 1
        run_folder = Path(folder) / conversion.name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
        link = run_folder / "sequencer.vvp"
        if link.exists() or link.is_symlink():
            link.unlink()
        link.symlink_to(SEQUENCER_VVP)
        (run_folder / "conversion.sp").write_text(deck_text(conversion, corner))
        log_path = run_folder / f"ngspice.{conversion.attempts}.log"
        log = open(log_path, "w")
        process = subprocess.Popen(["ngspice", "-b", "conversion.sp"], cwd=run_folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        running.append((conversion, process, log, log_path, time.monotonic()))

    failures = []
    stalled = []
    for conversion, process, log, log_path, start in running:
        try:
            status = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            process.kill()
            status = "time-out"
        conversion.seconds += time.monotonic() - start
        log.close()
        text = log_path.read_text(errors="replace")
        if status == 0 and "Timestep too small" not in text:
            conversion.values = parse_values(text)
        elif status != "time-out" and "Timestep too small" in text:
            print(f"{conversion.name}: timestep too small with {conversion.method} and a "
                  f"{conversion.step_limit * 1e9:.0f} ns step limit")
            stalled.append(conversion)
        else:
            failures.append(f"{conversion.name}: ngspice ended with {status}")
    if failures:
        raise MeasurementError("; ".join(failures))
    return stalled


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)", re.IGNORECASE)


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


# Figures

def logic_bit(voltage, vdd, name):
    """A bridged logic level, refused when it sits between the rails."""
    if voltage > 0.9 * vdd:
        return 1
    if voltage < 0.1 * vdd:
        return 0
    raise MeasurementError(f"{name} reads {voltage:.3f} V, neither low nor high")


def read_word(values, prefix, width, vdd):
    word = 0
    for bit in range(width):
        name = f"{prefix}{bit}"
        if name not in values:
            raise MeasurementError(f"{name} was not measured")
        word |= logic_bit(values[name], vdd, name) << bit
    return word


def required(values, name):
    if name not in values:
        raise MeasurementError(f"{name} was not measured")
    return values[name]


def conversion_result(values, vdd, vref):
    """Output code, codes on the bus and the unquantized residue of one conversion."""
    if logic_bit(required(values, "ready_now"), vdd, "READY") != 1:
        raise MeasurementError("READY is missing")
    if logic_bit(required(values, "ready_before"), vdd, "READY") != 0:
        raise MeasurementError("READY is high for more than one cycle")
    code = read_word(values, "data", 16, vdd)
    coarse = read_word(values, "coarse", 8, vdd)
    fine = read_word(values, "fine", 8, vdd)
    loop_part = code - ZERO_CODE - 256 * (coarse - 128) - (fine - 127)
    coarse_lsb = 2 * vref / 256
    residue = loop_part + required(values, "vo_end") / coarse_lsb
    return {"code": code, "coarse": coarse, "fine": fine, "residue_lsb": residue}


def ideal_code(fraction):
    return ZERO_CODE + fraction * CODES


def check_code(name, code):
    if code <= 0 or code >= CODES - 1:
        raise MeasurementError(f"{name} code {code} is clamped")


def check_zero(code):
    if abs(code - ZERO_CODE) > ZERO_WINDOW:
        raise MeasurementError(f"zero-input code {code} lies outside {ZERO_CODE} +/- {ZERO_WINDOW}")


def code_figures(codes):
    """code_error_pct and zero_error_lsb from the codes of the three test inputs."""
    for name in TEST_INPUTS:
        if name not in codes:
            raise MeasurementError(f"no code for the {name} input")
        check_code(name, codes[name])
    check_zero(codes["zero"])
    error = max(abs(codes[name] - ideal_code(fraction)) for name, fraction in TEST_INPUTS.items())
    line_at_zero = (codes["plus"] + codes["minus"]) / 2
    return {"code_error_pct": 100 * error / CODES, "zero_error_lsb": abs(codes["zero"] - line_at_zero)}


def power_uw(values, corner):
    """Power drawn from both supplies and the references, from the transient's average currents."""
    total = 0.0
    levels = {"vdda": corner["vdd"], "vddd": corner["vdd"], "vrefp": corner["vref"], "vcm": corner["vref"] / 2}
    for source, level in levels.items():
        total += -level * required(values, f"i_{source}")
    return 1e6 * total


def psrr_db(ripple_vpp, residue_shift_lsb, vref, resolution_lsb=0.01):
    """Supply rejection from the shift of the unquantized residue; the shift is floored at its resolution."""
    lsb = 2 * vref / CODES
    shift = max(abs(residue_shift_lsb), resolution_lsb) * lsb
    return 20 * math.log10(ripple_vpp / shift)


def corner_from_environment():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ.get("SIGNOFF_VREF", vdd))
        folder = os.environ["SIGNOFF_DIR"]
        os.environ["SIGNOFF_HEADER"]
        os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set: run this bench through signoff") from None
    return {"vdd": vdd, "vref": vref, "name": os.environ.get("SIGNOFF_CORNER", "?")}, folder


def report(name, value):
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"refused: {message}")
    sys.exit(1)
