"""Record of the crossed corners: every row at every crossing, as signoff's tables give it."""

import datetime
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RecordError(Exception):
    """A configuration or run table that can't be read."""


def read_config(path):
    """Corner names in order, and the rows with their bench, about, limit, samples and corners."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise RecordError(f"{path} defines no corner")
    rows = []
    for spec in config.get("spec", []):
        try:
            bench, _, figure = spec["figure"].partition(".")
            if not figure:
                raise RecordError(f"row {spec['name']}: figure {spec['figure']!r} names no bench")
            rows.append({"name": spec["name"], "bench": bench, "about": spec["about"], "unit": spec.get("unit", ""),
                         "limit": limit_text(spec), "samples": spec.get("samples", 0),
                         "corners": spec.get("corners", corners)})
        except KeyError as missing:
            raise RecordError(f"{path}: a row has no {missing}") from None
    if not rows:
        raise RecordError(f"{path} has no row")
    return corners, rows


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"≥ {spec['min']:g}"
    if "max" in spec:
        return f"≤ {spec['max']:g}"
    raise RecordError(f"row {spec['name']} has no limit")


def read_table(path):
    """signoff's table of one run, by row text."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise RecordError(f"{path} is not a signoff table")
    table = {}
    for line in lines[2:]:
        entry = cells(line)
        if len(entry) != len(TABLE_HEADER):
            raise RecordError(f"{path}: unreadable line {line!r}")
        table[entry[0]] = dict(zip(TABLE_HEADER, entry))
    return table


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def cell_text(row, corner, runs):
    """What a row gave at a corner, and whether it has a figure there. Each run is RUNS/BENCH-CORNER."""
    if corner not in row["corners"]:
        return "", True
    table_path = Path(runs) / f"{row['bench']}-{corner}" / "spec" / "table.md"
    if not table_path.exists():
        return "no run", False
    entry = read_table(table_path).get(row["about"])
    if entry is None:
        return "not in the run's table", False
    if not entry["Worst"]:
        return f"no figure ({entry['Status']})", False
    if entry["Status"].startswith("met"):
        return entry["Worst"], True
    if entry["Status"].startswith("missed"):
        return f"**{entry['Worst']}, missed**", True
    return f"{entry['Worst']}, {entry['Status']}", True


def results_table(corners, rows, runs):
    """Markdown table of every row at every crossing, and the count of cells without a figure."""
    lines = ["| Row | Unit | Limit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    missing = 0
    for row in rows:
        label = row["about"] + (f" ({row['samples']} samples, worst)" if row["samples"] else "")
        texts = []
        for corner in corners:
            text, measured = cell_text(row, corner, runs)
            missing += not measured
            texts.append(text)
        lines.append(f"| {label} (`{row['name']}`) | {row['unit']} | {row['limit']} | " + " | ".join(texts) + " |")
    return "\n".join(lines), missing


def run_lines(runs):
    """signoff's lines on the rows that were not met, then the log of each command bench."""
    lines = []
    for log in sorted(Path(runs).glob("*.signoff.log")):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("row ") and ", met" not in line.split(":")[0]:
                lines.append(line)
    for command_log in sorted(Path(runs).glob("*/spec/*/*/command.log")):
        lines.append(f"{command_log.parent.parent.name} at {command_log.parent.name}:")
        lines += ["  " + line for line in command_log.read_text(errors="replace").splitlines() if line.strip()]
    return lines


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git gives no commit: {error}") from None


def read_start(runs):
    """Time and commit at the start of the runs, from RUNS/started ('EPOCH COMMIT')."""
    path = Path(runs) / "started"
    try:
        epoch, start_commit = path.read_text().split()
        return float(epoch), start_commit
    except (OSError, ValueError):
        raise RecordError(f"{path} gives no start time and commit") from None


def write_record(config, runs, result):
    started, start_commit = read_start(runs)
    corners, rows = read_config(config)
    table, missing = results_table(corners, rows, runs)
    now = datetime.datetime.now(datetime.timezone.utc)
    end_commit = commit()
    commits = start_commit if end_commit == start_commit else f"{start_commit} (at the record {end_commit})"
    about = (f"Generated by benches/crossed_record.py, the last step of `make crossed-corners`, started at commit "
             f"{commits} and recorded on {now:%Y-%m-%d %H:%M} UTC, {(now.timestamp() - started) / 60:.0f} minutes "
             f"after the start. Each bench ran at each crossing by `signoff sim {config} BENCH --corner CROSSING -j 2 "
             f"--out {runs}/BENCH-CROSSING`. A cell is signoff's worst figure at that crossing, with its status where "
             f"the row is not met. An empty cell is a crossing where the row does not run.")
    text = [
        "# Crossed corners",
        "",
        textwrap.fill(about, width=100, break_on_hyphens=False, break_long_words=False),
        "",
        table,
        "",
        "## Rows not met and conversions",
        "",
        "```",
        *run_lines(runs),
        "```",
        "",
    ]
    Path(result).parent.mkdir(parents=True, exist_ok=True)
    Path(result).write_text("\n".join(text))
    return missing


def main(arguments):
    if len(arguments) != 3:
        print("usage: crossed_record.py CONFIG RUNS RESULT", file=sys.stderr)
        return 2
    try:
        missing = write_record(*arguments)
    except (RecordError, OSError) as error:
        print(f"crossed_record.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments[2]}")

    # The record is written first, so a run without figures is kept as well as reported
    if missing:
        print(f"{missing} row(s) have no figure at a crossing where they run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
