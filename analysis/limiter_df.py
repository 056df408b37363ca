import argparse
import math
import re
import sys

import numpy as np

from analysis import waves

COLUMNS = ("time", "v(in)", "i(vin)")
KINDS = ("slow", "own", "margin")
PROBE_MV = 100.0                # the row's peak
FLOOR_US = 1.0                  # least G at 1 MHz that a speed ratio divides by
STEADY = 0.01                   # of |Y|, between the last two cycles
STEADY_FLOOR_US = 0.1
RATIO_STEADY = 0.01             # of G at 1 MHz, for the G of a speed ratio's tones
DRIVE = 0.01                    # of the logged peak, for the measured drive
WHOLE = 0.01                    # of a cycle, for the record's end

END_LINE = re.compile(r"^df_end (\S+): ICTRL (\S+) uA, level (\S+) V, VCM (\S+) V\s*$", re.M)
TONE_LINE = re.compile(r"^df_tone (\S+): end (\S+), (\w+), (\S+) MHz, (\S+) mV, (\S+) cycles\s*$", re.M)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise waves.InputError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise waves.InputError(f"{where}: '{text}' is not a finite number")
    return value


def whole(text, where):
    value = number(text, where)
    if value < 1 or value != int(value):
        raise waves.InputError(f"{where}: {value:g} is not a positive whole number")
    return int(value)


# LOG
def ends(text, where):
    """[{ictrl_ua, level_v, vcm_v}] in the deck's order, ICTRL_min first."""
    found = END_LINE.findall(text)
    if len(found) != len(re.findall(r"^df_end ", text, re.M)):
        raise waves.InputError(f"{where}: a line 'df_end' is garbled")
    result = []
    for index, (name, ictrl, level, vcm) in enumerate(found, 1):
        if whole(name, where) != index:
            raise waves.InputError(f"{where}: end {name} where end {index} was due")
        result.append({"ictrl_ua": number(ictrl, where), "level_v": number(level, where),
                       "vcm_v": number(vcm, where)})
    if not result:
        raise waves.InputError(f"{where}: no line 'df_end'")
    return result


def tones(text, where, count_ends):
    """[{end, kind, f_mhz, a_mv, cycles}] of tones 1 to df_tones, in the deck's order."""
    count = waves.count(text, "df_tones", where)
    found = TONE_LINE.findall(text)
    if len(found) != len(re.findall(r"^df_tone ", text, re.M)):
        raise waves.InputError(f"{where}: a line 'df_tone' is garbled")
    if len(found) != count:
        raise waves.InputError(f"{where}: {len(found)} tones logged, df_tones = {count}")
    result = []
    for index, (name, end, kind, f_mhz, a_mv, cycles) in enumerate(found, 1):
        if whole(name, where) != index:
            raise waves.InputError(f"{where}: tone {name} where tone {index} was due")
        tone = {"end": whole(end, where), "kind": kind, "f_mhz": number(f_mhz, where),
                "a_mv": number(a_mv, where), "cycles": whole(cycles, where)}
        if tone["end"] > count_ends or kind not in KINDS or tone["f_mhz"] <= 0 or tone["a_mv"] <= 0:
            raise waves.InputError(f"{where}: tone {index} reads end {end}, {kind}, {f_mhz} MHz, {a_mv} mV")
        if tone["cycles"] < 2:
            raise waves.InputError(f"{where}: tone {index} runs {cycles} cycle, two are compared")
        result.append(tone)
    return result


# HARMONICS
def coefficients(time, values, window, frequency, orders):
    """Complex amplitudes of the given orders over a window of whole cycles, order 0 the mean,
    trapezoidal on the simulator's own steps."""
    start, end = window
    inside = time[(time > start) & (time < end)]
    points = np.concatenate(([start], inside, [end]))
    sampled = np.interp(points, time, values)
    result = []
    for order in orders:
        product = sampled * np.exp(-2j * np.pi * order * frequency * points)
        integral = np.sum((product[1:] + product[:-1]) / 2 * np.diff(points)) / (end - start)
        result.append(integral if order == 0 else 2 * integral)
    return result


def measure(data, tone, where):
    """G, B, DC and second-harmonic current over the last cycle, and whether the cycle before
    agrees with it."""
    time = data["time"]
    frequency = tone["f_mhz"] * 1e6
    cycles = tone["cycles"]
    span = time[-1] - time[0]
    if abs(time[0]) > WHOLE / frequency or abs(span * frequency - cycles) > WHOLE:
        raise waves.InputError(f"{where}: the record runs {span * frequency:.3f} cycles of "
                               f"{tone['f_mhz']:g} MHz from {time[0]:g} s, {cycles} were logged")
    # The logged frequency carries six digits; the record's own end holds it exactly.
    frequency = cycles / time[-1]
    period = 1 / frequency
    last = (time[-1] - period, time[-1])
    before = (time[-1] - 2 * period, time[-1] - period)
    current = -data["i(vin)"]

    admittances = []
    for window in (before, last):
        drive = coefficients(time, data["v(in)"], window, frequency, (1,))[0]
        if abs(abs(drive) * 1e3 / tone["a_mv"] - 1) > DRIVE:
            raise waves.InputError(f"{where}: the drive's peak reads {abs(drive) * 1e3:.3f} mV, "
                                   f"{tone['a_mv']:g} mV were logged")
        admittances.append(coefficients(time, current, window, frequency, (1,))[0] / drive)
    mean, second = coefficients(time, current, last, frequency, (0, 2))
    change = abs(admittances[1] - admittances[0])
    return {"g_us": admittances[1].real * 1e6, "b_us": admittances[1].imag * 1e6,
            "idc_ua": mean.real * 1e6, "ih2_ua": abs(second) * 1e6,
            "steady": change * 1e6 <= STEADY * abs(admittances[1]) * 1e6 + STEADY_FLOOR_US,
            "change_g_us": abs(admittances[1].real - admittances[0].real) * 1e6}


# FIGURES
def probe(tones_measured, end, kind, where):
    found = [(tone, result) for tone, result in tones_measured
             if tone["end"] == end and tone["kind"] == kind and abs(tone["a_mv"] - PROBE_MV) < 0.5]
    if len(found) != 1:
        raise waves.InputError(f"{where}: {len(found)} tones of end {end}, {kind}, at "
                               f"{PROBE_MV:g} mV, expected exactly one")
    return found[0]


def ratio(top, slow, name):
    """G at the top frequency over G at 1 MHz; 0, a failing figure, where it cannot be judged."""
    if slow[1]["g_us"] < FLOOR_US:
        print(f"limiter_df: {name}: G at 1 MHz and {PROBE_MV:g} mV is {slow[1]['g_us']:.4g} uS, "
              f"below the {FLOOR_US:g} uS floor; {name} reads 0", file=sys.stderr)
        return 0.0
    # The ratio's own tones need G steady to a share of the ratio, not their whole admittance,
    # which at the top frequency is mostly the capacitance of IN.
    for tone, result in (top, slow):
        if result["change_g_us"] > RATIO_STEADY * slow[1]["g_us"]:
            print(f"limiter_df: {name}: G of the tone at {tone['f_mhz']:g} MHz and {tone['a_mv']:g} mV "
                  f"moved by {result['change_g_us']:.3g} uS between its last two cycles, more than "
                  f"{RATIO_STEADY * 100:g} % of G at 1 MHz; {name} reads 0", file=sys.stderr)
            return 0.0
    return top[1]["g_us"] / slow[1]["g_us"]


def figures(end_list, measured, where):
    """[(name, value)] in print order: each end's VCM and offset, then each tone's G, B, DC and
    second-harmonic current in the deck's order, then each end's speed ratio, ICTRL_min first,
    the margin's ratio where there is a margin tone, and the count of unsteady tones."""
    lines = []
    for end in end_list:
        lines += [("df_vcm_v", end["vcm_v"]), ("df_offset_mv", (end["level_v"] - end["vcm_v"]) * 1e3)]
    for tone, result in measured:
        lines += [("df_f_mhz", tone["f_mhz"]), ("df_a_mv", tone["a_mv"]), ("df_g_us", result["g_us"]),
                  ("df_b_us", result["b_us"]), ("df_idc_ua", result["idc_ua"]), ("df_ih2_ua", result["ih2_ua"])]
    for index in range(1, len(end_list) + 1):
        slow = probe(measured, index, "slow", where)
        lines.append(("speed_ratio", ratio(probe(measured, index, "own", where), slow, "speed_ratio")))
    for index in range(1, len(end_list) + 1):
        if any(tone["end"] == index and tone["kind"] == "margin" for tone, _ in measured):
            slow = probe(measured, index, "slow", where)
            margin = probe(measured, index, "margin", where)
            lines.append(("speed_ratio_ff_margin", ratio(margin, slow, "speed_ratio_ff_margin")))
    unsteady = [index for index, (_, result) in enumerate(measured, 1) if not result["steady"]]
    if unsteady:
        print(f"limiter_df: tones {', '.join(map(str, unsteady))} did not settle", file=sys.stderr)
    lines.append(("df_unsteady", len(unsteady)))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.limiter_df",
        description="describing function of cuarel_limiter from benches/limiter_df.sp: for each end "
                    "df_vcm_v and df_offset_mv; for each tone df_f_mhz, df_a_mv, df_g_us, df_b_us, "
                    "df_idc_ua, df_ih2_ua; then speed_ratio for each end, ICTRL_min first, "
                    "speed_ratio_ff_margin where present, and df_unsteady")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = waves.folder(args.dir)
        log = folder / "run.log"
        text = waves.read_text(log)
        end_list = ends(text, log)
        tone_list = tones(text, log, len(end_list))
        measured = []
        for index, tone in enumerate(tone_list, 1):
            path = folder / f"df_{index}.dat"
            measured.append((tone, measure(waves.read(path, COLUMNS), tone, path)))
        lines = figures(end_list, measured, log)
    except waves.InputError as error:
        print(f"limiter_df: {error}", file=sys.stderr)
        return 2
    for name, value in lines:
        waves.show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
