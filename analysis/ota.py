"""Post script of the OTA bench (benches/ota.sp): equation (4) on the measured figures and the
figures that the OTA rows of signoff/taco.toml judge."""

import argparse
import math
import sys
from pathlib import Path

from analysis import eq4, headroom, sizing

OTAS = (1, 2, 4)
PAIR_OTAS = (1, 2)


def summary(values, where="ota"):
    """Figures for the rows, as {name: value}, from one run's figures."""
    def get(name):
        return sizing.need(values, name, where)

    figures = {}
    dampings, phis, ratios = [], [], []
    for end in sizing.POINTS:
        params = sizing.eq4_inputs(values, end, where)
        try:
            result = eq4.solve(params)
        except eq4.InputError as error:
            raise sizing.InputError(f"{where} {end}: {error}")
        figures[f"f0_mhz_{end}"] = result["f0_mhz"]
        figures[f"b_over_w0_{end}"] = result["b_over_w0"]
        figures[f"phi_deg_{end}"] = result["phi_deg"]
        w0 = 2 * math.pi * result["f0_mhz"] * 1e6
        ratios.append(min(params["w1"], params["w2"]) / w0)
        dampings.append(result["b_over_w0"])
        phis.append(result["phi_deg"])

    figures["damping_least"] = min(dampings)
    figures["phi_greatest_deg"] = max(phis)
    figures["pole_ratio_least"] = min(ratios)
    figures["gm_top_least_us"] = min(get(f"ota{n}_gm_us_hi") for n in PAIR_OTAS)
    figures["gm_bottom_greatest_us"] = max(get(f"ota{n}_gm_us_lo") for n in PAIR_OTAS)
    gains = []
    for n in PAIR_OTAS:
        for end in sizing.POINTS:
            g = get(f"ota{n}_g_us_{end}")
            if not g > 0:
                raise sizing.InputError(f"{where}: ota{n}_g_us_{end} must be positive (got {g:g})")
            gains.append(get(f"ota{n}_gm_us_{end}") / g)
    figures["gain_least"] = min(gains)
    figures["vos_greatest_mv"] = max(abs(get(f"ota{n}_vos_mv_{end}"))
                                     for n in OTAS for end in sizing.POINTS)
    figures["idd_top_ua"] = sum(get(f"ota{n}_idd_ua_hi") for n in OTAS)
    return figures


# REPORT: schematic against extraction, from two `signoff sim` folders

OTA_FIGURES = (("gm_us", "gm (uS)", "{:.4g}"), ("g_us", "G (uS)", "{:.3g}"), ("w_mhz", "w/2pi (MHz)", "{:.0f}"),
               ("cin_ff", "Cin (fF)", "{:.1f}"), ("cout_ff", "Cout (fF)", "{:.1f}"),
               ("vos_mv", "Vos (mV)", "{:.1f}"), ("idd_ua", "Idd (uA)", "{:.3g}"))


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def report(schematic, extracted):
    """Markdown tables from {corner: figures} of benches/ota.sp on both views."""
    parts = ["## OTA figures, schematic / extraction\n"]
    head = ["Corner", "End", "OTA"] + [title for _, title, _ in OTA_FIGURES]
    rows = []
    for corner in sizing.CORNERS:
        for end in sizing.ENDS:
            for n in OTAS:
                row = [corner, f"ICTRL_{'min' if end == 'lo' else 'max'}", f"OTA{n}"]
                for key, _, form in OTA_FIGURES:
                    name = f"ota{n}_{key}_{end}"
                    row.append(form.format(sizing.need(schematic[corner], name, "schematic")) + " / "
                               + form.format(sizing.need(extracted[corner], name, "extraction")))
                rows.append(row)
    parts.append(table(head, rows))

    parts.append("## Equation (4), schematic / extraction\n")
    head = ["Corner", "Point", "f0 (MHz)", "b/W0", "phi (deg)", "w1/W0"]
    rows = []
    for corner in sizing.CORNERS:
        both = [summary(schematic[corner], f"schematic {corner}"), summary(extracted[corner], f"extraction {corner}")]
        for end in sizing.POINTS:
            ratios = []
            for values in (schematic[corner], extracted[corner]):
                params = sizing.eq4_inputs(values, end)
                f0 = eq4.solve(params)["f0_mhz"]
                ratios.append(params["w1"] / (2 * math.pi * f0 * 1e6))
            rows.append([corner, end,
                         " / ".join(f"{figures[f'f0_mhz_{end}']:.1f}" for figures in both),
                         " / ".join(f"{figures[f'b_over_w0_{end}']:.3f}" for figures in both),
                         " / ".join(f"{figures[f'phi_deg_{end}']:.2f}" for figures in both),
                         " / ".join(f"{ratio:.2f}" for ratio in ratios)])
    parts.append(table(head, rows))
    return "\n".join(parts)


def headroom_report(schematic, extracted):
    """Least vds - vdsat of each OTA, from {corner: log text} of benches/headroom_cells.sp."""
    views = []
    for logs, name in ((schematic, "schematic"), (extracted, "extraction")):
        try:
            views.append({corner: headroom.figures(headroom.margins(headroom.parse(logs[corner]), f"{name} {corner}"))
                          for corner in sizing.CORNERS})
        except headroom.InputError as error:
            raise sizing.InputError(str(error))
    head = ["Corner", "End", "OTA1 (mV)", "OTA2 (mV)", "OTA4 (mV)", "Least (mV)"]
    rows = []
    for corner in sizing.CORNERS:
        for end in sizing.ENDS:
            row = [corner, f"ICTRL_{'min' if end == 'lo' else 'max'}"]
            for name in ("margin_ota1_mv", "margin_ota2_mv", "margin_ota4_mv", "margin_mv"):
                row.append(" / ".join(f"{view[corner][f'{name}_{end}']:.1f}" for view in views))
            rows.append(row)
    return "## Headroom, schematic / extraction\n\n" + table(head, rows)


def read_logs(folder, bench):
    logs = {}
    for corner in sizing.CORNERS:
        path = Path(folder) / "spec" / bench / corner / "run.log"
        try:
            logs[corner] = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise sizing.InputError(f"cannot read {path}: {error}")
    return logs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.ota",
                                     description="equation (4) and the OTA rows from one run of benches/ota.sp")
    parser.add_argument("log", nargs="?", help="the run's log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--report", nargs=2, metavar=("SCHEMATIC", "EXTRACTED"),
                        help="signoff sim folders of benches/ota.sp on both views: print the report tables")
    args = parser.parse_args(argv)
    if args.report:
        try:
            print(report(*(sizing.load(folder, "ota") for folder in args.report)))
            print(headroom_report(*(read_logs(folder, "headroom") for folder in args.report)))
        except sizing.InputError as error:
            print(f"ota: {error}", file=sys.stderr)
            return 2
        return 0
    try:
        log = sizing.run_log(args.log)
        figures = summary(sizing.read_log(log), str(log))
    except sizing.InputError as error:
        print(f"ota: {error}", file=sys.stderr)
        return 2
    sizing.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
