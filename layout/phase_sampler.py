"""Gated phase sampler layout"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from draw import Block, VIA_SIZE, VIA_ENC, um

# rows, rails and tracks (um)
VSS_RAIL = (0.0, 0.6)
VDD_RAIL = (6.2, 6.8)
N_BOTTOM = 1.2
P_TOP = 5.6
TRACK = [2.6, 3.1, 3.6, 4.1]
STRIP = [6.05 + 0.5 * k for k in range(7)]
TOP_EDGE = STRIP[-1] + 0.45
PITCH = 1.1

# slice columns: origin, shared gate, PMOS and NMOS as (width, left strip, right strip)
SLICE_COLUMNS = [
    (0.5, "en", (1.0, "vdd", "gated"), (1.0, "vss", "gstack")),             # mgpb mgnb
    (1.6, "ph", (1.0, "gated", "vdd"), (1.0, "gstack", "gated")),           # mgpa mgna
    (3.85, "clkb", (0.3, "master", "mkp"), (0.5, "gated", "master")),       # mmkp2 mmtn
    (4.95, "masterb", (0.3, "mkp", "vdd"), (0.3, "vss", "mkn")),            # mmkp1 mmkn1
    (6.05, "clk", (0.8, "gated", "master"), (0.3, "mkn", "master")),        # mmtp mmkn2
    (7.15, "master", (1.0, "vdd", "masterb"), (0.5, "vss", "masterb")),     # mmip mmin
    (9.45, "clkb", (0.8, "masterb", "slave"), (0.3, "slave", "skn")),       # mstp mskn2
    (10.55, "slaveb", (0.3, "vdd", "skp"), (0.3, "skn", "vss")),            # mskp1 mskn1
    (11.65, "clk", (0.3, "skp", "slave"), (0.5, "masterb", "slave")),       # mskp2 mstn
    (12.75, "slave", (1.0, "vdd", "slaveb"), (0.5, "vss", "slaveb")),       # msip msin
    (13.85, "slaveb", (1.12, "vdd", "q"), (0.74, "vss", "q")),              # mqp mqn
]
SLICE_WIDTH = 14.9

# Gates run on Metal1 tracks and drains on Metal3 tracks. A net with both is joined
# through the Metal2 riser of one of its NMOS strips (column, side).
SLICE_GATE_TRACK = {"en": 0, "master": 0, "slave": 0, "ph": 1, "masterb": 1, "slaveb": 1,
                    "clkb": 2, "clk": 3}
SLICE_DRAIN_TRACK = {"masterb": 0, "q": 0, "slave": 1, "slaveb": 1, "gated": 2, "master": 3}
SLICE_JUNCTION = {"master": (4, "R"), "masterb": (5, "R"), "slave": (8, "R"), "slaveb": (9, "R")}
SLICE_SLOT = {"en": 2.76, "ph": 3.31, "clkb": 8.31, "clk": 8.86}

# stop buffer, each inverter as three parallel columns (3u PMOS and 1.5u NMOS in all)
BUFFER_COLUMNS = [(0.5 + PITCH * k, "stop" if k < 3 else "clkb",
                   (1.0, "vdd", "clkb" if k < 3 else "clk"),
                   (0.5, "vss", "clkb" if k < 3 else "clk")) for k in range(6)]
BUFFER_GATE_TRACK = {"stop": 2, "clkb": 3}
BUFFER_DRAIN_TRACK = {"clkb": 0, "clk": 1}
BUFFER_JUNCTION = {"clkb": (2, "R")}
BUFFER_WIDTH = 7.2

# Metal4 strip above the vdd rail. The static en bus lies between the two clock trees,
# to avoid a long run of clk beside clkb, whose coupling counts twice on opposite edges.
STRIP_TRACK = {("clkb", "branch"): 0, ("clkb", "trunk"): 1, ("clkb", "feed"): 2, "en": 3,
               ("clk", "feed"): 4, ("clk", "trunk"): 5, ("clk", "branch"): 6}

# via landings laid along the strip tracks
STRIP_LANDING = ("Metal4",)

# Metal3 tracks as wide as the via landings on them, to avoid notches between landings
TRACK_WIDTH = {"Metal1": 0.16, "Metal3": 0.29}

SUPPLY = {"vdd", "vss"}
LOCAL = {"gstack", "mkn", "mkp", "skn", "skp"}


class Cell:
    """Block drawing aimed at one cell, with the tracks collected as spans."""

    def __init__(self, block, cell):
        self.block = block
        self.cell = cell
        self.spans = {}

    def reach(self, metal, net, x, y):
        self.spans.setdefault((metal, net, y), []).append(x)

    def draw_tracks(self):
        with self.block.into(self.cell):
            for (metal, net, y), xs in self.spans.items():
                if max(xs) > min(xs):
                    self.block.hwire(metal, min(xs), max(xs), y, TRACK_WIDTH[metal])


def strip_landing(b, x, y):
    """Metal1 under a via on a short strip, tall enough for the minimum area (0.09 um2)."""
    half = VIA_SIZE / 2 + VIA_ENC
    b.box("Metal1", x - half, y - 0.18, x + half, y + 0.18)


def place_column(b, x, pmos, nmos):
    """One PMOS above one NMOS with their gates joined; returns the gate x and strips."""
    pw, pl, pr = pmos
    nw, nl, nr = nmos
    p = b.mos("pmos", pw, 0.13, 1, x, P_TOP - pw)
    n = b.mos("nmos", nw, 0.13, 1, x, N_BOTTOM)

    # join the gate fingers across the channel
    g = n.gates[0]
    b.box("GatPoly", g[0], N_BOTTOM + nw, g[2], P_TOP - pw)

    strips = []
    for dev, nets, kind in ((p, (pl, pr), "p"), (n, (nl, nr), "n")):
        for box, net, side in zip(dev.sd, nets, "LR"):
            strips.append({"kind": kind, "side": side, "net": net, "box": box,
                           "x": (box[0] + box[2]) / 2, "y": (box[1] + box[3]) / 2})
    return (g[0] + g[2]) / 2, strips


def draw_row(cell, columns, gate_track, drain_track, junction):
    """Place the columns and wire them: supplies to the rails, series nodes in the row,
    gates on Metal1 tracks, drains through Metal2 (NMOS) or Metal4 (PMOS) to Metal3."""
    b = cell.block
    placed = [place_column(b, x, pmos, nmos) for x, _, pmos, nmos in columns]

    # gate contacts on their tracks
    for (_, gate, _, _), (gx, _) in zip(columns, placed):
        y = TRACK[gate_track[gate]]
        b.polycon(gx, y)
        cell.reach("Metal1", gate, gx, y)

    series = {}
    for col, (gx, strips) in enumerate(placed):
        for s in strips:
            net, box, x = s["net"], s["box"], s["x"]

            # supplies straight to the rails
            if net == "vss":
                b.box("Metal1", box[0], VSS_RAIL[1] - 0.1, box[2], box[1] + 0.1)
                continue
            if net == "vdd":
                b.box("Metal1", box[0], box[3] - 0.1, box[2], VDD_RAIL[0] + 0.1)
                continue
            if net in LOCAL:
                series.setdefault((s["kind"], net), []).append(box)
                continue

            # NMOS strips rise on Metal2, PMOS strips fall on Metal4
            y = TRACK[drain_track[net]]
            if s["kind"] == "n":
                top = y
                if junction.get(net) == (col, s["side"]):
                    gy = TRACK[gate_track[net]]
                    b.via(x, gy, "Metal1", "Metal2")
                    cell.reach("Metal1", net, x, gy)
                    top = max(y, gy)
                b.via(x, s["y"], "Metal1", "Metal2")
                strip_landing(b, x, s["y"])
                b.vwire("Metal2", x, s["y"], top)
                b.via(x, y, "Metal2", "Metal3")
            else:
                b.stack(x, s["y"], "Metal1", "Metal4", horizontal=())
                strip_landing(b, x, s["y"])
                b.vwire("Metal4", x, s["y"], y)
                b.via(x, y, "Metal3", "Metal4")
            b.landing("Metal3", x, y, True)
            cell.reach("Metal3", net, x, y)

    # series nodes joined across neighbouring strips
    for (kind, net), boxes in series.items():
        boxes.sort()
        y = N_BOTTOM + 0.15 if kind == "n" else P_TOP - 0.15
        b.box("Metal1", boxes[0][0], y - 0.08, boxes[-1][2], y + 0.08)
    return placed


def rails(b, x1, x2):
    """Supply rails with substrate and well ties, and the NWell over the PMOS row."""
    b.box("Metal1", x1, VSS_RAIL[0], x2, VSS_RAIL[1])
    b.box("Metal1", x1, VDD_RAIL[0], x2, VDD_RAIL[1])
    x = x1 + 0.4
    while x + 1.0 <= x2 - 0.4:
        b.pcell("ptap1", x, VSS_RAIL[0] + 0.05, w="1u", l="0.5u")
        b.pcell("ntap1", x, VDD_RAIL[0], w="1u", l="0.6u")
        x += 4.0
    b.box("NWell", x1, P_TOP - 1.12 - 0.31, x2, VDD_RAIL[1] + 0.24)


def strip_of(placed, col, kind, net):
    for s in placed[col][1]:
        if s["kind"] == kind and s["net"] == net:
            return s
    raise RuntimeError(f"no {kind} strip of {net} in column {col}")


def draw_slice(block):
    cell = Cell(block, block.ly.create_cell("phase_slice"))
    with block.into(cell.cell):
        b = block
        placed = draw_row(cell, SLICE_COLUMNS, SLICE_GATE_TRACK, SLICE_DRAIN_TRACK,
                          SLICE_JUNCTION)

        # port stacks up to Metal5 in their own slots
        for net, x in SLICE_SLOT.items():
            y = TRACK[SLICE_GATE_TRACK[net]]
            b.stack(x, y, "Metal1", "Metal5")
            cell.reach("Metal1", net, x, y)

        # q leaves on Metal5 straight above its PMOS drain
        q = strip_of(placed, len(SLICE_COLUMNS) - 1, "p", "q")
        b.via(q["x"], q["y"], "Metal4", "Metal5")
        b.vwire("Metal5", q["x"], q["y"], TOP_EDGE)
        cell.draw_tracks()
    return cell.cell, q["x"]


def draw_buffer(block, cell):
    """Stop buffer in the top cell, left of the slices."""
    b = block
    placed = draw_row(cell, BUFFER_COLUMNS, BUFFER_GATE_TRACK, BUFFER_DRAIN_TRACK,
                      BUFFER_JUNCTION)

    # stop enters on Metal1 at the left edge
    y = TRACK[BUFFER_GATE_TRACK["stop"]]
    cell.reach("Metal1", "stop", 0.0, y)
    b.pin("stop", "Metal1", 0.0, y - 0.08, 0.4, y + 0.08)

    # both outputs rise on Metal5 from a middle PMOS drain to their feed tracks
    risers = {}
    for net, col in (("clkb", 1), ("clk", 4)):
        s = strip_of(placed, col, "p", net)
        feed = STRIP[STRIP_TRACK[(net, "feed")]]
        b.via(s["x"], s["y"], "Metal4", "Metal5")
        b.vwire("Metal5", s["x"], s["y"], feed)
        b.stack(s["x"], feed, "Metal4", "Metal5", STRIP_LANDING)
        risers[net] = s["x"]
    return risers


def main():
    b = Block("phase_sampler")
    slice_cell, q_x = draw_slice(b)
    print("layout: slice drawn")

    top = Cell(b, b.top)
    risers = draw_buffer(b, top)
    print("layout: stop buffer drawn")

    # four identical slices
    origins = [BUFFER_WIDTH + SLICE_WIDTH * k for k in range(4)]
    for x in origins:
        b.top.insert(pya.CellInstArray(slice_cell.cell_index(), pya.Trans(um(x), 0)))
    right = origins[-1] + SLICE_WIDTH
    rails(b, 0.0, right)

    # en bus along all four slices
    y = STRIP[STRIP_TRACK["en"]]
    for x in origins:
        sx = x + SLICE_SLOT["en"]
        b.vwire("Metal5", sx, TRACK[SLICE_GATE_TRACK["en"]], y)
        b.stack(sx, y, "Metal4", "Metal5", STRIP_LANDING)
    b.hwire("Metal4", 0.0, origins[-1] + SLICE_SLOT["en"], y)
    b.pin("en", "Metal4", 0.0, y - 0.1, 0.4, y + 0.1)

    # Clock trees: every latch sees the same branch, trunk and feed, so the stop edge
    # arrives at all four at the same time.
    for net in ("clkb", "clk"):
        taps = [x + SLICE_SLOT[net] for x in origins]
        branch = STRIP[STRIP_TRACK[(net, "branch")]]
        trunk = STRIP[STRIP_TRACK[(net, "trunk")]]
        feed = STRIP[STRIP_TRACK[(net, "feed")]]
        for x in taps:
            b.vwire("Metal5", x, TRACK[SLICE_GATE_TRACK[net]], branch)
            b.stack(x, branch, "Metal4", "Metal5", STRIP_LANDING)
        b.hwire("Metal4", taps[0], taps[1], branch)
        b.hwire("Metal4", taps[2], taps[3], branch)
        joints = [(taps[0] + taps[1]) / 2, (taps[2] + taps[3]) / 2]
        for x in joints:
            b.vwire("Metal5", x, branch, trunk)
            b.stack(x, branch, "Metal4", "Metal5", STRIP_LANDING)
            b.stack(x, trunk, "Metal4", "Metal5", STRIP_LANDING)
        b.hwire("Metal4", joints[0], joints[1], trunk)
        root = (joints[0] + joints[1]) / 2
        b.vwire("Metal5", root, trunk, feed)
        b.stack(root, trunk, "Metal4", "Metal5", STRIP_LANDING)
        b.stack(root, feed, "Metal4", "Metal5", STRIP_LANDING)
        b.hwire("Metal4", risers[net], root, feed)

    # phases in and codes out on Metal5 at the top edge
    for k, x in enumerate(origins):
        px = x + SLICE_SLOT["ph"]
        b.vwire("Metal5", px, TRACK[SLICE_GATE_TRACK["ph"]], TOP_EDGE)
        b.pin(f"ph{k}", "Metal5", px - 0.1, TOP_EDGE - 0.4, px + 0.1, TOP_EDGE + 0.1)
        qx = x + q_x
        b.pin(f"q{k}", "Metal5", qx - 0.1, TOP_EDGE - 0.4, qx + 0.1, TOP_EDGE + 0.1)

    # supply ports on the rails
    b.pin("vss", "Metal1", 0.0, VSS_RAIL[0], 0.6, VSS_RAIL[1])
    b.pin("vdd", "Metal1", 0.0, VDD_RAIL[0], 0.6, VDD_RAIL[1])

    top.draw_tracks()
    print(f"layout: {right:.2f} um by {TOP_EDGE + 0.1:.2f} um")
    b.write()


if __name__ == "__main__":
    main()
