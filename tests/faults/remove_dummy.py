# Deliberate test bug: removes the end dummies of a built cell's first row so that the layout
# rule script must fail.
# The dummy gates at the chosen end of the first row (the one that reaches highest), all of them
# or the outermost --count, lose their poly over diffusion. Poly that joins only those gates goes with it, and so do the poly
# contacts on that poly. The diffusion stays, so the next gate in becomes the row's end.
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "rules"))
import check


def replace(layout, top, name, region):
    shapes = top.shapes(layout.layer(*check.LAYERS[name]))
    shapes.clear(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths)
    shapes.insert(region)


def main():
    parser = argparse.ArgumentParser(description="remove the end dummies of a GDS cell's first row")
    parser.add_argument("source", help="GDS to read")
    parser.add_argument("target", help="GDS to write, may be the source")
    parser.add_argument("--end", choices=["first", "last"], required=True)
    parser.add_argument("--count", type=int, help="outermost dummies to remove (default: every dummy at that end)")
    args = parser.parse_args()

    try:
        layout, top = check.read_top(args.source)
        extraction = check.Extraction(layout, top)
    except check.Failure as error:
        sys.exit(f"remove_dummy: {args.source}: {error}")
    if not extraction.rows:
        sys.exit(f"remove_dummy: {args.source}: no diffusion row")
    row, fingers = extraction.rows[0]
    if args.end == "last":
        fingers = fingers[::-1]

    # DUMMIES AT THAT END
    count = 0
    while count < len(fingers) and extraction.is_dummy(fingers[count][2]):
        count += 1
    where = check.place(row.bbox().center(), layout.dbu)
    if count == 0:
        sys.exit(f"remove_dummy: {top.name}: row at {where} has no dummy at its {args.end} end")
    if count == len(fingers):
        sys.exit(f"remove_dummy: {top.name}: row at {where} has no active gate")
    if args.count is not None:
        if not 1 <= args.count <= count:
            sys.exit(f"remove_dummy: {top.name}: row at {where} has {count} dummies at its {args.end} end, "
                     f"cannot remove {args.count}")
        count = args.count
    removed = db.Region([polygon for _, polygon, _ in fingers[:count]])
    kept = db.Region([polygon for _, polygon, _ in fingers[count:]])

    # POLY AND ITS CONTACTS
    poly = check.region(layout, top, "poly")
    joined = poly.merged().interacting(removed).not_interacting(kept)
    licon = check.region(layout, top, "licon")
    replace(layout, top, "poly", poly - removed - joined)
    replace(layout, top, "licon", licon - licon.inside(joined))

    layout.write(args.target)
    print(f"remove_dummy: {top.name}: dummy gates removed at the {args.end} end of row at {where}: {count}")


if __name__ == "__main__":
    main()
