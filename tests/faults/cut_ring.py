# Deliberate test bug: cuts the guard ring of a built cell so that the layout rule script must fail.
# The cut crosses the middle of the ring's right side. It removes tap and licon there and,
# unless --keep-metal is given, li, mcon and metal1 as well. In a block, --ring NAME cuts the
# outer (left) side of a ring of its ring list, and --between A B the wall that rings A and B
# share, which merges their holes into one.
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "rules"))
import check

# Width of a ring's tap (licon.1 and licon.5c on both sides), the default length of a block's cut
RING_WIDTH = 0.29


def main():
    parser = argparse.ArgumentParser(description="cut the guard ring of a GDS cell")
    parser.add_argument("source", help="GDS to read")
    parser.add_argument("target", help="GDS to write, may be the source")
    parser.add_argument("--keep-metal", action="store_true", help="cut tap and licon only")
    parser.add_argument("--gap", type=float, help="length of the cut in um (default: tap width)")
    parser.add_argument("--ring", help="a block's ring, by its name in the ring list: cut its left side")
    parser.add_argument("--between", nargs=2, metavar=("A", "B"),
                        help="a block's two rings, by their names in the ring list: cut their shared wall")
    args = parser.parse_args()

    try:
        layout, top = check.read_top(args.source)
    except check.Failure as error:
        sys.exit(f"cut_ring: {args.source}: {error}")
    tap = check.region(layout, top, "tap").merged()
    if args.ring or args.between:
        polygon, cut, width, at = block_cut(args, layout, top, tap)
        ring = (polygon,)
    else:
        ring = check.best_hole(tap, check.region(layout, top, "diff").merged())
        if ring is None:
            sys.exit(f"cut_ring: {args.source}: no closed ring to cut")

        # CUT across the right side
        outer = ring[0].bbox()
        inner = ring[1].bbox()
        width = outer.right - inner.right
        gap = width if args.gap is None else round(args.gap / layout.dbu)
        if gap <= 0:
            sys.exit(f"cut_ring: gap must be at least one database unit (got {args.gap})")
        middle = (inner.bottom + inner.top) // 2
        low = middle - gap // 2
        cut = db.Region(db.Box(inner.right - width, low, outer.right + width, low + gap))
        at = db.Point((inner.right + outer.right) // 2, middle)

    # Only shapes that sit on the ring are cut, so that devices inside keep their wiring.
    names = ["tap", "licon"] if args.keep_metal else ["tap", "licon", "li", "mcon", "met1"]
    on_ring = db.Region(ring[0])
    for name in names:
        shapes = top.shapes(layout.layer(*check.LAYERS[name]))
        kept = db.Region(shapes) - (db.Region(shapes).merged().interacting(on_ring) & cut)
        shapes.clear(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths)
        shapes.insert(kept)

    layout.write(args.target)
    print(f"cut_ring: {top.name}: cut {width * layout.dbu:.3f} um of {', '.join(names)} "
          f"at {check.place(at, layout.dbu)}")


# The hole of a block's ring, found through the first device of its ring list.
def hole_of(name, rings, layout, holes):
    for ring, _, devices in rings:
        if ring == name and devices:
            _, x, y = devices[0]
            point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
            for polygon, hole in holes:
                if hole.inside(point):
                    return polygon, hole
            sys.exit(f"cut_ring: ring {name} has no hole to cut")
    sys.exit(f"cut_ring: the ring list names no ring {name} with a device")


# A cut one tap width long across a block ring's left side, or across the wall that two
# rings share (stacked or side by side); returns (ring polygon, cut, length, centre).
def block_cut(args, layout, top, tap):
    path = Path(args.source).with_suffix(".rings")
    try:
        rings = check.read_rings(path)
    except check.Failure as error:
        sys.exit(f"cut_ring: {error}")
    holes = check.tap_holes(tap)
    width = round((RING_WIDTH if args.gap is None else args.gap) / layout.dbu)
    if width <= 0:
        sys.exit(f"cut_ring: gap must be at least one database unit (got {args.gap})")
    if args.ring:
        polygon, hole = hole_of(args.ring, rings, layout, holes)
        inner = hole.bbox()
        middle = (inner.bottom + inner.top) // 2
        box = db.Box(inner.left - 2 * width, middle - width // 2, inner.left + width, middle + width - width // 2)
        return polygon, db.Region(box), width, box.center()
    (polygon, a), (other, b) = (hole_of(name, rings, layout, holes) for name in args.between)
    a, b = a.bbox(), b.bbox()
    if a.top <= b.bottom or b.top <= a.bottom:
        low, high = (a, b) if a.top <= b.bottom else (b, a)
        x = (max(a.left, b.left) + min(a.right, b.right)) // 2
        box = db.Box(x - width // 2, low.top, x + width - width // 2, high.bottom)
    elif a.right <= b.left or b.right <= a.left:
        left, right = (a, b) if a.right <= b.left else (b, a)
        y = (max(a.bottom, b.bottom) + min(a.top, b.top)) // 2
        box = db.Box(left.right, y - width // 2, right.left, y + width - width // 2)
    else:
        sys.exit(f"cut_ring: rings {args.between[0]} and {args.between[1]} overlap")
    if polygon != other:
        sys.exit(f"cut_ring: rings {args.between[0]} and {args.between[1]} share no wall")
    return polygon, db.Region(box), width, box.center()


if __name__ == "__main__":
    main()
