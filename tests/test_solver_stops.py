import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pyras_bench as bench  # noqa: E402
import solver_stops  # noqa: E402

STOP = "doAnalyses: TRAN:  Timestep too small; time = {time:g}, timestep = 1.625e-20: cause unrecorded.\n"
LANDED = "ready_now = 1.2\n"


def run_folder(spec, bench_name, corner, name, logs, windows_from=(), conversion=None, stops_file=None):
    """A conversion run folder as the benches leave it: the last run's deck and one log a run."""
    conversion = conversion or bench.Conversion(name, 0.0, ripple_vpp=0.03)
    conversion.windows = bench.windows_from_stops(windows_from)
    folder = spec / bench_name / corner / name
    folder.mkdir(parents=True)
    (folder / "conversion.sp").write_text(bench.deck_text(conversion))
    for number, text in enumerate(logs, 1):
        (folder / f"ngspice.{number}.log").write_text(text)
    if stops_file is not None:
        (folder / bench.STOPS_FILE).write_text(stops_file + "\n")
    return folder


RIPPLE = bench.settings_key(bench.Conversion("ripple", 0.0, ripple_vpp=0.03))


def test_stops_of_earlier_logs_in_the_order_they_came(tmp_path):
    folder = run_folder(tmp_path, "supply_ripple", "tt", "ripple",
                        [STOP.format(time=26.3822e-6), STOP.format(time=15.6326e-6), LANDED],
                        windows_from=(26.3822e-6, 15.6326e-6))
    assert solver_stops.read_run_folder(folder) == (("tt", RIPPLE), [26.3822e-6, 15.6326e-6])


def test_stop_of_a_last_run_that_was_not_run_again_is_kept(tmp_path):
    folder = run_folder(tmp_path, "supply_ripple", "tt", "ripple",
                        [STOP.format(time=15.6326e-6), STOP.format(time=26.3822e-6)], windows_from=(15.6326e-6,))
    assert solver_stops.read_run_folder(folder)[1] == [15.6326e-6, 26.3822e-6]


def test_recorded_stops_come_before_the_stops_of_the_runs(tmp_path):
    stops_file = bench.record_line("ss_cold", RIPPLE, [9.28758e-6, 33.222e-6])
    folder = run_folder(tmp_path, "supply_ripple", "ss_cold", "ripple", [STOP.format(time=33.222e-6), LANDED],
                        windows_from=(9.28758e-6, 33.222e-6), stops_file=stops_file)
    assert solver_stops.read_run_folder(folder) == (("ss_cold", RIPPLE), [9.28758e-6, 33.222e-6])


def test_landed_first_run_reads_none(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "supply_ripple", "tt", "ripple", [LANDED])
    record = solver_stops.merged_record(spec, tmp_path / "record.txt")
    assert record == {("tt", RIPPLE): []}
    text = solver_stops.record_text(record, tmp_path)
    assert text.splitlines()[-1] == f"tt | {RIPPLE} | none"


def test_deck_that_is_not_the_deck_of_its_stops_is_refused(tmp_path):
    folder = run_folder(tmp_path, "supply_ripple", "tt", "ripple", [STOP.format(time=15.6326e-6), LANDED])
    with pytest.raises(solver_stops.RecordError, match="windows of its stops"):
        solver_stops.read_run_folder(folder)


def test_stops_file_that_disagrees_with_the_logs_is_refused(tmp_path):
    stops_file = bench.record_line("tt", RIPPLE, [9.28758e-6])
    folder = run_folder(tmp_path, "supply_ripple", "tt", "ripple", [STOP.format(time=33.222e-6), LANDED],
                        windows_from=(9.28758e-6,), stops_file=stops_file)
    with pytest.raises(solver_stops.RecordError, match="do not end with"):
        solver_stops.read_run_folder(folder)


@pytest.mark.parametrize("logs", [[], ["Timestep too small; time = 1.5.3e-5\n", LANDED], [LANDED, LANDED]])
def test_missing_garbled_or_unstopped_earlier_logs_are_refused(tmp_path, logs):
    folder = run_folder(tmp_path, "supply_ripple", "tt", "ripple", logs)
    with pytest.raises(solver_stops.RecordError):
        solver_stops.read_run_folder(folder)


def test_logs_with_a_gap_are_refused(tmp_path):
    folder = run_folder(tmp_path, "supply_ripple", "tt", "ripple", [LANDED])
    (folder / "ngspice.1.log").rename(folder / "ngspice.2.log")
    with pytest.raises(solver_stops.RecordError, match="numbered"):
        solver_stops.read_run_folder(folder)


def test_record_keeps_other_decks_and_replaces_those_of_the_run(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "supply_ripple", "tt", "ripple", [STOP.format(time=15.6326e-6), LANDED],
               windows_from=(15.6326e-6,))
    record_path = tmp_path / "record.txt"
    record_path.write_text(f"tt | {RIPPLE} | 1e-05\nff_hot | {RIPPLE} | 2e-05\n")
    assert solver_stops.merged_record(spec, record_path) == {("tt", RIPPLE): [15.6326e-6],
                                                             ("ff_hot", RIPPLE): [2e-05]}


def test_same_deck_with_other_stops_in_two_benches_is_refused(tmp_path):
    spec = tmp_path / "spec"
    zero = bench.Conversion("zero", 0.0)
    run_folder(spec, "convert", "tt", "zero", [LANDED], conversion=zero)
    run_folder(spec, "supply_ripple", "tt", "clean", [STOP.format(time=15.6326e-6), LANDED],
               windows_from=(15.6326e-6,), conversion=bench.Conversion("clean", 0.0))
    with pytest.raises(solver_stops.RecordError, match="different stops"):
        solver_stops.merged_record(spec, tmp_path / "record.txt")


def test_written_record_reads_back(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    run_folder(spec, "supply_ripple", "ff_hot", "ripple", [STOP.format(time=0.499417e-6), LANDED],
               windows_from=(0.499417e-6,))
    record_path = tmp_path / "record.txt"
    assert solver_stops.main([str(spec), str(record_path)]) == 0
    assert bench.read_stop_record(record_path) == {("ff_hot", RIPPLE): [0.499417e-6]}


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert solver_stops.main([str(tmp_path / "spec"), str(tmp_path / "record.txt")]) == 1
    assert solver_stops.main([str(tmp_path / "missing"), str(tmp_path / "record.txt")]) == 1
    assert not (tmp_path / "record.txt").exists()
