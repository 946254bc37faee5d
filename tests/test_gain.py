"""Gain code tests"""

import math

import numpy as np
import pytest

from anotau.allpass import MeasurementError
from anotau.gain import best_gain_code, gain_steps, level_db, peak_frequency, reactance_crossings


def test_level_on_a_grid_point():
    f = np.linspace(10e9, 50e9, 161)
    t = 10 ** (-12 / 20) * np.exp(-2j * np.pi * f * 30e-12)
    assert level_db(f, t) == pytest.approx(-12.0)


def test_level_between_grid_points():
    f = np.array([27e9, 29e9])
    t = np.array([10 ** (-1 / 20), 10 ** (-3 / 20)], dtype=complex)
    assert level_db(f, t) == pytest.approx(-2.0)


def test_level_refuses_a_frequency_outside_the_sweep():
    f = np.linspace(30e9, 50e9, 21)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        level_db(f, np.ones(f.size, dtype=complex))


def test_level_refuses_a_dead_response():
    f = np.linspace(10e9, 50e9, 21)
    with pytest.raises(MeasurementError, match="zero"):
        level_db(f, np.zeros(f.size, dtype=complex))


def test_best_code_is_nearest_zero():
    assert best_gain_code({0: -1.9, 1: -0.8, 2: 0.4, 3: 1.5}) == 2


def test_best_code_takes_the_lower_code_on_a_tie():
    assert best_gain_code({0: -1.0, 1: -0.5, 2: 0.5, 3: 1.5}) == 1


def test_best_code_at_the_end_of_a_short_ladder():
    # every code falls short, so the top code is best
    assert best_gain_code({0: -5.2, 1: -4.0, 2: -3.1, 3: -2.4}) == 3


def test_steps_are_signed():
    low, high = gain_steps({0: 0.0, 1: 1.2, 2: 1.0, 3: 2.4})
    assert low == pytest.approx(-0.2)
    assert high == pytest.approx(1.4)


def test_steps_refuse_a_gap_in_the_codes():
    with pytest.raises(ValueError, match="contiguous"):
        gain_steps({0: 0.0, 1: 1.0, 3: 2.0})


def test_codes_refuse_a_gain_that_is_not_finite():
    with pytest.raises(ValueError, match="non-finite"):
        best_gain_code({0: 0.0, 1: math.nan})


def test_steps_refuse_a_single_code():
    with pytest.raises(ValueError, match="two gain codes"):
        gain_steps({0: 0.0})


def test_crossing_of_a_series_tank():
    f = np.linspace(1e9, 10e9, 901)
    w = 2 * np.pi * f
    z = 5 + 1j * w * 1e-9 + 1 / (1j * w * 1e-12)
    (frequency, resistance), = reactance_crossings(f, z)
    assert frequency == pytest.approx(1 / (2 * np.pi * math.sqrt(1e-9 * 1e-12)), rel=1e-3)
    assert resistance == pytest.approx(5.0)


def test_crossings_in_frequency_order_with_their_own_resistance():
    f = np.linspace(1e9, 40e9, 3901)
    w = 2 * np.pi * f
    low = 1j * w * 1e-9 + 1 / (1j * w * 1e-12) - 20
    high = 30 - 1j * w * 0.2e-9 - 1 / (1j * w * 0.2e-12)
    z = np.where(f < 10e9, low, high)
    crossings = reactance_crossings(f, z)
    assert [round(resistance) for _, resistance in crossings] == [-20, 30]
    assert crossings[0][0] < crossings[1][0]


def test_no_crossing_for_a_capacitor():
    f = np.linspace(1e9, 60e9, 60)
    assert reactance_crossings(f, 50 + 1 / (2j * np.pi * f * 1e-13)) == []


def test_crossings_refuse_a_garbled_sweep():
    f = np.array([1e9, 2e9, 2e9])
    with pytest.raises(MeasurementError):
        reactance_crossings(f, np.array([1 + 1j, 1 - 1j, np.nan]))


def test_peak_of_a_tuned_load():
    f = np.linspace(10e9, 50e9, 161)
    w = 2 * np.pi * f
    z = 1 / (1 / 300 + 1 / (1j * w * 0.4e-9) + 1j * w * 80e-15)
    assert peak_frequency(f, z) == pytest.approx(1 / (2 * np.pi * math.sqrt(0.4e-9 * 80e-15)), abs=0.25e9)


def test_peak_refuses_a_rising_response():
    f = np.linspace(10e9, 50e9, 41)
    with pytest.raises(MeasurementError, match="edge"):
        peak_frequency(f, 1j * f)


def test_peak_refuses_a_garbled_sweep():
    with pytest.raises(MeasurementError):
        peak_frequency(np.array([1e9, 2e9]), np.array([1.0, np.inf]))
