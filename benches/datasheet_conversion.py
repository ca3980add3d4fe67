"""One transistor conversion for the datasheet: settled V_o and loop bit of every integration cycle."""

from pathlib import Path

import datasheet_tables as tables
import pyras_bench as bench

INPUT_FRACTION = 0.2
SOURCE = "transistors, extracted integrator, schematic arrays, bootstraps, comparators and drivers"


def main():
    try:
        corner, folder = bench.corner_from_environment()
        run = tables.run_text("datasheet_conversion")
        conversion = bench.Conversion("datasheet", INPUT_FRACTION)
        result = bench.convert([conversion], corner, folder)["datasheet"]
        rows = tables.conversion_rows(conversion.values, corner["vdd"])
        heading = tables.first_line("benches/datasheet_conversion.py", run,
                                    f"{SOURCE}; input {INPUT_FRACTION:+g} FS, code {result['code']} "
                                    f"(coarse {result['coarse']}, loop {result['loop_sum']:+d}, fine {result['fine']})")
        tables.write_table(Path(folder) / "conversion.csv", heading, tables.CONVERSION_COLUMNS, rows)
    except (bench.MeasurementError, tables.TableError, OSError) as error:
        bench.fail(str(error))

    bench.report("code", result["code"])
    bench.report("unquantized", result["unquantized"])
    bench.report("vo_peak_v", result["vo_peak_v"])
    bench.report("coarse_error_lsb", result["coarse_error_lsb"])
    bench.report("runtime_s", conversion.seconds)
    bench.report("runs", conversion.attempts)
    bench.finish()


if __name__ == "__main__":
    main()
