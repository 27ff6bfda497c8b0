# Octagonal inductor2 spiral on TopMetal2

import argparse
import math
import sys

import klayout.db as db

GRID = 0.005
LAYERS = {
    "topmetal2": (134, 0),
    "topmetal2_pin": (134, 2),
    "ind": (27, 0),
    "ind_pin": (27, 2),
    "ind_text": (27, 25),
    "text": (63, 0),
    "pwell_block": (46, 21),
}
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
MIN_WIDTH = 2.0
MIN_SPACE = 2.0


class SpiralError(Exception):
    pass


def snap_up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# Octagon centred on the origin
def octagon(half, cut):
    inner = half - cut
    return [(inner, -half), (half, -inner), (half, inner), (inner, half),
            (-inner, half), (-half, inner), (-half, -inner), (-inner, -half)]


# Shapes of one spiral in um
def geometry(w, s, dout, margin, turns=1):
    for name, value in (("w", w), ("s", s), ("dout", dout), ("margin", margin)):
        if value is None or not value > 0:
            raise SpiralError(f"{name} must be above zero, got {value}")
        if not on_grid(value):
            raise SpiralError(f"{name} = {value} um is off the {GRID * 1000:g} nm grid")
    if turns != 1:
        raise SpiralError(f"only one turn is drawn, got nr_r = {turns}")
    if w < MIN_WIDTH:
        raise SpiralError(f"w = {w} um is under the TopMetal2 minimum width of {MIN_WIDTH} um")
    if s < MIN_SPACE:
        raise SpiralError(f"s = {s} um is under the TopMetal2 minimum space of {MIN_SPACE} um")
    half = dout / 2
    if not on_grid(half):
        raise SpiralError(f"dout = {dout} um must be an even number of grid steps")

    # Cut the corners as a regular octagon would, then widen the inner cut so
    # that the diagonal arms are at least w wide after snapping.
    cut = round(dout / (2 + math.sqrt(2)) / GRID) * GRID
    inner_half = half - w
    inner_cut = snap_up(cut - w * (2 - math.sqrt(2)))
    if half - cut < s / 2 + w or inner_half - inner_cut <= s / 2 or inner_cut <= 0:
        raise SpiralError(f"dout = {dout} um leaves no room for the leads of w = {w} um")

    ring = db.DPolygon([db.DPoint(x, y) for x, y in octagon(half, cut)])
    ring.insert_hole([db.DPoint(x, y) for x, y in octagon(inner_half, inner_cut)])
    marker_half = half + margin
    marker_cut = snap_up(cut + margin * (2 - math.sqrt(2)))
    marker = [db.DPoint(x, y) for x, y in octagon(marker_half, marker_cut)]

    # Open the ring at the bottom and run the leads down to the marker's edge
    # and 1 um past it, where the block's wiring takes over.
    gap = db.DBox(-s / 2, -half - 1, s / 2, -half + w + 1)
    lead_left = db.DBox(-s / 2 - w, -marker_half - 1, -s / 2, -half + w / 2)
    lead_right = db.DBox(s / 2, -marker_half - 1, s / 2 + w, -half + w / 2)

    # Trace the centre line from LA round the ring to LB
    # Matching edges of the outer and inner octagons are parallel, so the
    # mean of matching corners lies on the line midway between them.
    corners = [((xo + xi) / 2, (yo + yi) / 2)
               for (xo, yo), (xi, yi) in zip(octagon(half, cut), octagon(inner_half, inner_cut))]
    middle = -half + w / 2
    path = [(lead_left.center().x, lead_left.bottom), (lead_left.center().x, middle)]
    path += list(reversed(corners))
    path += [(lead_right.center().x, middle), (lead_right.center().x, lead_right.bottom)]
    return {
        "ring": ring, "gap": gap, "leads": (lead_left, lead_right), "marker": marker,
        "half": half, "cut": cut, "inner_cut": inner_cut, "marker_half": marker_half, "path": path,
    }


def draw(layout, name, w, s, dout, margin):
    shapes = geometry(w, s, dout, margin)
    cell = layout.create_cell(name)
    dbu = layout.dbu

    def index(key):
        return layout.layer(*LAYERS[key]) if isinstance(key, str) else layout.layer(*key)

    metal = db.Region(shapes["ring"].to_itype(dbu))
    metal -= db.Region(shapes["gap"].to_itype(dbu))
    for lead in shapes["leads"]:
        metal += db.Region(lead.to_itype(dbu))
    cell.shapes(index("topmetal2")).insert(metal.merged())

    marker = db.DPolygon(shapes["marker"])
    for key in ["ind", "pwell_block", *NOFILL]:
        cell.shapes(index(key)).insert(marker)

    # Pins straddle the marker's edge, as the kit's LVS deck expects.
    bottom = -shapes["marker_half"]
    for label, lead in zip(("LA", "LB"), shapes["leads"]):
        pin = db.DBox(lead.left, bottom - 1, lead.right, bottom + 1)
        cell.shapes(index("ind_pin")).insert(pin)
        cell.shapes(index("topmetal2_pin")).insert(pin)
        cell.shapes(index("ind_text")).insert(db.DText(label, db.DTrans(pin.center().x, pin.center().y)))
    cell.shapes(index("text")).insert(db.DText("inductor2", db.DTrans(0, shapes["half"] - w / 2)))
    return cell, shapes


def write_record(record_path, name, w, s, dout, margin, shapes):
    leads = shapes["leads"]
    path = " ".join(f"{x:.4f} {y:.4f}" for x, y in shapes["path"])
    with open(record_path, "w") as record:
        record.write(f"# Written by magic/inductor2.py for {name}\n")
        record.write(f"set spiral [dict create name {name} w {w:g} s {s:g} dout {dout:g} margin {margin:g} "
                     f"la_x {leads[0].center().x:.3f} lb_x {leads[1].center().x:.3f} "
                     f"lead_y {leads[0].bottom:.3f} top {shapes['marker_half']:.3f} half {shapes['marker_half']:.3f} "
                     f"path {{{path}}}]\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a one-turn inductor2 spiral on the 5 nm grid")
    parser.add_argument("--name", required=True)
    parser.add_argument("--w", type=float, required=True, help="trace width, um")
    parser.add_argument("--s", type=float, required=True, help="gap between the leads, um")
    parser.add_argument("--dout", type=float, required=True, help="outer width of the ring, um")
    parser.add_argument("--margin", type=float, default=10.0, help="IND marker outside the ring, um")
    parser.add_argument("--turns", type=int, default=1)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--record")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.dbu = 0.001
    try:
        if args.turns != 1:
            raise SpiralError(f"only one turn is drawn, got nr_r = {args.turns}")
        cell, shapes = draw(layout, args.name, args.w, args.s, args.dout, args.margin)
    except SpiralError as error:
        print(f"inductor2: {error}", file=sys.stderr)
        return 1
    layout.write(args.gds)
    if args.record:
        write_record(args.record, args.name, args.w, args.s, args.dout, args.margin, shapes)
    print(f"inductor2: wrote {args.name} (w {args.w:g}, s {args.s:g}, outer {args.dout:g} um) to {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
