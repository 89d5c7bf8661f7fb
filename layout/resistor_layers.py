"""Add the resistor marker layers that Magic leaves out of its GDS"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    fixed = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue

        # mark the body and its heads as the kit's resistor cells do
        body = db.Region()
        for layer in (GATPOLY, POLYRES):
            body += db.Region(cell.shapes(layout.layer(*layer)))
        if body.is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no poly")
        extent = body.bbox()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(extent.enlarged(200, 180))
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(extent.enlarged(180, 180))
        fixed += 1
    if fixed == 0:
        raise SystemExit(f"{path}: no resistor cells found")
    layout.write(path)
    print(f"added EXTBlock to {fixed} resistor cells of {path}")


if __name__ == "__main__":
    main(sys.argv[1])
