import shutil
import subprocess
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
