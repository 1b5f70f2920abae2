#=======================================================================
# fix_rhigh.py  Add nSD and EXTBlock to Magic's rhigh cells
#=======================================================================
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). Both are
# drawn over the resistor's poly grown by 0.18 um (Rhi.c), as the kit's
# own PCell draws them. They are not copied from Magic's pSD, which also
# covers the guard ring's substrate contact.
import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
RHI_C    = 0.18

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
grow = int(round(RHI_C / layout.dbu))
index = {key: layout.layer(*key) for key in (GATPOLY, NSD, SALBLOCK, EXTBLOCK, POLYRES)}

# Only cells with a resistor body under SalBlock; rppd would need
# EXTBlock alone
fixed = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(index[POLYRES]))
    if body.is_empty() or cell.shapes(index[SALBLOCK]).is_empty():
        continue
    poly = db.Region(cell.shapes(index[GATPOLY])) + body
    cover = poly.merged().interacting(body).sized(grow).merged()
    for key in (NSD, EXTBLOCK):
        cell.shapes(index[key]).insert(cover)
    print(f"{cell.name}: nSD and EXTBlock over {cover.bbox().to_dtype(layout.dbu)}")
    fixed += 1

if fixed == 0:
    sys.exit(f"fix_rhigh: no rhigh cell in {source}")
layout.write(target)
