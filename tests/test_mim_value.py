import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "mim_value.py"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"
ARRAY = "mim_m3_w8p00_l8p00_2x8_d1"
SHIELDED = 0.08403 * 8 * 64       # fF under each group's metal4: 8 plates of 8 x 8 um
UNIT = 100.0
COUNT = 8


def block(index, name, error_a, error_b, count=COUNT, unit=UNIT):
    ca = count * unit * (1 + error_a) + SHIELDED
    cb = count * unit * (1 + error_b) + SHIELDED
    return (f"mim {index}: {name}, {count} units a group\n"
            f"c_a_ff = {ca!r}\nc_b_ff = {cb!r}\nc_u_ff = {unit!r}\n"
            "match_error_pct = 0\nvalue_error_pct = 0\nvalue_error_pct = 0\n")


def setup(tmp_path, errors, pending="", corners=("tt", "ss", "ff")):
    runs = tmp_path / "runs"
    for corner in corners:
        (runs / corner).mkdir(parents=True)
        error_a, error_b = errors.get(corner, (0.01, 0.01))
        (runs / corner / "run.log").write_text("ngspice banner\n" + block(1, ARRAY, error_a, error_b))
    (tmp_path / "pending").write_text("# rows\n" + pending)
    return runs


def run(tmp_path, runs, gds=ROOT / "build/gds", tech=TECH, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(runs), str(gds), str(tech),
                           str(tmp_path / "pending"), *extra], capture_output=True, text=True)


@pytest.fixture(scope="module", autouse=True)
def built():
    assert (ROOT / "build/gds" / f"{ARRAY}.gds").exists(), "run make views first"


def test_reads_the_error_left_after_the_shielded_part(tmp_path):
    result = run(tmp_path, setup(tmp_path, {"ss": (0.02, -0.03)}))
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{ARRAY} ss TA: value_error_pct = 2 " in result.stdout
    assert f"{ARRAY} ss TB: value_error_pct = 3 " in result.stdout
    assert "metal4 over capm 43.02 fF" in result.stdout
    assert "worst 3 % (" + ARRAY + " at ss on TB)" in result.stdout


@pytest.mark.parametrize("errors, net", [((0.0501, 0.01), "TA"), ((0.01, -0.0501), "TB")])
def test_just_past_the_limit_fails_on_either_group(tmp_path, errors, net):
    result = run(tmp_path, setup(tmp_path, {"ff": errors}))
    assert result.returncode == 1
    assert f"FAIL {ARRAY}: 5.01 % at ff on {net}" in result.stdout


def test_just_inside_the_limit_passes(tmp_path):
    result = run(tmp_path, setup(tmp_path, {"tt": (0.0499, -0.0499)}))
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("errors, corner", [({"tt": (0.04, 0), "ff": (0.03, 0)}, "tt"),
                                            ({"tt": (0.03, 0), "ff": (0.04, 0)}, "ff")])
def test_worst_corner_in_both_orders(tmp_path, errors, corner):
    result = run(tmp_path, setup(tmp_path, errors))
    assert f"worst 4 % ({ARRAY} at {corner} on TA)" in result.stdout


def test_listed_miss_does_not_fail_and_a_stale_row_does(tmp_path):
    row = f"miss:mim_value:{ARRAY}   over the limit\n"
    result = run(tmp_path, setup(tmp_path, {"tt": (0.08, 0.0)}, pending=row))
    assert result.returncode == 0
    assert f"listed miss {ARRAY}: 8 % at tt on TA" in result.stdout
    (tmp_path / "again").mkdir()
    stale = run(tmp_path / "again", setup(tmp_path / "again", {}, pending=row))
    assert stale.returncode == 1
    assert "remove the row" in stale.stdout


def test_missing_corner_fails(tmp_path):
    result = run(tmp_path, setup(tmp_path, {}, corners=("tt", "ss")))
    assert result.returncode == 2
    assert "cannot read" in result.stderr and "ff/run.log" in result.stderr


@pytest.mark.parametrize("garble", ["c_b_ff = nan-ish", "c_b_ff = -3", "c_b_ff = 4\nc_b_ff = 5", ""])
def test_garbled_run_fails(tmp_path, garble):
    runs = setup(tmp_path, {})
    log = runs / "ss" / "run.log"
    text = log.read_text()
    start = text.index("c_b_ff")
    end = text.index("\n", start)
    log.write_text(text[:start] + garble + text[end:])
    result = run(tmp_path, runs)
    assert result.returncode == 2
    assert "c_b_ff" in result.stderr


def test_missing_gds_and_tech_fail(tmp_path):
    runs = setup(tmp_path, {})
    assert run(tmp_path, runs, gds=tmp_path).returncode == 2
    empty = tmp_path / "empty.tech"
    empty.write_text("tech\nend\nextract\nend\n")
    result = run(tmp_path, runs, tech=empty)
    assert result.returncode == 2
    assert "no metal4 to metal3 overlap" in result.stderr


def test_unlabelled_gds_fails(tmp_path):
    runs = setup(tmp_path, {})
    folder = tmp_path / "gds"
    folder.mkdir()
    ring = ROOT / "build/gds/ring_p_w6p00_h2p50.gds"
    (folder / f"{ARRAY}.gds").write_bytes(ring.read_bytes())
    result = run(tmp_path, runs, gds=folder)
    assert result.returncode == 2
    assert "no metal4 label TA" in result.stderr
