import argparse
import math
import os
import re
import sys
from pathlib import Path

from analysis import eq4

CORNERS = ("tt", "ss", "ff")
ENDS = ("lo", "hi")
POINTS = ("lo", "p2", "p3", "p4", "hi")          # log-spaced in ICTRL, ends included
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*_(?:lo|p2|p3|p4|hi))\s*=\s*(\S+)\s*$", re.I)

# Aims of the sizing (cuarel: architecture, section 4.1) and the range of taco.limits.toml
F_LOW_MHZ = 40.0
F_HIGH_MHZ = 120.0
DAMPING_AIM = (0.05, 0.10)
PHI_TT_DEG = 3.0

# Equation (4) against the transient of the same schematic
F_TOLERANCE_PCT = 15.0
PHI_TOLERANCE_DEG = 0.5
LOSS_TOLERANCE_PCT = 15.0


class InputError(Exception):
    pass


def read_log(path):
    """The figures a bench printed, 'name_POINT = number' for POINT in POINTS."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"{path} is not text")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text_value = match[1].lower(), match[2]
        try:
            value = float(text_value)
        except ValueError:
            raise InputError(f"{path}: {name} = '{text_value}' is not a number")
        if not math.isfinite(value):
            raise InputError(f"{path}: {name} = '{text_value}' is not finite")
        if name in values:
            raise InputError(f"{path}: {name} printed twice")
        values[name] = value
    if not values:
        raise InputError(f"{path}: no figures")
    return values


def run_log(argument):
    """The log named on the command line, or else the run's own log in $SIGNOFF_DIR, where
    signoff starts a bench's post script."""
    if argument is not None:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("no log given and SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def load(folder, bench):
    return {corner: read_log(Path(folder) / "spec" / bench / corner / "run.log") for corner in CORNERS}


def need(values, name, where):
    if name not in values:
        raise InputError(f"{where}: {name} missing")
    return values[name]


def eq4_inputs(values, end, where="ota_ac"):
    """Equation (4) terms from the held network and OTA4 alone (benches/ota.sp)."""
    def get(name):
        return need(values, f"{name}_{end}", where)

    two_pi = 2 * math.pi
    gm4 = get("ota4_gm_us") * 1e-6
    g4 = get("ota4_g_us") * 1e-6
    w4 = get("ota4_w_mhz") * 1e6 * two_pi
    if not w4 > 0:
        raise InputError(f"{where}: ota4_w_mhz_{end} must be positive (got {w4 / two_pi / 1e6:g})")
    return {
        "gm1": get("net_gm1_us") * 1e-6,
        "gm2": get("net_gm2_us") * 1e-6,
        "gm4": gm4,
        "g1": get("net_loss1_us") * 1e-6 - gm4 - g4,
        "g2": get("net_g2_us") * 1e-6,
        "g4": g4,
        "c1": get("net_c1eff_ff") * 1e-15 + gm4 / w4,
        "c2": get("net_c2_ff") * 1e-15,
        "w1": get("net_w1_mhz") * 1e6 * two_pi,
        "w2": get("net_w2_mhz") * 1e6 * two_pi,
        "w4": w4,
    }


def predict(ota_ac, points=POINTS):
    rows = []
    for corner in CORNERS:
        for end in points:
            where = f"ota_ac {corner}"
            params = eq4_inputs(ota_ac[corner], end, where)
            try:
                result = eq4.solve(params)
            except eq4.InputError as error:
                raise InputError(f"{where} {end}: {error}")
            nb = eq4.coefficients(params)[1]
            rows.append({"corner": corner, "end": end, "params": params,
                         "cancel_us": nb / params["c2"] * 1e6, **result})
    return rows


def least(rows, key):
    return min(rows, key=lambda row: row[key])


def greatest(rows, key):
    return max(rows, key=lambda row: row[key])


def aims(rows):
    """Each aim as (text, met, where)."""
    low = [row for row in rows if row["end"] == "lo"]
    high = [row for row in rows if row["end"] == "hi"]
    typical = [row for row in rows if row["corner"] == "tt"]
    slowest, fastest = greatest(low, "f0_mhz"), least(high, "f0_mhz")
    damped, lively = least(rows, "b_over_w0"), greatest(rows, "b_over_w0")
    skewed = greatest(typical, "phi_deg")
    lowest, highest = DAMPING_AIM
    return [
        (f"f0 at ICTRL_min <= {F_LOW_MHZ:g} MHz: greatest {slowest['f0_mhz']:.1f} MHz",
         slowest["f0_mhz"] <= F_LOW_MHZ, slowest),
        (f"f0 at ICTRL_max >= {F_HIGH_MHZ:g} MHz: least {fastest['f0_mhz']:.1f} MHz",
         fastest["f0_mhz"] >= F_HIGH_MHZ, fastest),
        (f"b/W0 >= {lowest:g} at the worst point: least {damped['b_over_w0']:.3f}",
         damped["b_over_w0"] >= lowest, damped),
        (f"b/W0 <= {highest:g} at the worst point: least {damped['b_over_w0']:.3f} "
         f"(greatest {lively['b_over_w0']:.3f} at {lively['corner']} {lively['end']}, no aim)",
         damped["b_over_w0"] <= highest, damped),
        (f"phi <= {PHI_TT_DEG:g} deg at tt at every point: greatest {skewed['phi_deg']:.2f} deg",
         skewed["phi_deg"] <= PHI_TT_DEG, skewed),
    ]


def compare(rows, osc):
    """Equation (4) against the transient held at zero growth by the loss it found."""
    result = []
    for row in (row for row in rows if row["end"] in ENDS):
        corner, end = row["corner"], row["end"]
        where = f"osc {corner}"
        values = osc[corner]
        frequency = need(values, f"b0_f_mhz_{end}", where)
        phi = need(values, f"b0_phi_deg_{end}", where)
        loss = need(values, f"b0_loss_us_{end}", where)
        growth = need(values, f"grow_per_cycle_{end}", where)
        if frequency <= 0 or loss <= 0:
            raise InputError(f"{where} {end}: the transient did not oscillate at zero growth")
        f_error = (row["f0_mhz"] - frequency) / frequency * 100
        phi_error = row["phi_deg"] - phi
        loss_error = (row["cancel_us"] - loss) / loss * 100
        result.append({
            "corner": corner, "end": end,
            "f_eq4": row["f0_mhz"], "f_tran": frequency, "f_error_pct": f_error,
            "phi_eq4": row["phi_deg"], "phi_tran": phi, "phi_error_deg": phi_error,
            "loss_eq4": row["cancel_us"], "loss_tran": loss, "loss_error_pct": loss_error,
            "growth_eq4": row["growth_per_cycle"], "growth_tran": growth,
            "agrees": (abs(f_error) <= F_TOLERANCE_PCT and abs(phi_error) <= PHI_TOLERANCE_DEG
                       and abs(loss_error) <= LOSS_TOLERANCE_PCT),
        })
    return result


def gain(gm, g):
    return f"{gm / g:.1f}" if g > 0 else "inf"


def table(head, lines):
    text = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def report(rows, checks, ota_ac, headroom, large, halfw):
    parts = []
    parts.append("## OTA figures (benches/ota.sp)\n")
    head = ["corner", "end", "OTA", "gm uS", "G uS", "gain", "w/2pi MHz", "Cin fF", "Cout fF",
            "Vos mV", "Idd uA"]
    lines = []
    for corner in CORNERS:
        values = ota_ac[corner]
        for end in ENDS:
            for ota in ("ota1", "ota2", "ota4"):
                def get(name):
                    return need(values, f"{ota}_{name}_{end}", f"ota_ac {corner}")
                gm, g = get("gm_us"), get("g_us")
                lines.append([corner, end, ota.upper(), f"{gm:.1f}", f"{g:.2f}", gain(gm, g),
                              f"{get('w_mhz'):.0f}", f"{get('cin_ff'):.1f}", f"{get('cout_ff'):.1f}",
                              f"{get('vos_mv'):.1f}", f"{get('idd_ua'):.1f}"])
    parts.append(table(head, lines))

    parts.append("\n## Equation (4) on the network figures\n")
    head = ["corner", "end", "gm1 uS", "gm2 uS", "k", "w1/2pi MHz", "w2/2pi MHz", "A2",
            "C1 fF", "C2 fF", "f0 MHz", "b/W0", "phi deg"]
    lines = []
    for row in rows:
        p = row["params"]
        lines.append([row["corner"], row["end"], f"{p['gm1'] * 1e6:.0f}", f"{p['gm2'] * 1e6:.0f}",
                      f"{p['gm4'] / p['gm1']:.3f}", f"{p['w1'] / 2 / math.pi / 1e6:.0f}",
                      f"{p['w2'] / 2 / math.pi / 1e6:.0f}", gain(p["gm2"], p["g2"]),
                      f"{p['c1'] * 1e15:.0f}", f"{p['c2'] * 1e15:.0f}", f"{row['f0_mhz']:.1f}",
                      f"{row['b_over_w0']:.3f}", f"{row['phi_deg']:.2f}"])
    parts.append(table(head, lines))
    parts.append("")
    for text, met, row in aims(rows):
        parts.append(f"- {'met' if met else 'NOT MET'}: {text} ({row['corner']}, {row['end']})")

    parts.append("\n## Equation (4) against the transient (benches/osc_tran.sp)\n")
    head = ["corner", "end", "f0 eq4", "f0 tran", "error %", "phi eq4", "phi tran", "error deg",
            "loss eq4 uS", "loss tran uS", "error %", "growth eq4", "growth tran"]
    lines = []
    for check in checks:
        lines.append([check["corner"], check["end"], f"{check['f_eq4']:.2f}", f"{check['f_tran']:.2f}",
                      f"{check['f_error_pct']:.2f}", f"{check['phi_eq4']:.2f}", f"{check['phi_tran']:.2f}",
                      f"{check['phi_error_deg']:.2f}", f"{check['loss_eq4']:.1f}",
                      f"{check['loss_tran']:.1f}", f"{check['loss_error_pct']:.1f}",
                      f"{check['growth_eq4']:.3f}", f"{check['growth_tran']:.3f}"])
    parts.append(table(head, lines))

    parts.append("\n## Headroom at 400 mVpp (benches/ota_headroom.sp)\n")
    head = ["corner", "end", "least vds - vdsat mV", "pair margin mV", "tail margin mV",
            "output margin mV", "VSG_p full mV", "VGS_n full mV", "H1 old form mV", "H1 VCM mV",
            "H1 sweep mV"]
    lines = []
    for corner in CORNERS:
        values = headroom[corner]
        for end in ENDS:
            names = ("margin_mv", "pair_margin_mv", "tail_margin_mv", "out_margin_mv", "vsg_p_full_mv",
                     "vgs_n_full_mv", "h1_old_form_mv", "h1_vcm_mv", "h1_sweep_mv")
            lines.append([corner, end] + [f"{need(values, f'{name}_{end}', f'headroom {corner}'):.0f}"
                                          for name in names])
    parts.append(table(head, lines))

    parts.append("\n## OTA2 at large signal (benches/ota_large.sp)\n")
    head = ["corner", "end", "mVpp", "gm / small-signal gm", "HD2 %", "HD3 %"]
    lines = []
    for corner in CORNERS:
        values = large[corner]
        for end in ENDS:
            for level in (150, 200, 300, 400):
                def get(name):
                    return need(values, f"{name}_{end}", f"large {corner}")
                lines.append([corner, end, str(level), f"{get(f'df_{level}mvpp'):.3f}",
                              f"{get(f'hd2_pct_{level}mvpp'):.2f}", f"{get(f'hd3_pct_{level}mvpp'):.2f}"])
    parts.append(table(head, lines))

    parts.append("\n## OTA1 with its pair width halved\n")
    head = ["corner", "end", "f0 MHz", "nominal f0 MHz", "b/W0", "phi deg"]
    lines = []
    nominal = {(row["corner"], row["end"]): row for row in rows}
    for row in halfw:
        lines.append([row["corner"], row["end"], f"{row['f0_mhz']:.1f}",
                      f"{nominal[(row['corner'], row['end'])]['f0_mhz']:.1f}",
                      f"{row['b_over_w0']:.3f}", f"{row['phi_deg']:.2f}"])
    parts.append(table(head, lines))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.sizing",
                                     description="equation (4) on the sizing study's runs")
    parser.add_argument("study", help="folder holding nominal/ and halfw/ from `make study`")
    args = parser.parse_args(argv)
    study = Path(args.study)
    try:
        ota_ac = load(study / "nominal", "ota_ac")
        rows = predict(ota_ac)
        checks = compare(rows, load(study / "nominal", "osc"))
        text = report(rows, checks, ota_ac, load(study / "nominal", "headroom"),
                      load(study / "nominal", "large"), predict(load(study / "halfw", "ota_ac")))
    except InputError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(text)

    failed = [text for text, met, row in aims(rows) if not met]
    failed += [f"equation (4) and the transient disagree at {check['corner']} {check['end']}"
               for check in checks if not check["agrees"]]
    print()
    for text in failed:
        print(f"sizing: FAIL {text}")
    print(f"sizing: {len(checks)} points compared, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
