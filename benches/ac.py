"""ac bench: trim search, all-pass fit and output noise"""

import math
import os
import sys

# one thread for the numerics too, beside the one ngspice thread
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from anotau.allpass import (MeasurementError, fit_allpass, noise_average, read_wrdata,
                            read_wrdata_real, ripple_db)
from anotau.trim import best_code, trim_steps

import spice

CODES = range(8)
UNTRIMMED = 3
FEEDS = {"": "1n", "_stiff": "1p"}

# the f0 and dtau rows, for the yield figure
F0_MIN, F0_MAX, DTAU_MIN = 26.5e9, 29.5e9, 23e-12


def code_lines(code):
    """The fixture's trim bits for a code, one alterparam each, bit0 the LSB."""
    return [f"alterparam bit{bit}={(code >> bit) & 1}" for bit in range(3)]


def code_block(feed, suffix, code, noise):
    lines = [
        f"alterparam lfeed={feed}",
        *code_lines(code),
        "reset",
        "ac lin 161 10g 50g",
        "let t = v(out)/v(in)",
        f"wrdata t{suffix}_{code}.txt t",
    ]
    if noise:
        lines += [
            "noise v(out) vsrc lin 33 20g 36g",
            "setplot noise1",
            f"wrdata n_{code}.txt onoise_spectrum",
        ]
    lines.append("destroy all")
    return lines


def open_pins_block(feed):
    """Trim drivers at code 7, then cut off: the bank's pull-downs alone set the code."""
    return [
        f"alterparam lfeed={feed}",
        *code_lines(7),
        "reset",
        "alter rt0 = 1e12",
        "alter rt1 = 1e12",
        "alter rt2 = 1e12",
        "ac lin 161 10g 50g",
        "let t = v(out)/v(in)",
        "wrdata t_open.txt t",
        "destroy all",
    ]


def deck(env, feeds=FEEDS, noise=True, open_pins=True):
    control = ["set num_threads=1", "op", "let iref_headroom = v(vdd) - v(iref)",
               "print iref_headroom", "destroy all"]
    for suffix, feed in feeds.items():
        for code in CODES:
            control += code_block(feed, suffix, code, noise and not suffix)
    if open_pins:
        control += open_pins_block(feeds[""])
    return (spice.preamble("anotau ac trim search", env)
            + ".param bit0=1 bit1=1 bit2=0\nVsup vsup 0 {vdd}\nVsrc src 0 dc 0 ac 1\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def figures(folder, suffix):
    fits = {}
    for code in CODES:
        f, t = read_wrdata(folder / f"t{suffix}_{code}.txt")
        fits[code] = (fit_allpass(f, t), ripple_db(f, t))
    best = best_code({code: fit.f0_hz for code, (fit, _) in fits.items()})
    fit, ripple = fits[best]
    step_min, step_max = trim_steps({code: fit_.f0_hz for code, (fit_, _) in fits.items()})
    return {
        "best": best,
        "fit": fit,
        "ripple": ripple,
        "untrimmed": fits[UNTRIMMED][0].f0_hz,
        "f0s": {code: fit_.f0_hz for code, (fit_, _) in fits.items()},
        "steps": (step_min, step_max),
        "error_db": max(fit_.rms_error_db for fit_, _ in fits.values()),
        "error_deg": max(fit_.rms_error_deg for fit_, _ in fits.values()),
    }


def print_figures(values):
    """Print each figure as 'name = value' for the sign-off, refusing one that is not finite."""
    for name, value in values.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    env = spice.environment()
    expect = [f"t{suffix}_{code}.txt" for suffix in FEEDS for code in CODES]
    expect += [f"n_{code}.txt" for code in CODES]
    expect.append("t_open.txt")
    print("ac: simulating 8 trim codes on the 1 nH feed and on a stiff rail", flush=True)
    folder, log = spice.run(deck(env), "ac", env, expect)

    main_feed = figures(folder, "")
    stiff = figures(folder, "_stiff")
    fit = main_feed["fit"]
    f, density = read_wrdata_real(folder / f"n_{main_feed['best']}.txt")
    noise = noise_average(f, density)
    open_pins = fit_allpass(*read_wrdata(folder / "t_open.txt"))
    passes = F0_MIN <= fit.f0_hz <= F0_MAX and fit.dtau_s >= DTAU_MIN

    values = {
        "f0_ghz": fit.f0_hz / 1e9,
        "f0_untrimmed_ghz": main_feed["untrimmed"] / 1e9,
        "code": main_feed["best"],
        "qd": fit.qd,
        "dtau_ps": fit.dtau_s * 1e12,
        "ripple_db": main_feed["ripple"],
        "noise_nv": noise * 1e9,
        "yield_pass": 1 if passes else 0,
        "fit_error_db": main_feed["error_db"],
        "fit_error_deg": main_feed["error_deg"],
        "trim_step_min_ghz": main_feed["steps"][0] / 1e9,
        "trim_step_max_ghz": main_feed["steps"][1] / 1e9,
        "k_gain": fit.k,
        "tau0_ps": fit.tau0_s * 1e12,
        "f0_open_pins_ghz": open_pins.f0_hz / 1e9,
        "open_pins_shift_ghz": abs(open_pins.f0_hz - main_feed["f0s"][0]) / 1e9,
        "iref_headroom_v": spice.measured(log, "iref_headroom"),
        "f0_stiff_ghz": stiff["fit"].f0_hz / 1e9,
        "qd_stiff": stiff["fit"].qd,
        "dtau_stiff_ps": stiff["fit"].dtau_s * 1e12,
        "ripple_stiff_db": stiff["ripple"],
        "fit_error_stiff_db": stiff["error_db"],
        "fit_error_stiff_deg": stiff["error_deg"],
    }
    for code, f0 in main_feed["f0s"].items():
        values[f"f0_code{code}_ghz"] = f0 / 1e9
    print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"ac: {error}", file=sys.stderr)
        sys.exit(1)
