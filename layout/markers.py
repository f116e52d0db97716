import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
EXTBLOCK_MARGIN_UM = 0.18


def add_extblock(layout):
    poly = layout.find_layer(*GATPOLY)
    marker = layout.find_layer(*POLYRES)
    if poly is None or marker is None:
        return 0
    block = layout.layer(*EXTBLOCK)
    margin = round(EXTBLOCK_MARGIN_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        # Magic writes the resistor body on PolyRes alone and only its heads on GatPoly.
        resistors = db.Region(cell.shapes(marker))
        bodies = (db.Region(cell.shapes(poly)) + resistors).merged().interacting(resistors)
        for body in bodies.each():
            cell.shapes(block).insert(body.bbox().enlarged(margin, margin))
            count += 1
    return count


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: markers.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]
    layout = db.Layout()
    try:
        layout.read(source)
    except Exception as error:
        sys.exit(f"markers.py: cannot read {source}: {error}")
    if layout.top_cell() is None:
        sys.exit(f"markers.py: {source} has no top cell")
    count = add_extblock(layout)
    layout.write(target)
    print(f"markers.py: {count} EXTBlock shapes added, wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
