"""From a cell table to a drawing spec: PCell instances and rectangles in um.

macros/place.rb draws the spec: it instantiates the kit's nmosHV / pmosHV
PCells, flattens them, drops the layers the template redraws (wells,
implant, ThickGateOx, the PCells' pin shapes and labels) and adds every
rectangle here. Keeping the arithmetic in Python lets the LEF writer, the
pin deck and the tests read the same numbers.

Wire coordinates in a table:
  x: 'sN' centre of S/D strip N, 'gN' centre of gate column N, 'mK' Metal2 track K
  y: K (Metal1 track K), 'n' / 'p' the end of the S/D strip in that row facing the gap
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .. import cells as cells_mod
from ..cells import SUPPLIES, Cell
from ..errors import ZicelError
from ..template import TEMPLATE as T

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "pSD": (14, 0), "DigiBnd": (16, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 4),
}
# Layers the PCells draw that the template owns or that must not reach the views.
PCELL_DROP = ["Metal1.pin", "GatPoly.pin", "TEXT", "HeatTrans", "Substrate",
              "NWell", "pSD", "ThickGateOx"]
PCELL_DROP_LAYERS = {"GatPoly.pin": (5, 2), "TEXT": (63, 0), "HeatTrans": (51, 0),
                     "Substrate": (40, 0)}

SD_W = 0.30          # contacted diffusion strip (PCell)
GATE_OFF = 0.34      # gate left edge from its S/D strip's left edge (PCell)
M1_W = 0.16          # vertical wire / strip width (M1.a)
M1_MIN_LEN = 0.565   # a lone strip 0.16 wide needs this length for M1.d (0.09 um^2)
WIRE_W = 0.21        # horizontal wire width: holds a Via1 with 0.01 side enclosure
WIRE_EXT = 0.145     # horizontal wire end past its last point: Via1 0.095 + 0.05 endcap
CONT = 0.16
POLY_PAD = 0.15      # half height of the poly around a gate contact (Cnt.d 0.07)
EDGE_ACTIV = 0.105   # Act.b / 2
EDGE_M1 = 0.09       # M1.b / 2
EDGE_POLY = 0.125    # Gat.b1 / 2


def r5(v: float) -> float:
    """Snap to the 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 4)


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str = ""

    def as_list(self) -> list:
        return [r5(self.x1), r5(self.y1), r5(self.x2), r5(self.y2)]


class Drawing:
    def __init__(self, cell: Cell):
        self.cell = cell
        self.rects: list[Rect] = []
        self.pcells: list[dict] = []
        self.labels: list[dict] = []
        self.width = 0.0
        # errors name the table to open
        self.where = cells_mod.where(cell.path) if cell.path else f"cells/{cell.name}.yaml"

    # --- coordinates -----------------------------------------------------------
    @staticmethod
    def sd_left(i: int) -> float:
        return T.first_sd_x + i * T.gate_pitch

    def sd_x(self, i: int) -> float:
        return self.sd_left(i) + SD_W / 2

    def gate_x(self, c: int) -> tuple[float, float]:
        left = self.sd_left(c) + GATE_OFF
        return left, left + T.gate_length

    def activ_y(self, row: str, fw: float) -> tuple[float, float]:
        if row == "n":
            return T.n_activ_bottom, T.n_activ_bottom + fw
        return T.p_activ_top - fw, T.p_activ_top

    def strip_span(self, row: str, i: int) -> tuple[float, float] | None:
        spans = [self.activ_y(row, d.finger_w) for d in self.cell.devices
                 if d.row == row and any(c == i for c, _ in d.sd_nets())]
        if not spans:
            return None
        return min(s[0] for s in spans), max(s[1] for s in spans)

    def x_of(self, tok) -> float:
        if isinstance(tok, (int, float)):
            return float(tok)
        kind, num = tok[0], int(tok[1:])
        if kind == "s":
            return self.sd_x(num)
        if kind == "g":
            a, b = self.gate_x(num)
            return (a + b) / 2
        if kind == "m":
            return T.m2_track_x(num)
        raise ZicelError(f"{self.where}: bad x {tok!r} (use sN, gN or mK)")

    def y_of(self, xtok, ytok) -> tuple[float, bool]:
        """y of a wire point, and whether it lies on a Metal1 track."""
        if isinstance(ytok, int):
            return T.m1_track_y(ytok), True
        if ytok in ("n", "p") and isinstance(xtok, str) and xtok.startswith("s"):
            span = self.strip_span(ytok, int(xtok[1:]))
            if span is None:
                raise ZicelError(f"{self.where}: no diffusion at {xtok} in the {ytok} row")
            return (span[1] - 0.05, False) if ytok == "n" else (span[0] + 0.05, False)
        raise ZicelError(f"{self.where}: bad y {ytok!r} at x {xtok!r} (use a track number, or n/p at an sN)")

    # --- drawing ---------------------------------------------------------------
    def add(self, layer, x1, y1, x2, y2, net=""):
        self.rects.append(Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def devices(self):
        strips: dict = {}
        for d in self.cell.devices:
            x0 = self.sd_left(d.col)
            y0, _ = self.activ_y(d.row, d.finger_w)
            self.pcells.append({"pcell": "nmosHV" if d.type == "nmos" else "pmosHV",
                                "w": f"{d.w:.3f}u", "l": f"{d.l:.3f}u", "ng": str(d.ng),
                                "x": r5(x0), "y": r5(y0), "name": d.name})
            for col, net in d.sd_nets():
                strips[(d.row, col)] = net
        for (row, col), net in sorted(strips.items()):
            y1, y2 = self.strip_span(row, col)
            short = M1_MIN_LEN - (y2 - y1)
            if short > 0:  # a narrow device's strip grows toward the gap to meet M1.d
                y1, y2 = (y1, y2 + short) if row == "n" else (y1 - short, y2)
            x = self.sd_x(col)
            if row == "n" and net == "VSS":
                y1 = 0.0
            if row == "p" and net == "VDD":
                y2 = T.height
            self.add("Metal1", x - M1_W / 2, y1, x + M1_W / 2, y2, net)
        # gates shared by the N and P device of one column are joined across the gap
        for c, (nd, pd) in self._gate_pairs().items():
            if nd and pd and nd[0].g == pd[0].g:
                a, b = self.gate_x(c)
                self.add("GatPoly", a, nd[1], b, pd[1], nd[0].g)

    def _gate_pairs(self) -> dict:
        """gate column -> ((n device, its activ top), (p device, its activ bottom))"""
        cols: dict = {}
        for d in self.cell.devices:
            y1, y2 = self.activ_y(d.row, d.finger_w)
            for k in range(d.ng):
                n, p = cols.get(d.col + k, (None, None))
                if d.row == "n":
                    n = (d, y2)
                else:
                    p = (d, y1)
                cols[d.col + k] = (n, p)
        return cols

    def wire(self, item: dict):
        net = item.get("net")
        if not net:
            raise ZicelError(f"{self.where}: wire without a net: {item}")
        if "contact" in item:
            xt, yt = item["contact"]
            c = int(str(xt)[1:])
            ty = T.m1_track_y(yt)
            a, b = self.gate_x(c)
            hit = False
            for row, pair in zip("np", self._gate_pairs().get(c, (None, None))):
                d, edge = pair or (None, None)
                if d is not None and d.g == net:
                    hit = True
                    lo, hi = (edge, ty + POLY_PAD) if row == "n" else (ty - POLY_PAD, edge)
                    self.add("GatPoly", a, lo, b, hi, net)
            if not hit:
                raise ZicelError(f"{self.where}: contact {item['contact']} for {net}: no gate of {net} at {xt}")
            xc = (a + b) / 2
            self.add("Cont", xc - CONT / 2, ty - CONT / 2, xc + CONT / 2, ty + CONT / 2, net)
            self.add("Metal1", xc - 0.13, ty - WIRE_W / 2, xc + 0.13, ty + WIRE_W / 2, net)
        if "poly" in item:
            (xa, ya), (xb, _) = item["poly"]
            ty = T.m1_track_y(ya)
            a, _ = self.gate_x(int(str(xa)[1:]))
            _, b = self.gate_x(int(str(xb)[1:]))
            self.add("GatPoly", a, ty - POLY_PAD, b, ty + POLY_PAD, net)
        if "m1" in item:
            pts = item["m1"]
            for p, q in zip(pts, pts[1:]):
                xp, xq = self.x_of(p[0]), self.x_of(q[0])
                (yp, tp), (yq, tq) = self.y_of(p[0], p[1]), self.y_of(q[0], q[1])
                if abs(yp - yq) < 1e-9:
                    if not (tp and tq):
                        raise ZicelError(f"{self.where}: horizontal wire {p}->{q} of {net} is off the Metal1 tracks")
                    self.add("Metal1", min(xp, xq) - WIRE_EXT, yp - WIRE_W / 2,
                             max(xp, xq) + WIRE_EXT, yp + WIRE_W / 2, net)
                elif abs(xp - xq) < 1e-9:
                    lo, hi = sorted([(yp, tp), (yq, tq)])
                    y1 = lo[0] - (WIRE_W / 2 if lo[1] else 0)
                    y2 = hi[0] + (WIRE_W / 2 if hi[1] else 0)
                    self.add("Metal1", xp - M1_W / 2, y1, xp + M1_W / 2, y2, net)
                else:
                    raise ZicelError(f"{self.where}: wire {p}->{q} of {net} is neither horizontal nor vertical")
        if "rect" in item:  # a literal shape for tie-off structures (TAP)
            self.add(item["layer"], *item["rect"], net)

    def frame(self):
        """Width, rails, wells, implant, ThickGateOx, DigiBnd, boundary, pins."""
        if self.cell.width_sites:
            w = self.cell.width_sites * T.site_width
        else:
            right = 0.0
            for r in self.rects:
                edge = {"Metal1": EDGE_M1, "GatPoly": EDGE_POLY}.get(r.layer, EDGE_ACTIV)
                right = max(right, r.x2 + edge)
            for p in self.pcells:
                ng = int(p["ng"])
                right = max(right, p["x"] + ng * T.gate_pitch + SD_W + T.first_sd_x)
            w = math.ceil(round(right / T.site_width, 6)) * T.site_width
        self.width = w = round(w, 3)
        h, ov = T.height, T.side_overhang
        half = T.rail_width / 2
        self.add("Metal1", 0, -half, w, half, "VSS")
        self.add("Metal1", 0, h - half, w, h + half, "VDD")
        self.add("NWell", -ov, T.nwell_y, w + ov, h)
        if self.cell.kind != "tap":
            self.add("pSD", -ov, T.psd_y, w + ov, h)
        self.add("ThickGateOx", -ov, 0, w + ov, h)
        self.add("DigiBnd", -ov, 0, w + ov, h)
        self.add("prBoundary", 0, 0, w, h)
        for r in list(self.rects):
            if r.layer == "Metal1" and (r.net in self.cell.pins or r.net in SUPPLIES):
                self.add("Metal1.pin", r.x1, r.y1, r.x2, r.y2, r.net)
        for net in list(self.cell.pins) + list(SUPPLIES):
            shapes = [r for r in self.rects if r.layer == "Metal1" and r.net == net]
            if not shapes:
                raise ZicelError(f"{self.where}: pin {net} has no Metal1")
            # label the widest shape (a track wire or the rail)
            r = max(shapes, key=lambda s: (s.y2 - s.y1 <= WIRE_W + 1e-6 and s.x2 - s.x1, s.x2 - s.x1))
            self.labels.append({"text": net, "x": r5((r.x1 + r.x2) / 2), "y": r5((r.y1 + r.y2) / 2)})


def draw(cell: Cell) -> Drawing:
    dr = Drawing(cell)
    dr.devices()
    for item in cell.wires:
        dr.wire(item)
    dr.frame()
    return dr


def spec(cell: Cell) -> dict:
    """The JSON that macros/place.rb draws."""
    dr = draw(cell)
    return {
        "name": cell.name,
        "width": dr.width,
        "height": T.height,
        "pcells": dr.pcells,
        "drop_layers": [list(LAYERS.get(n) or PCELL_DROP_LAYERS[n]) for n in PCELL_DROP],
        "rects": [{"layer": list(LAYERS[r.layer]), "box": r.as_list()} for r in dr.rects],
        "labels": [dict(l, layer=list(LAYERS["Metal1.text"])) for l in dr.labels],
    }
