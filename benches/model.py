"""model bench: the Verilog-A section against the transistors at one corner

Runs the transistor ac trim search on the 1 nH feed, fits the all-pass at the best code,
compiles model/anotau.va with OpenVAF in the run's folder, simulates the model in .ac with
the fitted K, f0, Q_D, split, fp and flat delay, and compares the group-delay peaks over
20 to 36 GHz. The model's own f0, Q_D and dtau come from the same fit of its response.
"""

import math
import os
import subprocess
import sys

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np

from anotau.allpass import BAND, MeasurementError, fit_allpass, group_delay, read_wrdata

import ac
import spice

SOURCE = spice.ROOT / "model" / "anotau.va"
# a pole the fit put at infinity is given to the model this high
FP_NONE_HZ = 1e15


def compile_model(folder):
    """Compile the Verilog-A source into the run's folder and return the library's name."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "anotau.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"openvaf failed on {SOURCE}: {result.stderr.strip()}")
    return target.name


def parameters(fit):
    if fit.tau0_s < 0:
        raise MeasurementError(f"the fit's flat delay is negative ({fit.tau0_s * 1e12:.3g} ps)")
    return {
        "k": fit.k,
        "f0": fit.f0_hz,
        "qd": fit.qd,
        "dq": (fit.qz - fit.qp) / 2,
        "fp": fit.fp_hz if math.isfinite(fit.fp_hz) else FP_NONE_HZ,
        "tau0": fit.tau0_s,
    }


def model_card(values):
    """The .model line of one section, from parameters in Hz, seconds and plain numbers."""
    return ".model section anotau_section " + " ".join(
        f"{name}={value:.9g}" for name, value in values.items())


def model_deck(library, values):
    return "\n".join([
        "anotau model ac",
        model_card(values),
        "Vsrc in 0 dc 0 ac 1",
        "Nsection in out 0 section",
        ".control",
        f"pre_osdi {library}",
        "ac lin 161 10g 50g",
        "let t = v(out)/v(in)",
        "wrdata t_model.txt t",
        ".endc",
        ".end",
    ]) + "\n"


def peak_delay(f, t):
    inside = (f >= BAND[0]) & (f <= BAND[1])
    return float(np.max(group_delay(f, t)[inside]))


def main():
    env = spice.environment()
    print("model: simulating 8 trim codes on the 1 nH feed", flush=True)
    expect = [f"t_{code}.txt" for code in ac.CODES]
    folder, _ = spice.run(ac.deck(env, feeds={"": ac.FEEDS[""]}, noise=False, open_pins=False),
                          "transistors", env, expect)
    transistors = ac.figures(folder, "")
    fit = transistors["fit"]
    values = parameters(fit)

    library = compile_model(folder)
    spice.run(model_deck(library, values), "model", env, ["t_model.txt"])
    f_model, t_model = read_wrdata(folder / "t_model.txt")
    own = fit_allpass(f_model, t_model)

    f, t = read_wrdata(folder / f"t_{transistors['best']}.txt")
    peak_transistors = peak_delay(f, t)
    peak_model = peak_delay(f_model, t_model)

    figures = {
        "code": transistors["best"],
        "k": values["k"],
        "fit_f0_ghz": values["f0"] / 1e9,
        "fit_qd": values["qd"],
        "fit_dq": values["dq"],
        "fp_ghz": values["fp"] / 1e9,
        "tau0_ps": values["tau0"] * 1e12,
        "gd_peak_transistors_ps": peak_transistors * 1e12,
        "gd_peak_model_ps": peak_model * 1e12,
        "gd_peak_error_pct": abs(peak_model - peak_transistors) / peak_transistors * 100,
        "f0_ghz": own.f0_hz / 1e9,
        "qd": own.qd,
        "dtau_ps": own.dtau_s * 1e12,
    }
    ac.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
