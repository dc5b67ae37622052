# Adds nSD and EXTBlock over every rhigh of a GDS written by Magic, in place:
#   python3 layout/rhigh_marks.py GDS
# Magic writes rhigh with pSD alone, while the kit's rhigh carries nSD and
# EXTBlock over the same outline. A resistor is a PolyRes shape, and its
# outline is the pSD shape of the same cell that touches it.
import sys
import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
psd = layout.layer(*PSD)
nsd = layout.layer(*NSD)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)

marked = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    outline = db.Region(cell.shapes(psd)).interacting(bodies)
    if outline.is_empty():
        sys.exit(f"rhigh_marks: cell {cell.name} has PolyRes without pSD")
    cell.shapes(nsd).insert(outline)
    cell.shapes(extblock).insert(outline)
    marked += 1

layout.write(gds)
print(f"rhigh_marks: {marked} cells marked in {gds}")
