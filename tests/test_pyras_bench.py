import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pyras_bench as bench  # noqa: E402

VDD = 1.2


def bus(prefix, word, width, high=VDD):
    return {f"{prefix}{bit}": high if (word >> bit) & 1 else 0.0 for bit in range(width)}


def run_values(code, coarse, fine, vo_end=0.0):
    values = {"ready_now": VDD, "ready_before": 0.0, "vo_end": vo_end}
    values.update(bus("data", code, 16))
    values.update(bus("coarse", coarse, 8))
    values.update(bus("fine", fine, 8))
    return values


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


# Reading a run

def test_conversion_result_decodes_buses_and_residue():
    coarse_lsb = 2 * VDD / 256
    values = run_values(code=32768 + 256 * (200 - 128) + 32 * 5 + (130 - 127), coarse=200, fine=130,
                        vo_end=-0.5 * coarse_lsb)
    result = bench.conversion_result(values, VDD, VDD)
    assert result["code"] == 51363
    assert result["coarse"] == 200
    assert result["fine"] == 130
    assert result["residue_lsb"] == pytest.approx(32 * 5 - 0.5)


def test_missing_ready_is_refused():
    values = run_values(32768, 127, 127)
    values["ready_now"] = 0.0
    with pytest.raises(bench.MeasurementError, match="READY"):
        bench.conversion_result(values, VDD, VDD)


def test_ready_longer_than_one_cycle_is_refused():
    values = run_values(32768, 127, 127)
    values["ready_before"] = VDD
    with pytest.raises(bench.MeasurementError):
        bench.conversion_result(values, VDD, VDD)


def test_level_between_rails_is_refused():
    values = run_values(32768, 127, 127)
    values["data3"] = 0.6
    with pytest.raises(bench.MeasurementError, match="data3"):
        bench.conversion_result(values, VDD, VDD)


def test_missing_measure_is_refused():
    values = run_values(32768, 127, 127)
    del values["fine7"]
    with pytest.raises(bench.MeasurementError, match="fine7"):
        bench.conversion_result(values, VDD, VDD)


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


# Runs, with a stand-in for ngspice

FAKE_NGSPICE = """#!/bin/sh
# Stand-in for ngspice: {behaviour}
if [ "{behaviour}" = "stalls once" ] && [ -e attempted ]; then
    echo "ready_now = 1.2"
    exit 0
fi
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
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return tmp_path / "runs"


def test_stalled_run_is_repeated_with_the_next_step_limit(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "stalls once")
    conversion = bench.Conversion("zero", 0.0)
    bench.run_conversions([conversion], {"vdd": 1.2, "vref": 1.2}, folder, 60)
    assert conversion.attempts == 2
    assert (conversion.method, conversion.step_limit) == bench.SOLVERS[1]
    assert conversion.values == {"ready_now": 1.2}
    deck = (folder / "zero" / "conversion.sp").read_text()
    assert f"method={bench.SOLVERS[1][0]} " in deck
    assert f" 0 {bench.SOLVERS[1][1]} uic" in deck


def test_run_that_always_stalls_is_refused(tmp_path, monkeypatch):
    folder = fake_environment(tmp_path, monkeypatch, "always stalls")
    conversion = bench.Conversion("zero", 0.0)
    with pytest.raises(bench.MeasurementError, match="every solver setting"):
        bench.run_conversions([conversion], {"vdd": 1.2, "vref": 1.2}, folder, 60)
    assert conversion.attempts == len(bench.SOLVERS)
