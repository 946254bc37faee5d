"""Tests of the tone amplitude and the compression point"""

import numpy as np
import pytest

from anotau.allpass import MeasurementError
from anotau.compression import compression_point, fundamental

FREQUENCY = 28e9
PERIOD = 1 / FREQUENCY


def tone(amplitude, cycles=32, offset=0.0, phase=0.0, harmonic=0.0):
    time = np.arange(0, cycles * PERIOD, PERIOD / 64)
    signal = (offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)
              + harmonic * np.sin(2 * np.pi * 2 * FREQUENCY * time))
    return time, signal


@pytest.mark.parametrize("amplitude", [0.01, 0.3])
def test_fundamental_amplitude(amplitude):
    time, signal = tone(amplitude)
    assert fundamental(time, signal, FREQUENCY, 0, 32 * PERIOD) == pytest.approx(amplitude, rel=1e-6)


def test_fundamental_ignores_offset_phase_and_harmonic():
    time, signal = tone(0.2, offset=0.9, phase=1.1, harmonic=0.05)
    assert fundamental(time, signal, FREQUENCY, 0, 32 * PERIOD) == pytest.approx(0.2, rel=1e-6)


def test_fundamental_window_picks_its_own_level():
    time, low = tone(0.1, cycles=16)
    later, high = tone(0.3, cycles=16)
    time = np.concatenate([time, later + 16 * PERIOD])
    signal = np.concatenate([low, high])
    assert fundamental(time, signal, FREQUENCY, 0, 16 * PERIOD) == pytest.approx(0.1, rel=1e-6)
    assert fundamental(time, signal, FREQUENCY, 16 * PERIOD, 32 * PERIOD) == pytest.approx(0.3, rel=1e-6)


def test_fundamental_rejects_short_window():
    time, signal = tone(0.1)
    with pytest.raises(MeasurementError, match="samples in the window"):
        fundamental(time, signal, FREQUENCY, 0, PERIOD / 2)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_fundamental_rejects_non_finite(bad):
    time, signal = tone(0.1)
    signal[10] = bad
    with pytest.raises(MeasurementError, match="NaN or infinite"):
        fundamental(time, signal, FREQUENCY, 0, 32 * PERIOD)


def test_fundamental_rejects_time_going_back():
    time, signal = tone(0.1)
    time[20] = time[19]
    with pytest.raises(MeasurementError, match="does not increase"):
        fundamental(time, signal, FREQUENCY, 0, 32 * PERIOD)


def soft_limiter(powers, p1db):
    """Gain of a limiter whose gain is down exactly 1 dB at p1db."""
    # gain falls as 1 / (1 + (P / Psat)^2) in power, with Psat set by p1db
    psat = 10 ** (p1db / 10) / np.sqrt(10 ** 0.1 - 1)
    return -10 * np.log10(1 + (10 ** (powers / 10) / psat) ** 2) - 13.0


@pytest.mark.parametrize("p1db", [-9.3, -2.0])
def test_compression_point_of_known_limiter(p1db):
    powers = np.concatenate([[-24.0], np.arange(-12.0, 5.0, 0.25)])
    assert compression_point(powers, soft_limiter(powers, p1db)) == pytest.approx(p1db, abs=0.01)


def test_compression_point_interpolates_between_levels():
    assert compression_point([-20, -10, -8], [-5.0, -5.5, -6.5]) == pytest.approx(-9.0)


def test_compression_point_takes_first_crossing():
    # the gain recovers after the first crossing, which must be the one reported
    assert compression_point([-20, -10, -8, -6], [0.0, -1.0, -0.5, -2.0]) == pytest.approx(-10.0)


def test_compression_point_short_sweep_fails():
    with pytest.raises(MeasurementError, match="short of 1 dB"):
        compression_point([-24, -10, 4], [-13.0, -13.2, -13.8])


def test_compression_point_expansion_then_compression():
    # gain expansion raises the level, and the drop counts from the first level
    assert compression_point([-24, -10, -5, 0], [-13.0, -12.5, -13.5, -14.5]) == pytest.approx(-2.5)


@pytest.mark.parametrize("powers, gains, message", [
    ([-24, -10], [-13.0], "equal length"),
    ([-24], [-13.0], "two or more"),
    ([-24, -10, -10], [-13.0, -13.5, -15.0], "do not increase"),
    ([-10, -24, 0], [-13.0, -13.5, -15.0], "do not increase"),
    ([-24, -10, 0], [-13.0, np.nan, -15.0], "NaN or infinite"),
])
def test_compression_point_rejects_bad_sweep(powers, gains, message):
    with pytest.raises(MeasurementError, match=message):
        compression_point(powers, gains)


def test_compression_point_rejects_compressed_start():
    with pytest.raises(MeasurementError, match="already compressed"):
        compression_point([-24, -10], [-13.0, -13.0], drop_db=0.0)
