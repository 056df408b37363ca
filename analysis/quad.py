import argparse
import sys

from analysis import tuning, waves

CYCLES = 5                      # in each of the two measuring windows
COLUMNS = ("time", *tuning.OUTPUTS)
DEAD_DEG = 180.0                # a setting that does not sustain its oscillation (case Q1)


def figures(settings):
    """[(name, value)]: the phase error of each setting, lowest current first."""
    errors = []
    for data in settings:
        result = tuning.measure(data, CYCLES)
        errors.append(DEAD_DEG if result is None else result["phase_err_deg"])
    return [("phase_err_deg", error) for error in errors]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.quad",
                                     description="phase error at both ends of the range, benches/quad.sp")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = waves.folder(args.dir)
        log = folder / "run.log"
        count = waves.count(waves.read_text(log), "quad_points", log)
        settings = [waves.read(folder / f"quad_{index}.dat", COLUMNS) for index in range(1, count + 1)]
        lines = figures(settings)
    except waves.InputError as error:
        print(f"quad: {error}", file=sys.stderr)
        return 2
    for name, value in lines:
        waves.show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
