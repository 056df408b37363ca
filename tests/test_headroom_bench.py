import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from decks import figures, run_deck, study_corner

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_headroom.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = [ROOT / "analysis/cells/sizing_ota1.spice", ROOT / "analysis/cells/sizing_ota2.spice",
         ROOT / "analysis/cells/sizing_ota4.spice", ROOT / "cells/mim_m3_w8p00_l8p00_2x8_d1.spice"]
DEVICES = {"xp": "nfet_01v8_lvt", "xn": "nfet_01v8_lvt", "xt": "nfet_01v8_lvt",
           "xd": "pfet_01v8", "xo": "pfet_01v8"}
QUANTITIES = ("vds", "vdsat", "vgs", "vth")
PRINTED_MV = 0.01           # the bench prints six digits


CORNER = study_corner()
assert CORNER["vdd"] == 1.4, "run_deck sets vdd = 1.4"
PARAMS = CORNER["params"]
SWING = PARAMS["amplitude"] / 2


# BENCH ON THE KIT MODELS

@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    lines = [f".lib {KIT} {CORNER['process']}",
             ".param " + " ".join(f"{name}={value:g}" for name, value in PARAMS.items())]
    lines += [f".include {cell}" for cell in CELLS]
    run = run_deck(BENCH, tmp_path_factory.mktemp("headroom"), "\n".join(lines) + "\n")
    assert run.returncode == 0, run.stderr
    return figures(run.stdout)


# HAND CHECK OF OTA2 AT ICTRL_MAX

def device(name, quantity):
    return f"@m.x2.{name}.msky130_fd_pr__{DEVICES[name]}[{quantity}]"


@pytest.fixture(scope="module")
def hand(printed, tmp_path_factory):
    v1 = printed["v1_mv_hi"] / 1e3
    v2 = printed["v2_mv_hi"] / 1e3
    report = "print v(inp) v(out) v(x2.d) " + " ".join(
        device(name, quantity) for name in DEVICES for quantity in QUANTITIES)
    deck = f"""* OTA2 alone, biased as at three ends of the headroom sweeps
.lib {KIT} {CORNER['process']}
.include {CELLS[1]}
Vdd vdd 0 {CORNER['vdd']}
Ib 0 nb {PARAMS['ictrl_max']}
XB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W={PARAMS['bias_w']} L=0.5 nf={PARAMS['bias_nf']} m={PARAMS['bias_m']}
Vp inp 0 {v1 + SWING:.9g}
Vn inn 0 {PARAMS['vcm']}
Vo out 0 {v2:.9g}
X2 inp inn out nb vdd 0 cuarel_ota2
.control
op
echo "point input_top"
{report}
alter Vp dc = {v1 - SWING:.9g}
op
echo "point input_bottom"
{report}
alter Vp dc = {v1:.9g}
alter Vo dc = {v2 + SWING:.9g}
op
echo "point output_top"
{report}
.endc
.end
"""
    folder = tmp_path_factory.mktemp("hand")
    shutil.copy(ROOT / ".spiceinit", folder / ".spiceinit")
    (folder / "hand.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    points = {}
    for block in re.split(r"^point ", run.stdout, flags=re.M)[1:]:
        label, text = block.split("\n", 1)
        values = {}
        for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.M):
            found = re.fullmatch(r"@m\.x2\.(\w+)\.\w+\[(\w+)\]", name)
            key = (found[1], found[2]) if found else name
            values[key] = float(value) * 1e3
        points[label] = values
    assert sorted(points) == ["input_bottom", "input_top", "output_top"]
    return points


def test_hand_point_is_the_bench_point(printed, hand):
    top = hand["input_top"]
    assert top["v(inp)"] == pytest.approx(printed["v1_mv_hi"] + SWING * 1e3, abs=PRINTED_MV)
    assert top["v(out)"] == pytest.approx(printed["v2_mv_hi"], abs=PRINTED_MV)


# XP is least at the top of the input sweep, where its source is highest and its drain lowest.
def test_pair_margin_no_larger_than_hand(printed, hand):
    top = hand["input_top"]
    margin = top[("xp", "vds")] - top[("xp", "vdsat")]
    assert printed["margin_ota2_xp_input_mv_hi"] <= margin + PRINTED_MV
    assert printed["margin_ota2_xp_input_mv_hi"] == pytest.approx(margin, abs=PRINTED_MV)


# ngspice reports a pfet's vds, vgs and vdsat as positive numbers, so the bench's plain
# vds - vdsat is already the margin of magnitudes.
def test_pfet_margins_use_magnitudes(printed, hand):
    top = hand["input_top"]
    for name in ("xd", "xo"):
        assert top[(name, "vds")] > 0 and top[(name, "vgs")] > 0 and top[(name, "vdsat")] > 0, name
    # The reported vds is the intrinsic one, about a millivolt inside the terminals.
    supply = CORNER["vdd"] * 1e3
    assert top[("xo", "vds")] == pytest.approx(supply - top["v(out)"], abs=2)
    assert top[("xd", "vds")] == pytest.approx(supply - top["v(x2.d)"], abs=2)

    # XO is least at the top too, where its drain is held and its current is greatest.
    xo = top[("xo", "vds")] - top[("xo", "vdsat")]
    assert printed["margin_ota2_xo_input_mv_hi"] == pytest.approx(xo, abs=PRINTED_MV)
    xd = top[("xd", "vds")] - top[("xd", "vdsat")]
    assert 0 < printed["margin_ota2_xd_input_mv_hi"] <= xd + PRINTED_MV


def test_inequalities_from_hand(printed, hand):
    top, bottom, output = hand["input_top"], hand["input_bottom"], hand["output_top"]
    supply = CORNER["vdd"] * 1e3
    vcm = PARAMS["vcm"] * 1e3
    swing = SWING * 1e3
    vsg = top[("xd", "vgs")]
    vth = top[("xp", "vth")]
    vgs = bottom[("xn", "vgs")]
    tail = bottom[("xt", "vdsat")]
    assert printed["vsg_p_full_mv_hi"] == pytest.approx(vsg, abs=PRINTED_MV)
    assert printed["vgs_n_full_mv_hi"] == pytest.approx(vgs, abs=PRINTED_MV)
    assert printed["pair_margin_mv_hi"] == pytest.approx(
        supply - vsg - (printed["v1_mv_hi"] + swing - vth), abs=PRINTED_MV)
    assert printed["tail_margin_mv_hi"] == pytest.approx(vcm - vgs - tail, abs=PRINTED_MV)
    overdrive = output[("xo", "vgs")] - abs(output[("xo", "vth")])
    assert printed["out_margin_mv_hi"] == pytest.approx(
        supply - printed["v2_mv_hi"] - swing - overdrive, abs=PRINTED_MV)
    assert printed["h1_old_form_mv_hi"] == pytest.approx(supply - vsg - (vgs + tail - vth), abs=PRINTED_MV)
    assert printed["h1_vcm_mv_hi"] == pytest.approx(vgs + tail + swing, abs=PRINTED_MV)


# FIGURES OF THE BENCH ALONE

@pytest.mark.parametrize("end", ["lo", "hi"])
def test_margin_is_the_least_printed(printed, end):
    margins = [value for name, value in printed.items()
               if re.fullmatch(rf"margin_ota[124]_x[pndto]_(input|output)_mv_{end}", name)]
    assert len(margins) == 3 * len(DEVICES) * 2
    assert printed[f"margin_mv_{end}"] == min(margins)


def test_case_h1_old_form_approves_a_pair_in_triode(printed):
    assert printed["h1_old_form_mv_hi"] > 0
    assert printed["h1_sweep_mv_hi"] < 0
