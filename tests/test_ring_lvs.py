# signoff's lvs refuses a cell whose schematic holds no device, and a bare guard ring holds
# none. This stands in for it: signoff extract matches each ring's port labels, and the
# extracted netlist must then equal the one-port, device-free schematic.
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def ring_cells():
    text = (ROOT / "signoff" / "prims.cells.toml").read_text()
    return re.findall(r'^name = "(ring_[pn]_\S+)"$', text, re.M)


# Ports and devices of a one-subcircuit netlist; wiring capacitors and the substrate
# resistors of extraction are not devices.
def body(path):
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line[0].startswith("*")]
    assert lines[0][0].lower() == ".subckt", f"{path}: no .subckt line"
    assert lines[-1][0].lower() == ".ends", f"{path}: no .ends line"
    inside = lines[1:-1]
    unread = [line for line in inside if line[0][0].upper() not in "XMDQCR"]
    assert not unread, f"{path}: unread lines {unread}"
    return lines[0][1:], [line for line in inside if line[0][0].upper() in "XMDQ"]


def test_rings_listed():
    assert len(ring_cells()) >= 4


def test_rings_match_their_schematics():
    cells = ring_cells()
    run = subprocess.run(["signoff", "extract", "signoff/prims.toml", *cells],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    for cell in cells:
        extracted, devices = body(ROOT / "build" / "extracted" / f"{cell}.spice")
        schematic, expected = body(ROOT / "cells" / f"{cell}.spice")
        assert extracted == schematic == [cell, "B"]
        assert devices == expected == [], f"{cell}: {devices}"


# THE READER ITSELF
def test_body_finds_a_device(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt x B\nC1 B 0 1f\nX1 B B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n")
    ports, devices = body(path)
    assert ports == ["x", "B"] and len(devices) == 1


@pytest.mark.parametrize("text, message", [
    ("B 0 1f\n.ends\n", "no .subckt line"),
    (".subckt x B\nL1 B 0 1n\n.ends\n", "unread lines"),
])
def test_body_refuses_garbled(tmp_path, text, message):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(AssertionError, match=message):
        body(path)
