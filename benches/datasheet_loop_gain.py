"""OTA loop gain and phase for the datasheet: the ota_ac deck with its differential loop written out."""

import os
import subprocess
import time
from pathlib import Path

import datasheet_tables as tables
import pyras_bench as bench

DECK = bench.ROOT / "benches" / "ota_ac.sp"
ANCHOR = 'echo "loop_ugf_mhz = $&ugf_mhz"'
WRITE = "set wr_singlescale\nset wr_vecnames\nwrdata loop_gain.txt tmag tph\n"
SOURCE = "ota_ac deck, extracted integrator with both array sides and both comparators as load"

# The margin read from the table must match the deck's own to this many degrees
MARGIN_AGREEMENT_DEG = 0.5


def deck_text(template, header_path, cells_path):
    """The ota_ac deck with the run's header and cells, and the loop's data written after its margin."""
    title, _, body = template.partition("\n")
    if body.count(ANCHOR) != 1:
        raise tables.TableError(f"{DECK.name} has {body.count(ANCHOR)} lines '{ANCHOR}', not one")
    body = body.replace(ANCHOR, ANCHOR + "\n" + WRITE.rstrip("\n"))
    return f"{title}\n{Path(header_path).read_text()}.include {Path(cells_path).resolve()}\n{body}"


def main():
    started = time.monotonic()
    try:
        corner, folder = bench.corner_from_environment()
        run = tables.run_text("datasheet_loop_gain")
        run_folder = Path(folder) / "ota_ac"
        run_folder.mkdir(parents=True, exist_ok=True)
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        (run_folder / ".spiceinit").write_text(bench.SPICEINIT.format(osdi=osdi))
        (run_folder / "ota_ac.sp").write_text(deck_text(DECK.read_text(), os.environ["SIGNOFF_HEADER"],
                                                        os.environ["SIGNOFF_NETLIST"]))
        data = run_folder / "loop_gain.txt"
        if data.exists():
            data.unlink()
        log = run_folder / "ota_ac.log"
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", "ota_ac.sp"], cwd=run_folder, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        values = bench.parse_values(log.read_text(errors="replace"))
        if status != 0:
            raise tables.TableError(f"ngspice ended with {status}, see {log}")
        if not data.exists():
            raise tables.TableError(f"the deck wrote no loop data, see {log}")

        rows = tables.loop_gain_rows(data.read_text())
        frequencies, gain_db, phase_deg = (list(column) for column in zip(*rows))
        unity_hz, margin_deg = tables.phase_margin(frequencies, gain_db, phase_deg)
        deck_margin = bench.required(values, "phase_margin_deg")
        if abs(margin_deg - deck_margin) > MARGIN_AGREEMENT_DEG:
            raise tables.TableError(f"the table gives {margin_deg:.2f} degrees of phase margin where the deck "
                                    f"printed {deck_margin:.2f}")
        heading = tables.first_line("benches/datasheet_loop_gain.py", run,
                                    f"{SOURCE}; DC gain {bench.required(values, 'dc_gain_db'):.1f} dB, "
                                    f"phase margin {deck_margin:.1f} degrees at {unity_hz / 1e6:.2f} MHz")
        tables.write_table(Path(folder) / "loop_gain.csv", heading, tables.LOOP_GAIN_COLUMNS, rows)
    except (bench.MeasurementError, tables.TableError, OSError, KeyError) as error:
        bench.fail(str(error))

    bench.report("dc_gain_db", bench.required(values, "dc_gain_db"))
    bench.report("phase_margin_deg", margin_deg)
    bench.report("loop_ugf_mhz", unity_hz / 1e6)
    bench.report("runtime_s", time.monotonic() - started)
    bench.finish()


if __name__ == "__main__":
    main()
