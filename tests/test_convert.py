import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import convert  # noqa: E402
import pyras_bench as bench  # noqa: E402


# Inputs

def test_no_argument_converts_all_three_inputs():
    assert convert.inputs_to_convert([]) == {"minus": -0.45, "zero": 0.0, "plus": 0.45}


def test_zero_argument_converts_zero_alone():
    assert convert.inputs_to_convert(["zero"]) == {"zero": 0.0}


@pytest.mark.parametrize("arguments", [["plus"], ["zero", "zero"], ["zero", "plus"], ["Zero"], ["--zero"], [""]])
def test_other_arguments_are_refused(arguments):
    with pytest.raises(bench.MeasurementError):
        convert.inputs_to_convert(arguments)


# Zero alone

@pytest.mark.parametrize("code", [32761, 32775])
def test_zero_alone_code_error_is_its_distance_from_mid_scale(code):
    assert convert.zero_alone_figures({"zero": code})["code_error_pct"] == pytest.approx(100 * 7 / 65536)


def test_zero_alone_has_no_zero_error():
    assert "zero_error_lsb" not in convert.zero_alone_figures({"zero": 32768})


@pytest.mark.parametrize("codes", [{}, {"plus": 62259}, {"zero": 32768 + 656}, {"zero": 32768 - 656}, {"zero": 0}])
def test_zero_alone_refuses_a_missing_or_far_code(codes):
    with pytest.raises(bench.MeasurementError):
        convert.zero_alone_figures(codes)


def test_unknown_argument_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        convert.main(["minus"])
    assert stop.value.code == 1
    assert (tmp_path / "bench_status").read_text().startswith("refused:")
