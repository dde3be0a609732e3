# ---------------------------------------------------------------------------
# pcells.py  one SG13_dev PCell written as a fixed GDS cell
# ---------------------------------------------------------------------------
#
# Run as: klayout -zz -rd device=npn13G2 -rd name=NAME -rd params="Nx=2"
#         -rd out=FILE.gds -r layout/pcells.py
# The kit's PCells are read one at a time, so each call writes one cell.

import pya

values = {}
for pair in params.split(","):
    key, value = pair.split("=")
    values[key.strip()] = int(value) if value.strip().isdigit() else value.strip()

layout = pya.Layout()
layout.dbu = 0.001
pcell = layout.create_cell(device, "SG13_dev", values)
if pcell is None:
    raise RuntimeError(f"the kit has no PCell {device}")

# A plain copy keeps the shapes and drops the PCell's context, which Magic
# would otherwise read as a cell of its own.
cell = layout.create_cell(name)
cell.copy_tree(pcell)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.add_cell(cell.cell_index())
layout.write(out, options)
