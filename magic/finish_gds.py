# Finish the Magic GDS of a cell

import argparse
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Kit rules, in um
EXTBLOCK_ENCLOSURE = 0.18  # Rppd.d, around all of the resistor's poly
EXTBLOCK_SPACE = 0.31  # EXTB.b


class FinishError(Exception):
    pass


def local(layout, cell, layer):
    """The cell's own shapes on one layer, hierarchy left out."""
    region = db.Region()
    if layout.find_layer(*layer) is not None:
        region.insert(cell.shapes(layout.find_layer(*layer)))
    return region


def flat(layout, cell, layer):
    region = db.Region()
    if layout.find_layer(*layer) is not None:
        region.insert(cell.begin_shapes_rec(layout.find_layer(*layer)))
    return region


def rppd_bodies(polyres, psd, salblock, nsd):
    """Unsalicided p+ poly, as the kit's decks recognise rppd."""
    return (polyres & psd & salblock) - nsd


def add_extblock(layout, cell):
    """Covers each rppd body drawn in this cell, heads included. Returns the number of bodies."""
    bodies = rppd_bodies(local(layout, cell, POLYRES), local(layout, cell, PSD),
                         local(layout, cell, SALBLOCK), local(layout, cell, NSD)).merged()
    if bodies.is_empty():
        return 0

    # Grow the whole resistor poly, then close gaps under the EXTBlock space
    # so that neighbouring resistors share one shape.
    poly = (local(layout, cell, GATPOLY) + local(layout, cell, POLYRES)).merged().interacting(bodies)
    grow = round(EXTBLOCK_ENCLOSURE / layout.dbu)
    close = round(EXTBLOCK_SPACE / 2 / layout.dbu)
    cover = poly.sized(grow).sized(close).sized(-close)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(cover)
    return bodies.count()


def finish(source, target, expected):
    if not source.is_file():
        raise FinishError(f"{source} is missing; run the Magic script first")
    layout = db.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FinishError(f"{source} has {len(tops)} top cells, expected one")
    top = tops[0]

    # Cover the bodies where they are drawn
    for cell in layout.each_cell():
        found = add_extblock(layout, cell)
        if found:
            print(f"finish_gds: EXTBlock over {found} rppd body in {cell.name}")

    # Count the bodies in the flat view
    bodies = rppd_bodies(flat(layout, top, POLYRES), flat(layout, top, PSD),
                         flat(layout, top, SALBLOCK), flat(layout, top, NSD)).merged()
    covered = bodies.inside(flat(layout, top, EXTBLOCK).merged())
    if bodies.count() != expected:
        raise FinishError(f"{source} holds {bodies.count()} rppd bodies in {top.name}, expected {expected}")
    if covered.count() != bodies.count():
        raise FinishError(f"{bodies.count() - covered.count()} rppd bodies in {top.name} are left without EXTBlock")

    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"finish_gds: wrote {top.name} with {bodies.count()} rppd bodies to {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the EXTBlock layer that Magic leaves out of rppd bodies")
    parser.add_argument("source", type=Path, help="GDS written by Magic")
    parser.add_argument("target", type=Path, help="GDS to write")
    parser.add_argument("--rppd", type=int, default=1, help="number of rppd bodies expected in the top cell")
    args = parser.parse_args(argv)
    try:
        finish(args.source, args.target, args.rppd)
    except FinishError as error:
        print(f"finish_gds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
