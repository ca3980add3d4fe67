"""Model curves for the datasheet: transfer error, spectrum and SNDR over amplitude on one corner and seed."""

import os
import time
from pathlib import Path

import datasheet_tables as tables
import model
import pyras_bench as bench
import spectrum

# Staircase over the input range, one conversion a step, held through sampling and integration
STEP_START = -0.49
STEP_STOP = 0.49
STEPS = 2048

# Sine amplitudes in dBFS, each with its own calibration and 4096-point record
AMPLITUDES_DBFS = (-80.0, -60.0, -40.0, -30.0, -20.0, -10.0, -6.0, -3.0, -1.0)
SPECTRUM_DBFS = model.AMPLITUDE_DBFS


def main():
    started = time.monotonic()
    try:
        corner, folder = bench.corner_from_environment()
        seed = model.seed_from_environment()
        run = tables.run_text("datasheet_model")
        parameters, _ = model.block_runs(folder)
        parameters["temperature_c"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
        parameters["mismatch"] = 0 if seed is None else 1
        parameters["noise"] = 1
        parameters_file = Path(folder) / "model_parameters.txt"
        model.write_parameters(parameters_file, parameters)
        image = model.compile_bench(folder)
        source = (f"real-number model, parameters from the block runs of {corner['name']}, "
                  + ("nominal capacitors" if seed is None else "capacitor mismatch drawn") + ", noise on")

        # Transfer error, calibrated and with design weights from the same conversions
        sections = model.run_model(image, folder, "steps", {
            "pyras_model": parameters_file, "pyras_seed": seed or 1, "vref": corner["vref"], "mode": "steps",
            "start": STEP_START, "stop": STEP_STOP, "conversions": STEPS, "calibrate": 1,
            "warmup": model.DESIGN_CHECKS})
        model.check_design_sum(sections.get("design", []))
        entries = sections.get("record", [])
        rows = tables.transfer_rows(entries, STEP_START, STEP_STOP, STEPS)
        inputs, calibrated_codes, design_codes = (list(column) for column in zip(*rows))
        calibrated_deviation, _ = tables.largest_deviation(inputs, calibrated_codes)
        design_deviation, _ = tables.largest_deviation(inputs, design_codes)
        gain_error_pct, offset_lsb = tables.gain_offset(inputs, calibrated_codes)
        tables.write_table(Path(folder) / "transfer.csv",
                           tables.first_line("benches/datasheet_model.py", run, source), tables.TRANSFER_COLUMNS,
                           rows)

        # Sine at each amplitude; the model bench's own record at -1 dBFS gives the spectrum
        sndr_rows = []
        for amplitude_dbfs in AMPLITUDES_DBFS:
            plusargs = model.sine_plusargs(parameters_file, corner, seed or 1)
            plusargs["amplitude"] = f"{10 ** (amplitude_dbfs / 20) / 2:.9f}"
            sections = model.run_model(image, folder, f"sine_{-amplitude_dbfs:g}", plusargs)
            model.check_design_sum(sections.get("design", []))
            entries = sections.get("record", [])
            if len(entries) != model.POINTS:
                raise model.ModelError(f"the record holds {len(entries)} conversions, not {model.POINTS}")
            calibrated_codes = [entry[0] for entry in entries]
            design_codes = model.design_codes(entries)
            calibrated = spectrum.sine_figures(calibrated_codes, model.SIGNAL_BIN)
            design = spectrum.sine_figures(design_codes, model.SIGNAL_BIN)
            sndr_rows.append((amplitude_dbfs, calibrated["sndr_db"], calibrated["sfdr_db"], design["sndr_db"],
                              design["sfdr_db"]))
            print(f"{amplitude_dbfs:g} dBFS: SNDR {calibrated['sndr_db']:.2f} dB, SFDR {calibrated['sfdr_db']:.2f} dB "
                  f"after calibration, {design['sndr_db']:.2f} and {design['sfdr_db']:.2f} dB with design weights",
                  flush=True)
            if amplitude_dbfs == SPECTRUM_DBFS:
                tables.write_table(Path(folder) / "spectrum.csv",
                                   tables.first_line("benches/datasheet_model.py", run,
                                                     f"{source}; {amplitude_dbfs:g} dBFS sine in bin {model.SIGNAL_BIN}"),
                                   tables.SPECTRUM_COLUMNS,
                                   tables.spectrum_rows(calibrated_codes, design_codes, model.CONVERSION_HZ))
                bench.report("sndr_db", calibrated["sndr_db"])
                bench.report("sfdr_db", calibrated["sfdr_db"])
        tables.write_table(Path(folder) / "sndr.csv", tables.first_line("benches/datasheet_model.py", run, source),
                           tables.SNDR_COLUMNS, sndr_rows)
    except (model.ModelError, bench.MeasurementError, spectrum.SpectrumError, tables.TableError, OSError) as error:
        bench.fail(str(error))

    bench.report("line_deviation_calibrated_lsb", calibrated_deviation)
    bench.report("line_deviation_design_lsb", design_deviation)
    bench.report("gain_error_calibrated_pct", gain_error_pct)
    bench.report("offset_calibrated_lsb", offset_lsb)
    bench.report("runtime_s", time.monotonic() - started)
    bench.finish()


if __name__ == "__main__":
    main()
