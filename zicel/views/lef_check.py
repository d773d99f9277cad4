"""The committed LEF read back and checked against the GDS it came from, and read by OpenROAD."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import klayout.db as db

from .. import kit, tools
from ..cells import Cell
from ..errors import ZicelError
from .lef import LEF_PATH, SUPPLY_USE, Abstract


def parse(text: str) -> dict:
    """Our LEF subset -> {macro: {'size': (w, h), 'pins': {pin: {'dir', 'use', 'layers': {L: [box]}}},
    'obs': {L: [box]}}} with coordinates in nm."""
    macros: dict = {}
    cur = pin = layer = None
    macro_name = pin_name = None
    section = None          # 'port' | 'obs'
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip().rstrip(";").strip()
        if not line:
            continue
        tok = line.split()
        key = tok[0]
        if key == "MACRO":
            macro_name = tok[1]
            cur = macros.setdefault(macro_name, {"size": None, "pins": {}, "obs": {}})
            pin = section = layer = None
        elif cur is None:
            continue
        elif key == "SIZE":
            cur["size"] = (round(float(tok[1]) * 1000), round(float(tok[3]) * 1000))
        elif key == "PIN":
            pin_name = tok[1]
            pin = cur["pins"].setdefault(pin_name, {"dir": None, "use": None, "layers": {}})
        elif key == "DIRECTION" and pin is not None:
            pin["dir"] = tok[1]
        elif key == "USE" and pin is not None:
            pin["use"] = tok[1]
        elif key == "PORT":
            section, layer = "port", None
        elif key == "OBS":
            section, layer, pin = "obs", None, None
        elif key == "LAYER" and section:
            layer = tok[1]
        elif key in ("RECT", "POLYGON"):
            if key == "POLYGON" or section is None or layer is None:
                raise ZicelError(f"LEF line {n}: {key} outside a PORT/OBS LAYER or unsupported: {raw.strip()}")
            v = [round(float(x) * 1000) for x in tok[1:5]]
            box = db.Box(v[0], v[1], v[2], v[3])
            target = pin["layers"] if section == "port" else cur["obs"]
            target.setdefault(layer, []).append(box)
        elif key == "END":
            if len(tok) == 1:
                section = layer = None                    # end of PORT or OBS
            elif pin is not None and tok[1] == pin_name:
                pin = section = layer = None
            elif tok[1] == macro_name:
                cur = pin = section = layer = None
    return macros


def _region(boxes) -> db.Region:
    r = db.Region()
    for b in boxes:
        r.insert(b)
    return r.merged()


def check_abstract(a: Abstract, macro: dict | None) -> list[str]:
    c = a.cell.name
    if macro is None:
        return [f"{c}: no MACRO {c} in the LEF"]
    errors = list(a.errors)
    if macro["size"] != (a.box.width(), a.box.height()):
        got = macro["size"]
        errors.append(f"{c}: SIZE {got and tuple(v / 1000 for v in got)} differs from the prBoundary "
                      f"{a.box.width() / 1000:.3f} x {a.box.height() / 1000:.3f}")
    for p, layers in a.pins.items():
        lp = macro["pins"].get(p)
        if lp is None:
            errors.append(f"{c} {p}: pin missing from the LEF")
            continue
        want_dir = "INOUT" if p in SUPPLY_USE else a.cell.pins[p].upper()
        if lp["dir"] != want_dir:
            errors.append(f"{c} {p}: DIRECTION {lp['dir']}, the table says {want_dir}")
        if p in SUPPLY_USE and lp["use"] != SUPPLY_USE[p]:
            errors.append(f"{c} {p}: USE {lp['use']}, expected {SUPPLY_USE[p]}")
        for name in sorted(set(layers) | set(lp["layers"])):
            diff = _region(lp["layers"].get(name, [])) ^ layers.get(name, db.Region())
            if not diff.is_empty():
                errors.append(f"{c} {p}: LEF pin on {name} differs from the GDS pin shape "
                              f"(XOR area {diff.area() / 1e6:.4f} um2 within {diff.bbox()} nm)")
    for p in sorted(set(macro["pins"]) - set(a.pins)):
        errors.append(f"{c} {p}: LEF pin is not a pin of the cell")
    for name in sorted(set(a.obs) | set(macro["obs"])):
        lobs = _region(macro["obs"].get(name, []))
        gobs = a.obs.get(name, db.Region())
        missing = gobs - lobs
        if not missing.is_empty():
            errors.append(f"{c}: OBS on {name} leaves internal metal uncovered "
                          f"({missing.area() / 1e6:.4f} um2 within {missing.bbox()} nm)")
        extra = lobs - gobs
        if not extra.is_empty():
            errors.append(f"{c}: OBS on {name} covers area that is not internal metal "
                          f"({extra.area() / 1e6:.4f} um2 within {extra.bbox()} nm)")
    return errors


def check_lef(cells: list[Cell], lef: Path | None = None) -> list[str]:
    """Compare a LEF (default: the committed lef/zicel_hv.lef) with the generated GDS of CELLS."""
    lef = Path(lef) if lef else LEF_PATH
    if not lef.exists():
        return [f"no {lef}; run `zicel lef`"]
    try:
        macros = parse(lef.read_text())
    except ZicelError as e:
        return [f"{lef}: {e}"]
    errors: list[str] = []
    for cell in cells:
        try:
            a = Abstract(cell)
        except ZicelError as e:
            errors.append(str(e))
            continue
        errors += check_abstract(a, macros.get(cell.name))
    return errors


def openroad_read(lef: Path | None = None, workdir: Path | None = None) -> tuple[int, list[str]]:
    """Read the kit tech LEF and LEF into OpenROAD; return (exit status, ERROR/WARNING lines)."""
    lef = Path(lef) if lef else LEF_PATH
    tech = kit.root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    workdir = Path(workdir) if workdir else tools.build("lef")
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "read_lef.tcl"
    tcl.write_text(f"read_lef {{{tech}}}\nread_lef {{{lef.resolve()}}}\n")
    p = subprocess.run([tools.tool("openroad"), "-no_init", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    (workdir / "read_lef.log").write_text(log)
    bad = [ln for ln in log.splitlines() if re.search(r"\b(ERROR|WARNING|Error|Warning)\b", ln)]
    return p.returncode, bad
