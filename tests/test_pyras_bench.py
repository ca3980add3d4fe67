import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pyras_bench as bench  # noqa: E402

VDD = 1.2


def bus(prefix, word, width, high=VDD):
    return {f"{prefix}{bit}": high if (word >> bit) & 1 else 0.0 for bit in range(width)}


def run_values(coarse, loop_bits, fine, vo=None, vin=0.0, code=None):
    """Measures of one conversion; the code on the bus is the design sum unless given."""
    loop_sum = sum(2 * bit - 1 for bit in loop_bits)
    if code is None:
        code = bench.design_sum(coarse, loop_sum, fine)
    vo = vo if vo is not None else [0.0] * 32
    values = {"ready_now": VDD, "ready_before": 0.0, "vo_end": vo[-1], "vin_sampled": vin}
    values.update(bus("data", code, 16))
    values.update(bus("coarse", coarse, 8))
    values.update(bus("fine", fine, 8))
    for cycle, bit, settled in zip(bench.INTEGRATION_CYCLES, loop_bits, vo):
        values[f"e_cycle_{cycle}"] = VDD if bit else 0.0
        values[f"vo_cycle_{cycle}"] = settled
    return values


BALANCED = [1, 0] * 16


# Code figures

def test_exact_codes_give_zero_errors():
    codes = {"minus": 3276.8, "zero": 32768, "plus": 62259.2}
    figures = bench.code_figures(codes)
    assert figures["code_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["zero_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_zero_error_against_line_through_both_ends():
    codes = {"minus": 3276 + 40, "zero": 32768 + 30, "plus": 62259 + 20}
    figures = bench.code_figures(codes)
    assert figures["zero_error_lsb"] == pytest.approx(0.5)


@pytest.mark.parametrize("minus_shift, plus_shift", [(-655, 100), (100, -655)])
def test_code_error_picks_the_worst_input_in_either_order(minus_shift, plus_shift):
    codes = {"minus": 3276.8 + minus_shift, "zero": 32768, "plus": 62259.2 + plus_shift}
    assert bench.code_figures(codes)["code_error_pct"] == pytest.approx(100 * 655 / 65536)


def test_code_error_sign_does_not_cancel():
    codes = {"minus": 3276.8 - 300, "zero": 32768 + 300, "plus": 62259.2 - 300}
    assert bench.code_figures(codes)["code_error_pct"] == pytest.approx(100 * 300 / 65536)


@pytest.mark.parametrize("codes", [
    {"minus": 0, "zero": 32768, "plus": 62259},
    {"minus": 3277, "zero": 32768, "plus": 65535},
    {"minus": 3277, "zero": 32768 + 656, "plus": 62259},
    {"minus": 3277, "zero": 32768 - 656, "plus": 62259},
    {"minus": 3277, "plus": 62259},
])
def test_stuck_clamped_or_missing_codes_are_refused(codes):
    with pytest.raises(bench.MeasurementError):
        bench.code_figures(codes)


# Output sum, worked by hand

@pytest.mark.parametrize("coarse, loop_sum, fine, code", [
    (127, 0, 127, 32768),
    (128, 2, 130, 33093),        # 32768 + 256 + 64 + 4.5 = 33092.5, rounded up
    (12, -4, 120, 3190),         # 32768 - 29440 - 128 - 10.5 = 3189.5
    (127, 0, 126, 32767),        # 32768 - 1.5 = 32766.5, rounded up
    (127, -2, 127, 32704),
    (255, 32, 255, 65535),       # clamped high
    (0, -32, 0, 0),              # clamped low
])
def test_design_sum(coarse, loop_sum, fine, code):
    assert bench.design_sum(coarse, loop_sum, fine) == code


# Reading a run

def test_conversion_result_decodes_buses_loop_and_residue():
    coarse_lsb = 2 * VDD / 256
    bits = [1] * 3 + [0] * 1 + BALANCED[:28]
    vo = [0.01 * k for k in range(32)]
    vo[-1] = -0.5 * coarse_lsb
    values = run_values(coarse=200, loop_bits=bits, fine=130, vo=vo, vin=0.6856)
    result = bench.conversion_result(values, VDD, VDD)
    assert result["coarse"] == 200
    assert result["fine"] == 130
    assert result["loop_sum"] == 2
    assert result["code"] == bench.design_sum(200, 2, 130)
    assert result["unquantized"] == pytest.approx(32768 + 256 * 73 + 64 - 0.75)
    assert result["vo_peak_v"] == pytest.approx(0.30)
    # 0.6856 V is 73.13 coarse LSB above zero, so the ideal coarse code is 200
    assert result["coarse_error_lsb"] == 0


@pytest.mark.parametrize("coarse, error", [(11, -1), (12, 0), (13, 1)])
def test_coarse_error_keeps_its_sign(coarse, error):
    # -0.45 FS is -115.2 coarse LSB, between the thresholds of codes 12 and 13
    values = run_values(coarse=coarse, loop_bits=BALANCED, fine=127, vin=-0.45 * 2 * VDD)
    assert bench.conversion_result(values, VDD, VDD)["coarse_error_lsb"] == error


@pytest.mark.parametrize("first, last", [(-0.3, 0.2), (0.2, -0.3)])
def test_peak_vo_is_the_largest_magnitude_in_either_order(first, last):
    vo = [0.0] * 32
    vo[3], vo[20] = first, last
    values = run_values(coarse=127, loop_bits=BALANCED, fine=127, vo=vo)
    assert bench.conversion_result(values, VDD, VDD)["vo_peak_v"] == pytest.approx(0.3)


def test_code_that_is_not_the_design_sum_is_refused():
    values = run_values(coarse=127, loop_bits=BALANCED, fine=127, code=32768 + 64)
    with pytest.raises(bench.MeasurementError, match="not the sum"):
        bench.conversion_result(values, VDD, VDD)


def test_first_loop_bit_not_forced_is_refused():
    values = run_values(coarse=127, loop_bits=[0, 1] * 16, fine=127)
    with pytest.raises(bench.MeasurementError, match="forced"):
        bench.conversion_result(values, VDD, VDD)


def test_missing_loop_bit_is_refused():
    values = run_values(coarse=127, loop_bits=BALANCED, fine=127)
    del values["e_cycle_30"]
    with pytest.raises(bench.MeasurementError, match="e_cycle_30"):
        bench.conversion_result(values, VDD, VDD)


def test_missing_ready_is_refused():
    values = run_values(127, BALANCED, 127)
    values["ready_now"] = 0.0
    with pytest.raises(bench.MeasurementError, match="READY"):
        bench.conversion_result(values, VDD, VDD)


def test_ready_longer_than_one_cycle_is_refused():
    values = run_values(127, BALANCED, 127)
    values["ready_before"] = VDD
    with pytest.raises(bench.MeasurementError):
        bench.conversion_result(values, VDD, VDD)


def test_level_between_rails_is_refused():
    values = run_values(127, BALANCED, 127)
    values["data3"] = 0.6
    with pytest.raises(bench.MeasurementError, match="data3"):
        bench.conversion_result(values, VDD, VDD)


def test_missing_measure_is_refused():
    values = run_values(127, BALANCED, 127)
    del values["fine7"]
    with pytest.raises(bench.MeasurementError, match="fine7"):
        bench.conversion_result(values, VDD, VDD)


# Deck

def test_deck_takes_the_run_settings():
    conversion = bench.Conversion("slew", -0.45, ripple_vpp=0.03, common_mode_shift=0.1, slew=250.0)
    text = bench.deck_text(conversion)
    assert ".param input_fraction = -0.45\n" in text
    assert ".param ripple_vpp = 0.03\n" in text
    assert ".param common_mode_shift = 0.1\n" in text
    assert ".param slew = 250.0\n" in text
    assert ".option method=gear reltol=1e-3 klu\n" in text
    assert "\ntran 1n 53.125u 0 1.3e-08 uic\n" in text
    assert "vsolver" not in text


def test_deck_puts_a_comb_of_breakpoints_through_each_window():
    conversion = bench.Conversion("zero", 0.0, windows=[[24.41e-6, 24.412e-6, 0], [30e-6, 30.0001e-6, 1]])
    text = bench.deck_text(conversion)
    comb = text[text.index("vsolver"):text.index("\n.control")]
    assert comb.split("\n") == [
        "vsolver solver_comb 0 pwl(0 0 2.441000e-05 0 2.441020e-05 0 2.441040e-05 0 2.441060e-05 0 "
        "2.441080e-05 0 2.441100e-05 0 2.441120e-05 0 2.441140e-05 0 2.441160e-05 0 2.441180e-05 0 "
        "2.441200e-05 0 3.000000e-05 0 3.000005e-05 0 3.000010e-05 0)",
        "rsolver solver_comb 0 1meg",
    ]
    assert ".option method=gear reltol=1e-3 klu\n" in text
    assert "\ntran 1n 53.125u 0 1.3e-08 uic\n" in text


def test_comb_times_keep_rising_where_two_windows_nearly_touch():
    windows = [[10e-6, 10.0005e-6, 0], [10.0005e-6 + 0.1e-9, 10.001e-6, 0]]
    comb = bench.window_comb(windows)
    times = [float(value) for value in comb[comb.index("pwl(") + 4:comb.index(")")].split()[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(10.001e-6)


def test_window_from_the_start_begins_its_comb_after_zero():
    conversion = bench.Conversion("zero", 0.0, windows=[[0.0, 0.4e-9, 0]])
    text = bench.deck_text(conversion)
    assert "vsolver solver_comb 0 pwl(0 0 2.000000e-10 0 4.000000e-10 0 6.000000e-10 0)\n" in text


def test_deck_runs_on_to_a_later_stop():
    conversion = bench.Conversion("minus", -0.45, soa=True, stop_s=113.671875e-6)
    text = bench.deck_text(conversion)
    assert "\ntran 1n 0.000113672 0 1.3e-08 uic\n" in text
    assert ".param SWSOA = 1\n" in text


def test_deck_without_a_setting_line_is_refused():
    template = bench.DECK.read_text().replace(".param slew = 0\n", "")
    with pytest.raises(bench.MeasurementError, match="slew"):
        bench.deck_text(bench.Conversion("zero", 0.0), template)


def test_parse_values_reads_measures_and_skips_other_lines():
    text = "\n".join([
        "ready_now           =  1.200000e+00",
        "vo_end = -3.5e-03",
        "lsbp_max            =  7.452243e-01 at=  4.102834e-05",
        "i_vdda              =  -7.725253e-06 from=  1.464844e-06 to=  5.117188e-05",
        "Error: measure  data3  :  out of interval",
        "data3 = garbled",
        "No. of Data Rows : 746",
    ])
    values = bench.parse_values(text)
    assert values == {"ready_now": 1.2, "vo_end": -3.5e-3, "lsbp_max": 0.7452243, "i_vdda": -7.725253e-06}


# Power and supply rejection

def test_power_adds_every_source_with_its_level():
    values = {"i_vdda": -10e-6, "i_vddd": -5e-6, "i_vrefp": -2e-6, "i_vcm": 1e-6}
    corner = {"vdd": 1.2, "vref": 1.2}
    assert bench.power_uw(values, corner) == pytest.approx(12 + 6 + 2.4 - 0.6)


def test_power_without_a_current_is_refused():
    with pytest.raises(bench.MeasurementError):
        bench.power_uw({"i_vdda": -1e-6}, {"vdd": 1.2, "vref": 1.2})


@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_psrr_of_one_lsb_shift(shift):
    assert bench.psrr_db(0.030, shift, 1.2) == pytest.approx(58.27, abs=0.01)


def test_psrr_falls_6_db_for_twice_the_shift():
    assert bench.psrr_db(0.030, 1.0, 1.2) - bench.psrr_db(0.030, 2.0, 1.2) == pytest.approx(6.02, abs=0.01)


# Fine transfer

@pytest.mark.parametrize("first, second", [(0.4, -1.75), (-1.75, 0.4)])
def test_fine_transfer_error_is_the_largest_distance_in_either_order(first, second):
    results = {"minus": {"code": 3269, "unquantized": 3269 - first},
               "plus": {"code": 62254, "unquantized": 62254 - second}}
    assert bench.fine_transfer_error_lsb(results) == pytest.approx(1.75)


def test_fine_transfer_error_of_a_code_read_high():
    # +0.45 FS at ss_cold before the transfer was mended: 62260 against 62254.2
    results = {"plus": {"code": 62260, "unquantized": 62254.2}}
    assert bench.fine_transfer_error_lsb(results) == pytest.approx(5.8)


def test_fine_transfer_error_without_a_residue_is_refused():
    with pytest.raises(bench.MeasurementError, match="unquantized"):
        bench.fine_transfer_error_lsb({"zero": {"code": 32761}})
    with pytest.raises(bench.MeasurementError):
        bench.fine_transfer_error_lsb({})


# Runs, with a stand-in for ngspice

FAKE_NGSPICE = """#!/bin/sh
# Stand-in for ngspice: {behaviour}
case "{behaviour}" in
    "runs long") sleep 30 ;;
    "one lands") if [ "$(basename "$PWD")" = "fast" ]; then echo "ready_now = 1.2"; exit 0; fi; sleep 30 ;;
    "stalls once") if [ -e attempted ]; then echo "ready_now = 1.2"; exit 0; fi ;;
    "stalls without a time") echo "doAnalyses: TRAN:  Timestep too small; cause unrecorded."; exit 1 ;;
    "tells its niceness") nice >> ../niceness; if [ -e attempted ]; then echo "ready_now = 1.2"; exit 0; fi ;;
    "lands") echo start >> ../starts; sleep 0.5; echo end >> ../starts; echo "ready_now = 1.2"; exit 0 ;;
    "counts") echo "$PWD" >> "$RUN_COUNT"; sleep 1; echo "ready_now = 1.2"; exit 0 ;;
    "first bench fails") echo "$PWD" >> "$RUN_COUNT"; sleep 1
        case "$PWD" in */first/*) exit 3 ;; esac; echo "ready_now = 1.2"; exit 0 ;;
esac
touch attempted
echo "doAnalyses: TRAN:  Timestep too small; time = 4.88e-05"
exit 1
"""


def fake_environment(tmp_path, monkeypatch, behaviour):
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(FAKE_NGSPICE.format(behaviour=behaviour))
    ngspice.chmod(0o755)
    vvp = tmp_path / "sequencer.vvp"
    vvp.write_text("")
    monkeypatch.setattr(bench, "SEQUENCER_VVP", vvp)
    monkeypatch.setenv("PATH", f"{tools}:{bench.os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path / "runs"


def test_stalled_run_is_repeated_with_a_window_around_the_stop(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "stalls once")
    conversion = bench.Conversion("zero", 0.0)
    landed = []
    bench.run_conversions([conversion], folder, 60, landed.append)
    assert conversion.attempts == 2
    assert conversion.windows == [[pytest.approx(48.78e-6), pytest.approx(48.88e-6), 0]]
    assert conversion.values == {"ready_now": 1.2}
    assert landed == [conversion]
    deck = (folder / "zero" / "conversion.sp").read_text()
    assert "vsolver solver_comb 0 pwl(0 0 4.878000e-05 0 4.878020e-05 0 " in deck
    assert " 4.888000e-05 0)\n" in deck


def test_first_run_gives_way_to_the_run_after_a_stop(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "tells its niceness")
    conversion = bench.Conversion("zero", 0.0)
    bench.run_conversions([conversion], folder, 60)
    base = bench.os.nice(0)
    seen = [int(line) for line in (folder / "niceness").read_text().split()]
    assert seen == [base + bench.FIRST_RUN_NICENESS, base]


def test_run_that_always_stalls_is_refused(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "always stalls")
    conversion = bench.Conversion("zero", 0.0)
    with pytest.raises(bench.MeasurementError, match="every 10 ps around it"):
        bench.run_conversions([conversion], folder, 60)
    assert conversion.attempts == len(bench.WINDOW_SPACINGS_S) + 1


def test_stall_without_a_time_is_refused(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "stalls without a time")
    conversion = bench.Conversion("zero", 0.0)
    with pytest.raises(bench.MeasurementError, match="gave no time"):
        bench.run_conversions([conversion], folder, 60)
    assert conversion.attempts == 1


# Solver windows

def test_first_stop_opens_a_window_around_it():
    assert bench.add_window([], 24.43e-6) == [[pytest.approx(24.41e-6), pytest.approx(24.51e-6), 0]]


def test_window_starts_no_earlier_than_zero():
    assert bench.add_window([], 14e-9) == [[0.0, pytest.approx(94e-9), 0]]


def test_stop_inside_a_window_tightens_and_widens_it():
    windows = bench.add_window([[24.41e-6, 24.51e-6, 0]], 24.50e-6)
    assert windows == [[pytest.approx(24.41e-6), pytest.approx(24.58e-6), 1]]


@pytest.mark.parametrize("stops", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_separate_stops_keep_separate_windows_in_time_order(stops):
    windows = []
    for stop in stops:
        windows = bench.add_window(windows, stop)
    assert windows == [[pytest.approx(9.98e-6), pytest.approx(10.08e-6), 0],
                       [pytest.approx(19.98e-6), pytest.approx(20.08e-6), 0]]


@pytest.mark.parametrize("levels", [(0, 2), (2, 0)])
def test_overlapping_windows_join_at_the_tighter_level(levels):
    windows = [[10e-6, 10.1e-6, levels[0]], [10.15e-6, 10.3e-6, levels[1]]]
    joined = bench.add_window(windows, 10.11e-6)
    assert joined == [[pytest.approx(10e-6), pytest.approx(10.3e-6), 2]]


def test_stop_inside_the_tightest_window_is_refused():
    with pytest.raises(bench.MeasurementError, match="around it"):
        bench.add_window([[10e-6, 10.1e-6, len(bench.WINDOW_SPACINGS_S) - 1]], 10.05e-6)


@pytest.mark.parametrize("text", ["doAnalyses: TRAN:  Timestep too small; cause unrecorded.",
                                  "Timestep too small; time = 4.8.8e-5, timestep"])
def test_stop_time_missing_or_garbled_is_refused(text):
    with pytest.raises(bench.MeasurementError):
        bench.stop_time(text)


def test_stop_time_is_read_from_the_log():
    text = "doAnalyses: TRAN:  Timestep too small; time = 2.44323e-05, timestep = 1.625e-20: cause unrecorded."
    assert bench.stop_time(text) == pytest.approx(24.4323e-6)


def test_run_past_the_shared_budget_is_refused(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "runs long")
    conversion = bench.Conversion("zero", 0.0)
    with pytest.raises(bench.MeasurementError, match="time-out"):
        bench.run_conversions([conversion], folder, 1)
    assert conversion.attempts == 1


def test_a_refused_conversion_stops_the_others(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "one lands")
    fast, slow = bench.Conversion("fast", 0.0), bench.Conversion("slow", 0.0)

    def refuse(conversion):
        raise bench.MeasurementError(f"{conversion.name} refused")

    start = bench.time.monotonic()
    with pytest.raises(bench.MeasurementError, match="fast refused"):
        bench.run_conversions([fast, slow], folder, 60, refuse)
    assert bench.time.monotonic() - start < 20
    assert slow.values == {}


def test_jobs_limit_the_conversions_running_at_once(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "lands")
    conversions = [bench.Conversion(name, 0.0) for name in ("a", "b", "c", "d", "e")]
    landed = []
    bench.run_conversions(conversions, folder, 60, landed.append, jobs=2)
    assert sorted(conversion.name for conversion in landed) == ["a", "b", "c", "d", "e"]
    running, most = 0, 0
    for line in (folder / "starts").read_text().split():
        running += 1 if line == "start" else -1
        most = max(most, running)
    assert most == 2


def test_no_jobs_is_refused(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "lands")
    with pytest.raises(bench.MeasurementError, match="0 jobs"):
        bench.run_conversions([bench.Conversion("zero", 0.0)], folder, 60, jobs=0)


# Recorded stops

def test_record_line_reads_back_with_its_stops_in_order():
    line = bench.record_line("tt", "input_fraction=0.0", [2.63822e-05, 1.56326e-05])
    assert line == "tt | input_fraction=0.0 | 2.63822e-05 1.56326e-05"
    assert bench.parse_record_line(line, "here") == (("tt", "input_fraction=0.0"), [2.63822e-05, 1.56326e-05])


def test_record_line_without_stops_reads_none():
    line = bench.record_line("ff_hot", "input_fraction=0.45", [])
    assert line.endswith("| none")
    assert bench.parse_record_line(line, "here") == (("ff_hot", "input_fraction=0.45"), [])


@pytest.mark.parametrize("line", ["tt | input_fraction=0.0", "tt | input_fraction=0.0 | 1.5e-5 x",
                                  "tt | input_fraction=0.0 | -1e-6", " | input_fraction=0.0 | none",
                                  "tt | input_fraction=0.0 | nan"])
def test_garbled_record_line_is_refused(line):
    with pytest.raises(bench.MeasurementError):
        bench.parse_record_line(line, "here")


def test_record_reads_each_deck_and_refuses_a_repeated_one(tmp_path):
    record = tmp_path / "stops.txt"
    record.write_text("# comment\ntt | a=1 | 1e-05\n\nss_cold | a=1 | none\n")
    assert bench.read_stop_record(record) == {("tt", "a=1"): [1e-05], ("ss_cold", "a=1"): []}
    record.write_text("tt | a=1 | 1e-05\ntt | a=1 | 2e-05\n")
    with pytest.raises(bench.MeasurementError, match="twice"):
        bench.read_stop_record(record)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(bench.MeasurementError, match="missing"):
        bench.read_stop_record(tmp_path / "none.txt")


def test_committed_record_reads():
    record = bench.read_stop_record()
    assert all(corner in ("tt", "ss_cold", "ff_hot") for corner, _ in record)


def test_recorded_stops_open_the_windows_of_the_runs_that_found_them():
    conversion = bench.Conversion("ripple", 0.0, ripple_vpp=0.03)
    key = ("tt", bench.settings_key(conversion))
    bench.seed_windows(conversion, "tt", {key: [20e-6, 10e-6]})
    assert conversion.recorded_stops == (20e-6, 10e-6)
    assert conversion.windows == [[pytest.approx(9.98e-6), pytest.approx(10.08e-6), 0],
                                  [pytest.approx(19.98e-6), pytest.approx(20.08e-6), 0]]
    other = bench.Conversion("ripple", 0.0, ripple_vpp=0.03)
    bench.seed_windows(other, "ss_cold", {key: [20e-6]})
    assert other.windows == [] and other.record_key == ("ss_cold", key[1])


@pytest.mark.parametrize("conversion", [bench.Conversion("soa", 0.0, soa=True), bench.Conversion("cal", 0.0, cal=True),
                                        bench.Conversion("saves", 0.0, saves=("v(x)",))])
def test_deck_with_more_than_the_settings_is_not_recorded(conversion):
    assert bench.settings_key(conversion) is None
    bench.seed_windows(conversion, "tt", {})
    assert conversion.record_key is None and conversion.windows == []


def test_run_folder_keeps_the_stops_behind_each_run(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "stalls once")
    conversion = bench.Conversion("zero", 0.0, sequencer=bench.SEQUENCER_VVP)
    bench.seed_windows(conversion, "tt", {("tt", bench.settings_key(conversion)): [1e-05]})
    bench.run_conversions([conversion], folder, 60)
    assert conversion.attempts == 2
    line = (folder / "zero" / bench.STOPS_FILE).read_text().strip()
    assert bench.parse_record_line(line, "here")[1] == [1e-05, pytest.approx(4.88e-05)]


# Conversions shared between benches of one sign-off run

def run_in_threads(runs):
    """Runs (conversion, folder, shared) of two benches at once; returns each bench's error or None."""
    import threading
    errors = [None] * len(runs)

    def run(index, conversion, folder, shared):
        try:
            bench.run_conversions([conversion], folder, 60, shared=shared)
        except bench.MeasurementError as error:
            errors[index] = str(error)

    threads = []
    for index, (conversion, folder, shared) in enumerate(runs):
        threads.append(threading.Thread(target=run, args=(index, conversion, folder, shared)))
        threads[-1].start()
        bench.time.sleep(0.3)
    for thread in threads:
        thread.join()
    return errors


def shared_setup(tmp_path, monkeypatch, behaviour):
    folder = fake_environment(tmp_path, monkeypatch, behaviour)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("RUN_COUNT", str(tmp_path / "count"))
    return folder, tmp_path / "spec" / "shared_conversions"


def test_same_deck_of_two_benches_runs_once(tmp_path, monkeypatch):
    folder, shared = shared_setup(tmp_path, monkeypatch, "counts")
    first, second = bench.Conversion("zero", 0.0), bench.Conversion("clean", 0.0)
    errors = run_in_threads([(first, folder / "first", shared), (second, folder / "second", shared)])
    assert errors == [None, None]
    assert len((tmp_path / "count").read_text().split()) == 1
    assert first.values == second.values == {"ready_now": 1.2}
    assert first.shared_from == "" and second.shared_from.endswith("first/zero")
    assert "read from the run of the same deck in" in bench.run_summary(second)


def test_different_decks_are_not_shared(tmp_path, monkeypatch):
    folder, shared = shared_setup(tmp_path, monkeypatch, "counts")
    first, second = bench.Conversion("clean", 0.0), bench.Conversion("ripple", 0.0, ripple_vpp=0.03)
    assert run_in_threads([(first, folder / "first", shared), (second, folder / "second", shared)]) == [None, None]
    assert len((tmp_path / "count").read_text().split()) == 2
    assert not first.shared_from and not second.shared_from


def test_deck_of_a_bench_that_fails_is_run_by_the_one_waiting(tmp_path, monkeypatch):
    folder, shared = shared_setup(tmp_path, monkeypatch, "first bench fails")
    first, second = bench.Conversion("zero", 0.0), bench.Conversion("clean", 0.0)
    errors = run_in_threads([(first, folder / "first", shared), (second, folder / "second", shared)])
    assert "ngspice ended with 3" in errors[0] and errors[1] is None
    runs = (tmp_path / "count").read_text().split()
    assert len(runs) == 2 and runs[1].endswith("second/clean")
    assert second.values == {"ready_now": 1.2} and not second.shared_from


def test_other_cells_make_another_deck_and_another_comment_does_not(tmp_path, monkeypatch):
    shared_setup(tmp_path, monkeypatch, "counts")
    conversion = bench.Conversion("zero", 0.0)
    (tmp_path / "cells.spice").write_text("* The cells of bench convert\nr1 a b 1k\n")
    before = bench.share_key(conversion)
    (tmp_path / "cells.spice").write_text("* The cells of bench supply_ripple\nr1 a b 1k\n")
    assert bench.share_key(conversion) == before
    (tmp_path / "cells.spice").write_text("* The cells of bench convert\nr1 a b 2k\n")
    assert bench.share_key(conversion) != before


def test_decks_are_shared_only_inside_a_sign_off_spec_folder(tmp_path):
    assert bench.shared_folder(tmp_path / "spec" / "convert" / "tt") == (tmp_path / "spec" / "shared_conversions").resolve()
    assert bench.shared_folder(tmp_path / "sim" / "convert" / "tt") is None
