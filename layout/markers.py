"""Resistor markers for the core GDS"""

import sys

import klayout.db as db

# Magic writes rhigh and rppd with no EXTBlock, and rhigh with no nSD, so both
# are added here around each resistor's body and heads, grown by 0.18 um as the kit's
# PCells draw them.
POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_NM = 180


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    body = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    marked = 0

    # Mark every resistor cell
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        area = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(body))
        area = area.merged().sized(int(GROW_NM / layout.dbu / 1000))
        cell.shapes(extblock).insert(area)
        if kind == "rhigh":
            cell.shapes(nsd).insert(area)
        marked += 1

    layout.write(path)
    print(f"markers: {marked} resistor cells marked in {path}")
    if not marked:
        sys.exit("markers: no resistor cell found")


if __name__ == "__main__":
    main(sys.argv[1])
