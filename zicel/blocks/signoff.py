"""The routed block's GDS (def2stream), its kit DRC and LVS, and netgen as the second opinion.

The kit LVS of a block is hierarchical (block_lvs): the merged GDS as the flow wrote it, every cell
kept as a subcircuit with its own labels, against the cells' CDL with their bulks as pins
(netlist.BULK_PINS) and the routed top, which ties those pins to the supplies the TAPs tie the
wells to. The former LVS (flat_lvs: the block flattened, the cells' labels dropped, compared flat)
left the comparer to tell apart the inner nodes of C2_CVB's two series stacks, which differ only in
whether A or B gates the device at the rail, among some ten thousand unnamed devices; in some blocks
it paired them the wrong way round and reported "Netlists don't match" (issue 18; reports/block.md).
Kept as subcircuits, each cell is compared once with its pins named, and the block compares cell
instances. netgen (block_netgen) compares Magic's extraction of the flattened block with the cells'
SPICE and the routed top.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db

from .. import kit, netlist, tools
from ..cells import Cell
from ..errors import ZicelError
from ..layout import draw
from ..template import TEMPLATE as T
from ..verify import extract
from .config import flow_home

MAGIC_BLOCK = tools.ROOT / "magic" / "extract_block.tcl"


# --- GDS, DRC, LVS --------------------------------------------------------------
def merge_gds(run: Path, name: str, cell_names: list[str]) -> tuple[Path, str]:
    home = flow_home()
    plat = home / "platforms" / "ihp-sg13g2"
    lyt = run / "block.lyt"
    rc = kit.run([kit.python(), str(home / "util" / "generate_klayout_tech.py"),
                    "--template", str(plat / "sg13g2.lyt"), "--output", str(lyt),
                    "--lef-files", str(kit.root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
                    str(run / f"{T.library}.lef"), "--reference-dir", str(run),
                    "--map-files", str(plat / "sg13g2.map"), "--use-relative-paths"], run / "lyt.log")
    if rc != 0:
        raise ZicelError(f"generate_klayout_tech.py failed; see {run / 'lyt.log'}")
    out = run / f"{name}.gds"
    out.unlink(missing_ok=True)
    files = " ".join(str(draw.gds_path(c)) for c in cell_names)
    log = run / "def2stream.log"
    rc = kit.run([tools.tool("klayout"), "-zz", "-rd", f"design_name={name}", "-rd", f"in_def={run / (name + '.def')}",
                    "-rd", f"in_files={files}", "-rd", "seal_file=", "-rd", f"out_file={out}",
                    "-rd", f"tech_file={lyt}", "-rd", "layer_map=", "-r", str(home / "util" / "def2stream.py")], log)
    text = log.read_text(errors="replace")
    if rc != 0 or not out.exists():
        raise ZicelError(f"def2stream failed (exit {rc}); see {log}")
    return out, text


def kit_drc(gds: Path, top: str, run_dir: Path) -> dict:
    """Kit run_drc.py, extra rules on, no density, flat mode (zicel.kit.run_drc)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    res = kit.run_drc(gds, top, run_dir, ("--run_mode=flat",))
    return {k: v for k, v in res.items() if k != "report"}


def lvs_schematic(lib_cells: list[Cell], top_cdl: str) -> str:
    """The block's schematic for a hierarchical LVS: every cell's CDL with its bulk pins
    (netlist.BULK_PINS), and the routed top (OpenROAD write_cdl) with each instance's bulk pins
    on the nets of its own VDD / VSS pins."""
    by_name = {c.name: c for c in lib_cells}
    order = {c.name: netlist.ports(c) for c in lib_cells}
    out = []
    for line in netlist.join_continuations(top_cdl):
        f = line.split()
        cell = by_name.get(f[-1]) if f and f[0][:1] in "xX" else None
        if cell and cell.devices:
            if len(f) - 2 != len(order[cell.name]):
                raise ZicelError(f"write_cdl line {line[:60]!r}: {len(f) - 2} nets for the {len(order[cell.name])}"
                                 f" pins of {cell.name}")
            nets = dict(zip(order[cell.name], f[1:-1]))
            line = " ".join(f[:-1] + [nets[s] for s in netlist.BULK_PINS.values()] + f[-1:])
        out.append(line)
    return "".join(netlist.cdl(c, bulk_pins=True) for c in lib_cells) + "\n".join(out) + "\n"


def block_lvs(gds: Path, lib_cells: list[Cell], top_cdl: Path, top: str, run_dir: Path) -> dict:
    """Kit LVS of the merged GDS kept hierarchical against lvs_schematic() (written beside TOP_CDL as
    TOP_lvs.cdl): zicel.kit.run_lvs's result, the schematic's path, and the extracted block's
    devices (every instance's, flattened) and cell instances."""
    cdl = top_cdl.with_name(f"{top}_lvs.cdl")
    tools.write_atomic(cdl, lvs_schematic(lib_cells, top_cdl.read_text()))
    res = kit_lvs(gds, cdl, top, run_dir)
    ext = db.Netlist()
    ext.read(str(run_dir / f"{gds.stem}_extracted.cir"), db.NetlistSpiceReader())
    circuit = ext.circuit_by_name(top)
    instances = sum(1 for _ in circuit.each_subcircuit()) if circuit else 0
    ext.flatten()
    ext.simplify()      # parallel fingers as one device, as the flat compare and netgen count them
    return {**res, "schematic": str(cdl), "devices": sum(1 for _ in ext.top_circuit().each_device()),
            "instances": instances}


def flat_for_lvs(gds: Path, top: str, out: Path) -> Path:
    """GDS flattened, with the cells' own labels dropped (only the block's ports remain)."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() == t.cell_index():
            continue
        for li in ly.layer_indexes():
            shapes = c.shapes(li)
            for s in [s for s in shapes.each() if s.is_text()]:
                shapes.erase(s)
    t.flatten(-1, True)
    ly.write(str(out))
    return out


def flat_lvs(flat_gds: Path, lib_cells: list[Cell], top_cdl: Path, top: str, run_dir: Path) -> dict:
    """The former block LVS, kept to be run beside block_lvs for the record (issue 18): FLAT_GDS
    (flat_for_lvs) against the cells' CDL and the routed top, compared flat."""
    cdl = top_cdl.with_name(f"{top}_flat_lvs.cdl")
    tools.write_atomic(cdl, "".join(netlist.cdl(c) for c in lib_cells) + top_cdl.read_text())
    return kit_lvs(flat_gds, cdl, top, run_dir)


def block_netgen(flat_gds: Path, lib_cells: list[Cell], top_cdl: Path, top: str, run_dir: Path) -> dict:
    """netgen, the second opinion: Magic's device extraction of FLAT_GDS (flat_for_lvs) against the
    cells' SPICE (X-form) and the routed top -> {match, why, devices: (layout, schematic), nets, report}.
    A Magic run that wrote no netlist raises: it is not a verdict."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds = run_dir / f"{top}.gds"
    shutil.copyfile(flat_gds, gds)
    script = run_dir / "extract.tcl"
    script.write_text(MAGIC_BLOCK.read_text().replace("@GDS@", gds.name).replace("@CELL@", top))
    log = run_dir / "magic.log"
    rc = kit.run([tools.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(extract.magicrc()), script.name],
                 log, cwd=run_dir, timeout=3600)
    lay = run_dir / f"{top}_lvs.spice"
    if rc != 0 or not lay.exists():
        raise ZicelError(f"{top}: Magic extraction of the block failed (exit {rc}, no {lay.name}); see {log}")
    sch = run_dir / f"{top}_sch.spice"
    tools.write_atomic(sch, "".join(netlist.spice(c) for c in lib_cells) + top_cdl.read_text())
    report = run_dir / "netgen.txt"
    match, why = extract.netgen_compare(lay, sch, top, report, timeout=3600)
    m = extract.netgen_mismatch(report) if report.exists() else {"devices": (), "nets_count": ()}
    return {"match": match, "why": why, "devices": list(m["devices"]), "nets": list(m["nets_count"]),
            "report": str(report)}


def kit_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    """Kit run_lvs.py --run_mode=deep (zicel.kit.run_lvs)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    return kit.run_lvs(gds, cdl, top, run_dir, deep=True)
