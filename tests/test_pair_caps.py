import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "pair_caps.py"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"
RUN = ROOT / "build/signoff/prims.sim.pair"
PAIR = "pair_id_nlvt_w0p42_l0p15_nf4_d1"


def hand(netlist):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(MODELS)],
                          capture_output=True, text=True)


def figures(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def pairs():
    subprocess.run(["signoff", "sim", "signoff/prims.toml", "pair", "--corner", "tt", "--samples", "0"],
                   cwd=ROOT, check=True, capture_output=True)
    blocks = re.split(r"^pair \d+: ", (RUN / "spec/pair/tt/run.log").read_text(), flags=re.M)[1:]
    result = {}
    for block in blocks:
        name = block.split()[0]
        result[name] = figures(block)
    assert PAIR in result
    return result


def test_hand_drain_cap_within_20pct_catches_factor_of_2(pairs):
    run = hand(RUN / f"netlists/{PAIR}.spice")
    assert run.returncode == 0, run.stderr
    parts = {name: float(value) for name, value in figures(run.stdout).items()
             if name.startswith("c_")}
    bench = float(pairs[PAIR]["c_da_ff"])
    assert parts["c_da_hand_ff"] == pytest.approx(bench, rel=0.2)

    # wiring is read, not computed, and is two thirds of C(DA), so hold the device part alone too
    wiring = parts["c_wiring_ff"]
    assert parts["c_da_hand_ff"] - wiring == pytest.approx(bench - wiring, rel=0.2)


def test_missing_netlist_fails(tmp_path):
    run = hand(tmp_path / "absent.spice")
    assert run.returncode != 0
    assert "cannot read netlist" in run.stderr


@pytest.mark.parametrize("text", [
    "this is not a netlist\n\x00\x01",
    f".subckt {PAIR} DA DB GA GB S B\nX5 DA GA S B sky130_fd_pr__nfet_01v8_lvt ad=oops pd=0.7 w=0.42 l=0.15\n.ends\n",
    f".subckt {PAIR} DA DB GA GB S B\nX5 DA GA S B sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 w=0.42 l=0.15\n"
    "Cw0 B DA 4e-16x\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    run = hand(netlist)
    assert run.returncode != 0
    assert run.stderr.startswith("pair_caps: ")
