"""Adds an rhigh's EXTBlock and nSD, which Magic leaves out. Usage: $PYTHON_EXE layout/rhigh_marks.py IN.gds OUT.gds"""
import sys

import klayout.db as db

POLY, POLYRES, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)


def mark(layout):
    """Marks every cell holding PolyRes; returns how many boxes it drew."""
    poly, polyres = layout.layer(*POLY), layout.layer(*POLYRES)
    nsd, ext = layout.layer(*NSD), layout.layer(*EXTBLOCK)
    grow = int(round(0.18 / layout.dbu))
    drawn = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        marks = (db.Region(cell.shapes(poly)) & body).merged().sized(grow)
        if marks.is_empty():
            marks = body.merged().sized(grow)
        cell.shapes(nsd).insert(marks)
        cell.shapes(ext).insert(marks)
        drawn += marks.count()
    return drawn


def main(src, dst):
    layout = db.Layout()
    layout.read(src)
    if mark(layout) == 0:
        sys.exit(f"rhigh_marks: no PolyRes (128/0) in {src}")
    layout.write(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
