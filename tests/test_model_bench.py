import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import pyras_bench  # noqa: E402

RECORD = """design
code 32761 coarse 127 loop 0 fine 122
record
code 3276 coarse 12 loop -2 fine 133
code 62260 coarse 242 loop 2 fine 120
extremes lsb_min 0.210000 lsb_max 0.990000 vo_peak 0.300000
end
"""


def write(tmp_path, text, name="run.record"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Records

def test_record_sections_and_extremes(tmp_path):
    sections = model.read_record(write(tmp_path, RECORD))
    assert sections["design"] == [(32761, 127, 0, 122)]
    assert sections["record"] == [(3276, 12, -2, 133), (62260, 242, 2, 120)]
    assert sections["extremes"] == {"lsb_min_v": 0.21, "lsb_max_v": 0.99, "vo_peak_v": 0.3}


@pytest.mark.parametrize("text", [
    RECORD.replace("end\n", ""),
    RECORD.replace("code 3276 coarse 12", "code 3276 coarse twelve"),
    RECORD.replace("extremes lsb_min 0.210000 lsb_max 0.990000 vo_peak 0.300000\n", ""),
    "code 3276 coarse 12 loop -2 fine 133\nend\n",
])
def test_unfinished_or_garbled_record_is_refused(tmp_path, text):
    with pytest.raises(model.ModelError):
        model.read_record(write(tmp_path, text))


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "none.record")


def test_design_sum_check():
    model.check_design_sum([(32761, 127, 0, 122), (pyras_bench.design_sum(12, -2, 133), 12, -2, 133)])
    with pytest.raises(model.ModelError):
        model.check_design_sum([(32762, 127, 0, 122)])


def test_design_codes_follow_the_bus():
    # 32768 + 256·(12 − 127) + 32·(−2) + 1.5·(133 − 127) = 3273
    assert model.design_codes([(0, 12, -2, 133)]) == [3273]


# Zero error

@pytest.mark.parametrize("zero, expected", [(32770, 2.5), (32765, -2.5)])
def test_signed_zero_error_in_both_directions(zero, expected):
    assert pyras_bench.signed_zero_error({"minus": 3276, "zero": zero, "plus": 62259}) == pytest.approx(expected)


def test_zero_error_needs_every_input():
    with pytest.raises(pyras_bench.MeasurementError):
        pyras_bench.signed_zero_error({"minus": 3276, "plus": 62259})


# Block-run decks

HEADER = """* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.option seed=3
"""


def test_capacitor_library_made_nominal_and_the_rest_kept():
    text = model.nominal_capacitors(HEADER)
    assert ".lib /kit/cornerCAP.lib cap_typ\n" in text
    assert "mos_tt_mismatch" in text
    assert ".option seed=3" in text


def test_header_without_capacitor_library_is_refused():
    with pytest.raises(model.ModelError):
        model.nominal_capacitors(HEADER.replace("cornerCAP", "cornerDIO"))


NETLIST = """* cells
.subckt cdac TOP LSB VIN
+ VREFP VSS
R1 TOP VSS 1
.ends cdac
"""


def test_instance_connects_ports_by_name_across_continuation_lines():
    ports = model.subckt_ports(NETLIST, "cdac")
    assert ports == ["TOP", "LSB", "VIN", "VREFP", "VSS"]
    line = model.instance("x1", "cdac", ports, {"TOP": "t", "LSB": "l", "VIN": "i", "VREFP": "r", "VSS": "0"})
    assert line == "x1 t l i r 0 cdac"


def test_port_without_connection_is_refused():
    ports = model.subckt_ports(NETLIST, "cdac")
    with pytest.raises(model.ModelError):
        model.instance("x1", "cdac", ports, {"TOP": "t"})
    with pytest.raises(model.ModelError):
        model.subckt_ports(NETLIST, "strongarm")


# Parameters from the block runs

FIGURES = {"unit_cap_f": 31.0, "bridge_cap_f": 50.0, "lsb_node_f": 810.0, "top_node_f": 560.0,
           "feedback_cap_f": 96.0, "summing_node_f": 794.0, "ota_gain": 5000.0, "ota_gain_swing": 4000.0,
           "vo_limit_v": 0.5, "ota_offset_v": -0.003, "output_noise_v": 0.001, "sar_offset_v": 0.001,
           "loop_offset_v": -0.0005, "vn_uv": 150.0}


def test_parameters_from_block_figures():
    parameters = model.parameters_from(FIGURES)
    assert parameters["lsb_parasitic_f"] == pytest.approx(810 - 24 * 31 - 50)
    assert parameters["top_parasitic_f"] == pytest.approx(560 - 16 * 31 - 50 * 760 / 810)
    assert parameters["sum_parasitic_f"] == pytest.approx(794 - 560)
    # noise referred to the OTA input by beta = 96 / (96 + 794)
    assert parameters["ota_noise_v"] == pytest.approx(0.001 * 96 / 890)
    assert parameters["ota_offset_v"] == pytest.approx(-0.003)
    assert parameters["sar_noise_v"] == pytest.approx(150e-6)


@pytest.mark.parametrize("name, value", [("unit_cap_f", None), ("ota_gain", 2.0), ("bridge_cap_f", float("nan")),
                                         ("lsb_node_f", 700.0)])
def test_missing_or_implausible_block_figure_is_refused(name, value):
    figures = dict(FIGURES)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises((model.ModelError, pyras_bench.MeasurementError)):
        model.parameters_from(figures)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, {"unit_cap_f": 31.0, "mismatch": 1})
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == ["unit_cap_f = 31.0", "mismatch = 1"]
