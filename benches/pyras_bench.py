"""Transistor conversions of the Pyras core in ngspice, with the sequencer in Icarus through d_cosim."""

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 65536
ZERO_CODE = 32768
ZERO_WINDOW = 655
TEST_INPUTS = {"minus": -0.45, "zero": 0.0, "plus": 0.45}

SEQUENCER_VVP = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
DECK = ROOT / "benches" / "conversion.sp"
CORE = ROOT / "circuits" / "adc_core.spice"

# Design values of the output sum
GAIN = 16 / 3
CODE_CENTRE = 127
INTEGRATION_CYCLES = range(10, 42)

# Time for all runs of one bench, reruns included
# With the model's runs beside them, no conversion of the sign-off run had landed after 40 minutes on
# 8 cores, so one that stops twice can't finish within an hour.
BUDGET_S = 120 * 60
# Time for the long runs of the make targets, whose decks run two conversions or stop more often, and
# which share the machine with each other
LONG_RUN_BUDGET_S = 8 * 60 * 60

# Solver settings
# A conversion runs with Gear, reltol 1e-3, a 13 ns step limit and the KLU solver, which took 11 %
# off the run time with the same time points. Where ngspice stops with 'Timestep too small', the run
# starts again from zero with the same setting, which retraces the same points, and a comb of
# breakpoints, each of which cuts the step and the integration order, covers a short window around
# the stop. A stop inside a window makes its comb finer. ngspice starts each try of a step from the
# iterate on which the last one failed, and the kit's PSP models have no voltage limiting, so a step
# whose first try diverged fails however far it is cut. Small steps keep the first try from
# diverging. Options can't be changed for a stretch of a run, because a resumed run keeps the
# options that its analysis started with.
SOLVER_OPTIONS = "method=gear reltol=1e-3 klu"
STEP_LIMIT_S = 13e-9
WINDOW_SPACINGS_S = (0.2e-9, 0.05e-9, 0.01e-9)
WINDOW_BEFORE_S = 20e-9
WINDOW_AFTER_S = 80e-9
MAX_RUNS = 16
# A first run gives way to the runs after a stop, which are the longest chains of a bench when every
# core is busy. Priority changes only the order in which the processes get a core, not their points.
FIRST_RUN_NICENESS = 5
STOP_TIME = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
# Stops of earlier runs of the sign-off decks, written by benches/solver_stops.py. A stop is
# repeatable on the same deck, so a conversion whose deck is in the record starts with the windows of
# its recorded stops and lands in one run where it needed several. A stop that the record does not
# hold still opens a window and runs the conversion again.
SOLVER_STOPS = ROOT / "benches" / "solver_stops.txt"
STOPS_FILE = "solver_stops.txt"


class MeasurementError(Exception):
    """A run that gives no trustworthy figure."""


@dataclass
class Conversion:
    name: str
    input_fraction: float
    ripple_vpp: float = 0.0
    common_mode_shift: float = 0.0
    slew: float = 0.0
    soa: bool = False
    stop_s: float = 0.0
    values: dict = field(default_factory=dict)
    seconds: float = 0.0
    windows: list = field(default_factory=list)
    attempts: int = 0
    cal: bool = False
    sequencer: Path = SEQUENCER_VVP
    saves: tuple = ()
    control: str = ""
    # Corner and deck settings under which its stops are recorded, and the recorded stops
    record_key: tuple = None
    recorded_stops: tuple = ()
    new_stops: list = field(default_factory=list)
    # The run of the same deck that another bench of the sign-off run made, where this one was read
    shared_from: str = ""
    share: Path = None
    lock: object = None


# Deck

DECK_SETTINGS = {
    "input_fraction": r"^\.param input_fraction = .*$",
    "common_mode_shift": r"^\.param common_mode_shift = .*$",
    "ripple_vpp": r"^\.param ripple_vpp = .*$",
    "slew": r"^\.param slew = .*$",
    "swsoa": r"^\.param SWSOA = \d$",
    "soa_record": r"^set soa_record = \d$",
    "cal": r"^vcal cal_request 0 .*$",
    "method": r"^\.option method=.*$",
    "step_limit": r"^tran 1n (\S+) 0 \S+ uic$",
}


def deck_text(conversion, template=None):
    """The conversion deck with this run's input, ripple and solver windows filled in."""
    text = DECK.read_text() if template is None else template
    replacements = {
        "input_fraction": f".param input_fraction = {conversion.input_fraction!r}",
        "common_mode_shift": f".param common_mode_shift = {conversion.common_mode_shift!r}",
        "ripple_vpp": f".param ripple_vpp = {conversion.ripple_vpp!r}",
        "slew": f".param slew = {conversion.slew!r}",
        "swsoa": f".param SWSOA = {int(conversion.soa)}",
        "soa_record": f"set soa_record = {int(conversion.soa)}",
        "cal": "vcal cal_request 0 {vdd}" if conversion.cal else "vcal cal_request 0 0",
        "method": f".option {SOLVER_OPTIONS}",
        "step_limit": None,
    }
    for key, pattern in DECK_SETTINGS.items():
        expression = re.compile(pattern, re.MULTILINE)
        matches = expression.findall(text)
        if len(matches) != 1:
            raise MeasurementError(f"the conversion deck has {len(matches)} lines for {key}, not one")
        if key == "step_limit":
            stop = f"{conversion.stop_s:.6g}" if conversion.stop_s else matches[0]
            text = expression.sub(f"tran 1n {stop} 0 {STEP_LIMIT_S:.3g} uic", text)
        else:
            text = expression.sub(replacements[key], text)
    if conversion.windows:
        text = _insert_before(text, r"^\.control$", window_comb(conversion.windows))
    if conversion.saves:
        text = _insert_before(text, r"^tran 1n ", "save " + " ".join(conversion.saves) + "\n")
    if conversion.control:
        text = _insert_before(text, r"^\.endc$", conversion.control.rstrip("\n") + "\n")
    return text


def window_comb(windows):
    """A source held at 0 V whose PWL corners put a breakpoint every spacing through each window."""
    corners = []
    for start, end, level in windows:
        spacing = WINDOW_SPACINGS_S[level]
        count = math.ceil((end - start) / spacing - 1e-6)
        # A window's last corner may pass the start of the next one when the two nearly touch
        corners += [time for time in (max(start, spacing) + index * spacing for index in range(count + 1))
                    if not corners or time > corners[-1]]
    points = " ".join(f"{time:.6e} 0" for time in corners)
    return (f"* Breakpoints around the stops of earlier runs\nvsolver solver_comb 0 pwl(0 0 {points})\n"
            "rsolver solver_comb 0 1meg\n")


def add_window(windows, stop_s):
    """Windows after a stop at stop_s: a new one at the first level, or the one holding it one level
    tighter and wider. Windows that come to overlap are joined at the tighter level."""
    if not math.isfinite(stop_s) or stop_s < 0:
        raise MeasurementError(f"ngspice stopped at {stop_s} s, not a time in the run")
    start, end, level = stop_s - WINDOW_BEFORE_S, stop_s + WINDOW_AFTER_S, 0
    kept = []
    for window in windows:
        if window[0] <= stop_s <= window[1]:
            level = max(level, window[2] + 1)
        if window[0] <= end and start <= window[1]:
            start, end, level = min(start, window[0]), max(end, window[1]), max(level, window[2])
        else:
            kept.append(window)
    if level >= len(WINDOW_SPACINGS_S):
        raise MeasurementError(f"timestep too small at {stop_s * 1e6:.4f} us with breakpoints every "
                               f"{WINDOW_SPACINGS_S[-1] * 1e12:.0f} ps around it")
    return sorted(kept + [[max(start, 0.0), end, level]])


def stop_time(text):
    """Time of the 'Timestep too small' stop in an ngspice log."""
    match = STOP_TIME.search(text)
    if not match:
        raise MeasurementError("ngspice stopped with 'Timestep too small' and gave no time")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasurementError(f"ngspice stopped at an unreadable time {match.group(1)!r}") from None


def describe_windows(windows):
    return ", ".join(f"breakpoints every {WINDOW_SPACINGS_S[level] * 1e12:.0f} ps from {start * 1e6:.3f} to "
                     f"{end * 1e6:.3f} us" for start, end, level in windows)


# Record of solver stops

def settings_key(conversion):
    """The deck settings under which a conversion's stops are recorded, or None for a deck that has
    more than these settings (SOA, calibration, saves, its own sequencer or stop time)."""
    if (conversion.soa or conversion.cal or conversion.saves or conversion.control or conversion.stop_s
            or Path(conversion.sequencer) != Path(SEQUENCER_VVP)):
        return None
    return (f"input_fraction={conversion.input_fraction!r} ripple_vpp={conversion.ripple_vpp!r} "
            f"common_mode_shift={conversion.common_mode_shift!r} slew={conversion.slew!r}")


def record_line(corner, settings, stops):
    """One line of the record: corner | settings | stops in the order they came, or 'none'."""
    times = " ".join(f"{stop:.6g}" for stop in stops) if stops else "none"
    return f"{corner} | {settings} | {times}"


def parse_record_line(line, where):
    """(corner, settings) and the stops of one record line; a garbled line is refused."""
    fields = [field.strip() for field in line.split("|")]
    if len(fields) != 3 or not fields[0] or not fields[1] or not fields[2]:
        raise MeasurementError(f"{where}: {line!r} is not 'corner | settings | stops'")
    corner, settings, times = fields
    if times == "none":
        return (corner, settings), []
    stops = []
    for time_text in times.split():
        try:
            stop = float(time_text)
        except ValueError:
            raise MeasurementError(f"{where}: {time_text!r} is not a time") from None
        if not math.isfinite(stop) or stop < 0:
            raise MeasurementError(f"{where}: {time_text!r} is not a time in a run")
        stops.append(stop)
    return (corner, settings), stops


def read_stop_record(path=None):
    """Recorded stops by (corner, settings). The record is part of the benches, so a missing or
    garbled one is refused."""
    path = Path(SOLVER_STOPS if path is None else path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, stops = parse_record_line(line, f"{path.name} line {number}")
        if key in record:
            raise MeasurementError(f"{path.name} line {number}: {key[0]} {key[1]} is recorded twice")
        record[key] = stops
    return record


def windows_from_stops(stops):
    """The windows that the stops opened, in the order that they came."""
    windows = []
    for stop in stops:
        windows = add_window(windows, stop)
    return windows


def seed_windows(conversion, corner_name, record):
    """Starts a conversion with the windows of its recorded stops."""
    settings = settings_key(conversion)
    if settings is None:
        return
    conversion.record_key = (corner_name, settings)
    conversion.recorded_stops = tuple(record.get(conversion.record_key, ()))
    conversion.windows = windows_from_stops(conversion.recorded_stops)


def write_run_stops(conversion, run_folder):
    """The stops behind the windows of the run now starting, for benches/solver_stops.py."""
    if conversion.record_key is None:
        return
    stops = list(conversion.recorded_stops) + conversion.new_stops
    (Path(run_folder) / STOPS_FILE).write_text(record_line(*conversion.record_key, stops) + "\n")


# Conversions shared between benches

def shared_folder(folder):
    """Folder in which the benches of one sign-off run share the conversions of identical decks, or
    None outside a sign-off run's spec folder. Sign-off empties the folder at the start of each run,
    so nothing is shared between runs."""
    spec = Path(folder).resolve().parent.parent
    return spec / "shared_conversions" if spec.name == "spec" else None


def share_key(conversion):
    """Hash of everything that a conversion's run reads: its deck, the cells, the corner's header,
    the core, the sequencer image and the ngspice set-up. Comment lines of the included netlists are
    left out: sign-off names the bench in the first line of the cells."""
    digest = hashlib.sha256(deck_text(conversion).encode())
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], CORE):
        lines = Path(path).read_text(errors="replace").splitlines()
        digest.update(b"\0" + "\n".join(line for line in lines if not line.startswith("*")).encode())
    digest.update(b"\0" + Path(conversion.sequencer).read_bytes())
    digest.update(b"\0" + SPICEINIT.encode() + os.environ["PDK_ROOT"].encode())
    return digest.hexdigest()[:32]


def _claim(conversion):
    """'run' where this bench now holds the deck, 'landed' where another bench's run of it was read,
    and 'taken' while another bench runs it. A bench holds a deck through an exclusive lock on its
    file, which the system lets go when the bench ends, however it ends."""
    conversion.share.parent.mkdir(parents=True, exist_ok=True)
    lock = open(conversion.share.with_suffix(".lock"), "a")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        lock.close()
        return "taken"
    landed = conversion.share.with_suffix(".json")
    if landed.exists():
        try:
            _read_shared(conversion, landed)
        finally:
            lock.close()
        return "landed"
    conversion.lock = lock
    return "run"


def _read_shared(conversion, landed):
    try:
        run = json.loads(landed.read_text())
        text = Path(run["log"]).read_text(errors="replace")
        conversion.seconds, conversion.attempts = float(run["seconds"]), int(run["attempts"])
        conversion.windows, conversion.shared_from = run["windows"], run["folder"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{conversion.name}: the shared run in {landed} can't be read: {error}") from None
    conversion.values = parse_values(text)


def _publish(conversion, log_path):
    """Writes where the landed run lies for the other benches, then lets the deck go."""
    if conversion.lock is None:
        return
    landed = conversion.share.with_suffix(".json")
    run = {"log": str(Path(log_path).resolve()), "seconds": conversion.seconds, "attempts": conversion.attempts,
           "windows": conversion.windows, "folder": str(Path(log_path).resolve().parent)}
    partial = landed.with_suffix(".part")
    partial.write_text(json.dumps(run))
    partial.replace(landed)
    _let_go(conversion)


def _let_go(conversion):
    if conversion.lock is not None:
        conversion.lock.close()
        conversion.lock = None


def _insert_before(text, pattern, lines):
    """Lines added to the deck ahead of the one line that matches pattern."""
    expression = re.compile(pattern, re.MULTILINE)
    matches = list(expression.finditer(text))
    if len(matches) != 1:
        raise MeasurementError(f"the conversion deck has {len(matches)} lines matching {pattern}, not one")
    at = matches[0].start()
    return text[:at] + lines + text[at:]


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


# Runs

def prepare_folder(conversion, folder):
    run_folder = Path(folder) / conversion.name
    run_folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (run_folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    # ngspice folds the deck to lower case, so the image keeps a lower-case name whatever its own
    links = {"sequencer.vvp": conversion.sequencer, "header.spice": Path(os.environ["SIGNOFF_HEADER"]),
             "cells.spice": Path(os.environ["SIGNOFF_NETLIST"]), "adc_core.spice": CORE}
    for name, target in links.items():
        link = run_folder / name
        if link.exists() or link.is_symlink():
            link.unlink()
        link.symlink_to(Path(target).resolve())
    (run_folder / "conversion.sp").write_text(deck_text(conversion))
    write_run_stops(conversion, run_folder)
    return run_folder


def run_conversions(conversions, folder, budget_s, on_finish=None, jobs=None, shared=None):
    """Runs every conversion as its own ngspice process, side by side, each in its own folder.

    A run that stops with 'Timestep too small' starts again at once with a solver window around the
    stop, and all runs share one time budget. Every other failure, a conversion that stops inside
    its tightest window or in each of MAX_RUNS runs, and a run still going when the budget is spent
    end the bench. on_finish(conversion) is
    called as each conversion lands. With jobs, at most that many run at a time, the rest waiting
    in order. With a shared folder, a deck that another bench runs is waited for and read from
    that bench's run instead of run twice; if that bench ends without it, this one runs it.
    """
    for image in {Path(conversion.sequencer) for conversion in conversions}:
        if not image.exists():
            raise MeasurementError(f"{image} is missing: run make first")
    if jobs is not None and jobs < 1:
        raise MeasurementError(f"{jobs} jobs can run no conversion")
    if shared is not None:
        for conversion in conversions:
            conversion.share = Path(shared) / share_key(conversion)
    deadline = time.monotonic() + budget_s
    waiting = list(conversions)
    first = waiting[:] if jobs is None else waiting[:jobs]
    del waiting[:len(first)]
    state = _Runs(folder, deadline, on_finish, waiting)
    try:
        for conversion in first:
            state.begin(conversion)
        state.watch()
    finally:
        # A refusal, a failed run or an interrupt must not leave ngspice processes or held decks behind
        for _, process, log, _, _ in state.running:
            process.kill()
            process.wait()
            log.close()
        for conversion in conversions:
            _let_go(conversion)


class _Runs:
    """The conversions of one bench: running, waiting for another bench's run, or queued."""

    def __init__(self, folder, deadline, on_finish, waiting):
        self.folder, self.deadline, self.on_finish, self.waiting = folder, deadline, on_finish, waiting
        self.running, self.held, self.failures = [], [], []

    def begin(self, conversion):
        """Starts a conversion, or reads or waits for another bench's run of the same deck."""
        claim = _claim(conversion) if conversion.share is not None and conversion.lock is None else "run"
        if claim == "run":
            self.running.append(_start(conversion, self.folder))
        elif claim == "taken":
            self.held.append(conversion)
        else:
            self.land(conversion)

    def land(self, conversion):
        if self.on_finish:
            self.on_finish(conversion)
        if self.waiting:
            self.begin(self.waiting.pop(0))

    def watch(self):
        # Waiting runs start as others land, and a stopped run restarts itself, so none waits on an empty list
        while (self.running or self.held) and not self.failures:
            time.sleep(0.2)
            for conversion in list(self.held):
                self.held.remove(conversion)
                if time.monotonic() >= self.deadline:
                    self.failures.append(f"{conversion.name}: time-out waiting for another bench's run of its deck")
                else:
                    self.begin(conversion)
            for entry in list(self.running):
                self.check(entry)
        if self.failures:
            raise MeasurementError("; ".join(self.failures))

    def check(self, entry):
        conversion, process, log, log_path, start = entry
        status = process.poll()
        if status is None and time.monotonic() < self.deadline:
            return
        if status is None:
            process.kill()
            process.wait()
            status = "time-out"
        self.running.remove(entry)
        conversion.seconds += time.monotonic() - start
        log.close()
        text = log_path.read_text(errors="replace")
        if status == 0 and "Timestep too small" not in text:
            conversion.values = parse_values(text)
            _publish(conversion, log_path)
            self.land(conversion)
        elif status != "time-out" and "Timestep too small" in text:
            try:
                stopped_at = stop_time(text)
                conversion.windows = add_window(conversion.windows, stopped_at)
            except MeasurementError as error:
                self.failures.append(f"{conversion.name}: {error}")
                return
            conversion.new_stops.append(stopped_at)
            print(f"{conversion.name}: timestep too small at {stopped_at * 1e6:.4f} us after "
                  f"{conversion.seconds:.0f} s, run again with {describe_windows(conversion.windows)}",
                  flush=True)
            if conversion.attempts >= MAX_RUNS:
                self.failures.append(f"{conversion.name}: timestep too small in each of {MAX_RUNS} runs")
            else:
                self.running.append(_start(conversion, self.folder))
        else:
            self.failures.append(f"{conversion.name}: ngspice ended with {status}")


def _start(conversion, folder):
    conversion.attempts += 1
    run_folder = prepare_folder(conversion, folder)
    log_path = run_folder / f"ngspice.{conversion.attempts}.log"
    log = open(log_path, "w")
    niceness = FIRST_RUN_NICENESS if conversion.attempts == 1 else 0
    process = subprocess.Popen(["ngspice", "-b", "conversion.sp"], cwd=run_folder,
                               stdout=log, stderr=subprocess.STDOUT, preexec_fn=lambda: os.nice(niceness))
    return conversion, process, log, log_path, time.monotonic()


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


def read_loop_sum(values, vdd, cycles):
    """Sum of the loop bits over the integration cycles, E_1 forced to +1."""
    loop_bits = [logic_bit(required(values, f"e_cycle_{cycle}"), vdd, f"E in cycle {cycle}") for cycle in cycles]
    if loop_bits[0] != 1:
        raise MeasurementError("the first loop bit is not forced to +1")
    return sum(2 * bit - 1 for bit in loop_bits)


def design_sum(coarse, loop_sum, fine):
    """The sequencer's output sum with design weights: quarter LSB, rounded once, clamped."""
    quarter = 4 * ZERO_CODE + 1024 * (coarse - CODE_CENTRE) + 128 * loop_sum + 6 * (fine - CODE_CENTRE)
    return min(max((quarter + 2) // 4, 0), CODES - 1)


def conversion_result(values, vdd, vref):
    """Codes, loop bits and settled integrator outputs of one conversion.

    The code on the bus must equal the design sum of the coarse code, the loop bits and the fine
    code read from the same run, so a run read at the wrong times is refused.
    """
    if logic_bit(required(values, "ready_now"), vdd, "READY") != 1:
        raise MeasurementError("READY is missing")
    if logic_bit(required(values, "ready_before"), vdd, "READY") != 0:
        raise MeasurementError("READY is high for more than one cycle")
    code = read_word(values, "data", 16, vdd)
    coarse = read_word(values, "coarse", 8, vdd)
    fine = read_word(values, "fine", 8, vdd)
    loop_sum = read_loop_sum(values, vdd, INTEGRATION_CYCLES)
    if design_sum(coarse, loop_sum, fine) != code:
        raise MeasurementError(f"code {code} is not the sum of coarse {coarse}, loop {loop_sum:+d} "
                               f"and fine {fine}")
    settled = [required(values, f"vo_cycle_{cycle}") for cycle in INTEGRATION_CYCLES]
    coarse_lsb = 2 * vref / 256
    unquantized = (ZERO_CODE + 256 * (coarse - CODE_CENTRE) + 32 * loop_sum
                   + 8 / GAIN * required(values, "vo_end") / coarse_lsb)
    ideal_coarse = math.floor(required(values, "vin_sampled") / coarse_lsb + CODE_CENTRE + 0.5)
    return {"code": code, "coarse": coarse, "fine": fine, "loop_sum": loop_sum,
            "coarse_error_lsb": coarse - ideal_coarse, "vo_peak_v": max(abs(vo) for vo in settled),
            "unquantized": unquantized}


# Calibration conversions

LOOP_DAC_WEIGHT = 8
CENTRE_CODE = 0x80
CALIBRATION_CYCLES = range(1, 55)
BUS_LEVELS = ("cal", "sampin", "sampvo", "int", "rst", "ecal", "t", "e") + tuple(f"d{bit}" for bit in range(7, -1, -1))

# Every bus level in the middle of both phases of cycles 1 to 54 (cycle 0 is cut short by the reset)
CALIBRATION_CONTROL = """* Calibration bus in the middle of each phase
let cycle = 1
while cycle < 55
  let t_phase1 = (cycle - 0.25) * 976.5625e-9
  let t_phase2 = (cycle + 0.25) * 976.5625e-9
  foreach level {levels}
    meas tran bus_level find v($level) at=$&t_phase1
    echo "{{$level}}_phase1_cycle_$&cycle = $&bus_level"
    meas tran bus_level find v($level) at=$&t_phase2
    echo "{{$level}}_phase2_cycle_$&cycle = $&bus_level"
  end
  let cycle = cycle + 1
end
""".format(levels=" ".join(BUS_LEVELS))
CALIBRATION_SAVES = ("v(cal)", "v(sampin)", "v(sampvo)", "v(int)", "v(rst)", "v(ecal)", "v(t)")


def integration_cycles(weight):
    return range(34 if weight == LOOP_DAC_WEIGHT else 10, 42)


def calibration_set(weight, set_b):
    """Bus levels (code, T, E) of set A or B of a weight; E is None where the loop drives it."""
    if weight == LOOP_DAC_WEIGHT:
        return (CENTRE_CODE | 0x08, 0, 0) if set_b else (CENTRE_CODE, 0, 1)
    measured = 1 << weight
    above = CENTRE_CODE & ~(2 * measured - 1)
    return (above | (measured - 1), 1, None) if set_b else (above | measured, 0, None)


def calibration_controls(weight, cycle):
    """SAMPIN, SAMPVO, INT, RST, CAL and ECAL of a calibration conversion in one cycle."""
    integration = cycle in integration_cycles(weight)
    return {"cal": 1, "sampin": 0, "sampvo": int(cycle in (1, 42, 43, 44, 45)), "int": int(integration),
            "rst": int(not integration and (cycle < 42 or cycle >= 54)),
            "ecal": int(integration and weight == LOOP_DAC_WEIGHT)}


def check_calibration_bus(values, vdd, weight, pass_index):
    """Refuses a run whose bus is not that of the calibration step (weight, pass_index)."""
    def level(name, phase, cycle):
        key = f"{name}_phase{phase}_cycle_{cycle}"
        return logic_bit(required(values, key), vdd, key)

    for cycle in CALIBRATION_CYCLES:
        for name, expected in calibration_controls(weight, cycle).items():
            for phase in (1, 2):
                if level(name, phase, cycle) != expected:
                    raise MeasurementError(f"{name.upper()} is {1 - expected} in phase {phase} of cycle {cycle}")
    for cycle in integration_cycles(weight):
        for phase in (1, 2):
            exchanged = (phase == 2) != (pass_index % 2 == 1)
            code, termination, loop_dac = calibration_set(weight, exchanged)
            seen = sum(level(f"d{bit}", phase, cycle) << bit for bit in range(8))
            if seen != code or level("t", phase, cycle) != termination:
                raise MeasurementError(f"D = 0x{seen:02x}, T = {level('t', phase, cycle)} in phase {phase} of cycle "
                                       f"{cycle}, not set {'B' if exchanged else 'A'} (0x{code:02x}, T = {termination})")
            if loop_dac is not None and level("e", phase, cycle) != loop_dac:
                raise MeasurementError(f"E is {1 - loop_dac} in phase {phase} of cycle {cycle}, not set "
                                       f"{'B' if exchanged else 'A'}")


def calibration_result(values, vdd, weight, pass_index):
    """Reading of one calibration conversion from its bus, in LSB, checked against the sequencer's own.

    A bit weight reads m = 32·ΣE + 1.5·(D_f − 127) over 32 cycles with the loop closed, C_E reads
    m = 6·(D_f − 127) over 8 cycles with the loop open. DATA carries the sequencer's reading in
    quarter LSB, which must agree exactly.
    """
    for name in ("ready_now", "ready_before"):
        if logic_bit(required(values, name), vdd, "READY") != 0:
            raise MeasurementError("READY is high in a calibration conversion")
    check_calibration_bus(values, vdd, weight, pass_index)
    fine = read_word(values, "fine", 8, vdd)
    cycles = integration_cycles(weight)
    if weight == LOOP_DAC_WEIGHT:
        loop_sum = 0
        reading = 6 * (fine - CODE_CENTRE)
    else:
        loop_sum = read_loop_sum(values, vdd, cycles)
        reading = 32 * loop_sum + 1.5 * (fine - CODE_CENTRE)
    own = read_word(values, "data", 16, vdd)
    own = (own - CODES if own >= CODES // 2 else own) / 4
    if own != reading:
        raise MeasurementError(f"the sequencer read {own:g} LSB where the bus gives {reading:g} "
                               f"(loop {loop_sum:+d}, fine {fine})")
    settled = [required(values, f"vo_cycle_{cycle}") for cycle in cycles]
    return {"reading_lsb": reading, "loop_sum": loop_sum, "fine": fine,
            "vo_peak_v": max(abs(vo) for vo in settled)}


def convert(conversions, corner, folder, budget_s=BUDGET_S):
    """Runs the conversions side by side and reads each; any conversion without a result ends the bench.

    Each conversion starts with the windows of its recorded stops, and a deck that another bench of
    the same sign-off run also converts is run once for both. Each conversion is printed as it
    lands, with its code, run time and the runs that it needed.
    """
    record = read_stop_record()
    for conversion in conversions:
        seed_windows(conversion, corner["name"], record)
    results = {}

    def landed(conversion):
        result = conversion_result(conversion.values, corner["vdd"], corner["vref"])
        results[conversion.name] = result
        print(f"{conversion.name}: code {result['code']} (coarse {result['coarse']}, loop {result['loop_sum']:+d}, "
              f"fine {result['fine']}), unquantized {result['unquantized']:.2f}, peak V_o {result['vo_peak_v']:.3f} V, "
              f"{conversion.seconds:.0f} s, {run_summary(conversion)}", flush=True)

    run_conversions(conversions, folder, budget_s, landed, shared=shared_folder(folder))
    for conversion in conversions:
        check_code(conversion.name, results[conversion.name]["code"])
    return results


def run_summary(conversion):
    """The runs that a conversion needed, its solver windows, and where it was run if another bench ran it."""
    recorded = len(conversion.recorded_stops)
    if conversion.attempts <= 1:
        summary = "one run"
        if conversion.windows:
            summary += f" with {describe_windows(conversion.windows)}"
    else:
        summary = f"{conversion.attempts} runs, the last with {describe_windows(conversion.windows)}"
    if recorded:
        summary += f", {recorded} of its stops from the record"
    if conversion.shared_from:
        summary += f", read from the run of the same deck in {conversion.shared_from}"
    return summary


def report_runs(conversions, results):
    """Run time, reruns and loop figures of every conversion, and the worst over them."""
    for conversion in conversions:
        report(f"runtime_{conversion.name}_s", conversion.seconds)
        report(f"runs_{conversion.name}", conversion.attempts)
    report("conversions_rerun", sum(1 for conversion in conversions if conversion.attempts > 1))
    report("vo_peak_v", max(result["vo_peak_v"] for result in results.values()))
    report("fine_transfer_error_lsb", fine_transfer_error_lsb(results))


def fine_transfer_error_lsb(results):
    """Largest distance between a code and its unquantized residue, which the V_o transfer and the fine
    step's quantization and rounding make."""
    if not results:
        raise MeasurementError("no conversion to read the fine transfer from")
    return max(abs(required(result, "code") - required(result, "unquantized")) for result in results.values())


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
    return {"code_error_pct": 100 * error / CODES, "zero_error_lsb": abs(signed_zero_error(codes))}


def signed_zero_error(codes):
    """Zero-input code less the line through the codes of -0.45 and +0.45 of full scale, signed."""
    for name in TEST_INPUTS:
        if name not in codes:
            raise MeasurementError(f"no code for the {name} input")
    return codes["zero"] - (codes["plus"] + codes["minus"]) / 2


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
    print(f"{name} = {value:.6g}", flush=True)


def write_status(text):
    """One line in the run folder that the make targets read: 'ok' or the reason for refusing."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        (Path(folder) / "bench_status").write_text(text + "\n")


def finish():
    write_status("ok")


def fail(message):
    print(f"refused: {message}", flush=True)
    write_status(f"refused: {message}")
    sys.exit(1)
