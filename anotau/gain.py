"""Gain code selection for the pair of a section and its eqamp"""

import math

import numpy as np

from anotau.allpass import MeasurementError, _check_sweep


def level_db(f, t, frequency=28e9):
    """Magnitude of t in dB at one frequency, interpolated linearly in dB."""
    f, t = _check_sweep(f, t)
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency / 1e9:g} GHz lies outside the sweep")
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise MeasurementError("the response is zero in the sweep")
    return float(np.interp(frequency, f, 20 * np.log10(magnitude)))


def _check_gains(gain_by_code):
    if not gain_by_code:
        raise ValueError("no gain codes given")
    codes = sorted(gain_by_code)
    if codes != list(range(len(codes))):
        raise ValueError(f"gain codes {codes} are not contiguous from 0")
    for code, gain in gain_by_code.items():
        if not math.isfinite(gain):
            raise ValueError(f"gain code {code} has a non-finite gain ({gain})")
    return codes


def best_gain_code(gain_by_code, target_db=0.0):
    """The code whose gain lies nearest the target, the lower code on a tie."""
    codes = _check_gains(gain_by_code)
    return min(codes, key=lambda code: abs(gain_by_code[code] - target_db))


def gain_steps(gain_by_code):
    """Smallest and largest step up from each code to the next, signed, in dB."""
    codes = _check_gains(gain_by_code)
    if len(codes) < 2:
        raise ValueError("at least two gain codes are needed for a step")
    steps = [gain_by_code[code + 1] - gain_by_code[code] for code in codes[:-1]]
    return min(steps), max(steps)


def reactance_crossings(f, z):
    """Frequency and resistance of z wherever its reactance changes sign, interpolated linearly."""
    f, z = _check_sweep(f, z)
    x, r = np.imag(z), np.real(z)
    crossings = []
    for index in np.nonzero(np.signbit(x[:-1]) != np.signbit(x[1:]))[0]:
        fraction = x[index] / (x[index] - x[index + 1])
        crossings.append((float(f[index] + fraction * (f[index + 1] - f[index])),
                          float(r[index] + fraction * (r[index + 1] - r[index]))))
    return crossings


def peak_frequency(f, t):
    """Frequency of the largest magnitude of t in the sweep, refusing a peak at either end."""
    f, t = _check_sweep(f, t)
    index = int(np.argmax(np.abs(t)))
    if index in (0, f.size - 1):
        raise MeasurementError(f"the peak lies at the sweep's edge ({f[index] / 1e9:g} GHz)")
    return float(f[index])
