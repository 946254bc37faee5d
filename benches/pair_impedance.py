"""pair impedance record: the section's output against the eqamp's input at code 7"""

import os
import sys

# one thread for the numerics too, beside the one ngspice thread
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np

from anotau.allpass import MeasurementError, read_wrdata
from anotau.gain import reactance_crossings

import spice
from ac import print_figures

SOURCES = [spice.ROOT / "circuit" / name for name in ("coil.spice", "eqcoil.spice")]

# Two circuits on one ideal supply. The section, at trim code 3, is driven by
# a copy of the eqamp from 50 ohm and left open at its output, where a 1 A
# test current reads its output impedance. The eqamp, with its coil and a load
# copy, takes the same test current at its input.
CIRCUIT = """
Vsup vdd 0 {vdd}
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Ieref ediode 0 200u
XMe1 ediode ediode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
XMe2 eref ediode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
XMe3 dref ediode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
Vtrim trim 0 {vdig}
Vgain gain 0 {vdig}

* section side
Vsrc src 0 dc 0
Rsrc src in 50
Xdrive vdd 0 in sin dref gain gain gain dlc dlt eqamp
Xdcoil dlc dlt eqcoil
Cw_dlc dlc 0 3f
Cw_dlt dlt 0 3f
Xdut vdd 0 sin mid iref trim trim 0 la lb anotau
Xcoil la lb coil
Cw_la la 0 3f
Cw_lb lb 0 3f
Iout 0 mid dc 0 ac 1

* eqamp side
Iin 0 ein dc 0 ac 1
* the eqamp's input is AC-coupled, so give its pin a DC path
Rein ein 0 1g
Xeq vdd 0 ein out eref gain gain gain elc elt eqamp
Xecoil elc elt eqcoil
Cw_elc elc 0 3f
Cw_elt elt 0 3f
Vload vload 0 {vdd}
Iload ldiode 0 200u
XMl1 ldiode ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMl2 lref ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xlbias vload 0 lref lvt bias
Xlinput vload 0 out lout lvt infol

.options method=gear reltol=1e-4

.control
set num_threads=1
ac lin 291 2g 60g
let zout = v(mid)
let zin = v(ein)
wrdata zout.txt zout
wrdata zin.txt zin
.endc
.end
"""


def main():
    env = spice.environment()
    print("pair_impedance: simulating the section's output and the eqamp's input at code 7", flush=True)
    deck = spice.preamble("anotau pair: impedance at the section's output", env, SOURCES) + CIRCUIT
    folder, _ = spice.run(deck, "impedance", env, ["zout.txt", "zin.txt"])
    f, zout = read_wrdata(folder / "zout.txt")
    _, zin = read_wrdata(folder / "zin.txt")

    values = {
        "zin_re_28_ohm": float(np.interp(28e9, f, zin.real)),
        "zin_im_28_ohm": float(np.interp(28e9, f, zin.imag)),
        "zout_re_28_ohm": float(np.interp(28e9, f, zout.real)),
        "zout_im_28_ohm": float(np.interp(28e9, f, zout.imag)),
        "zin_re_min_ohm": float(zin.real.min()),
        "zin_re_min_ghz": float(f[np.argmin(zin.real)] / 1e9),
    }
    crossings = reactance_crossings(f, zout + zin)
    values["crossings"] = len(crossings)
    for index, (frequency, resistance) in enumerate(crossings, start=1):
        values[f"crossing{index}_ghz"] = frequency / 1e9
        values[f"crossing{index}_ohm"] = resistance
    print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"pair_impedance: {error}", file=sys.stderr)
        sys.exit(1)
