#!/usr/bin/env python3
# ============================================================================
# tg_mux8.py             Tile of the eight-to-one transmission-gate tree
# ============================================================================
#
# Two rows share the VDDA rail. The upper row is mirrored and holds the eight
# leaf gates, one under each delay-cell column, and the lower row holds the
# middle and root gates. Metal1 runs vertically and Metal2 horizontally.

from kit import (LIBRARY, M1_PIN, M1_TEXT, M2_PIN, M2_TEXT, METAL1, METAL2, METAL3, NWELL,
                 PIN, POLY, CONT, VIA1, VIA2, Canvas, db, write)

CELL = "tg_mux8"

# ----------------------------------------------------------------------------
# Tile
# ----------------------------------------------------------------------------
COLUMN = 3.84
WIDTH  = 8 * COLUMN
ROW    = 5.04
HEIGHT = 2 * ROW
RAIL   = 0.48
MARGIN = 0.4
TRACK  = 0.24

# ----------------------------------------------------------------------------
# Transmission gate
# ----------------------------------------------------------------------------
# An NMOS and a PMOS are stacked in one column, joined by the a and b strips.
# Heights are given in the frame of the lower row (VSSA at 0, VDDA at ROW),
# and the leaf row is its mirror image. Offsets u run from a towards b.
# The PMOS grows downwards from a fixed top edge, so the tracks level with
# the devices keep their places whatever its width.
NMOS_W   = 0.5
PMOS_W   = 1.5
NMOS     = {"w": f"{NMOS_W}u", "l": "0.13u", "ng": "1"}
PMOS     = {"w": f"{PMOS_W}u", "l": "0.13u", "ng": "1"}
NMOS_Y   = 0.45
PMOS_TOP = 4.59
PMOS_Y   = PMOS_TOP - PMOS_W
SOURCE_U = 0.15
DRAIN_U  = 0.51
GATE_U   = 0.19
STRIP_W  = 0.16
GN_U     = 0.97
GP_U     = 1.41
GATE_GAP = 0.25         # active edge to the centre of its gate contact
GN_Y     = NMOS_Y + NMOS_W + GATE_GAP
GP_Y     = PMOS_Y - GATE_GAP
STUB_W   = 0.26
POLY_PAD = 0.30
CUT      = 0.16
VIA      = 0.19
VIA_PAD  = (0.22, 0.29)

LEAF_VIA_Y = NMOS_Y + NMOS_W / 2
TREE_VIA_Y = PMOS_TOP - 0.25

# The well starts halfway up the row, or lower where the PMOS needs its
# enclosure of 0.31 um (NW.c), with 0.09 um to spare; the NMOS keeps its
# 0.31 um to the well (NW.d).
WELL_Y = min(ROW / 2, PMOS_Y - 0.40)

# Metal2 track heights in the row frame. The select tracks are 0.72 apart, so
# that their 0.48 um pins at the right edge keep the Metal2 spacing. The tree
# nodes l and m run level with the devices, as far from the select tracks as
# the row allows, to keep their coupling low.
#
# The out track runs between b2n and b2, at the same distance from both. On
# the row's edge it had b2n alone beside it, which took 1.53 fF from the ring
# node against 0.30 fF on b2. The bounce of b2n then moved the NMOS gate of
# the left root and the PMOS gate of the right one, and the left half of the
# row read about 2 ps more tf - tr than the right half at tt.
LEAF_TRACKS = {"sel0n": 1.40, "sel0p": 2.12, "sel1n": 2.84, "sel1p": 3.56, "l": TREE_VIA_Y}
TREE_TRACKS = {"b1": 3.62, "b1n": 2.90, "b2": 2.18, "b2n": LEAF_VIA_Y, "m": TREE_VIA_Y, "out": 1.46}
SELECTS     = ["sel0n", "sel0p", "sel1n", "sel1p", "b1", "b1n", "b2", "b2n"]

# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------
# The ntap1 is drawn 1 um square, because its nBuLay must be 1 um wide (NBL.a).
NTAP       = ("1u", "1u")
NTAPS      = [WIDTH / 2]
PTAPS_LOW  = [1.6, 6.0, WIDTH / 2, WIDTH - 6.0, WIDTH - 1.6]
PTAPS_HIGH = [COLUMN * (2 * j + 1) for j in range(4)]

# ----------------------------------------------------------------------------
# Leaf-row shields
# ----------------------------------------------------------------------------
# Metal1 strips hang from the top VSSA rail between the leaf pairs and at both
# ends of the row, so that every leaf input has its pair partner on one side
# and a VSSA strip on the other. Before them the inputs facing across a gap
# between pairs coupled 0.073 fF to each other, and the two end inputs had no
# such neighbour. The neighbours switch faster, being unloaded, and help the
# selected input, so the end positions read up to 2.7 ps more tf - tr at tt.
# The end strips stand 0.24 um inside the tile edges.
SHIELDS      = [0.24] + [2 * COLUMN * j for j in (1, 2, 3)] + [WIDTH - 0.24]
SHIELD_W     = 0.24
SHIELD_FOOT  = 5.70     # clear of the VDDA rail and the ntap's Metal1

# ----------------------------------------------------------------------------
# Gates and their nets
# ----------------------------------------------------------------------------
# Leaf gates are mirrored in pairs, so that each pair's node l sits halfway
# between its two b strips and all eight inputs see the same wiring.
PAIR = 2 * COLUMN

# The b1 and b1n tracks swap places over each root gate, the middle of an m
# track, so that each m runs beside both for half its length. With b1 beside
# m all along, b1 took 1.14 fF from each m against 0.50 fF on b1n, and its
# bounce set tf - tr of the positions with b1 high about 1 ps above those
# with b1 low at tt. At each twist the upper line bridges on Metal3 and the
# lower one jogs up on Metal2.
TWISTED  = ("b1", "b1n")
TWISTS   = (PAIR, 3 * PAIR)
JOG      = 0.60
VIA2_PAD = 0.30


def track_y(name, x):
    """Height of a lower-row track at x, after the twists left of x."""
    if name in TWISTED and TWISTS[0] < x < TWISTS[1]:
        name = TWISTED[1 - TWISTED.index(name)]
    return TREE_TRACKS[name]


def gates():
    leaves = [dict(name=f"xl{k}", leaf=True, x=COLUMN * k + COLUMN / 2, d=1 - 2 * (k % 2),
                   gn=f"sel{k % 2}n", gp=f"sel{k % 2}p",
                   stubs=(("sel0n", "sel1n"), ("sel0p", "sel1p")))
              for k in range(8)]
    middle = [dict(name=f"xm{j}", leaf=False, x=PAIR * j + COLUMN, d=1 - 2 * (j % 2),
                   gn="b1" if j % 2 else "b1n", gp="b1n" if j % 2 else "b1",
                   stubs=(("b1", "b1n"), ("b1", "b1n")))
              for j in range(4)]
    root = [dict(name=f"xr{j}", leaf=False, x=PAIR + 2 * PAIR * j, d=1 - 2 * j,
                 gn="b2" if j else "b2n", gp="b2n" if j else "b2",
                 stubs=(("b2", "b2n"), ("b2", "b2n")))
            for j in range(2)]
    return leaves + middle + root


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Tile(Canvas):
    def __init__(self, layout):
        super().__init__(layout, layout.create_cell(CELL))
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, LIBRARY, params)
        return self.pcells[key]

    def via(self, x, y):
        h = VIA / 2
        w, t = VIA_PAD[0] / 2, VIA_PAD[1] / 2
        self.box(VIA1, x - h, y - h, x + h, y + h)
        self.box(METAL1, x - w, y - t, x + w, y + t)

    def via2(self, x, y):
        h, p = VIA / 2, VIA2_PAD / 2
        self.box(VIA2, x - h, y - h, x + h, y + h)
        for layer in (METAL2, METAL3):
            self.box(layer, x - p, y - p, x + p, y + p)

    def twisted_track(self, name):
        half = TRACK / 2
        x, y = MARGIN, track_y(name, MARGIN)
        for twist in TWISTS:
            after = track_y(name, twist + JOG)
            if y > after:
                self.box(METAL2, x, y - half, twist - JOG, y + half)
                self.via2(twist - JOG, y)
                self.via2(twist + JOG, after)
                self.box(METAL3, twist - JOG - half, y - half, twist + JOG + half, y + half)
                self.box(METAL3, twist + JOG - half, after - half, twist + JOG + half, y + half)
                x = twist + JOG
            else:
                self.box(METAL2, x, y - half, twist + half, y + half)
                self.box(METAL2, twist - half, y - half, twist + half, after + half)
                x = twist - half
            y = after
        self.box(METAL2, x, y - half, WIDTH - MARGIN, y + half)
        return y


class Gate:
    """One transmission gate in its own (u, y) frame."""

    def __init__(self, tile, x, d, leaf):
        self.tile = tile
        self.x = x
        self.d = d
        self.leaf = leaf

    def px(self, u):
        return self.x + self.d * u

    def py(self, y):
        return HEIGHT - y if self.leaf else y

    def rect(self, spec, u1, y1, u2, y2):
        self.tile.box(spec, self.px(u1), self.py(y1), self.px(u2), self.py(y2))

    def trans(self, y):
        local = db.DTrans(db.DTrans.M90 if self.d < 0 else db.DTrans.R0, self.px(-SOURCE_U), y)
        if self.leaf:
            return db.DTrans(db.DTrans.M0, 0, HEIGHT) * local
        return local

    def draw(self, span_n, span_p):
        tile = self.tile
        tile.place(tile.pcell("nmos", **NMOS), self.trans(NMOS_Y))
        tile.place(tile.pcell("pmos", **PMOS), self.trans(PMOS_Y))

        # a and b strips
        for u in (0, DRAIN_U):
            self.rect(METAL1, u - STRIP_W / 2, NMOS_Y, u + STRIP_W / 2, PMOS_TOP)

        # Gate contacts beside b
        # The strips are too close for a contact between them, so each gate
        # runs out under b in poly. Every stub of a level reaches both of its
        # select tracks, whichever one it is tied to, so that all gates of a
        # level carry the same Metal1.
        p, c, s = POLY_PAD / 2, CUT / 2, STUB_W / 2
        for u, y, span in ((GN_U, GN_Y, span_n), (GP_U, GP_Y, span_p)):
            self.rect(POLY, GATE_U, y - p, u + p, y + p)
            self.rect(CONT, u - c, y - c, u + c, y + c)
            reach = VIA / 2 + 0.05
            low = min(min(span) - reach, y - s)
            high = max(max(span) + reach, y + s)
            self.rect(METAL1, u - s, low, u + s, high)

    def via(self, u, y):
        self.tile.via(self.px(u), self.py(y))


def draw(layout):
    tile = Tile(layout)
    end = VIA / 2 + 0.05

    # Rails and well
    for y, name in ((0, "VSSA"), (ROW, "VDDA"), (HEIGHT, "VSSA")):
        tile.pin(name, WIDTH / 2, y, METAL1, M1_PIN, M1_TEXT, WIDTH, RAIL)
    tile.box(NWELL, 0, WELL_Y, WIDTH, 2 * ROW - WELL_Y)

    # Gates
    placed = {}
    for spec in gates():
        tracks = LEAF_TRACKS if spec["leaf"] else TREE_TRACKS
        gate = Gate(tile, spec["x"], spec["d"], spec["leaf"])
        gate.draw(*([tracks[name] for name in names] for names in spec["stubs"]))
        for u, line in ((GN_U, spec["gn"]), (GP_U, spec["gp"])):
            gate.via(u, track_y(line, spec["x"]) if line in TWISTED else tracks[line])
        placed[spec["name"]] = gate

    # Select tracks
    for name in SELECTS:
        if name in TWISTED:
            y = tile.twisted_track(name)
        else:
            y = HEIGHT - LEAF_TRACKS[name] if name in LEAF_TRACKS else TREE_TRACKS[name]
            tile.box(METAL2, MARGIN, y - TRACK / 2, WIDTH - MARGIN, y + TRACK / 2)
        tile.pin(name, WIDTH - MARGIN - PIN / 2, y)

    # Inputs from the delay cells above
    for k in range(8):
        gate = placed[f"xl{k}"]
        gate.via(0, LEAF_VIA_Y)
        tile.box(METAL2, gate.x - TRACK / 2, gate.py(LEAF_VIA_Y) - end, gate.x + TRACK / 2, HEIGHT)
        tile.pin(f"in{k}", gate.x, HEIGHT - PIN / 2)

    # Leaf outputs l0..l3
    y = HEIGHT - LEAF_TRACKS["l"]
    for j in range(4):
        even, odd, middle = placed[f"xl{2 * j}"], placed[f"xl{2 * j + 1}"], placed[f"xm{j}"]
        even.via(DRAIN_U, LEAF_TRACKS["l"])
        odd.via(DRAIN_U, LEAF_TRACKS["l"])
        tile.box(METAL2, even.px(DRAIN_U) - end, y - TRACK / 2, odd.px(DRAIN_U) + end, y + TRACK / 2)
        middle.via(0, TREE_VIA_Y)
        tile.box(METAL2, middle.x - TRACK / 2, TREE_VIA_Y - end, middle.x + TRACK / 2, y + TRACK / 2)

    # Middle outputs m0 and m1
    y = TREE_TRACKS["m"]
    for j in range(2):
        first, second, root = placed[f"xm{2 * j}"], placed[f"xm{2 * j + 1}"], placed[f"xr{j}"]
        first.via(DRAIN_U, y)
        second.via(DRAIN_U, y)
        root.via(0, y)
        tile.box(METAL2, first.px(DRAIN_U) - end, y - TRACK / 2, second.px(DRAIN_U) + end, y + TRACK / 2)

    # Output, taken up to Metal3 at the middle of its track
    y = TREE_TRACKS["out"]
    left, right = placed["xr0"], placed["xr1"]
    left.via(DRAIN_U, y)
    right.via(DRAIN_U, y)
    tile.box(METAL2, left.px(DRAIN_U) - end, y - TRACK / 2, right.px(DRAIN_U) + end, y + TRACK / 2)
    tile.pin("out", WIDTH / 2, y, h=TRACK)

    # Leaf-row shields
    for x in SHIELDS:
        tile.box(METAL1, x - SHIELD_W / 2, SHIELD_FOOT, x + SHIELD_W / 2, HEIGHT)

    # Substrate and well ties
    ptap = tile.pcell("ptap1", w="0.5u", l="0.5u")
    ntap = tile.pcell("ntap1", w=NTAP[0], l=NTAP[1])
    for y, xs in ((0, PTAPS_LOW), (HEIGHT, PTAPS_HIGH)):
        for x in xs:
            tile.place(ptap, db.DTrans(x - 0.25, y - 0.25))
    for x in NTAPS:
        w, h = (float(v[:-1]) for v in NTAP)
        tile.place(ntap, db.DTrans(x - w / 2, ROW - h / 2))

    return tile.cell


if __name__ == "__main__":
    write(draw, CELL)
