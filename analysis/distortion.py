import argparse
import sys

import numpy as np

from analysis import thd, waves

COLUMNS = ("time", "v(outi)", "v(outq)", "i(vota1)", "i(vota4)", "i(vlimiter)", "i(vpark1)",
           "i(vota2)", "i(vpark2)")
# Element, its ammeter, the node voltage that drives its input
NODES = {
    "OUTI": (("OTA1", "i(vota1)", "v(outq)"), ("OTA4", "i(vota4)", "v(outi)"),
             ("limiter", "i(vlimiter)", None), ("park switches", "i(vpark1)", None)),
    "OUTQ": (("OTA2", "i(vota2)", "v(outi)"), ("park switches", "i(vpark2)", None)),
}
VOLTAGE = {"OUTI": "v(outi)", "OUTQ": "v(outq)"}
ORDERS = (2, 3)


def window(time, values):
    """OUTI's last window of 10 whole cycles and its frequency."""
    edges = waves.rising(time, values, waves.middle(time, values, 0.5))
    if len(edges) < waves.CROSSINGS:
        raise waves.InputError(f"{len(edges)} rising crossings of v(outi), {waves.CROSSINGS} needed")
    last = waves.windows(edges)[1]
    return last, waves.CYCLES / (last[1] - last[0])


def sines(data):
    """ngspice sources of OUTI and OUTQ: each node's DC level and fundamental over OUTI's last
    window, on the record's own time."""
    time = data["time"]
    span, frequency = window(time, data["v(outi)"])
    lines = []
    for node, name in (("outi", "v(outi)"), ("outq", "v(outq)")):
        fundamental = thd.phasors(time, data[name], span, frequency)[0]
        level = waves.mean(time, data[name], span)
        # Re(c exp(jwt)) = |c| sin(wt + arg c + 90 degrees)
        phase = np.degrees(np.angle(fundamental)) + 90
        lines.append(f"V{node} {node} 0 sin({level:.9g} {abs(fundamental):.9g} {frequency:.9g} 0 0 {phase:.9g})")
    return "\n".join(lines)


def decompose(data):
    """{node: rows} of each element's share of the node's HD2 and HD3, in % of the
    fundamental. Each node's total current flows into its capacitance, so a current harmonic
    of order k gives a voltage harmonic k times smaller against the fundamental. An element
    driven by the other node splits into what its fundamental gain passes on of that node's
    harmonics ('passed on') and the rest ('own')."""
    time = data["time"]
    span, frequency = window(time, data["v(outi)"])
    phasor = {name: thd.phasors(time, data[name], span, frequency) for name in COLUMNS[1:]}

    result = {"f_mhz": frequency / 1e6}
    for node, elements in NODES.items():
        # currents into the node: the ammeters read from the node into each element
        currents = {name: -phasor[ammeter] for name, ammeter, drive in elements}
        total = sum(currents.values())
        voltage = phasor[VOLTAGE[node]]
        rows = []
        for name, ammeter, drive in elements:
            current = currents[name]
            parts = [(name, current)]
            if drive is not None:
                gain = current[0] / phasor[drive][0]
                passed = gain * phasor[drive]
                parts = [(f"{name} passed on", passed), (f"{name} own", current - passed)]
            for label, part in parts:
                shares = [100 * part[order - 1] / (order * abs(total[0])) for order in ORDERS]
                rows.append((label, abs(part[0]) * 1e6, shares))
        predicted = [100 * total[order - 1] / (order * abs(total[0])) for order in ORDERS]
        measured = [100 * voltage[order - 1] / abs(voltage[0]) for order in ORDERS]
        result[node] = {"rows": rows, "predicted": predicted, "measured": measured,
                        "mvpp": 2e3 * abs(voltage[0])}
    ota2 = -phasor["i(vota2)"]
    result["ota2_current_pct"] = [100 * abs(ota2[order - 1]) / abs(ota2[0]) for order in ORDERS]
    return result


def along(share, total):
    """The share's part along the total's direction, so that the parts add up to the total."""
    return (share * np.conj(total)).real / abs(total) if abs(total) else 0.0


def report(result):
    lines = [f"Fundamental {result['f_mhz']:.3f} MHz. Shares of each node's harmonics in % of its "
             "fundamental: magnitude, and the part along the node's total.", ""]
    for node in NODES:
        entry = result[node]
        lines += [f"{node}, fundamental {entry['mvpp']:.1f} mVpp", "",
                  "| Element | Fundamental current (uA) | HD2 share | along | HD3 share | along |",
                  "|---|---|---|---|---|---|"]
        for label, fundamental, shares in entry["rows"]:
            cells = []
            for share, total in zip(shares, entry["predicted"]):
                cells += [f"{abs(share):.3f}", f"{along(share, total):+.3f}"]
            lines.append(f"| {label} | {fundamental:.2f} | " + " | ".join(cells) + " |")
        predicted = " | ".join(f"{abs(value):.3f} | " for value in entry["predicted"])
        measured = " | ".join(f"{abs(value):.3f} | " for value in entry["measured"])
        lines += [f"| sum of the currents | | {predicted}",
                  f"| the node's own waveform | | {measured}", ""]
    hd2, hd3 = result["ota2_current_pct"]
    lines.append(f"OTA2's output current: HD2 {hd2:.3f} %, HD3 {hd3:.3f} % of its fundamental")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.distortion",
                                     description="each element's share of cuarel_taco's harmonics, from "
                                                 "analysis/distortion/currents.sp")
    parser.add_argument("data", help="currents.dat of analysis/distortion/currents.sh, or with --sines "
                                     "a THD run's thd_N.dat")
    parser.add_argument("--sines", action="store_true",
                        help="print sine sources of the record's fundamentals for currents.sp")
    args = parser.parse_args(argv)
    try:
        if args.sines:
            print(sines(waves.read(args.data, ("time", "v(outi)", "v(outq)"))))
        else:
            print(report(decompose(waves.read(args.data, COLUMNS))))
    except waves.InputError as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
