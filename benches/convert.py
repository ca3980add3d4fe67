"""Converts the three test inputs on transistors, side by side, and prints the converter's figures."""

import pyras_bench as bench


def main():
    try:
        corner, folder = bench.corner_from_environment()
        conversions = [bench.Conversion(name, fraction) for name, fraction in bench.TEST_INPUTS.items()]
        results = bench.convert(conversions, corner, folder)
        figures = bench.code_figures({name: result["code"] for name, result in results.items()})
        power = bench.power_uw(next(c for c in conversions if c.name == "zero").values, corner)
    except bench.MeasurementError as error:
        bench.fail(str(error))

    for conversion in conversions:
        result = results[conversion.name]
        print(f"{conversion.name}: ideal {bench.ideal_code(conversion.input_fraction):.1f}, "
              f"coarse error {result['coarse_error_lsb']:+d} coarse LSB")
        bench.report(f"code_{conversion.name}", result["code"])
    bench.report_runs(conversions, results)
    bench.report("code_error_pct", figures["code_error_pct"])
    bench.report("zero_error_lsb", figures["zero_error_lsb"])
    bench.report("coarse_error_lsb", max(abs(result["coarse_error_lsb"]) for result in results.values()))
    bench.report("power_uw", power)
    for node in ("lsbp", "lsbn"):
        bench.report(f"{node}_max_v", max(c.values[f"{node}_max"] for c in conversions))
        bench.report(f"{node}_min_v", min(c.values[f"{node}_min"] for c in conversions))
    bench.finish()


if __name__ == "__main__":
    main()
