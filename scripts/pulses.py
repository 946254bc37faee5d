"""Pulse records through the section model and the extracted channel"""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import time

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
import spice  # noqa: E402
from anotau.allpass import MeasurementError, group_delay, read_wrdata  # noqa: E402

CONFIG = "signoff/anotau.toml"
FIGURES = ["code", "k", "fit_f0_ghz", "fit_qd", "fit_dq", "fp_ghz", "tau0_ps"]

# pulse records
CARRIERS_GHZ = np.arange(20, 37, 2)
TRANSISTOR_CARRIERS_GHZ = np.array([20, 24, 28, 32, 36])
SIGMA = 120e-12
SPACING = 1.5e-9
TAIL = 0.5e-9
SAMPLE = 1e-12
MODEL_AMPLITUDE = 0.1
LEVEL_DBM = -24
SOURCE_OHMS = 50.0
SETTLE = 20e-9
SECTIONS = 4

# 0.25 ps is 111 steps a period at 36 GHz. At 0.5 ps the integration's own phase
# error moved the transistor record's delays by up to 0.3 ps, and the model's by 0.1 ps.
MAX_STEP = 0.25e-12

# ac runs, 50 MHz apart so every carrier lies on the grid
AC_POINTS = 801
AC_START, AC_STOP = 10e9, 50e9

# arrival estimator: demodulate at the carrier, smooth, centroid of the squared envelope
FILTER_SIGMA = 20e-12
WINDOW = 600e-12
EDGE_LIMIT = 1e-6
SETTLED_LIMIT = 1e-3
GAIN_TOLERANCE_DB = 0.1


def stamp(start):
    return f"{time.monotonic() - start:7.1f} s"


def run_model_bench(out):
    """Fit the all-pass on the extracted core at typical and return its figures and folder."""
    target = out / "model_typical"
    shutil.rmtree(target, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "model", "--corner", "typical", "--samples", "0",
               "--out", str(target)]
    print(f"pulses: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("model ") or line.startswith("row "):
            print(f"  {line}", flush=True)

    # signoff sim also ends non-zero on a missed row, so only missing figures fail here
    folder = target / "spec" / "model" / "typical"
    log = folder / "command.log"
    if not log.is_file():
        raise spice.SimulationError(f"the model bench wrote no {log} (exit {result.returncode}):\n"
                                    f"{result.stdout}\n{result.stderr}")
    figures = {}
    for line in log.read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in FIGURES:
            figures[parts[0].strip()] = float(parts[1])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"{log} lacks {', '.join(missing)}")
    if result.returncode != 0:
        print(f"pulses: signoff sim ended {result.returncode} with every figure printed", flush=True)
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise spice.SimulationError(f"the model bench left no {folder / name}")
    figures["code"] = int(figures["code"])
    return figures, folder


def model_card(figures):
    return model_bench.model_card({
        "k": figures["k"],
        "f0": figures["fit_f0_ghz"] * 1e9,
        "qd": figures["fit_qd"],
        "dq": figures["fit_dq"],
        "fp": figures["fp_ghz"] * 1e9,
        "tau0": figures["tau0_ps"] * 1e-12,
    })


def write_record(path, carriers, amplitude, start):
    """Write the filesource record and return the pulse centres and its stop time."""
    centres = start + SPACING * (np.arange(len(carriers)) + 0.5)
    stop = start + SPACING * len(carriers) + TAIL
    times = np.arange(int(round(stop / SAMPLE)) + 1) * SAMPLE
    values = np.zeros_like(times)
    reach = int(round(6 * SIGMA / SAMPLE))
    for centre, carrier in zip(centres, carriers):
        middle = int(round(centre / SAMPLE))
        span = slice(middle - reach, middle + reach + 1)
        offset = times[span] - centre
        values[span] += amplitude * np.exp(-0.5 * (offset / SIGMA) ** 2) * np.cos(2 * np.pi * carrier * offset)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([times, values]), fmt="%.9e %.6e")
    return centres, stop


def source_lines(record):
    return [
        f".model burst filesource (file=\"{record}\" amploffset=[0] amplscale=[1]",
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        "Aburst %vd([record 0]) burst",
    ]


def transient_lines(stop, vectors):
    return [
        f"tran {SAMPLE:g} {stop:.6e} 0 {MAX_STEP:g}",
        "set filetype=binary",
        f"write record.raw {' '.join(vectors)}",
    ]


def model_deck(card, library, stop):
    lines = ["anotau pulse record, model", card] + source_lines("record.txt")
    lines += [
        "* the ac source is a short in the transient",
        "Vac in record dc 0 ac 1",
        "Nfirst in one 0 section",
        "Nsecond one two 0 section",
        "Nthird two three 0 section",
        "Nfourth three four 0 section",
        ".options interp",
        ".save v(in) v(one) v(four)",
        ".control",
        "set num_threads=1",
        f"pre_osdi {library}",
        f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let t = v(one)/v(in)",
        "wrdata t_ac.txt t",
    ]
    lines += transient_lines(stop, ["v(in)", "v(one)", "v(four)"])
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def transistor_deck(env, code, stop):
    bits = [f".param bit{bit}={(code >> bit) & 1}" for bit in range(3)]
    lines = bits + ["Vsup vsup 0 {vdd}"] + source_lines("record.txt")
    lines += [
        "Vac src record dc 0 ac 1",
        ".options method=gear reltol=1e-4 interp",
        ".save v(in) v(out)",
        ".control",
        "set num_threads=1",
        f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let t = v(out)/v(in)",
        "wrdata t_ac.txt t",
    ]
    lines += transient_lines(stop, ["v(in)", "v(out)"])
    return spice.preamble("anotau pulse record, extracted transistors", env) + "\n".join(
        lines + [".endc", ".end"]) + "\n"


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data."""
    data = path.read_bytes()
    marker = b"Binary:\n"
    if marker not in data:
        raise MeasurementError(f"{path} is not a binary raw file")
    split = data.index(marker) + len(marker)
    header = data[:split].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    if fields.get("Flags") != "real":
        raise MeasurementError(f"{path} holds {fields.get('Flags')} data, not real")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    payload = np.frombuffer(data[split:], dtype="<f8")
    if payload.size != count * points:
        raise MeasurementError(f"{path} holds {payload.size} values, {count * points} expected")
    table = payload.reshape(points, count)
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds NaN or infinite values")

    # check the grid that the convolution assumes
    steps = np.diff(vectors["time"])
    if np.max(np.abs(steps - SAMPLE)) > 1e-3 * SAMPLE:
        raise MeasurementError(f"{path} is not on a {SAMPLE * 1e12:g} ps grid")
    return vectors


KERNEL_REACH = int(round(4 * FILTER_SIGMA / SAMPLE))
KERNEL = np.exp(-0.5 * (np.arange(-KERNEL_REACH, KERNEL_REACH + 1) * SAMPLE / FILTER_SIGMA) ** 2)
KERNEL /= KERNEL.sum()


def arrival(times, signal, carrier, centre):
    """Centroid of the squared envelope near centre, its energy and its peak amplitude."""
    first = int(np.searchsorted(times, centre - WINDOW))
    last = int(np.searchsorted(times, centre + WINDOW))
    if first == 0 or last >= len(times):
        raise MeasurementError(f"the window at {centre * 1e9:.3f} ns leaves the record")
    offset = times[first:last] - centre
    part = signal[first:last] - signal[first:last].mean()
    baseband = np.convolve(part * np.exp(-2j * np.pi * carrier * offset), KERNEL, mode="same")
    power = np.abs(baseband) ** 2
    peak = power.max()
    if peak <= 0:
        raise MeasurementError(f"no pulse at {centre * 1e9:.3f} ns")

    # a pulse still strong at the window's edges overlaps its neighbour or was cut off
    edge = max(power[0], power[-1]) / peak
    if edge > EDGE_LIMIT:
        raise MeasurementError(f"the pulse at {centre * 1e9:.3f} ns ({carrier / 1e9:g} GHz) keeps "
                               f"{edge:.2e} of its peak power at the window's edge")
    return centre + np.sum(offset * power) / np.sum(power), np.sum(power), 2 * np.sqrt(peak)


def measure(vectors, carriers, centres, outputs):
    """Delay and energy gain of every pulse from the input to each output."""
    times = vectors["time"]
    results = {name: {"delay": [], "gain": []} for name, _ in outputs}
    peaks = []
    for carrier, centre in zip(carriers, centres):
        entry, energy_in, _ = arrival(times, vectors["v(in)"], carrier, centre)
        for name, expected in outputs:
            exit_, energy_out, peak = arrival(times, vectors[name], carrier, entry + expected(carrier))
            results[name]["delay"].append(exit_ - entry)
            results[name]["gain"].append(np.sqrt(energy_out / energy_in))
            peaks.append(peak)
    for item in results.values():
        item["delay"] = np.array(item["delay"])
        item["gain"] = np.array(item["gain"])
    return results, min(peaks)


class Response:
    """Group delay and the pulse-weighted delay and gain of one section's ac response."""

    def __init__(self, path):
        self.f, self.t = read_wrdata(path)
        self.delay = group_delay(self.f, self.t)

    def at(self, carrier, sections=1):
        if not self.f[0] < carrier < self.f[-1]:
            raise MeasurementError(f"{carrier / 1e9:g} GHz lies outside the ac run")
        return sections * float(np.interp(carrier, self.f, self.delay))

    def weighted(self, carrier, sections=1):
        # The centroid of the squared envelope is exactly the group delay averaged over
        # the pulse's power spectrum, so this is what the simulation must reproduce.
        spectrum = np.exp(-(2 * np.pi * (self.f - carrier)) ** 2 * (SIGMA**2 + FILTER_SIGMA**2))
        passed = spectrum * np.abs(self.t) ** (2 * sections)
        delay = sections * np.sum(passed * self.delay) / np.sum(passed)
        return float(delay), float(np.sqrt(np.sum(passed) / np.sum(spectrum)))


def check_gain(label, carriers, measured, response, sections):
    predicted = np.array([response.weighted(carrier, sections)[1] for carrier in carriers])
    error_db = 20 * np.log10(measured / predicted)
    worst = float(np.max(np.abs(error_db)))
    print(f"{label}: pulse energy gain within {worst:.4f} dB of the ac response", flush=True)
    if worst > GAIN_TOLERANCE_DB:
        raise MeasurementError(f"{label}: the pulse gain departs {worst:.3f} dB from the ac response, "
                               f"more than {GAIN_TOLERANCE_DB} dB")


def summarize(label, carriers, delays, response, sections):
    """Print the delay errors and per-carrier means, and return the means."""
    reference = np.array([response.at(carrier, sections) for carrier in carriers])
    weighted = np.array([response.weighted(carrier, sections)[0] for carrier in carriers])
    error = (delays - reference) * 1e12
    residual = (delays - weighted) * 1e12
    print(f"\n{label}: {len(delays)} pulses", flush=True)
    print(f"  error against the group delay at the carrier: largest {np.max(np.abs(error)):.3f} ps, "
          f"rms {np.sqrt(np.mean(error**2)):.3f} ps")
    print(f"  error against the pulse-weighted group delay: largest {np.max(np.abs(residual)):.3f} ps, "
          f"rms {np.sqrt(np.mean(residual**2)):.3f} ps")
    print("  carrier (GHz)  pulses  mean delay (ps)  spread (ps)  group delay (ps)  pulse-weighted (ps)")
    means = {}
    for carrier in np.unique(carriers):
        chosen = delays[carriers == carrier]
        means[carrier] = float(chosen.mean())
        print(f"  {carrier / 1e9:13g}  {chosen.size:6d}  {chosen.mean() * 1e12:15.3f}  "
              f"{np.ptp(chosen) * 1e12:11.4f}  {response.at(carrier, sections) * 1e12:16.3f}  "
              f"{response.weighted(carrier, sections)[0] * 1e12:19.3f}")
    if 24e9 not in means or 32e9 not in means:
        raise MeasurementError(f"{label}: no pulse at 24 or 32 GHz")
    separation = (means[24e9] - means[32e9]) * 1e12
    print(f"  separation, mean delay at 24 GHz less that at 32 GHz: {separation:+.3f} ps "
          f"(group delay {(response.at(24e9, sections) - response.at(32e9, sections)) * 1e12:+.3f} ps)",
          flush=True)
    return means


def run_model_record(out, figures, count, seed, start):
    folder = out / "model"
    rng = np.random.default_rng(seed)
    carriers = rng.choice(CARRIERS_GHZ * 1e9, size=count)
    centres, stop = write_record(folder / "record.txt", carriers, MODEL_AMPLITUDE, 0.0)
    library = model_bench.compile_model(folder)
    card = model_card(figures)
    print(f"\nmodel record: {count} pulses, seed {seed}, carriers {CARRIERS_GHZ[0]} to "
          f"{CARRIERS_GHZ[-1]} GHz every {CARRIERS_GHZ[1] - CARRIERS_GHZ[0]} GHz, {stop * 1e9:.1f} ns, "
          f"{round(stop / SAMPLE) + 1} samples ({stamp(start)})", flush=True)
    print(f"  {card}", flush=True)

    print(f"model record: ngspice on one thread, step at most {MAX_STEP * 1e12:g} ps", flush=True)
    env = {"SIGNOFF_DIR": str(folder), "PDK_ROOT": os.environ["PDK_ROOT"]}
    spice.run(model_deck(card, library, stop), "record", env, ["t_ac.txt", "record.raw"])
    print(f"model record: ngspice done ({stamp(start)})", flush=True)

    response = Response(folder / "t_ac.txt")
    vectors = read_raw(folder / "record.raw")
    outputs = [("v(one)", response.at), ("v(four)", lambda carrier: response.at(carrier, SECTIONS))]
    results, _ = measure(vectors, carriers, centres, outputs)
    print(f"model record: {count} pulses measured ({stamp(start)})", flush=True)

    check_gain("model, one section", carriers, results["v(one)"]["gain"], response, 1)
    check_gain("model, four sections", carriers, results["v(four)"]["gain"], response, SECTIONS)
    one = summarize("model, one section", carriers, results["v(one)"]["delay"], response, 1)
    four = summarize("model, four sections", carriers, results["v(four)"]["delay"], response, SECTIONS)
    return response, one, four


def run_transistor_record(out, model_folder, code, model_response, model_means, start):
    folder = out / "transistors"
    carriers = TRANSISTOR_CARRIERS_GHZ * 1e9
    amplitude = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (LEVEL_DBM / 10))
    centres, stop = write_record(folder / "record.txt", carriers, amplitude, SETTLE)
    print(f"\ntransistor record: code {code}, {len(carriers)} pulses at {LEVEL_DBM} dBm available "
          f"({amplitude * 1e3:.1f} mV open-circuit peak) after {SETTLE * 1e9:g} ns to settle, "
          f"{stop * 1e9:.1f} ns ({stamp(start)})", flush=True)

    missing = [carrier for carrier in carriers if carrier not in model_means]
    if missing:
        raise MeasurementError(f"the model record holds no pulse at {missing[0] / 1e9:g} GHz")
    print(f"transistor record: ngspice on one thread, step at most {MAX_STEP * 1e12:g} ps", flush=True)
    env = {"SIGNOFF_HEADER": str(model_folder / "header.spice"),
           "SIGNOFF_NETLIST": str(model_folder / "cells.spice"),
           "SIGNOFF_DIR": str(folder), "PDK_ROOT": os.environ["PDK_ROOT"]}
    spice.run(transistor_deck(env, code, stop), "record", env, ["t_ac.txt", "record.raw"])
    print(f"transistor record: ngspice done ({stamp(start)})", flush=True)

    response = Response(folder / "t_ac.txt")
    vectors = read_raw(folder / "record.raw")
    results, smallest = measure(vectors, carriers, centres, [("v(out)", response.at)])

    # check the bias has settled after the trim drivers' ramp
    times = vectors["time"]
    quiet = (times >= SETTLE - 2e-9) & (times < SETTLE)
    drift = float(np.ptp(vectors["v(out)"][quiet]))
    print(f"transistor record: v(out) moves {drift * 1e6:.3f} uV over the 2 ns before the first pulse, "
          f"{drift / smallest:.2e} of the smallest output pulse ({smallest * 1e3:.3f} mV)", flush=True)
    if drift > SETTLED_LIMIT * smallest:
        raise MeasurementError(f"the channel has not settled by {SETTLE * 1e9:g} ns")
    check_gain("transistors", carriers, results["v(out)"]["gain"], response, 1)

    delays = results["v(out)"]["delay"]
    summarize("extracted transistors, one section", carriers, delays, response, 1)
    print("  carrier (GHz)  delay (ps)  transistor group delay (ps)  model group delay (ps)  "
          "model pulse delay (ps)  transistors less model pulse (ps)")
    for carrier, delay in zip(carriers, delays):
        print(f"  {carrier / 1e9:13g}  {delay * 1e12:10.3f}  {response.at(carrier) * 1e12:27.3f}  "
              f"{model_response.at(carrier) * 1e12:22.3f}  {model_means[carrier] * 1e12:21.3f}  "
              f"{(delay - model_means[carrier]) * 1e12:+33.3f}")
    return response, carriers, delays


def plot(path, model, transistors):
    model_response, one, four = model
    response, carriers, delays = transistors
    figure, (axis, error) = plt.subplots(2, 1, figsize=(6.4, 6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})

    # draw the group-delay curves of both ac runs
    for item, style, label in ((model_response, "-", "model, group delay (ac)"),
                               (response, "--", "extracted transistors, group delay (ac)")):
        inside = (item.f >= 18e9) & (item.f <= 38e9)
        axis.plot(item.f[inside] / 1e9, item.delay[inside] * 1e12, style, color="0.4", label=label)

    # draw the pulse delays and their distance from the curves
    frequencies = np.array(sorted(one))
    points = [
        (frequencies, [one[f] for f in frequencies], model_response, "o", "model, one section, pulses"),
        (frequencies, [four[f] / SECTIONS for f in frequencies], model_response, "x",
         "model, four sections / 4, pulses"),
        (carriers, delays, response, "s", "extracted transistors, pulses"),
    ]
    for frequency, delay, curve, marker, label in points:
        delay = np.array(delay)
        reference = np.array([curve.at(f) for f in frequency])
        style = {"mfc": "none"} if marker == "o" else {"ms": 4} if marker == "s" else {}
        axis.plot(frequency / 1e9, delay * 1e12, marker, label=label, **style)
        error.plot(frequency / 1e9, (delay - reference) * 1e12, marker + "-", lw=0.8, **style)

    axis.set_ylabel("arrival delay per section (ps)")
    axis.set_title("Pulse arrival delay, typical corner\n"
                   "model (fitted on the extracted core) and extracted transistors", fontsize=10)
    axis.legend(fontsize=8)
    error.set_ylabel("less group delay,\nper section (ps)")
    error.set_xlabel("carrier (GHz)")
    for item in (axis, error):
        item.grid(True)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    print(f"\npulses: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/pulses")
    parser.add_argument("--pulses", type=int, default=2000, help="pulses in the model record")
    parser.add_argument("--seed", type=int, default=1, help="seed of the carrier draw")
    parser.add_argument("--plot", default="doc/pulses.png")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        raise spice.SimulationError("PDK_ROOT is not set")
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    print(f"pulses: started {time.strftime('%Y-%m-%d %H:%M:%S')}, runs in {out}", flush=True)

    figures, model_folder = run_model_bench(out)
    print(f"pulses: model bench chose code {figures['code']} ({stamp(start)})", flush=True)
    model = run_model_record(out, figures, arguments.pulses, arguments.seed, start)
    transistors = run_transistor_record(out, model_folder, figures["code"], model[0], model[1], start)
    plot(ROOT / arguments.plot, model, transistors)
    print(f"pulses: done ({stamp(start)})", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        sys.exit(1)
