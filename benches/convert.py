"""Converts the three test inputs on transistors, side by side, and prints the converter's figures."""

from pathlib import Path

import model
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

    # Model at the same corner: noiseless, nominal capacitors, design weights
    try:
        model_codes, _ = model.dc_codes(corner, Path(folder) / "model", bench.TEST_INPUTS)
        model_zero = bench.signed_zero_error(model_codes)
        transistor_zero = bench.signed_zero_error({name: result["code"] for name, result in results.items()})
    except (model.ModelError, bench.MeasurementError, OSError) as error:
        bench.fail(f"model: {error}")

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
    for name in bench.TEST_INPUTS:
        bench.report(f"model_code_{name}", model_codes[name])
    bench.report("model_zero_error_lsb", abs(model_zero))
    bench.report("model_zero_error_signed_lsb", model_zero)
    bench.report("zero_error_signed_lsb", transistor_zero)
    bench.report("agreement_lsb", abs(model_zero - transistor_zero))
    bench.finish()


if __name__ == "__main__":
    main()
