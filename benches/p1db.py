"""p1db bench: trim search, then one 28 GHz tone transient for each level"""

import concurrent.futures
import os
import sys

# one thread for the numerics too, beside the one ngspice thread
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np

from anotau.allpass import MeasurementError
from anotau.compression import compression_point, fundamental

import spice
from ac import CODES, deck, figures

FREQUENCY = 28e9
REFERENCE_DBM = -24
POWERS_DBM = np.concatenate([[REFERENCE_DBM], np.arange(-12, 5)])
SETTLE_CYCLES = 336
CYCLES_ANALYSED = 28
SETTLED_DB = 0.05
SOURCE_OHMS = 50.0
WORKERS = 8


def amplitude(power_dbm):
    """Open-circuit peak of a source that makes this power available."""
    return np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def tone_deck(env, code, power_dbm):
    period = 1 / FREQUENCY
    stop = (SETTLE_CYCLES + 2 * CYCLES_ANALYSED) * period
    save = (SETTLE_CYCLES - 1) * period
    bits = "\n".join(f".param bit{bit}={(code >> bit) & 1}" for bit in range(3))
    return (spice.preamble(f"anotau p1db tone at {power_dbm} dBm", env) + bits + "\n"
            + "Vsup vsup 0 {vdd}\n"
            + f"Vsrc src 0 dc 0 sin(0 {amplitude(power_dbm):.6e} {FREQUENCY:g} 0 0 0)\n"
            + ".options method=gear reltol=1e-4\n.save v(out)\n"
            + f".tran 0.5p {stop:.6e} {save:.6e} 0.5p\n"
            + ".control\nset num_threads=1\nrun\nlinearize v(out)\nwrdata tone.txt v(out)\n.endc\n.end\n")


def level_gain(job):
    """Gain at one level over the last cycles, and its change from the cycles before."""
    env, code, power = job
    env = {**env, "SIGNOFF_DIR": os.path.join(env["SIGNOFF_DIR"], f"level_{power:+d}")}
    folder, _ = spice.run(tone_deck(env, code, power), "tone", env, ["tone.txt"])
    data = np.loadtxt(folder / "tone.txt", ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{folder / 'tone.txt'} is not two finite columns")
    time, out = data[:, 0], data[:, 1]
    period = 1 / FREQUENCY
    stop = time[-1] - 0.25 * period
    last = fundamental(time, out, FREQUENCY, stop - CYCLES_ANALYSED * period, stop)
    before = fundamental(time, out, FREQUENCY, stop - 2 * CYCLES_ANALYSED * period, stop - CYCLES_ANALYSED * period)
    gain = 20 * np.log10(last / amplitude(power))
    return power, gain, 20 * np.log10(last / before)


def main():
    env = spice.environment()
    print("p1db: trim search over 8 codes", flush=True)
    search = deck(env, {"": "1n"}, noise=False, open_pins=False)
    folder, _ = spice.run(search, "search", env, [f"t_{code}.txt" for code in CODES])
    code = figures(folder, "")["best"]

    # run the levels apart, each held until its bias has settled
    print(f"p1db: code {code}, {len(POWERS_DBM)} levels as separate transients of "
          f"{SETTLE_CYCLES + 2 * CYCLES_ANALYSED} cycles", flush=True)
    jobs = [(env, code, int(power)) for power in POWERS_DBM]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = sorted(pool.map(level_gain, jobs))
    powers = np.array([power for power, _, _ in results], dtype=float)
    gains = np.array([gain for _, gain, _ in results])
    for power, gain, change in results:
        print(f"p1db: {power:+d} dBm, gain {gain:.3f} dB, change over the last cycles {change:+.3f} dB")
        if abs(change) > SETTLED_DB:
            raise MeasurementError(f"the gain at {power:+d} dBm still moves {change:+.3f} dB "
                                   f"between the last two windows of {CYCLES_ANALYSED} cycles")

    point = compression_point(powers, gains)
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
