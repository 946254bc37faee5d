"""Verilog-A section model against its transfer function"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from anotau.allpass import read_wrdata

SOURCE = Path(__file__).resolve().parents[1] / "model" / "anotau.va"
TYPICAL = {"k": -0.2656, "f0": 27.91e9, "qd": 1.845, "dq": -0.055, "fp": 70.97e9, "tau0": 6.47e-12}


def transfer(f, k, f0, qd, dq, fp, tau0):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    qz, qp = qd + dq, qd - dq
    bridge = (s**2 - s * w0 / qz + w0**2) / (s**2 + s * w0 / qp + w0**2)
    pade = (1 - s * tau0 / 2 + (s * tau0) ** 2 / 12) / (1 + s * tau0 / 2 + (s * tau0) ** 2 / 12)
    return k * bridge * pade / (1 + s / (2 * np.pi * fp))


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "anotau.osdi")],
                   check=True, capture_output=True)
    return folder


def simulate(folder, values, sections):
    card = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    nodes = ["in"] + [f"n{index}" for index in range(1, sections + 1)]
    instances = [f"N{index} {nodes[index - 1]} {nodes[index]} 0 section"
                 for index in range(1, sections + 1)]
    deck = "\n".join([
        "model check",
        f".model section anotau_section {card}",
        "Vsrc in 0 dc 0 ac 1",
        *instances,
        ".control",
        "set num_threads=1",
        "pre_osdi anotau.osdi",
        "ac lin 81 10g 50g",
        f"let t = v({nodes[-1]})",
        "wrdata t.txt t",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "check.sp").write_text(deck)
    (folder / "t.txt").unlink(missing_ok=True)
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, check=True, capture_output=True)
    return read_wrdata(folder / "t.txt")


def test_section_follows_its_equation(library):
    f, t = simulate(library, TYPICAL, 1)
    np.testing.assert_allclose(t, transfer(f, **TYPICAL), rtol=1e-6, atol=1e-9)


def test_sections_cascade(library):
    f, t = simulate(library, TYPICAL, 4)
    np.testing.assert_allclose(t, transfer(f, **TYPICAL) ** 4, rtol=1e-5, atol=1e-9)


def test_zero_flat_delay_drops_the_pade_stage(library):
    values = {**TYPICAL, "tau0": 0.0}
    f, t = simulate(library, values, 1)
    np.testing.assert_allclose(t, transfer(f, **values), rtol=1e-6, atol=1e-9)
