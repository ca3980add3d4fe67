"""Converts zero input clean and with a square wave on the analog supply, side by side."""

import pyras_bench as bench

RIPPLE_VPP = 0.030


def main():
    try:
        corner, folder = bench.corner_from_environment()
        conversions = [bench.Conversion("clean", 0.0), bench.Conversion("ripple", 0.0, ripple_vpp=RIPPLE_VPP)]
        results = bench.convert(conversions, corner, folder)
        bench.check_zero(results["clean"]["code"])
    except bench.MeasurementError as error:
        bench.fail(str(error))

    shift = results["ripple"]["unquantized"] - results["clean"]["unquantized"]
    for conversion in conversions:
        result = results[conversion.name]
        print(f"{conversion.name}: unquantized code {result['unquantized']:.3f}")
        bench.report(f"code_{conversion.name}", result["code"])
    bench.report_runs(conversions, results)
    bench.report("code_shift_lsb", abs(results["ripple"]["code"] - results["clean"]["code"]))
    bench.report("residue_shift_lsb", abs(shift))
    bench.report("psrr_db", bench.psrr_db(RIPPLE_VPP, shift, corner["vref"]))
    bench.finish()


if __name__ == "__main__":
    main()
