import re
from pathlib import Path

import pytest

from decks import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mim.sp"
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNIT_FF_PER_UM2 = 2.0
FIGURES = ["c_a_ff", "c_b_ff", "c_u_ff", "match_error_pct", "value_error_pct", "value_error_pct"]


def instances(text):
    headers = re.findall(r'^echo "mim (\d+): (\S+), (\d+) units a group"$', text, re.M)
    copies_a = re.findall(r"^X(\d+)a m\1a 0 0 (\S+)$", text, re.M)
    copies_b = re.findall(r"^X(\d+)b 0 m\1b 0 (\S+)$", text, re.M)
    units = re.findall(rf"^X(\d+)u m\1u 0 {UNIT_MODEL} w=(\S+) l=(\S+)$", text, re.M)
    assert headers, "no mim instances in the bench"
    assert len(copies_a) == len(copies_b) == len(units) == len(headers)

    result = []
    for position, (header, copy_a, copy_b, unit) in enumerate(zip(headers, copies_a, copies_b, units), 1):
        index, name, group = header
        assert int(index) == position, header
        assert copy_a == (index, name) and copy_b == (index, name), (copy_a, copy_b)
        assert unit[0] == index, unit
        size = re.fullmatch(r"mim_m3_w(\d+)p(\d+)_l(\d+)p(\d+)_(\d+)x(\d+)_d[01]", name)
        assert size, name
        width, length = float(unit[1]), float(unit[2])
        assert width == float(f"{size[1]}.{size[2]}") and length == float(f"{size[3]}.{size[4]}"), unit
        assert int(group) == int(size[5]) * int(size[6]) // 2, header
        result.append({"index": position, "name": name, "group": int(group),
                       "unit": UNIT_FF_PER_UM2 * width * length})
    return result


def stand_in(cells, caps):
    lines = [f".subckt {UNIT_MODEL} c0 c1 w=1 l=1",
             f"C1 c0 c1 {{{UNIT_FF_PER_UM2}e-15*w*l}}",
             ".ends"]
    for cell in cells:
        top_a, top_b, coupling = caps[cell["name"]]
        lines += [f".subckt {cell['name']} TA TB BOT",
                  f"CA TA BOT {top_a:.12g}f",
                  f"CB TB BOT {top_b:.12g}f"]
        if coupling:
            lines.append(f"CAB TA TB {coupling:.12g}f")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, standin):
    return run_deck(BENCH, tmp_path, standin)


def blocks(stdout):
    result = []
    for line in stdout.splitlines():
        header = re.fullmatch(r"mim (\d+): (\S+), (\d+) units a group", line)
        if header:
            result.append({"index": int(header[1]), "name": header[2], "group": int(header[3]),
                           "figures": []})
            continue
        figure = re.fullmatch(r"(\w+) = (\S+)", line)
        if figure and result:
            result[-1]["figures"].append((figure[1], float(figure[2])))
    return result


def expected(cell, error_a, error_b):
    total = cell["group"] * cell["unit"]
    return [total * (1 + error_a), total * (1 + error_b), cell["unit"],
            abs((1 + error_a) / (1 + error_b) - 1) * 100, abs(error_a) * 100, abs(error_b) * 100]


# Group errors (A, B) by instance. The deck prints six significant digits, so every pair
# was picked to give figures that print exactly for each unit size and count in the sweep.
# Every error, and every match error, differs between instances.
A_HIGH = [(-0.000625, -0.025), (0.010625, -0.02), (0.0075, -0.03125), (0.02375, 0.015625),
          (-0.0025, -0.04), (0.036875, -0.0125), (0.009375, -0.05), (-0.00625, -0.0625),
          (0.028, 0.024), (-0.0144, -0.0375), (0.04625, -0.008), (-0.0296875, -0.1)]
B_HIGH = [(-0.000625, 0.015625), (-0.011875, 0.02), (-0.01, 0.03125), (-0.00875, 0.04),
          (-0.038125, 0.0125), (0.010625, 0.05), (-0.053125, 0.01), (-0.08125, -0.0625),
          (0.008, 0.024), (0.0004, 0.025), (-0.02475, 0.0375), (-0.0984375, -0.0234375)]


def check_figures(run, cells, errors):
    assert run.returncode == 0, run.stderr
    printed = blocks(run.stdout)
    assert [(block["index"], block["name"], block["group"]) for block in printed] == \
        [(cell["index"], cell["name"], cell["group"]) for cell in cells]
    for block, cell, (error_a, error_b) in zip(printed, cells, errors):
        assert [name for name, value in block["figures"]] == FIGURES, block["name"]
        assert [value for name, value in block["figures"]] == \
            pytest.approx(expected(cell, error_a, error_b), rel=1e-6), block["name"]


@pytest.mark.parametrize("errors", [A_HIGH, B_HIGH], ids=["a_high", "b_high"])
def test_bench_reads_known_groups(tmp_path, errors):
    cells = instances(BENCH.read_text())
    assert len(cells) <= len(errors), "more instances than error pairs"
    caps = {}
    for cell, (error_a, error_b) in zip(cells, errors):
        total = cell["group"] * cell["unit"]
        caps[cell["name"]] = (total * (1 + error_a), total * (1 + error_b), 0)
    check_figures(run_bench(tmp_path, stand_in(cells, caps)), cells, errors)


# A quarter of each group is moved into a TA-TB capacitor. With the other top plate at AC
# ground it must still count in full towards both groups.
def test_coupling_counts_towards_both_groups(tmp_path):
    cells = instances(BENCH.read_text())
    caps = {}
    for cell, (error_a, error_b) in zip(cells, A_HIGH):
        total = cell["group"] * cell["unit"]
        caps[cell["name"]] = (total * (0.75 + error_a), total * (0.75 + error_b), total * 0.25)
    check_figures(run_bench(tmp_path, stand_in(cells, caps)), cells, A_HIGH)


def test_figure_counts_and_order(tmp_path):
    cells = instances(BENCH.read_text())
    caps = {cell["name"]: (cell["group"] * cell["unit"], 1.01 * cell["group"] * cell["unit"], 0)
            for cell in cells}
    run = run_bench(tmp_path, stand_in(cells, caps))
    assert run.returncode == 0, run.stderr

    for name in set(FIGURES):
        count = len(re.findall(rf"^{name} = \S+$", run.stdout, re.M))
        assert count == FIGURES.count(name) * len(cells), name
    headers = re.findall(r"^mim (\d+): (\S+), \d+ units a group$", run.stdout, re.M)
    assert headers == [(str(cell["index"]), cell["name"]) for cell in cells]
    printed = re.findall(r"^(mim \d+(?=: )|\w+(?= = ))", run.stdout, re.M)
    assert printed == [label for cell in cells for label in [f"mim {cell['index']}"] + FIGURES]


# FAILURES ON MISSING INPUT

def no_figures(stdout):
    return re.search(r"^(c_[abu]_ff|match_error_pct|value_error_pct) = ", stdout, re.M) is None


def full_stand_in():
    cells = instances(BENCH.read_text())
    return cells, stand_in(cells, {cell["name"]: (10.0, 11.0, 0) for cell in cells})


def test_missing_arrays_fail(tmp_path):
    cells, text = full_stand_in()
    unit_only = text[:text.index(".ends\n") + len(".ends\n")]
    run = run_bench(tmp_path, unit_only)
    assert run.returncode != 0
    assert "unknown subckt" in run.stderr
    assert no_figures(run.stdout)


def test_truncated_stand_in_fails(tmp_path):
    cells, text = full_stand_in()
    middle = text.index(f".subckt {cells[len(cells) // 2]['name']} ")
    run = run_bench(tmp_path, text[:text.index("\nCB ", middle)])
    assert run.returncode != 0
    assert "Mismatch of .subckt ... .ends" in run.stderr
    assert no_figures(run.stdout)


def test_array_without_tb_fails(tmp_path):
    cells, text = full_stand_in()
    name = cells[0]["name"]
    text = text.replace(f".subckt {name} TA TB BOT\n", f".subckt {name} TA BOT\n", 1)
    run = run_bench(tmp_path, text)
    assert run.returncode != 0
    assert f'Too many parameters for subcircuit type "{name}"' in run.stderr
    assert no_figures(run.stdout)
