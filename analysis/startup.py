import argparse
import sys

from analysis import waves

OUTPUTS = ("v(outi)", "v(outq)")
COLUMNS = ("time", *OUTPUTS)
DRIFT = 0.02                    # between the two final windows, of the last
AMPLITUDE_MVPP = (150.0, 400.0)
BAND = 0.10                     # of the final amplitude, for a settled cycle
FINAL = 0.75                    # the mid level is taken after this share of the record


class Failure(Exception):
    pass


def output(time, values, enable, where):
    """Final mVpp and settling time (us) of one output."""
    level = waves.middle(time, values, FINAL)
    edges = waves.rising(time, values, level)
    edges = edges[edges > enable]
    if len(edges) < waves.CROSSINGS:
        raise Failure(f"{where}: {len(edges)} rising crossings after the enable edge, "
                      f"{waves.CROSSINGS} needed")

    first, last = waves.windows(edges)
    before = waves.mvpp(time, values, first)
    final = waves.mvpp(time, values, last)
    if abs(before - final) > DRIFT * final:
        raise Failure(f"{where}: not settled, the last two windows of {waves.CYCLES} cycles "
                      f"swing {before:.1f} and {final:.1f} mVpp")
    low, high = AMPLITUDE_MVPP
    if not low <= final <= high:
        raise Failure(f"{where}: final amplitude {final:.1f} mVpp is outside {low:g} to {high:g} mVpp")

    # Without a cycle outside the band, the end of the first full cycle still counts.
    end = edges[1]
    for cycle in zip(edges[:-1], edges[1:]):
        if abs(waves.mvpp(time, values, cycle) - final) > BAND * final:
            end = cycle[1]
    return final, (end - enable) * 1e6


def figures(settings, enable):
    lines = []
    for path, data in settings:
        settle = 0.0
        for name in OUTPUTS:
            amplitude, time = output(data["time"], data[name], enable, f"{path} {name}")
            lines.append(("startup_amp_mvpp", amplitude))
            settle = max(settle, time)
        lines.append(("settle_us", settle))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.startup",
                                     description="settling time after the enable edge of benches/startup.sp")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = waves.folder(args.dir)
        log = folder / "run.log"
        text = waves.read_text(log)
        count = waves.count(text, "startup_points", log)
        enable = waves.marker(text, "startup_enable_ns", log) * 1e-9
        settings = []
        for index in range(1, count + 1):
            path = folder / f"startup_{index}.dat"
            settings.append((path, waves.read(path, COLUMNS)))
        lines = figures(settings, enable)
    except waves.InputError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    except Failure as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        waves.show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
