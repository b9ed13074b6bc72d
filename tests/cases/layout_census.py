# Census of a written op-amp GDS as JSON on stdout, for the layout tests: run as klayout -zz -rd gds=PATH -r THIS.
# Sizes come from the drawn shapes, because the written GDS keeps no PCell parameters.

import json

import pya

ACTIV, GATPOLY, POLYRES = (1, 0), (5, 0), (128, 0)

layout = pya.Layout()
layout.read(gds)  # noqa: F821 (given by -rd)
top = layout.top_cell()


def region(cell, layer, deep=True):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index) if deep else cell.shapes(index)).merged()


def um(value):
    return round(value * layout.dbu, 3)


# poly that the top cell draws from each finger to its gate bar
bars = region(top, GATPOLY, deep=False)
transistors, capacitors, resistors = [], 0, []
for instance in top.each_inst():
    cell = instance.cell
    name = cell.name.split("$")[0]
    if name in ("nmosHV", "pmosHV"):
        gates = (region(cell, GATPOLY) & region(cell, ACTIV)).transformed(instance.trans)
        fingers = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
        sides = ""
        for box in fingers:
            touching = bars & pya.Region(box.enlarged(0, 1))
            if touching.is_empty():
                sides += "-"
            else:
                sides += "u" if touching.bbox().center().y > box.center().y else "d"
        transistors.append({
            "kind": name[:4], "x": um(instance.trans.disp.x), "y": um(instance.trans.disp.y), "fingers": len(fingers),
            "widths": sorted({um(box.height()) for box in fingers}), "lengths": sorted({um(box.width()) for box in fingers}),
            "gates": sides,
        })
    elif name == "cmim":
        capacitors += 1
    elif name == "rppd":
        body = region(cell, POLYRES).bbox()
        resistors.append({"width": um(min(body.width(), body.height())), "length": um(max(body.width(), body.height()))})

print(json.dumps({"transistors": transistors, "capacitors": capacitors, "resistors": resistors}))
