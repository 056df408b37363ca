"""Post script of benches/headroom_cells.sp: the least vds - vdsat of every finger of each OTA
over the swing, from the device lists that ngspice's show printed at each point."""

import argparse
import re
import sys

from analysis import sizing

ENDS = ("lo", "hi")
SWEEPS = ("input", "output")
STEPS = ("-2", "-1", "0", "1", "2")
OTAS = {"xa1": 1, "xa2": 2, "xa4": 4}
# A dummy has its drain and source on one net; a working finger sits well above this.
DUMMY_VDS = 1e-3
# A finger whose gate sits on its drain (a mirror's diode, OTA4's INN side) cannot leave
# saturation, but once its pair steers all the current away its vds falls below the
# vdsat that the model gives in weak inversion.
DIODE_V = 1e-3

MARKER = re.compile(r"^headroom point (\w+) (\w+) (-?\d+)\s*$")


class InputError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number")


def diode(vds, vgs):
    """Whether a finger's gate sits on its drain. Extraction may list a finger's drain and
    source the other way round, and ngspice then prints vds below zero; the gate is then on
    the listed source."""
    if vds > 0:
        return abs(vgs - vds) < DIODE_V
    return abs(vgs) < DIODE_V


def parse(text, where="headroom"):
    """{(end, sweep, step): {device: (vds, vdsat, vgs)}} from a run's log."""
    points = {}
    current = None
    names = None
    rows = {}
    for index, line in enumerate(text.splitlines(), 1):
        here = f"{where}:{index}"
        match = MARKER.match(line)
        if match:
            current = match.groups()
            if current in points:
                raise InputError(f"{here}: point {' '.join(current)} printed twice")
            points[current] = {}
            names = None
            continue
        if current is None:
            continue
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
            rows = {}
        elif fields[0] in ("vds", "vdsat", "vgs") and names is not None:
            values = [number(value, here) for value in fields[1:]]
            if len(values) != len(names):
                raise InputError(f"{here}: {len(values)} values for {len(names)} devices")
            rows[fields[0]] = values
            if len(rows) == 3:
                for name, vds, vdsat, vgs in zip(names, rows["vds"], rows["vdsat"], rows["vgs"]):
                    points[current][name] = (vds, vdsat, vgs)
                names = None
    return points


def margins(points, where="headroom"):
    """Least vds - vdsat (V) of each OTA at each end, over every point and working finger."""
    least = {}
    for end in ENDS:
        for sweep in SWEEPS:
            for step in STEPS:
                key = (end, sweep, step)
                if key not in points:
                    raise InputError(f"{where}: point {' '.join(key)} missing")
                seen = set()
                for name, (vds, vdsat, vgs) in points[key].items():
                    parts = name.split(".")
                    if len(parts) < 3 or parts[0] != "m" or parts[1] not in OTAS:
                        continue
                    ota = OTAS[parts[1]]
                    seen.add(ota)
                    if abs(vds) < DUMMY_VDS or diode(vds, vgs):
                        continue
                    margin = abs(vds) - vdsat
                    if (ota, end) not in least or margin < least[(ota, end)]:
                        least[(ota, end)] = margin
                missing = set(OTAS.values()) - seen
                if missing:
                    raise InputError(f"{where}: no finger of OTA{min(missing)} at {' '.join(key)}")
    return least


def figures(least):
    result = {}
    for end in ENDS:
        for ota in sorted(set(OTAS.values())):
            result[f"margin_ota{ota}_mv_{end}"] = least[(ota, end)] * 1e3
        result[f"margin_mv_{end}"] = min(least[(ota, end)] for ota in OTAS.values()) * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.headroom",
                                     description="least vds - vdsat of each OTA from one run of benches/headroom_cells.sp")
    parser.add_argument("log", nargs="?", help="the run's log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        log = sizing.run_log(args.log)
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(f"cannot read {log}: {error}")
        result = figures(margins(parse(text, str(log)), str(log)))
    except (InputError, sizing.InputError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2
    sizing.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
