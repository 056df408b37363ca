import os
import re
from pathlib import Path

import pytest

from decks import figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = [ROOT / "cells/cuarel_ota1.spice", ROOT / "cells/cuarel_ota2.spice",
         ROOT / "cells/cuarel_ota4.spice", ROOT / "cells/mim_m3_w8p00_l8p00_2x8_d1.spice"]
FINGER = "@m.xs2.xpair_a1.msky130_fd_pr__nfet_01v8_lvt"

# Operating point of OTA2 alone after the bench's last point, ICTRL_max
REPORT = f"""
op
let gm_over_id = {FINGER}[gm] / {FINGER}[id]
echo "finger_gm_over_id = $&gm_over_id"
let tail = -i(vd2)
echo "tail_a = $&tail"
"""


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    deck = BENCH.read_text().replace("\n.endc", REPORT + ".endc", 1)
    bench = folder / "bench.sp"
    bench.write_text(deck)
    lines = [f".lib {KIT} tt", f".include {ROOT / 'benches/taco_range.sp'}"]
    lines += [f".include {cell}" for cell in CELLS]
    run = run_deck(bench, folder, "\n".join(lines) + "\n")
    assert run.returncode == 0, run.stderr
    return figures(run.stdout)


# In a five-transistor OTA driven at one input, the tail node follows half the input, so the
# output current is the full gm of one side: gm = (gm/Id) x Itail / 2.
def test_gm_against_gm_over_id(printed):
    hand = printed["finger_gm_over_id"] * printed["tail_a"] / 2 * 1e6
    assert printed["ota2_gm_us_hi"] == pytest.approx(hand, rel=0.08)


def test_supply_current_is_the_tail(printed):
    assert printed["ota2_idd_ua_hi"] == pytest.approx(printed["tail_a"] * 1e6, rel=1e-3)


def test_gm_tracks_the_bias(printed):
    # ICTRL spans 190 / 24 = 7.9; gm rises by less, since gm/Id falls towards strong inversion.
    ratio = printed["ota2_gm_us_hi"] / printed["ota2_gm_us_lo"]
    assert 3.5 < ratio < 7.9
