# Deliberate test bug: cuts the guard ring of a built cell so that the layout rule script must fail.
# The cut crosses the middle of the ring's right side. It removes tap and licon there and,
# unless --keep-metal is given, li, mcon and metal1 as well.
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "rules"))
import check


def main():
    parser = argparse.ArgumentParser(description="cut the guard ring of a GDS cell")
    parser.add_argument("source", help="GDS to read")
    parser.add_argument("target", help="GDS to write, may be the source")
    parser.add_argument("--keep-metal", action="store_true", help="cut tap and licon only")
    parser.add_argument("--gap", type=float, help="length of the cut in um (default: tap width)")
    args = parser.parse_args()

    try:
        layout, top = check.read_top(args.source)
    except check.Failure as error:
        sys.exit(f"cut_ring: {args.source}: {error}")
    tap = check.region(layout, top, "tap").merged()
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

    # Only shapes that sit on the ring are cut, so that devices inside keep their wiring.
    names = ["tap", "licon"] if args.keep_metal else ["tap", "licon", "li", "mcon", "met1"]
    on_ring = db.Region(ring[0])
    for name in names:
        shapes = top.shapes(layout.layer(*check.LAYERS[name]))
        kept = db.Region(shapes) - (db.Region(shapes).merged().interacting(on_ring) & cut)
        shapes.clear(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths)
        shapes.insert(kept)

    layout.write(args.target)
    print(f"cut_ring: {top.name}: cut {gap * layout.dbu:.3f} um of {', '.join(names)} "
          f"at {check.place(db.Point((inner.right + outer.right) // 2, middle), layout.dbu)}")


if __name__ == "__main__":
    main()
