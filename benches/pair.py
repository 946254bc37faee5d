"""pair bench: trim search on the section, then the gain code, and the pair's response"""

import os
import sys

# one thread for the numerics too, beside the one ngspice thread
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from anotau.allpass import MeasurementError, fit_allpass, peak_db, read_wrdata, ripple_db
from anotau.gain import best_gain_code, gain_steps, level_db, peak_frequency
from anotau.trim import best_code

import spice
from ac import code_lines, print_figures

TRIM_CODES = range(8)
GAIN_CODES = range(8)
# the trim search runs at a middle gain code, which sets the drive copy's collector
SEARCH_GAIN = 4
# the coil has no layout, so the sign-off netlist leaves it out
FIXTURE = [spice.ROOT / "circuit" / name for name in ("coil.spice", "eqcoil.spice")]
FIXTURE += [spice.ROOT / "benches" / name for name in ("pair_fixture.spice", "pair_drive.spice")]


def gain_lines(code):
    return [f"alterparam gbit{bit}={(code >> bit) & 1}" for bit in range(3)]


def sweep(tag, trim, gain, rail=False, alters=()):
    # alter after the reset, which would undo it
    lines = [*code_lines(trim), *gain_lines(gain), "reset", *alters, "ac lin 161 10g 50g",
             "let section = v(mid)/v(sin)", "let pair = v(out)/v(sin)",
             f"wrdata section_{tag}.txt section", f"wrdata pair_{tag}.txt pair"]
    if rail:
        lines += ["let rail = v(vdd)/v(sin)", f"wrdata rail_{tag}.txt rail"]
    return lines + ["destroy all"]


def deck(env, title, control):
    return (spice.preamble(title, env, FIXTURE)
            + "Vsup vsup 0 {vdd}\nVsrc src 0 dc 0 ac 1\n"
            + ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")


def search_deck(env):
    """Every trim code at the search's gain code."""
    control = [line for trim in TRIM_CODES for line in sweep(f"{trim}_{SEARCH_GAIN}", trim, SEARCH_GAIN)]
    return deck(env, "anotau pair: trim search", control)


def gain_deck(env, trim):
    """The other gain codes at the chosen trim code."""
    control = [line for gain in GAIN_CODES if gain != SEARCH_GAIN for line in sweep(f"{trim}_{gain}", trim, gain)]
    return deck(env, "anotau pair: gain search", control)


def rail_deck(env, trim, gain):
    """The rail at the chosen codes, the eqamp on the shared feed and then on a rail of its own."""
    apart = ["alter rjoin = 1e12", "alter rapart = 1e-6"]
    control = [*sweep("shared", trim, gain, rail=True), *sweep("apart", trim, gain, rail=True, alters=apart)]
    return deck(env, "anotau pair: signal on the rail", control)


def main():
    env = spice.environment()
    expect = [f"{kind}_{trim}_{SEARCH_GAIN}.txt" for kind in ("section", "pair") for trim in TRIM_CODES]
    print(f"pair: simulating 8 trim codes at gain code {SEARCH_GAIN} on the 1 nH feed", flush=True)
    folder, _ = spice.run(search_deck(env), "pair", env, expect)

    # trim code from the section's own ratio, as the section's bench picks it
    fits = {trim: fit_allpass(*read_wrdata(folder / f"section_{trim}_{SEARCH_GAIN}.txt")) for trim in TRIM_CODES}
    trim = best_code({code: fit.f0_hz for code, fit in fits.items()})

    others = [gain for gain in GAIN_CODES if gain != SEARCH_GAIN]
    print(f"pair: trim code {trim}; simulating the other {len(others)} gain codes", flush=True)
    expect = [f"{kind}_{trim}_{gain}.txt" for kind in ("section", "pair") for gain in others]
    folder, _ = spice.run(gain_deck(env, trim), "gain", env, expect)

    # gain code whose pair gain at 28 GHz lies nearest 0 dB
    gains = {gain: level_db(*read_wrdata(folder / f"pair_{trim}_{gain}.txt")) for gain in GAIN_CODES}
    gain = best_gain_code(gains)
    step_min, step_max = gain_steps(gains)
    f, pair = read_wrdata(folder / f"pair_{trim}_{gain}.txt")
    _, section = read_wrdata(folder / f"section_{trim}_{gain}.txt")
    section_db = level_db(f, section)
    # the top code's eqamp gain, against the section it follows
    f_top, section_top = read_wrdata(folder / f"section_{trim}_{GAIN_CODES[-1]}.txt")
    _, pair_top = read_wrdata(folder / f"pair_{trim}_{GAIN_CODES[-1]}.txt")
    top_db = gains[GAIN_CODES[-1]] - level_db(f_top, section_top)

    print(f"pair: gain code {gain}; the rail at these codes", flush=True)
    expect = [f"{kind}_{tag}.txt" for kind in ("rail", "pair") for tag in ("shared", "apart")]
    folder, _ = spice.run(rail_deck(env, trim, gain), "rail", env, expect)
    rail_shared = peak_db(*read_wrdata(folder / "rail_shared.txt"))
    rail_apart = peak_db(*read_wrdata(folder / "rail_apart.txt"))

    values = {
        "trim_code": trim,
        "f0_ghz": fits[trim].f0_hz / 1e9,
        "gain_code": gain,
        "gain_db": gains[gain],
        "step_min_db": step_min,
        "step_max_db": step_max,
        "ripple_db": ripple_db(f, pair),
        "section_gain_db": section_db,
        "eqamp_gain_db": gains[gain] - section_db,
        "eqamp_top_code_db": top_db,
        "eqamp_peak_ghz": peak_frequency(f_top, pair_top / section_top) / 1e9,
        "rail_db": rail_shared[0],
        "rail_ghz": rail_shared[1] / 1e9,
        "rail_eqamp_apart_db": rail_apart[0],
    }
    for code, value in gains.items():
        values[f"gain_code{code}_db"] = value
    print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"pair: {error}", file=sys.stderr)
        sys.exit(1)
