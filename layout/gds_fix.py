import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK, NSD = (14, 0), (128, 0), (111, 0), (7, 0)


def main(gds, centres, fixed):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    # Magic draws rppd and rhigh from the same layers, so the layout script lists the rhigh centres.
    unit = layout.dbu
    points = [db.Point(round(float(x) / unit), round(float(y) / unit))
              for x, y in (line.split() for line in open(centres) if line.strip())]
    psd = db.Region(top.shapes(layout.layer(*PSD))).merged()
    bodies = db.Region(top.shapes(layout.layer(*POLYRES)))
    heads = psd.interacting(bodies)
    if heads.count() == 0:
        sys.exit(f"{gds}: no resistor found")
    high = db.Region()
    for polygon in heads.each():
        if any(polygon.inside(point) for point in points):
            high.insert(polygon)
    if high.count() != len(points):
        sys.exit(f"{gds}: {high.count()} rhigh shapes found for {len(points)} listed")
    # EXTBlock on every poly resistor and nSD on every rhigh, each the shape of its pSD
    top.shapes(layout.layer(*EXTBLOCK)).insert(heads)
    top.shapes(layout.layer(*NSD)).insert(high)
    layout.write(fixed)
    print(f"{fixed}: EXTBlock on {heads.count()} resistors, nSD on {high.count()} of them")


if __name__ == "__main__":
    main(*sys.argv[1:4])
