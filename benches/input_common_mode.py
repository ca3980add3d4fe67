"""Converts zero input at the centre and at both ends of the input common-mode range, side by side."""

import pyras_bench as bench

TIMEOUT_S = 40 * 60
RANGE_V = 0.1


def main():
    try:
        corner, folder = bench.corner_from_environment()
        conversions = [bench.Conversion("centre", 0.0),
                       bench.Conversion("low", 0.0, common_mode_shift=-RANGE_V),
                       bench.Conversion("high", 0.0, common_mode_shift=RANGE_V)]
        bench.run_conversions(conversions, corner, folder, TIMEOUT_S)
        results = {c.name: bench.conversion_result(c.values, corner["vdd"], corner["vref"]) for c in conversions}
        for name, result in results.items():
            bench.check_code(name, result["code"])
            bench.check_zero(result["code"])
    except bench.MeasurementError as error:
        bench.fail(str(error))

    for conversion in conversions:
        result = results[conversion.name]
        print(f"{conversion.name}: common mode {corner['vref'] / 2 + conversion.common_mode_shift:.3f} V, "
              f"code {result['code']}, {conversion.seconds:.0f} s in {conversion.attempts} run(s)")
        bench.report(f"code_{conversion.name}", result["code"])
    shift = max(abs(results[name]["code"] - results["centre"]["code"]) for name in ("low", "high"))
    bench.report("code_shift_lsb", shift)


if __name__ == "__main__":
    main()
