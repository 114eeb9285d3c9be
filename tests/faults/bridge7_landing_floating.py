"""Deliberate test bug, planted by signoff in a copy of the project.

After make it deletes one via4 from build/gds/cap_array_bridge7.gds: the one
of the MSB node's landing in the lowest row gap of the rightmost column, a
landing that no top plate reaches. Its met4 is then left floating beside the
units of that column. make check-rings must fail.
"""

import subprocess

import klayout.db as db

CELL = "cap_array_bridge7"
GDS = f"build/gds/{CELL}.gds"

print("bridge7_landing_floating: make", flush=True)
subprocess.run(["make"], check=True)

# the landings' via4 lie above y = 0, the bridge trim's below it
layout = db.Layout()
layout.read(GDS)
cell = layout.cell(CELL)
via4 = cell.shapes(layout.find_layer(71, 44))
landings = [shape for shape in via4.each() if shape.bbox().bottom > 0]
if not landings:
    raise SystemExit(f"no via4 landing found in {CELL}")
lowest = min(shape.bbox().bottom for shape in landings)
cut = max((shape for shape in landings if shape.bbox().bottom == lowest), key=lambda shape: shape.bbox().left)

# delete the cut
print(f"bridge7_landing_floating: deleting the via4 {cut.bbox()} from {GDS}", flush=True)
via4.erase(cut)
layout.write(GDS)
