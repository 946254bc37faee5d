"""Datasheet plots from the sign-off run"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from anotau.allpass import BAND, MeasurementError, group_delay, noise_average, read_wrdata, read_wrdata_real
from anotau.compression import compression_point

from datasheet_tables import CHANNEL, CODES, PAIR, DatasheetError, command_figures, configuration, read_text

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from p1db import FREQUENCY, POWERS_DBM, amplitude  # noqa: E402

DPI = 80
SIZE_LIMIT = 150_000
SPAN_GHZ = (10, 50)
RESPONSE_CORNERS = ["typical", "slow", "fast"]
MODEL_CORNERS = ["typical", "slow"]
PAIR_CORNERS = ["typical", "slow"]


def report(text):
    print(f"plot_datasheet: {text}", flush=True)


class Run:
    """One sign-off run of the channel: its folders, corners, limits and name."""

    def __init__(self, signoff, label, config=CHANNEL):
        self.spec = signoff / config / "spec"
        parts = configuration(config)
        self.corners = {corner["name"]: corner for _, content in parts for corner in content.get("corner", [])}
        self.rows = {row["name"]: row for _, content in parts for row in content.get("spec", [])}
        path = signoff / config / "report.json"
        try:
            verdict = json.loads(read_text(path))["verdict"]
        except (json.JSONDecodeError, KeyError) as error:
            raise DatasheetError(f"{path} holds no verdict ({error})") from error
        self.name = f"{label}, signoff run signoff/{config}.toml, SIGNOFF {verdict}"

    def folder(self, bench, corner):
        path = self.spec / bench / corner
        if not path.is_dir():
            raise DatasheetError(f"{path} is missing")
        return path

    def figures(self, bench, corner):
        return command_figures(self.folder(bench, corner) / "command.log", bench)

    def figure(self, bench, corner, name):
        figures = self.figures(bench, corner)
        if name not in figures:
            raise DatasheetError(f"{self.folder(bench, corner) / 'command.log'} has no {name}")
        return figures[name]

    def best_code(self, bench, corner):
        return int(self.figure(bench, corner, "code"))

    def limit(self, row, bound):
        if row not in self.rows or bound not in self.rows[row]:
            raise DatasheetError(f"the configuration has no {bound} for row {row}")
        return self.rows[row][bound]


def save(figure, run, path):
    figure.text(0.99, 0.005, run.name, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, above {SIZE_LIMIT}")
    report(f"wrote {path}, {size} bytes")


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    axis.grid(True)
    axis.set_xlim(*SPAN_GHZ)


# Plots

def plot_response(run, out):
    figure, (magnitude, delay) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in RESPONSE_CORNERS:
        code = run.best_code("ac", corner)
        f, t = read_wrdata(run.folder("ac", corner) / f"t_{code}.txt")
        magnitude.plot(f / 1e9, 20 * np.log10(np.abs(t)), label=f"{corner}, code {code}")
        delay.plot(f / 1e9, group_delay(f, t) * 1e12)
        report(f"response at {corner}, code {code}")

    for axis in (magnitude, delay):
        shade_band(axis)
    magnitude.set_ylabel("abs(T) (dB)")
    magnitude.legend(fontsize=8)
    delay.set_ylabel("group delay (ps)")
    delay.set_xlabel("frequency (GHz)")
    magnitude.set_title("Extracted core at its best trim code, 1 nH feed")
    save(figure, run, out / "datasheet_response.png")


def plot_trim(run, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    codes = np.array(CODES)
    for corner in run.corners:
        figures = run.figures("ac", corner)
        names = [f"f0_code{code}_ghz" for code in codes]
        if "code" not in figures or any(name not in figures for name in names):
            raise DatasheetError(f"the ac run at {corner} lacks the code or an f0 for every code")
        f0 = np.array([figures[name] for name in names])
        best = int(figures["code"])
        line, = axis.plot(codes, f0, marker=".", label=corner)
        axis.plot(best, f0[best], "o", color=line.get_color(), markersize=8)

    for bound in ("min", "max"):
        axis.axhline(run.limit("f0", bound), color="k", linestyle="--", linewidth=1)
    axis.set_xticks(codes)
    axis.set_xlabel("trim code")
    axis.set_ylabel("f0 (GHz)")
    axis.grid(True)
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1))
    axis.set_title("Extracted core, f0 against trim code, 1 nH feed\n"
                   "large dot: best code, dashed: limits of the f0 row", fontsize=10)
    save(figure, run, out / "datasheet_trim.png")


def p1db_levels(path):
    """Level and gain of each line 'p1db: +N dBm, gain G dB, ...' of the bench's log."""
    levels = []
    for line in read_text(path).splitlines():
        if not line.startswith("p1db: ") or " dBm, gain " not in line:
            continue
        words = line.removeprefix("p1db: ").replace(",", "").split()
        try:
            levels.append((float(words[0]), float(words[3])))
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}: cannot read {line!r}") from None
    powers = [power for power, _ in levels]
    if powers != POWERS_DBM.tolist():
        raise DatasheetError(f"{path} gives the levels {powers}, the bench steps {POWERS_DBM.tolist()}")
    return np.array(levels).T


def plot_p1db(run, out):
    path = run.folder("p1db", "slow") / "command.log"
    printed = run.figure("p1db", "slow", "ip1db_dbm")
    code = run.best_code("p1db", "slow")
    powers, gains = p1db_levels(path)

    # recompute the point from the levels as a check on the log
    point = compression_point(powers, gains)
    if abs(point - printed) > 0.01:
        raise DatasheetError(f"{path}: the levels give {point:.3f} dBm, the bench printed {printed}")
    report(f"p1db at slow, code {code}, {len(powers)} levels, {point:.2f} dBm")

    # draw the output level against its small-signal line
    figure, (output, gain) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    level = gains + 20 * np.log10(amplitude(powers))
    output.plot(powers, level, marker=".", label="simulated")
    output.plot(powers, gains[0] + 20 * np.log10(amplitude(powers)), "--", color="0.5", label="small-signal gain")
    output.set_ylabel("out, peak (dBV)")
    output.legend(fontsize=8)

    # draw the gain with the 1 dB point and the row's limit
    gain.plot(powers, gains, marker=".")
    gain.axhline(gains[0] - 1, color="0.5", linestyle="--", linewidth=1)
    limit = run.limit("p1db", "min")
    for axis in (output, gain):
        axis.axvline(point, color="C3", linewidth=1)
        axis.axvline(limit, color="k", linestyle=":", linewidth=1)
        axis.grid(True)
    gain.annotate(f"P1dB {point:.1f} dBm", (point, gains[0] - 1), xytext=(8, 8),
                  textcoords="offset points", fontsize=8, color="C3")
    gain.annotate(f"limit {limit:g} dBm", (limit, gains[-1]), xytext=(4, 0),
                  textcoords="offset points", fontsize=8)
    gain.set_ylabel("gain from source EMF (dB)")
    gain.set_xlabel("power available from the 50 ohm source (dBm)")
    slow = run.corners.get("slow")
    if slow is None:
        raise DatasheetError("the configuration has no slow corner")
    output.set_title(f"Extracted core, slow corner ({slow['vdd']:g} V, {slow['temp']:g} C), "
                     f"{FREQUENCY / 1e9:g} GHz tone, code {code}", fontsize=10)
    save(figure, run, out / "datasheet_p1db.png")


def plot_noise(run, out):
    code = run.best_code("ac", "typical")
    printed = run.figure("ac", "typical", "noise_nv")
    path = run.folder("ac", "typical") / f"n_{code}.txt"
    f, density = read_wrdata_real(path)
    average = noise_average(f, density) * 1e9
    if not math.isclose(average, printed, rel_tol=1e-4):
        raise DatasheetError(f"{path} averages {average:.5g} nV/rtHz, the bench printed {printed}")
    report(f"noise at typical, code {code}, {average:.3g} nV/rtHz")

    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(f / 1e9, density * 1e9, label="density")
    axis.axhline(average, color="C1", linestyle="--", label=f"rms average {average:.2f} nV/rtHz")
    limit = run.limit("noise", "max")
    axis.axhline(limit, color="k", linestyle=":", label="limit of the noise row")
    axis.set_ylim(0, 1.3 * limit)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(True)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(f"Extracted core, typical corner, code {code}, 1 nH feed, .noise", fontsize=10)
    save(figure, run, out / "datasheet_noise.png")


def plot_model(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.5), sharey=True)
    for axis, corner in zip(axes, MODEL_CORNERS):
        folder = run.folder("model", corner)
        code = run.best_code("model", corner)
        error = run.figure("model", corner, "gd_peak_error_pct")
        for name, label, style in ((f"t_{code}.txt", "extracted macro", "-"), ("t_model.txt", "Verilog-A model", "--")):
            f, t = read_wrdata(folder / name)
            axis.plot(f / 1e9, group_delay(f, t) * 1e12, style, label=label)
        shade_band(axis)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(f"{corner}, code {code}, peak error {error:.2g} %", fontsize=9)
        report(f"model at {corner}, code {code}")
    axes[0].set_ylabel("group delay (ps)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Verilog-A model against the extracted macro, 1 nH feed", fontsize=10)
    save(figure, run, out / "datasheet_model.png")


def plot_pair(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, corner in zip(axes, PAIR_CORNERS):
        folder = run.folder("pair", corner)
        trim = int(run.figure("pair", corner, "trim_code"))
        best = int(run.figure("pair", corner, "gain_code"))
        for gain in range(8):
            f, t = read_wrdata(folder / f"pair_{trim}_{gain}.txt")
            width = 2.0 if gain == best else 0.8
            axis.plot(f / 1e9, 20 * np.log10(np.abs(t)), linewidth=width, label=f"gain code {gain}")
        f, t = read_wrdata(folder / f"section_{trim}_{best}.txt")
        axis.plot(f / 1e9, 20 * np.log10(np.abs(t)), "k--", linewidth=1.0, label="section, in the pair")
        shade_band(axis)
        axis.set_title(f"{corner}, trim code {trim}, best gain code {best}", fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        report(f"pair at {corner}, trim code {trim}, gain code {best}")
    axes[0].set_ylabel("v(out)/v(sin) (dB)")
    axes[0].legend(fontsize=6, ncol=2)
    save(figure, run, out / "datasheet_pair.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("--signoff", required=True, type=Path, help="the sign-off output folder, build/signoff")
    parser.add_argument("--run", required=True, help="the sign-off run's name, as each plot gives it")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()
    if not args.run.strip():
        raise DatasheetError("--run is empty, and every plot must name its run")
    if not args.out.is_dir():
        raise DatasheetError(f"{args.out} is not a folder")

    run = Run(args.signoff, args.run.strip())
    report(f"plotting {run.name}")
    for plot in (plot_response, plot_trim, plot_p1db, plot_noise, plot_model):
        plot(run, args.out)
    plot_pair(Run(args.signoff, args.run.strip(), PAIR), args.out)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, MeasurementError, OSError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
