#!/usr/bin/env python3
# ============================================================================
# delay_dummy.py         Delay cell tile with every terminal on a rail
# ============================================================================

from kit import LIBRARY, PIN, Canvas, db, write
import kit
import delay_cell as cell

CELL = "delay_dummy"

# Nets of the cell's poly, contacts and Metal1 that are kept as drawn
KEPT = ("vssa", "foot", "vdda", "vbn")

# ----------------------------------------------------------------------------
# Ties, (x1, y1, x2, y2) in um
# ----------------------------------------------------------------------------
# The cell's in poly would join both gates, so each gate gets its own stub,
# the NMOS one just below the cell's in contact and the PMOS one just above.
# Each stub passes 0.07 um from its own transistor's Activ (Gat.d).
POLY = [
    (0.76, 2.56, 1.06, 2.86),                   # xmn gate
    (1.06, 2.71, 1.73, 2.86),
    (0.76, 3.06, 1.06, 3.36),                   # xmp gate
    (1.06, 3.06, 1.73, 3.19),
]

CONTACTS = [
    (0.83, 2.63, 0.99, 2.79),
    (0.83, 3.13, 0.99, 3.29),
]

METAL1 = {
    "vssa": [(0.78, 0.00, 1.04, 2.84),          # xmn gate
             (2.45, 0.00, 2.61, 0.42),          # foot
             (1.815, 1.80, 2.025, 2.64),        # xmn drain onto foot
             (3.03, 1.62, 3.19, 1.82)],         # footer gate onto its source
    "vdda": [(0.78, 3.08, 1.04, 5.04),          # xmp gate
             (1.84, 3.96, 2.00, 4.80)],         # xmp drain
}

# The cell's Metal2 stays, with in tied to VDDA and out and vbn to VSSA
VIAS = [(0.91, 3.60), (1.92, 2.00), cell.VIAS["vbn"]]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(layout):
    tile = Canvas(layout, layout.create_cell(CELL))

    # devices and taps, as in the cell
    for _, pcell, params, (x, y) in cell.DEVICES:
        tile.place(layout.create_cell(pcell, LIBRARY, params), db.DTrans(x, y))

    # rails and well
    for name, y in (("VSSA", 0.0), ("VDDA", cell.HEIGHT)):
        tile.pin(name, cell.WIDTH / 2, y, kit.METAL1, kit.M1_PIN, kit.M1_TEXT, cell.WIDTH, cell.RAIL)
    tile.box(kit.NWELL, *cell.NWELL)

    # the cell's wiring on the kept nets, and all its Metal2
    for layer, nets in ((kit.POLY, cell.POLY), (kit.CONT, cell.CONTACTS), (kit.METAL1, cell.METAL1)):
        for net in KEPT:
            for rect in nets.get(net, []):
                tile.box(layer, *rect)
    for rect in cell.METAL2.values():
        tile.box(kit.METAL2, *rect)
    for x, y in cell.PINS.values():
        tile.box(kit.METAL2, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)

    # ties
    for layer, rects in ((kit.POLY, POLY), (kit.CONT, CONTACTS)):
        for rect in rects:
            tile.box(layer, *rect)
    for rects in METAL1.values():
        for rect in rects:
            tile.box(kit.METAL1, *rect)
    for x, y in VIAS:
        tile.box(kit.VIA1, x - cell.VIA / 2, y - cell.VIA / 2, x + cell.VIA / 2, y + cell.VIA / 2)

    return tile.cell


if __name__ == "__main__":
    write(draw, CELL)
