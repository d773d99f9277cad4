"""Schematic netlists from a cell table (never from the layout).

Two forms of one source: CDL with M-prefixed devices for the kit's KLayout
LVS deck, and SPICE with X-prefixed subcircuit calls for netgen and ngspice
(the kit's models are subcircuits). x_form() reads any other netlist of a cell
(an extraction, a CDL) in the X-form.
"""
from __future__ import annotations

import re

from .cells import SUPPLIES, Cell
from .errors import ZicelError


# A tapless cell's bulks as pins of their own (the NWell under its P devices, the substrate under
# its N devices): in a block they reach their supply only through the neighbours' wells and the
# TAPs, so a hierarchical block LVS sees them as the cell's own nets. Pin -> the supply a TAP ties.
BULK_PINS = {"VNW": "VDD", "VPW": "VSS"}


def ports(cell: Cell, bulk_pins: bool = False) -> list[str]:
    return list(cell.pins) + list(SUPPLIES) + (list(BULK_PINS) if bulk_pins and cell.devices else [])


def subckt(cell: Cell, prefix: str = "M", bulk_pins: bool = False) -> str:
    """The table's netlist; BULK_PINS: the devices' bulks on the pins VNW / VPW instead of VDD / VSS."""
    lines = [f"* {cell.name}: generated from cells/{cell.name}.yaml by zicel",
             f".SUBCKT {cell.name} {' '.join(ports(cell, bulk_pins))}"]
    wells = {"nmos": "VPW", "pmos": "VNW"} if bulk_pins else {"nmos": "VSS", "pmos": "VDD"}
    for d in cell.devices:
        bulk = wells[d.type]
        lines.append(f"{prefix}{d.name} {d.d} {d.g} {d.s} {bulk} {d.model} "
                     f"w={d.w:.3f}u l={d.l:.3f}u ng={d.ng} m=1")
    lines.append(f".ENDS {cell.name}")
    return "\n".join(lines) + "\n"


def cdl(cell: Cell, bulk_pins: bool = False) -> str:
    return subckt(cell, "M", bulk_pins)


def spice(cell: Cell) -> str:
    return subckt(cell, "X")


# --- netlists of other origin (extracted, CDL) read as X-form for ngspice ---------------
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _net(name: str) -> str:
    """KLayout writes unnamed nets as \\$N; ngspice wants plain node names."""
    return re.sub(r"[^A-Za-z0-9_.]", "_", name.replace("\\$", "n_").replace("$", "n_"))


def x_form(text: str) -> str:
    """A netlist with M-prefixed sg13_hv_* devices (the KLayout LVS extraction,
    `<run_dir>/<CELL>_extracted.cir`, or a CDL) -> X-prefixed subcircuit calls
    for ngspice. Parameters are kept (the kit's subcircuits take w, l, ng, m, as,
    ad, ps, pd, trise, rfmode ...), lower-cased; net names are sanitised."""
    out = []
    for line in join_continuations(text):
        s = re.sub(r"\s\$\s.*$", "", line).strip()   # inline comment (Magic: "$ **FLOATING")
        if not s or s.startswith("*"):
            out.append(line)
            continue
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt":
            out.append(" ".join([".SUBCKT", tok[1]] + [_net(t) for t in tok[2:]]))
        elif head == ".ends":
            out.append(s)
        elif head.startswith("m"):
            if len(tok) < 6 or not tok[5].lower().startswith("sg13_"):
                raise ZicelError(f"netlist line {s!r}: expected M<name> d g s b sg13_* params")
            name = "XM" + re.sub(r"[^A-Za-z0-9_]", "", tok[0][1:])
            params = [t.lower() for t in tok[6:]]
            out.append(" ".join([name] + [_net(t) for t in tok[1:5]] + [tok[5].lower()] + params))
        elif head.startswith("x") or head.startswith("c") or head.startswith("r"):
            out.append(" ".join([tok[0]] + [_net(t) if "=" not in t else t for t in tok[1:]]))
        else:
            out.append(s)
    return "\n".join(out) + "\n"


def subckt_ports(text: str, name: str) -> list[str]:
    for m in _SUBCKT.finditer(text):
        if m.group(1).upper() == name.upper():
            return [t for t in m.group(2).split() if "=" not in t]
    raise ZicelError(f"netlist holds no .SUBCKT {name}")
