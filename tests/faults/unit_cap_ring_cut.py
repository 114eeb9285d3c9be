"""Deliberate test bug, planted by signoff in a copy of the project.

After make it deletes the lower left met3 link of unit_cap's dummy ring from
build/gds/unit_cap.gds, the link between the two lowest units of the left
ring column. The ring is then open, while its dummies stay on one VSS net
the long way round. make check-rings must fail.
"""

import subprocess

import klayout.db as db

CELL = "unit_cap"
GDS = f"build/gds/{CELL}.gds"

print("unit_cap_ring_cut: make", flush=True)
subprocess.run(["make"], check=True)

# every met3 shape of the cell itself is a link of the ring
layout = db.Layout()
layout.read(GDS)
cell = layout.cell(CELL)
met3 = cell.shapes(layout.find_layer(70, 20))
links = sorted(met3.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
if len(links) != 8:
    raise SystemExit(f"expected the 8 met3 links of the ring in {CELL}, found {len(links)}")

# delete the lowest link of the left column
link = links[0]
print(f"unit_cap_ring_cut: deleting the met3 link {link.bbox()} from {GDS}", flush=True)
met3.erase(link)
layout.write(GDS)
