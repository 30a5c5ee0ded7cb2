import argparse
import os

import klayout.db as db

from devices import picture

GAP = 6.0


def side_by_side(paths, scratch):
    """Every block's top cell placed left to right on one baseline, gaps of GAP um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        if len(source.top_cells()) != 1:
            raise SystemExit(f"blocks_png: {path} has {len(source.top_cells())} top cells")
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
        x += box.width() + GAP
    layout.write(scratch)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    for path in args.gds:
        if not os.path.isfile(path):
            raise SystemExit(f"blocks_png: no {path}")
    scratch = os.path.join("build", "gds", "blocks.gds")
    os.makedirs(os.path.dirname(scratch), exist_ok=True)
    side_by_side(args.gds, scratch)

    picture(scratch, args.png, 1400, 500)


if __name__ == "__main__":
    main()
