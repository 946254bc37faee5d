"""Crossings: each block's shortest bench where corners cross"""

import argparse
import concurrent.futures
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "scripts/crossings.toml"

# crossing, corner it starts from, and the settings moved away from it
CROSSINGS = [
    ("slow and cold", "slow_cold", ""),
    ("fast and hot at low supply", "fast", "temp=85 vdd=1.35"),
    ("slow transistors, fast passives", "slow_fast_passives", ""),
    ("fast transistors, slow passives", "fast_slow_passives", ""),
    ("typical transistors, fast passives", "typical_fast_passives", ""),
    ("typical transistors, slow passives", "typical_slow_passives", ""),
]

# the channel's shortest benches, and the bias line's
BENCHES = ["ac", "power", "stability"]


def run(job):
    crossing, corner, at, bench, out = job
    suffix = "".join(f"_{setting.replace('=', '')}" for setting in at.split())
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(out / f"{corner}{suffix}_{bench}")]
    for setting in at.split():
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return job, command, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--workers", type=int, default=8)
    arguments = parser.parse_args()
    out = ROOT / arguments.out

    jobs = [(crossing, corner, at, bench, out) for crossing, corner, at in CROSSINGS for bench in BENCHES]
    print(f"crossings: {len(jobs)} runs, {min(arguments.workers, 8)} at a time", flush=True)
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(min(arguments.workers, 8)) as pool:
        for (crossing, corner, at, bench, _), command, result in pool.map(run, jobs):
            print(f"\n== {crossing}: {bench} ({' '.join(command)})", flush=True)
            lines = result.stdout.splitlines()
            figures = [line for line in lines if line.startswith(f"{bench} ")]
            missed = [line for line in lines if line.startswith("row ") and "missed" in line
                      and "_stretch" not in line]
            stretch = [line for line in lines if line.startswith("row ") and "missed" in line
                       and "_stretch" in line]
            if not figures or any("Error" in line or "error:" in line for line in figures):
                failed += 1
                print(f"no figures, exit {result.returncode}:\n{result.stdout}\n{result.stderr}", flush=True)
                continue
            print("\n".join(figures + (missed or ["every binding row met"]) + stretch), flush=True)
            failed += bool(missed)
    print(f"\ncrossings: {len(jobs) - failed} of {len(jobs)} runs met every binding row", flush=True)


if __name__ == "__main__":
    main()
