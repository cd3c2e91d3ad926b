# Writes one cell per kit device variant, run by layout/balance_core.py as
#   klayout -zz -r layout/kit_pcells.py -rd spec=VARIANTS.json -rd out=DEVICES.gds
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"

with open(spec) as handle:
    variants = json.load(handle)

for name, (device, parameters) in variants.items():
    pcell = layout.create_cell(device, "SG13_dev", parameters)
    if pcell is None:
        raise SystemExit(f"SG13_dev has no {device} with {parameters}")
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

layout.write(out)
