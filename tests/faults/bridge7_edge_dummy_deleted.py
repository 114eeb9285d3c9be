"""Deliberate test bug, planted by signoff in a copy of the project.

After make it deletes one dummy of the bottom ring row of cap_array_bridge7
from build/gds/cap_array_bridge7.gds: the one in column 5, below the MSB
block's unit of B64L. The dummy ring's met3 is then open and the dummy's met4
strap is left floating under the MSB node's met5. make check-rings must fail.
"""

import subprocess

import klayout.db as db

CELL = "cap_array_bridge7"
GDS = f"build/gds/{CELL}.gds"
COLUMNS = 9
COLUMN = 5

print("bridge7_edge_dummy_deleted: make", flush=True)
subprocess.run(["make"], check=True)

# find the bottom ring row of units
layout = db.Layout()
layout.read(GDS)
cell = layout.cell(CELL)
units = [instance for instance in cell.each_inst() if instance.cell.name.startswith("mim_")]
lowest = min(instance.trans.disp.y for instance in units)
row = sorted((instance for instance in units if instance.trans.disp.y == lowest),
             key=lambda instance: instance.trans.disp.x)
if len(row) != COLUMNS:
    raise SystemExit(f"expected {COLUMNS} units in the bottom row of {CELL}, found {len(row)}")

# delete the dummy of the column
print(f"bridge7_edge_dummy_deleted: deleting the unit at {row[COLUMN].trans.disp} from {GDS}", flush=True)
row[COLUMN].delete()
layout.write(GDS)
