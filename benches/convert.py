"""Converts the three test inputs on transistors, side by side, and prints the converter's figures."""

import sys
from pathlib import Path

import model
import pyras_bench as bench


def inputs_to_convert(arguments):
    """All three test inputs, or zero input alone when the one argument is 'zero'."""
    if not arguments:
        return dict(bench.TEST_INPUTS)
    if arguments == ["zero"]:
        return {"zero": bench.TEST_INPUTS["zero"]}
    raise bench.MeasurementError(f"the arguments are 'zero' or none, not {' '.join(arguments)!r}")


def zero_alone_figures(codes):
    """Code error of zero input converted alone. The zero error and the model need all three inputs."""
    if "zero" not in codes:
        raise bench.MeasurementError("no code for the zero input")
    bench.check_code("zero", codes["zero"])
    bench.check_zero(codes["zero"])
    return {"code_error_pct": 100 * abs(codes["zero"] - bench.ZERO_CODE) / bench.CODES}


def main(arguments):
    try:
        inputs = inputs_to_convert(arguments)
        corner, folder = bench.corner_from_environment()
        conversions = [bench.Conversion(name, fraction) for name, fraction in inputs.items()]
        results = bench.convert(conversions, corner, folder)
        codes = {name: result["code"] for name, result in results.items()}
        figures = bench.code_figures(codes) if len(inputs) > 1 else zero_alone_figures(codes)
        power = bench.power_uw(next(c for c in conversions if c.name == "zero").values, corner)
    except bench.MeasurementError as error:
        bench.fail(str(error))

    # Model at the same corner: noiseless, nominal capacitors, design weights
    model_codes = {}
    if len(inputs) > 1:
        try:
            model_codes, _ = model.dc_codes(corner, Path(folder) / "model", bench.TEST_INPUTS)
            model_zero = bench.signed_zero_error(model_codes)
            transistor_zero = bench.signed_zero_error(codes)
        except (model.ModelError, bench.MeasurementError, OSError) as error:
            bench.fail(f"model: {error}")

    for conversion in conversions:
        result = results[conversion.name]
        print(f"{conversion.name}: ideal {bench.ideal_code(conversion.input_fraction):.1f}, "
              f"coarse error {result['coarse_error_lsb']:+d} coarse LSB")
        bench.report(f"code_{conversion.name}", result["code"])
    bench.report_runs(conversions, results)
    bench.report("code_error_pct", figures["code_error_pct"])
    if "zero_error_lsb" in figures:
        bench.report("zero_error_lsb", figures["zero_error_lsb"])
    bench.report("coarse_error_lsb", max(abs(result["coarse_error_lsb"]) for result in results.values()))
    bench.report("power_uw", power)
    for node in ("lsbp", "lsbn"):
        bench.report(f"{node}_max_v", max(c.values[f"{node}_max"] for c in conversions))
        bench.report(f"{node}_min_v", min(c.values[f"{node}_min"] for c in conversions))
    if model_codes:
        for name in bench.TEST_INPUTS:
            bench.report(f"model_code_{name}", model_codes[name])
        bench.report("model_zero_error_lsb", abs(model_zero))
        bench.report("model_zero_error_signed_lsb", model_zero)
        bench.report("zero_error_signed_lsb", transistor_zero)
        bench.report("agreement_lsb", abs(model_zero - transistor_zero))
    bench.finish()


if __name__ == "__main__":
    main(sys.argv[1:])
