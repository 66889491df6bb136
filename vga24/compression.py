"""Large-signal figures of a tone: its fundamental in a transient record and the 1 dB point."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from vga24 import measure

POINTS_PER_PERIOD = 64
ONE_DB = 1.0


class CompressionError(ValueError):
    pass


def fundamental(time, signal, freq, cycles, points=POINTS_PER_PERIOD):
    """Peak amplitude of the tone at freq over the last `cycles` whole periods of the record.

    ngspice writes a variable time step, so the window is first put on a uniform grid of
    `points` per period by a cubic spline (a linear one loses amplitude by the square of the
    local step). Over whole periods of a uniform grid the harmonics and the offset drop out
    of the discrete Fourier sum exactly.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise CompressionError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if not (math.isfinite(freq) and freq > 0):
        raise CompressionError(f"tone frequency {freq} is not positive")
    if int(cycles) != cycles or cycles < 1:
        raise CompressionError(f"the window must be a whole number of periods, got {cycles}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise CompressionError("the record holds non-finite values")
    if len(time) < 4:
        raise CompressionError(f"the record holds {len(time)} points")
    if np.any(np.diff(time) < 0):
        raise CompressionError("the record's time is not increasing")

    # repeated time points, as at breakpoints, keep the last value
    time, signal = measure._strict(time, signal)

    # window
    cycles = int(cycles)
    period = 1.0 / freq
    start = time[-1] - cycles * period
    if start < time[0] - 1e-6 * period:
        raise CompressionError(f"the record spans {(time[-1] - time[0]) / period:.3g} periods, "
                               f"shorter than the {cycles} of the window")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    steps = np.diff(time[first:])
    if steps.max() > period / 8:
        raise CompressionError(f"a time step of {steps.max() / period:.3g} periods in the window "
                               f"does not resolve the tone")

    # uniform grid and Fourier sum
    count = cycles * points
    grid = start + (np.arange(count) + 0.5) * (period / points)
    values = CubicSpline(time, signal)(grid)
    phasor = np.mean(values * np.exp(-2j * np.pi * freq * grid))
    return 2 * float(abs(phasor))


def one_db_point(levels, gains):
    """Level at which the gain is 1 dB under the lowest level's, linear between levels.

    levels and gains are in dB (such as dBm available and gain in dB). The first crossing
    counts, so a gain that expands before it falls is read where it first loses 1 dB.
    """
    levels = np.asarray(levels, float)
    gains = np.asarray(gains, float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise CompressionError(f"levels and gains differ in shape: {levels.shape} and {gains.shape}")
    if len(levels) < 2:
        raise CompressionError(f"{len(levels)} levels give no compression curve")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise CompressionError("levels or gains hold non-finite values")
    if np.any(np.diff(levels) <= 0):
        raise CompressionError(f"levels are not increasing: {list(levels)}")

    target = gains[0] - ONE_DB
    below = np.flatnonzero(gains <= target)
    if not len(below):
        raise CompressionError(f"the gain falls at most {gains[0] - gains.min():.3f} dB up to "
                               f"{levels[-1]:g}, never {ONE_DB:g} dB")
    index = int(below[0])
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
