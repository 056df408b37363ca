import argparse
import math
import re
import sys

import numpy as np

from analysis import waves

OUTPUTS = ("v(outi)", "v(outq)")
COLUMNS = ("time", *OUTPUTS)
TARGET_MHZ = 80.0
TOLERANCE = 0.005               # of the target, for a trimmed run
DRIFT = 0.02                    # between the last two windows, of the last
LEAST_MVPP = 20.0
HARMONICS = 9                   # the fundamental and harmonics 2 to 9
WHOLE = 0.01                    # of a cycle, for a window's length
FAILED = 100.0                  # thd_pct of a run that is dead, drifting or off the target


class Failure(Exception):
    pass


# SPECTRUM
def phasors(time, values, window, frequency):
    """Complex amplitudes c of the fundamental and harmonics 2 to 9 over a window of whole
    cycles, with values = sum of Re(c[k-1] exp(j k w t)) and t the record's own time."""
    start, end = window
    cycles = (end - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE:
        raise waves.InputError(f"a window of {cycles:.3f} cycles at {frequency / 1e6:.4g} MHz "
                               "is not a whole number of cycles")
    count = whole * waves.SAMPLES
    grid = start + (end - start) * np.arange(count) / count
    sampled = np.interp(grid, time, values)
    orders = np.arange(1, HARMONICS + 1)
    turns = np.exp(-2j * np.pi * np.outer(orders, grid) * whole / (end - start))
    return 2 * turns @ sampled / count


def harmonics(time, values, window, frequency):
    """Amplitudes of the fundamental and harmonics 2 to 9 over a window of whole cycles."""
    return np.abs(phasors(time, values, window, frequency))


def thd_pct(amplitudes):
    return 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


# RUN
def output(time, values, where):
    """The last window of whole cycles between rising crossings, and its swing in mVpp."""
    edges = waves.rising(time, values, waves.middle(time, values, 0.5))
    if len(edges) < waves.CROSSINGS:
        raise Failure(f"{where}: {len(edges)} rising crossings, {waves.CROSSINGS} needed")
    first, last = waves.windows(edges)
    before = waves.mvpp(time, values, first)
    final = waves.mvpp(time, values, last)
    if final < LEAST_MVPP:
        raise Failure(f"{where}: {final:.1f} mVpp, no oscillation")
    if abs(before - final) > DRIFT * final:
        raise Failure(f"{where}: not steady, the last two windows of {waves.CYCLES} cycles "
                      f"swing {before:.1f} and {final:.1f} mVpp")
    return last, final


def figures(data, ictrl_ua, steps):
    """[(name, value)] of the trimmed run; a run the row cannot judge reads FAILED."""
    time = data["time"]
    lines = []
    frequency = 0.0
    try:
        measured = [output(time, data[name], name) for name in OUTPUTS]
        window = measured[0][0]
        frequency = waves.CYCLES / (window[1] - window[0])
        if abs(frequency / 1e6 / TARGET_MHZ - 1) > TOLERANCE:
            raise Failure(f"{frequency / 1e6:.3f} MHz is outside {TARGET_MHZ:g} MHz "
                          f"+-{TOLERANCE * 100:g} %, the search did not trim it")
        for name, (window, swing) in zip(OUTPUTS, measured):
            amplitudes = harmonics(time, data[name], window, frequency)
            lines += [("amp_mvpp", swing),
                      ("hd2_pct", 100 * amplitudes[1] / amplitudes[0]),
                      ("hd3_pct", 100 * amplitudes[2] / amplitudes[0]),
                      ("thd_pct", thd_pct(amplitudes))]
    except Failure as failure:
        print(f"thd: {failure}; thd_pct reads {FAILED:g}", file=sys.stderr)
        lines = [("thd_pct", FAILED)] * len(OUTPUTS)
    lines += [("thd_f_mhz", frequency / 1e6), ("thd_ictrl_ua", ictrl_ua), ("thd_search_steps", steps)]
    return lines


def last_run(text, where):
    """Count of runs and the last run's ICTRL in uA, from the deck's log."""
    runs = waves.count(text, "thd_runs", where)
    found = re.findall(rf"^thd_run {runs}: ICTRL (\S+) uA at ", text, re.M)
    if len(found) != 1:
        raise waves.InputError(f"{where}: {len(found)} lines for run {runs}, expected exactly one")
    try:
        ictrl_ua = float(found[0])
    except ValueError:
        raise waves.InputError(f"{where}: ICTRL '{found[0]}' of run {runs} is not a number")
    if not math.isfinite(ictrl_ua) or ictrl_ua <= 0:
        raise waves.InputError(f"{where}: ICTRL of run {runs} reads {ictrl_ua:g} uA")
    return runs, ictrl_ua


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.thd",
                                     description="THD of each output of benches/thd.sp at 80 MHz")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = waves.folder(args.dir)
        log = folder / "run.log"
        runs, ictrl_ua = last_run(waves.read_text(log), log)
        data = waves.read(folder / f"thd_{runs}.dat", COLUMNS)
        lines = figures(data, ictrl_ua, runs - 1)
    except waves.InputError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 2
    for name, value in lines:
        waves.show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
