"""Supply paths: the rail's reach into the section, net by net"""

import argparse
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

# nets of the extracted macro, from the rail inwards, with their names in the netlist
NETS = [
    ("core feed (railf)", "core_feed"),
    ("R2's top", "xcore_top"),
    ("collector", "core"),
    ("output follower base", "xoutput_base"),
    ("output feed (railf)", "output_feed"),
    ("input feed (railf)", "input_feed"),
    ("input follower collector", "xinput_collector"),
    ("drive", "drive"),
    ("vt", "vt"),
]


def deck(run, names, frequency, code):
    bits = [(code >> bit) & 1 for bit in range(3)]
    prints = []
    for name in names:
        prints += [f"let g_{name} = db(v(xdut.{name})/v(vdd))", f"print g_{name}"]
    return "\n".join([
        "anotau supply paths",
        f".include {run / 'header.spice'}",
        f".include {run / 'cells.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        f".param bit0={bits[0]} bit1={bits[1]} bit2={bits[2]}",
        "Vsup vsup 0 dc {vdd} ac 1",
        "Vsrc src 0 dc 0 ac 0",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency} {frequency}",
        "let g_out = db(v(out)/v(vdd))",
        "print g_out",
        *prints,
        ".endc",
        ".end",
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path,
                        help="folder of a supply bench run, holding its header.spice and cells.spice")
    parser.add_argument("--frequency", default="28g")
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "supply_paths")
    arguments = parser.parse_args()

    run = arguments.run.resolve()
    text = (run / "cells.spice").read_text()
    macro = text.split(".subckt anotau", 1)[1].split(".ends", 1)[0]
    present = [(label, name) for label, name in NETS if re.search(rf"\s{name}(\s|$)", macro)]
    print(f"supply paths: {len(present)} of {len(NETS)} nets found in {run}", flush=True)

    env = {"SIGNOFF_DIR": str(arguments.out), "PDK_ROOT": os.environ["PDK_ROOT"]}
    text = deck(run, [name for _, name in present], arguments.frequency, arguments.code)
    try:
        _, log = spice.run(text, "paths", env)
        values = {name: spice.measured(log, f"g_{name}") for _, name in present + [("out", "out")]}
    except spice.SimulationError as error:
        raise SystemExit(f"supply paths: {error}")

    frequency = f"{arguments.frequency[:-1]} {arguments.frequency[-1].upper()}Hz"
    print(f"| net, v(net)/v(vdd) at {frequency}, code {arguments.code} | dB |")
    print("|---|---|")
    for label, name in present + [("out", "out")]:
        if not math.isfinite(values[name]):
            raise SystemExit(f"supply paths: {name} is not finite")
        print(f"| {label} | {values[name]:.1f} |")


if __name__ == "__main__":
    main()
