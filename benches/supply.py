"""supply bench: the rail to the output, and the section's signal on the rail"""

import os
import sys

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from anotau.allpass import MeasurementError, peak_db, read_wrdata

import spice
from ac import code_lines, print_figures

CODES = range(8)


# Two sweeps a code, on the fixture's 1 nH feed: a source in series with the feed
# for v(out)/v(vdd), then the input source for v(vdd)/v(in). Each figure is the
# worst over the band and the eight codes, so it holds at any code the trim picks.
def code_block(code):
    return [
        *code_lines(code),
        "reset",
        # the rail: source in series with the feed, input source off
        "alter @vsup[acmag] = 1",
        "alter @vsrc[acmag] = 0",
        "ac lin 33 20g 36g",
        "let rail_out = v(out)/v(vdd)",
        f"wrdata rail_out_{code}.txt rail_out",
        "destroy all",
        # the section's signal on the rail: input source on, rail source off
        "alter @vsup[acmag] = 0",
        "alter @vsrc[acmag] = 1",
        "ac lin 33 20g 36g",
        "let in_rail = v(vdd)/v(in)",
        f"wrdata in_rail_{code}.txt in_rail",
        "destroy all",
    ]


def deck(env):
    control = ["set num_threads=1"]
    for code in CODES:
        control += code_block(code)
    return (spice.preamble("anotau supply rejection", env)
            + ".param bit0=1 bit1=1 bit2=0\n"
            + "Vsup vsup 0 dc {vdd} ac 0\nVsrc src 0 dc 0 ac 1\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def main():
    env = spice.environment()
    expect = [f"{kind}_{code}.txt" for kind in ("rail_out", "in_rail") for code in CODES]
    print("supply: rail to out and in to rail at 8 trim codes on the 1 nH feed", flush=True)
    folder, _ = spice.run(deck(env), "supply", env, expect)

    values = {}
    for kind, figure in (("rail_out", "vdd_to_out_db"), ("in_rail", "in_to_vdd_db")):
        worst = {code: peak_db(*read_wrdata(folder / f"{kind}_{code}.txt")) for code in CODES}
        code = max(worst, key=lambda code_: worst[code_][0])
        values[figure] = worst[code][0]
        values[f"{figure}_code"] = code
        values[f"{figure}_ghz"] = worst[code][1] / 1e9
        for code_, (db, _) in worst.items():
            values[f"{figure}_code{code_}"] = db
    print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
