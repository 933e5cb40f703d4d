# EdgeSeal frame for the kit's fill, run by flow/run_flow.sh in KLayout:
#   klayout -zz -r flow/seal_frame.py -rd infile=IN.gds -rd outfile=OUT.gds -rd mode=add|remove
#
# The kit's fill macros (libs.tech/klayout/tech/scripts/filler.py) fill only the holes of
# EdgeSeal (39/0) shapes, the seal ring that a whole die carries, and a block has none. mode=add
# puts a 2 um EdgeSeal frame round the top cell's box, whose hole is then the fill region;
# mode=remove takes that frame off the filled layout and fails where the filled copy holds no
# Activ, GatPoly or Metal1 to Metal5 filler (x/22). It checks presence, not growth: the
# platform's metal fill already puts filler on Metal2 to Metal5, but leaves Activ, GatPoly and
# Metal1 empty, so those three are what show that the kit's fill ran.

import sys

import pya

FRAME_DBU = 2000          # frame width in database units (2 um at 1 nm)
SEAL = (39, 0)
FILLERS = {"Activ": (1, 22), "GatPoly": (5, 22), "Metal1": (8, 22), "Metal2": (10, 22),
           "Metal3": (30, 22), "Metal4": (50, 22), "Metal5": (67, 22)}


def fail(message):
    print(f"seal_frame: {message}")
    sys.exit(1)


layout = pya.Layout()
layout.read(infile)  # noqa: F821 (given with -rd)
if len(layout.top_cells()) != 1:
    fail(f"{infile} has {len(layout.top_cells())} top cells, not one")  # noqa: F821
top = layout.top_cell()
seal = layout.layer(*SEAL)

if mode == "add":  # noqa: F821
    if not pya.Region(top.begin_shapes_rec(seal)).is_empty():
        fail(f"{infile} already has EdgeSeal shapes, which mode=remove would take away")  # noqa: F821
    box = top.bbox()
    top.shapes(seal).insert(pya.Region(box.enlarged(FRAME_DBU, FRAME_DBU)) - pya.Region(box))
    print(f"seal_frame: EdgeSeal frame round {box.to_dtype(layout.dbu)}")
elif mode == "remove":  # noqa: F821
    top.shapes(seal).clear()
    counts = []
    for name, (number, datatype) in FILLERS.items():
        index = layout.find_layer(number, datatype)
        count = 0 if index is None else pya.Region(top.begin_shapes_rec(index)).count()
        if count == 0:
            fail(f"no {name} filler ({number}/{datatype}) after the kit's fill")
        counts.append(f"{name} {count}")
    print("seal_frame: frame taken off; filler shapes: " + ", ".join(counts))
else:
    fail("mode must be add or remove")  # noqa: F821
layout.write(outfile)  # noqa: F821
