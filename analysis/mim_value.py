"""MiM group value against the kit model, without the metal4-over-capm coupling that
Magic's extraction adds under every top plate.

usage: mim_value.py RUNS GDS_FOLDER TECH PENDING [--corners tt,ss,ff] [--limit 5]

RUNS holds one folder per corner with the run.log of benches/mim.sp; GDS_FOLDER holds
NAME.gds for every array of the bench; TECH is the kit's Magic tech file; PENDING is
signoff/pending, whose rows miss:mim_value:NAME list the arrays known to be over the limit.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rules.check import Failure, read_top  # noqa: E402

METAL4 = (71, 20)
CAPM = (89, 44)
LABELS = [(71, 5), (71, 16)]
OVERLAP = re.compile(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)\s*$")


# aF/um2 of metal4 over metal3 in the extraction style that signoff uses (the plain one, "()").
def overlap_coefficient(tech):
    try:
        lines = Path(tech).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read tech file {tech} ({error.strerror})")
    inside = False
    variants = []
    for line in lines:
        word = line.split()[:1]
        if word == ["extract"]:
            inside = True
        elif inside and word == ["end"]:
            break
        elif inside and word == ["variants"]:
            variants = line.split()[1].split(",")
        elif inside and ("()" in variants or variants == ["*"]):
            found = OVERLAP.match(line)
            if found:
                return float(found.group(1))
    raise Failure(f"{tech}: no metal4 to metal3 overlap capacitance for the plain extraction style")


def read_runs(folder, corners):
    runs = {}
    for corner in corners:
        path = Path(folder) / corner / "run.log"
        try:
            text = path.read_text()
        except OSError:
            raise Failure(f"cannot read {path}")
        blocks = re.split(r"^mim \d+: ", text, flags=re.M)[1:]
        if not blocks:
            raise Failure(f"{path}: no mim block")
        result = {}
        for block in blocks:
            head = re.match(r"(\S+), (\d+) units a group$", block.splitlines()[0])
            if not head:
                raise Failure(f"{path}: unreadable block head: {block.splitlines()[0]}")
            figures = {}
            for key in ("c_a_ff", "c_b_ff", "c_u_ff"):
                found = re.findall(rf"^{key} = (\S+)$", block, re.M)
                if len(found) != 1:
                    raise Failure(f"{path}: {head.group(1)} has {len(found)} lines of {key}")
                try:
                    figures[key] = float(found[0])
                except ValueError:
                    raise Failure(f"{path}: {head.group(1)}: {key} is not a number ({found[0]})")
                if not figures[key] > 0:
                    raise Failure(f"{path}: {head.group(1)}: {key} is not positive ({found[0]})")
            result[head.group(1)] = (int(head.group(2)), figures)
        runs[corner] = result
    names = [sorted(result) for result in runs.values()]
    if any(listed != names[0] for listed in names):
        raise Failure("the corners measured different arrays")
    return runs


# Area of capm under the metal4 that carries the label net, in um2.
def plate_area(gds, net):
    try:
        layout, top = read_top(gds)
    except Failure as error:
        raise Failure(f"{gds}: {error}")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL4))).merged()
    capm = db.Region(top.begin_shapes_rec(layout.layer(*CAPM)))
    points = []
    for layer in LABELS:
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text() and shape.text.string == net:
                points.append(db.Point(shape.text.x, shape.text.y))
    if not points:
        raise Failure(f"{gds}: no metal4 label {net}")
    marker = db.Region([db.Box(point, point).enlarged(1, 1) for point in points])
    wiring = metal.interacting(marker)
    if wiring.is_empty():
        raise Failure(f"{gds}: label {net} lies on no metal4")
    return (wiring & capm).area() * layout.dbu ** 2


def listed_misses(pending):
    try:
        text = Path(pending).read_text()
    except OSError:
        raise Failure(f"cannot read {pending}")
    return {line.split()[0].split(":", 2)[2] for line in text.splitlines()
            if line.startswith("miss:mim_value:")}


def main(argv):
    arguments = [a for a in argv if not a.startswith("--")]
    options = dict(a[2:].split("=", 1) for a in argv if a.startswith("--") and "=" in a)
    if len(arguments) != 4 or set(options) - {"corners", "limit"}:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    runs_folder, gds_folder, tech, pending = arguments
    corners = options.get("corners", "tt,ss,ff").split(",")
    try:
        limit = float(options.get("limit", "5"))
        coefficient = overlap_coefficient(tech) * 1e-3
        runs = read_runs(runs_folder, corners)
        misses = listed_misses(pending)
        areas = {}
        for name in runs[corners[0]]:
            for net in ("TA", "TB"):
                areas[name, net] = plate_area(Path(gds_folder) / f"{name}.gds", net)
    except Failure as error:
        print(f"mim_value: {error}", file=sys.stderr)
        return 2
    except ValueError:
        print("mim_value: --limit is not a number", file=sys.stderr)
        return 2

    worst = {}
    for corner in corners:
        for name, (count, figures) in runs[corner].items():
            for group, net in (("a", "TA"), ("b", "TB")):
                shielded = coefficient * areas[name, net]
                value = abs((figures[f"c_{group}_ff"] - shielded) / (count * figures["c_u_ff"]) - 1) * 100
                signoff = abs(figures[f"c_{group}_ff"] / (count * figures["c_u_ff"]) - 1) * 100
                print(f"{name} {corner} {net}: value_error_pct = {value:.4g} "
                      f"(signoff {signoff:.4g}, metal4 over capm {shielded:.4g} fF)")
                if value > worst.get(name, (-1,))[0]:
                    worst[name] = (value, corner, net)

    status = 0
    for name, (value, corner, net) in sorted(worst.items()):
        over = value > limit
        if over and name not in misses:
            print(f"mim_value: FAIL {name}: {value:.4g} % at {corner} on {net} (at most {limit:g})")
            status = 1
        elif over:
            print(f"mim_value: listed miss {name}: {value:.4g} % at {corner} on {net}")
        elif name in misses:
            print(f"mim_value: FAIL {name} is listed as a miss but holds {value:.4g} %: remove the row")
            status = 1
    for name in sorted(misses - set(worst)):
        print(f"mim_value: FAIL miss row for {name}, which the bench does not measure")
        status = 1
    name, (value, corner, net) = max(worst.items(), key=lambda item: item[1][0])
    print(f"mim_value: {len(worst)} arrays, worst {value:.4g} % ({name} at {corner} on {net}); "
          f"{'FAIL' if status else 'pass'}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
