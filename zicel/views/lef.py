"""`zicel lef`: the LEF abstract of the library, derived from the generated GDS.

Nothing here comes from a table's intent except what the layout cannot say
(pin direction and the cell's class). Every number is read from
build/gds/CELL.gds (written by `zicel gen`):

- SIZE from the prBoundary (189/4), which must start at the origin;
- each pin's PORT from the Metal1.pin (8/2) polygons that carry its
  Metal1.text (8/25) label, decomposed exactly into rectangles
  (Metal2 10/2 + 10/25 likewise, should a cell ever need it);
- OBS from all remaining routing metal and Via1 (drawing minus pin shapes),
  so the router never touches an internal wire;
- ANTENNAGATEAREA (GatPoly and Activ overlap reached from the pin through
  Cont and Metal1) and ANTENNADIFFAREA (S/D Activ reached the same way),
  under ANTENNAMODEL OXIDE1, the only oxide model the kit tech LEF defines.

`check_lef` reads a LEF back and compares it with the GDS: every pin's
rectangles must XOR to nothing against its pin shape, OBS must equal the
rest of the metal, SIZE must equal the boundary.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import tools
from ..cells import SUPPLIES, Cell, select
from ..errors import ZicelError
from ..layout.draw import gds_path
from ..template import TEMPLATE

LEF_PATH = tools.ROOT / "lef" / f"{TEMPLATE.library}.lef"

# LEF layer -> (GDS layer, drawing datatype, pin datatype or None, label datatype or None)
LAYERS = [
    ("Metal1", 8, 0, 2, 25),
    ("Via1", 19, 0, None, None),
    ("Metal2", 10, 0, 2, 25),
]
BOUNDARY = (189, 4)
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def macro_class(cell: Cell) -> str:
    if cell.kind == "tap":
        return "CORE WELLTAP"
    if cell.kind == "fill":
        return "CORE SPACER"
    if cell.kind == "tie":
        values = {str(v).strip() for v in cell.logic.values()}
        if values == {"1"}:
            return "CORE TIEHIGH"
        if values == {"0"}:
            return "CORE TIELOW"
        raise ZicelError(f"{cell.name}: tie cell whose logic is neither constant 1 nor 0 ({cell.logic})")
    if cell.kind == "core":
        return "CORE"
    raise ZicelError(f"{cell.name}: kind {cell.kind!r} has no LEF class (core, tap, fill, tie)")


def rects(region: db.Region) -> list[db.Box]:
    """Exact rectangle decomposition of a Manhattan region, in a stable order.

    Horizontal slabs (KLayout's trapezoid decomposition), then slabs with the
    same x-span stacked directly on one another are joined into one rectangle.
    """
    boxes = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise ZicelError(f"non-Manhattan Metal shape {poly}; the LEF writer only takes rectangles")
            boxes.append(part.bbox())
    boxes.sort(key=lambda b: (b.left, b.right, b.bottom))
    out: list[db.Box] = []
    for b in boxes:
        if out and out[-1].left == b.left and out[-1].right == b.right and out[-1].top == b.bottom:
            out[-1] = db.Box(b.left, out[-1].bottom, b.right, b.top)
        else:
            out.append(b)
    out.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    check = db.Region()
    for b in out:
        check.insert(b)
    if not (check ^ region).is_empty():
        raise ZicelError(f"rectangle decomposition of {region} is not exact")
    return out


class Abstract:
    """What the LEF says about one cell, measured from its GDS (dbu = 1 nm)."""

    def __init__(self, cell: Cell, gds: Path | None = None):
        self.cell = cell
        gds = Path(gds) if gds else gds_path(cell.name)
        if not gds.exists():
            raise ZicelError(f"{cell.name}: no {gds}; run `zicel gen {cell.name}` first")
        ly = db.Layout()
        ly.read(str(gds))
        if abs(ly.dbu - 0.001) > 1e-12:
            raise ZicelError(f"{gds}: database unit {ly.dbu} um, expected 0.001")
        top = ly.cell(cell.name)
        if top is None:
            raise ZicelError(f"{gds}: no cell {cell.name}")
        self.errors: list[str] = []

        def region(lt) -> db.Region:
            li = ly.find_layer(*lt)
            return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

        def labels(lt) -> list[tuple[str, db.Point]]:
            li = ly.find_layer(*lt)
            out = []
            if li is not None:
                it = top.begin_shapes_rec(li)
                while not it.at_end():
                    s = it.shape()
                    if s.is_text():
                        out.append((s.text_string, it.trans() * s.text_pos))
                    it.next()
            return sorted(out, key=lambda t: (t[0], t[1].x, t[1].y))

        bnd = region(BOUNDARY)
        if bnd.count() != 1 or not bnd[0].is_box():
            raise ZicelError(f"{cell.name}: prBoundary (189/4) is not one rectangle in {gds}")
        self.box = bnd.bbox()
        if self.box.left != 0 or self.box.bottom != 0:
            raise ZicelError(f"{cell.name}: prBoundary starts at {self.box.p1}, not at the origin (LEF ORIGIN 0 0)")

        want = list(cell.pins) + [s for s in SUPPLIES]
        self.pins: dict[str, dict[str, db.Region]] = {p: {} for p in want}
        self.obs: dict[str, db.Region] = {}
        for name, gl, dt, pdt, ldt in LAYERS:
            drawn = region((gl, dt))
            pinned = db.Region()
            if pdt is not None:
                pin_all = region((gl, pdt))
                used = db.Region()
                for text, pt in labels((gl, ldt)):
                    probe = db.Region(db.Box(pt, pt).enlarged(1, 1))
                    shape = pin_all.interacting(probe)
                    if shape.is_empty():
                        self.errors.append(f"{cell.name}: label {text} on {name} at {pt.x / 1000:.3f},"
                                           f"{pt.y / 1000:.3f} lies on no {name}.pin ({gl}/{pdt}) shape")
                        continue
                    if text not in self.pins:
                        self.errors.append(f"{cell.name}: label {text} on {name} is not a pin of the table")
                        continue
                    prev = self.pins[text].get(name, db.Region())
                    self.pins[text][name] = (prev + shape).merged()
                    used += shape
                stray = pin_all - used
                if not stray.is_empty():
                    self.errors.append(f"{cell.name}: {name}.pin shape(s) without a label: {stray.bbox()}")
                pinned = pin_all
                off = pin_all - drawn
                if not off.is_empty():
                    self.errors.append(f"{cell.name}: {name}.pin not on {name} drawing at {off.bbox()}")
            rest = (drawn - pinned).merged()
            if not rest.is_empty():
                self.obs[name] = rest
        for p in want:
            if not self.pins[p]:
                self.errors.append(f"{cell.name}: pin {p} has no labelled pin shape in the GDS")
        self._antenna(ly, top, region)

    def _antenna(self, ly, top, region) -> None:
        """Gate and diffusion area electrically reached from each pin."""
        self.gate_area: dict[str, int] = {}
        self.diff_area: dict[str, int] = {}
        if region(GATPOLY).is_empty():
            return
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        activ = region(ACTIV)
        poly = l2n.make_layer(ly.find_layer(*GATPOLY), "poly")
        cont = l2n.make_layer(ly.find_layer(*CONT), "cont")
        m1 = l2n.make_layer(ly.find_layer(8, 0), "m1")
        m1lbl = l2n.make_text_layer(ly.find_layer(8, 25), "m1lbl")
        sd = activ - region(GATPOLY)
        l2n.register(sd, "sd")
        for layer in (poly, cont, m1, sd):
            l2n.connect(layer)
        l2n.connect(poly, cont)
        l2n.connect(sd, cont)
        l2n.connect(cont, m1)
        l2n.connect(m1, m1lbl)
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(self.cell.name) or l2n.netlist().top_circuits()[0]
        for p in self.cell.pins:
            net = circuit.net_by_name(p)
            if net is None:
                continue
            gates = (l2n.shapes_of_net(net, poly, True) & activ).area()
            diff = l2n.shapes_of_net(net, sd, True).area()
            if gates:
                self.gate_area[p] = gates
            if diff:
                self.diff_area[p] = diff

    def lines(self) -> list[str]:
        c = self.cell
        out = [f"MACRO {c.name}",
               f"  CLASS {macro_class(c)} ;",
               "  ORIGIN 0 0 ;",
               f"  FOREIGN {c.name} 0 0 ;",
               f"  SIZE {_um(self.box.width())} BY {_um(self.box.height())} ;",
               "  SYMMETRY X Y ;",
               f"  SITE {TEMPLATE.site} ;"]
        for p, layers in self.pins.items():
            out.append(f"  PIN {p}")
            if p in SUPPLY_USE:
                out += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[p]} ;", "    SHAPE ABUTMENT ;"]
            else:
                out += [f"    DIRECTION {c.pins[p].upper()} ;", "    USE SIGNAL ;"]
                if p in self.gate_area:
                    out += ["    ANTENNAMODEL OXIDE1 ;",
                            f"      ANTENNAGATEAREA {self.gate_area[p] * 1e-6:.4f} LAYER Metal1 ;"]
                if p in self.diff_area:
                    out.append(f"    ANTENNADIFFAREA {self.diff_area[p] * 1e-6:.4f} LAYER Metal1 ;")
            out.append("    PORT")
            for name, *_ in LAYERS:
                if name in layers:
                    out.append(f"      LAYER {name} ;")
                    out += [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"
                            for b in rects(layers[name])]
            out += ["    END", f"  END {p}"]
        if self.obs:
            out.append("  OBS")
            for name, *_ in LAYERS:
                if name in self.obs:
                    out.append(f"    LAYER {name} ;")
                    out += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"
                            for b in rects(self.obs[name])]
            out.append("  END")
        out.append(f"END {c.name}")
        return out


def header() -> list[str]:
    t = TEMPLATE
    return ["# zicel_hv: LEF abstract of the 3.3 V (thick-oxide) IHP SG13G2 C-element row library.",
            "# Generated by `zicel lef` from build/gds/*.gds; do not edit.",
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "",
            "UNITS",
            "  DATABASE MICRONS 1000 ;",
            "END UNITS",
            "",
            f"SITE {t.site}",
            "  CLASS CORE ;",
            "  SYMMETRY Y ;",
            f"  SIZE {t.site_width:.3f} BY {t.height:.3f} ;",
            f"END {t.site}",
            ""]


def lef_text(cells: list[Cell]) -> str:
    """The LEF of CELLS (sorted by name), from their generated GDS."""
    out = header()
    errors = []
    for cell in sorted(cells, key=lambda c: c.name):
        a = Abstract(cell)
        errors += a.errors
        out += a.lines() + [""]
    if errors:
        raise ZicelError("; ".join(errors))
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def write_lef(path: Path | None = None, cells: list[Cell] | None = None) -> Path:
    """Write the library LEF (default lef/zicel_hv.lef) for every cell in cells/."""
    path = Path(path) if path else LEF_PATH
    tools.write_atomic(path, lef_text(cells if cells is not None else select("all")))
    return path
