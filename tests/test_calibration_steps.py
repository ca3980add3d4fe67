import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calibration_steps as steps  # noqa: E402
import pyras_bench as bench  # noqa: E402

VDD = 1.2
BIT7, LOOP_DAC = 7, bench.LOOP_DAC_WEIGHT


def calibration_values(weight, pass_index, loop_bits=None, fine=127, reading=None):
    """Measures of a clean calibration conversion; DATA carries the reading unless given."""
    values = {"ready_now": 0.0, "ready_before": 0.0}
    for cycle in bench.CALIBRATION_CYCLES:
        for phase in (1, 2):
            levels = dict(bench.calibration_controls(weight, cycle))
            levels.update({"t": 1, "e": 1})
            levels.update({f"d{bit}": int(bit == 7) for bit in range(8)})
            if cycle in bench.integration_cycles(weight):
                exchanged = (phase == 2) != (pass_index % 2 == 1)
                code, termination, loop_dac = bench.calibration_set(weight, exchanged)
                levels.update({f"d{bit}": (code >> bit) & 1 for bit in range(8)})
                levels["t"] = termination
                if loop_dac is not None:
                    levels["e"] = loop_dac
            for name, level in levels.items():
                values[f"{name}_phase{phase}_cycle_{cycle}"] = VDD * level
    loop_bits = loop_bits if loop_bits is not None else [1, 0] * 16
    for cycle in range(10, 42):
        values[f"e_cycle_{cycle}"] = VDD * loop_bits[cycle - 10]
        values[f"vo_cycle_{cycle}"] = 0.01 * (cycle - 10)
    for bit in range(8):
        values[f"fine{bit}"] = VDD * ((fine >> bit) & 1)
    if reading is None:
        if weight == LOOP_DAC:
            reading = 6 * (fine - 127)
        else:
            reading = 32 * sum(2 * bit - 1 for bit in loop_bits) + 1.5 * (fine - 127)
    word = int(round(4 * reading)) & 0xFFFF
    for bit in range(16):
        values[f"data{bit}"] = VDD * ((word >> bit) & 1)
    return values


# Sets and controls

def test_sets_follow_the_bus_table():
    assert bench.calibration_set(0, False) == (0x81, 0, None)
    assert bench.calibration_set(0, True) == (0x80, 1, None)
    assert bench.calibration_set(3, False) == (0x88, 0, None)
    assert bench.calibration_set(3, True) == (0x87, 1, None)
    assert bench.calibration_set(BIT7, False) == (0x80, 0, None)
    assert bench.calibration_set(BIT7, True) == (0x7F, 1, None)
    assert bench.calibration_set(LOOP_DAC, False) == (0x80, 0, 1)
    assert bench.calibration_set(LOOP_DAC, True) == (0x88, 0, 0)


def test_loop_dac_integrates_eight_cycles_with_ecal():
    integrating = [cycle for cycle in bench.CALIBRATION_CYCLES if bench.calibration_controls(LOOP_DAC, cycle)["int"]]
    assert integrating == list(range(34, 42))
    assert all(bench.calibration_controls(LOOP_DAC, cycle)["ecal"] for cycle in integrating)
    assert bench.calibration_controls(LOOP_DAC, 33)["rst"] == 1
    assert not any(bench.calibration_controls(BIT7, cycle)["ecal"] for cycle in bench.CALIBRATION_CYCLES)


# Readings

def test_bit_reading_from_loop_and_fine_code():
    loop_bits = [1] * 17 + [0] * 15
    result = bench.calibration_result(calibration_values(BIT7, 0, loop_bits, fine=130), VDD, BIT7, 0)
    assert result["loop_sum"] == 2
    assert result["reading_lsb"] == pytest.approx(64 + 4.5)
    assert result["vo_peak_v"] == pytest.approx(0.31)


def test_negative_bit_reading():
    loop_bits = [1] + [0] * 17 + [1] * 14
    result = bench.calibration_result(calibration_values(0, 1, loop_bits, fine=120), VDD, 0, 1)
    assert result["reading_lsb"] == pytest.approx(-64 - 10.5)


def test_loop_dac_reading_counts_the_fine_code_four_times():
    result = bench.calibration_result(calibration_values(LOOP_DAC, 1, fine=122), VDD, LOOP_DAC, 1)
    assert result["reading_lsb"] == pytest.approx(-30)
    assert result["vo_peak_v"] == pytest.approx(0.31)


def test_reading_that_differs_from_the_sequencer_is_refused():
    values = calibration_values(BIT7, 0, fine=130, reading=4.0)
    with pytest.raises(bench.MeasurementError, match="sequencer read"):
        bench.calibration_result(values, VDD, BIT7, 0)


@pytest.mark.parametrize("name, value, message", [
    ("cal_phase2_cycle_30", 0.0, "CAL is 0"),
    ("sampin_phase1_cycle_5", VDD, "SAMPIN is 1"),
    ("int_phase2_cycle_42", VDD, "INT is 1"),
    ("int_phase1_cycle_10", 0.0, "INT is 0"),
    ("ecal_phase2_cycle_20", VDD, "ECAL is 1"),
    ("sampvo_phase2_cycle_1", 0.0, "SAMPVO is 0"),
    ("ready_now", VDD, "READY"),
])
def test_bus_off_the_calibration_is_refused(name, value, message):
    values = calibration_values(BIT7, 0)
    values[name] = value
    with pytest.raises(bench.MeasurementError, match=message):
        bench.calibration_result(values, VDD, BIT7, 0)


def test_wrong_order_of_the_sets_is_refused():
    values = calibration_values(BIT7, 1)
    with pytest.raises(bench.MeasurementError, match="not set A"):
        bench.calibration_result(values, VDD, BIT7, 0)


def test_wrong_weight_is_refused():
    values = calibration_values(0, 0)
    with pytest.raises(bench.MeasurementError, match="not set"):
        bench.calibration_result(values, VDD, BIT7, 0)


def test_loop_dac_level_is_checked_in_both_phases():
    values = calibration_values(LOOP_DAC, 0)
    values["e_phase1_cycle_36"] = 0.0
    with pytest.raises(bench.MeasurementError, match="E is 0 in phase 1 of cycle 36"):
        bench.calibration_result(values, VDD, LOOP_DAC, 0)


def test_unforced_first_loop_bit_is_refused():
    values = calibration_values(BIT7, 0, loop_bits=[0, 1] * 16)
    with pytest.raises(bench.MeasurementError, match="forced"):
        bench.calibration_result(values, VDD, BIT7, 0)


def test_missing_or_undecided_level_is_refused():
    values = calibration_values(BIT7, 0)
    del values["t_phase1_cycle_12"]
    with pytest.raises(bench.MeasurementError, match="not measured"):
        bench.calibration_result(values, VDD, BIT7, 0)
    values = calibration_values(BIT7, 0)
    values["fine3"] = 0.6
    with pytest.raises(bench.MeasurementError, match="neither low nor high"):
        bench.calibration_result(values, VDD, BIT7, 0)


# Deck

def test_plain_conversion_deck_is_unchanged():
    conversion = bench.Conversion("zero", 0.0)
    text = bench.deck_text(conversion)
    assert "vcal cal_request 0 0\n" in text
    assert bench.CALIBRATION_CONTROL not in text


def test_calibration_deck_holds_cal_high_and_reads_the_bus():
    conversion = bench.Conversion("bit7_pass0", 0.0, cal=True, saves=("v(cal)", "v(int)"),
                                  control=bench.CALIBRATION_CONTROL)
    text = bench.deck_text(conversion)
    assert "vcal cal_request 0 {vdd}\n" in text
    assert text.index("save v(cal) v(int)") < text.index("\ntran 1n ")
    assert text.index("bus_level") < text.index(".endc")
    assert text.index("bus_level") > text.index("\ntran 1n ")


def test_deck_without_its_end_of_control_is_refused():
    conversion = bench.Conversion("bit7_pass0", 0.0, cal=True, control="echo x = 1\n")
    template = bench.DECK.read_text().replace(".endc", "")
    with pytest.raises(bench.MeasurementError, match="endc"):
        bench.deck_text(conversion, template)


def test_missing_sequencer_image_is_refused(tmp_path):
    conversion = bench.Conversion("bit0_pass0", 0.0, cal=True, sequencer=tmp_path / "none.vvp")
    with pytest.raises(bench.MeasurementError, match="none.vvp is missing"):
        bench.run_conversions([conversion], tmp_path, 10)


# Pairs and block run

def test_delta_is_half_the_difference_and_keeps_its_sign():
    readings = {"bit0_pass0": 10.0, "bit0_pass1": 4.0, "bit7_pass0": -20.0, "bit7_pass1": 30.0,
                "loop_dac_pass0": 6.0, "loop_dac_pass1": 6.0}
    pairs = steps.pair_figures(readings)
    assert pairs["bit0"] == {"delta": 3.0, "offset": 7.0}
    assert pairs["bit7"] == {"delta": -25.0, "offset": 5.0}
    assert pairs["loop_dac"] == {"delta": 0.0, "offset": 6.0}


def block_values(exchange_fc, top_ff=560.0, lsb=(0.25, 0.95)):
    values = {"top_p_ff": top_ff, "top_n_ff": top_ff, "lsbp_max_v": lsb[1], "lsbp_min_v": lsb[0],
              "lsbn_max_v": lsb[1], "lsbn_min_v": lsb[0]}
    for index in (1, 2, 3):
        values[f"exchange_{index}_p_fc"] = exchange_fc / 2
        values[f"exchange_{index}_n_fc"] = -exchange_fc / 2
    return values


def test_block_run_scales_by_one_msb_unit():
    unit_fc = 2 * 31.0 * 1.2
    runs = {"unit": block_values(unit_fc), "bit0": block_values(unit_fc / 4096 * 3),
            "bit7": block_values(-unit_fc / 4096 * 20, lsb=(0.2, 0.9)), "loop_dac": block_values(0.0)}
    expected, spread, unit_cap, top, extremes = steps.block_weights(runs, 1.2)
    assert expected["bit0"] == pytest.approx(3.0)
    assert expected["bit7"] == pytest.approx(-20.0)
    assert expected["loop_dac"] == pytest.approx(0.0)
    assert unit_cap == pytest.approx(31.0)
    assert top == pytest.approx(560.0)
    assert extremes["lsbp_min_v"] == pytest.approx(0.2)
    assert extremes["lsbp_max_v"] == pytest.approx(0.95)


def test_block_run_without_a_unit_swing_is_refused():
    runs = {name: block_values(0.0) for name in ("unit", "bit0", "bit7", "loop_dac")}
    with pytest.raises(steps.BlockError, match="MSB unit"):
        steps.block_weights(runs, 1.2)


def test_ota_offset_from_a_reading_offset():
    # 100 LSB of 36.62 uV, seen through 16 units of 31 fF against 560 fF on the summing node
    assert steps.ota_offset_mv(100, 1.2, 31.0, 560.0) == pytest.approx(100 * 2.4 / 65536 * 16 * 31 / 560 * 1e3)
    assert steps.ota_offset_mv(-100, 1.2, 31.0, 560.0) < 0


@pytest.mark.parametrize("low_p, high_n", [(0.05, 1.1), (0.1, 1.18)])
def test_lsb_node_worst_swing_in_either_side(low_p, high_n):
    extremes = {"lsbp_max_v": 0.9, "lsbp_min_v": low_p, "lsbn_max_v": high_n, "lsbn_min_v": 0.3}
    swing, margin = steps.lsb_node_figures(extremes, 1.2, 1.2)
    assert swing == pytest.approx(max(0.6 - low_p, high_n - 0.6))
    assert margin == pytest.approx(min(low_p, 1.2 - high_n))


def test_cdac_instance_by_port_name():
    netlist = ".subckt cdac TOP LSB VIN\n+ RPB7 RN0 VDD VSS\n.ends\n"
    ports = steps.subckt_ports(netlist, "cdac")
    assert ports == ["TOP", "LSB", "VIN", "RPB7", "RN0", "VDD", "VSS"]
    assert steps.cdac_instance("xcdacn", ports, "n") == "xcdacn topn lsbn vin rpbn7 rnn0 vdd 0 cdac"
    with pytest.raises(steps.BlockError, match="MIDX"):
        steps.cdac_instance("xcdacp", ports + ["MIDX"], "p")


def test_weight_deck_takes_the_sets():
    ports = ["TOP", "LSB", "VDD", "VSS"]
    text = steps.weight_deck(steps.weight_sets()["bit7"], ports)
    assert ".param code_a = 128\n" in text
    assert ".param code_b = 127\n" in text
    assert ".param termination_b = 1\n" in text
    assert "xcdacp topp lsbp vdd 0 cdac" in text
    assert "{instance" not in text
