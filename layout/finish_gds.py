"""Layers that Magic's GDS of an IHP cell lacks: EXTBlock (111/0) over each rppd, and
ThickGateOx (44/0) without holes over each hv MOS, where a wide guard-ring gap leaves a
strip narrower than TGO.f's 0.86 um. Run: finish_gds.py CELL.gds"""
import sys

import klayout.db as db


def cover(layout, cell, source, target):
    index = layout.find_layer(*source)
    region = db.Region(cell.shapes(index)) if index is not None else db.Region()
    if region.is_empty():
        raise SystemExit(f"{cell.name} has no {source[0]}/{source[1]} to cover")
    cell.shapes(layout.layer(*target)).insert(region.bbox())


def finish(path):
    layout = db.Layout()
    layout.read(path)
    counts = {"rppd": 0, "hv MOS": 0}
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            cover(layout, cell, (14, 0), (111, 0))
            counts["rppd"] += 1
        elif cell.name.startswith(("sg13_hv_nmos", "sg13_hv_pmos")):
            cover(layout, cell, (44, 0), (44, 0))
            counts["hv MOS"] += 1
    layout.write(path)
    return counts


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: finish_gds.py CELL.gds")
    print(", ".join(f"{count} {kind}" for kind, count in finish(sys.argv[1]).items()))
