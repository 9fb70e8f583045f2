# KLayout macro: one GDS per kit device variant
import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
folder = os.environ["PCELL_DIR"]
with open(os.path.join(folder, "wanted.json")) as handle:
    wanted = json.load(handle)

for name, (kind, values) in wanted.items():
    target = os.path.join(folder, name + ".gds")
    if os.path.exists(target):
        continue
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    declaration = library.layout().pcell_declaration(kind)
    parameters = {p.name: p.default for p in declaration.get_parameters()} | values
    variant = layout.create_cell(kind, "SG13_dev", parameters)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    layout.write(target)
