"""Cell tables: load and validate cells/*.yaml.

A table holds everything about a cell that is not template: its pins, its
logic (for the Verilog model), its transistors (type, W, L, fingers, nets,
placement column) and its wiring on the template's tracks. Every view is
derived from it; see docs in cells/README.md.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .errors import ZicelError
from .template import TEMPLATE

CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"
SUPPLIES = ("VDD", "VSS")
# The families of the library: every table names one (family: ...). A family's cells are
# built, characterised and checked alike: the same logic class, so the same benches (stimuli,
# arcs, states) and views; only the transistors differ (the C-elements of four topologies, the gates)
FAMILIES = {
    "c2": "two-input C-elements of the four topologies (Martin's CMA, Sutherland's CSU, van Berkel's CVB,"
          " Moreira's CMO), every drive and form: one logic, so the same benches and views; the netlists differ",
    "c2_variant": "two-input C-elements with a set, a reset, an asymmetric or an inverted input",
    "c3": "three-input C-elements",
    "c4": "four-input C-elements",
    "dice": "the dual-interlocked (DICE) C-element",
    "mutex": "the mutual-exclusion element",
    "latch": "the latch",
    "delay": "delay cells",
    "gate": "combinational gates: inverters, buffers, AND / NAND / NOR / OR",
    "tie": "tie cells",
    "tap": "the well tap",
    "fill": "fill cells",
}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
DEVICE_KEYS = {"name", "type", "w", "l", "ng", "d", "g", "s", "col", "flip", "role"}


@dataclass
class Device:
    name: str
    type: str          # nmos | pmos
    w: float           # total width, um
    l: float
    ng: int
    d: str
    g: str
    s: str
    col: int           # first gate column
    flip: bool = False  # drain on the left instead of the source
    role: str = ""     # which device of the literature schematic this is

    @property
    def row(self) -> str:
        return "n" if self.type == "nmos" else "p"

    @property
    def model(self) -> str:
        return MODELS[self.type]

    @property
    def finger_w(self) -> float:
        return round(self.w / self.ng, 4)

    def sd_nets(self) -> list[tuple[int, str]]:
        """(S/D column, net) for each diffusion strip, left to right."""
        a, b = (self.d, self.s) if self.flip else (self.s, self.d)
        return [(self.col + i, a if i % 2 == 0 else b) for i in range(self.ng + 1)]


@dataclass
class Cell:
    name: str
    kind: str                      # core | tap | fill | tie
    pins: dict                     # name -> input | output
    family: str = ""               # FAMILIES: cells whose benches and views are built alike
    devices: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    logic: dict = field(default_factory=dict)
    width_sites: int | None = None
    kit_peer: str = ""             # nearest sg13g2_stdcell cell, for scale in reports
    fault_node: str = ""           # internal net the planted-fault tests cut
    notes: str = ""
    path: Path | None = None

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]

    @property
    def nets(self) -> list[str]:
        seen = []
        for dev in self.devices:
            for n in (dev.d, dev.g, dev.s):
                if n not in seen:
                    seen.append(n)
        return seen


def where(path: Path) -> str:
    """How an error names a table: cells/CELL.yaml (relative to the checkout when it is there)."""
    try:
        return str(path.resolve().relative_to(CELLS_DIR.parent))
    except ValueError:
        return str(path)


def _check(cond: bool, path: Path, msg: str) -> None:
    if not cond:
        raise ZicelError(f"{where(path)}: {msg}")


def load(path: Path) -> Cell:
    try:
        raw = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise ZicelError(f"{where(path)}: not valid YAML ({e}); fix the table") from None
    _check(isinstance(raw, dict) and "name" in raw, path, "needs a 'name'")
    _check(raw["name"] == path.stem, path, f"name {raw['name']!r} differs from the file name")
    devices = []
    for i, d in enumerate(raw.get("devices", [])):
        extra = sorted(set(d) - DEVICE_KEYS) if isinstance(d, dict) else []
        _check(not extra, path, f"device {i} ({d.get('name', '?')}) has unknown keys {extra}: a value with a comma"
                                " inside {...} needs quotes, e.g. role: \"u2 (keeper, 2-stack)\"")
        try:
            dev = Device(name=d["name"], type=d["type"], w=float(d["w"]),
                         l=float(d.get("l", TEMPLATE.gate_length)), ng=int(d.get("ng", 1)),
                         d=str(d["d"]), g=str(d["g"]), s=str(d["s"]), col=int(d["col"]),
                         flip=bool(d.get("flip", False)), role=str(d.get("role", "")))
        except KeyError as e:
            raise ZicelError(f"{where(path)}: device {i} lacks {e}; every device needs name, type, w, d, g, s, col") from None
        _check(dev.type in MODELS, path, f"device {dev.name}: type must be nmos or pmos")
        _check(abs(dev.l - TEMPLATE.gate_length) < 1e-9, path,
               f"device {dev.name}: L must be the template's {TEMPLATE.gate_length} um (the column grid assumes it)")
        fw = dev.finger_w
        _check(abs(fw * 200 - round(fw * 200)) < 1e-6, path,
               f"device {dev.name}: finger width {fw} is off the 5 nm grid")
        wmax = (TEMPLATE.n_activ_top_max - TEMPLATE.n_activ_bottom if dev.type == "nmos"
                else TEMPLATE.p_activ_top - TEMPLATE.p_activ_bottom_min)
        _check(0.3 <= fw <= wmax + 1e-9, path,
               f"device {dev.name}: finger width {fw} outside 0.30..{wmax:.2f} (use more fingers)")
        devices.append(dev)
    names = [d.name for d in devices]
    _check(len(names) == len(set(names)), path, "device names must be unique")
    pins = raw.get("pins", {}) or {}
    for p, direction in pins.items():
        _check(direction in ("input", "output"), path, f"pin {p}: direction must be input or output")
    _check(raw.get("family") in FAMILIES, path, f"family {raw.get('family')!r} is none of {', '.join(FAMILIES)}")
    cell = Cell(name=raw["name"], kind=raw.get("kind", "core"), pins=pins, family=raw["family"], devices=devices,
                wires=raw.get("wires", []) or [], logic=raw.get("logic", {}) or {},
                width_sites=raw.get("width_sites"), kit_peer=raw.get("kit_peer", ""),
                fault_node=raw.get("fault_node", ""),
                notes=raw.get("notes", ""), path=path)
    for p in pins:
        _check(p in cell.nets, path, f"pin {p} is on no device")
    known = set(cell.nets) | set(SUPPLIES)
    for i, w in enumerate(cell.wires):
        _check(isinstance(w, dict) and w.get("net"), path, f"wire {i} has no net: {w}")
        _check(w["net"] in known, path, f"wire {i} names net {w['net']!r}, which no device has"
               f" (nets: {', '.join(sorted(known))})")
    # one net and one finger width per shared diffusion strip (the PCells'
    # contacts only line up, and Gat.d only holds, when both widths agree)
    strips: dict = {}
    for dev in devices:
        for col, net in dev.sd_nets():
            key = (dev.row, col)
            net0, w0 = strips.setdefault(key, (net, dev.finger_w))
            _check(net0 == net, path, f"S/D column {col} in the {dev.row} row is both {net0} and {net}")
            _check(abs(w0 - dev.finger_w) < 1e-9, path,
                   f"S/D column {col} in the {dev.row} row is shared by fingers of {w0} and {dev.finger_w} um;"
                   " shared strips need equal finger widths")
    return cell


def names() -> list[str]:
    return sorted(p.stem for p in CELLS_DIR.glob("*.yaml"))


def get(name: str) -> Cell:
    path = CELLS_DIR / f"{name}.yaml"
    if not path.exists():
        raise ZicelError(f"unknown cell {name!r}; known cells: {', '.join(names())}")
    return load(path)


def select(arg: str) -> list[Cell]:
    """'all' or one cell name, as the CLI takes it."""
    if arg == "all":
        return [get(n) for n in names()]
    return [get(arg)]
