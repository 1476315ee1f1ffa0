#!/usr/bin/env python3
# ============================================================================
# delay_array.py         Eight ring stages stacked in one column
# ============================================================================
#
# Stages are stacked 0, 7, 1, 6, 2, 5, 3, 4 from the top, and 4 to 7 are
# mirrored, so that neighbours share a rail. Each ring node then runs on one
# Metal5 track across exactly one stage: nodes that go down the column use
# the left track, nodes that go up the right one. A down and an up node both
# cross every boundary between two stages, so one x cannot serve both. The
# power straps of the stages continue from stage to stage and join all rails.

from kit import (M3_PIN, M3_TEXT, M4_PIN, M4_TEXT, M5_PIN, M5_TEXT, METAL1, METAL2,
                 METAL3, METAL4, METAL5, PIN, VIA1, VIA2, VIA3, VIA4, db, write)
import delay_dummy
import ring_stage as stage
from ring_stage import CUT, WIRE, Canvas

CELL = "delay_array"

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------
ORDER  = [0, 7, 1, 6, 2, 5, 3, 4]
PITCH  = stage.HEIGHT
WIDTH  = stage.WIDTH
HEIGHT = len(ORDER) * PITCH

DOWN, UP = stage.NODE_X

# Every node track is as long as a stage plus the reach of the out stub and
# of the in bus into their own stages. The two that land on a stage next to
# the column's end run on past its in bus by that much, off the column.
TRACK = PITCH + stage.OUT_Y + (PITCH - stage.IN_Y)

# A node track crosses the cells and the tree of a stage that it does not
# drive. Drawn on Metal4 over them, n1 and n5, which switch together in
# opposite directions, each coupled 0.4 fF into the other's load cells, and
# tf - tr of stages 1 and 5 rose by about 30 ps. The tracks run on Metal5
# over a VSSA strip on Metal4, open only around the via stacks that land the
# nodes, and the strips are tied to VSSA at the column's top.
SHIELD = 0.66                   # half width of a strip
HOLE   = 0.42                   # half width of the opening at a via stack
LAND   = 0.40                   # Metal4 of a via stack, for its area (M4.d)

# The two strips lie over the outputs of cells 3 and 4 and gave them 0.08 fF
# more to VSSA than cells 1, 2, 5 and 6, about what the end cells 0 and 7
# take at the row's ends. Plain strips of the same width lie over cells 1, 2,
# 5 and 6 too, so that every cell output sees the same.
FILLERS = [stage.COLUMN * k + stage.CELL_OUT[0] for k in (1, 2, 5, 6)]


def mirrored(k):
    return k >= 4


def to_array(k, y):
    """Array y of a stage-local y in stage k."""
    slot = ORDER.index(k)
    base = (len(ORDER) - 1 - slot) * PITCH
    return base + PITCH - y if mirrored(k) else base + y


def placement(k):
    slot = ORDER.index(k)
    if mirrored(k):
        return db.DTrans(db.DTrans.M0, 0, (len(ORDER) - slot) * PITCH)
    return db.DTrans(0, (len(ORDER) - 1 - slot) * PITCH)


# ----------------------------------------------------------------------------
# Ring nodes
# ----------------------------------------------------------------------------

def node_route(k):
    """Track x, out and in ends, far end of the track, and the pin's y for n_k."""
    source = to_array(k, stage.OUT_Y)
    sink = to_array((k + 1) % 8, stage.IN_Y)
    step = 1 if sink > source else -1
    x = UP if step > 0 else DOWN
    end = source + step * TRACK

    # the stage that the track crosses whole, where the pin leaves
    low, high = sorted((source, end))
    slot_base = next(PITCH * j for j in range(len(ORDER))
                     if low <= PITCH * j and PITCH * (j + 1) <= high)
    return x, source, sink, end, slot_base + PITCH / 2


# ----------------------------------------------------------------------------
# Dummy rows
# ----------------------------------------------------------------------------
# The cell rows of stages 0 and 4 face the column's ends with their VDDA rail,
# where every other row faces a row of cells. A row of dummy cells beyond
# each end shares that rail, mirrored as the stages are. Its far VSSA rail
# runs on to the strip, and both straps continue across it, as they would in
# a further stage.
ROW = stage.ROW


def dummy_row(layout):
    cell = layout.create_cell("delay_dummy_row")
    row = Canvas(layout, cell)

    tile = delay_dummy.draw(layout)
    for j in range(8):
        row.place(tile, db.DTrans(j * stage.COLUMN, 0))

    row.box(METAL1, 8 * stage.COLUMN, -stage.RAIL / 2, WIDTH, stage.RAIL / 2)
    for x in (stage.VSSA_X, stage.VDDA_X):
        row.box(METAL2, x - stage.STRAP / 2, -stage.RAIL / 2, x + stage.STRAP / 2, ROW)
    for dx in (-0.205, 0.205):
        x = stage.VSSA_X + dx
        row.box(VIA1, x - CUT / 2, -CUT / 2, x + CUT / 2, CUT / 2)
    return cell


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell(CELL)
    array = Canvas(layout, cell)

    # stages
    ring = stage.draw(layout)
    for k in ORDER:
        array.place(ring, placement(k))

    # dummy rows, VDDA on the column's ends
    ends = dummy_row(layout)
    array.place(ends, db.DTrans(db.DTrans.M0, 0, HEIGHT + ROW))
    array.place(ends, db.DTrans(0, -ROW))

    # ring nodes, each with a stub to its pin on the left edge
    stacks = {DOWN: [], UP: []}
    for k in range(8):
        x, source, sink, end, pin_y = node_route(k)
        for y in (source, sink):
            array.via(VIA3, METAL3, METAL4, x, y)
            array.via(VIA4, METAL4, METAL5, x, y)
            array.box(METAL4, x - LAND / 2, y - LAND / 2, x + LAND / 2, y + LAND / 2)
            stacks[x].append(y)
        array.wire(METAL5, [(x, source), (x, end)])
        array.wire(METAL5, [(PIN / 2, pin_y), (UP, pin_y)])
        array.pin(f"n{k}", PIN / 2, pin_y, METAL5, M5_PIN, M5_TEXT)

    # track shields, solid at the sides and open around each stack
    low, high = -ROW / 2, HEIGHT + ROW / 2
    for x, landings in stacks.items():
        for side in (-1, 1):
            array.box(METAL4, x + side * HOLE, low, x + side * SHIELD, high)
        edges = [low] + [y + sign * HOLE for y in sorted(landings) for sign in (-1, 1)] + [high]
        for y1, y2 in zip(edges[::2], edges[1::2]):
            array.box(METAL4, x - HOLE, y1, x + HOLE, y2)

    # plain strips over the other inner cells
    for x in FILLERS:
        array.box(METAL4, x - SHIELD, low, x + SHIELD, high)

    # The strips join a Metal4 line over the top dummy row. It drops to
    # Metal3 before the vbn trunk, to keep Metal4 above the vbn pin free, and
    # runs on to the VSSA strap.
    tie_y = high - SHIELD
    drop_x = stage.VBN_X - 2 * SHIELD
    array.box(METAL4, min(FILLERS) - SHIELD, tie_y - SHIELD / 2, drop_x + PIN / 2, tie_y + SHIELD / 2)
    array.via(VIA3, METAL3, METAL4, drop_x, tie_y)
    array.box(METAL3, drop_x - PIN / 2, tie_y - PIN / 2, stage.VSSA_X + PIN / 2, tie_y + PIN / 2)
    array.via(VIA2, METAL2, METAL3, stage.VSSA_X, tie_y)

    # vbn trunk
    array.wire(METAL4, [(stage.VBN_X, 0), (stage.VBN_X, HEIGHT)])
    array.pin("vbn", stage.VBN_X, HEIGHT - PIN / 2, METAL4, M4_PIN, M4_TEXT, WIRE, PIN)

    # challenge bits and EV of each stage on the right edge
    for k in range(8):
        names = {"c0": f"c{3 * k}", "c1": f"c{3 * k + 1}", "c2": f"c{3 * k + 2}", "ev": f"ev{k}"}
        for port, name in names.items():
            y = to_array(k, stage.LIFT + stage.INPUT_TURNS[port])
            array.pin(name, WIDTH - PIN / 2, y, METAL3, M3_PIN, M3_TEXT)

    # An in bus faces every in bus across a shared VDDA rail, except at the
    # column's ends. A line of its shape on VDDA, with the cells' input pins
    # under it, stands in there, so that n3 and n7 see nearly the same
    # neighbour as the other nodes.
    reach = PITCH - stage.IN_Y
    for y, edge in ((HEIGHT + reach, HEIGHT), (-reach, 0.0)):
        array.wire(METAL3, [(stage.CELL_IN[0], y), (stage.VDDA_X, y)], stage.BUS)
        array.box(METAL2, stage.VDDA_X - stage.STRAP / 2, min(y, edge),
                  stage.VDDA_X + stage.STRAP / 2, max(y, edge))
        array.via(VIA2, METAL2, METAL3, stage.VDDA_X, y)
        for j in range(8):
            x = stage.CELL_IN[0] + j * stage.COLUMN
            array.box(METAL2, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
            array.via(VIA2, METAL2, METAL3, x, y)

    # supply pins at the column's top
    array.pin("VDDA", stage.VDDA_X, HEIGHT, METAL3, M3_PIN, M3_TEXT)
    array.via(VIA2, METAL2, METAL3, stage.VSSA_X, HEIGHT - PIN / 2)
    array.pin("VSSA", stage.VSSA_X, HEIGHT - PIN / 2, METAL3, M3_PIN, M3_TEXT)
    return cell


if __name__ == "__main__":
    write(draw, CELL)
