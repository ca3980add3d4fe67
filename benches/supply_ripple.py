"""Converts zero input clean and with a square wave on the analog supply, side by side."""

import pyras_bench as bench

TIMEOUT_S = 40 * 60
RIPPLE_VPP = 0.030


def main():
    try:
        corner, folder = bench.corner_from_environment()
        clean = bench.Conversion("clean", 0.0)
        rippled = bench.Conversion("ripple", 0.0, ripple_vpp=RIPPLE_VPP)
        bench.run_conversions([clean, rippled], corner, folder, TIMEOUT_S)

        results = {c.name: bench.conversion_result(c.values, corner["vdd"], corner["vref"]) for c in (clean, rippled)}
        for name, result in results.items():
            bench.check_code(name, result["code"])
        bench.check_zero(results["clean"]["code"])
    except bench.MeasurementError as error:
        bench.fail(str(error))

    shift = results["ripple"]["residue_lsb"] - results["clean"]["residue_lsb"]
    for conversion in (clean, rippled):
        result = results[conversion.name]
        print(f"{conversion.name}: code {result['code']}, residue {result['residue_lsb']:.3f} LSB, "
              f"{conversion.seconds:.0f} s in {conversion.attempts} run(s)")
        bench.report(f"code_{conversion.name}", result["code"])
        bench.report(f"runtime_{conversion.name}_s", conversion.seconds)
    bench.report("code_shift_lsb", abs(results["ripple"]["code"] - results["clean"]["code"]))
    bench.report("residue_shift_lsb", abs(shift))
    bench.report("psrr_db", bench.psrr_db(RIPPLE_VPP, shift, corner["vref"]))


if __name__ == "__main__":
    main()
