# usage: python3 layout/ladder_implants.py GDS
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


# Magic writes rhigh without nSD and EXTBlock. Every merged pSD region over a PolyRes shape is
# copied to both layers in the top cell, so nSD equals pSD there (Rhi.b) and EXTBlock encloses
# the poly as pSD does (Rhi.e). The ladder holds rhigh only, so no rppd region gets nSD.
def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    bodies = psd.interacting(polyres)
    if bodies.is_empty():
        sys.exit(f"{path}: no pSD region over a resistor")
    for target in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*target)).insert(bodies)
    layout.write(path)
    print(f"implants: {bodies.count()} rhigh regions given nSD and EXTBlock, {bodies.area() * layout.dbu ** 2:.1f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ladder_implants.py GDS")
    main(sys.argv[1])
