"""Holds the simulation view against the full RC extraction at one point of a bench.

Each argument is a run folder of `signoff sim` whose post script wrote its figures to
post.log, or whose command bench wrote them to command.log, as "name = value" lines. The two runs must print the same figures in the same order,
and each pair must agree within the tolerance of its kind (architecture 6.1: frequency to
0.1 %, phase to 0.05 degree, amplitude to 0.5 %, current to 1 %, and THD).
"""
import argparse
import re
import sys
from pathlib import Path

# name: (kind, tolerance); "rel" is a share of the full extraction's figure, "abs" in its unit
TOLERANCES = {
    "point_f_mhz": ("rel", 1e-3),
    "f_low_mhz": ("rel", 1e-3),
    "f_high_mhz": ("rel", 1e-3),
    "amp_mvpp": ("rel", 5e-3),
    "startup_amp_mvpp": ("rel", 5e-3),
    "phase_err_deg": ("abs", 0.05),
    "idd_top_ma": ("rel", 1e-2),
    "dead_points": ("abs", 0.0),
    # One cycle at the bottom of the range at ss (f_expect_lo, 20 MHz, benches/taco_range.sp):
    # the settling time steps by whole cycles, as the last cycle outside the band moves.
    "settle_us": ("abs", 0.05),
    # THD at 80 MHz (benches/thd.sp): HD2 follows the amplitude and HD3 its square, so the
    # amplitude's 0.5 % allows about 1 % of HD3; 2 % of each harmonic figure leaves room for
    # that and no more.
    "hd2_pct": ("rel", 2e-2),
    "hd3_pct": ("rel", 2e-2),
    "thd_pct": ("rel", 2e-2),
    "thd_f_mhz": ("rel", 1e-3),
    "thd_ictrl_ua": ("rel", 1e-3),
    "thd_search_steps": ("abs", 0.0),
}
LINE = re.compile(r"^(\w+) = (\S+)$")


class Garbled(Exception):
    pass


def figures(folder):
    """[(name, value)] in print order from a run folder's post.log or command.log."""
    logs = [Path(folder) / name for name in ("post.log", "command.log") if (Path(folder) / name).is_file()]
    if len(logs) != 1:
        raise Garbled(f"{folder}: {len(logs)} of post.log and command.log, expected exactly one")
    path = logs[0]
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise Garbled(f"{path}:{number}: not a figure line: {line}")
        name, text = match.groups()
        if name not in TOLERANCES:
            raise Garbled(f"{path}:{number}: no tolerance for the figure {name}")
        try:
            value = float(text)
        except ValueError:
            raise Garbled(f"{path}:{number}: not a number: {line}")
        found.append((name, value))
    if not found:
        raise Garbled(f"{path}: no figures")
    return found


def misses(view, full):
    """One line for each figure of the view outside its tolerance of the full extraction."""
    if [name for name, _ in view] != [name for name, _ in full]:
        raise Garbled("the two runs print different figures: "
                      f"{[name for name, _ in view]} against {[name for name, _ in full]}")
    lines = []
    for index, ((name, ours), (_, theirs)) in enumerate(zip(view, full)):
        kind, tolerance = TOLERANCES[name]
        off = abs(ours - theirs)
        allowed = tolerance * abs(theirs) if kind == "rel" else tolerance
        if off > allowed:
            lines.append(f"{name} (figure {index + 1}): view {ours:g}, full {theirs:g}, "
                         f"off by {off:.4g} against {allowed:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.viewcheck", description=__doc__.splitlines()[0])
    parser.add_argument("view", help="run folder on the simulation view")
    parser.add_argument("full", help="run folder of the same point on the full extraction")
    args = parser.parse_args(argv)
    try:
        view, full = figures(args.view), figures(args.full)
        found = misses(view, full)
    except Garbled as error:
        print(f"viewcheck: {error}", file=sys.stderr)
        return 2
    for (name, ours), (_, theirs) in zip(view, full):
        print(f"{name}: view {ours:g}, full {theirs:g}")
    for line in found:
        print(f"viewcheck: {line}", file=sys.stderr)
    print(f"viewcheck: {len(view) - len(found)} of {len(view)} figures within tolerance")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
