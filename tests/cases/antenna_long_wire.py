# One drawn gate of 0.5 um2 whose poly rises by a contact to a long Metal1 wire, with no diode on the net.
# The wire is 0.5 um wide and covers the contact, so the Metal1 to gate area ratio equals its length in um;
# the kit's Ant.b limit is 200. Run: klayout -zz -rd gds=OUT.gds [-rd length=UM] -r antenna_long_wire.py

import sys

import pya

CELL = "antenna_long_wire"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0)}

# dimensions in um
GATE_LENGTH = 0.5
GATE_WIDTH = 1.0
DIFFUSION = 0.6
POLY_ENDCAP = 0.3
POLY_RUN = 1.0
CONTACT = 0.16
WIRE = 0.5
LENGTH = 400.0


def nm(value):
    return int(round(value * 1000))


def main():
    values = globals()
    if "gds" not in values:
        print("antenna_long_wire.py: give -rd gds=PATH", file=sys.stderr)
        sys.exit(1)
    length = float(values.get("length", LENGTH))

    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def rect(name, left, bottom, right, top):
        box = pya.Box(nm(left), nm(bottom), nm(right), nm(top))
        cell.shapes(layout.layer(*LAYERS[name])).insert(box)

    # gate
    rect("Activ", -DIFFUSION, 0, GATE_LENGTH + DIFFUSION, GATE_WIDTH)
    rect("GatPoly", 0, -POLY_ENDCAP, GATE_LENGTH, GATE_WIDTH + POLY_RUN)

    # contact on field poly
    centre_x = GATE_LENGTH / 2
    centre_y = GATE_WIDTH + POLY_RUN - GATE_LENGTH / 2
    rect("Cont", centre_x - CONTACT / 2, centre_y - CONTACT / 2, centre_x + CONTACT / 2, centre_y + CONTACT / 2)

    # wire
    rect("Metal1", 0, centre_y - WIRE / 2, length, centre_y + WIRE / 2)

    layout.write(values["gds"])


main()
