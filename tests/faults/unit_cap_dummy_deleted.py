"""Deliberate test bug, planted by signoff in a copy of the project.

After make it deletes the middle dummy unit of unit_cap's bottom ring row
from build/gds/unit_cap.gds. The dummy ring's met3 is then open and the
dummy's met4 strap, drawn in unit_cap itself, is left floating.
make check-rings must fail.
"""

import subprocess

import klayout.db as db

CELL = "unit_cap"
GDS = f"build/gds/{CELL}.gds"

print("unit_cap_dummy_deleted: make", flush=True)
subprocess.run(["make"], check=True)

# find the bottom row of units
layout = db.Layout()
layout.read(GDS)
cell = layout.cell(CELL)
units = [instance for instance in cell.each_inst() if instance.cell.name.startswith("mim_")]
lowest = min(instance.trans.disp.y for instance in units)
row = sorted((instance for instance in units if instance.trans.disp.y == lowest),
             key=lambda instance: instance.trans.disp.x)
if len(row) != 3:
    raise SystemExit(f"expected 3 units in the bottom row of {CELL}, found {len(row)}")

# delete the middle one
print(f"unit_cap_dummy_deleted: deleting the unit at {row[1].trans.disp} from {GDS}", flush=True)
row[1].delete()
layout.write(GDS)
