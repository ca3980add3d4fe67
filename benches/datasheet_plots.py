"""Draws the datasheet's curves from the tables in doc/results/datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet_tables as tables  # noqa: E402

SIZE = (6.4, 3.4)
DPI = 100
CALIBRATED = "tab:blue"
DESIGN = "tab:orange"

# Below this frequency the ota_ac bench's DC-only loop closure shapes the loop gain
LOOP_GAIN_FROM_HZ = 1e3
SWING_LIMIT_V = 0.48


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def transfer_error(folder, out):
    _, table = tables.read_table(Path(folder) / "transfer.csv", tables.TRANSFER_COLUMNS)
    inputs = table["input_fs"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(inputs, tables.line_deviation(inputs, table["code_design"]), color=DESIGN, linewidth=0.7,
              label="design weights")
    axes.plot(inputs, tables.line_deviation(inputs, table["code_calibrated"]), color=CALIBRATED, linewidth=0.7,
              label="after calibration")
    axes.set_xlabel("input (fraction of full scale)")
    axes.set_ylabel("code less fitted line (LSB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, Path(out) / "transfer_error.png")


def output_spectrum(folder, out):
    _, table = tables.read_table(Path(folder) / "spectrum.csv", tables.SPECTRUM_COLUMNS)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(table["frequency_hz"], table["design_dbfs"], color=DESIGN, linewidth=0.5, label="design weights")
    axes.semilogx(table["frequency_hz"], table["calibrated_dbfs"], color=CALIBRATED, linewidth=0.5,
                  label="after calibration")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, Path(out) / "spectrum.png")


def sndr_over_amplitude(folder, out):
    _, table = tables.read_table(Path(folder) / "sndr.csv", tables.SNDR_COLUMNS)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(table["amplitude_dbfs"], table["sndr_design_db"], "o-", color=DESIGN, markersize=3,
              label="SNDR, design weights")
    axes.plot(table["amplitude_dbfs"], table["sndr_db"], "o-", color=CALIBRATED, markersize=3,
              label="SNDR after calibration")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, Path(out) / "sndr_amplitude.png")


def loop_gain(folder, out):
    _, table = tables.read_table(Path(folder) / "loop_gain.csv", tables.LOOP_GAIN_COLUMNS)
    shown = table["frequency_hz"] >= LOOP_GAIN_FROM_HZ
    frequencies = table["frequency_hz"][shown]
    unity, margin = tables.phase_margin(list(table["frequency_hz"]), list(table["loop_gain_db"]),
                                        list(table["phase_deg"]))
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.4))
    gain_axes.semilogx(frequencies, table["loop_gain_db"][shown], color=CALIBRATED)
    gain_axes.axhline(0, color="black", linewidth=0.5)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.grid(True, linewidth=0.3)
    phase_axes.semilogx(frequencies, table["phase_deg"][shown], color=CALIBRATED)
    phase_axes.axvline(unity, color="grey", linewidth=0.5, linestyle="--")
    phase_axes.annotate(f"{margin:.1f}° margin at {unity / 1e6:.2f} MHz", (unity, margin - 180),
                        xytext=(8, 8), textcoords="offset points", fontsize=8)
    phase_axes.set_ylabel("phase (degrees)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.grid(True, linewidth=0.3)
    save(figure, Path(out) / "loop_gain.png")


def conversion(folder, out):
    _, table = tables.read_table(Path(folder) / "conversion.csv", tables.CONVERSION_COLUMNS)
    figure, (vo_axes, bit_axes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.0),
                                               gridspec_kw={"height_ratios": [3, 1]})
    vo_axes.plot(table["cycle"], table["vo_v"], "o-", color=CALIBRATED, markersize=3, linewidth=0.7)
    for limit in (-SWING_LIMIT_V, SWING_LIMIT_V):
        vo_axes.axhline(limit, color="grey", linewidth=0.5, linestyle="--")
    vo_axes.set_ylabel("settled V_o, differential (V)")
    vo_axes.grid(True, linewidth=0.3)
    bit_axes.step(table["cycle"], table["loop_bit"], where="mid", color=DESIGN)
    bit_axes.set_yticks([-1, 1])
    bit_axes.set_ylim(-1.5, 1.5)
    bit_axes.set_ylabel("E")
    bit_axes.set_xlabel("cycle")
    bit_axes.grid(True, linewidth=0.3)
    save(figure, Path(out) / "conversion.png")


CURVES = (transfer_error, output_spectrum, sndr_over_amplitude, loop_gain, conversion)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: datasheet_plots.py TABLES OUT")
    folder, out = arguments
    Path(out).mkdir(parents=True, exist_ok=True)
    try:
        for curve in CURVES:
            curve(folder, out)
    except tables.TableError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
