import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossed_record as record  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossed"
CONFIG = CASES / "config.toml"
RUNS = CASES / "runs"


def table_rows(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[4:-1]]
            for line in text.splitlines() if line.startswith("| ") and "(`" in line}


# Configuration

def test_config_gives_corners_in_order_and_limits():
    corners, rows = record.read_config(CONFIG)
    assert corners == ["cold", "hot"]
    limits = {row["name"]: row["limit"] for row in rows}
    assert limits == {"gain": "≥ 60", "offset": "≤ 4", "kick": "≤ 1", "startup": "0.9 to 1.1"}
    assert {row["name"]: row["corners"] for row in rows}["startup"] == ["hot"]


@pytest.mark.parametrize("text", ["", "kind = \"models\"\n", "[[corner]]\nname = \"a\"\n", "[[corner\nname = 1",
                                  "[[corner]]\nname = \"a\"\n[[spec]]\nname = \"b\"\nfigure = \"x.y\"\nmax = 1\n",
                                  "[[corner]]\nname = \"a\"\n[[spec]]\nname = \"b\"\nfigure = \"xy\"\nabout = \"c\"\nmax = 1\n",
                                  "[[corner]]\nname = \"a\"\n[[spec]]\nname = \"b\"\nfigure = \"x.y\"\nabout = \"c\"\n"])
def test_config_without_corners_or_rows_is_refused(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.read_config(path)


def test_missing_config_is_refused(tmp_path):
    with pytest.raises(record.RecordError):
        record.read_config(tmp_path / "none.toml")


# Cells

def test_cells_take_signoff_status_at_each_crossing():
    corners, rows = record.read_config(CONFIG)
    table, missing = record.results_table(corners, rows, RUNS)
    cells = table_rows(table)
    assert cells["DC gain (`gain`)"] == ["74.4", "**55.9, missed**"]
    assert cells["offset, mismatch (8 samples, worst) (`offset`)"] == ["2.2", "no figure (not measured)"]
    assert cells["kick (`kick`)"] == ["0.65", "no run"]
    assert cells["ratio (`startup`)"] == ["", "1.0"]
    assert missing == 2


def test_crossings_are_not_swapped(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    (runs / "ac-cold").rename(runs / "ac-swap")
    (runs / "ac-hot").rename(runs / "ac-cold")
    (runs / "ac-swap").rename(runs / "ac-hot")
    corners, rows = record.read_config(CONFIG)
    cells = table_rows(record.results_table(corners, rows, runs)[0])
    assert cells["DC gain (`gain`)"] == ["**55.9, missed**", "74.4"]


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit | Worst |\n|---|---|---|\n| DC gain | at least 60 | 74.4 |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    "| DC gain | at least 60 | 74.4 | dB |\n",
])
def test_garbled_run_table_is_refused(tmp_path, text):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    (runs / "ac-cold" / "spec" / "table.md").write_text(text)
    corners, rows = record.read_config(CONFIG)
    with pytest.raises(record.RecordError):
        record.results_table(corners, rows, runs)


# Record

def test_record_keeps_misses_and_conversion_lines_and_fails(tmp_path):
    result = tmp_path / "crossed.md"
    assert record.main([str(CONFIG), str(RUNS), str(result)]) == 1
    text = result.read_text()
    assert "row gain, missed on the schematic: 55.9 dB (at least 60) at hot" in text
    assert "row offset, not measured" in text
    assert "convert at hot:" in text and "zero: code 32761" in text


def test_record_of_complete_runs_passes(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    shutil.copytree(runs / "kick-cold", runs / "kick-hot")
    (runs / "ac-hot" / "spec" / "table.md").write_text((runs / "ac-cold" / "spec" / "table.md").read_text())
    assert record.main([str(CONFIG), str(runs), str(tmp_path / "crossed.md")]) == 0


def test_record_names_the_start_commit(tmp_path):
    result = tmp_path / "crossed.md"
    record.main([str(CONFIG), str(RUNS), str(result)])
    assert "started at commit abc1234 (at the record " in " ".join(result.read_text().split())


@pytest.mark.parametrize("text", [None, "", "1766290000\n", "abc1234 1766290000\n"])
def test_missing_or_garbled_start_fails(tmp_path, text):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    if text is None:
        (runs / "started").unlink()
    else:
        (runs / "started").write_text(text)
    result = tmp_path / "crossed.md"
    assert record.main([str(CONFIG), str(runs), str(result)]) == 1
    assert not result.exists()


def test_missing_runs_folder_fails(tmp_path):
    assert record.main([str(CONFIG), str(tmp_path / "none"), str(tmp_path / "crossed.md")]) == 1


def test_wrong_arguments_fail():
    assert record.main([str(CONFIG)]) != 0
