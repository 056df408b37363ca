import re
import sys
from pathlib import Path

import klayout.db as db

# SKY130 GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
LABELS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}  # text on datatype 5
SUPPLIES = {"VDD", "VSS", "VPWR", "VGND", "VPB", "VNB"}


class Failure(Exception):
    pass


def coordinates(point, dbu):
    return f"{point.x * dbu:.3f}, {point.y * dbu:.3f}"


def place(point, dbu):
    return f"({coordinates(point, dbu)})"


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"cannot read GDS ({str(error).split(' in Layout.read')[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Failure(f"{len(tops)} top cells, expected exactly one")
    top = tops[0]
    top.flatten(True)
    if top.bbox().empty():
        raise Failure(f"cell {top.name} holds no shapes")
    return layout, top


# Ring kind from the cell name: "p", "n", or None for a cell drawn without a ring.
def ring_kind(name, rings="NAME.rings"):
    if name.startswith("ring_p_"):
        return "p"
    if name.startswith("ring_n_"):
        return "n"
    if name.startswith("pair_"):
        return {"_rp": "p", "_rn": "n"}.get(name[-3:])
    # A mirror array is always ringed: nfets in a ptap ring, pfets in an ntap ring.
    if name.startswith("mirror_p_"):
        return "n"
    if name.startswith("mirror_n"):
        return "p"
    # A MiM array holds no diffusion, and its bottom plate shields it from the substrate.
    if name.startswith("mim_"):
        return None
    raise Failure(f"cell {name}: no ring list ({rings}) beside the GDS and no ring rule for this name")


# Dummies at each row end from the cell name: a pair or mirror named ..._d2 carries two,
# any other cell one.
def dummies_per_end(name):
    found = None
    if name.startswith(("pair_", "mirror_")):
        found = re.search(r"_d(\d+)(?:_r[pn])?$", name)
    return int(found.group(1)) if found else 1


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


# RING CLOSURE

# The hole of the tap that leaves the fewest devices outside it, as
# (tap polygon, hole region, devices outside), or None when the tap has no hole.
def best_hole(tap, devices):
    best = None
    for polygon in tap.each_merged():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            outside = devices.not_inside(hole)
            if best is None or outside.count() < best[2].count():
                best = (polygon, hole, outside)
    return best


def closes(tap, devices):
    hole = best_hole(tap, devices)
    return hole is not None and hole[2].is_empty()


# Closes the tap with growing squares until it holds every device, then keeps the
# filled pieces without which it would open again. A cut wider than the opening
# cannot be bridged this way and yields no gap.
def gaps(tap, devices):
    box = tap.bbox()
    limit = max(box.width(), box.height()) // 2
    size = 1
    while size <= limit:
        closed = tap.sized(size).sized(-size)
        if closes(closed, devices):
            pieces = (closed - tap).each_merged()
            return [piece.bbox().center() for piece in pieces
                    if not closes(closed - db.Region(piece), devices)]
        size = max(size + 1, size * 5 // 4)
    return []


def ring_misses(layout, top, kind):
    dbu = layout.dbu
    tap = region(layout, top, "tap").merged()
    devices = region(layout, top, "diff").merged()
    if tap.is_empty():
        return ["ring not closed: no tap drawn"]

    misses = []
    hole = best_hole(tap, devices)
    if hole is None:
        ring = tap
        cuts = gaps(tap, devices)
        for point in cuts:
            misses.append(f"ring not closed: merged tap has no hole (gap near {coordinates(point, dbu)})")
        if not cuts:
            box = tap.bbox()
            misses.append("ring not closed: merged tap has no hole "
                          f"(tap spans {place(box.p1, dbu)} to {place(box.p2, dbu)})")
    else:
        ring = db.Region(hole[0])
        for device in hole[2].each():
            misses.append(f"device at {place(device.bbox().center(), dbu)} lies outside the ring")

    return misses + tap_kind_misses(layout, top, ring, kind)


# A p ring's tap lies under psdm and outside the n-well, an n ring's under nsdm in the n-well.
def tap_kind_misses(layout, top, ring, kind):
    if kind == "p":
        wrong = [(ring - region(layout, top, "psdm"), "is not under psdm"),
                 (ring & region(layout, top, "nwell"), "lies in nwell")]
    else:
        wrong = [(ring - region(layout, top, "nsdm"), "is not under nsdm"),
                 (ring - region(layout, top, "nwell"), "lies outside nwell")]
    misses = []
    for pieces, text in wrong:
        if not pieces.is_empty():
            first = next(iter(pieces.each_merged()))
            misses.append(f"{kind} ring tap at {place(first.bbox().center(), layout.dbu)} {text}")
    return misses


# RING LIST OF A BLOCK
# A block's generator writes NAME.rings beside its GDS (gen/geom.tcl): lines "ring NAME KIND"
# (KIND p or n), each followed by lines "device NAME X Y", a point in um inside each
# diffusion that the ring holds.

def read_rings(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise Failure(f"cannot read ring list {path.name} ({error.strerror})")
    rings = []
    names = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "ring" and len(words) == 3 and words[2] in ("p", "n"):
            rings.append((words[1], words[2], []))
            name = words[1]
        elif words[0] == "device" and len(words) == 4 and rings:
            try:
                x, y = float(words[2]), float(words[3])
            except ValueError:
                raise Failure(f"ring list {path.name} line {number}: not a point: {line}")
            rings[-1][2].append((words[1], x, y))
            name = words[1]
        else:
            raise Failure(f"ring list {path.name} line {number}: unreadable: {line}")
        if name in names:
            raise Failure(f"ring list {path.name} line {number}: {name} is named twice")
        names.add(name)
    if not rings:
        raise Failure(f"ring list {path.name} names no ring")
    return rings


# Every hole of the merged tap as (tap polygon, hole polygon), smallest first.
def tap_holes(tap):
    holes = []
    for polygon in tap.each_merged():
        for index in range(polygon.holes()):
            holes.append((polygon, db.Polygon(list(polygon.each_point_hole(index)))))
    holes.sort(key=lambda hole: hole[1].area())
    return holes


# Each listed ring must be one hole of the tap that holds exactly its listed diffusions, in
# a tap of its kind; a diffusion that no ring lists fails too. A diffusion belongs to the
# smallest hole around it, so a ring nested in another's hole is judged on its own.
def ring_list_misses(layout, top, rings):
    dbu = layout.dbu
    tap = region(layout, top, "tap").merged()
    diffs = list(region(layout, top, "diff").merged().each())
    holes = tap_holes(tap)

    def innermost(diff):
        for index, (_, hole) in enumerate(holes):
            if hole.bbox().contains(diff.bbox().p1) and hole.bbox().contains(diff.bbox().p2) \
                    and db.Region(diff).inside(db.Region(hole)).count() == 1:
                return index
        return None

    home = [innermost(diff) for diff in diffs]
    owner = {}
    misses = []
    located = []
    for ring, kind, devices in rings:
        found = []
        for device, x, y in devices:
            point = db.Point(round(x / dbu), round(y / dbu))
            match = [index for index, diff in enumerate(diffs) if diff.inside(point)]
            if not match:
                misses.append(f"ring {ring}: its list names {device} at ({x:.3f}, {y:.3f}), "
                              "where no diffusion is drawn")
                continue
            if match[0] in owner:
                misses.append(f"ring {ring}: {device} is the diffusion that {owner[match[0]][1]} names")
            found.append((device, match[0]))
            owner[match[0]] = (ring, device)
        located.append((ring, kind, found))

    for ring, kind, found in located:
        if not found:
            continue
        places = {home[index] for _, index in found}
        if None in places:
            for device, index in found:
                if home[index] is None:
                    misses.append(f"ring {ring} not closed: {device} at "
                                  f"{place(diffs[index].bbox().center(), dbu)} lies in no hole of the tap")
            continue
        if len(places) > 1:
            misses.append(f"ring {ring}: its devices lie in {len(places)} holes of the tap, not one")
            continue
        hole = places.pop()
        listed = {index for _, index in found}
        for index, where in enumerate(home):
            if where == hole and index not in listed:
                other = owner.get(index)
                text = f"{other[1]} of ring {other[0]}" if other else "a diffusion it does not list"
                misses.append(f"ring {ring} not closed: its hole also holds {text} "
                              f"at {place(diffs[index].bbox().center(), dbu)}")
        misses += [f"ring {ring}: {miss}" for miss in tap_kind_misses(layout, top, db.Region(holes[hole][0]), kind)]

    for index, diff in enumerate(diffs):
        if index not in owner:
            misses.append(f"diffusion at {place(diff.bbox().center(), dbu)} is in no ring of the list")
    return misses


# DUMMIES

class Extraction:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {name: self.l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
        diff = layers["diff"]
        poly = layers["poly"]
        gate = diff & poly
        source_drain = diff - poly
        self.l2n.register(gate, "gate")
        self.l2n.register(source_drain, "source_drain")
        self.l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                                 {"SD": source_drain, "G": gate, "P": poly})

        # CONNECTIVITY
        # Source and drain join through diff minus poly, never through the channel.
        for name in ["tap", "poly", "licon"] + STACK:
            self.l2n.connect(layers[name])
        self.l2n.connect(source_drain)
        for lower in (source_drain, layers["tap"], poly):
            self.l2n.connect(lower, layers["licon"])
        self.l2n.connect(layers["licon"], layers["li"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(layers[lower], layers[upper])
        for name, number in LABELS.items():
            text = self.l2n.make_text_layer(layout.layer(number, 5), f"{name}_label")
            self.l2n.connect(layers[name], text)
        self.l2n.extract_netlist()
        self.tap = layers["tap"]

        circuit = self.l2n.netlist().circuit_by_name(top.name)
        if circuit is None:
            raise Failure(f"cell {top.name}: no netlist extracted")
        # extracted devices sit at the centre of their gate's bounding box
        devices = {}
        for device in circuit.each_device():
            centre = device.trans.disp
            devices[(round(centre.x / self.dbu), round(centre.y / self.dbu))] = device

        # ROWS, one per merged diff polygon, gates in order along it
        gates = region(layout, top, "diff") & region(layout, top, "poly")
        self.rows = []
        for row in region(layout, top, "diff").merged().each():
            fingers = []
            for polygon in gates.interacting(db.Region(row)).each_merged():
                centre = polygon.bbox().center()
                device = devices.get((centre.x, centre.y))
                if device is None:
                    raise Failure(f"cell {top.name}: gate at {place(centre, self.dbu)} was not extracted")
                fingers.append((centre, polygon, device))
            xs = [centre.x for centre, _, _ in fingers]
            ys = [centre.y for centre, _, _ in fingers]
            if fingers and max(xs) - min(xs) >= max(ys) - min(ys):
                fingers.sort(key=lambda finger: (finger[0].x, finger[0].y))
            else:
                fingers.sort(key=lambda finger: (finger[0].y, finger[0].x))
            self.rows.append((row, fingers))
        self.rows.sort(key=lambda row: (-row[0].bbox().top, row[0].bbox().left))

    def nets(self, device):
        return [device.net_for_terminal(device.device_class().terminal_id(name)) for name in "GSD"]

    def is_supply(self, net):
        names = {part.strip().upper() for part in (net.name or "").split(",")}
        return bool(names & SUPPLIES) or not self.l2n.shapes_of_net(net, self.tap, True).is_empty()

    def is_dummy(self, device):
        gate, source, drain = self.nets(device)
        return gate.cluster_id == source.cluster_id == drain.cluster_id or self.is_supply(gate)


def dummy_misses(layout, top):
    extraction = Extraction(layout, top)
    count = dummies_per_end(top.name)
    misses = []
    for row, fingers in extraction.rows:
        where = place(row.bbox().center(), layout.dbu)
        if len(fingers) < 2 * count:
            misses.append(f"row at {where} has {len(fingers)} gate(s), too few for {count} dummy gate(s) at each end")
            continue
        for end, ordered in (("first", fingers), ("last", fingers[::-1])):
            for index, (centre, _, device) in enumerate(ordered[:count]):
                if extraction.is_dummy(device):
                    continue
                which = f"{end} gate" if index == 0 else f"gate {index + 1} from the {end} end"
                names = [net.expanded_name() for net in extraction.nets(device)]
                misses.append(f"row at {where}: {which} at {place(centre, layout.dbu)} "
                              "is not a dummy (gate {}, source {}, drain {})".format(*names))
    return misses


def main(paths):
    if not paths:
        print("usage: check.py GDS [GDS ...]", file=sys.stderr)
        return 2

    cells = 0
    misses = 0
    failed = 0
    for path in paths:
        try:
            layout, top = read_top(path)
            rings = Path(path).with_suffix(".rings")
            if rings.exists():
                found = ring_list_misses(layout, top, read_rings(rings))
            else:
                kind = ring_kind(top.name, rings.name)
                found = ring_misses(layout, top, kind) if kind else []
            found += dummy_misses(layout, top)
        except Failure as error:
            print(f"rules: {path}: {error}", file=sys.stderr)
            failed += 1
            continue
        cells += 1
        misses += len(found)
        for miss in found:
            print(f"rules: {top.name}: {miss}")

    summary = f"rules: {cells} cells, {misses} misses"
    if failed:
        summary += f", {failed} files failed"
    print(summary)
    if failed:
        return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
