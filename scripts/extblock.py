# Adds EXTBlock (111/0) over every rppd body of a GDS in place, as the kit's PCell draws it:
# the salicide block of the resistor. Magic leaves the layer out.
# Run as: klayout -zz -rd gds=FILE -r scripts/extblock.py
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
salblock = pya.Region(top.begin_shapes_rec(layout.layer(28, 0)))
polyres = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
blocks = salblock.interacting(polyres)
if polyres.is_empty() or blocks.is_empty():
    raise RuntimeError(f"{gds}: no rppd body under a salicide block")
top.shapes(layout.layer(111, 0)).insert(blocks)
layout.write(gds)
