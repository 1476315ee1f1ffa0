#!/usr/bin/env python3
# ============================================================================
# delay_cell.py          Tile of the current-starved delay cell
# ============================================================================

from kit import LIBRARY, db, write
import kit

CELL = "delay_cell"

# ----------------------------------------------------------------------------
# Tile frame
# ----------------------------------------------------------------------------
WIDTH  = 3.84
HEIGHT = 5.04
RAIL   = 0.48

LAYERS = {
    "activ":       kit.ACTIV,
    "poly":        kit.POLY,
    "cont":        kit.CONT,
    "metal1":      kit.METAL1,
    "metal1.pin":  kit.M1_PIN,
    "metal1.text": kit.M1_TEXT,
    "via1":        kit.VIA1,
    "metal2":      kit.METAL2,
    "metal2.pin":  kit.M2_PIN,
    "metal2.text": kit.M2_TEXT,
    "nwell":       kit.NWELL,
}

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
# Wiring, (x1, y1, x2, y2) in um
# ----------------------------------------------------------------------------
POLY = [
    (0.76, 2.80, 1.73, 3.10),                   # in, joins both gates
    (2.14, 1.78, 2.92, 2.02),                   # vbn, joins the footer fingers
    (2.92, 1.78, 3.27, 2.10),
]

CONTACTS = [
    (0.83, 2.87, 0.99, 3.03),                   # in
    (3.04, 1.87, 3.20, 2.03),                   # vbn
]

METAL1 = [
    (1.87, 0.00, 2.03, 0.42),                   # footer sources to VSSA
    (3.03, 0.00, 3.19, 0.42),
    (2.45, 1.62, 2.61, 1.96),                   # foot
    (1.33, 1.80, 2.61, 1.96),
    (1.33, 1.80, 1.49, 2.14),
    (1.84, 2.14, 2.00, 3.96),                   # out
    (1.815, 2.80, 2.025, 3.10),
    (1.33, 3.96, 1.49, 4.80),                   # xmp source to VDDA
    (0.78, 2.75, 1.04, 3.15),                   # in
    (2.99, 1.82, 3.25, 2.18),                   # vbn
]

VIAS = [(0.91, 2.95), (1.92, 2.95), (3.12, 2.00)]
VIA  = 0.19

METAL2 = [
    (0.67, 2.80, 1.15, 4.56),                   # in
    (1.78, 0.12, 2.06, 3.10),                   # out
]

# Pins are 0.48 um squares on Metal2, text on 10/25 where both the kit's LVS
# deck and Magic pick it up. The array drops vbn and in from Metal3 lines.
PINS = {
    "in":  (0.91, 4.32),
    "out": (1.92, 0.36),
    "vbn": (3.12, 2.00),
}
PIN = 0.48

NWELL = (0.00, 2.95, WIDTH, 5.54)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell(CELL)
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))

    # devices, one PCell each
    for _, pcell, params, (x, y) in DEVICES:
        device = layout.create_cell(pcell, LIBRARY, params)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))

    # rails and well
    for name, y in (("VSSA", 0.0), ("VDDA", HEIGHT)):
        for shape in ("metal1", "metal1.pin"):
            box(shape, 0.0, y - RAIL / 2, WIDTH, y + RAIL / 2)
        cell.shapes(layer["metal1.text"]).insert(db.DText(name, db.DTrans(WIDTH / 2, y)))
    box("nwell", *NWELL)

    # wiring
    for rect in POLY:
        box("poly", *rect)
    for rect in CONTACTS:
        box("cont", *rect)
    for rect in METAL1:
        box("metal1", *rect)
    for x, y in VIAS:
        box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for rect in METAL2:
        box("metal2", *rect)

    # pins
    for name, (x, y) in PINS.items():
        square = (x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
        box("metal2", *square)
        box("metal2.pin", *square)
        cell.shapes(layer["metal2.text"]).insert(db.DText(name, db.DTrans(x, y)))

    return cell


if __name__ == "__main__":
    write(draw, CELL)
