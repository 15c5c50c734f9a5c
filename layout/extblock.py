"""EXTBlock over every rppd body of a GDS that Magic wrote."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# the kit's own rppd cell keeps EXTBlock 0.18 um beyond the poly heads
HEAD_MARGIN_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    margin = round(HEAD_MARGIN_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.shapes(salblock))
        if body.is_empty():
            sys.exit(f"extblock: {cell.name} has no SalBlock over its body")
        body += db.Region(cell.shapes(poly)).sized(margin)
        # one block over the whole array, since the strips sit closer than EXTBlock's own spacing
        cell.shapes(extblock).insert(body.bbox())
        count += 1
    if count == 0:
        sys.exit(f"extblock: {source} holds no rppd cell")
    layout.write(target)
    print(f"extblock: {target} written, EXTBlock over {count} rppd cell(s)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC_GDS GDS")
    main(sys.argv[1], sys.argv[2])
