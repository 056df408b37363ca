import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# Runs a committed testbench under ngspice with the stand-in subcircuits in place of the
# cells and models that signoff would supply.
def run_deck(bench, tmp_path, standin):
    shutil.copy(ROOT / ".spiceinit", tmp_path / ".spiceinit")
    setup = "\n.param vdd=1.4\n"
    if standin is not None:
        (tmp_path / "standin.sp").write_text(standin)
        setup += ".include standin.sp\n"
    deck = Path(bench).read_text().replace("\n.control", setup + ".control", 1)
    (tmp_path / "deck.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)


# STUDY BENCHES
def study_corner(name="tt", config="analysis/sizing.toml"):
    corners = tomllib.loads((ROOT / config).read_text())["corner"]
    return next(corner for corner in corners if corner["name"] == name)


STUDY_CORNER = study_corner()["params"]
DIODE_OHMS = 1e3


def figures(stdout):
    found = re.findall(r"^(\w+) = (\S+)$", stdout, re.M)
    names = [name for name, value in found]
    assert len(names) == len(set(names)), "a figure printed twice"
    return {name: float(value) for name, value in found}


def by_bias(pair):
    # Affine in v(NB), so the term is pair[0] at ICTRL_min and pair[1] at ICTRL_max.
    low, high = pair
    v_low = STUDY_CORNER["ictrl_min"] * DIODE_OHMS
    v_high = STUDY_CORNER["ictrl_max"] * DIODE_OHMS
    slope = (high - low) / (v_high - v_low)
    return f"({low:.12g}+{slope:.12g}*(v(NB)-{v_low:.12g}))"


# The corner's params, a resistor for the kit's bias diode, and the MiM array as two capacitors.
def study_cells(mim=None):
    lines = [".param " + " ".join(f"{name}={value:g}" for name, value in STUDY_CORNER.items()),
             ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=1 nf=1",
             f"RDS d s {DIODE_OHMS:g}",
             ".ends"]
    if mim is not None:
        lines += [".subckt mim_m3_w8p00_l8p00_2x8_d1 TA TB BOT",
                  f"CA TA BOT {mim[0]:.12g}",
                  f"CB TB BOT {mim[1]:.12g}",
                  ".ends"]
    return lines
