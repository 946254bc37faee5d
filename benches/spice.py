"""ngspice runs for the command benches"""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# the macro, drawn, comes with the sign-off netlist
SOURCES = [ROOT / "benches" / "fixture.spice"]


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def preamble(title, env, sources=None):
    """Title and includes of a deck, the fixture from the tree unless other sources are given."""
    sources = sources or SOURCES
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in sources]
    return "\n".join(lines) + "\n"


def run(deck_text, name, env, expect=()):
    """Write the deck, run ngspice on one thread and check its outputs."""
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # load the kit's compact models, as its own .spiceinit does
    models = pathlib.Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = "".join(f"osdi '{models / name_}'\n" for name_ in OSDI)
    (folder / ".spiceinit").write_text(init)

    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    for path in expect:
        (folder / path).unlink(missing_ok=True)

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, "PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}")
    for marker in ("Error:", "error:", "Timestep too small", "could not be simulated"):
        if marker in text:
            raise SimulationError(f"{deck}: '{marker}' in {log}")
    for path in expect:
        if not (folder / path).is_file():
            raise SimulationError(f"{deck} wrote no {path}")
    return folder, text


def measured(text, name):
    """Value of 'name = number' as ngspice printed it."""
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name.lower():
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
    raise SimulationError(f"no value for {name} in the ngspice log")
