import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the SG13_dev library is not on KLAYOUT_PATH")
layout = pya.Layout()
layout.dbu = 0.001
for name, pcell, values in json.loads(os.environ["PCELLS"]):
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell}")
    parameters = {p.name: values.get(p.name, p.default) for p in declaration.get_parameters()}
    variant = layout.cell(layout.add_pcell_variant(library, library.layout().pcell_id(pcell), parameters))
    layout.create_cell(name).copy_tree(variant)
layout.write(os.environ["PCELLS_GDS"])
