"""Section optimizer: C1, C2, L, R1 and R2 against f0, dtau and ripple"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np
from scipy.optimize import minimize

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ac  # noqa: E402
import spice  # noqa: E402
from anotau.allpass import MeasurementError, read_wrdata  # noqa: E402
from anotau.netlist import hbts, sinks  # noqa: E402

CONFIG = "signoff/anotau.toml"
CORNERS = ["typical", "slow", "slow_cold", "fast", "slow_fast_passives", "fast_slow_passives"]

# targets and constraints
DTAU_TARGET_PS = 35.0
RIPPLE_MAX_DB = 1.5
# the search holds the fit error 0.02 dB under its row, for the shift of a redraw
FIT_ERROR_MAX_DB = 0.18
STEP_MIN_GHZ, STEP_MAX_GHZ = 0.2, 1.0
CENTRE_GHZ, CENTRE_TOLERANCE_GHZ = 28.0, 0.3
ICMAX_MA = 3.5
FOLLOWER_EMITTERS = 4
TONE_PEAK_V = 0.1262

# coil Q of 8 at 28 GHz
COIL_Q, COIL_FREQUENCY = 8.0, 28e9
L_BOUNDS_PH = (500.0, 900.0)
GRID_UM = 0.005

# weights: constraints first, then the dtau target, then ripple
WEIGHT_CONSTRAINT, WEIGHT_TARGET, WEIGHT_RIPPLE = 100.0, 20.0, 1.0
FAILED_COST = 1e4


def snap(value_um):
    return round(value_um / GRID_UM) * GRID_UM


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]


class Netlist:
    """The cells netlist of a bench run, with its tuned devices found by their nets."""

    def __init__(self, text):
        self.lines = text.splitlines()
        self.subckt_of = []
        current = None
        for line in self.lines:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
            self.subckt_of.append(current)
            if words and words[0].lower() == ".ends":
                current = None

    def find(self, subckt, model, nets):
        """Indices of the device lines of one model whose nets are these."""
        found = []
        for index, line in enumerate(self.lines):
            words = line.split()
            if self.subckt_of[index] != subckt or not words or words[0][0] not in "XxCcLlRr":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            # extraction may list a resistor's or a switch's ends the other way round
            if model in [word.lower() for word in nodes] and sorted(nodes[:len(nets)]) == sorted(nets):
                found.append(index)
        if not found:
            raise ValueError(f"no {model} on {nets} in {subckt}")
        return found

    def value(self, index, key):
        for word in self.lines[index].split():
            if word.lower().startswith(key + "="):
                return number(word.split("=", 1)[1])
        raise ValueError(f"no {key} in: {self.lines[index]}")

    def set(self, index, **values):
        words = self.lines[index].split()
        for key, text in values.items():
            words = [f"{key}={text}" if word.lower().startswith(key + "=") else word for word in words]
        self.lines[index] = " ".join(words)

    def set_element(self, index, text):
        words = self.lines[index].split()
        words[3] = text
        self.lines[index] = " ".join(words)

    def text(self):
        return "\n".join(self.lines) + "\n"


class Design:
    """The tuned devices of a netlist and how a point of the search sets them."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.c1 = netlist.find("apcore", "cap_cmim", ["out", "lb"])
        self.c2 = netlist.find("apcore", "cap_cmim", ["emit", "vss"])
        self.r1 = netlist.find("apcore", "rppd", ["emit", "vss"])
        self.r2 = netlist.find("apcore", "rppd", ["top", "out"])
        self.coil_l = [i for i, line in enumerate(netlist.lines)
                       if netlist.subckt_of[i] == "coil" and line.split()[:1] and line.split()[0][0] in "Ll"]
        self.coil_r = [i for i, line in enumerate(netlist.lines)
                       if netlist.subckt_of[i] == "coil" and line.split()[:1] and line.split()[0][0] in "Rr"]
        self.units = []
        self.switches = []
        for bit in range(3):
            for side in ("a", "b"):
                self.units += netlist.find("trim", "cap_cmim", [side, f"s{bit}{side}"])
            self.switches += netlist.find("trim", "sg13_lv_nmos", [f"s{bit}a", f"g{bit}", f"s{bit}b"])
        self.start = {
            "c1_um": netlist.value(self.c1[0], "w"),
            "c2_um": netlist.value(self.c2[0], "w"),
            "l_ph": number(netlist.lines[self.coil_l[0]].split()[3]) * 1e12,
            "r1_um": netlist.value(self.r1[0], "l"),
            "r2_um": netlist.value(self.r2[0], "l"),
        }
        self.start = {key: (value * 1e6 if key.endswith("_um") else value) for key, value in self.start.items()}
        self.unit_um = netlist.value(self.units[0], "w") * 1e6
        self.switch_um = [netlist.value(index, "w") * 1e6 for index in self.switches]

    def values(self, x):
        """Drawable values of a point x, given as ratios to the start, the bank's last."""
        keys = list(self.start)
        values = {key: snap(self.start[key] * ratio) if key.endswith("_um") else self.start[key] * ratio
                  for key, ratio in zip(keys, x)}
        values["l_ph"] = round(float(np.clip(values["l_ph"], *L_BOUNDS_PH)), 1)
        bank = x[len(keys)] if len(x) > len(keys) else 1.0
        values["bank"] = round(float(bank), 4)

        # scale the trim unit with the tank capacitance, which goes as 1/L, and the bank's ratio
        area = self.unit_um**2 * self.start["l_ph"] / values["l_ph"] * bank
        values["unit_um"] = snap(math.sqrt(area))
        scale = values["unit_um"] ** 2 / self.unit_um**2
        values["switch_um"] = [round(width * scale / 0.01) * 0.01 for width in self.switch_um]
        values["coil_ohm"] = round(2 * math.pi * COIL_FREQUENCY * values["l_ph"] * 1e-12 / COIL_Q, 3)
        return values

    def netlist_text(self, values):
        net = Netlist(self.netlist.text())
        for index in self.c1:
            net.set(index, w=f"{values['c1_um']:.3f}u", l=f"{values['c1_um']:.3f}u")
        for index in self.c2:
            net.set(index, w=f"{values['c2_um']:.3f}u", l=f"{values['c2_um']:.3f}u")
        for index in self.r1:
            net.set(index, l=f"{values['r1_um']:.3f}u")
        for index in self.r2:
            net.set(index, l=f"{values['r2_um']:.3f}u")
        for index in self.coil_l:
            net.set_element(index, f"{values['l_ph']:.1f}p")
        for index in self.coil_r:
            net.set_element(index, f"{values['coil_ohm']:.3f}")
        for index in self.units:
            net.set(index, w=f"{values['unit_um']:.3f}u", l=f"{values['unit_um']:.3f}u")
        for index, width in zip(self.switches, values["switch_um"]):
            # keep the junction areas of a single finger with 0.34 um ends
            net.set(index, w=f"{width:.2f}u", ad=f"{width * 0.34:.3f}p", **{"as": f"{width * 0.34:.3f}p"},
                    pd=f"{2 * width + 0.68:.2f}u", ps=f"{2 * width + 0.68:.2f}u")
        return net.text()


def light_deck(env, stiff):
    """Eight codes on the 1 nH feed, no noise, and the bridge current at each code."""
    # the fixture is the copy taken at the start, so an edit of the tree during a run
    # cannot reach it; the macro comes with the sign-off netlist
    snapshot = pathlib.Path(env["SNAPSHOT"])

    # find the input follower's sinks by their nets, as extraction renames them
    channel = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    currents = [device.probe("xdut", "ic") for device in sinks(hbts(channel), "drive")]
    control = ["set num_threads=1", "op", "let isink = " + " + ".join(currents),
               "print isink", "destroy all"]
    for code in ac.CODES:
        block = ac.code_block("1n", "", code, False)
        block.insert(-1, "let drive = v(xdut.drive) - v(la)")
        block.insert(-1, f"wrdata i_{code}.txt drive")
        control += block

    # the same codes on a stiff rail, for the rows that hold it
    if stiff:
        for code in ac.CODES:
            control += ac.code_block("1p", "_stiff", code, False)
    preamble = spice.preamble("anotau optimizer trim search", env,
                              [snapshot / "fixture.spice"])
    return (preamble
            + ".param bit0=1 bit1=1 bit2=0\nVsup vsup 0 {vdd}\nVsrc src 0 dc 0 ac 1\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def evaluate_corner(job):
    """Run one corner of one point and return its figures, or the error."""
    corner, folder, header, netlist, cc1_farad, snapshot, stiff = job
    env = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder,
           "PDK_ROOT": os.environ["PDK_ROOT"], "SNAPSHOT": snapshot}
    try:
        expect = [f"t_{code}.txt" for code in ac.CODES] + [f"i_{code}.txt" for code in ac.CODES]
        expect += [f"t_stiff_{code}.txt" for code in ac.CODES] if stiff else []
        path, log = spice.run(light_deck(env, stiff), "search", env, expect)
        result = ac.figures(path, "")
        feeds = [result, ac.figures(path, "_stiff")] if stiff else [result]
        fit = result["fit"]
        f, drive = read_wrdata(path / f"i_{result['best']}.txt")
        swing = abs(np.interp(28e9, f, drive.real) + 1j * np.interp(28e9, f, drive.imag))
        bridge_ma = swing * TONE_PEAK_V * 2 * math.pi * 28e9 * cc1_farad * 1e3
        sink_ma = spice.measured(log, "isink") * 1e3
        return corner, {
            "f0_ghz": fit.f0_hz / 1e9,
            "code": result["best"],
            "dtau_ps": fit.dtau_s * 1e12,
            "qd": fit.qd,
            "ripple_db": max(feed["ripple"] for feed in feeds),
            "fit_error_db": max(feed["error_db"] for feed in feeds),
            "step_min_ghz": result["steps"][0] / 1e9,
            "step_max_ghz": result["steps"][1] / 1e9,
            "f0_codes_ghz": [result["f0s"][code] / 1e9 for code in ac.CODES],
            "emitter_peak_ma": (sink_ma + bridge_ma) / FOLLOWER_EMITTERS,
        }
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        return corner, {"error": str(error)}


def violations(figures):
    """Normalised constraint violations and the dtau shortfall of one point."""
    if any("error" in item for item in figures.values()):
        return None
    worst = {
        "dtau_ps": min(item["dtau_ps"] for item in figures.values()),
        "ripple_db": max(item["ripple_db"] for item in figures.values()),
        "fit_error_db": max(item["fit_error_db"] for item in figures.values()),
        "step_min_ghz": min(item["step_min_ghz"] for item in figures.values()),
        "step_max_ghz": max(item["step_max_ghz"] for item in figures.values()),
        "emitter_peak_ma": max(item["emitter_peak_ma"] for item in figures.values()),
    }
    constraint = (max(0.0, worst["ripple_db"] - RIPPLE_MAX_DB) / RIPPLE_MAX_DB
                  + max(0.0, worst["fit_error_db"] - FIT_ERROR_MAX_DB) / FIT_ERROR_MAX_DB
                  + max(0.0, STEP_MIN_GHZ - worst["step_min_ghz"]) / STEP_MIN_GHZ
                  + max(0.0, worst["step_max_ghz"] - STEP_MAX_GHZ) / STEP_MAX_GHZ
                  + max(0.0, worst["emitter_peak_ma"] - ICMAX_MA) / ICMAX_MA)

    # keep 28 GHz between codes 1 and 6, so a code is left to spare at each end
    for item in figures.values():
        codes = item["f0_codes_ghz"]
        constraint += max(0.0, CENTRE_GHZ - codes[1]) / 0.5 + max(0.0, codes[6] - CENTRE_GHZ) / 0.5
    untrimmed = figures["typical"]["f0_codes_ghz"][ac.UNTRIMMED]
    constraint += max(0.0, abs(untrimmed - CENTRE_GHZ) - CENTRE_TOLERANCE_GHZ) / CENTRE_TOLERANCE_GHZ
    shortfall = max(0.0, DTAU_TARGET_PS - worst["dtau_ps"]) / DTAU_TARGET_PS
    return constraint, shortfall, worst


def start_runs(out, schematic):
    """One full ac run at each corner, for the start figures, headers and netlists."""
    jobs = []
    for corner in CORNERS:
        command = ["signoff", "sim", CONFIG, "ac", "--corner", corner, "--samples", "0",
                   "--out", str(out / "start" / corner)]
        if schematic:
            command.append("--schematic")
        jobs.append((corner, command))
    print(f"optimize: start runs at {len(jobs)} corners", flush=True)
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: (job[0], subprocess.run(job[1], cwd=ROOT, capture_output=True,
                                                                    text=True)), jobs))
    for corner, result in results:
        line = next((line for line in result.stdout.splitlines() if line.startswith("ac ")), None)
        # a missed row also ends signoff sim non-zero, so only a missing figure line fails here
        if line is None:
            raise RuntimeError(f"start run at {corner} failed:\n{result.stdout}\n{result.stderr}")
        print(line, flush=True)
    return {corner: out / "start" / corner / "spec" / "ac" / corner for corner in CORNERS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--evaluations", type=int, default=150, help="count of points simulated")
    parser.add_argument("--schematic", action="store_true", help="every block from its schematic")
    parser.add_argument("--out", default="build/optimize")
    parser.add_argument("--workers", type=int, default=6, help="ngspice processes at once, at most 8")
    parser.add_argument("--bank", action="store_true", help="search the bank's size too, beside the tank")
    parser.add_argument("--step", type=float, default=0.08, help="first simplex step, as a ratio")
    parser.add_argument("--stiff", action="store_true", help="hold ripple and fit error on a stiff rail too")
    arguments = parser.parse_args()
    # The drawn macro extracts flat, so the leaf values that the search edits would
    # not reach its netlist.
    if not arguments.schematic:
        sys.exit("optimize: the channel is the drawn macro, extracted flat; run with --schematic")
    out = (ROOT / arguments.out).resolve()
    workers = min(arguments.workers, 8)

    # copy the fixture before anything runs
    snapshot = out / "snapshot"
    snapshot.mkdir(parents=True, exist_ok=True)
    (snapshot / "fixture.spice").write_text((ROOT / "benches" / "fixture.spice").read_text())

    folders = start_runs(out, arguments.schematic)
    reference = folders["typical"]
    design = Design(Netlist((reference / "cells.spice").read_text()))
    cc1 = design.netlist.find("apcore", "cap_cmim", ["in", "la"])[0]
    cc1_farad = design.netlist.value(cc1, "w") * design.netlist.value(cc1, "l") * 1.5e-3
    print("optimize: start values " + json.dumps(design.start), flush=True)
    print(f"optimize: trim unit {design.unit_um:.3f} um, switches {design.switch_um} um", flush=True)

    history = []

    def simulate(x):
        values = design.values(x)
        index = len(history)
        folder = out / "points" / f"{index:04d}"
        jobs = []
        for corner in CORNERS:
            corner_folder = folder / corner
            corner_folder.mkdir(parents=True, exist_ok=True)
            netlist = corner_folder / "cells.spice"
            netlist.write_text(design.netlist_text(values))
            jobs.append((corner, str(corner_folder), str(folders[corner] / "header.spice"), str(netlist),
                         cc1_farad, str(snapshot), arguments.stiff))
        with concurrent.futures.ProcessPoolExecutor(workers) as pool:
            figures = dict(pool.map(evaluate_corner, jobs))
        return values, figures

    def cost(x):
        values, figures = simulate(x)
        judged = violations(figures)
        if judged is None:
            total = FAILED_COST
            errors = "; ".join(f"{c}: {item['error']}" for c, item in figures.items() if "error" in item)
            summary = f"failed ({errors})"
        else:
            constraint, shortfall, worst = judged
            total = (WEIGHT_CONSTRAINT * constraint + WEIGHT_TARGET * shortfall
                     + WEIGHT_RIPPLE * worst["ripple_db"])
            summary = (f"dtau {worst['dtau_ps']:.2f} ps, ripple {worst['ripple_db']:.3f} dB, "
                       f"fit {worst['fit_error_db']:.3f} dB, steps {worst['step_min_ghz']:.3f} to "
                       f"{worst['step_max_ghz']:.3f} GHz, constraints {constraint:.4f}")
        history.append({"values": values, "figures": figures, "cost": total})
        (out / "history.json").write_text(json.dumps(history, indent=1))
        shown = ", ".join(f"{k} {v:.3f}" for k, v in values.items() if not isinstance(v, list))
        print(f"optimize: point {len(history)}/{arguments.evaluations}: {shown}: {summary}, cost {total:.4f}",
              flush=True)
        return total

    # search over ratios to the start, with a fixed simplex, limited by count
    x0 = np.ones(len(design.start) + arguments.bank)
    simplex = [x0] + [x0 + arguments.step * np.eye(len(x0))[i] for i in range(len(x0))]
    minimize(cost, x0, method="Nelder-Mead",
             options={"maxfev": arguments.evaluations, "initial_simplex": np.array(simplex),
                      "xatol": 2e-3, "fatol": 1e-3})

    # take the feasible point of least ripple, else the one of least cost
    judged = [(item, violations(item["figures"])) for item in history]
    feasible = [(item, verdict[2]) for item, verdict in judged
                if verdict is not None and verdict[0] == 0 and verdict[1] == 0]
    if feasible:
        best = min(feasible, key=lambda pair: pair[1]["ripple_db"])[0]
        print(f"optimize: {len(feasible)} points meet every target, least ripple taken", flush=True)
    else:
        best = min(history, key=lambda item: item["cost"])
        print("optimize: no point meets every target, least cost taken", flush=True)

    print("optimize: start " + json.dumps(design.start), flush=True)
    print("optimize: end " + json.dumps(best["values"]), flush=True)
    for corner, item in best["figures"].items():
        shown = ", ".join(f"{k} {v:.3f}" if isinstance(v, float) else f"{k} {v}"
                          for k, v in item.items() if k != "f0_codes_ghz")
        print(f"optimize: {corner}: {shown}", flush=True)
    print(f"optimize: {len(history)} points in {out / 'history.json'}", flush=True)


if __name__ == "__main__":
    main()
