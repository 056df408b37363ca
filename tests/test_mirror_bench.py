import re
from pathlib import Path

import pytest

from decks import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
DIODE_OHMS = 10e3


def segments(name):
    bits = int(re.search(r"_b(\d+)_", name).group(1))
    result = [(f"D{bit}", 2 ** bit) for bit in range(bits)]
    base = re.search(r"_base(\d+)_", name)
    if base:
        result.append(("DBASE", int(base.group(1))))
    return result


def instances(text):
    result = []
    for line in re.findall(r"^X\d+ .*$", text, re.M):
        pins = line.split()
        name = pins[-1]
        assert len(pins[2:-3]) == len(segments(name)), line
        result.append(name)
    assert result, "no mirror instances in the bench"
    return result


# The diode resistor turns the input current into the control voltage; for a pfet that
# voltage is negative, so its segments are written from S to the drain.
def stand_in(names, errors):
    lines = []
    for name in sorted(set(names)):
        cell = segments(name)
        lines += [f".subckt {name} IN {' '.join(net for net, weight in cell)} S B",
                  f"RIN IN S {DIODE_OHMS}"]
        for (net, weight), error in zip(cell, errors):
            gain = weight * (1 + error) / DIODE_OHMS
            if name.startswith("mirror_p_"):
                lines.append(f"G{net} S {net} S IN {gain}")
            else:
                lines.append(f"G{net} {net} S IN S {gain}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, standin):
    return run_deck(BENCH, tmp_path, standin)


# Errors by segment in port order, distinct on every segment so that a swapped segment,
# a wrong weight, a swapped sign or a lost factor of 100 all show.
@pytest.mark.parametrize("errors", [
    (0.02, 0.01, 0.03, 0.015, 0.025),
    (-0.02, -0.01, -0.03, -0.015, -0.025),
    (0.02, -0.005, 0.01, -0.015, 0.005),
    (-0.005, 0.02, -0.015, 0.01, -0.0025),
], ids=["high", "low", "mixed", "mixed_swapped"])
def test_bench_reads_known_ratios(tmp_path, errors):
    names = instances(BENCH.read_text())
    run = run_bench(tmp_path, stand_in(names, errors))
    assert run.returncode == 0, run.stderr

    # expected figures
    labels, ratios, percents = [], [], []
    for name in names:
        for (net, weight), error in zip(segments(name), errors):
            labels.append(net.lower())
            ratios.append(1 + error)
            percents.append(abs(error) * 100)

    printed = re.findall(r"^segment (\w+)\nratio_to_weight = (\S+)\nratio_error_pct = (\S+)$",
                         run.stdout, re.M)
    assert len(re.findall(r"^ratio_error_pct = ", run.stdout, re.M)) == len(labels)
    assert [label for label, ratio, percent in printed] == labels
    assert [float(ratio) for label, ratio, percent in printed] == pytest.approx(ratios, rel=1e-6)
    assert [float(percent) for label, ratio, percent in printed] == pytest.approx(percents, abs=1e-5)


def test_missing_cells_fail(tmp_path):
    run = run_bench(tmp_path, None)
    assert run.returncode != 0
    assert "unknown subckt" in run.stderr
    assert "ratio_error_pct" not in run.stdout


def test_truncated_cells_fail(tmp_path):
    full = stand_in(instances(BENCH.read_text()), (0.02, -0.005, 0.01, -0.015, 0.005))
    run = run_bench(tmp_path, full[:len(full) // 2])
    assert run.returncode != 0
    assert "Mismatch of .subckt ... .ends" in run.stderr
    assert "ratio_error_pct" not in run.stdout
