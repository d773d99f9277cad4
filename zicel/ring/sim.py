"""ngspice runs of a ring block: the Magic R+C extraction of the routed GDS, and the routed
netlist at transistor level without wires (the cells' schematic SPICE from their tables).

Extraction: the merged GDS flattened with the cells' own labels removed (the flow's
NAME_flat.gds, made for the kit LVS), then a label with the net's name put on the output pin of the cell that drives each
net to be probed (the ring nodes c<i>, the divider stages t<k>), so that Magic names those
nets; zicel.verify.extract runs Magic (extract, ext2spice, extresist: R+C). The netlist's
subcircuit wrapper is dropped, so the block's ports and the probes are nodes of the deck.

Both decks: the corner's models, VDD / VSS, rstn low for RESET_NS then released, div_out
loaded with LOAD_FF, ngspice's .tran with a maximum step of MAX_STEP_PS; the probed
nodes written with wrdata and read back here.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from .. import cells as cells_mod
from .. import corners, spice
from ..layout import draw
from ..verify import extract as pex

RESET_NS = 2.0          # rstn low from 0 (every stage forced within about two stage delays)
EDGE_NS = 0.2           # rstn's release ramp
LOAD_FF = 10            # fF on div_out (a pad-less probe; the output buffer drives it)
MAX_STEP_PS = 50        # ngspice maximum time step; 100 ps moved ring_cma's tt period by +0.24 % and saved only 14 %
# muller8's bench settings, and a 1 Tohm shunt on every node: at ff (-40 C) the R+C netlist's
# nodes that only capacitors and off transistors reach left the matrix nearly singular, ngspice
# (KLU) filled it in 2.2x and factored 9x slower (ring_cma, 10 ns: 37 s against 6 s); the shunt
# draws at most 3.6 pA, and moved ring_cma's ff period by 0.003 % (1.66335 -> 1.66339 ns, 40 ns)
OPTIONS = "reltol=3e-3 abstol=1e-10 vntol=1e-4 method=gear rshunt=1e12"
PIN_LAYER, TEXT_LAYER, BOUNDARY = (8, 2), (8, 25), (189, 4)


def _pin_point(cell: str, pin: str) -> tuple[db.Point, db.Box]:
    """The position of CELL's PIN label (Metal1.text) and the cell's outline (prBoundary), dbu."""
    ly = db.Layout()
    ly.read(str(draw.gds_path(cell)))
    c = ly.cell(cell)
    box = c.bbox_per_layer(ly.find_layer(*BOUNDARY))
    for s in c.shapes(ly.find_layer(*TEXT_LAYER)).each():
        if s.is_text() and s.text.string == pin:
            return s.text.trans * db.Point(0, 0), box
    raise ValueError(f"{draw.gds_path(cell)}: no label {pin} on Metal1.text")


def placed(point: db.Point, box: db.Box, x: int, y: int, orient: str) -> db.Point:
    """POINT of a cell (outline BOX) placed by the DEF with its outline's lower left at (X, Y), dbu:
    N upright, FS mirrored about the x axis (the rows' two orientations)."""
    if orient == "N":
        return db.Point(point.x - box.left + x, point.y - box.bottom + y)
    if orient == "FS":
        return db.Point(point.x - box.left + x, -point.y + box.top + y)
    raise ValueError(f"orientation {orient} not expected in a row")


def probed_layout(flat_gds: Path, top: str, placements: dict, probes: dict) -> db.Layout:
    """The flattened block without the cells' labels (the flow's NAME_flat.gds, as for the kit
    LVS) with a label NET on the driving pin of each probe. PLACEMENTS: inst -> (master, x um,
    y um, orient) from the DEF; PROBES: net -> (inst, pin)."""
    ly = db.Layout()
    ly.read(str(flat_gds))
    t = ly.cell(top)
    text = ly.layer(*TEXT_LAYER)
    for net, (inst, pin) in probes.items():
        master, x, y, orient = placements[inst]
        point, box = _pin_point(master, pin)
        p = placed(point, box, round(x / ly.dbu), round(y / ly.dbu), orient)
        t.shapes(text).insert(db.Text(net, db.Trans(p)))
    return ly


def extract_routed(flat_gds: Path, top: str, placements: dict, probes: dict, out: Path) -> Path:
    """Magic R+C netlist of the routed block (build/block/NAME/pex/NAME_rc.spice)."""
    files = pex.extract(probed_layout(flat_gds, top, placements, probes), top, out)
    text = files["rc"].read_text()
    missing = [n for n in probes if not re.search(rf"(?<![\w.]){re.escape(n)}(?![\w])", text)]
    if missing:
        raise ValueError(f"{files['rc']}: probe nets {', '.join(missing)} not named by Magic")
    return files["rc"]


def flat_body(path: Path) -> str:
    """A netlist's lines without its .subckt / .ends wrapper (its ports become deck nodes)."""
    lines, skip = [], False
    for line in path.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        if low.startswith(".ends") or low.startswith(".end"):
            continue
        lines.append(line)
    return "\n".join(lines)


def deck(body: str, corner: str, stop_ns: float, nodes: list[str], data: str, title: str) -> str:
    c = corners.corner(corner)
    return "\n".join([
        f"* {title}, {corner}",
        spice.header(c, OPTIONS), body,
        f"Vrst rstn 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + EDGE_NS}n {c.vdd})",
        f"Cload div_out 0 {LOAD_FF}f",
        f".tran {MAX_STEP_PS}p {stop_ns:.1f}n 0 {MAX_STEP_PS}p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {data} " + " ".join(f"v({n})" for n in nodes), ".endc"])


def schematic_body(run: Path, name: str, masters: list[str]) -> str:
    """The routed netlist (write_cdl) with the cells' schematic SPICE, the top flattened."""
    subs = spice.subckts([cells_mod.get(m) for m in masters])
    return subs + "\n" + flat_body(run / f"{name}_top.cdl")


def run_deck(text: str, name: str, folder: Path, timeout: int) -> dict:
    """Run a deck (its wrdata file @DATA@ = FOLDER/NAME.dat) and read the waveforms back."""
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    spice.run(text.replace("@DATA@", data.name), name, folder, timeout=timeout)
    return read_data(data)


def read_data(path: Path) -> dict:
    """A wrdata file (single scale, vector names): {'time': [...], node: [...]} (names without v())."""
    rows = path.read_text().split("\n")
    cols = [re.sub(r"^v\((.*)\)$", r"\1", h) for h in rows[0].split()]
    out: dict = {c: [] for c in cols}
    for r in rows[1:]:
        vals = r.split()
        if len(vals) == len(cols):
            for c, v in zip(cols, vals):
                out[c].append(float(v))
    return out
