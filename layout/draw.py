"""Drawing helpers for the core layout"""
import math
from contextlib import contextmanager

import pya

# kit layers (sg13g2.map)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "nBuLay": (32, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
# minimum wire widths (um) and a via cut with its enclosures
WMIN = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}
VIA_SIZE = 0.19          # Via1..Via3 cut
VIA_ENC = 0.05           # metal around a cut, on every side (covers V*.c1 end enclosure)
CONT_SIZE = 0.16
POLY_ENC_CONT = 0.07     # GatPoly around a contact
M1_ENC_CONT = 0.06       # Metal1 around a contact, on every side
GRID = 0.005             # manufacturing grid
# minimum metal areas (um2), M1.d and Mn.d
AREA_MIN = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}


def um(x):
    return int(round(x * 1000))


def grid(v):
    """Nearest point of the manufacturing grid."""
    return round(v / GRID) * GRID


def grid_up(v):
    """Next point of the manufacturing grid at or above v."""
    return math.ceil(v / GRID - 1e-9) * GRID


def landing_half_length(metal):
    """Half length of a via landing of the cut's width plus enclosures that meets the metal's
    minimum area. Metal2 and up keep 0.26 um, the length that the drawn blocks were checked with."""
    width = VIA_SIZE + 2 * VIA_ENC
    return max(grid_up(AREA_MIN[metal] / width / 2), 0.0 if metal == "Metal1" else 0.26)


class Dev:
    """A placed PCell and its terminal boxes in um

    sd holds the Metal1 strips left to right (S, D, S, ... on a MOS), gates the GatPoly
    fingers, box the outline."""

    def __init__(self, inst, layout):
        self.inst = inst
        cell = layout.cell(inst.cell_index)
        t = inst.trans

        def boxes(name):
            li = layout.layer(*LAYER[name])
            reg = pya.Region(cell.begin_shapes_rec(li)).merged()
            out = [p.bbox().transformed(t) for p in reg.each()]
            return sorted((_um(b) for b in out), key=lambda b: (b[0], b[1]))

        self.sd = boxes("Metal1")
        self.gates = boxes("GatPoly")
        self.box = _um(cell.bbox().transformed(t))


def _um(b):
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


class Block:
    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.name = name
        self.top = self.ly.create_cell(name)
        self._pcells = {}

    def layer(self, name):
        return self.ly.layer(*LAYER[name])

    @contextmanager
    def into(self, cell):
        """Draw into cell instead of the top cell until the block is left."""
        saved, self.top = self.top, cell
        try:
            yield cell
        finally:
            self.top = saved

    def pcell(self, kind, x, y, rot=0, mirror=False, **params):
        """Place one PCell with its origin at (x, y) um, on the grid; parameters as the kit's strings."""
        x, y = grid(x), grid(y)
        key = (kind, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise RuntimeError(f"no PCell {kind} {params}")
            self._pcells[key] = cell
        cell = self._pcells[key]
        t = pya.Trans(rot, mirror, um(x), um(y))
        inst = self.top.insert(pya.CellInstArray(cell.cell_index(), t))
        return Dev(inst, self.ly)

    def mos(self, kind, w, l, ng, x, y, **kw):
        """nmos or pmos, total width w um, length l um, ng fingers."""
        return self.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng), **kw)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def hwire(self, name, x1, x2, y, w=None):
        w = w or WMIN[name]
        self.box(name, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def vwire(self, name, x, y1, y2, w=None):
        w = w or WMIN[name]
        self.box(name, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def via(self, x, y, lo, hi, nx=1, ny=1):
        """Via stack centred on (x, y) from metal lo to metal hi, nx by ny cuts each."""
        i, j = METALS.index(lo), METALS.index(hi)
        pitch = VIA_SIZE + 0.22
        wx = (nx - 1) * pitch + VIA_SIZE
        wy = (ny - 1) * pitch + VIA_SIZE
        for k in range(i, j):
            cut = VIAS[METALS[k]]
            for a in range(nx):
                for b in range(ny):
                    cx = x - wx / 2 + a * pitch
                    cy = y - wy / 2 + b * pitch
                    self.box(cut, cx, cy, cx + VIA_SIZE, cy + VIA_SIZE)
            for m in (METALS[k], METALS[k + 1]):
                self.box(m, x - wx / 2 - VIA_ENC, y - wy / 2 - VIA_ENC,
                         x + wx / 2 + VIA_ENC, y + wy / 2 + VIA_ENC)

    def landing(self, metal, x, y, horizontal):
        """Metal pad under or over a single via cut, long enough for the metal's minimum area."""
        half = VIA_SIZE / 2 + VIA_ENC
        long = max(half, landing_half_length(metal))
        if horizontal:
            self.box(metal, x - long, y - half, x + long, y + half)
        else:
            self.box(metal, x - half, y - long, x + half, y + long)

    def stack(self, x, y, lo, hi, horizontal=("Metal3",)):
        """Single-cut via stack from metal lo to metal hi centred on (x, y), each metal on its landing."""
        i, j = METALS.index(lo), METALS.index(hi)
        h = VIA_SIZE / 2
        for k in range(i, j):
            self.box(VIAS[METALS[k]], x - h, y - h, x + h, y + h)
        for k in range(i, j + 1):
            self.landing(METALS[k], x, y, METALS[k] in horizontal)

    def polycon(self, x, y):
        """Contact from GatPoly to Metal1 centred on (x, y)."""
        h = CONT_SIZE / 2
        self.box("Cont", x - h, y - h, x + h, y + h)
        e = h + POLY_ENC_CONT
        self.box("GatPoly", x - e, y - e, x + e, y + e)
        e = max(h + M1_ENC_CONT, 0.155)   # Metal1 pad of at least 0.09 um2 (M1.d)
        self.box("Metal1", x - e, y - e, x + e, y + e)

    def pin(self, net, metal, x1, y1, x2, y2):
        """Port label on metal in the top cell: the pin shape and its text."""
        n, _ = LAYER[metal]
        self.top.shapes(self.ly.layer(n, 0)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
        self.top.shapes(self.ly.layer(n, 2)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
        self.top.shapes(self.ly.layer(n, 25)).insert(
            pya.Text(net, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def write(self, path=None):
        path = path or f"build/gds/{self.name}.gds"
        print(f"layout: writing {path}")
        self.ly.write(path)
