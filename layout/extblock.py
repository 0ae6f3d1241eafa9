# Adds EXTBlock (111/0) over every rppd of a GDS from Magic, which leaves
# that layer out.  Run as: klayout -b -r layout/extblock.py -rd raw=IN.gds -rd out=OUT.gds
import os
import pya

if not os.path.isfile(raw):
    raise RuntimeError(f"no GDS at {raw}")
layout = pya.Layout()
layout.read(raw)
if len(layout.top_cells()) != 1:
    raise RuntimeError(f"{raw}: expected one top cell, found {len(layout.top_cells())}")
top = layout.top_cell()


def um(value):
    return int(round(value / layout.dbu))


# Each resistor body (POLYRES 128/0) with the poly of its two heads, 0.18 um
# around it (Rppd.d); neighbouring bars merge, since EXTBlock must not leave
# gaps under 0.31 um (EXTB.b)
bodies = pya.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
resistors = (bodies + poly.interacting(bodies)).merged()
if resistors.is_empty():
    raise RuntimeError(f"{raw}: no rppd found")
block = pya.Region()
for polygon in resistors.each():
    block.insert(polygon.bbox())
block = block.sized(um(0.18 + 0.16)).merged().sized(-um(0.16))

top.shapes(layout.layer(111, 0)).insert(block)
layout.write(out)
print(f"EXTBlock over {resistors.count()} rppd bodies in {out}")
