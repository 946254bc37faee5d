"""Supply paths: the rail's reach into the section, net by net"""

import argparse
import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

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

    folder = arguments.out
    folder.mkdir(parents=True, exist_ok=True)
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = "".join(f"osdi '{models / name}'\n" for name in OSDI)
    (folder / ".spiceinit").write_text(init)
    (folder / "paths.sp").write_text(deck(run, [name for _, name in present], arguments.frequency,
                                          arguments.code))
    result = subprocess.run(["ngspice", "-b", "paths.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "paths.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        raise SystemExit(f"supply paths: ngspice failed, see {folder / 'paths.log'}")

    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*g_(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    frequency = f"{arguments.frequency[:-1]} {arguments.frequency[-1].upper()}Hz"
    print(f"| net, v(net)/v(vdd) at {frequency}, code {arguments.code} | dB |")
    print("|---|---|")
    for label, name in present + [("out", "out")]:
        if name not in values or not math.isfinite(values[name]):
            raise SystemExit(f"supply paths: no figure for {name}")
        print(f"| {label} | {values[name]:.1f} |")


if __name__ == "__main__":
    main()
