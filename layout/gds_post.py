"""Add the EXTBlock layer (111/0) that Magic leaves out of the rppd resistors it writes.

Magic's IHP SG13G2 output style draws an rppd as poly, PolyRes, SalBlock and pSD but writes no
EXTBlock, without which neither the kit's DRC deck nor the extraction sees a resistor. The kit's
own rppd PCell covers the resistor, heads included, with EXTBlock where it draws pSD; this script
does the same in every cell whose name starts with "rppd": EXTBlock over the bounding box of the
cell's pSD (14/0). The GDS is rewritten in place.

usage: python3 layout/gds_post.py FILE.gds
"""
import sys

import klayout.db as kdb

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = kdb.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    ext = layout.layer(*EXTBLOCK)
    done = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no pSD to cover")
        region = kdb.Region(cell.shapes(psd))
        cell.shapes(ext).insert(region.bbox())
        done += 1
    layout.write(path)
    return done


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    n = add_extblock(argv[1])
    print(f"{argv[1]}: EXTBlock added to {n} rppd cell(s)")


if __name__ == "__main__":
    main(sys.argv)
