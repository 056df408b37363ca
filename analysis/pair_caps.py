import argparse
import math
import re
import sys
from pathlib import Path

# BIAS AND CORNER
NODE = "DA"
SUPPLY = 1.4
DRAIN = SUPPLY - 0.5
GATE = 0.85
BODY = 0.0
TEMPERATURE = 27.0
SCALE = 1e-6  # models_global.spice sets scale=1.0u

# Corner variables that appear in the nfet cards, at tt with no Monte Carlo spread.
CORNER = {
    "sw_func_tox_lv_ratio": 1.0,
    "sw_func_nsd_pw_cj": 1.0,
    "sw_nsd_pw_cj": 1.35e-3,
    "sw_activecd": 0.0,
    "sw_polycd": 0.0,
}


class InputError(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {what} {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"{what} {path} is not text")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number")


# EXTRACTED NETLIST
def read_netlist(path):
    fingers = []
    wiring = []
    cell = None
    for line in logical_lines(read(path, "netlist")):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2:
            cell = words[1]
        elif head[0] == "x" and len(words) >= 6:
            terminals = words[1:5]
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            for terminal, area, perimeter in ((0, "ad", "pd"), (2, "as", "ps")):
                if terminals[terminal] != NODE:
                    continue
                try:
                    fingers.append({
                        "device": words[5],
                        "w": number(params["w"], words[0]),
                        "l": number(params["l"], words[0]),
                        "area": number(params[area], words[0]),
                        "perimeter": number(params[perimeter], words[0]),
                    })
                except KeyError as missing:
                    raise InputError(f"{path}: {words[0]} has no {missing.args[0]}")
        elif head[0] == "c" and len(words) >= 4 and NODE in words[1:3]:
            wiring.append(number(words[3], words[0]))
    if cell is None:
        raise InputError(f"{path}: no .subckt line")
    if not fingers:
        raise InputError(f"{path}: no transistor has a terminal on {NODE}")
    shapes = {(finger["device"], finger["w"], finger["l"]) for finger in fingers}
    if len(shapes) > 1:
        raise InputError(f"{path}: the {NODE} fingers differ in device or size: {sorted(shapes)}")
    return cell, fingers, wiring


# MODEL CARD
def evaluate(value, where):
    text = value.strip("{}")
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise InputError(f"{where}: cannot evaluate '{value}'")
    for name in re.findall(r"[A-Za-z_]\w*", text):
        if name not in CORNER and not re.fullmatch(r"[eE]\d*", name):
            raise InputError(f"{where}: '{name}' has no tt value here")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(CORNER)))
    except (SyntaxError, ZeroDivisionError, NameError, TypeError) as error:
        raise InputError(f"{where}: cannot evaluate '{value}': {error}")


def read_card(path, device, width, length):
    lines = logical_lines(read(path, "model file"))
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", device]), None)
    if start is None:
        raise InputError(f"{path}: no .subckt {device}")
    end = next((index for index in range(start, len(lines))
                if lines[index].lower().startswith(".ends")), len(lines))
    block = lines[start:end]

    instance = next((line for line in block if line[0] in "Mm"), None)
    if instance is None or len(instance.split()) < 6:
        raise InputError(f"{path}: {device} has no transistor line")
    base = instance.split()[5]

    for line in block:
        words = line.split()
        if len(words) < 3 or words[0].lower() != ".model" or not words[1].startswith(base + "."):
            continue
        card = {key.lower(): value for key, value in
                re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line)}
        try:
            lmin, lmax, wmin, wmax = (float(card[key]) for key in ("lmin", "lmax", "wmin", "wmax"))
        except (KeyError, ValueError):
            raise InputError(f"{path}: {words[1]} has no usable bin limits")
        edge = 1 - 1e-9
        if lmin * edge <= length < lmax * edge and wmin * edge <= width < wmax * edge:
            return words[1], card
    raise InputError(f"{path}: no bin of {base} holds w={width:g} l={length:g}")


def parameter(card, name, names, default=None):
    for key in names:
        if key in card:
            return evaluate(card[key], f"{name} {key}")
    if default is None:
        raise InputError(f"{name} sets none of {', '.join(names)}")
    return default


# JUNCTION AND OVERLAP
def junction(card, name, unit, potential, grading, unit_drift, potential_drift, length):
    delta = TEMPERATURE - parameter(card, name, ["tnom"], 27.0)
    capacitance = parameter(card, name, unit) * (1 + parameter(card, name, unit_drift, 0.0) * delta)
    barrier = parameter(card, name, potential) - parameter(card, name, potential_drift, 0.0) * delta
    exponent = parameter(card, name, grading)
    return capacitance * length * (1 + (DRAIN - BODY) / barrier) ** -exponent


def overlap_factor(card, name):
    # The capMod 2 overlap adds all of cgdl only once the overlap accumulates (Vgd well
    # above 0), so at Vgd = -0.05 V its share comes from the model's own smoothing.
    kappa = parameter(card, name, ["ckappad", "ckappas"], 0.6)
    smooth = 0.02
    first = GATE - DRAIN + smooth
    root = math.sqrt(first ** 2 + 4 * smooth)
    second = 0.5 * (first - root)
    fourth = math.sqrt(1 - 4 * second / kappa)
    return 1 - (1 - 1 / fourth) * (0.5 - 0.5 * first / root)


def main():
    parser = argparse.ArgumentParser(description="Hand calculation of C(DA) of an extracted pair at tt.")
    parser.add_argument("netlist", help="extracted netlist of the pair (CELL.spice)")
    parser.add_argument("models", help="kit's continuous models_fet.spice")
    arguments = parser.parse_args()

    try:
        cell, fingers, wiring = read_netlist(arguments.netlist)
        device, width, length = fingers[0]["device"], fingers[0]["w"], fingers[0]["l"]
        name, card = read_card(arguments.models, device, width * SCALE, length * SCALE)

        count = len(fingers)
        area = sum(finger["area"] for finger in fingers) * SCALE ** 2
        perimeter = sum(finger["perimeter"] for finger in fingers) * SCALE

        # effective widths
        wint = parameter(card, name, ["wint"], 0.0)
        dwc = parameter(card, name, ["dwc"], wint)
        dwj = parameter(card, name, ["dwj"], dwc)
        width_cv = width * SCALE - 2 * dwc
        width_junction = width * SCALE - 2 * dwj

        # permod 1 means pd includes the gate edge, which has its own cjswg
        permod = parameter(card, name, ["permod"], 1.0)
        gate_edge = count * width_junction
        side = perimeter - gate_edge if permod else perimeter
        if side < 0:
            raise InputError(f"{arguments.netlist}: pd is shorter than the gate edge")

        bottom = junction(card, name, ["cjd", "cjs", "cj"], ["pbd", "pbs", "pb"], ["mjd", "mjs", "mj"],
                          ["tcj"], ["tpb"], area)
        sidewall = junction(card, name, ["cjswd", "cjsws", "cjsw"], ["pbswd", "pbsws", "pbsw"],
                            ["mjswd", "mjsws", "mjsw"], ["tcjsw"], ["tpbsw"], side)
        gate_wall = junction(card, name, ["cjswgd", "cjswgs", "cjswg"], ["pbswgd", "pbswgs", "pbswg"],
                             ["mjswgd", "mjswgs", "mjswg"], ["tcjswg"], ["tpbswg"], gate_edge)

        # overlap of the drain side of every finger
        factor = overlap_factor(card, name)
        cgdo = parameter(card, name, ["cgdo", "cgso"])
        cgdl = parameter(card, name, ["cgdl", "cgsl"], 0.0)
        fringe = parameter(card, name, ["cf"], 0.0)
        overlap = count * width_cv * (cgdo + fringe)
        overlap_light = count * width_cv * cgdl * factor
    except InputError as error:
        sys.exit(f"pair_caps: {error}")

    femto = 1e15
    parts = [
        ("c_junction_bottom_ff", bottom),
        ("c_junction_side_ff", sidewall),
        ("c_junction_gate_edge_ff", gate_wall),
        ("c_overlap_cgdo_ff", overlap),
        ("c_overlap_cgdl_ff", overlap_light),
        ("c_wiring_ff", sum(wiring)),
    ]
    print(f"cell = {cell}")
    print(f"model = {name}")
    print(f"fingers_on_{NODE.lower()} = {count}")
    print(f"area_um2 = {area / SCALE ** 2:.4f}")
    print(f"side_perimeter_um = {side / SCALE:.4f}")
    print(f"gate_edge_um = {gate_edge / SCALE:.4f}")
    print(f"cgdl_bias_factor = {factor:.4f}")
    print(f"wiring_capacitors = {len(wiring)}")
    for label, value in parts:
        print(f"{label} = {value * femto:.5g}")
    print(f"c_da_hand_ff = {sum(value for _, value in parts) * femto:.5g}")


if __name__ == "__main__":
    main()
