"""Converts an input ramp at the datasheet's slew limit, through zero in the middle of integration."""

import pyras_bench as bench

SLEW_V_PER_S = 250.0


def main():
    try:
        corner, folder = bench.corner_from_environment()
        conversions = [bench.Conversion("ramp", 0.0, slew=SLEW_V_PER_S)]
        results = bench.convert(conversions, corner, folder)
        bench.check_zero(results["ramp"]["code"])
    except bench.MeasurementError as error:
        bench.fail(str(error))

    result = results["ramp"]
    values = conversions[0].values
    print(f"ramp: input {values['vin_sampled'] * 1e3:.2f} mV at the end of sampling and "
          f"{values['vin_end'] * 1e3:.2f} mV at the end of integration")
    bench.report("code_ramp", result["code"])
    bench.report("coarse_ramp", result["coarse"])
    bench.report("fine_ramp", result["fine"])
    bench.report_runs(conversions, results)
    bench.finish()


if __name__ == "__main__":
    main()
