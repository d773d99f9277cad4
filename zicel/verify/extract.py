"""`zicel pex`: parasitic extraction of each cell with Magic, netgen as a second LVS.

Per cell, in build/pex/CELL/:
  CELL.gds         the cell between two TAPs (lvs.tapped_layout: the taps
                   tie the bulks to VDD / VSS), pin shapes split into rectangles
  CELL_lvs.spice   devices only (Magic `ext2spice lvs`), compared by netgen with
                   the table's X-form netlist (netlist.spice)
  CELL_c.spice     devices + coupling C (`ext2spice cthresh 0`)
  CELL_rc.spice    devices + R + C (`extresist all`, `rthresh 0`)
The .subckt line of each file lists the ports in the table's order
(netlist.ports: pins, then VDD VSS), so CELL_c / CELL_rc drop into a testbench
in place of the table netlist.

A cell without devices (TAP, FILL) is checked by netgen beside
lvs.LVS_HOST, as in the kit LVS (CELL_lvs.spice then holds the host's
devices under the cell's name); its CELL_c / CELL_rc come from the cell alone
(between its TAPs without the host, build/pex/CELL/alone/): ports VDD VSS.

Extraction does not depend on the corner (Magic's extraction tables are
single-valued); --corner is recorded for the simulations that use the netlists.

Results: build/signoff/pex/CELL.json
  {cell, corner, netgen_match, why, devices, nets, r_count, c_total_fF, files}
(devices, nets, C from CELL_c; R count from CELL_rc; netgen_host for a device-less cell).
"""
from __future__ import annotations

import json
import re
import shutil
import threading
from pathlib import Path

import klayout.db as db

from .. import corners, kit, netlist, tools
from ..cells import Cell, get
from ..errors import ZicelError
from ..layout import draw
from ..layout.place import UM, Placer
from . import lvs

SCRIPT = tools.ROOT / "magic" / "extract.tcl"
PIN_DATATYPE = 2  # Metal1.pin 8/2, Metal2.pin 10/2, ...
OUTPUTS = ("lvs", "c", "rc")
CAP_DIGITS = 4            # significant digits kept of each extracted capacitor (sort_capacitors)


def magicrc() -> Path:
    p = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not p.exists():
        raise ZicelError(f"{p} missing: the kit's Magic setup")
    return p


def netgen_setup() -> Path:
    p = kit.root() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    if not p.exists():
        raise ZicelError(f"{p} missing: the kit's netgen setup")
    return p


def split_pins(layout: db.Layout) -> None:
    """Replace every pin polygon by rectangles. Magic's GDS reader makes a label
    a port only if it lies in the FIRST rectangle of the pin polygon it sits on
    (an L- or T-shaped pin, e.g. INV_1's Y or a rail with its tap stub, loses its
    port); split into rectangles, every label finds its own."""
    for li in layout.layer_indexes():
        if layout.get_info(li).datatype != PIN_DATATYPE:
            continue
        for c in layout.each_cell():
            shapes = c.shapes(li)
            if shapes.is_empty():
                continue
            region = db.Region(shapes)
            shapes.clear()
            for p in region.decompose_trapezoids_to_region().each():  # Manhattan: rectangles
                shapes.insert(p)


def alone_layout(cell: Cell) -> db.Layout:
    """A device-less cell between two TAPs WITHOUT the LVS host (a TAP alone),
    flattened, top cell named like the cell: its wells tie to VDD / VSS as in a
    row, so the netlist holds no floating well node."""
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    top = layout.create_cell(cell.name + "__row")
    pl = Placer(layout, top)
    x = 0
    for name in (["TAP", cell.name, "TAP"] if cell.kind != "tap" else ["TAP"]):
        x += pl.put(name, x, 0)
    top.flatten(-1, True)
    top.name = cell.name
    return layout


def extract(layout: db.Layout, name: str, run_dir: Path) -> dict[str, Path]:
    """Magic on LAYOUT (top cell NAME) in RUN_DIR -> {lvs, c, rc: spice file}."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.iterdir():
        if old.is_file():
            old.unlink()
    split_pins(layout)
    gds = run_dir / f"{name}.gds"
    layout.write(str(gds))
    script = run_dir / "extract.tcl"
    script.write_text(SCRIPT.read_text().replace("@GDS@", gds.name).replace("@CELL@", name))
    log = run_dir / "magic.log"
    rc = kit.run([tools.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name],
                   log, cwd=run_dir, timeout=300)
    files = {k: run_dir / f"{name}_{k}.spice" for k in OUTPUTS}
    missing = [f.name for f in files.values() if not f.exists()]
    if rc != 0 or missing:
        raise ZicelError(f"{name}: Magic failed (exit {rc}, missing {', '.join(missing) or '-'}); see {log}")
    for f in files.values():
        sort_capacitors(f)
    return files


def sort_capacitors(path: Path) -> None:
    """Magic writes the coupling capacitors between top-level nets in a different
    order (and terminal order) from run to run; ngspice's last digits follow the
    element order, and the committed Liberty must regenerate equal. Put each
    C line's two nets in name order, the C lines in order, numbered afresh.
    Values to CAP_DIGITS significant digits: `extresist` splits a node's
    capacitance slightly differently from run to run (C2_RSTN_INV: 0.92038f
    or 0.92039f on the same GDS, 2 runs in 10)."""
    lines = path.read_text().splitlines()
    is_cap = [ln.startswith(("C", "c")) for ln in lines]
    caps = sorted((sorted(t[1:3]), [f"{value(t[3]) * 1e15:.{CAP_DIGITS}g}f", *t[4:]])
                  for t in (ln.split() for ln, c in zip(lines, is_cap) if c))
    at = is_cap.index(True) if caps else len(lines)
    rest = [ln for ln, c in zip(lines, is_cap) if not c]
    body = [" ".join([f"C{k}", *nets, *vals]) for k, (nets, vals) in enumerate(caps)]
    path.write_text("\n".join(rest[:at] + body + rest[at:]) + "\n")


SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:[^\n]*)(?:\n\+[^\n]*)*)", re.I | re.M)


def set_ports(path: Path, name: str, ports: list[str]) -> None:
    """Rewrite the .subckt line of PATH to list PORTS in this order; the extracted
    ports must be exactly these nets."""
    text = path.read_text()
    m = SUBCKT.search(text)
    if not m or m.group(1) != name:
        raise ZicelError(f"{path}: no .subckt {name}")
    got = m.group(2).replace("\n+", " ").split()
    if sorted(got) != sorted(ports):
        raise ZicelError(f"{path}: extracted ports {' '.join(got)}, table ports {' '.join(ports)}"
                         " (a label missing from its pin, or a pin split in two?)")
    text = text[:m.start()] + f".subckt {name} {' '.join(ports)}" + text[m.end():]
    path.write_text(text)


VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6}


def value(tok: str) -> float:
    m = VALUE.match(tok)
    if not m or m.group(2).lower() not in SCALE:
        raise ZicelError(f"cannot read SPICE value {tok!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def elements(path: Path) -> list[list[str]]:
    """Element lines of a flat Magic netlist (continuations joined), as tokens."""
    lines: list[str] = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith(("*", ".")):
            lines.append(line)
    return [line.split() for line in lines]


def stats(files: dict[str, Path]) -> dict:
    """Devices and nets of CELL_c (the cell's own: no LVS host), R count of
    CELL_rc, total C of CELL_c."""
    c, rc = elements(files["c"]), elements(files["rc"])
    devs = [t for t in c if t[0][0] in "xXmM"]
    nets = {n for t in devs for n in t[1:5]} | {n for t in c if t[0][0] in "cC" for n in t[1:3]}
    return {"devices": len(devs), "nets": len(nets),
            "r_count": sum(1 for t in rc if t[0][0] in "rR"),
            "c_total_fF": round(sum(value(t[3]) for t in c if t[0][0] in "cC") * 1e15, 4)}


def schematic(cell: Cell) -> tuple[str, list[str]]:
    """X-form table netlist for netgen and its ports; a device-less cell
    borrows lvs.LVS_HOST's devices under its own name."""
    if cell.devices:
        return netlist.spice(cell), netlist.ports(cell)
    host = get(lvs.LVS_HOST)
    hosted = Cell(name=cell.name, kind=cell.kind, pins=host.pins, devices=host.devices)
    return netlist.spice(hosted), netlist.ports(hosted)


def netgen_compare(lay: Path, sch: Path, name: str, out: Path, timeout: int = 300) -> tuple[bool, str]:
    """netgen lvs with the kit setup -> (match, why not). A match needs
    'Circuits match uniquely', no property errors and no pin mismatch."""
    log = out.with_suffix(".log")
    rc = kit.run([tools.tool("netgen"), "-batch", "lvs", f"{lay} {name}", f"{sch} {name}",
                    str(netgen_setup()), str(out)], log, cwd=out.parent, timeout=timeout)
    text = out.read_text(errors="replace") if out.exists() else ""
    if "Final result: Circuits match uniquely." not in text:
        why = re.findall(r"^(Netlists do not match.*|Final result:.*)$", text, re.M)
        return False, (why[-1] if why else f"netgen exit {rc}") + f"; see {out}"
    if "Property errors were found" in text:
        return False, f"property errors (W / L differ); see {out}"
    if re.search(r"pin lists? .*(do not match|altered)", text, re.I | re.M):
        return False, f"pin lists differ; see {out}"
    return True, ""


def netgen_mismatch(report: Path) -> dict:
    """What a netgen report says did not match: {nets: schematic (circuit 2) nets of
    the mismatch fragments and pins or nodes left without their port, instances:
    schematic devices of the device fragments,
    devices: (layout, schematic) device counts, nets_count}."""
    text = report.read_text(errors="replace")
    nets = []
    for block in re.split(r"^NET mismatches:", text, flags=re.M)[1:]:
        block = block.split("Netlists do not match")[0]
        for m in re.finditer(r"^Net: (\S+)\s*\|Net: (\S+)", block, re.M):
            nets.append(m.group(2))
        for m in re.finditer(r"^\(no matching net\)\s*\|Net: (\S+)", block, re.M):
            nets.append(m.group(1))
    instances = re.findall(r"\|Instance: \w+:(\S+)", text)
    # pins: "(no pin, node is X) | A" (the schematic's A lost its port), "A | (no matching pin)"
    pins = re.findall(r"^\(no pin, node is \S+\)\s*\|(\S+)", text, re.M)
    pins += re.findall(r"^(\S+)\s*\|\(no matching pin\)", text, re.M)
    pins += re.findall(r"disconnected node: (\S+)", text)
    dev = re.findall(r"Number of devices: (\d+)", text)
    count = re.findall(r"Number of nets: (\d+)", text)
    return {"nets": sorted(set(nets + pins)), "instances": sorted(set(instances)), "devices": tuple(int(d) for d in dev[-2:]),
            "nets_count": tuple(int(n) for n in count[-2:])}


def extract_cell(cell: Cell, corner: str = "tt") -> dict:
    top = tools.build("pex", cell.name, ".keep").parent
    key_path(cell.name).unlink(missing_ok=True)
    res = {"cell": cell.name, "corner": corner, "netgen_match": False, "why": ""}
    try:
        files = extract(lvs.tapped_layout(cell), cell.name, top)
        if not cell.devices:  # C / RC of the cell itself, without the host
            alone = extract(alone_layout(cell), cell.name, top / "alone")
            for k in ("c", "rc"):
                shutil.copyfile(alone[k], files[k])
        sch_text, sch_ports = schematic(cell)
        sch = top / f"{cell.name}_sch.spice"
        sch.write_text(sch_text)
        set_ports(files["lvs"], cell.name, sch_ports)
        for k in ("c", "rc"):
            set_ports(files[k], cell.name, netlist.ports(cell))
        res.update(stats(files))
        if not cell.devices:
            res["netgen_host"] = lvs.LVS_HOST
        res["netgen_match"], res["why"] = netgen_compare(files["lvs"], sch, cell.name, top / "netgen.txt")
        res["files"] = {k: str(v) for k, v in files.items()} | {"gds": str(top / f"{cell.name}.gds")}
        tools.write_atomic(key_path(cell.name), key(cell))
    except ZicelError as e:
        res["why"] = str(e)
    return res


def rc_path(name: str) -> Path:
    """The Magic R+C netlist of cell NAME (written by extract_cell)."""
    return tools.BUILD / "pex" / name / f"{name}_rc.spice"


def key(cell: Cell) -> str:
    """Content key of CELL's extraction: the drawings it is made of (the cell, TAP,
    the LVS host of a device-less cell), this module, the Magic script, the kit's
    Magic setup and Magic's version."""
    parts = [draw.key(c) for c in (cell, get("TAP"), get(lvs.LVS_HOST) if not cell.devices else cell)]
    return tools.digest(*parts, Path(__file__), SCRIPT, magicrc(), tools.version("magic"))


def key_path(name: str) -> Path:
    return tools.BUILD / "pex" / name / "key"


def current(cell: Cell) -> bool:
    k = key_path(cell.name)
    return rc_path(cell.name).exists() and k.exists() and k.read_text() == key(cell)


_EXTRACT_LOCK = threading.Lock()


def ensure_extracted(cell_list: list[Cell], say=print) -> None:
    """R+C netlists for CELL_LIST: gen + pex of the cells whose extraction is missing
    or was made from other inputs than key() hashes now (with TAP and the LVS host)."""
    with _EXTRACT_LOCK:   # benches of several cells may ask at once
        stale = [c for c in cell_list if not current(c)]
        if not stale:
            return
        say(f"extracting {len(stale)} cell(s) first: {' '.join(c.name for c in stale)}")
        need = {c.name: c for c in stale}
        for helper in ("TAP", lvs.LVS_HOST):
            need.setdefault(helper, get(helper))
        errors = draw.draw([c for c in need.values() if not draw.current(c)], say=lambda *_: None)
        errors += extract_cells(stale, say=lambda *_: None)
        if errors:
            raise ZicelError("extraction failed: " + "; ".join(errors))


def extract_cells(cells: list[Cell], corner: str = "tt", say=print) -> list[str]:
    """Extract CELLS; one progress line per cell, one summary line; return error lines."""
    corners.corner(corner)  # validate: the netlists are corner-free, the corner is for the benches
    kit.root()
    for t in ("magic", "netgen"):
        tools.tool(t)
    errors: list[str] = []

    def progress(cell, res):
        tools.write_atomic(tools.build("signoff", "pex", f"{cell.name}.json"), json.dumps(res, indent=1))
        if res["netgen_match"]:
            say(f"  {cell.name:14s} match  {res['devices']:2d} dev {res['nets']:2d} nets"
                f" {res['r_count']:4d} R  C {res['c_total_fF']:7.2f} fF")
        else:
            say(f"  {cell.name:14s} FAIL   {res['why']}")
            errors.append(f"{cell.name}: pex {res['why']}")

    tools.parallel(lambda c: extract_cell(c, corner), cells, progress, label="pex", say=say)
    say(f"pex: {len(cells) - len(errors)}/{len(cells)} cells extracted, netgen matches"
        f" (Magic R+C, corner {corner} recorded) -> {tools.BUILD / 'pex'}")
    return errors
