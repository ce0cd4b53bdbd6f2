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
BLEED_GAP = 1.6
SLOW = ("out", "pup", "na", "nb", "pg", "la", "lb", "otail")


class Unit:
    """One MOS PCell: finger width, length, strip nets left to right and gate nets"""

    def __init__(self, kind, wf, l, strips, gates, gate_out=None):
        assert len(strips) == len(gates) + 1
        self.kind, self.wf, self.l = kind, wf, l
        self.strips, self.gates = strips, gates
        self.gate_out = gate_out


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
        self.orders = []        # nets that take the first tracks of each channel, in order
        self.tracks = {}        # net -> list of (y, x1, x2)
        self.places = {}        # segment name -> (x_start, x_end, y0, top)

    # place one row of segments under the ceiling, with its bus above and its channel below
    # Nets in extra drop into the channel from segments placed later, so they get tracks too.
    # A channel given instead of a ceiling puts the row's first track there.
    def row(self, ceiling, segments, extra=(), order=(), channel=None):
        hmax = max(u.wf for s in segments for u in s.units)
        if channel is None:
            y0 = ceiling - 1.5 - BUS_HIGH - hmax
        else:
            y0 = channel - GATE_Y + 0.65
        drops = []
        x = self.place(segments, y0, hmax, drops)
        channel = y0 + GATE_Y - 0.65
        self.rows.append((channel, drops))
        self.orders.append(list(order))
        nets = {d[0] for d in drops} | set(extra)
        print(f"layout: row at y = {y0:.2f} um, {x:.1f} um wide, {len(nets)} nets below")
        pitches = len(nets) + len(nets & set(SLOW)) - 1 - ({"out", "pup"} <= nets)
        return channel - pitches * TRACK_PITCH - 0.5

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
        self.orders.append([])
        self.pair_bottom = bottom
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
                up_poly += self.gates(unit, gates, strips, seg.top, bus_mid, y0, top, drops,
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
                self.via1(xc, yv, short=y2 - y1 < 0.5)
                drops.append((net, xc, yv))

    # contact the gates, up to the bus for the top net, else down to a bar and a drop
    def gates(self, unit, gates, strips, net_top, bus_mid, y0, top, drops, mirror=False, flip=False):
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
            # A 0.13 um finger keeps its own width down to the contact, because a wider stub
            # would come within 0.07 um of the contact ends of a 0.15u finger (Gat.d).
            for (gx1, gy1, gx2, gy2), xc in zip(fingers, centres):
                half = 0.15 if gx2 - gx1 >= 0.3 else (gx2 - gx1) / 2
                if flip:
                    b.box("GatPoly", xc - half, yg, xc + half, gy2 - 0.05)
                else:
                    b.box("GatPoly", xc - half, yg, xc + half, gy1 + 0.05)
                b.polycon(xc, yg)
            xd = centres[len(centres) // 2]
            if len(centres) % 2 == 0 and not mirror:
                xd = centres[len(centres) // 2 - 1]
            xd = self.gate_drop(unit, strips, net_top, xd)
            b.box("Metal1", min(centres[0], xd) - 0.155, yg - 0.155,
                  max(centres[-1], xd) + 0.155, yg + 0.155)
            self.via1(xd, yg)
            drops.append((net, xd, yg))
        return up

    # move a gate drop off the drops of its own strips
    # Between the strips of a 0.13 um finger a gate drop would touch theirs, so it goes under
    # a strip on the bus instead, or past the unit's end on the side named by gate_out.
    def gate_drop(self, unit, strips, net_top, xd):
        centres = [((x1 + x2) / 2, net) for net, (x1, _, x2, _) in zip(unit.strips, strips)]
        dropping = [x for x, net in centres if net != net_top]
        if all(abs(xd - x) >= 0.41 for x in dropping):
            return xd
        options = [x for x, net in centres
                   if net == net_top and all(abs(x - s) >= 0.41 for s in dropping)]
        if unit.gate_out == "left":
            options.append(centres[0][0] - 0.51)
        elif unit.gate_out == "right":
            options.append(centres[-1][0] + 0.51)
        if not options:
            raise RuntimeError(f"no room for the gate drop of {unit.strips}")
        return min(options, key=lambda x: abs(x - xd))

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
    # The strips of 0.15u and 0.3u fingers are too short for the Metal1 area rule, so their
    # pad is made 0.44 um long.
    def via1(self, x, y, bus=False, short=False):
        b = self.block
        b.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if short:
            b.box("Metal1", x - 0.105, y - 0.22, x + 0.105, y + 0.22)
        elif not bus:
            b.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        b.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    # give each net a track in every channel that it drops into, the slow nodes on top
    def plan_tracks(self, first):
        self.channel_nets = []
        for (y_top, drops), order in zip(self.rows, self.orders):
            present = {d[0] for d in drops}
            nets = [net for net in order if net in present]
            nets += [net for net in first if net in present and net not in nets]
            for net, x, _ in sorted(drops, key=lambda d: d[1]):
                if net not in nets:
                    nets.append(net)
            # an empty track between two slow nodes keeps their coupling down
            # pup joins out through the pull-up switch, so the two share no gap.
            place, y = {}, y_top
            for k, net in enumerate(nets):
                if k and net in first and nets[k - 1] in first and (nets[k - 1], net) != ("out", "pup"):
                    y -= TRACK_PITCH
                place[net] = y
                y -= TRACK_PITCH
            self.channel_nets.append(place)
        count = {}
        for nets in self.channel_nets:
            for net in nets:
                count[net] = count.get(net, 0) + 1
        self.spine_nets = [n for n, c in count.items()
                           if c > 1 or n in ("vdd", "vss", "ibias", "out", "sleep")]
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
        self.check_drops()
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

    # find where a flipped pmos segment can drop into a channel between the drops from above
    # The segment is drawn once into a scratch cell to learn where its drops fall. Only
    # ibias, on the first track, may drop from above within its span.
    def gap_for(self, units, y0, drops, start):
        b = self.block
        scratch = b.ly.create_cell("scratch")
        trial = []
        with b.into(scratch):
            self.place([Segment("pmos", "vdd", units)], y0, 4.0, trial, flip=True)
        b.ly.delete_cell(scratch.cell_index())
        offsets = [x for net, x, _ in trial if net != "vdd"]
        first, last = min(offsets), max(offsets)
        above = sorted(x for net, x, _ in drops if net != "ibias" and x > start + first)
        for left, right in zip(above, above[1:]):
            room = right - left - 0.82 - (last - first)
            if room > 0:
                return grid(left + 0.41 + room / 2 - first)
        raise RuntimeError("no room for the switches under the mirror row")

    # refuse two drops of different nets whose Metal2 would touch
    # A channel fed from both sides can have a drop from above that runs down past the
    # track of a drop from below at the same x; the two would short without a DRC error.
    def check_drops(self):
        for (y_top, drops), nets in zip(self.rows, self.channel_nets):
            spans = [(net, x, min(y, nets[net]) - 0.145, max(y, nets[net]) + 0.145)
                     for net, x, y in drops]
            for k, (net, x, y1, y2) in enumerate(spans):
                for other, xo, yo1, yo2 in spans[k + 1:]:
                    if other != net and abs(x - xo) < 0.41 and y1 < yo2 + 0.21 and yo1 < y2 + 0.21:
                        raise RuntimeError(f"drops of {net} and {other} meet at x = {x:.2f} um")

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

    # draw the delay capacitor, its plates reached from below at its two lower corners
    def delay_capacitor(self, xc, y, drops):
        b = self.block
        size = 11.5
        b.pcell("cmim", xc, y, w=f"{size}u", l=f"{size}u")
        b.box("Metal5", xc - 0.6, y - 2.2, xc + 1.6, y - 0.6)
        b.via(xc + 0.5, y - 1.4, "Metal2", "Metal5", nx=2, ny=2)
        drops.append(("vss", xc + 0.5, y - 1.4))
        b.box("Metal5", xc + size + 1.3, y - 2.2, xc + size + 3.3, y + 3.6)
        b.box("TopVia1", xc + size + 2.09, y + 2.39, xc + size + 2.51, y + 2.81)
        b.box("TopMetal1", xc + size - 3.3, y + 1.78, xc + size + 3.15, y + 3.42)
        b.via(xc + size + 2.3, y - 1.4, "Metal2", "Metal5", nx=2, ny=2)
        drops.append(("ready", xc + size + 2.3, y - 1.4))
        return xc + size + 3.3

    # draw the two output bleeds upright, drains on top and sources joined at the bottom
    # Each is one 0.15u x 40u finger, too long to lie in a row beside the output stage.
    # Upright beside the sinks, their drains reach na and nb in the output channel. Two
    # well ties sit between the fingers, because no part of a finger may lie more than
    # 20 um from one (LU.a), and the well stays under 3 um wide, so no buried layer is made.
    def bleeds(self, x, top, upper, lower):
        b = self.block
        gap = BLEED_GAP
        y = grid(top - 40.74)
        left = b.mos("pmos", 0.15, 40.0, 1, x, y, rot=1)
        right = b.mos("pmos", 0.15, 40.0, 1, x + gap, y, rot=1, mirror=True)

        # take the drains down to na and nb
        for dev, net in ((left, "na"), (right, "nb")):
            x1, y1, x2, y2 = dev.sd[1]
            xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
            self.via1(xc, yc, short=True)
            upper.append((net, xc, yc))

        # join the sources and the two ties on one vdd strap
        strap = x + 0.55
        b.box("Metal1", x - 0.28, y - 0.1, x + gap + 0.28, y + 0.4)
        b.box("Via1", strap - 0.095, y + 0.055, strap + 0.095, y + 0.245)
        ties = [grid(y + 40.74 * k / 3) for k in (1, 2)]
        for yt in ties:
            b.pcell("ntap1", x + 0.3, yt - 0.5, w="1u", l="1u")
            b.box("Via1", strap - 0.095, yt - 0.095, strap + 0.095, yt + 0.095)
        b.box("Metal2", strap - 0.1, y + 0.005, strap + 0.1, ties[-1] + 0.145)
        lower.append(("vdd", strap, ties[-1]))

        # join the gates between the fingers and take them to ibias
        yg = y + 1.2
        xg = x + 1.05
        b.box("GatPoly", x, yg - 0.15, x + gap, yg + 0.15)
        b.polycon(xg, yg)
        self.via1(xg, yg, bus=True)
        lower.append(("ibias", xg, yg))
        b.box("NWell", x - 0.61, y - 0.31, x + gap + 0.61, top + 0.31)
        return y

    # draw the delay resistor straight along the bottom, ready on its right end
    # rtop comes back from the left end in Metal3 over the body, because a bent rhigh
    # has another effective length than the schematic's straight one.
    def resistor(self, x_right, y, drops):
        b = self.block
        r = b.pcell("rhigh", x_right - 0.61, y, rot=1, w="0.5u", l="224u", b="0", ps="0.18u")
        (lx1, ly1, lx2, ly2), (rx1, ry1, rx2, ry2) = r.sd
        xr, yr = (rx1 + rx2) / 2, (ry1 + ry2) / 2
        self.via1(xr, yr, bus=True)
        drops.append(("ready", xr, yr))
        xl = (lx1 + lx2) / 2
        xd = xr - 2.0
        b.stack(xl, yr, "Metal1", "Metal3")
        b.box("Metal3", xl, yr - 0.15, xd, yr + 0.15)
        b.stack(xd, yr, "Metal2", "Metal3")
        drops.append(("rtop", xd, yr))
        print(f"layout: delay resistor from x = {lx1:.1f} to {rx2:.1f} um at y = {yr:.2f} um")


def main():
    c = Comparator()
    b = c.block
    p, n = "pmos", "nmos"

    # draw the pmos mirror array off ibias, 2u x 12u fingers in units of two
    # The folding sources sit on their own source switches, so each of their units is a
    # PCell of its own with pfa or pfb on both sides; the other units share vdd sources.
    def folding(side):
        return Unit(p, 2.0, 12.0, [f"pf{side}", f"nf{side}", f"pf{side}"], ["ibias", "ibias"])

    def mirror(order):
        return pairs(p, 2.0, 12.0, "vdd", order)

    fold_a, fold_b = folding("a"), folding("b")
    bias = mirror([("ibias", "ibias")])
    sh, sr = ("fh", "ibias"), ("fr", "ibias")
    # xmkp is a single finger, so it closes the row of the output tail
    kbias = mirror([sh, sr, sh])
    kbias.strips.append("kbias")
    kbias.gates.append("ibias")
    output_tail = Unit(p, 2.0, 12.0, ["pot", "not", "pot"], ["ibias", "ibias"])
    tail_switch = Unit(p, 1.0, 0.13, ["otail", "not"], ["sleepo"], gate_out="left")
    rows = [
        ([fold_a, fold_b, fold_a, fold_b, bias, fold_b, fold_a, fold_b, fold_a],
         ["ibias", "nfa", "pfa", "pfb", "nfb", "vdd"], ()),
        ([mirror([sh, sr, sh, sr, ("nbias", "ibias"), sr, sh, sr, sh])], (), ()),
        ([mirror([sr, sh, sr, ("cbias", "ibias")]), tail_switch, output_tail, kbias], (), ()),
        ([fold_b, fold_a, fold_b, fold_a, bias, fold_a, fold_b, fold_a, fold_b],
         ["ibias", "nfb", "pfb", "pfa", "nfa", "vdd", "fb", "fa", "sleep"], ("fa", "fb", "sleep")),
    ]
    # The folding nets take the same tracks in both channels in mirrored order, so a and b
    # see the same neighbours; the switches below the fourth row add fa, fb and sleep.
    y = 0.0
    for units, order, extra in rows:
        y = c.row(y, [Segment(p, "vdd", units)], extra=extra, order=order)
    switch_channel = c.rows[-1][1]

    # draw the followers in mirrored wells, the cascodes, the output stage and the nmos pair
    follower_h = pairs(p, 5.0, 0.5, "fh", [("vss", "hold")] * 8)
    follower_r = pairs(p, 5.0, 0.5, "fr", [("vss", "ramp")] * 8)
    cascode = [Unit(p, 4.0, 1.0, [s, d, s], ["pcas", "pcas"])
               for s, d in (("fa", "la"), ("fb", "lb"), ("fb", "lb"), ("fa", "la"))]
    pcas_diode = Unit(p, 1.0, 16.0, ["vdd", "pcas"], ["pcas"])
    out_pair = Unit(p, 2.0, 1.0, ["na", "otail", "nb", "otail", "na"], ["la", "lb", "lb", "la"])

    # The drain switch of the output tail sits beside xmot in the mirror array, so otail
    # keeps its one spine. The source switch is too wide for a mirror row and sits here.
    # The pull-up switch and the two clamps sit next to out.
    pull_up = [
        Unit(p, 4.0, 0.13, ["pot", "vdd"], ["sleepo"]),
        dummy(p, 2.0, 2.0, "vdd"),
        Unit(p, 2.0, 2.0, ["pg", "vdd", "pup"], ["pg", "pg"]),
        dummy(p, 2.0, 2.0, "vdd"),
        Unit(p, 1.0, 0.13, ["pup", "out"], ["sleepo"], gate_out="right"),
    ]
    mirrors = [
        Unit(n, 0.15, 0.13, ["pup", "vss"], ["sleepo"]),
        Unit(n, 0.3, 0.13, ["vss", "out"], ["sleepo"]),
        dummy(n, 2.0, 2.0, "vss"),
        Unit(n, 2.0, 2.0, ["out", "vss", "na"], ["na", "na"]),
        Unit(n, 2.0, 2.0, ["nb", "vss", "pg"], ["nb", "nb"]),
        dummy(n, 2.0, 2.0, "vss"),
    ]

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
        Segment(p, "vdd", pull_up, drop="right", dummies=False),
        Segment(n, "vss", mirrors, dummies=False, name="mirrors"),
        Segment(n, "vss", [pair], skip=11.0, name="pair"),
    ])
    output_channel = c.rows[-1][1]

    # draw the folding source switches right of the pair, flipped so that they drop into
    # the channel of the fourth mirror row, where pfa, pfb, nfa and nfb already run
    # xmqsa and xmqsb are ABBA pairs of 4u fingers on shared vdd sources, and xmqda and
    # xmqdb are mirror images at the two ends, so both sides see the same neighbours.
    qs = [("pfa", "sleep"), ("pfb", "sleep"), ("pfb", "sleep"), ("pfa", "sleep")] * 2
    switches = [
        Unit(p, 4.0, 0.13, ["nfa", "fa", "nfa"], ["sleep", "sleep"], gate_out="left"),
        pairs(p, 4.0, 0.13, "vdd", qs),
        Unit(p, 4.0, 0.13, ["nfb", "fb", "nfb"], ["sleep", "sleep"], gate_out="right"),
    ]
    _, pair_end, y5, _ = c.places["pair"]
    top = y5 + 5.0 + BUS_HIGH - 0.705
    x = c.gap_for(switches, top - 4.0, switch_channel, pair_end + SEGMENT_GAP)
    c.place([Segment(p, "vdd", switches, name="switches", at=x)],
            top - 4.0, 4.0, switch_channel, flip=True)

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
    y = c.row_pair(y, [Segment(n, "vss", [sinks, diodes_upper], at=sink_x, name="sinks")],
                   [Segment(n, "vss", [diodes_lower, sinks], at=sink_x)])

    # draw the bleeds upright right of the sinks, their drains clear of the output stage's drops
    _, sinks_end, _, _ = c.places["sinks"]
    above = [x for _, x, _ in output_channel]
    bleed_x = grid(sinks_end + 2.5)
    while any(abs(bleed_x + dx - x) < 0.45 for x in above for dx in (-0.15, BLEED_GAP + 0.15)):
        bleed_x = grid(bleed_x + 0.05)
    bleed_drops = []
    bleed_bottom = c.bleeds(bleed_x, y5 - 0.7, output_channel, bleed_drops)

    # draw the output stage's wake delay and its inverter right of the bleeds
    # Its channel runs below the sinks' channel and the bleeds' feet, so the bleeds'
    # sources and gates drop into it.
    channel = grid(min(c.pair_bottom - TRACK_PITCH, bleed_bottom - 0.5))
    delay_x = grid(bleed_x + 12.0)
    c.row(None, [
        Segment(p, "vdd", [Unit(p, 0.3, 0.13, ["rtop", "vdd"], ["sleep"]),
                           Unit(p, 0.3, 0.13, ["vdd", "sleepo"], ["ready"])],
                dummies=False, at=delay_x),
        Segment(n, "vss", [Unit(n, 0.3, 0.13, ["ready", "vss"], ["sleep"]),
                           Unit(n, 0.15, 0.13, ["vss", "sleepo"], ["ready"])], dummies=False),
    ], order=["ibias", "vdd", "vss", "sleep", "sleepo", "ready", "rtop"], channel=channel)
    delay_channel = c.rows[-1][1]
    delay_channel += bleed_drops
    delay_end = max(x for _, x, _ in delay_channel)
    cap_delay_x = grid(delay_end + 4.0)
    cap_delay_y = grid(channel + 2.5)
    cap_delay_end = c.delay_capacitor(cap_delay_x, cap_delay_y, delay_channel)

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

    # draw the delay resistor under the last channel, its right end past the capacitor
    # The 224 um body and its heads need 225.8 um, which sets the right end at the least.
    c.resistor(grid(max(cap_delay_end + 2.0, 225.8)), grid(y - 0.5), delay_channel)

    # route the channels and spines, and place the output capacitor beside the output stage
    slow = list(SLOW)
    c.plan_tracks(slow)
    x1, x2, y0, top = c.places["mirrors"]
    cap_x, cap_y = grid(x2 + 3.0), grid(y0 - 0.3)
    c.spine_y["out"].append(cap_y + 0.2)
    c.spine_y["vss"].append(cap_y + 4.6)
    keep_out = [(cap_x - 3.4, cap_x + 9.6, cap_y - 1.6, cap_y + 6.9),
                (cap_delay_x - 1.5, cap_delay_end + 0.8, cap_delay_y - 2.6, cap_delay_y + 12.5)]
    sx1, sx2, _, _ = c.places["switches"]
    middle = (sx1 + sx2) / 2
    ideal = {"vss": cap_x - 4.0, "fa": sx1, "fb": sx2, "sleep": middle,
             "nfa": middle - 1.5, "pfa": middle - 0.5, "pfb": middle + 0.5, "nfb": middle + 1.5}
    c.place_spines(slow + ["tail", "fh", "fr", "fa", "fb", "nfa", "nfb", "pfa", "pfb"],
                   keep_out, ideal)
    c.route_channels()
    c.capacitor(cap_x, cap_y)
    c.spines()

    # label the ports
    for net in ("vdd", "vss", "ibias", "out", "sleep"):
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
