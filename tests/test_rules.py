import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "rules" / "check.py"
FAULTS = ROOT / "tests" / "faults"
BUILT = ROOT / "build" / "gds"

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)


def run(script, *args):
    return subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)


def check(*paths):
    return run(CHECK, *paths)


def damage(script, *args):
    result = run(FAULTS / script, *args)
    assert result.returncode == 0, result.stderr
    return result


def holes(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))
    return sum(polygon.holes() for polygon in shapes.each_merged())


# SYNTHETIC LAYOUTS (um, dbu 0.001)

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    # shift moves everything drawn after it along y
    shift = 0.0

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1 + self.shift, x2, y2 + self.shift))

    def contact(self, cut, x, y):
        self.rect(cut, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*MET1_LABEL)).insert(db.DText(text, x, y + self.shift))

    def save(self, path, turn=False):
        if turn:
            self.cell.transform(db.Trans(db.Trans.R90))
        self.layout.write(str(path))
        return path


# Tap ring of the given kind around the opening x1 y1 x2 y2; the right side may be split
# at mid-height by a gap.
def ring(drawing, kind, x1, y1, x2, y2, split=None):
    width = 0.29
    middle = (y1 + y2) / 2
    right = [(x2, y1, x2 + width, y2)]
    if split is not None:
        right = [(x2, y1, x2 + width, middle), (x2, middle + split, x2 + width, y2)]
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2)] + right
    implant = PSDM if kind == "p" else NSDM
    for side in sides:
        for layer in (TAP, LI, MET1):
            drawing.rect(layer, *side)
        drawing.rect(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        for cut in (LICON, MCON):
            drawing.contact(cut, (side[0] + side[2]) / 2, (side[1] + side[3]) / 2)
    if kind == "n":
        drawing.rect(NWELL, x1 - width - 0.18, y1 - width - 0.18, x2 + width + 0.18, y2 + width + 0.18)
    drawing.label("B", x1 - width / 2, y1 - width / 2)


# Row of gates on a 1 um pitch: strip i is centred on x = i and gate i lies between strips
# i and i + 1. Every net has a metal1 bus below the row that its strips and gates reach in
# local interconnect and poly; nets in tapped also reach a tap at the bus's left end.
def row(drawing, strips, gates, tapped=()):
    nets = list(dict.fromkeys(strips + gates))
    bus = {net: -1.0 - 0.6 * index for index, net in enumerate(nets)}
    drawing.rect(DIFF, -0.3, 0, len(gates) + 0.3, 0.5)
    for net, y in bus.items():
        drawing.rect(MET1, -2.0, y - 0.15, len(gates) + 0.5, y + 0.15)
        drawing.label(net, -0.5, y)
        if net in tapped:
            drawing.rect(TAP, -1.9, y - 0.15, -1.5, y + 0.15)
            drawing.rect(LI, -1.9, y - 0.15, -1.5, y + 0.15)
            drawing.contact(LICON, -1.7, y)
            drawing.contact(MCON, -1.7, y)
    for x, net in enumerate(strips):
        drawing.contact(LICON, x, 0.25)
        drawing.rect(LI, x - 0.1, bus[net] - 0.1, x + 0.1, 0.4)
        drawing.contact(MCON, x, bus[net])
    for index, net in enumerate(gates):
        x = index + 0.5
        drawing.rect(POLY, x - 0.1, bus[net] - 0.15, x + 0.1, 0.65)
        drawing.contact(LICON, x, bus[net])
        drawing.rect(LI, x - 0.1, bus[net] - 0.1, x + 0.1, bus[net] + 0.1)
        drawing.contact(MCON, x, bus[net])


STRIPS = ["S", "S", "DA", "S", "DB", "S", "S"]
GATES = ["S", "GA", "GA", "GB", "GB", "S"]


def ringed_pair(name="pair_test_rp", kind="p"):
    drawing = Drawing(name)
    row(drawing, STRIPS, GATES)
    ring(drawing, kind, -2.5, -4.0, 6.8, 1.0)
    return drawing


# RING CLOSURE

def passes(result):
    return result.returncode == 0 and result.stdout.splitlines()[-1] == "rules: 1 cells, 0 misses"


@pytest.mark.parametrize("kind", ["p", "n"])
def test_closed_ring_passes(tmp_path, kind):
    drawing = Drawing(f"ring_{kind}_test")
    ring(drawing, kind, 0, 0, 0.5, 0.5)
    result = check(drawing.save(tmp_path / "ring.gds"))
    assert passes(result), result.stdout + result.stderr


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ringed_row_passes(tmp_path, kind):
    result = check(ringed_pair(f"pair_test_r{kind}", kind).save(tmp_path / "pair.gds"))
    assert passes(result), result.stdout + result.stderr


@pytest.mark.parametrize("options", [[], ["--keep-metal"], ["--gap", "0.005"], ["--keep-metal", "--gap", "0.005"]])
def test_cut_ring_fails(tmp_path, options):
    path = ringed_pair().save(tmp_path / "intact.gds")
    damage("cut_ring.py", path, tmp_path / "cut.gds", *options)
    if "--keep-metal" in options:
        assert holes(tmp_path / "cut.gds", MET1) == holes(tmp_path / "cut.gds", LI) == 1
    result = check(tmp_path / "cut.gds")
    assert result.returncode == 1
    gap = re.search(r"^rules: pair_test_rp: ring not closed: .*gap near (\S+), (\S+)\)$", result.stdout, re.M)
    assert gap, result.stdout
    assert float(gap[1]) == pytest.approx(6.945, abs=0.005)
    assert float(gap[2]) == pytest.approx(-1.5, abs=0.005)


@pytest.mark.parametrize("split, code", [(0.0, 0), (0.005, 1)])
def test_split_side_at_the_limit(tmp_path, split, code):
    drawing = Drawing("ring_p_test")
    ring(drawing, "p", 0, 0, 2.0, 2.0, split=split)
    result = check(drawing.save(tmp_path / "split.gds"))
    assert result.returncode == code, result.stdout
    assert ("ring not closed" in result.stdout) == bool(code)


def test_device_outside_ring_fails(tmp_path):
    drawing = ringed_pair()
    drawing.rect(DIFF, 9.0, 0, 9.5, 0.5)
    result = check(drawing.save(tmp_path / "outside.gds"))
    assert result.returncode == 1
    assert "rules: pair_test_rp: device at (9.250, 0.250) lies outside the ring" in result.stdout


@pytest.mark.parametrize("name, kind, misses", [
    ("ring_p_test", "n", ["is not under psdm", "lies in nwell"]),
    ("ring_n_test", "p", ["is not under nsdm", "lies outside nwell"]),
])
def test_wrong_ring_kind_fails(tmp_path, name, kind, misses):
    drawing = Drawing(name)
    ring(drawing, kind, 0, 0, 2.0, 2.0)
    result = check(drawing.save(tmp_path / "kind.gds"))
    assert result.returncode == 1
    for miss in misses:
        assert re.search(rf"^rules: {name}: {name[5]} ring tap at .* {miss}$", result.stdout, re.M), result.stdout


# RING LIST OF A BLOCK: two rows of dummy gates, each in a p ring, stacked so that the rings
# share a wall, as the OTA's tail rows do

PITCH = 5.29    # ring opening 5.0 and one tap width


def stacked_rows(split=None):
    drawing = Drawing("cuarel_stack")
    for index in range(2):
        drawing.shift = index * PITCH
        row(drawing, ["S", "S", "S"], ["S", "S"])
        ring(drawing, "p", -2.5, -4.0, 6.8, 1.0, split=split if index == 0 else None)
    drawing.shift = 0.0
    return drawing


LIST = """# ring list of cuarel_stack
ring LOW p
device LOW/d1 1.0 0.25
ring HIGH p
device HIGH/d1 1.0 5.54
"""


def block(tmp_path, drawing, rings=LIST, name="cuarel_stack"):
    path = drawing.save(tmp_path / f"{name}.gds")
    if rings is not None:
        (tmp_path / f"{name}.rings").write_text(rings)
    return path


def test_stacked_rings_pass(tmp_path):
    result = check(block(tmp_path, stacked_rows()))
    assert passes(result), result.stdout + result.stderr


# A cut through the shared wall leaves one hole for both rows, so each ring holds the other's.
@pytest.mark.parametrize("gap, code", [(None, 0), ("0.005", 1), ("0.29", 1)])
def test_shared_wall_cut(tmp_path, gap, code):
    path = block(tmp_path, stacked_rows())
    if gap:
        damage("cut_ring.py", path, path, "--between", "LOW", "HIGH", "--gap", gap)
        assert holes(path, TAP) == 1
    result = check(path)
    assert result.returncode == code, result.stdout + result.stderr
    if code:
        assert "rules: cuarel_stack: ring LOW not closed: its hole also holds HIGH/d1 of ring HIGH" in result.stdout
        assert "rules: cuarel_stack: ring HIGH not closed: its hole also holds LOW/d1 of ring LOW" in result.stdout


def test_cut_outer_wall_fails(tmp_path):
    result = check(block(tmp_path, stacked_rows(split=0.005)))
    assert result.returncode == 1
    assert "rules: cuarel_stack: ring LOW not closed: LOW/d1 at (1.000, 0.250) lies in no hole of the tap" \
        in result.stdout


def test_listed_device_not_drawn_fails(tmp_path):
    rings = LIST + "device HIGH/d2 1.0 4.5\n"
    result = check(block(tmp_path, stacked_rows(), rings))
    assert result.returncode == 1
    assert "ring HIGH: its list names HIGH/d2 at (1.000, 4.500), where no diffusion is drawn" in result.stdout


def test_unlisted_device_fails(tmp_path):
    result = check(block(tmp_path, stacked_rows(), LIST.split("ring HIGH")[0]))
    assert result.returncode == 1
    assert "diffusion at (1.000, 5.540) is in no ring of the list" in result.stdout


def test_ring_of_the_wrong_kind_fails(tmp_path):
    result = check(block(tmp_path, stacked_rows(), LIST.replace("ring HIGH p", "ring HIGH n")))
    assert result.returncode == 1
    assert re.search(r"^rules: cuarel_stack: ring HIGH: n ring tap at .* is not under nsdm$", result.stdout, re.M)


def test_missing_ring_list_fails(tmp_path):
    result = check(block(tmp_path, stacked_rows(), None))
    assert result.returncode == 2
    assert "no ring list (cuarel_stack.rings) beside the GDS" in result.stderr


@pytest.mark.parametrize("rings, message", [
    ("", "names no ring"),
    ("device LOW/d1 1.0 0.25\n", "line 1: unreadable"),
    ("ring LOW q\n", "line 1: unreadable"),
    ("ring LOW p\ndevice LOW/d1 one 0.25\n", "line 2: not a point"),
    ("ring LOW p\nring LOW p\n", "line 2: LOW is named twice"),
])
def test_garbled_ring_list_fails(tmp_path, rings, message):
    result = check(block(tmp_path, stacked_rows(), rings))
    assert result.returncode == 2
    assert f"ring list cuarel_stack.rings {message}" in result.stderr, result.stderr


# DUMMIES

@pytest.mark.parametrize("end", ["first", "last"])
@pytest.mark.parametrize("turn", [False, True])
def test_removed_end_dummy_fails(tmp_path, end, turn):
    drawing = Drawing("pair_test")
    row(drawing, STRIPS, GATES)
    path = drawing.save(tmp_path / "intact.gds", turn)
    assert check(path).returncode == 0
    damage("remove_dummy.py", path, tmp_path / "removed.gds", "--end", end)
    result = check(tmp_path / "removed.gds")
    assert result.returncode == 1
    assert re.search(rf"^rules: pair_test: row at .*: {end} gate at .* is not a dummy \(gate G[AB], ",
                     result.stdout, re.M), result.stdout


@pytest.mark.parametrize("supply, tapped", [("TIE", ["TIE"]), ("vss", [])])
def test_dummy_gate_on_supply_passes(tmp_path, supply, tapped):
    drawing = Drawing("pair_test")
    row(drawing, ["P", "Q", "DA", "R", "T"], [supply, "GA", "GA", supply], tapped)
    result = check(drawing.save(tmp_path / "supply.gds"))
    assert result.returncode == 0, result.stdout


def test_end_gate_with_drain_on_other_net_fails(tmp_path):
    drawing = Drawing("pair_test")
    row(drawing, ["S", "DX", "DA", "S", "S"], ["S", "GA", "GA", "S"])
    result = check(drawing.save(tmp_path / "drain.gds"))
    assert result.returncode == 1
    assert "first gate at (0.500, 0.250) is not a dummy (gate S, " in result.stdout
    assert "last gate" not in result.stdout


def test_single_gate_row_fails(tmp_path):
    drawing = Drawing("pair_test")
    row(drawing, ["S", "S"], ["S"])
    result = check(drawing.save(tmp_path / "single.gds"))
    assert result.returncode == 1
    assert "has 1 gate(s), too few for 1 dummy gate(s) at each end" in result.stdout


# A pair named _d2 needs two dummies at each end; one is a miss, three pass.
STRIPS_D2 = ["S", "S", "S", "DA", "S", "DB", "S", "S", "S"]
GATES_D2 = ["S", "S", "GA", "GA", "GB", "GB", "S", "S"]


def test_two_dummies_pass(tmp_path):
    drawing = Drawing("pair_test_d2")
    row(drawing, STRIPS_D2, GATES_D2)
    assert passes(check(drawing.save(tmp_path / "d2.gds")))


@pytest.mark.parametrize("name, strips, gates, code", [
    ("pair_test_d2", STRIPS, GATES, 1),
    ("pair_test_d1", STRIPS_D2, GATES_D2, 0),
    ("pair_test_d3_rp", STRIPS_D2, GATES_D2, 1),
])
def test_declared_dummy_count(tmp_path, name, strips, gates, code):
    drawing = Drawing(name)
    row(drawing, strips, gates)
    if name.endswith("_rp"):
        ring(drawing, "p", -2.5, -6.0, 8.8, 1.0)
    result = check(drawing.save(tmp_path / "count.gds"))
    assert result.returncode == code, result.stdout
    if code:
        assert re.search(r"gate \d from the first end at .* is not a dummy", result.stdout), result.stdout
        assert re.search(r"gate \d from the last end at .* is not a dummy", result.stdout), result.stdout


@pytest.mark.parametrize("end", ["first", "last"])
def test_outer_dummy_of_two_removed_fails(tmp_path, end):
    drawing = Drawing("pair_test_d2")
    row(drawing, STRIPS_D2, GATES_D2)
    path = drawing.save(tmp_path / "intact.gds")
    damage("remove_dummy.py", path, tmp_path / "removed.gds", "--end", end, "--count", "1")
    result = check(tmp_path / "removed.gds")
    assert result.returncode == 1
    assert re.search(rf"gate 2 from the {end} end at .* is not a dummy \(gate G[AB], ", result.stdout), result.stdout
    assert len(result.stdout.splitlines()) == 2, result.stdout


# FILES THAT CANNOT BE CHECKED

def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: cannot read GDS" in result.stderr


@pytest.mark.parametrize("content", [b"", b"this is not a GDS file\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = check(path)
    assert result.returncode == 2
    assert "garbled.gds: cannot read GDS" in result.stderr


@pytest.mark.parametrize("names, message", [([], "0 top cells"), (["pair_a", "pair_b"], "2 top cells"),
                                            (["pair_a"], "holds no shapes")])
def test_top_cell_count_fails(tmp_path, names, message):
    layout = db.Layout()
    for name in names:
        layout.create_cell(name)
    path = tmp_path / "cells.gds"
    layout.write(str(path))
    result = check(path)
    assert result.returncode == 2
    assert "cells.gds: " in result.stderr and message in result.stderr


def test_unknown_cell_name_fails(tmp_path):
    drawing = Drawing("inv_x1")
    ring(drawing, "p", 0, 0, 2.0, 2.0)
    result = check(drawing.save(tmp_path / "inv_x1.gds"))
    assert result.returncode == 2
    assert "no ring list (inv_x1.rings) beside the GDS and no ring rule for this name" in result.stderr


def test_one_bad_file_fails_the_run(tmp_path):
    drawing = Drawing("ring_p_test")
    ring(drawing, "p", 0, 0, 2.0, 2.0)
    result = check(drawing.save(tmp_path / "good.gds"), tmp_path / "absent.gds")
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "rules: 1 cells, 0 misses, 1 files failed"


# BUILT CELLS

def built(pattern):
    files = sorted(BUILT.glob(pattern))
    assert files, f"build/gds is missing or has no {pattern}: run make views first"
    return files


def test_built_cells_pass():
    result = check(*built("*.gds"))
    assert result.returncode == 0, result.stdout + result.stderr


BLOCKS = ROOT / "build" / "blocks"


def built_block(tmp_path, name="cuarel_ota1"):
    for suffix in (".gds", ".rings"):
        assert (BLOCKS / f"{name}{suffix}").exists(), f"build/blocks has no {name}{suffix}: run make views first"
        shutil.copy(BLOCKS / f"{name}{suffix}", tmp_path)
    return tmp_path / f"{name}.gds"


def test_built_blocks_pass():
    blocks = sorted(BLOCKS.glob("cuarel_*.gds"))
    assert {path.stem for path in blocks} >= {"cuarel_ota1", "cuarel_ota2", "cuarel_ota4", "cuarel_limiter",
                                                "cuarel_bias", "cuarel_taco"}
    result = check(*blocks)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == f"rules: {len(blocks)} cells, 0 misses"


# The OTA's eight tail rows share the walls of their rings; the list holds them apart.
def test_built_ota_lists_its_rings():
    rings = (BLOCKS / "cuarel_ota1.rings").read_text()
    assert re.findall(r"^ring (\S+) ([pn])$", rings, re.M) == \
        [(f"TAIL{r}", "p") for r in range(1, 9)] + [("PAIR", "p"), ("LOAD", "n")]


@pytest.mark.parametrize("between", [("TAIL1", "TAIL2"), ("TAIL4", "TAIL5"), ("TAIL8", "TAIL7")])
def test_cut_inner_tail_wall_fails(tmp_path, between):
    path = built_block(tmp_path)
    damage("cut_ring.py", path, path, "--between", *between)
    result = check(path)
    assert result.returncode == 1
    for ring, other in (between, between[::-1]):
        assert f"rules: cuarel_ota1: ring {ring} not closed: its hole also holds {other}/d1 of ring {other}" \
            in result.stdout, result.stdout


@pytest.mark.parametrize("name, ring", [("cuarel_ota1", "TAIL3"), ("cuarel_ota1", "LOAD"),
                                        ("cuarel_limiter", "PAIR"), ("cuarel_taco", "OTA2/TAIL8")])
def test_cut_outer_built_wall_fails(tmp_path, name, ring):
    path = built_block(tmp_path, name)
    damage("cut_ring.py", path, path, "--ring", ring)
    result = check(path)
    assert result.returncode == 1
    assert re.search(rf"^rules: {name}: ring {ring} not closed: {ring}/d1 at .* lies in no hole of the tap$",
                     result.stdout, re.M), result.stdout


def test_built_list_naming_a_missing_device_fails(tmp_path):
    path = built_block(tmp_path)
    rings = path.with_suffix(".rings")
    rings.write_text(rings.read_text().replace("ring PAIR p\n", "ring PAIR p\ndevice PAIR/d9 -5.0 -5.0\n"))
    result = check(path)
    assert result.returncode == 1
    assert "ring PAIR: its list names PAIR/d9 at (-5.000, -5.000), where no diffusion is drawn" in result.stdout


def test_built_block_without_its_list_fails(tmp_path):
    path = built_block(tmp_path)
    path.with_suffix(".rings").unlink()
    result = check(path)
    assert result.returncode == 2
    assert "cell cuarel_ota1: no ring list (cuarel_ota1.rings) beside the GDS" in result.stderr


@pytest.mark.parametrize("pattern", ["*_rp.gds", "ring_p_*.gds", "mirror_n*.gds", "mirror_p_*.gds"])
@pytest.mark.parametrize("options", [[], ["--keep-metal"], ["--gap", "0.005"]])
def test_cut_built_ring_fails(tmp_path, pattern, options):
    path = Path(shutil.copy(built(pattern)[0], tmp_path))
    damage("cut_ring.py", path, path, *options)
    result = check(path)
    assert result.returncode == 1
    assert f"rules: {path.stem}: ring not closed" in result.stdout


@pytest.mark.parametrize("end", ["first", "last"])
def test_remove_built_dummy_fails(tmp_path, end):
    source = built("*_rp.gds")[0]
    damage("remove_dummy.py", source, tmp_path / source.name, "--end", end)
    result = check(tmp_path / source.name)
    assert result.returncode == 1
    assert f"{end} gate at" in result.stdout and "is not a dummy" in result.stdout


@pytest.mark.parametrize("end", ["first", "last"])
@pytest.mark.parametrize("pattern", ["pair_*_d2*.gds", "mirror_*_d2.gds"])
def test_remove_outer_built_dummy_fails(tmp_path, end, pattern):
    source = built(pattern)[0]
    damage("remove_dummy.py", source, tmp_path / source.name, "--end", end, "--count", "1")
    result = check(tmp_path / source.name)
    assert result.returncode == 1
    assert f"gate 2 from the {end} end at" in result.stdout and "is not a dummy" in result.stdout


# A mirror's name sets its ring kind from the device's polarity.
@pytest.mark.parametrize("pattern, kind", [("mirror_p_*.gds", "p"), ("mirror_nlvt_*.gds", "n"), ("mirror_n_*.gds", "n")])
def test_built_mirror_with_other_name_fails(tmp_path, pattern, kind):
    source = built(pattern)[0]
    layout = db.Layout()
    layout.read(str(source))
    renamed = ("mirror_n_" if kind == "p" else "mirror_p_") + "swapped_d1"
    layout.top_cell().name = renamed
    layout.write(str(tmp_path / f"{renamed}.gds"))
    result = check(tmp_path / f"{renamed}.gds")
    assert result.returncode == 1
    assert re.search(rf"^rules: {renamed}: {'p' if kind == 'p' else 'n'} ring tap at .* (is not under|lies)",
                     result.stdout, re.M), result.stdout
