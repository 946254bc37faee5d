"""Tone amplitude and compression point"""

import numpy as np

from anotau.allpass import MeasurementError

MIN_SAMPLES = 64


def fundamental(time, signal, frequency, start, stop):
    """Peak amplitude at frequency over the samples between start and stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal must be 1-D arrays of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasurementError("the waveform contains NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the waveform's time does not increase")
    window = (time >= start) & (time < stop)
    if window.sum() < MIN_SAMPLES:
        raise MeasurementError(f"{window.sum()} samples in the window, at least {MIN_SAMPLES} are needed")

    # correlate with the tone over the window, mean removed
    phase = 2 * np.pi * frequency * time[window]
    part = signal[window] - signal[window].mean()
    return float(2 * abs(np.mean(part * np.exp(-1j * phase))))


def compression_point(powers_dbm, gains_db, drop_db=1.0):
    """Input power where the gain has fallen drop_db below the first level's."""
    powers = np.asarray(powers_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if powers.shape != gains.shape or powers.ndim != 1 or powers.size < 2:
        raise MeasurementError("powers and gains must be 1-D arrays of equal length, two or more")
    if not np.all(np.isfinite(powers)) or not np.all(np.isfinite(gains)):
        raise MeasurementError("the power sweep contains NaN or infinite values")
    if np.any(np.diff(powers) <= 0):
        raise MeasurementError("the input powers do not increase")

    drop = gains[0] - gains
    above = np.nonzero(drop >= drop_db)[0]
    if len(above) == 0:
        raise MeasurementError(f"the gain dropped only {drop.max():.3f} dB up to {powers[-1]:+g} dBm, "
                               f"short of {drop_db:g} dB")
    index = above[0]
    if index == 0:
        raise MeasurementError("the gain is already compressed at the first level")

    # interpolate between the levels either side
    fraction = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(powers[index - 1] + fraction * (powers[index] - powers[index - 1]))
