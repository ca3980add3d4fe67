"""Converts -0.45 FS and zero input, and runs one bit-7 calibration conversion, side by side with the
kit's SOA warnings on, and reads every MOS terminal pair."""

from pathlib import Path

import calibration_steps
import pyras_bench as bench
import terminal_voltages

WORST_SHOWN = 10

# The runs go on to the second conversion's fine code, because only from then on is the input
# sampled onto plates that hold the previous fine code. Zero input passes the register's return
# from coarse codes 0x70 to 0x7F to 0x80, which -0.45 FS (coarse code 12) never does.
PERIOD_S = 976.5625e-9
STOP_S = (64 + 54.4) * PERIOD_S
INPUTS = {"minus": -0.45, "zero": 0.0}

# The bit-7 exchange moves the largest plates between the references on every edge
CALIBRATION = "bit7_calibration"


def main():
    try:
        corner, folder = bench.corner_from_environment()
        conversions = [bench.Conversion(name, fraction, soa=True, stop_s=STOP_S) for name, fraction in INPUTS.items()]
        image = calibration_steps.compile_image(7, 0, folder)
        conversions.append(bench.Conversion(CALIBRATION, 0.0, soa=True, cal=True, sequencer=image,
                                            saves=bench.CALIBRATION_SAVES, control=bench.CALIBRATION_CONTROL))
        results = {}

        def landed(conversion):
            if conversion.name == CALIBRATION:
                results[conversion.name] = bench.calibration_result(conversion.values, corner["vdd"], 7, 0)
            else:
                results[conversion.name] = bench.conversion_result(conversion.values, corner["vdd"], corner["vref"])
            print(f"{conversion.name}: landed after {conversion.seconds:.0f} s and {conversion.attempts} run(s)",
                  flush=True)

        bench.run_conversions(conversions, folder, bench.LONG_RUN_BUDGET_S, landed)
        for name in INPUTS:
            bench.check_code(name, results[name]["code"])
        pairs = []
        warnings = 0
        for conversion in conversions:
            run_folder = Path(folder) / conversion.name
            log = (run_folder / f"ngspice.{conversion.attempts}.log").read_text(errors="replace")
            warnings += log.count("has exceeded")
            devices = terminal_voltages.mos_devices((run_folder / "expanded.txt").read_text(errors="replace"))
            raw = terminal_voltages.read_raw(run_folder / "conversion.raw")
            found = terminal_voltages.terminal_pairs(devices, raw)
            print(f"{conversion.name}: {len(devices)} MOS devices read over the accepted time points; worst pairs:")
            for name, worst, pair, over in found[:WORST_SHOWN]:
                print(f"  {name}: {pair} = {worst:.3f} V, {over} accepted points past {terminal_voltages.SOA_LIMIT_V} V")
            pairs += [(conversion.name,) + result for result in found]
    except (bench.MeasurementError, terminal_voltages.RawError, OSError) as error:
        bench.fail(str(error))

    for name in INPUTS:
        bench.report(f"code_{name}", results[name]["code"])
    bench.report("bit7_reading_lsb", results[CALIBRATION]["reading_lsb"])
    bench.report("bit7_vo_peak_v", results[CALIBRATION]["vo_peak_v"])
    bench.report("soa_worst_pair_v", max(result[2] for result in pairs))
    bench.report("soa_devices_over", sum(1 for result in pairs if result[4]))
    bench.report("soa_points_over", sum(result[4] for result in pairs))
    bench.report("swsoa_warnings_on_iterates", warnings)
    bench.report_runs(conversions, {name: results[name] for name in INPUTS})
    bench.finish()


if __name__ == "__main__":
    main()
