#!/usr/bin/env python3
# ============================================================================
# select_driver.py       Tile of the challenge decode, one row
# ============================================================================

from kit import (LIBRARY, M1_PIN, M1_TEXT, M2_PIN, M2_TEXT, METAL1, METAL2, NWELL, PIN,
                 POLY, CONT, VIA1, Canvas, db, write)

CELL = "select_driver"

# ----------------------------------------------------------------------------
# Row and devices (um)
# ----------------------------------------------------------------------------
WIDTH      = 11.52
ROW        = 5.04
RAIL       = 0.48
NWELL_LOW  = 3.20
NWELL_HIGH = 5.54       # up to the top of the well tie's own NWell

NMOS_Y     = 0.50       # 0.32 um above the substrate tie's pSD (pSD.j)
PMOS_Y     = 3.68       # pSD ends 0.2 um below the well tie (pSD.d1)
DRAIN_TOP  = 4.55
FIRST_X    = 0.60       # keeps the PMOS pSD 0.4 um inside the tile
GAP        = 0.25       # Activ to Activ between gates

INV_WIDTH  = 0.81
NAND_WIDTH = 1.32
INV_N      = 0.30
INV_P      = 0.60
NAND_W     = 0.60
GATE_A     = (0.34, 0.47)
GATE_B     = (0.85, 0.98)

# Metal1 columns, as offsets from the left of a device drawn unmirrored
OUTER      = (0.07, 0.23)   # diffusion contacts of the PCells
MIDDLE     = (0.58, 0.74)
FAR        = (1.09, 1.25)
INV_INPUT  = 0.20
NAND_A     = 0.52
NAND_B     = 1.12
NAND_TOP   = 0.66       # NAND output where it meets the PMOS drain

# Contacts, vias and wires
CONT_SIZE  = 0.16
POLY_PAD   = 0.30
M1_END     = 0.05
M1_WIRE    = 0.16
COLUMN     = 0.21       # Metal1 where a via lands
VIA_SIZE   = 0.19
VIA_SIDE   = 0.01
VIA_END    = 0.05
M2_SIDE    = 0.005
TRACK      = 0.20
VIA_REACH  = VIA_SIZE / 2 + VIA_END

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Each gate is (name, kind, mirrored). An inverter drawn unmirrored has its
# source and input on the left and its output on the right; a NAND has its
# output on the left. Gates that feed each other in Metal1 face each other.
GATES = [
    ("xi2", "inv",  True),
    ("xi1", "inv",  True),
    ("xi4", "inv",  True),
    ("xi3", "inv",  True),
    ("xb0", "inv",  True),
    ("xa0", "nand", False),
    ("xi0", "inv",  True),
    ("xa1", "nand", True),
    ("xb1", "inv",  False),
]

INV_CONT_Y  = 2.40
NAND_CONT_Y = {"a": 2.00, "b": 2.45}
NAND_JOG    = (3.14, 3.35)  # clears the via of sel1p at 2.80

# Output pins at the left edge, top to bottom, in two staggered columns. Each
# has a Metal2 track at its own height to the column of the gate that drives
# it; a track passes the pins of the other column 0.22 um away.
PIN_X   = (0.64, 1.34)
OUTPUTS = [
    ("sel0n", 4.48, "xb0", "out"),
    ("sel0p", 3.92, "xa0", "top"),
    ("sel1n", 3.36, "xb1", "out"),
    ("sel1p", 2.80, "xa1", "out"),
    ("b1",    2.24, "xi2", "out"),
    ("b1n",   1.68, "xi1", "out"),
    ("b2",    1.12, "xi4", "out"),
    ("b2n",   0.56, "xi3", "out"),
]

# Metal1 links between facing columns of neighbouring gates
LINKS = [
    ("xi1", "out", "xi2", "in", 1.30),
    ("xi3", "out", "xi4", "in", 1.30),
    ("xa0", "out", "xb0", "in", 1.30),
    ("xi0", "out", "xa0", "b",  2.60),
    ("xi0", "in",  "xa1", "b",  2.60),
    ("xa1", "out", "xb1", "in", 1.30),
]

# Input pins over a via on their column. Where a track ends just left of the
# column, the pin is moved right by the given offset.
EV_Y   = 1.50
INPUTS = [
    ("c1", "xi1", "in", 1.96, 0.14),
    ("c2", "xi3", "in", 1.40, 0.14),
    ("ev", "xa0", "a",  EV_Y, 0.00),
    ("c0", "xi0", "in", 2.10, 0.00),
]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Tile(Canvas):
    def device(self, name, params, x, y):
        variant = self.layout.create_cell(name, LIBRARY, params)
        self.place(variant, db.DTrans(x, y))

    def via(self, x, y, along=True):
        half = VIA_SIZE / 2
        self.box(VIA1, x - half, y - half, x + half, y + half)
        self.box(METAL1, x - half - VIA_SIDE, y - half - VIA_END, x + half + VIA_SIDE, y + half + VIA_END)
        wide, tall = (VIA_END, M2_SIDE) if along else (M2_SIDE, VIA_END)
        self.box(METAL2, x - half - wide, y - half - tall, x + half + wide, y + half + tall)

    def poly_contact(self, x, y, gate):
        half = CONT_SIZE / 2
        self.box(CONT, x - half, y - half, x + half, y + half)
        self.box(POLY, min(x - POLY_PAD / 2, gate[0]), y - POLY_PAD / 2,
                 max(x + POLY_PAD / 2, gate[1]), y + POLY_PAD / 2)

    def track(self, x1, x2, y):
        self.box(METAL2, x1, y - TRACK / 2, x2, y + TRACK / 2)


def facing(x0, width, mirrored):
    """Offsets within a device to tile x, mirrored about the device's centre."""
    return (lambda x: x0 + width - x) if mirrored else (lambda x: x0 + x)


def centre(at, span):
    return (at(span[0]) + at(span[1])) / 2


def spread(at, span):
    return sorted((at(span[0]), at(span[1])))


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
# A gate returns the x of each Metal1 column that wiring lands on: "out" and
# "in", or "out", "top", "a" and "b" for the NAND.
def inverter(tile, x0, mirrored):
    at = facing(x0, INV_WIDTH, mirrored)
    tile.device("nmos", {"w": f"{INV_N}u", "l": "0.13u", "ng": "1"}, x0, NMOS_Y)
    tile.device("pmos", {"w": f"{INV_P}u", "l": "0.13u", "ng": "1"}, x0, PMOS_Y)
    tile.box(POLY, x0 + GATE_A[0], NMOS_Y + INV_N, x0 + GATE_A[1], PMOS_Y)

    # sources to the rails
    source = centre(at, OUTER)
    tile.box(METAL1, source - M1_WIRE / 2, 0, source + M1_WIRE / 2, NMOS_Y + INV_N)
    tile.box(METAL1, source - M1_WIRE / 2, PMOS_Y + INV_P, source + M1_WIRE / 2, ROW)

    # drains
    out = centre(at, MIDDLE)
    tile.box(METAL1, out - COLUMN / 2, NMOS_Y, out + COLUMN / 2, DRAIN_TOP)

    # input above the source
    tile.poly_contact(at(INV_INPUT), INV_CONT_Y, spread(at, GATE_A))
    return {"out": out, "in": at(INV_INPUT)}


def nand(tile, x0, mirrored):
    at = facing(x0, NAND_WIDTH, mirrored)
    pair = {"w": f"{2 * NAND_W:.1f}u", "l": "0.13u", "ng": "2"}
    tile.device("nmos", pair, x0, NMOS_Y)
    tile.device("pmos", pair, x0, PMOS_Y)
    for gate in (GATE_A, GATE_B):
        tile.box(POLY, x0 + gate[0], NMOS_Y + NAND_W, x0 + gate[1], PMOS_Y)

    # NMOS source at the far end of the stack, PMOS sources at both ends
    for span, low, high in ((FAR, 0, NMOS_Y + NAND_W), (FAR, PMOS_Y + NAND_W, ROW),
                            (OUTER, PMOS_Y + NAND_W, ROW)):
        x = centre(at, span)
        tile.box(METAL1, x - M1_WIRE / 2, low, x + M1_WIRE / 2, high)

    # output up the outer column, across above the inputs, up to the PMOS
    out, top = centre(at, OUTER), at(NAND_TOP)
    tile.box(METAL1, out - M1_WIRE / 2, NMOS_Y, out + M1_WIRE / 2, NAND_JOG[1])
    tile.box(METAL1, out, NAND_JOG[0], top, NAND_JOG[1])
    tile.box(METAL1, top - COLUMN / 2, NAND_JOG[0], top + COLUMN / 2, DRAIN_TOP)

    # inputs, a next to the output and b over the NMOS source
    a, b = at(NAND_A), at(NAND_B)
    tile.poly_contact(a, NAND_CONT_Y["a"], spread(at, GATE_A))
    tile.poly_contact(b, NAND_CONT_Y["b"], spread(at, GATE_B))
    return {"out": out, "top": top, "a": a, "b": b}


# ----------------------------------------------------------------------------
# Tile
# ----------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell(CELL)
    tile = Tile(layout, cell)

    # rails, well and ties
    for name, y in (("VSSA", 0.0), ("VDDA", ROW)):
        for layer in (METAL1, M1_PIN):
            tile.box(layer, 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
        tile.text(M1_TEXT, name, WIDTH / 2, y)
    tile.box(NWELL, 0, NWELL_LOW, WIDTH, NWELL_HIGH)
    tile.device("ptap1", {"w": "1u", "l": "0.3u"}, WIDTH / 2 - 0.5, -0.15)
    # 0.52 um long, so that the tie's nBuLay is 1 um across both ways (NBL.a)
    tile.device("ntap1", {"w": "1u", "l": "0.52u"}, WIDTH / 2 - 0.5, ROW - 0.26)

    # gates
    columns, x = {}, FIRST_X
    for name, kind, mirrored in GATES:
        columns[name] = (inverter if kind == "inv" else nand)(tile, x, mirrored)
        x += (INV_WIDTH if kind == "inv" else NAND_WIDTH) + GAP

    # input columns, grown to reach whatever lands on them
    spans = {}

    def land(name, column, y, reach):
        low, high = spans.get((name, column), (y, y))
        spans[(name, column)] = (min(low, y - reach), max(high, y + reach))

    for name, kind, _ in GATES:
        for column in ("in",) if kind == "inv" else ("a", "b"):
            contact_y = INV_CONT_Y if kind == "inv" else NAND_CONT_Y[column]
            land(name, column, contact_y, CONT_SIZE / 2 + M1_END)

    # outputs
    for row, (net, y, driver, column) in enumerate(OUTPUTS):
        pin_x = PIN_X[row % 2]
        x_out = columns[driver][column]
        tile.pin(net, pin_x, y)
        tile.track(pin_x, x_out + VIA_REACH, y)
        # The top and bottom tracks lie beyond the drain column's reach: the
        # via stays on the column and a Metal2 tab runs out to the track.
        y_via = min(max(y, NMOS_Y + VIA_REACH), DRAIN_TOP - VIA_REACH)
        tile.via(x_out, y_via)
        tile.box(METAL2, x_out - VIA_REACH, min(y, y_via) - TRACK / 2,
                 x_out + VIA_REACH, max(y, y_via) + TRACK / 2)

    # links
    for source, source_column, sink, sink_column, y in LINKS:
        x1, x2 = columns[source][source_column], columns[sink][sink_column]
        tile.box(METAL1, min(x1, x2) - M1_WIRE / 2, y - M1_WIRE / 2, max(x1, x2) + M1_WIRE / 2, y + M1_WIRE / 2)
        for name, column in ((source, source_column), (sink, sink_column)):
            if column in ("in", "a", "b"):
                land(name, column, y, M1_WIRE / 2)

    # ev to the second NAND
    x1, x2 = columns["xa0"]["a"], columns["xa1"]["a"]
    tile.track(x1, x2 + VIA_REACH, EV_Y)
    tile.via(x2, EV_Y)
    land("xa1", "a", EV_Y, VIA_REACH)

    # inputs
    for net, name, column, y, offset in INPUTS:
        x_via = columns[name][column]
        tile.pin(net, x_via + offset, y)
        # a pin moved aside would leave the via's Metal2 ends sticking out
        # towards the track end, so there they point up and down
        tile.via(x_via, y, along=offset == 0)
        land(name, column, y, VIA_REACH)

    for (name, column), (low, high) in spans.items():
        x = columns[name][column]
        tile.box(METAL1, x - M1_WIRE / 2, low, x + M1_WIRE / 2, high)
    return cell


if __name__ == "__main__":
    write(draw, CELL)
