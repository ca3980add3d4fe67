"""SNDR and SFDR of a coherently sampled sine record."""

import math

import numpy as np


class SpectrumError(Exception):
    """A record that gives no trustworthy spectrum."""


def power_spectrum(record):
    """One-sided power of each bin from 0 to N/2, the mean taken out."""
    try:
        samples = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the record does not read as numbers: {error}") from None
    if samples.ndim != 1 or samples.size == 0:
        raise SpectrumError("the record is empty")
    points = samples.size
    if points < 64 or points & (points - 1):
        raise SpectrumError(f"the record has {points} points, not a power of two of at least 64")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not a number")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[1:points // 2] *= 2.0
    return spectrum


def sine_figures(record, signal_bin):
    """sndr_db and sfdr_db of a sine that fills exactly signal_bin periods of the record.

    Coherent sampling puts the whole sine in one bin, so no window is used. The record is refused
    when the signal bin is not the strongest one, which a wrong bin or a garbled record gives.
    """
    spectrum = power_spectrum(record)
    points = 2 * (spectrum.size - 1)
    if not 1 <= signal_bin < points // 2:
        raise SpectrumError(f"signal bin {signal_bin} lies outside 1 to {points // 2 - 1}")
    signal = spectrum[signal_bin]
    other_bins = np.array([b for b in range(1, spectrum.size) if b != signal_bin])
    others = spectrum[other_bins]
    if signal <= 0.0 or signal < others.max():
        raise SpectrumError(f"bin {signal_bin} is not the strongest bin of the record")
    noise_and_distortion = others.sum()
    largest_spur = others.max()
    if noise_and_distortion <= 0.0:
        raise SpectrumError("the record has no noise or distortion at all, so it cannot be a conversion")
    return {"sndr_db": 10 * math.log10(signal / noise_and_distortion),
            "sfdr_db": 10 * math.log10(signal / largest_spur),
            "spur_bin": int(other_bins[np.argmax(others)]),
            "signal_power": float(signal)}
