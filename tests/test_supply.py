"""Band peak tests"""

import pathlib

import numpy as np
import pytest

from anotau.allpass import MeasurementError, peak_db, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_peak_of_a_falling_response():
    f = np.linspace(20e9, 36e9, 33)
    level_db = -30 - 10 * (f - 20e9) / 16e9
    h = 10 ** (level_db / 20) * np.exp(-2j * np.pi * f * 20e-12)
    level, where = peak_db(f, h)
    assert level == pytest.approx(-30.0)
    assert where == pytest.approx(20e9)


def test_peak_refuses_a_coarse_sweep():
    # the RC case steps 5 GHz, four points in the band
    f, h = read_wrdata(CASES / "rc_ac.txt")
    with pytest.raises(MeasurementError, match="points in the band"):
        peak_db(f, h)


def test_peak_ignores_points_outside_the_band():
    f = np.linspace(10e9, 50e9, 81)
    h = np.full(f.size, 0.01, dtype=complex)
    h[f > 40e9] = 1.0
    level, _ = peak_db(f, h)
    assert level == pytest.approx(-40.0)


def test_peak_keeps_the_band_edges():
    f = np.linspace(20e9, 36e9, 33) * (1 + 1e-12)
    h = np.full(f.size, 0.01, dtype=complex)
    h[-1] = 0.1
    level, where = peak_db(f, h)
    assert level == pytest.approx(-20.0)
    assert where == pytest.approx(36e9)


def test_peak_refuses_a_sweep_short_of_the_band():
    f = np.linspace(20e9, 30e9, 21)
    with pytest.raises(MeasurementError, match="does not cover"):
        peak_db(f, np.full(f.size, 0.01, dtype=complex))


def test_peak_refuses_a_dead_response():
    f = np.linspace(20e9, 36e9, 33)
    with pytest.raises(MeasurementError, match="zero"):
        peak_db(f, np.zeros(f.size, dtype=complex))
