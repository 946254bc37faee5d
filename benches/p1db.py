"""p1db bench: trim search, then a stepped 28 GHz tone"""

import os
import sys

# one thread for the numerics too, beside the one ngspice thread
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np

from anotau.allpass import MeasurementError

import spice
from ac import CODES, deck, figures

FREQUENCY = 28e9
POWERS_DBM = np.arange(-24, -5)
CYCLES_PER_STEP = 24
CYCLES_ANALYSED = 16
SOURCE_OHMS = 50.0


def amplitude(power_dbm):
    """Open-circuit peak of a source that makes this power available."""
    return np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def tone_deck(env, code):
    period = 1 / FREQUENCY
    step = CYCLES_PER_STEP * period
    points = ["0", "0"]
    for index, power in enumerate(POWERS_DBM):
        start = index * step
        points += [f"{start + period:.6e}", f"{amplitude(power):.6e}",
                   f"{start + step:.6e}", f"{amplitude(power):.6e}"]
    stop = len(POWERS_DBM) * step
    bits = "\n".join(f".param bit{bit}={(code >> bit) & 1}" for bit in range(3))
    return (spice.preamble("anotau p1db stepped tone", env) + bits + "\n"
            + "Vsup vsup 0 {vdd}\n"
            + f"Bsrc src 0 v = pwl(time, {', '.join(points)}) * sin(6.283185307179586 * {FREQUENCY:g} * time)\n"
            + ".options method=gear reltol=1e-4\n.save v(out)\n"
            + f".tran 0.5p {stop:.6e} 0 0.5p\n"
            + ".control\nset num_threads=1\nrun\nlinearize v(out)\nwrdata tone.txt v(out)\n.endc\n.end\n")


def fundamental(time, signal, start, stop):
    """Peak amplitude at FREQUENCY over whole cycles between start and stop."""
    window = (time >= start) & (time < stop)
    if window.sum() < 64:
        raise MeasurementError("too few samples in a tone step")
    phase = 2 * np.pi * FREQUENCY * time[window]
    part = signal[window] - signal[window].mean()
    return 2 * abs(np.mean(part * np.exp(-1j * phase)))


def compression_point(powers, gains_db):
    """Input power where the gain is 1 dB below its small-signal value."""
    drop = gains_db[0] - gains_db
    above = np.nonzero(drop >= 1.0)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        raise MeasurementError("gain already compressed at the first step")
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return powers[index - 1] + fraction * (powers[index] - powers[index - 1])


def main():
    env = spice.environment()
    print("p1db: trim search over 8 codes", flush=True)
    search = deck(env, {"": "1n"}, noise=False)
    folder, _ = spice.run(search, "search", env, [f"t_{code}.txt" for code in CODES])
    code = figures(folder, "")["best"]
    print(f"p1db: code {code}, stepping the tone over {len(POWERS_DBM)} levels", flush=True)

    spice.run(tone_deck(env, code), "tone", env, ["tone.txt"])
    data = np.loadtxt(folder / "tone.txt", ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasurementError("tone.txt is not two finite columns")
    time, out = data[:, 0], data[:, 1]

    period = 1 / FREQUENCY
    step = CYCLES_PER_STEP * period
    gains = []
    for index, power in enumerate(POWERS_DBM):
        stop = (index + 1) * step
        output = fundamental(time, out, stop - CYCLES_ANALYSED * period, stop)
        gains.append(20 * np.log10(output / amplitude(power)))
    gains = np.array(gains)

    point = compression_point(POWERS_DBM.astype(float), gains)
    if point is None:
        print(f"p1db: no 1 dB compression up to {POWERS_DBM[-1]} dBm, top of the sweep reported")
        point = float(POWERS_DBM[-1])
    print(f"code = {code}")
    print(f"gain_small_db = {gains[0]:.4g}")
    print(f"gain_compression_db = {gains[0] - gains[-1]:.4g}")
    print(f"ip1db_dbm = {point:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"p1db: {error}", file=sys.stderr)
        sys.exit(1)
