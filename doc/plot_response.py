"""Response plot for the README"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from anotau.allpass import BAND, group_delay, read_wrdata


def main(run_folder, output):
    folder = Path(run_folder)
    figure, (magnitude, delay) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)

    # draw the untrimmed code and both ends of the bank
    for code, style in ((0, ":"), (3, "-"), (7, "--")):
        f, t = read_wrdata(folder / f"t_{code}.txt")
        magnitude.plot(f / 1e9, 20 * np.log10(np.abs(t)), style, label=f"code {code}")
        delay.plot(f / 1e9, group_delay(f, t) * 1e12, style)
        print(f"plot: code {code} from {folder}")

    for axis in (magnitude, delay):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.grid(True)
    magnitude.set_ylabel("abs(T) (dB)")
    magnitude.legend()
    delay.set_ylabel("group delay (ps)")
    delay.set_xlabel("frequency (GHz)")
    magnitude.set_title("Extracted core, typical corner, 1 nH feed")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
