"""Converts the three test inputs on transistors, side by side, and prints the converter's figures."""

import pyras_bench as bench

TIMEOUT_S = 40 * 60


def main():
    try:
        corner, folder = bench.corner_from_environment()
        conversions = [bench.Conversion(name, fraction) for name, fraction in bench.TEST_INPUTS.items()]
        bench.run_conversions(conversions, corner, folder, TIMEOUT_S)

        results = {c.name: bench.conversion_result(c.values, corner["vdd"], corner["vref"]) for c in conversions}
        figures = bench.code_figures({name: result["code"] for name, result in results.items()})
        power = bench.power_uw(next(c for c in conversions if c.name == "zero").values, corner)
    except bench.MeasurementError as error:
        bench.fail(str(error))

    for conversion in conversions:
        result = results[conversion.name]
        print(f"{conversion.name}: code {result['code']}, coarse {result['coarse']}, fine {result['fine']}, "
              f"ideal {bench.ideal_code(conversion.input_fraction):.1f}, {conversion.seconds:.0f} s in {conversion.attempts} run(s)")
        bench.report(f"code_{conversion.name}", result["code"])
        bench.report(f"runtime_{conversion.name}_s", conversion.seconds)
    bench.report("code_error_pct", figures["code_error_pct"])
    bench.report("zero_error_lsb", figures["zero_error_lsb"])
    bench.report("power_uw", power)
    for node in ("lsbp", "lsbn"):
        values = max((c.values for c in conversions), key=lambda v: v[f"{node}_max"])
        bench.report(f"{node}_max_v", values[f"{node}_max"])
        values = min((c.values for c in conversions), key=lambda v: v[f"{node}_min"])
        bench.report(f"{node}_min_v", values[f"{node}_min"])


if __name__ == "__main__":
    main()
