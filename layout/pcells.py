# Draws the kit's PCells listed in $PCELL_SPECS into $PCELL_OUT, one flat cell each (klayout -zz -r)
import json
import os

import pya

specs = json.load(open(os.environ["PCELL_SPECS"]))
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
out = pya.Layout()
out.dbu = 0.001
for name, device, parameters in specs:
    declaration = library.layout().pcell_declaration(device)
    values = {p.name: p.default for p in declaration.get_parameters()}
    values.update(parameters)
    variant = out.create_cell(device, "SG13_dev", values)
    top = out.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
out.write(os.environ["PCELL_OUT"])
