import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def corner_report(corner, setup, hold):
    text = case("flow_slow.rpt").replace("corner slow", f"corner {corner}")
    text = text.replace("worst slack max 1.120", f"worst slack max {setup}")
    return text.replace("worst slack min 0.327", f"worst slack min {hold}")


def lay_out_run(work):
    final = work / "final"
    final.mkdir()
    shutil.copy(CASES / "flow_slow.rpt", final / "slow.rpt")
    shutil.copy(CASES / "flow_fast.rpt", final / "fast.rpt")
    shutil.copy(CASES / "flow_typical.rpt", final / "typical.rpt")
    for folder, name, source in (("reports", "5_route_drc.rpt", "flow_route_drc.rpt"),
                                 ("logs", "5_2_route.log", "flow_route.log")):
        target = work / folder / figures.STAGE
        target.mkdir(parents=True)
        shutil.copy(CASES / source, target / name)


# Timing

def test_corner_report_gives_its_slacks():
    assert figures.corner_slacks(case("flow_slow.rpt"), "slow") == (1.120, 0.327)
    assert figures.corner_slacks(case("flow_fast.rpt"), "fast") == (2.078, 0.104)


def test_worst_slacks_are_the_least_over_the_corners():
    reports = {"slow": case("flow_slow.rpt"), "fast": case("flow_fast.rpt")}
    assert figures.worst_slacks(reports) == (1.120, "slow", 0.104, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_in_both_orders(order):
    # The slow corner holds the worse hold slack and the fast one the worse setup slack here,
    # the other way round from the cases, and a negative value must stay negative.
    values = {"slow": (3.5, -0.2), "fast": (-1.25, 0.4)}
    reports = {corner: corner_report(corner, *values[corner]) for corner in order}
    assert figures.worst_slacks(reports) == (-1.25, "fast", -0.2, "slow")


def test_report_of_another_corner_is_refused():
    with pytest.raises(figures.ReportError, match="does not say"):
        figures.corner_slacks(case("flow_fast.rpt"), "slow")


@pytest.mark.parametrize("garbled", [
    ("worst slack max 1.120", "worst slack max INF"),
    ("worst slack max 1.120", "worst slack max nan"),
    ("worst slack min 0.327", "worst slack min 0.3.27"),
    ("worst slack min 0.327\n", ""),
    ("tns max", "worst slack max 5.0\ntns max"),
    ("tns max", "Warning: There are 34 output ports missing set_output_delay.\ntns max"),
])
def test_garbled_timing_report_is_refused(garbled):
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(case("flow_slow.rpt").replace(*garbled), "slow")


# Routing

def test_route_violations_from_the_final_report():
    assert figures.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 4


def test_clean_route_is_an_empty_report():
    log = case("flow_route.log").replace("= 4.", "= 0.")
    assert figures.route_violations("", log) == 0


@pytest.mark.parametrize("drc, log", [
    ("", "[INFO DRT-0199]   Number of violations = 4."),
    ("violation type: Short\n", "[INFO DRT-0198] Complete detail routing."),
    ("garbage\n", "[INFO DRT-0199]   Number of violations = 0."),
])
def test_route_report_and_log_must_agree(drc, log):
    with pytest.raises(figures.ReportError):
        figures.route_violations(drc, log)


# Power and size

def test_power_and_size_of_the_typical_report():
    power, cells, area, die = figures.power_and_size(case("flow_typical.rpt"))
    assert power == pytest.approx(58.967e-6)
    assert cells == 6356
    assert area == pytest.approx(79238.48)
    assert die == (532.45, 532.45)


@pytest.mark.parametrize("garbled", [
    ("vcd         19956", "vcd         0"),
    ("unannotated    40", "unannotated    4000"),
    ("5.8967e-05 100.0%", "n/a 100.0%"),
    ("Cell type report:", "Cell report:"),
    ("die 532.45 x 532.45 um", ""),
])
def test_garbled_power_report_is_refused(garbled):
    with pytest.raises(figures.ReportError):
        figures.power_and_size(case("flow_typical.rpt").replace(*garbled))


# Whole run

def test_figures_of_a_run(tmp_path):
    lay_out_run(tmp_path)
    values, corners = figures.figures(tmp_path)
    assert corners == ("slow", "fast")
    assert values["setup_slack_ns"] == 1.120
    assert values["hold_slack_ns"] == 0.104
    assert values["route_violations"] == 4
    assert values["power_uw"] == pytest.approx(58.967)


@pytest.mark.parametrize("missing", ["final/fast.rpt", "final/typical.rpt",
                                     f"reports/{figures.STAGE}/5_route_drc.rpt",
                                     f"logs/{figures.STAGE}/5_2_route.log"])
def test_missing_report_fails_the_run(tmp_path, capsys, missing):
    lay_out_run(tmp_path)
    (tmp_path / missing).unlink()
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert "missing report" in capsys.readouterr().err


def test_printed_figures(tmp_path, capsys):
    lay_out_run(tmp_path)
    assert figures.main(["figures.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 1.12" in lines
    assert "hold_slack_ns = 0.104" in lines
    assert "route_violations = 4" in lines
    assert "power_uw = 58.967" in lines
    assert "cells = 6356" in lines
