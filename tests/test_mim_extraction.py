# Magic's extraction, as signoff runs it, takes the metal4 over a capm top plate as coupled to
# the metal3 bottom plate, although the top plate lies between them on the metal4's own net.
# These cases hold the facts behind the tool: row of prims:spec:mim_value in signoff/pending.
import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
TECH = MAGICRC.with_suffix(".tech")
ARRAY = "mim_m3_w8p00_l8p00_2x8_d1"
PLATE_UM2 = 10 * 10


def coupling(path, first, second):
    total = 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] == "C" and {fields[1], fields[2]} == {first, second}:
            value = re.fullmatch(r"([0-9.eE+-]+)([fp]?)", fields[3])
            assert value, line
            total += float(value.group(1)) * {"": 1e15, "f": 1.0, "p": 1e3}[value.group(2)]
    return total


def overlap_af_per_um2():
    spec = importlib.util.spec_from_file_location("mim_value", ROOT / "analysis" / "mim_value.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.overlap_coefficient(TECH)


@pytest.fixture(scope="module")
def plates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shield")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                          str(ROOT / "tests/cases/mim_shield.tcl")],
                         cwd=ROOT, env={**os.environ, "MIM_SHIELD": str(folder)},
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return folder


def test_capm_between_the_plates_changes_nothing(plates):
    open_plate = coupling(plates / "plate_open.spice", "TOP", "BOT")
    shielded = coupling(plates / "plate_shielded.spice", "TOP", "BOT")
    assert "sky130_fd_pr__cap_mim_m3_1" in (plates / "plate_shielded.spice").read_text()
    assert open_plate > 0
    assert shielded == pytest.approx(open_plate, rel=1e-6)


def test_the_coupling_is_the_tech_files_overlap(plates):
    shielded = coupling(plates / "plate_shielded.spice", "TOP", "BOT")
    area_part = overlap_af_per_um2() * 1e-3 * PLATE_UM2
    assert area_part == pytest.approx(8.403, rel=1e-3)
    assert area_part < shielded < 1.5 * area_part


def test_signoff_extraction_holds_it_under_every_top_plate():
    run = subprocess.run(["signoff", "extract", "signoff/prims.toml", ARRAY],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = ROOT / "build/extracted" / f"{ARRAY}.spice"
    # 8 plates of 8 x 8 um under each of TA and TB
    area_part = overlap_af_per_um2() * 1e-3 * 8 * 64
    for net in ("TA", "TB"):
        assert coupling(netlist, net, "BOT") > area_part


# The floor behind the miss: rows of the 2 um arrays: one bare unit, with no wire at all,
# already holds more than 4.9 % of its ff value beyond the shielded part.
def test_bare_2um_unit_floor(plates):
    netlist = plates / "unit_bare.spice"
    shielded = overlap_af_per_um2() * 1e-3 * 2 * 2
    beyond = coupling(netlist, "TOP", "BOT") - shielded + coupling(netlist, "TOP", "VSUBS")
    unit_ff = 1.78 * (2 + 0.055) ** 2      # kit model at ff: 1.78 fF/um2, 0.055 um added to w and l
    assert unit_ff == pytest.approx(7.517, rel=1e-3)
    assert beyond / unit_ff > 0.049
