import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calibrate  # noqa: E402
import pyras_bench as bench  # noqa: E402

CDAC = """* cells
.subckt cdac TOP LSB
XC7A TOP bottom7 cap_cmim w=4.5u l=4.5u
XC7B TOP bottom7 cap_cmim w=4.5u l=4.5u
XC5A TOP bottom5 cap_cmim w=4.5u l=4.5u
XC1A LSB bottom1 cap_cmim w=4.5u l=4.5u
.ends
.subckt other A
XC7A A 0 cap_cmim w=4.5u l=4.5u
.ends
"""

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


# Planted array

def test_planted_units_are_lengthened_in_the_cdac_only():
    text = calibrate.planted_netlist(CDAC)
    assert "XC7A TOP bottom7 cap_cmim w=4.5u l=4.545u" in text
    assert "XC7B TOP bottom7 cap_cmim w=4.5u l=4.5u" in text
    assert "XC5A TOP bottom5 cap_cmim w=4.5u l=4.59u" in text
    assert "XC1A LSB bottom1 cap_cmim w=4.5u l=4.86u" in text
    assert "XC7A A 0 cap_cmim w=4.5u l=4.5u" in text


def test_netlist_without_a_planted_unit_is_refused():
    with pytest.raises(calibrate.ReplayError, match="XC5A"):
        calibrate.planted_netlist(CDAC.replace("XC5A", "XC5Z"))
    with pytest.raises(calibrate.ReplayError, match="no cdac"):
        calibrate.planted_netlist(CDAC.replace("cdac", "array"))


# Decisions

def test_decisions_of_one_step_are_kept():
    text = "1 7 1 44 rise 1\n1 7 1 10 fall 0\n1 7 2 44 rise 0\n0 0 0 3 rise 1\n"
    assert calibrate.parse_decisions(text, True, 7, 1) == {(44, 0): 1, (10, 1): 0}
    assert calibrate.parse_decisions(text, False) == {(3, 0): 1}


def test_garbled_or_unknown_decisions_are_refused():
    with pytest.raises(calibrate.ReplayError, match="garbled"):
        calibrate.parse_decisions("1 7 1 44 up 1\n", True, 7, 1)
    with pytest.raises(calibrate.ReplayError, match="garbled"):
        calibrate.parse_decisions("1 7 1 forty rise 1\n", True, 7, 1)
    with pytest.raises(calibrate.ReplayError, match="unknown"):
        calibrate.parse_decisions("1 7 1 44 rise x\n", True, 7, 1)
    with pytest.raises(calibrate.ReplayError, match="no decision"):
        calibrate.parse_decisions("1 7 1 44 rise 1\n", True, 6, 1)
    with pytest.raises(calibrate.ReplayError, match="two rise"):
        calibrate.parse_decisions("1 7 1 44 rise 1\n1 7 1 44 rise 0\n", True, 7, 1)


# Block weights

def test_block_weights_follow_the_sequencers_sums():
    deltas = {weight: 0.0 for weight in calibrate.WEIGHTS}
    weights = calibrate.block_weights(deltas)
    assert [weights[k] for k in range(8)] == [256 * 2 ** k for k in range(8)]
    assert weights[bench.LOOP_DAC_WEIGHT] == 2048
    deltas[0], deltas[7], deltas[bench.LOOP_DAC_WEIGHT] = 10.0, -40.0, 3.0
    weights = calibrate.block_weights(deltas)
    assert weights[0] == 266
    assert weights[1] == 522
    assert weights[7] == 32768 + 10 * 64 - 40
    assert weights[bench.LOOP_DAC_WEIGHT] == 2048 + 10 * 4 + 3


# Replay

def synthetic_run(weight_zero_fine=(255, 0)):
    """Decisions with every loop comparison low; the fine step of weight 0 reads all ones in passes 0
    and 2 and all zeros in passes 1 and 3, every other fine step all zeros. Test conversions decide bit 7
    high and every other bit low."""
    calibration, readings = {}, {}
    for weight in calibrate.WEIGHTS:
        for pass_index in calibrate.PASSES:
            fine_high = weight == 0 and pass_index % 2 == 0
            record = {}
            for cycle in range(10, 42):
                record[(cycle, 1)] = 0
            for cycle in range(46, 54):
                record[(cycle, 0)] = int(fine_high)
            calibration[(weight, pass_index)] = record
            fine = weight_zero_fine[0] if fine_high else weight_zero_fine[1]
            if weight == bench.LOOP_DAC_WEIGHT:
                readings[(weight, pass_index)] = 4 * 6 * (fine - 127)
            else:
                readings[(weight, pass_index)] = 128 * -30 + 6 * (fine - 127)
    test = {(cycle, 0): int(cycle == 2) for cycle in list(range(2, 10)) + list(range(46, 54))}
    test.update({(cycle, 1): 0 for cycle in range(10, 42)})
    tests = {name: dict(test) for name in calibrate.TESTS}
    codes = {name: bench.design_sum(0x80, -30, 0) for name in calibrate.TESTS}
    return calibration, readings, tests, codes


@needs_icarus
def test_replay_gives_hand_worked_weights(tmp_path):
    calibration, readings, tests, codes = synthetic_run()
    weights, calibrated = calibrate.replay(calibration, readings, tests, codes, tmp_path)
    # w_0 = 1024 + (2·(-3072) - 2·(-4602) + 2) >> 2 = 1789 quarter LSB; each weight above adds its base
    quarters = [1789, 2813, 5626, 11252, 22504, 45008, 90016, 180032]
    assert [weights[k] for k in range(8)] == [q / 4 for q in quarters]
    assert weights[bench.LOOP_DAC_WEIGHT] == 11252 / 4
    # Coarse 0x80, loop sum -30, fine 0: bit 7 high and bits 6 to 0 low, in 1/256 LSB
    total = 256 * 32768 - 64 * 6 * 127 + 11252 * -30 + 64 * quarters[7] - 64 * sum(quarters[:7])
    assert calibrated == {name: (total + 128) // 256 for name in calibrate.TESTS}


@needs_icarus
def test_replay_refuses_a_reading_that_the_run_did_not_give(tmp_path):
    calibration, readings, tests, codes = synthetic_run()
    readings[(3, 2)] += 4
    with pytest.raises(calibrate.ReplayError, match="1 mismatches"):
        calibrate.replay(calibration, readings, tests, codes, tmp_path)


@needs_icarus
def test_replay_refuses_a_missing_decision(tmp_path):
    calibration, readings, tests, codes = synthetic_run()
    del calibration[(5, 1)][(47, 0)]
    with pytest.raises(calibrate.ReplayError, match="1 missing"):
        calibrate.replay(calibration, readings, tests, codes, tmp_path)


def test_replay_output_without_its_figures_is_refused():
    with pytest.raises(calibrate.ReplayError, match="no missing"):
        calibrate.replay_figures("mismatches = 0\n")
    log = "missing = 0\nmismatches = 0\n" + "".join(f"weight_{k}_q = {1024 << k}\n" for k in range(8))
    with pytest.raises(calibrate.ReplayError, match="weight_e_q"):
        calibrate.replay_figures(log)
    log += "weight_e_q = 8192\ncalibrated_code_0 = 3277\ncalibrated_code_1 = 32768\n"
    with pytest.raises(calibrate.ReplayError, match="calibrated_code_2"):
        calibrate.replay_figures(log)
    weights, codes = calibrate.replay_figures(log + "calibrated_code_2 = 62259\n")
    assert weights[7] == 32768 and weights[bench.LOOP_DAC_WEIGHT] == 2048
    assert codes == {"minus": 3277, "zero": 32768, "plus": 62259}


# Repeated passes

@needs_icarus
def test_passes_two_and_three_repeat_the_outputs_of_passes_zero_and_one(tmp_path):
    # 9 weights, two pairs each, and every output change of each pair compared
    compared = calibrate.check_repeated_passes(tmp_path)
    assert compared > 18 * 20


@needs_icarus
def test_pass_comparison_sees_the_exchanged_sets(tmp_path):
    image = tmp_path / "pass_repeat.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(calibrate.SEQUENCER), str(calibrate.PASS_REPEAT)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), "+weight=3", "+pass=0", "+other=1"],
                            capture_output=True, text=True)
    with pytest.raises(calibrate.ReplayError, match="differ"):
        calibrate.pass_comparison(result.stdout, result.returncode, 3, 0, 1)


def test_pass_comparison_counts_and_refusals():
    assert calibrate.pass_comparison("compared = 78\nmismatches = 0\n", 0, 0, 0, 2) == 78
    with pytest.raises(calibrate.ReplayError, match="differ 3 times"):
        calibrate.pass_comparison("compared = 78\nmismatches = 3\n", 0, 0, 0, 2)
    with pytest.raises(calibrate.ReplayError, match="no output change"):
        calibrate.pass_comparison("compared = 0\nmismatches = 0\n", 0, 0, 0, 2)
    for garbled in ("", "compared = 78\n", "compared = 7x\nmismatches = 0\n", "FATAL: give +weight=W\n"):
        with pytest.raises(calibrate.ReplayError, match="gave no figure"):
            calibrate.pass_comparison(garbled, 0, 0, 0, 2)
    with pytest.raises(calibrate.ReplayError, match="gave no figure"):
        calibrate.pass_comparison("compared = 78\nmismatches = 0\n", 1, 0, 0, 2)


def test_only_passes_zero_and_one_run_on_transistors(tmp_path, monkeypatch):
    monkeypatch.setattr(calibrate, "compile_image", lambda sources, defines, image: image)
    names = [run.name for run in calibrate.conversions(tmp_path)]
    assert names == [f"w{w}_pass{p}" for w in range(9) for p in (0, 1)] + list(calibrate.TESTS)
