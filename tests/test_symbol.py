"""Symbol pin order tests"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

CIRCUIT = pathlib.Path(__file__).resolve().parent.parent / "circuit"
SYMBOL = CIRCUIT / "anotau.sym"
NETLIST = CIRCUIT / "anotau.spice"

PORTS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def xschem():
    path = shutil.which("xschem")
    if path is None:
        pytest.fail("xschem is not on PATH, so the anotau symbol cannot be checked")
    return path


def subckt_pins():
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "anotau"]:
            return words[2:]
    pytest.fail(f"no .subckt anotau line in {NETLIST}")


def symbol_pins():
    pins = []
    for line in SYMBOL.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if not match:
            continue
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        name = re.search(r"\bname=(\S+)", match.group(5)).group(1)
        direction = re.search(r"\bdir=(\S+)", match.group(5)).group(1)
        pins.append((name, direction, (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def test_xschem_on_path():
    print(f"xschem found at {xschem()}")


def test_instance_nodes_follow_subckt(tmp_path):
    program = xschem()
    expected = subckt_pins()
    print(f"subckt anotau pins: {' '.join(expected)}")

    # Place the symbol with one port on every pin
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"C {{{SYMBOL}}} 0 0 0 0 {{name=x1}}",
    ]
    for index, (name, direction, x, y) in enumerate(symbol_pins()):
        lines.append(f"C {{{PORTS[direction]}}} {x:g} {y:g} 0 0 {{name=p{index} lab={name}}}")
    schematic = tmp_path / "top.sch"
    schematic.write_text("\n".join(lines) + "\n")

    # Give xschem a home of its own
    # Without a .xschem folder in HOME, xschem can exit 1 and write no netlist.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)

    # Netlist in batch mode
    command = [
        program, "-q", "-x", "-n", "-s",
        "-o", str(tmp_path), "--netlist_filename", "top.spice",
        "--tcl", "set undo_type memory",
        str(schematic),
    ]
    print("netlisting", schematic)
    environment = {**os.environ, "HOME": str(home)}
    result = subprocess.run(command, cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "top.spice"
    assert result.returncode == 0 and netlist.exists(), (
        f"xschem exited {result.returncode}\n{result.stdout}\n{result.stderr}")

    # Compare the instance nodes with the subckt pins
    instance = [line.split() for line in netlist.read_text().splitlines() if line.startswith("x1 ")]
    assert len(instance) == 1, f"expected one x1 line in {netlist}"
    words = instance[0]
    assert words[-1] == "anotau"
    print(f"instance x1 nodes: {' '.join(words[1:-1])}")
    assert words[1:-1] == expected, "pin order of anotau.sym differs from the .subckt anotau line"
