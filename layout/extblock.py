# ============================================================================
# extblock.py  adds EXTBlock over every rppd that Magic wrote
# ============================================================================
# Run as: klayout -zz -r layout/extblock.py -rd gds=FILE
# Magic writes rppd without the EXTBlock layer (111/0), and the kit's LVS then
# sees no resistor. The layer is drawn over the resistor's poly, 0.2 um wider,
# as the kit's own rppd cell draws it.

import pya as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.2


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    found = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.begin_shapes_rec(poly)).merged()
        if region.is_empty():
            raise RuntimeError(f"rppd cell {cell.name} has no poly")
        cell.shapes(block).insert(db.Region(region.bbox()).sized(margin))
        found += 1
    if not found:
        raise RuntimeError(f"no rppd cell in {path}")
    layout.write(path)
    print(f"EXTBlock added to {found} rppd cells of {path}")

main(gds)
