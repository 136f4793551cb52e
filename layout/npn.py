# ============================================================================
# npn.py  npn13G2 cells from the kit's KLayout PCell
# ============================================================================
# Run as: klayout -zz -r layout/npn.py -rd out=FILE. Magic's own npn
# generator gives GDS that the kit's DRC deck refuses, so every npn13G2 of
# bw_core comes from the kit's PCell, one flat cell for each Nx.

import pya

EMITTERS = (1, 4, 5, 10)

layout = pya.Layout()
layout.technology_name = "sg13g2"
for nx in EMITTERS:
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx, "le": "0.9u", "we": "0.07u"})
    cell = layout.create_cell(f"npn13g2_nx{nx}")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)
for cell in [cell for cell in layout.each_cell() if not cell.name.startswith("npn13g2_nx")]:
    layout.delete_cell(cell.cell_index())
layout.write(out)
