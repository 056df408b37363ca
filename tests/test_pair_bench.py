import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair.sp"


def stand_in(names, da, db, ga, gb):
    lines = []
    for name in names:
        lines += [f".subckt {name} DA DB GA GB S B",
                  f"C1 DA B {da}f", f"C2 DB B {db}f", f"C3 GA B {ga}f", f"C4 GB B {gb}f",
                  ".ends"]
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, da, db, ga, gb):
    text = BENCH.read_text()
    names = sorted(set(re.findall(r"^X\d+da \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$", text, re.M)))
    assert names, "no pair instances in the bench"
    (tmp_path / "standin.sp").write_text(stand_in(names, da, db, ga, gb))
    deck = text.replace("\n.control", "\n.param vdd=1.4\n.include standin.sp\n.control", 1)
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M):
        values.setdefault(name, []).append(float(value))
    return values, len(names)


# Known capacitors in both orders: the measured value, its unit and sign, and the
# denominator of the mismatch (C of device A) are all pinned.
@pytest.mark.parametrize("caps, drain, gate", [
    ((1.0, 1.5, 2.0, 1.0), 50.0, 50.0),
    ((1.5, 1.0, 1.0, 2.0), 100 / 3, 100.0),
])
def test_bench_reads_known_capacitors(tmp_path, caps, drain, gate):
    values, count = run_bench(tmp_path, *caps)
    for name, expected in zip(("c_da_ff", "c_db_ff", "c_ga_ff", "c_gb_ff"), caps):
        assert values[name] == pytest.approx([expected] * count, rel=1e-3)
    assert values["cap_mismatch_pct"] == pytest.approx([drain, gate] * count, rel=1e-3)
