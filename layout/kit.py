#!/usr/bin/env python3
# ============================================================================
# kit.py                 Kit library, layers and output of the tiles
# ============================================================================

import os
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
BUILD   = ROOT / "build/layout"

# The kit's PCell package imports its cni module from the pycell4klayout API
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as db                         # noqa: E402
import sg13g2_pycell_lib                        # noqa: E402,F401  registers SG13_dev

LIBRARY = "SG13_dev"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
# Pins carry their text on purpose 25, the one that Magic and the kit's LVS
# both read.
ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
M1_PIN  = (8, 2)
M1_TEXT = (8, 25)
METAL2  = (10, 0)
M2_PIN  = (10, 2)
M2_TEXT = (10, 25)
VIA1    = (19, 0)
NWELL   = (31, 0)
PSD     = (14, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
M3_PIN  = (30, 2)
M3_TEXT = (30, 25)
VIA3    = (49, 0)
METAL4  = (50, 0)
M4_PIN  = (50, 2)
M4_TEXT = (50, 25)
VIA4    = (66, 0)
METAL5  = (67, 0)
M5_PIN  = (67, 2)
M5_TEXT = (67, 25)

# The substrate tie's PCell draws this marker with its Activ
SUBSTRATE = (40, 0)

PIN = 0.48


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Canvas:
    """Boxes, labels, pins and instances of one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(name, db.DTrans(x, y)))

    def pin(self, name, x, y, metal=METAL2, pin=M2_PIN, text=M2_TEXT, w=PIN, h=PIN):
        for layer in (metal, pin):
            self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.text(text, name, x, y)

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write(draw, name):
    """Draw one tile into a fresh layout and write build/layout/NAME.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    path = BUILD / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    cell.write(str(path), options)
    box = cell.dbbox()
    print(f"{path.relative_to(ROOT)}: {name}, {box.width():.2f} x {box.height():.2f} um with rails and taps")
    return path
