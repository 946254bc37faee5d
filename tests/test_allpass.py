"""All-pass measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from anotau.allpass import (
    MeasurementError,
    fit_allpass,
    group_delay,
    noise_average,
    read_wrdata,
    read_wrdata_real,
    ripple_db,
)

CASES = Path(__file__).parent / "cases"
F = np.linspace(10e9, 50e9, 401)
W0 = 2 * np.pi * 28e9
BOLTZMANN = 1.380649e-23


def section(f=F, f0=28e9, qz=1.32, qp=1.32, k=-0.5, tau0=0.0, fp=math.inf):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    allpass = (s**2 - s * w0 / qz + w0**2) / (s**2 + s * w0 / qp + w0**2)
    return k * allpass * np.exp(-s * tau0) / (1 + s / (2 * np.pi * fp))


def low_pass(f, corner, q):
    s = 2j * np.pi * f / (2 * np.pi * corner)
    return 0.8 / (1 + s / q + s**2)


def shaped(f, bumps):
    level = sum(height * np.exp(-(((f - centre) / width) ** 2)) for centre, height, width in bumps)
    return 10 ** (level / 20) * np.exp(-2j * np.pi * f * 20e-12)


def write_wrdata(path, columns, header):
    lines = [header] if header else []
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# All-pass fit

def test_fit_balanced():
    fit = fit_allpass(F, section())

    assert fit.f0_hz == pytest.approx(28e9, rel=5e-3)
    assert fit.dtau_s == pytest.approx(4 * 1.32 / W0, rel=5e-3)
    assert fit.qd == pytest.approx(1.32, rel=5e-3)
    assert fit.qd == pytest.approx(fit.dtau_s * 2 * np.pi * fit.f0_hz / 4, rel=1e-9)
    assert fit.k == pytest.approx(-0.5, rel=1e-3)
    assert abs(fit.tau0_s) < 0.05e-12
    assert fit.fp_hz > 1e12
    assert fit.rms_error_db < 1e-3
    assert fit.rms_error_deg < 1e-2


def test_fit_with_flat_delay_and_pole():
    fit = fit_allpass(F, section(tau0=3e-12, fp=60e9))

    assert fit.f0_hz == pytest.approx(28e9, rel=5e-3)
    assert fit.dtau_s == pytest.approx(4 * 1.32 / W0, rel=5e-3)
    assert fit.qd == pytest.approx(1.32, rel=5e-3)
    assert fit.tau0_s == pytest.approx(3e-12, rel=1e-2)
    assert fit.fp_hz == pytest.approx(60e9, rel=1e-2)
    assert fit.k == pytest.approx(-0.5, rel=1e-3)
    assert fit.rms_error_db < 1e-3
    assert fit.rms_error_deg < 1e-2


def test_fit_unbalanced():
    fit = fit_allpass(F, section(qz=1.1, qp=1.5))

    assert fit.qz == pytest.approx(1.1, rel=1e-2)
    assert fit.qp == pytest.approx(1.5, rel=1e-2)
    assert fit.qd == pytest.approx(1.3, rel=1e-2)
    assert fit.dtau_s == pytest.approx(2 * (1.1 + 1.5) / W0, rel=1e-2)
    assert fit.f0_hz == pytest.approx(28e9, rel=1e-2)
    assert fit.rms_error_db < 1e-3


def test_fit_error_follows_fine_ripple():
    magnitude = 1 + 0.02 * np.cos(2 * np.pi * F / 1e9)
    phase = 0.03 * np.sin(2 * np.pi * F / 0.8e9)
    fit = fit_allpass(F, section() * magnitude * np.exp(1j * phase))

    # expect the 1 GHz ripple, too fine for the model, as the residual
    assert fit.rms_error_db == pytest.approx(20 * np.log10(np.e) * 0.02 / np.sqrt(2), rel=0.1)
    assert fit.rms_error_deg == pytest.approx(np.degrees(0.03) / np.sqrt(2), rel=0.1)
    assert fit.qd == pytest.approx(1.32, rel=1e-2)


@pytest.mark.parametrize("options", [{}, {"tau0": 3e-12, "fp": 60e9}], ids=["plain", "delayed"])
def test_fit_inverted_phase_never_gives_positive_delay(options):
    try:
        fit = fit_allpass(F, np.conj(section(**options)))
    except MeasurementError:
        return
    assert fit.dtau_s < 0
    assert fit.qd < 0


def test_fit_inverted_phase_is_mirror_image():
    fit = fit_allpass(F, np.conj(section()))

    assert fit.qz == pytest.approx(-1.32, rel=5e-3)
    assert fit.qp == pytest.approx(-1.32, rel=5e-3)
    assert fit.dtau_s == pytest.approx(-4 * 1.32 / W0, rel=5e-3)


@pytest.mark.parametrize("corner, q", [(20e9, 1.0), (25e9, 1.5), (28e9, 1.5), (30e9, 0.707)])
def test_fit_low_pass_shows_large_error(corner, q):
    try:
        fit = fit_allpass(F, low_pass(F, corner, q))
    except MeasurementError:
        return
    assert fit.rms_error_db > 0.2 or fit.rms_error_deg > 2


@pytest.mark.xfail(
    strict=True,
    reason="a low-pass with its corner near the top band edge is matched within 0.1 dB "
    "and 0.5 degrees by an unbalanced section (Qz about 0.8, Qp about 1.2)",
)
def test_fit_low_pass_near_band_top_shows_large_error():
    fit = fit_allpass(F, low_pass(F, 35e9, 1.0))
    assert fit.rms_error_db > 0.2 or fit.rms_error_deg > 2


# Band coverage

MEASURES = [
    pytest.param(fit_allpass, id="fit"),
    pytest.param(ripple_db, id="ripple"),
    pytest.param(noise_average, id="noise"),
]


def measure_input(measure, f):
    if measure is noise_average:
        return np.full(f.shape, 2e-9)
    return section(f)


@pytest.mark.parametrize("measure", MEASURES)
@pytest.mark.parametrize("keep", [F <= 33e9, F >= 22e9], ids=["ends_33", "starts_22"])
def test_short_sweep_names_band(measure, keep):
    f = F[keep]
    with pytest.raises(MeasurementError, match="band 20 to 36 GHz"):
        measure(f, measure_input(measure, f))


@pytest.mark.parametrize("measure", MEASURES)
def test_sparse_sweep_rejected(measure):
    f = np.linspace(10e9, 50e9, 41)
    with pytest.raises(MeasurementError, match="17 points in the band 20 to 36 GHz"):
        measure(f, measure_input(measure, f))


@pytest.mark.parametrize("measure", MEASURES)
def test_sweep_within_edge_tolerance_accepted(measure):
    f = np.linspace(20.01e9, 35.99e9, 161)
    result = measure(f, measure_input(measure, f))
    if measure is fit_allpass:
        result = result.f0_hz
    assert np.isfinite(result)


@pytest.mark.parametrize("measure", MEASURES + [pytest.param(group_delay, id="group_delay")])
@pytest.mark.parametrize("bad", [np.nan, np.inf], ids=["nan", "inf"])
def test_non_finite_data_rejected(measure, bad):
    values = np.array(measure_input(measure, F))
    values[180] = bad
    with pytest.raises(MeasurementError, match="NaN or infinite"):
        measure(F, values)


def test_non_finite_frequency_rejected():
    f = F.copy()
    f[0] = np.nan
    with pytest.raises(MeasurementError, match="NaN or infinite"):
        fit_allpass(f, section())


# Reading wrdata files

def test_read_wrdata_ngspice_file():
    f, t = read_wrdata(CASES / "rc_ac.txt")

    # The file was written by ngspice wrdata from an RC divider (1 kohm, 1 kohm, 1 pF).
    assert f == pytest.approx(np.linspace(10e9, 50e9, 9), rel=1e-12)
    expected = 1 / (2 + 2j * np.pi * f * 1e-9)
    assert np.allclose(t, expected, rtol=1e-6, atol=0)


def test_read_wrdata_real_ngspice_file():
    f, density = read_wrdata_real(CASES / "rc_noise.txt")

    # Both resistors give 500 ohm of noise at 27 C behind the 1 pF load.
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 500)
    expected = thermal / np.abs(1 + 2j * np.pi * f * 500 * 1e-12)
    assert f == pytest.approx(np.linspace(10e9, 50e9, 9), rel=1e-12)
    assert np.allclose(density, expected, rtol=1e-4, atol=0)


@pytest.mark.parametrize("header", ["", " frequency       v(out)          v(out)         "])
def test_read_wrdata_round_trip(tmp_path, header):
    f = np.linspace(20e9, 36e9, 60)
    t = section(f, tau0=3e-12, fp=60e9)
    path = tmp_path / "ac.txt"
    write_wrdata(path, [f, t.real, t.imag], header)

    read_f, read_t = read_wrdata(path)

    assert read_f.shape == (60,)
    assert np.allclose(read_f, f, rtol=1e-8, atol=0)
    assert np.allclose(read_t, t, rtol=1e-7, atol=0)


@pytest.mark.parametrize("header", ["", " frequency       onoise_spectrum"])
def test_read_wrdata_real_round_trip(tmp_path, header):
    f = np.linspace(20e9, 36e9, 60)
    density = 1e-9 * (1 + f / 36e9)
    path = tmp_path / "noise.txt"
    write_wrdata(path, [f, density], header)

    read_f, read_density = read_wrdata_real(path)

    assert np.allclose(read_f, f, rtol=1e-8, atol=0)
    assert np.allclose(read_density, density, rtol=1e-8, atol=0)


@pytest.mark.parametrize("name, message", [
    ("ac_text_token.txt", r"ac_text_token\.txt, line 3: '-7\.9557319x-03' is not a number"),
    ("ac_short_row.txt", r"ac_short_row\.txt, line 2: expected 3 columns, found 2"),
    ("ac_truncated.txt", r"ac_truncated\.txt, line 5: expected 3 columns, found 2"),
    ("ac_decreasing.txt", r"ac_decreasing\.txt, line 3: frequency 1\.5e\+10 Hz does not increase"),
    ("ac_repeated.txt", r"ac_repeated\.txt, line 3: frequency 1\.5e\+10 Hz does not increase"),
    ("ac_nan.txt", r"ac_nan\.txt, line 2: 'nan' is not a finite value"),
    ("ac_header_only.txt", r"ac_header_only\.txt: the file holds no data rows"),
    ("empty.txt", r"empty\.txt: the file holds no data rows"),
    ("rc_noise.txt", r"rc_noise\.txt, line 1: expected 3 columns, found 2"),
])
def test_read_wrdata_rejects_bad_file(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("noise_text_token.txt", r"noise_text_token\.txt, line 3: '4\.5813225Be-11' is not a number"),
    ("noise_short_row.txt", r"noise_short_row\.txt, line 3: expected 2 columns, found 1"),
    ("noise_decreasing.txt", r"noise_decreasing\.txt, line 4: frequency 1\.8e\+10 Hz"),
    ("noise_two_vectors.txt", r"noise_two_vectors\.txt, line 1: expected 2 columns, found 4"),
    ("rc_ac.txt", r"rc_ac\.txt, line 1: expected 2 columns, found 3"),
    ("empty.txt", r"empty\.txt: the file holds no data rows"),
])
def test_read_wrdata_real_rejects_bad_file(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata_real(CASES / name)


@pytest.mark.parametrize("reader", [read_wrdata, read_wrdata_real])
def test_read_missing_file(tmp_path, reader):
    with pytest.raises(MeasurementError, match=r"missing\.txt: cannot read"):
        reader(tmp_path / "missing.txt")


# Ripple

def test_ripple_peak_before_dip():
    t = shaped(F, [(24e9, 1.2, 1.5e9), (32e9, -0.5, 1.5e9), (12e9, -6.0, 1e9), (45e9, 5.0, 1e9)])
    assert ripple_db(F, t) == pytest.approx(1.7, abs=0.01)


def test_ripple_dip_before_peak():
    t = shaped(F, [(23e9, -0.9, 1.5e9), (33e9, 1.4, 1.5e9), (14e9, 4.0, 1e9), (42e9, -7.0, 1e9)])
    assert ripple_db(F, t) == pytest.approx(2.3, abs=0.01)


def test_ripple_ignores_gain_and_phase():
    t = -0.25 * shaped(F, [(24e9, 1.2, 1.5e9), (32e9, -0.5, 1.5e9)])
    assert ripple_db(F, np.conj(t)) == pytest.approx(1.7, abs=0.01)


# Group delay

def test_group_delay_pure_delay():
    t = np.exp(-2j * np.pi * F * 10e-12)
    assert np.allclose(group_delay(F, t), 10e-12, rtol=1e-9, atol=0)
    assert np.allclose(group_delay(F, np.conj(t)), -10e-12, rtol=1e-9, atol=0)


def test_group_delay_allpass_peak():
    delay = group_delay(F, section(tau0=3e-12))
    at_f0 = np.argmin(np.abs(F - 28e9))
    assert delay[at_f0] == pytest.approx(4 * 1.32 / W0 + 3e-12, rel=1e-2)


def test_group_delay_allpass_off_centre():
    delay = group_delay(F, section())
    at_20 = np.argmin(np.abs(F - 20e9))
    omega = 2 * np.pi * 20e9
    expected = 2 * W0 / 1.32 * (W0**2 + omega**2) / ((W0**2 - omega**2) ** 2 + (omega * W0 / 1.32) ** 2)
    assert delay[at_20] == pytest.approx(expected, rel=1e-2)


# Noise average

def test_noise_flat():
    assert noise_average(F, np.full(F.shape, 2e-9)) == pytest.approx(2e-9, rel=1e-12)


def test_noise_power_rising_linearly():
    f = np.linspace(10e9, 50e9, 397)
    density = 1e-9 * np.sqrt(f / 20e9)
    density[np.argmin(np.abs(f - 45e9))] = 100e-9

    # v^2 rises from 1 to 1.8 (nV)^2 across the band
    assert noise_average(f, density) == pytest.approx(math.sqrt(1.4) * 1e-9, rel=1e-9)


def test_noise_is_rms_not_mean():
    power = np.where(F < 28e9, 1.0, 9.0)
    power[np.isclose(F, 28e9, rtol=1e-12)] = 5.0
    density = np.sqrt(power) * 1e-9

    # half the band at 1 nV/rtHz and half at 3 nV/rtHz
    assert noise_average(F, density) == pytest.approx(math.sqrt(5) * 1e-9, rel=1e-9)
