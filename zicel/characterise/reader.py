"""The Liberty files this package writes, read back: the timing and power tables, every other
attribute a datasheet shows, and the groups with their key lines and tables (read_lib), from
which the writer writes the same text again (writer.regenerate)."""
from __future__ import annotations

import re

from ..cells import Cell
from ..errors import ZicelError
from ..logic import Logic
from . import keys
from .config import SLEWS, lib_cells, loads


def parse_lib(text: str) -> dict:
    """Timing tables of a Liberty written by this module:
    {cell: {(related, out): {table kind: (index_1, index_2, rows)}}}."""
    tmpl = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(
        r"(?:lu_table_template|power_lut_template) \((\w+)\) \{[^}]*?index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);", text)}
    fl = lambda s: [float(x) for x in s.split(",")]  # noqa: E731
    out: dict = {}
    for cm in re.finditer(r"^  cell \((\w+)\) \{\n(.*?)^  \}\n", text, re.S | re.M):
        cell = cm.group(1)
        for pm in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", cm.group(2), re.S | re.M):
            for tm in re.finditer(r"^      timing \(\) \{\n(.*?)^      \}\n", pm.group(2), re.S | re.M):
                rel = re.search(r'related_pin : "(\w+)"', tm.group(1)).group(1)
                for km in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{\s*"
                                      r"values \( \\\n(.*?)\);", tm.group(1), re.S):
                    rows = [fl(r) for r in re.findall(r'"([^"]*)"', km.group(3))]
                    i1, i2 = tmpl[km.group(2)]
                    out.setdefault(cell, {}).setdefault((rel, pm.group(1)), {})[km.group(1)] = (fl(i1), fl(i2), rows)
    return out


def parse_cells(text: str) -> dict:
    """Everything else a cell of a Liberty written by this module holds, for the datasheets:
    {cell: {area, leakage, leakage_states [(when, pW)], pins {pin: {attribute: value}}, pin_text {pin: text},
    power {(related, out): {rise_power | fall_power: (index_1, index_2, rows)}}, timing
    (parse_lib's tables)}}. Units as the file states them (ns, pF, pW; energy V x pF = pJ)."""
    timing = parse_lib(text)
    tmpl = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(
        r"power_lut_template \((\w+)\) \{[^}]*?index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);", text)}
    fl = lambda s: [float(x) for x in s.split(",")]  # noqa: E731
    num = lambda body, key: (float(m.group(1)) if (m := re.search(rf"^\s*{key} : ([-\d.eE+]+);", body, re.M))  # noqa: E731
                             else None)
    out: dict = {}
    for cm in re.finditer(r"^  cell \((\w+)\) \{\n(.*?)^  \}\n", text, re.S | re.M):
        name, body = cm.group(1), cm.group(2)
        head = re.split(r"^    (?:pin|statetable) ", body, maxsplit=1, flags=re.M)[0]
        c = {"area": num(head, "area"), "leakage": num(head, "cell_leakage_power"),
             "leakage_states": [(w, float(v)) for v, w in re.findall(
                 r"leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : \"([^\"]*)\";", head)],
             "pins": {}, "pin_text": {}, "power": {}, "timing": timing.get(name, {})}
        for pm in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", body, re.S | re.M):
            pin, pb = pm.group(1), pm.group(2)
            c["pin_text"][pin] = pb
            own = re.split(r"^      (?:timing|internal_power) \(\)", pb, maxsplit=1, flags=re.M)[0]
            attrs = {k: num(own, k) for k in ("capacitance", "rise_capacitance", "fall_capacitance",
                                              "max_capacitance", "max_transition")}
            attrs = {k: v for k, v in attrs.items() if v is not None}
            for k in ("direction", "function"):
                if m := re.search(rf'^      {k} : "?([^";]*)"?;', own, re.M):
                    attrs[k] = m.group(1)
            c["pins"][pin] = attrs
            for ip in re.finditer(r"^      internal_power \(\) \{\n(.*?)^      \}\n", pb, re.S | re.M):
                rel = re.search(r'related_pin : "(\w+)"', ip.group(1))
                for km in re.finditer(r"(rise_power|fall_power) \((\w+)\) \{\s*values \( \\\n(.*?)\);",
                                      ip.group(1), re.S):
                    i1, i2 = tmpl[km.group(2)]
                    rows = [fl(r) for r in re.findall(r'"([^"]*)"', km.group(3))]
                    c["power"].setdefault((rel.group(1) if rel else "", pin), {})[km.group(1)] = (fl(i1), fl(i2), rows)
        out[name] = c
    return out


GROUP = re.compile(r"^  cell \((\w+)\) \{\n.*?^  \}\n", re.S | re.M)
CROSS_CHECK = re.compile(r"^\s*/\* cross-check, charge through [\d.]+ kohm: rise ([-\d.eE+]+), fall ([-\d.eE+]+) \*/$", re.M)


def tables_from(parsed: dict, cell: Cell) -> dict:
    """A cell's tables (writer.tables_of's form) from its group as parse_cells read it; ZicelError
    naming the table when one is missing."""
    logic = Logic(cell)
    out: dict = {"timing": {}, "leakage": [], "pincap": {}}
    for a in logic.arcs():
        d = "rise" if a.out_rise else "fall"
        t, pw = parsed["timing"].get((a.pin, a.out), {}), parsed["power"].get((a.pin, a.out), {})
        for kind, have in ((f"cell_{d}", t), (f"{d}_transition", t), (f"{d}_power", pw)):
            if kind not in have:
                raise ZicelError(f"{cell.name}: no {a.pin}->{a.out} {kind} table")
        out["timing"][a.key] = {"delay": t[f"cell_{d}"][2], "trans": t[f"{d}_transition"][2], "energy": pw[f"{d}_power"][2]}
    if cell.devices:
        if logic.inputs:
            out["leakage"] = [{"when": w, "power": v} for w, v in parsed["leakage_states"]]
        elif parsed["leakage"] is not None:
            out["leakage"] = [{"when": "", "power": parsed["leakage"]}]
        if not out["leakage"]:
            raise ZicelError(f"{cell.name}: no leakage")
    for pin in logic.inputs:
        a = parsed["pins"].get(pin, {})
        x = CROSS_CHECK.findall(parsed["pin_text"].get(pin, ""))
        if "rise_capacitance" not in a or "fall_capacitance" not in a or len(x) != 1:
            raise ZicelError(f"{cell.name}: pin {pin} lacks rise / fall capacitance or its cross-check line")
        out["pincap"][pin] = {"rise": {"charge": a["rise_capacitance"], "rc": float(x[0][0])},
                              "fall": {"charge": a["fall_capacitance"], "rc": float(x[0][1])}}
    return out


def read_lib(text: str, corner: str, cell_list: list[Cell] | None = None) -> dict:
    """The groups of a Liberty this package wrote at CORNER -> {cell: {group: its text, inputs:
    the key on its key line (None if the line is missing or garbled), tables: tables_from (None
    if they cannot be read), problems: why the group cannot be taken as it stands (no or a
    garbled key line, a text that does not match the sha256 on it, unreadable tables)}}, for
    every cell of CELL_LIST (a cell without a group: tables None, one problem)."""
    parsed = parse_cells(text)
    out: dict = {}
    for m in GROUP.finditer(text):
        name, group = m.group(1), m.group(0)
        before = text[:m.start()].rstrip("\n").rsplit("\n", 1)[-1]
        r = {"group": group, "inputs": None, "tables": None, "problems": []}
        try:
            r["inputs"], text_hash = keys.read_key_line(before, name, corner)
            if text_hash != keys.sha256(group):
                r["problems"].append(f"{name} {corner}: the group's text does not match the sha256 on its key line"
                                     " (a value edited in the file, or a group left stale)")
        except ZicelError as e:
            r["problems"].append(str(e))
        out[name] = r
    for cell in cell_list or lib_cells():
        r = out.setdefault(cell.name, {"group": "", "inputs": None, "tables": None,
                                       "problems": [f"{cell.name} {corner}: no group for the cell"]})
        if r["group"]:
            try:
                r["tables"] = tables_from(parsed[cell.name], cell)
            except (ZicelError, KeyError, IndexError, ValueError) as e:
                r["problems"].append(f"{cell.name} {corner}: tables not readable ({e})")
    return out


def table_diffs(cell: Cell, corner: str, want: dict, got: dict) -> list[str]:
    """Every entry in which tables GOT (a simulation) differ from WANT (the committed group), named
    by cell, corner, table and entry."""
    out = []
    for a in Logic(cell).arcs():
        d = "rise" if a.out_rise else "fall"
        for q, kind in (("delay", f"cell_{d}"), ("trans", f"{d}_transition"), ("energy", f"{d}_power")):
            w, g = want["timing"].get(a.key, {}).get(q), got["timing"].get(a.key, {}).get(q)
            for i, (rw, rg) in enumerate(zip(w or [], g or [])):
                for j, (x, y) in enumerate(zip(rw, rg)):
                    if x != y:
                        out.append(f"{cell.name} {corner}: {a.pin}->{a.out} {kind} [slew {SLEWS[i]:g} ns, load"
                                   f" {loads(cell)[j] * 1e3:g} fF]: committed {x:g}, simulated {y:g}")
            if (w is None) != (g is None):
                out.append(f"{cell.name} {corner}: {a.pin}->{a.out} {kind}: in one of the two only")
    ws, gs = want["leakage"], got["leakage"]
    for x, y in zip(ws, gs):
        if x != y:
            out.append(f"{cell.name} {corner}: leakage_power when \"{x['when']}\": committed {x['power']:g},"
                       f" simulated {y['power']:g} (when \"{y['when']}\")")
    if len(ws) != len(gs):
        out.append(f"{cell.name} {corner}: {len(ws)} leakage states committed, {len(gs)} simulated")
    for pin in sorted(set(want["pincap"]) | set(got["pincap"])):
        for e in ("rise", "fall"):
            for k, what in (("charge", f"{e}_capacitance"), ("rc", f"{e} cross-check")):
                x, y = (want["pincap"].get(pin, {}).get(e, {}).get(k), got["pincap"].get(pin, {}).get(e, {}).get(k))
                if x != y:
                    out.append(f"{cell.name} {corner}: pin {pin} {what}: committed {x}, simulated {y}")
    return out
