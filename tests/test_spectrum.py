import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spectrum  # noqa: E402

POINTS = 4096
BIN = 7


def sine(amplitude=1000.0, signal_bin=BIN, points=POINTS, phase=0.3):
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / points + phase)


def test_sine_with_known_noise():
    # 1000 peak and 1 rms: 10·log10(1000²/2) = 56.99 dB
    noise = np.random.default_rng(4).normal(0.0, 1.0, POINTS)
    figures = spectrum.sine_figures(sine() + noise, BIN)
    assert figures["sndr_db"] == pytest.approx(56.99, abs=0.3)


def test_half_the_amplitude_costs_six_db():
    noise = np.random.default_rng(4).normal(0.0, 1.0, POINTS)
    full = spectrum.sine_figures(sine() + noise, BIN)["sndr_db"]
    half = spectrum.sine_figures(sine(500.0) + noise, BIN)["sndr_db"]
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_harmonic_sets_sfdr_and_sndr():
    record = sine() + 1000.0 * 10 ** (-90 / 20) * np.sin(2 * np.pi * 3 * BIN * np.arange(POINTS) / POINTS)
    figures = spectrum.sine_figures(record, BIN)
    assert figures["sfdr_db"] == pytest.approx(90.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(90.0, abs=0.01)
    assert figures["spur_bin"] == 3 * BIN


@pytest.mark.parametrize("first, second", [(-80, -85), (-85, -80)])
def test_sfdr_takes_the_larger_spur_in_either_order(first, second):
    n = np.arange(POINTS)
    record = (sine() + 1000.0 * 10 ** (first / 20) * np.sin(2 * np.pi * 21 * n / POINTS)
              + 1000.0 * 10 ** (second / 20) * np.sin(2 * np.pi * 35 * n / POINTS))
    figures = spectrum.sine_figures(record, BIN)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["spur_bin"] == (21 if first == -80 else 35)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -8 + 10 ** -8.5), abs=0.01)


def test_wrong_bin_is_refused():
    noise = np.random.default_rng(4).normal(0.0, 1.0, POINTS)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_figures(sine() + noise, BIN + 1)


@pytest.mark.parametrize("record", [[], [1.0] * 100, [float("nan")] + [0.0] * 4095, np.zeros(POINTS),
                                    [[1.0, 2.0]] * 64, ["code"] * POINTS])
def test_missing_or_garbled_record_is_refused(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_figures(record, BIN)


def test_bin_outside_the_record_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_figures(sine(), POINTS // 2)
