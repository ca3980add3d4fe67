"""Converts -0.45 FS with the kit's SOA warnings on and reads every MOS terminal pair."""

from pathlib import Path

import pyras_bench as bench
import terminal_voltages

WORST_SHOWN = 10

# The run goes on to the second conversion's fine code, because only from then on is the input
# sampled onto plates that hold the previous fine code
PERIOD_S = 976.5625e-9
STOP_S = (64 + 52.4) * PERIOD_S


def main():
    try:
        corner, folder = bench.corner_from_environment()
        conversion = bench.Conversion("minus", -0.45, soa=True, stop_s=STOP_S)
        results = bench.convert([conversion], corner, folder)
        run_folder = Path(folder) / conversion.name
        log = (run_folder / f"ngspice.{conversion.attempts}.log").read_text(errors="replace")
        devices = terminal_voltages.mos_devices((run_folder / "expanded.txt").read_text(errors="replace"))
        pairs = terminal_voltages.terminal_pairs(devices, terminal_voltages.read_raw(run_folder / "conversion.raw"))
    except (bench.MeasurementError, terminal_voltages.RawError, OSError) as error:
        bench.fail(str(error))

    print(f"{len(devices)} MOS devices read over the accepted time points; worst terminal pairs:")
    for name, worst, pair, over in pairs[:WORST_SHOWN]:
        print(f"  {name}: {pair} = {worst:.3f} V, {over} accepted points past {terminal_voltages.SOA_LIMIT_V} V")
    bench.report("code_minus", results["minus"]["code"])
    bench.report("soa_worst_pair_v", pairs[0][1])
    bench.report("soa_devices_over", sum(1 for result in pairs if result[3]))
    bench.report("soa_points_over", sum(result[3] for result in pairs))
    bench.report("swsoa_warnings_on_iterates", log.count("has exceeded"))
    bench.report_runs([conversion], results)
    bench.finish()


if __name__ == "__main__":
    main()
