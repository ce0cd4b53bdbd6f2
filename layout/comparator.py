"""Ramp comparator layout"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, grid  # noqa: E402

# routing pitch and clearances (um)
TRACK_W = 0.3
TRACK_PITCH = 1.0
SPINE_W = 0.3
SPINE_PITCH = 1.0
DROP_W = 0.2
UNIT_GAP = 0.3
SEGMENT_GAP = 4.0
BUS_LOW, BUS_HIGH = 0.55, 1.65
GATE_Y = -0.55
TIE_PITCH = 8.0
SINK_HALF_WIDTH = 52.0
SLOW = ("out", "na", "nb", "pg", "la", "lb", "otail")


class Unit:
    """One MOS PCell: finger width, length, strip nets left to right and gate nets"""

    def __init__(self, kind, wf, l, strips, gates):
        assert len(strips) == len(gates) + 1
        self.kind, self.wf, self.l = kind, wf, l
        self.strips, self.gates = strips, gates


def dummy(kind, wf, l, net):
    return Unit(kind, wf, l, [net, net], [net])


def pairs(kind, wf, l, source, order):
    """Two-finger units sharing sources, drains and gates given per unit as (drain, gate)."""
    strips, gates = [source], []
    for drain, gate in order:
        strips += [drain, source]
        gates += [gate, gate]
    return Unit(kind, wf, l, strips, gates)


class Segment:
    def __init__(self, kind, top, units, drop="right", dummies=True, name=None, at=None, skip=0.0):
        self.kind, self.top, self.drop = kind, top, drop
        self.name, self.at, self.skip = name, at, skip
        self.units = list(units)
        if dummies:
            first, last = self.units[0], self.units[-1]
            self.units = ([dummy(kind, first.wf, first.l, top)] + self.units
                          + [dummy(kind, last.wf, last.l, top)])


class Comparator:
    def __init__(self):
        self.block = Block("comparator")
        self.rows = []          # (y of the channel's first track, drops)
        self.tracks = {}        # net -> list of (y, x1, x2)
        self.places = {}        # segment name -> (x_start, x_end, y0, top)

    # place one row of segments under the ceiling, with its bus above and its channel below
    def row(self, ceiling, segments):
        hmax = max(u.wf for s in segments for u in s.units)
        y0 = ceiling - 1.5 - BUS_HIGH - hmax
        drops = []
        x = self.place(segments, y0, hmax, drops)
        channel = y0 + GATE_Y - 0.65
        self.rows.append((channel, drops))
        nets = {d[0] for d in drops}
        print(f"layout: row at y = {y0:.2f} um, {x:.1f} um wide, {len(nets)} nets below")
        return channel - (len(nets) + len(nets & set(SLOW)) - 1) * TRACK_PITCH - 0.5

    # place two rows on one channel, the lower row flipped with its bus below
    def row_pair(self, ceiling, upper, lower):
        high = max(u.wf for s in upper for u in s.units)
        low = max(u.wf for s in lower for u in s.units)
        y0 = ceiling - 1.5 - BUS_HIGH - high
        drops = []
        x = self.place(upper, y0, high, drops)
        channel = y0 + GATE_Y - 0.65
        lower_drops = []
        self.place(lower, 0.0, low, lower_drops, probe=True)
        nets = {d[0] for d in drops + lower_drops}
        bottom = channel - (len(nets) + len(nets & set(SLOW)) - 1) * TRACK_PITCH
        y1 = grid(bottom - 0.65 + GATE_Y - low)
        self.place(lower, y1, low, drops, flip=True)
        self.rows.append((channel, drops))
        print(f"layout: rows at y = {y0:.2f} and {y1:.2f} um, {x:.1f} um wide, {len(nets)} nets between")
        return y1 - BUS_HIGH - 0.5

    # place the segments of one row from the left, return the right end
    def place(self, segments, y0, hmax, drops, flip=False, probe=False):
        b = self.block
        top = y0 + hmax
        if flip:
            bus_mid = y0 - (BUS_LOW + BUS_HIGH) / 2
        else:
            bus_mid = top + (BUS_LOW + BUS_HIGH) / 2
        x = 0.0
        for index, seg in enumerate(segments):
            if index:
                x += SEGMENT_GAP + seg.skip
            if seg.at is not None:
                x = max(x, grid(seg.at))
            x_start = x
            if probe:
                for unit in seg.units:
                    drops += [(net, 0.0, 0.0) for net in unit.strips + unit.gates if net != seg.top]
                drops.append((seg.top, 0.0, 0.0))
                continue
            up_poly = []
            for k, unit in enumerate(seg.units):
                if k:
                    x += UNIT_GAP
                ng = len(unit.gates)
                dev = b.mos(unit.kind, round(unit.wf * ng, 3), unit.l, ng, x, y0)
                strips = sorted(dev.sd)
                gates = sorted(dev.gates)
                assert len(strips) == ng + 1 and len(gates) == ng, (unit.strips, strips)
                self.strips(unit, strips, seg.top, bus_mid, drops, flip)
                up_poly += self.gates(unit, gates, seg.top, bus_mid, y0, top, drops,
                                      mirror=seg.drop == "left", flip=flip)
                x = grid(dev.box[2] if unit.kind == "nmos" else dev.box[2] - 0.31)
            x_end = x
            self.bus(seg, x_start, x_end, y0, top, bus_mid, up_poly, drops, flip)
            if seg.kind == "pmos":
                if flip:
                    b.box("NWell", x_start - 0.6, y0 - BUS_HIGH - 0.3, x_end + 0.6, top + 0.6)
                else:
                    b.box("NWell", x_start - 0.6, y0 - 0.6, x_end + 0.6, top + BUS_HIGH + 0.3)
            if seg.name:
                self.places[seg.name] = (x_start, x_end, y0, top)
        return x

    # connect source and drain strips
    def strips(self, unit, strips, net_top, bus_mid, drops, flip=False):
        b = self.block
        for net, (x1, y1, x2, y2) in zip(unit.strips, strips):
            xc = (x1 + x2) / 2
            if net == net_top:
                b.box("Metal1", x1, y1 + 0.1 if flip else y2 - 0.1, x2, bus_mid)
            else:
                yv = y2 - 0.15 if flip else y1 + 0.15
                self.via1(xc, yv)
                drops.append((net, xc, yv))

    # contact the gates, up to the bus for the top net, else down to a bar and a drop
    def gates(self, unit, gates, net_top, bus_mid, y0, top, drops, mirror=False, flip=False):
        b = self.block
        up = []
        runs = []
        for net, g in zip(unit.gates, gates):
            if runs and runs[-1][0] == net:
                runs[-1][1].append(g)
            else:
                runs.append((net, [g]))
        for net, fingers in runs:
            centres = [(g[0] + g[2]) / 2 for g in fingers]
            if net == net_top:
                for (gx1, gy1, gx2, gy2), xc in zip(fingers, centres):
                    b.box("GatPoly", xc - 0.15, gy1 + 0.05 if flip else gy2 - 0.05, xc + 0.15, bus_mid)
                    b.polycon(xc, bus_mid)
                    up.append(xc)
                continue
            yg = top - GATE_Y if flip else y0 + GATE_Y
            for (gx1, gy1, gx2, gy2), xc in zip(fingers, centres):
                if flip:
                    b.box("GatPoly", xc - 0.15, yg + 0.15, xc + 0.15, gy2 - 0.05)
                else:
                    b.box("GatPoly", xc - 0.15, yg - 0.15, xc + 0.15, gy1 + 0.05)
                b.polycon(xc, yg)
            b.box("Metal1", centres[0] - 0.155, yg - 0.155, centres[-1] + 0.155, yg + 0.155)
            xd = centres[len(centres) // 2]
            if len(centres) % 2 == 0 and not mirror:
                xd = centres[len(centres) // 2 - 1]
            self.via1(xd, yg)
            drops.append((net, xd, yg))
        return up

    # draw the bus of the top net with its well or substrate ties
    def bus(self, seg, x_start, x_end, y0, top, bus_mid, up_poly, drops, flip=False):
        b = self.block
        xd = x_end + 1.0 if seg.drop == "right" else x_start - 1.0
        b.box("Metal1", min(x_start - 0.3, xd - 0.3), bus_mid - 0.55,
              max(x_end + 0.3, xd + 0.3), bus_mid + 0.55)
        self.via1(xd, bus_mid, bus=True)
        drops.append((seg.top, xd, bus_mid))
        tie = "ntap1" if seg.kind == "pmos" else "ptap1"
        count = max(2, int((x_end - x_start) / TIE_PITCH) + 2)
        span = x_end - x_start - 1.0
        placed = []
        for i in range(count):
            xt = x_start + span * i / (count - 1)
            for shift in (0, 1.2, -1.2, 2.4, -2.4, 3.6, -3.6):
                xs = grid(min(max(xt + shift, x_start), x_end - 1.0))
                # nBuLay under each ntap1 needs 1.5 um to the next one
                if all(abs(xs + 0.5 - p) > 1.2 for p in up_poly) and \
                        all(abs(xs - q) > 3.1 for q in placed):
                    b.pcell(tie, xs, y0 - 1.6 if flip else top + 0.6, w="1u", l="1u")
                    placed.append(xs)
                    break

    # Via1 from a strip or bar; the Metal2 stays a minimum-width line so drops can sit 0.44 um apart
    def via1(self, x, y, bus=False):
        b = self.block
        b.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if not bus:
            b.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        b.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    # give each net a track in every channel that it drops into, the slow nodes on top
    def plan_tracks(self, first):
        self.channel_nets = []
        for y_top, drops in self.rows:
            nets = [net for net in first if net in {d[0] for d in drops}]
            for net, x, _ in sorted(drops, key=lambda d: d[1]):
                if net not in nets:
                    nets.append(net)
            # an empty track between two slow nodes keeps their coupling down
            place, y = {}, y_top
            for k, net in enumerate(nets):
                if k and net in first and nets[k - 1] in first:
                    y -= TRACK_PITCH
                place[net] = y
                y -= TRACK_PITCH
            self.channel_nets.append(place)
        count = {}
        for nets in self.channel_nets:
            for net in nets:
                count[net] = count.get(net, 0) + 1
        self.spine_nets = [n for n, c in count.items()
                           if c > 1 or n in ("vdd", "vss", "ibias", "out")]
        self.spine_y = {n: [] for n in self.spine_nets}
        for nets in self.channel_nets:
            for net, y in nets.items():
                if net in self.spine_y:
                    self.spine_y[net].append(y)

    # place each spine over its own drops, the slow nodes first, and keep spines a pitch apart
    def place_spines(self, first, keep_out=(), ideal=None):
        xs = {}
        for _, drops in self.rows:
            for net, x, _ in drops:
                xs.setdefault(net, []).append(x)
        order = [n for n in first if n in self.spine_nets]
        order += sorted(n for n in self.spine_nets if n not in order)
        taken = []
        self.spine_x = {}
        for net in order:
            ys = self.spine_y[net]
            y1, y2 = min(ys) - 1.0, max(ys) + 1.0
            near = sorted(xs[net])
            start = (ideal or {}).get(net, near[len(near) // 2])
            for k in range(400):
                x = grid(start + (k + 1) // 2 * SPINE_PITCH * (1 if k % 2 else -1))
                if all(abs(x - tx) >= SPINE_PITCH or ty2 < y1 or ty1 > y2
                       for tx, ty1, ty2 in taken) and \
                        all(x < kx1 or x > kx2 or ky2 < y1 or ky1 > y2
                            for kx1, kx2, ky1, ky2 in keep_out):
                    break
            taken.append((x, y1, y2))
            self.spine_x[net] = x

    # draw the tracks and drops
    def route_channels(self):
        b = self.block
        for (y_top, drops), nets in zip(self.rows, self.channel_nets):
            for net, yt in nets.items():
                xs = [x for n, x, _ in drops if n == net]
                if net in self.spine_x:
                    xs.append(self.spine_x[net])
                    b.via(self.spine_x[net], yt, "Metal3", "Metal4")
                x1, x2 = min(xs) - 0.3, max(xs) + 0.3
                b.box("Metal3", x1, yt - TRACK_W / 2, x2, yt + TRACK_W / 2)
                self.tracks.setdefault(net, []).append((yt, x1, x2))
                for n, x, y in drops:
                    if n != net:
                        continue
                    reach = 0.145 if y > yt else -0.145
                    b.box("Metal2", x - DROP_W / 2, yt - reach, x + DROP_W / 2, y + reach)
                    b.box("Via2", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)

    # draw the spines once every wire that lands on them is known
    def spines(self):
        b = self.block
        for net in self.spine_nets:
            ys = self.spine_y[net]
            x = self.spine_x[net]
            b.box("Metal4", x - SPINE_W / 2, min(ys) - 0.25, x + SPINE_W / 2, max(ys) + 0.25)

    # draw the output capacitor, top plate on out and bottom plate on vss
    def capacitor(self, xc, y):
        b = self.block
        b.pcell("cmim", xc, y, w="5.3u", l="5.3u")
        b.box("Metal5", xc - 2.4, y - 0.6, xc + 5.9, y + 5.9)
        yv = y + 4.6
        b.via(xc - 1.6, yv, "Metal3", "Metal5", nx=2, ny=2)
        self.spine_wire("vss", xc - 1.6, yv)
        b.box("Metal5", xc + 6.6, y - 0.6, xc + 8.6, y + 3.6)
        b.box("TopVia1", xc + 7.39, y + 2.39, xc + 7.81, y + 2.81)
        b.box("TopMetal1", xc + 2.0, y + 1.78, xc + 8.45, y + 3.42)
        yo = y + 0.2
        b.via(xc + 7.6, yo, "Metal3", "Metal5", nx=2, ny=2)
        self.spine_wire("out", xc + 7.6, yo)

    # run Metal3 from a spine to a point on its right
    def spine_wire(self, net, x, y):
        b = self.block
        xs = self.spine_x[net]
        b.via(xs, y, "Metal3", "Metal4")
        b.box("Metal3", xs - 0.25, y - 0.2, x, y + 0.2)


def main():
    c = Comparator()
    b = c.block
    p, n = "pmos", "nmos"

    # draw the pmos mirror array off ibias, 2u x 12u fingers in units of two
    fa, fb, sh, sr = ("fa", "ibias"), ("fb", "ibias"), ("fh", "ibias"), ("fr", "ibias")
    bias = ("ibias", "ibias")
    rows = [
        [fa, fb, fa, fb, bias, fb, fa, fb, fa],
        [sh, sr, sh, sr, ("nbias", "ibias"), sr, sh, sr, sh],
        [sr, sh, sr, ("cbias", "ibias"), ("otail", "ibias"), sh, sr, sh],
        [fb, fa, fb, fa, bias, fa, fb, fa, fb],
    ]
    y = 0.0
    for order in rows:
        unit = pairs(p, 2.0, 12.0, "vdd", order)
        if len(order) == 8:
            # xmkp is a single finger, so it closes the row that has eight units
            unit.strips.append("kbias")
            unit.gates.append("ibias")
        y = c.row(y, [Segment(p, "vdd", [unit])])

    # draw the followers in mirrored wells, the cascodes, the output stage and the nmos pair
    follower_h = pairs(p, 5.0, 0.5, "fh", [("vss", "hold")] * 8)
    follower_r = pairs(p, 5.0, 0.5, "fr", [("vss", "ramp")] * 8)
    mirrors = [Unit(n, 2.0, 2.0, ["out", "vss", "na"], ["na", "na"]),
               Unit(n, 2.0, 2.0, ["nb", "vss", "pg"], ["nb", "nb"])]
    cascode = [Unit(p, 4.0, 1.0, [s, d, s], ["pcas", "pcas"])
               for s, d in (("fa", "la"), ("fb", "lb"), ("fb", "lb"), ("fa", "la"))]
    pcas_diode = Unit(p, 1.0, 16.0, ["vdd", "pcas"], ["pcas"])
    out_pair = Unit(p, 2.0, 1.0, ["na", "otail", "nb", "otail", "na"], ["la", "lb", "lb", "la"])
    top_mirror = Unit(p, 2.0, 2.0, ["pg", "vdd", "out"], ["pg", "pg"])
    # The nmos pair sits right of the output capacitor, in ABBA pairs of 5u x 1u fingers.
    order = []
    for _ in range(4):
        order += [("fa", "fh"), ("fb", "fr"), ("fb", "fr"), ("fa", "fh")]
    pair = pairs(n, 5.0, 1.0, "tail", order)
    y = c.row(y, [
        Segment(p, "vdd", [pcas_diode], drop="left", dummies=False),
        Segment(p, "fh", [follower_h], drop="right"),
        Segment(p, "fr", [follower_r], drop="left"),
        Segment(p, "vdd", cascode, drop="right", name="cascode"),
        Segment(p, "otail", [out_pair], drop="right", name="output"),
        Segment(p, "vdd", [top_mirror], drop="right"),
        Segment(n, "vss", mirrors, name="mirrors"),
        Segment(n, "vss", [pair], skip=11.0),
    ])

    # draw the sinks in two ABBA halves on one channel, each with a crossed pair of load diodes
    # The upper half ends and the lower half starts with its diodes, so sinks and diodes
    # share one centre between the rows.
    order = [("la", "kbias"), ("lb", "kbias"), ("lb", "kbias"), ("la", "kbias")]
    sinks = pairs(n, 1.0, 8.0, "vss", order)
    diodes_upper = Unit(n, 0.5, 8.0, ["la", "vss", "lb"], ["la", "lb"])
    diodes_lower = Unit(n, 0.5, 8.0, ["lb", "vss", "la"], ["lb", "la"])
    x1, _, _, _ = c.places["cascode"]
    _, x2, _, _ = c.places["output"]
    sink_x = grid((x1 + x2) / 2 - SINK_HALF_WIDTH)
    y = c.row_pair(y, [Segment(n, "vss", [sinks, diodes_upper], at=sink_x)],
                   [Segment(n, "vss", [diodes_lower, sinks], at=sink_x)])

    # draw the nmos bias mirror on 4u x 4u fingers (xmqn, xmnd, xmt) and the output mirrors
    strips = ["pcas", "vss", "nbias", "vss"] + ["tailx", "vss"] * 7
    tail_mirror = Unit(n, 4.0, 4.0, strips, ["nbias"] * 17)
    cascode_tail = Unit(n, 4.0, 2.0, ["tailx", "tail"] * 4, ["cbias"] * 7)
    bias_diodes = Unit(n, 1.0, 8.0, ["cbias", "vss", "kbias"], ["cbias", "kbias"])
    y = c.row(y, [
        Segment(n, "vss", [bias_diodes], dummies=False),
        Segment(n, "vss", [tail_mirror]),
        Segment(n, "vss", [cascode_tail], dummies=False),
    ])

    # route the channels and spines, and place the output capacitor beside the output stage
    slow = list(SLOW)
    c.plan_tracks(slow)
    x1, x2, y0, top = c.places["mirrors"]
    cap_x, cap_y = grid(x2 + 3.0), grid(y0 - 0.3)
    c.spine_y["out"].append(cap_y + 0.2)
    c.spine_y["vss"].append(cap_y + 4.6)
    keep_out = [(cap_x - 3.4, cap_x + 9.6, cap_y - 1.6, cap_y + 6.9)]
    c.place_spines(slow + ["tail", "fh", "fr", "fa", "fb"], keep_out, {"vss": cap_x - 4.0})
    c.route_channels()
    c.capacitor(cap_x, cap_y)
    c.spines()

    # label the ports
    for net in ("vdd", "vss", "ibias", "out"):
        x = c.spine_x[net]
        ytop = max(c.spine_y[net]) + 0.25
        b.pin(net, "Metal4", x - SPINE_W / 2, ytop - 1.0, x + SPINE_W / 2, ytop)
    for net in ("hold", "ramp"):
        yt, x1, x2 = c.tracks[net][0]
        b.pin(net, "Metal3", x1, yt - TRACK_W / 2, x2, yt + TRACK_W / 2)

    bbox = b.top.bbox()
    print(f"layout: comparator {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")
    b.write()


main()
