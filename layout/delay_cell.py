#!/usr/bin/env python3
# ============================================================================
# delay_cell.py          Tile of the current-starved delay cell
# ============================================================================

from kit import LIBRARY, Canvas, db, write
import kit

CELL = "delay_cell"

# ----------------------------------------------------------------------------
# Tile frame
# ----------------------------------------------------------------------------
WIDTH  = 3.84
HEIGHT = 5.04
RAIL   = 0.48

# ----------------------------------------------------------------------------
# Devices, origin at the lower-left corner of each Activ
# ----------------------------------------------------------------------------
# The footer's outer diffusions are its sources, so both drop straight onto
# VSSA and only the middle one (foot) has to climb to the switch above.
# The ntap1 is 0.52 um long because the nBuLay that it draws must be 1 um
# wide (NBL.a). Both taps are centred on their rails.
DEVICES = [
    ("xmf",  "nmos",  {"w": "2.4u", "l": "0.2u",  "ng": 2}, (1.80,  0.42)),
    ("xmn",  "nmos",  {"w": "0.5u", "l": "0.13u", "ng": 1}, (1.26,  2.14)),
    ("xmp",  "pmos",  {"w": "0.7u", "l": "0.13u", "ng": 1}, (1.26,  3.26)),
    ("sub",  "ptap1", {"w": "1.0u", "l": "0.3u"},           (0.60, -0.15)),
    ("well", "ntap1", {"w": "1.0u", "l": "0.52u"},          (1.42,  4.78)),
]

# ----------------------------------------------------------------------------
# Wiring by net, (x1, y1, x2, y2) in um
# ----------------------------------------------------------------------------
# The in poly joins both gates and the out strap both drains. The dummy tile
# draws its own in their place and takes the rest from these tables.
POLY = {
    "in":  [(0.76, 2.80, 1.73, 3.10)],
    "vbn": [(2.14, 1.78, 2.92, 2.02),           # joins the footer fingers
            (2.92, 1.78, 3.27, 2.10)],
}

CONTACTS = {
    "in":  [(0.83, 2.87, 0.99, 3.03)],
    "vbn": [(3.04, 1.87, 3.20, 2.03)],
}

METAL1 = {
    "vssa": [(1.87, 0.00, 2.03, 0.42),          # footer sources
             (3.03, 0.00, 3.19, 0.42)],
    "foot": [(2.45, 1.62, 2.61, 1.96),
             (1.33, 1.80, 2.61, 1.96),
             (1.33, 1.80, 1.49, 2.14)],
    "out":  [(1.84, 2.14, 2.00, 3.96),
             (1.815, 2.80, 2.025, 3.10)],
    "vdda": [(1.33, 3.96, 1.49, 4.80)],         # xmp source
    "in":   [(0.78, 2.75, 1.04, 3.15)],
    "vbn":  [(2.99, 1.82, 3.25, 2.18)],
}

VIAS = {"in": (0.91, 2.95), "out": (1.92, 2.95), "vbn": (3.12, 2.00)}
VIA  = 0.19

METAL2 = {
    "in":  (0.67, 2.80, 1.15, 4.56),
    "out": (1.78, 0.12, 2.06, 3.10),
}

# Pins are 0.48 um squares on Metal2, text on 10/25 where both the kit's LVS
# deck and Magic pick it up. The array drops vbn and in from Metal3 lines.
PINS = {
    "in":  (0.91, 4.32),
    "out": (1.92, 0.36),
    "vbn": (3.12, 2.00),
}

NWELL = (0.00, 2.95, WIDTH, 5.54)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(layout):
    tile = Canvas(layout, layout.create_cell(CELL))

    # devices, one PCell each
    for _, pcell, params, (x, y) in DEVICES:
        tile.place(layout.create_cell(pcell, LIBRARY, params), db.DTrans(x, y))

    # rails and well
    for name, y in (("VSSA", 0.0), ("VDDA", HEIGHT)):
        tile.pin(name, WIDTH / 2, y, kit.METAL1, kit.M1_PIN, kit.M1_TEXT, WIDTH, RAIL)
    tile.box(kit.NWELL, *NWELL)

    # wiring
    for layer, nets in ((kit.POLY, POLY), (kit.CONT, CONTACTS), (kit.METAL1, METAL1)):
        for rects in nets.values():
            for rect in rects:
                tile.box(layer, *rect)
    for x, y in VIAS.values():
        tile.box(kit.VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for rect in METAL2.values():
        tile.box(kit.METAL2, *rect)

    # pins
    for name, (x, y) in PINS.items():
        tile.pin(name, x, y)

    return tile.cell


if __name__ == "__main__":
    write(draw, CELL)
