"""sinks bench: idle intrinsic Vce of the follower sinks and the reference"""

import os
import sys

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from anotau.allpass import MeasurementError
from anotau.netlist import hbts, sinks

import spice
from ac import print_figures

# collector net of each group, in the channel's own terms
GROUPS = {"infol_sink": "drive", "outbuf_sink": "out", "reference": "iref"}
SETTLED = "149n"


def channel_text(env):
    """Every subcircuit the deck includes: the cells' netlist, then the channel and fixture."""
    paths = [env["SIGNOFF_NETLIST"]] + [str(path) for path in spice.SOURCES]
    return "\n".join(open(path).read() for path in paths)


def deck(env, groups):
    saves = " ".join(device.probe("xdut", quantity) for devices in groups.values()
                     for device in devices for quantity in ("vbe", "vbc"))
    control = ["set num_threads=1", "run"]
    for group, devices in groups.items():
        for index, device in enumerate(devices):
            vector = f"{group}_{index}"
            control.append(f"let {vector} = {device.probe('xdut', 'vbe')} - {device.probe('xdut', 'vbc')}")
            control.append(f"meas tran {vector}_v find {vector} at={SETTLED}")
    return (spice.preamble("anotau sink and reference Vce, idle", env)
            + "* untrimmed code 3, supply ramp from 0, then 100 ns settled\n"
            + ".param bit0=1 bit1=1 bit2=0\n"
            + "Vsup vsup 0 pwl(0 0 50n {vdd})\nVsrc src 0 dc 0\n"
            + ".options method=gear reltol=1e-4\n"
            + f".save {saves}\n.tran 50p 150n\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def main():
    env = spice.environment()

    # find each group's devices by their nets, so a renamed device still fails here
    devices = hbts(channel_text(env))
    groups = {group: sinks(devices, collector) for group, collector in GROUPS.items()}
    for group, found in groups.items():
        print(f"sinks: {group} is {', '.join(device.path for device in found)}", flush=True)

    _, log = spice.run(deck(env, groups), "sinks", env)
    values = {}
    for group, found in groups.items():
        vce = [spice.measured(log, f"{group}_{index}_v") for index in range(len(found))]
        values[f"{group}_vce_v"] = min(vce)
        values[f"{group}_count"] = len(found)
    print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError, OSError) as error:
        print(f"sinks: {error}", file=sys.stderr)
        sys.exit(1)
