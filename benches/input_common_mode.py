"""Converts zero input at the centre and at both ends of the input common-mode range, side by side."""

import pyras_bench as bench

RANGE_V = 0.1


def main():
    try:
        corner, folder = bench.corner_from_environment()
        conversions = [bench.Conversion("centre", 0.0),
                       bench.Conversion("low", 0.0, common_mode_shift=-RANGE_V),
                       bench.Conversion("high", 0.0, common_mode_shift=RANGE_V)]
        results = bench.convert(conversions, corner, folder)
        for result in results.values():
            bench.check_zero(result["code"])
    except bench.MeasurementError as error:
        bench.fail(str(error))

    for conversion in conversions:
        print(f"{conversion.name}: common mode {corner['vref'] / 2 + conversion.common_mode_shift:.3f} V")
        bench.report(f"code_{conversion.name}", results[conversion.name]["code"])
    bench.report_runs(conversions, results)
    shift = max(abs(results[name]["code"] - results["centre"]["code"]) for name in ("low", "high"))
    bench.report("code_shift_lsb", shift)
    bench.finish()


if __name__ == "__main__":
    main()
