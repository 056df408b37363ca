import argparse
import math
import sys

import numpy as np

# Symbols follow CMOS OTA-C High-Frequency Sinusoidal Oscillators, Section IV, equation (4),
# for the quadrature oscillator with gm3 removed. SI units throughout.
NAMES = ("gm1", "gm2", "gm4", "g1", "g2", "g4", "c1", "c2", "w1", "w2", "w4")

# Section IV, first prototype, at 24.3 MHz measured; equation (5) gives 26 MHz.
PAPER_EXAMPLE = {
    "gm1": 0.64e-3,
    "gm2": 0.64e-3,
    "gm4": 0.93e-3,
    "g1": 1 / 101e3,
    "g2": 1 / 101e3,
    "g4": 1 / 48.5e3,
    "c1": 5e-12,
    "c2": 5e-12,
    "w1": 2 * math.pi * 75e6,
    "w2": 2 * math.pi * 75e6,
    "w4": 2 * math.pi * 75e6,
}
PAPER_MHZ = 26.0


class InputError(Exception):
    pass


def check(params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise InputError("missing " + ", ".join(missing))
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise InputError("unknown " + ", ".join(unknown))
    for name in NAMES:
        value = params[name]
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise InputError(f"{name} is not a number")
        if name.startswith("w"):
            if not value > 0:
                raise InputError(f"{name} must be positive or inf (got {value})")
        elif name in ("c1", "c2", "gm1", "gm2"):
            if not (value > 0 and math.isfinite(value)):
                raise InputError(f"{name} must be positive and finite (got {value})")
        elif not (value >= 0 and math.isfinite(value)):
            raise InputError(f"{name} must be zero or positive (got {value})")
    return params


def coefficients(p):
    """D s^2 - Nb s + N0 = 0, from the node equations of v1 and v2."""
    c1_eff = p["c1"] - p["gm4"] / p["w4"]
    loss1 = p["g1"] + p["g4"] + p["gm4"]
    product = p["gm1"] * p["gm2"]
    d = p["c2"] * c1_eff + product / (p["w1"] * p["w2"])
    n0 = product + p["g2"] * loss1
    nb = product * (1 / p["w1"] + 1 / p["w2"]) - c1_eff * p["g2"] - loss1 * p["c2"]
    return d, nb, n0


def transfer21(p, s):
    """v2 / v1 from the node equation of C2."""
    return p["gm2"] * (1 - s / p["w2"]) / (s * p["c2"] + p["g2"])


def lag_deg(p, s):
    """How far v2 lags v1 beyond 90 degrees, at complex frequency s."""
    return -math.degrees(np.angle(transfer21(p, s) / -1j))


def solve(params):
    p = check(dict(params))
    d, nb, n0 = coefficients(p)
    if not (d > 0 and n0 > 0):
        raise InputError(f"no oscillatory pair of roots (D = {d:.4g}, N0 = {n0:.4g})")
    w0 = math.sqrt(n0 / d)
    b = nb / d
    roots = np.roots([d, -nb, n0])
    upper = roots[np.argmax(roots.imag)]
    if upper.imag <= 0:
        raise InputError(f"real roots: the damping b = {b:.4g} exceeds 2 W0")
    ideal = math.sqrt(p["gm1"] * p["gm2"] / (p["c1"] * p["c2"]))
    return {
        "f0_mhz": w0 / (2 * math.pi) / 1e6,
        "f_ideal_mhz": ideal / (2 * math.pi) / 1e6,
        "b_per_s": b,
        "b_over_w0": b / w0,
        # limited steady state: the roots sit on the axis at W0
        "phi_deg": lag_deg(p, 1j * w0),
        # small-signal growth from a kick: the roots sit at b/2 +- jWd
        "phi_growing_deg": lag_deg(p, complex(upper)),
        "growth_per_cycle": math.exp(2 * math.pi * upper.real / upper.imag),
        "f_growing_mhz": upper.imag / (2 * math.pi) / 1e6,
    }


def within(value, target, tolerance_pct):
    return abs(value - target) <= abs(target) * tolerance_pct / 100


def parse_value(name, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{name}: '{text}' is not a number")
    if math.isnan(value):
        raise InputError(f"{name}: '{text}' is not a number")
    return value


def read_values(path):
    """Reads 'name = number' lines, as the benches print them."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"{path} is not text")
    params = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip().lower()
        if not equals or not name:
            raise InputError(f"{path}:{number}: '{line}' is not 'name = number'")
        if name in params:
            raise InputError(f"{path}:{number}: {name} given twice")
        params[name] = parse_value(name, value.strip())
    return params


def report(result):
    return "\n".join(f"{name} = {value:.6g}" for name, value in result.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.eq4",
                                     description="equation (4), the damping b and the quadrature error phi")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--paper-example", action="store_true",
                        help="the first prototype of Section IV at 24.3 MHz")
    source.add_argument("--values", metavar="FILE",
                        help="'name = number' lines for " + " ".join(NAMES) + " (SI; w in rad/s, inf allowed)")
    parser.add_argument("--expect-mhz", type=float, help="fail unless f0 lies within the tolerance of this")
    parser.add_argument("--tolerance-pct", type=float, default=10.0)
    args = parser.parse_args(argv)

    try:
        if args.expect_mhz is not None and not args.expect_mhz > 0:
            raise InputError(f"--expect-mhz must be positive (got {args.expect_mhz:g})")
        if not args.tolerance_pct >= 0:
            raise InputError(f"--tolerance-pct must be zero or positive (got {args.tolerance_pct:g})")
        params = dict(PAPER_EXAMPLE) if args.paper_example else read_values(args.values)
        result = solve(params)
    except InputError as error:
        print(f"eq4: {error}", file=sys.stderr)
        return 2
    print(report(result))

    expected = args.expect_mhz
    if expected is None and args.paper_example:
        expected = PAPER_MHZ
    if expected is not None:
        error_pct = (result["f0_mhz"] - expected) / expected * 100
        verdict = "within" if within(result["f0_mhz"], expected, args.tolerance_pct) else "outside"
        print(f"f0_error_pct = {error_pct:.3g}")
        print(f"eq4: f0 {result['f0_mhz']:.4g} MHz is {verdict} {args.tolerance_pct:g}% of {expected:g} MHz")
        if verdict == "outside":
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
