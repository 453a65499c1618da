# KLayout (klayout -b -r xor.py -rd kit=HD.gds -rd ours="A.gds:CELL B.gds:CELL ..." -rd result=OUT):
# XOR of diffusion, poly, li1 and met1 of each of our cells against every cell of the kit
# library (cells named sky130_fd_sc_hd__*), both at their own origin. Out lines:
#   equal OURS N KITCELL...        all four layers XOR to nothing against these kit cells
#   closest OURS N KITCELL AREA    no kit cell equal; the one with the least XOR area (um2)
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]   # diff, poly, li1, met1


def regions(ly, cell):
    mag = ly.dbu / 0.001            # to a common 1 nm database unit
    t = pya.ICplxTrans(mag)
    rs = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = pya.Region()
        if li is not None:
            r = pya.Region(cell.begin_shapes_rec(li)).transformed(t)
        r.merge()
        rs.append(r)
    return rs


kly = pya.Layout()
kly.read(kit)
kits = {}
for c in kly.each_cell():
    if c.name.startswith("sky130_fd_sc_hd__"):
        kits[c.name] = regions(kly, c)

out = []
for item in ours.split():
    path, name = item.rsplit(":", 1)
    ly = pya.Layout()
    ly.read(path)
    c = ly.cell(name)
    if c is None:
        out.append("missing %s %s" % (name, path))
        continue
    mine = regions(ly, c)
    equal = []
    best, barea = None, None
    for kn, kr in kits.items():
        a = 0
        for m, k in zip(mine, kr):
            a += (m ^ k).area()
        if a == 0:
            equal.append(kn)
        elif barea is None or a < barea:
            best, barea = kn, a
    if equal:
        out.append("equal %s %d %s" % (name, len(kits), " ".join(sorted(equal))))
    else:
        out.append("closest %s %d %s %.4f" % (name, len(kits), best, barea / 1e6))

with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
