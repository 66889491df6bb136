import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

import signals

from vga24 import compression
from vga24.compression import CompressionError

ROOT = Path(__file__).resolve().parent.parent
F0 = 24e9
NS = 1e-9
ONE_DB_FRACTION = 1 - 10 ** (-1 / 20)


def uneven_time(stop, step=1.25e-12, seed=3):
    return signals.uneven_time(stop, step, 0.2, 1.0, seed)


def bench():
    spec = importlib.util.spec_from_file_location("compression_bench", ROOT / "benches" / "compression.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# fundamental

def test_sine_on_uneven_grid():
    time = uneven_time(3 * NS)
    signal = 0.23 * np.sin(2 * np.pi * F0 * time + 0.7)
    assert compression.fundamental(time, signal, F0, 24) == pytest.approx(0.23, rel=1e-3)


def test_third_harmonic_and_offset_are_rejected():
    time = uneven_time(3 * NS)
    phase = 2 * np.pi * F0 * time
    signal = 0.8 + 0.1 * np.cos(phase - 1.1) + 0.04 * np.cos(3 * phase + 0.2)
    assert compression.fundamental(time, signal, F0, 24) == pytest.approx(0.1, rel=1e-3)


def test_other_tone_reads_near_zero():
    time = uneven_time(3 * NS)
    signal = 0.1 * np.cos(2 * np.pi * 2 * F0 * time)
    assert compression.fundamental(time, signal, F0, 24) < 1e-4


def test_window_is_the_end_of_the_record():
    time = uneven_time(3 * NS)
    amplitude = np.where(time < 1.5 * NS, 0.05, 0.2)
    signal = amplitude * np.cos(2 * np.pi * F0 * time)
    assert compression.fundamental(time, signal, F0, 24) == pytest.approx(0.2, rel=1e-3)


def test_short_record_fails():
    time = uneven_time(0.9 * NS)
    with pytest.raises(CompressionError, match="shorter"):
        compression.fundamental(time, np.sin(2 * np.pi * F0 * time), F0, 24)


def test_nan_fails():
    time = uneven_time(3 * NS)
    signal = np.sin(2 * np.pi * F0 * time)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(CompressionError, match="non-finite"):
        compression.fundamental(time, signal, F0, 24)


def test_coarse_step_fails():
    time = np.linspace(0, 3 * NS, 200)
    with pytest.raises(CompressionError, match="resolve"):
        compression.fundamental(time, np.sin(2 * np.pi * F0 * time), F0, 24)


def test_errors_are_value_errors():
    assert issubclass(CompressionError, ValueError)


# 1 dB point

def cubic_curve(levels, a1, a3):
    """Gain in dB of y = a1 x + a3 x^3 at the EMF amplitude of each level in dBm from 100 ohm."""
    amplitude = np.sqrt(8 * 100 * 1e-3 * 10 ** (np.asarray(levels) / 10))
    return 20 * np.log10(np.abs(a1 + 0.75 * a3 * amplitude ** 2))


def analytic_level(a1, a3):
    amplitude = math.sqrt(0.1087 * 4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * 100 * 1e-3))


def test_cubic_one_db_point():
    a1, a3 = 5.0, -40.0
    levels = np.arange(-35.0, -5.0, 1.0)
    found = compression.one_db_point(levels, cubic_curve(levels, a1, a3))
    assert found == pytest.approx(analytic_level(a1, a3), abs=0.05)


def test_cubic_one_db_point_from_waveforms():
    a1, a3 = 5.0, -40.0
    time = uneven_time(3 * NS)
    levels = np.arange(-35.0, -5.0, 1.0)
    gains = []
    for level in levels:
        x = math.sqrt(8 * 100 * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * F0 * time)
        y = a1 * x + a3 * x ** 3
        gains.append(20 * math.log10(compression.fundamental(time, y, F0, 24)
                                     / compression.fundamental(time, x, F0, 24)))
    np.testing.assert_allclose(gains, cubic_curve(levels, a1, a3), atol=1e-3)
    found = compression.one_db_point(levels, gains)
    assert found == pytest.approx(analytic_level(a1, a3), abs=0.05)


def test_straight_segments_interpolate_exactly():
    levels = [-30, -20, -10, 0]
    gains = [15.0, 15.0, 14.5, 13.5]
    assert compression.one_db_point(levels, gains) == pytest.approx(-5.0, abs=1e-12)


def test_first_loss_after_expansion():
    levels = [-30, -20, -15, -10, -5]
    gains = [15.0, 15.2, 15.3, 14.5, 12.0]
    # 1 dB under the lowest level's gain, where 1 dB under the peak would give -9.6
    assert compression.one_db_point(levels, gains) == pytest.approx(-9.0, abs=1e-12)


def test_no_one_db_loss_fails():
    with pytest.raises(CompressionError, match="never"):
        compression.one_db_point([-30, -20, -10], [15.0, 14.7, 14.1])


def test_levels_not_increasing_fail():
    with pytest.raises(CompressionError, match="increasing"):
        compression.one_db_point([-30, -10, -20], [15.0, 12.0, 14.0])


def test_non_finite_gain_fails():
    with pytest.raises(CompressionError, match="non-finite"):
        compression.one_db_point([-30, -20, -10], [15.0, float("nan"), 12.0])


# source level

def test_emf_of_available_power():
    module = bench()
    assert module.emf(-40) == pytest.approx(8.944e-3, rel=1e-3)
    assert module.emf(-10) / module.emf(-30) == pytest.approx(10.0)
