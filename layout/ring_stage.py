#!/usr/bin/env python3
# ============================================================================
# ring_stage.py          One ring stage: delay cells, tree and decoder
# ============================================================================
#
# The tree sits at the bottom, the eight delay cells abut in a row on its top
# VSSA rail, and the select driver stands right of the tree's lower row with a
# routing gap between them. Power straps run up a strip at the right edge.

from kit import (ACTIV, M3_PIN, M3_TEXT, M4_PIN, M4_TEXT, METAL1, METAL2, METAL3,
                 METAL4, PIN, PSD, SUBSTRATE, VIA1, VIA2, VIA3, db, write)
import kit
import delay_cell
import select_driver
import tg_mux8

CELL = "ring_stage"

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------
CUT  = 0.19
PAD  = 0.30
WIRE = 0.24
BUS  = 0.40
RAIL = 0.48

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The tree is lifted 0.36 um off the bottom edge, so that a VSSA shield on
# Metal2 fits on the edge between its lowest track and that of the mirrored
# stage below (Metal2 width and space).
#
# The cells stand 0.04 um above the tree's top rail, so that the pSD of their
# substrate ties keeps 0.30 um from the tree's leaf NMOS gates (pSD.j). Both
# rails still overlap. The pSD gap of 0.29 um between a cell's tie and the
# tree's tie at the seam is filled (pSD.b).
COLUMN   = delay_cell.WIDTH
ROW      = delay_cell.HEIGHT
LIFT     = 0.36
RISE     = 0.04
TREE     = (0.0, LIFT)
CELLS_Y  = LIFT + tg_mux8.HEIGHT + RISE
DRIVER   = (34.56, LIFT)
STRIP_X  = DRIVER[0] + select_driver.WIDTH
WIDTH    = STRIP_X + 1.92
HEIGHT   = CELLS_Y + ROW

VSSA_Y = (LIFT, CELLS_Y)
VDDA_Y = (LIFT + ROW, HEIGHT)

# ----------------------------------------------------------------------------
# Tile pins, in their own frames
# ----------------------------------------------------------------------------
CELL_IN  = (0.91, 4.32)
CELL_OUT = (1.92, 0.36)
CELL_VBN = (3.12, 2.00)

TREE_IN_Y    = 9.84
TREE_TIES    = [COLUMN * (2 * j + 1) for j in range(4)]
TREE_OUT     = (15.36, 1.46)
TREE_SEL_X   = 30.08
TREE_SELECTS = {"sel0n": 8.68, "sel0p": 7.96, "sel1n": 7.24, "sel1p": 6.52,
                "b1":    3.62, "b1n":   2.90, "b2":    2.18, "b2n":   0.70}

DRIVER_SELECTS = {"sel0n": (0.64, 4.48), "sel0p": (1.34, 3.92),
                  "sel1n": (0.64, 3.36), "sel1p": (1.34, 2.80),
                  "b1":    (0.64, 2.24), "b1n":   (1.34, 1.68),
                  "b2":    (0.64, 1.12), "b2n":   (1.34, 0.56)}
DRIVER_INPUTS  = {"c1": (2.41, 1.96), "c2": (4.53, 1.40),
                  "ev": (6.42, 1.50), "c0": (8.08, 2.10)}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Select lines keep the same top-to-bottom order at both ends, so each takes
# one L of Metal3 out of the driver, a column in the gap and a run into the
# tree. The highest line takes the column nearest the driver.
SELECT_ORDER = ["b2n", "b2", "b1n", "b1", "sel1p", "sel1n", "sel0p", "sel0n"]
SELECT_X0    = 30.96
SELECT_PITCH = 0.48

# Decoder inputs climb over the driver and turn right to the edge, the
# leftmost one highest.
INPUT_TURNS = {"c1": 9.36, "c2": 8.64, "ev": 7.92, "c0": 7.20}

# The ring nodes land on the in bus and on the out stub from the array's
# Metal4 tracks: nodes that run down the column at NODE_X[0], those that run
# up at NODE_X[1]. The two tracks lie over the outputs of the cells either
# side of the tree's root, so that they cross the same structures.
#
# vbn leaves on Metal4 in the routing gap beside the tree. At the first cell
# seam its trunk lay over the tree's left end and took 0.03 fF from l0 and
# 0.015 fF from each of o1 and m0 that the mirrored nodes on the right lacked.
IN_Y    = CELLS_Y + CELL_IN[1]
VBN_Y   = CELLS_Y + CELL_VBN[1]
OUT_Y   = LIFT + TREE_OUT[1]
NODE_X  = (TREE_OUT[0] - COLUMN / 2, TREE_OUT[0] + COLUMN / 2)
VBN_X   = (tg_mux8.WIDTH + DRIVER[0]) / 2

# The in bus and the vbn line reach as far past the outputs of both end cells
# as past their own via columns, so that cells 0 and 7 see both lines as the
# inner cells do.
IN_SPAN  = (CELL_IN[0], 7 * COLUMN + 2 * CELL_OUT[0] - CELL_IN[0])
VBN_SPAN = (2 * CELL_OUT[0] - CELL_VBN[0], VBN_X)

# Metal2 straps in the strip at the right edge
VSSA_X = STRIP_X + 0.60
VDDA_X = STRIP_X + 1.56
STRAP  = 0.72

# Ring-node shields. Stacked stages face each other across both edges: the
# trees' out wires across the bottom edge, the in buses across the top. In
# the ring, nodes k and k + 4 switch together in opposite directions, and
# without the shields the coupling between facing nodes shifted tf - tr of
# the odd stages against the even ones by 350 ps in the extracted array.
OUT_SHIELD = (0.40, 30.32)      # span of the tree's Metal2 tracks
OUT_TIES   = (0.60, 15.36, 30.12)
STUB_TIES  = (13.10, 17.60)     # Metal3 shield under the out stubs, onto Metal2
IN_SHIELD  = (0.40, 45.60)      # stops short of the array's VSSA pin

# The cells' in pins on Metal2 face those of the mirrored row across the
# VDDA rail, and the out stubs on Metal3 those of the mirrored stage across
# the bottom edge, so both get a line of their own layer on the edge too.
EDGE_LINE = 0.30


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Canvas(kit.Canvas):
    def wire(self, layer, points, width=WIRE):
        """Manhattan wire through points, square ends half a width past each."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def via(self, cut, below, above, x, y):
        half = CUT / 2
        self.box(cut, x - half, y - half, x + half, y + half)
        for layer in (below, above):
            self.box(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell(CELL)
    stage = Canvas(layout, cell)

    # tiles
    stage.place(tg_mux8.draw(layout), db.DTrans(*TREE))
    cell_tile = delay_cell.draw(layout)
    for k in range(8):
        stage.place(cell_tile, db.DTrans(k * COLUMN, CELLS_Y))
    stage.place(select_driver.draw(layout), db.DTrans(*DRIVER))

    # rails across the gap and the strip
    for y in (VSSA_Y[0], VDDA_Y[0]):
        for x1, x2 in ((tg_mux8.WIDTH, DRIVER[0]), (STRIP_X, WIDTH)):
            stage.box(METAL1, x1, y - RAIL / 2, x2, y + RAIL / 2)
    stage.box(METAL1, tg_mux8.WIDTH, LIFT + tg_mux8.HEIGHT - RAIL / 2, WIDTH, CELLS_Y + RAIL / 2)
    stage.box(METAL1, tg_mux8.WIDTH, HEIGHT - RAIL / 2, WIDTH, HEIGHT + RAIL / 2)

    # power straps, full height so that stacked stages continue them
    for x, rails in ((VSSA_X, VSSA_Y), (VDDA_X, VDDA_Y)):
        stage.box(METAL2, x - STRAP / 2, 0, x + STRAP / 2, HEIGHT + RAIL / 2)
        for y in rails:
            for dx in (-0.205, 0.205):
                stage.box(VIA1, x + dx - CUT / 2, y - CUT / 2, x + dx + CUT / 2, y + CUT / 2)

    # pSD between the tree's top ties and the cells' ties
    for x in TREE_TIES:
        stage.box(PSD, x + 0.28, CELLS_Y - 0.18, x + 0.57, CELLS_Y + 0.18)

    # The driver's substrate tie stops 0.21 um above the bottom edge, where a
    # mirrored stage below puts its own. Both are run down to the edge to
    # merge (Act.b, pSD.b).
    tie_x = DRIVER[0] + select_driver.WIDTH / 2
    for layer, half, low, top in ((ACTIV, 0.50, 0, LIFT - 0.14),
                                  (SUBSTRATE, 0.50, 0, LIFT - 0.14),
                                  (PSD, 0.53, -0.03, LIFT - 0.17)):
        stage.box(layer, tie_x - half, low, tie_x + half, top)

    # node shields: VSSA on the bottom edge, tied down to the tree's rail,
    # and VDDA over the top rail, tied down to it
    stage.box(METAL1, 0, -WIRE / 2 - 0.02, tg_mux8.WIDTH, LIFT)
    stage.wire(METAL2, [(OUT_SHIELD[0], 0), (OUT_SHIELD[1], 0)])
    for x in OUT_TIES:
        stage.box(VIA1, x - CUT / 2, -CUT / 2, x + CUT / 2, CUT / 2)
    stage.wire(METAL3, [(IN_SHIELD[0], HEIGHT), (IN_SHIELD[1], HEIGHT)], BUS)
    stage.via(VIA1, METAL1, METAL2, IN_SHIELD[1], HEIGHT)
    stage.via(VIA2, METAL2, METAL3, IN_SHIELD[1], HEIGHT)
    stage.box(METAL2, IN_SHIELD[1] - PIN / 2, HEIGHT - PIN / 2,
              IN_SHIELD[1] + PIN / 2, HEIGHT + PIN / 2)
    stage.box(METAL2, IN_SHIELD[0], HEIGHT - EDGE_LINE / 2, IN_SHIELD[1], HEIGHT + EDGE_LINE / 2)
    stage.box(METAL3, STUB_TIES[0] - EDGE_LINE / 2, -EDGE_LINE / 2,
              STUB_TIES[1] + EDGE_LINE / 2, EDGE_LINE / 2)
    for x in STUB_TIES:
        stage.box(VIA2, x - CUT / 2, -CUT / 2, x + CUT / 2, CUT / 2)

    # The tree's bottom substrate ties sit 0.08 um above the edge, too close
    # to the mirrored stage's for two pSD regions (pSD.b), so theirs merge.
    for x in tg_mux8.PTAPS_LOW:
        stage.box(PSD, x - 0.28, -0.03, x + 0.28, 0.10)

    # cell outputs onto the tree inputs, across the shared rail
    for k in range(8):
        x = k * COLUMN + CELL_OUT[0]
        stage.box(METAL2, x - PIN / 2, LIFT + TREE_IN_Y - PIN / 2,
                  x + PIN / 2, CELLS_Y + CELL_OUT[1] + PIN / 2)

    # in bus and vbn line
    for y, x0, (x1, x2) in ((IN_Y, CELL_IN[0], IN_SPAN), (VBN_Y, CELL_VBN[0], VBN_SPAN)):
        stage.wire(METAL3, [(x1, y), (x2, y)], BUS)
        for k in range(8):
            stage.via(VIA2, METAL2, METAL3, x0 + k * COLUMN, y)

    # select lines
    for index, name in enumerate(SELECT_ORDER):
        column = SELECT_X0 + index * SELECT_PITCH
        tree_y = LIFT + TREE_SELECTS[name]
        driver_x = DRIVER[0] + DRIVER_SELECTS[name][0]
        driver_y = DRIVER[1] + DRIVER_SELECTS[name][1]
        stage.via(VIA2, METAL2, METAL3, TREE_SEL_X, tree_y)
        stage.via(VIA2, METAL2, METAL3, driver_x, driver_y)
        stage.wire(METAL3, [(TREE_SEL_X, tree_y), (column, tree_y), (column, driver_y), (driver_x, driver_y)])

    # decoder inputs to the right edge
    for name, (x, y) in DRIVER_INPUTS.items():
        x, y, turn = DRIVER[0] + x, DRIVER[1] + y, LIFT + INPUT_TURNS[name]
        stage.via(VIA2, METAL2, METAL3, x, y)
        stage.wire(METAL3, [(x, y), (x, turn), (WIDTH - PIN / 2, turn)])
        stage.pin(name, WIDTH - PIN / 2, turn, METAL3, M3_PIN, M3_TEXT)

    # out stub over the tree's out track, wide enough for both node columns
    stage.via(VIA2, METAL2, METAL3, TREE_OUT[0], OUT_Y)
    stage.wire(METAL3, [(NODE_X[0], OUT_Y), (NODE_X[1], OUT_Y)])
    stage.pin("out", TREE_OUT[0], OUT_Y, METAL3, M3_PIN, M3_TEXT, PIN, WIRE)

    # in and vbn pins
    stage.pin("in", CELL_IN[0], IN_Y, METAL3, M3_PIN, M3_TEXT, PIN, BUS)
    stage.via(VIA3, METAL3, METAL4, VBN_X, VBN_Y)
    stage.pin("vbn", VBN_X, VBN_Y, METAL4, M4_PIN, M4_TEXT)

    # supply pins on the straps
    for name, x, y in (("VSSA", VSSA_X, VSSA_Y[0]), ("VDDA", VDDA_X, VDDA_Y[1])):
        stage.via(VIA2, METAL2, METAL3, x, y)
        stage.pin(name, x, y, METAL3, M3_PIN, M3_TEXT)
    return cell


if __name__ == "__main__":
    write(draw, CELL)
