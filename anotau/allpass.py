"""All-pass section measurements"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares
from skrf.mathFunctions import complex_2_db

BAND = (20e9, 36e9)
EDGE_TOLERANCE = 1e-3
MIN_BAND_POINTS = 20

START_F0_STEPS = 65
START_Q_RANGE = (0.3, 10.0)
START_Q_STEPS = 40
START_COUNT = 3
START_POLE_PS = 0.1


class MeasurementError(Exception):
    pass


@dataclass
class AllPassFit:
    f0_hz: float
    qz: float
    qp: float
    k: float
    fp_hz: float
    tau0_s: float
    qd: float
    dtau_s: float
    rms_error_db: float
    rms_error_deg: float


def _parse_number(token):
    try:
        return float(token)
    except ValueError:
        return None


def _read_columns(path, columns):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read the file ({error})") from error

    rows = []
    first_line = True
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = [_parse_number(token) for token in tokens]

        # skip the wr_vecnames header
        if first_line:
            first_line = False
            if len(tokens) == columns and all(value is None for value in values):
                continue

        # check the row
        if len(tokens) != columns:
            raise MeasurementError(
                f"{path}, line {number}: expected {columns} columns, found {len(tokens)}"
            )
        for token, value in zip(tokens, values):
            if value is None:
                raise MeasurementError(f"{path}, line {number}: {token!r} is not a number")
            if not np.isfinite(value):
                raise MeasurementError(f"{path}, line {number}: {token!r} is not a finite value")
        if rows and values[0] <= rows[-1][0]:
            raise MeasurementError(
                f"{path}, line {number}: frequency {values[0]:g} Hz does not increase"
            )
        rows.append(values)

    if not rows:
        raise MeasurementError(f"{path}: the file holds no data rows")
    return np.array(rows)


def read_wrdata(path):
    data = _read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_wrdata_real(path):
    data = _read_columns(path, 2)
    return data[:, 0], data[:, 1]


def _check_sweep(f, values):
    f = np.asarray(f, dtype=float)
    values = np.asarray(values)
    if f.ndim != 1 or values.shape != f.shape:
        raise MeasurementError(
            f"frequency {f.shape} and data {values.shape} must be 1-D arrays of equal length"
        )
    if f.size < 2:
        raise MeasurementError(f"the sweep has {f.size} points, at least 2 are needed")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(values)):
        raise MeasurementError("the sweep contains NaN or infinite values")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("the sweep frequencies do not strictly increase")
    return f, values


def _band_name(band):
    return f"band {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz"


def _band_mask(f, values, band):
    f, values = _check_sweep(f, values)
    low, high = band

    # check both band edges are reached
    if f[0] > low * (1 + EDGE_TOLERANCE) or f[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"the sweep from {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz does not cover the "
            f"{_band_name(band)}"
        )

    # count the points in the band
    inside = (f >= low * (1 - EDGE_TOLERANCE)) & (f <= high * (1 + EDGE_TOLERANCE))
    count = int(np.count_nonzero(inside))
    if count < MIN_BAND_POINTS:
        raise MeasurementError(
            f"the sweep has {count} points in the {_band_name(band)}, "
            f"at least {MIN_BAND_POINTS} are needed"
        )
    return f, values, inside


def _allpass(s, w0, inverse_qz, inverse_qp):
    return (s**2 - s * w0 * inverse_qz + w0**2) / (s**2 + s * w0 * inverse_qp + w0**2)


def _allpass_delay(omega, w0, inverse_q):
    return (
        2 * w0 * inverse_q * (w0**2 + omega**2)
        / ((w0**2 - omega**2) ** 2 + (omega * w0 * inverse_q) ** 2)
    )


def _model(x, s):
    f0_ghz, inverse_qz, inverse_qp, k, tau0_ps, pole_ps = x
    w0 = 2 * np.pi * f0_ghz * 1e9
    delay = np.exp(-s * tau0_ps * 1e-12)
    pole = 1 + s * pole_ps * 1e-12
    return k * _allpass(s, w0, inverse_qz, inverse_qp) * delay / pole


def _residual(x, s, t):
    error = _model(x, s) / t - 1
    return np.concatenate([error.real, error.imag])


def _start_points(f, s, t, pole_limit_ps):
    omega = 2 * np.pi * f

    # match the measured delay to balanced sections on a grid
    delay = -np.gradient(np.unwrap(np.angle(t)), omega)
    w0 = 2 * np.pi * np.linspace(f[0], f[-1], START_F0_STEPS)
    inverse_q = 1 / np.geomspace(*START_Q_RANGE, START_Q_STEPS)
    inverse_q = np.concatenate([inverse_q, -inverse_q])
    shape = _allpass_delay(omega, w0[:, None, None], inverse_q[None, :, None])
    flat = np.mean(delay - shape, axis=-1, keepdims=True)
    misfit = np.sum((delay - shape - flat) ** 2, axis=-1)

    # estimate the roll-off pole from the magnitude
    # The pole starts just off zero, because a start on the bound can stay stuck there.
    slope, intercept = np.polyfit(omega**2, np.abs(t) ** -2, 1)
    pole_ps = np.sqrt(max(slope, 0) / intercept) * 1e12 if intercept > 0 else 0.0
    pole_ps = float(np.clip(pole_ps, START_POLE_PS, pole_limit_ps))
    pole_gain = np.sqrt(1 + (omega[len(omega) // 2] * pole_ps * 1e-12) ** 2)

    starts = []
    for index in np.argsort(misfit, axis=None)[:START_COUNT]:
        row, column = np.unravel_index(index, misfit.shape)
        tau0 = flat[row, column, 0]

        # take gain and sign from what the section leaves
        rest = t / _allpass(s, w0[row], inverse_q[column], inverse_q[column])
        rest = rest * np.exp(s * tau0)
        sign = 1 if np.mean(rest).real >= 0 else -1
        k = sign * np.mean(np.abs(rest)) * pole_gain

        starts.append(np.array([
            w0[row] / (2 * np.pi * 1e9), inverse_q[column], inverse_q[column],
            k, tau0 * 1e12 - pole_ps, pole_ps,
        ]))
    return starts


def fit_allpass(f, t, band=BAND):
    f, t, inside = _band_mask(f, t, band)
    f = f[inside]
    t = t[inside].astype(complex)
    if np.any(t == 0):
        raise MeasurementError(f"the response is zero inside the {_band_name(band)}")
    s = 2j * np.pi * f

    # bound the fit
    # The roll-off pole is kept at or above the lower band edge, because a lower pole
    # together with a negative flat delay lets a low-pass pass for an all-pass.
    pole_limit_ps = 1e12 / (2 * np.pi * band[0])
    lower = [band[0] / 4e9, -np.inf, -np.inf, -np.inf, -np.inf, 0.0]
    upper = [band[1] * 4 / 1e9, np.inf, np.inf, np.inf, np.inf, pole_limit_ps]

    # fit from the best grid starts
    best = None
    for start in _start_points(f, s, t, pole_limit_ps):
        result = least_squares(
            _residual, start, args=(s, t), bounds=(lower, upper),
            x_scale="jac", ftol=1e-12, xtol=1e-12, gtol=1e-12,
        )
        if result.status > 0 and np.all(np.isfinite(result.x)):
            if best is None or result.cost < best.cost:
                best = result
    if best is None:
        raise MeasurementError(f"the all-pass fit over the {_band_name(band)} did not converge")

    # derive the section figures
    f0_ghz, inverse_qz, inverse_qp, k, tau0_ps, pole_ps = best.x
    f0_hz = f0_ghz * 1e9
    if not band[0] <= f0_hz <= band[1]:
        raise MeasurementError(
            f"the all-pass fit put f0 at {f0_ghz:.3f} GHz, outside the {_band_name(band)}"
        )
    if inverse_qz == 0 or inverse_qp == 0:
        raise MeasurementError("the all-pass fit returned an infinite Q")
    qz = 1 / inverse_qz
    qp = 1 / inverse_qp
    w0 = 2 * np.pi * f0_hz
    fp_hz = np.inf if pole_ps == 0 else 1e12 / (2 * np.pi * pole_ps)

    # measure the fit error
    model = _model(best.x, s)
    error_db = complex_2_db(model) - complex_2_db(t)
    error_deg = np.degrees(np.angle(model / t))

    return AllPassFit(
        f0_hz=float(f0_hz),
        qz=float(qz),
        qp=float(qp),
        k=float(k),
        fp_hz=float(fp_hz),
        tau0_s=float(tau0_ps * 1e-12),
        qd=float((qz + qp) / 2),
        dtau_s=float(2 * (qz + qp) / w0),
        rms_error_db=float(np.sqrt(np.mean(error_db**2))),
        rms_error_deg=float(np.sqrt(np.mean(error_deg**2))),
    )


def ripple_db(f, t, band=BAND):
    f, t, inside = _band_mask(f, t, band)
    magnitude = np.abs(t[inside])
    if np.any(magnitude == 0):
        raise MeasurementError(f"the response is zero inside the {_band_name(band)}")
    level = complex_2_db(magnitude)
    return float(np.max(level) - np.min(level))


def peak_db(f, t, band=BAND):
    """Largest magnitude in dB inside the band, and its frequency."""
    f, t, inside = _band_mask(f, t, band)
    magnitude = np.abs(t[inside])
    if not np.any(magnitude > 0):
        raise MeasurementError(f"the response is zero across the {_band_name(band)}")
    index = int(np.argmax(magnitude))
    return float(complex_2_db(magnitude[index])), float(f[inside][index])


def group_delay(f, t):
    f, t = _check_sweep(f, t)
    frequency = skrf.Frequency.from_f(f, unit="hz")
    network = skrf.Network(frequency=frequency, s=t.astype(complex))
    return network.group_delay[:, 0, 0].real.copy()


def noise_average(f, density, band=BAND):
    f, density, _ = _band_mask(f, density, band)
    if np.iscomplexobj(density):
        raise MeasurementError("the noise density must be real")
    low, high = band

    # integrate v^2 with the band edges interpolated
    within = (f > low) & (f < high)
    grid = np.concatenate([[low], f[within], [high]])
    power = np.interp(grid, f, density.astype(float) ** 2)
    return float(np.sqrt(np.trapezoid(power, grid) / (high - low)))
