import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import headroom  # noqa: E402
from decks import figures as printed, run_deck, study_corner  # noqa: E402

# One listing of ngspice's show, names cut at 20 characters as ngspice prints them
BLOCK = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device {names}
      model {models}
        vds {vds}
      vdsat {vdsat}
        vgs {vgs}
"""
VGS = 0.55


def listing(devices):
    """devices: [(name, vds, vdsat) or (name, vds, vdsat, vgs)], printed three to a block."""
    devices = [device if len(device) == 4 else (*device, VGS) for device in devices]
    text = ""
    for start in range(0, len(devices), 3):
        chunk = devices[start:start + 3]
        text += BLOCK.format(names=" ".join(name[:20] for name, *_ in chunk),
                             models=" ".join("x" for _ in chunk),
                             vds=" ".join(f"{device[1]:.9g}" for device in chunk),
                             vdsat=" ".join(f"{device[2]:.9g}" for device in chunk),
                             vgs=" ".join(f"{device[3]:.9g}" for device in chunk))
    return text


def fingers(margin_mv=100.0):
    """A working finger and a dummy in each OTA, and a finger of the free network."""
    result = []
    for ota in ("xa1", "xa2", "xa4"):
        result += [(f"m.{ota}.x12.msky130_fd_pr__nfet_01v8_lvt", 0.3 + margin_mv / 1e3, 0.3),
                   (f"m.{ota}.x13.msky130_fd_pr__nfet_01v8_lvt", 2e-17, 0.04, 0.0)]
    result.append(("m.xn2.x12.msky130_fd_pr__nfet_01v8_lvt", 0.01, 0.3))
    return result


def log(changes=None):
    """A whole run: every point of both ends, with changes {(end, sweep, step): devices}."""
    changes = changes or {}
    text = "Circuit: * headroom\nv1_mv_lo = 812\n"
    for end in headroom.ENDS:
        for sweep in headroom.SWEEPS:
            for step in headroom.STEPS:
                text += f"headroom point {end} {sweep} {step}\n"
                text += listing(changes.get((end, sweep, step), fingers()))
    return text


def result(text):
    return headroom.figures(headroom.margins(headroom.parse(text)))


def test_working_fingers_give_their_margin():
    figures = result(log())
    assert figures["margin_mv_lo"] == pytest.approx(100.0)
    assert figures["margin_ota4_mv_hi"] == pytest.approx(100.0)


def test_dummies_and_the_free_network_are_left_out():
    # Their vds - vdsat is about -0.04 and -0.29 V, far below every working finger.
    assert result(log())["margin_mv_hi"] > 0


@pytest.mark.parametrize("points", [(("hi", "input", "2"), ("hi", "output", "-2")),
                                    (("hi", "output", "-2"), ("hi", "input", "2"))])
def test_least_over_points_in_both_orders(points):
    first, second = points
    text = log({first: fingers(-5.0), second: fingers(20.0)})
    figures = result(text)
    assert figures["margin_mv_hi"] == pytest.approx(-5.0)
    assert figures["margin_mv_lo"] == pytest.approx(100.0)


def test_least_over_otas():
    devices = fingers()
    devices[2] = ("m.xa2.x12.msky130_fd_pr__nfet_01v8_lvt", 0.29, 0.3)
    figures = result(log({("lo", "input", "0"): devices}))
    assert figures["margin_ota2_mv_lo"] == pytest.approx(-10.0)
    assert figures["margin_ota1_mv_lo"] == pytest.approx(100.0)
    assert figures["margin_mv_lo"] == pytest.approx(-10.0)


@pytest.mark.parametrize("vds, vgs, counted", [
    (0.0551, 0.0551, False), (0.0551, 0.0541, True),      # listed as drawn
    (-0.0551, 0.0, False), (-0.0551, 0.0012, True),       # drain and source listed reversed
    (-0.0551, -0.0551, True)])
def test_diode_connected_finger_is_left_out(vds, vgs, counted):
    # A mirror diode whose pair has steered its current away: vds = vgs below the weak-inversion
    # vdsat. Its gate sits on its drain, so it is saturated; 1 mV off, it is an ordinary finger.
    devices = fingers()
    devices.append(("m.xa4.x18.msky130_fd_pr__pfet_01v8", vds, 0.0602, vgs))
    margin = result(log({("lo", "input", "2"): devices}))["margin_ota4_mv_lo"]
    assert margin == pytest.approx(-5.1 if counted else 100.0)


def test_reversed_finger_counts_by_magnitude():
    devices = fingers()
    devices[0] = ("m.xa1.x12.msky130_fd_pr__nfet_01v8_lvt", -0.45, 0.3)
    assert result(log({("lo", "output", "1"): devices}))["margin_ota1_mv_lo"] == pytest.approx(100.0)


def test_just_past_zero_reads_negative():
    devices = fingers(-0.5)
    assert result(log({("hi", "input", "2"): devices}))["margin_mv_hi"] == pytest.approx(-0.5)


# BAD INPUT
def test_missing_point_fails():
    text = log().replace("headroom point hi output 2\n", "")
    with pytest.raises(headroom.InputError, match="point hi output 2 missing"):
        result(text)


def test_missing_ota_fails():
    devices = [device for device in fingers() if ".xa4." not in device[0]]
    with pytest.raises(headroom.InputError, match="no finger of OTA4"):
        result(log({("lo", "input", "-1"): devices}))


def test_garbled_value_fails():
    text = log().replace("0.4 ", "0.4x ", 1)
    with pytest.raises(headroom.InputError, match="not a number"):
        result(text)


def test_short_row_fails():
    text = log()
    start = text.index("        vds ")
    end = text.index("\n", start)
    text = text[:start] + text[start:end].rsplit(" ", 1)[0] + text[end:]
    with pytest.raises(headroom.InputError, match="values for 3 devices"):
        result(text)


def test_command_line_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "analysis.headroom", str(tmp_path / "none.log")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2


def test_command_line_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(log())
    done = subprocess.run([sys.executable, "-m", "analysis.headroom"], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert "margin_mv_hi = 100" in done.stdout


# SECOND SIMULATION: on the study's schematics, the finger lists must give the margins that the
# study's own sweep reads from its named devices.
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
STUDY_CELLS = [ROOT / "analysis/cells/sizing_ota1.spice", ROOT / "analysis/cells/sizing_ota2.spice",
               ROOT / "analysis/cells/sizing_ota4.spice", ROOT / "cells/mim_m3_w8p00_l8p00_2x8_d1.spice"]


def test_lists_agree_with_the_named_sweep(tmp_path):
    corner = study_corner()
    lines = [f".lib {KIT} {corner['process']}",
             ".param " + " ".join(f"{name}={value:g}" for name, value in corner["params"].items())]
    lines += [f".include {cell}" for cell in STUDY_CELLS]
    standin = "\n".join(lines) + "\n"
    runs = {}
    for name, bench in (("named", "ota_headroom.sp"), ("listed", "headroom_cells.sp")):
        folder = tmp_path / name
        folder.mkdir()
        runs[name] = run_deck(ROOT / "benches" / bench, folder, standin)
        assert runs[name].returncode == 0, runs[name].stderr
    study = printed(runs["named"].stdout)
    cells = result(runs["listed"].stdout)
    for end in headroom.ENDS:
        assert cells[f"margin_mv_{end}"] == pytest.approx(study[f"margin_mv_{end}"], abs=2.0)
