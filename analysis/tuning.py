import argparse
import sys

from analysis import waves

OUTPUTS = ("v(outi)", "v(outq)")
COLUMNS = ("time", *OUTPUTS, "i(vdd)", "i(vic)")
LEAST_MVPP = 20.0
DRIFT = 0.02                    # between windows A and B, of B
LAG_DEG = 90.0
TAIL = 0.2                      # of the record, for the current of a dead point
DEAD = (("amp_mvpp", 0.0), ("amp_mvpp", 0.0), ("phase_err_deg", 180.0), ("point_f_mhz", 0.0))


def measure(data, cycles=waves.CYCLES):
    """Window B, frequency, amplitudes and phase error of a running point, or None; each window
    holds the given count of cycles."""
    time = data["time"]
    outputs = [data[name] for name in OUTPUTS]
    edges = [waves.rising(time, values, waves.middle(time, values, 0.5)) for values in outputs]
    if min(len(found) for found in edges) < 2 * cycles + 1:
        return None

    first, last = waves.windows(edges[0], cycles)
    amplitudes = []
    for values in outputs:
        before = waves.mvpp(time, values, first)
        final = waves.mvpp(time, values, last)
        if final < LEAST_MVPP or abs(before - final) > DRIFT * final:
            return None
        amplitudes.append(final)

    frequency = cycles / (last[1] - last[0])
    lag = waves.wrap(waves.phase(time, outputs[0], last, frequency)
                     - waves.phase(time, outputs[1], last, frequency))
    return {"window": last, "f_mhz": frequency / 1e6, "amplitudes": amplitudes,
            "phase_err_deg": abs(lag - LAG_DEG)}


def figures(points):
    """[(name, value)] in print order, from the points' columns, lowest current first."""
    lines = []
    results = []
    previous = 0.0
    for data in points:
        result = measure(data)
        # A point that does not rise above the last live one is counted dead too.
        if result is not None and result["f_mhz"] <= previous:
            result = None
        results.append(result)
        if result is None:
            lines += DEAD
            continue
        previous = result["f_mhz"]
        lines += [("amp_mvpp", amplitude) for amplitude in result["amplitudes"]]
        lines += [("phase_err_deg", result["phase_err_deg"]), ("point_f_mhz", result["f_mhz"])]

    # TOTALS
    top = points[-1]
    time = top["time"]
    if results[-1] is not None:
        window = results[-1]["window"]
    else:
        window = (time[-1] - TAIL * (time[-1] - time[0]), time[-1])
    supply = -top["i(vdd)"] + top["i(vic)"]
    lines += [("f_low_mhz", results[0]["f_mhz"] if results[0] else 0.0),
              ("f_high_mhz", results[-1]["f_mhz"] if results[-1] else 0.0),
              ("idd_top_ma", waves.mean(time, supply, window) * 1e3),
              ("dead_points", sum(result is None for result in results))]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.tuning",
                                     description="frequency, amplitude and quadrature of each point of "
                                                 "benches/tuning.sp")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = waves.folder(args.dir)
        log = folder / "run.log"
        count = waves.count(waves.read_text(log), "tuning_points", log)
        points = [waves.read(folder / f"tuning_{index}.dat", COLUMNS) for index in range(1, count + 1)]
        lines = figures(points)
    except waves.InputError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 2
    for name, value in lines:
        waves.show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
