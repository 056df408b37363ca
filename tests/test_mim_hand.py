# The MiM bench against a hand calculation for the array of eight 8 x 8 um units a group,
# from the kit's own figures for cap_mim_m3_1 (2.00 fF/um2 of area and 0.19 fF/um of
# perimeter, in the device defaults of sky130A.tcl).
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/prims.sim.mim/spec/mim/tt/run.log"
ARRAY = "mim_m3_w8p00_l8p00_2x8_d1"
W = L = 8.0
UNITS = 8
UNIT_HAND_FF = 2.00 * W * L + 0.19 * 2 * (W + L)      # 134.08 fF
SHIELDED_FF = 0.08403 * UNITS * W * L                  # metal4 over capm, as extracted


@pytest.fixture(scope="module")
def figures():
    # signoff sim exits 1 when a row is missed; the figures are still written
    RUN.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "sim", "signoff/prims.toml", "mim", "--corner", "tt", "--samples", "0"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert run.returncode in (0, 1) and RUN.exists(), run.stdout + run.stderr
    blocks = re.split(r"^mim \d+: ", RUN.read_text(), flags=re.M)[1:]
    found = [block for block in blocks if block.startswith(ARRAY + ",")]
    assert len(found) == 1
    return {name: float(value) for name, value in re.findall(r"^(c_\w+) = (\S+)$", found[0], re.M)}


def test_kit_unit_within_5pct_of_hand(figures):
    assert UNIT_HAND_FF == pytest.approx(134.08)
    assert figures["c_u_ff"] == pytest.approx(UNIT_HAND_FF, rel=0.05)


def test_group_within_10pct_of_hand_catches_factor_of_2(figures):
    for group in ("c_a_ff", "c_b_ff"):
        assert figures[group] == pytest.approx(UNITS * UNIT_HAND_FF, rel=0.10)


def test_group_less_shielded_part_within_3pct_of_hand(figures):
    assert figures["c_a_ff"] - SHIELDED_FF == pytest.approx(UNITS * UNIT_HAND_FF, rel=0.03)
