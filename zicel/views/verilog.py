"""Verilog simulation models from the tables' `logic` field -> verilog/zicel_hv.v.

The logic of each output comes from zicel.logic (the table's `logic` field).

State-holding outputs are modelled by an always block on a reg that starts
as x (no initial value), so a simulation shows x until the first vector that
sets or resets it. An x on `set` or `reset` gives x unless the state would not
change either way. Outputs whose set / reset name each other (an arbiter's
grants) share one always block that settles them in pin order, pass after pass,
as zicel.logic.Logic.step does: requests that arrive together grant the first. Cells without pins (TAP, FILL) are empty modules, as the
kit's fill and decap cells are. Power pins VDD / VSS are inout ports under
`ifdef USE_POWER_PINS`.

Rule: a module is written only from a table that loads whole -- it parses
(zicel.cells), its logic reads (zicel.logic) and its drawing spec builds
(zicel.layout.geometry, the check `zicel gen` makes before the placer). One
table that does not fails `zicel verilog` with one line naming cells/CELL.yaml,
and nothing is written: the Verilog never describes a cell the layout cannot
have. (Tool runs -- placer, DRC, LVS -- are not consulted: the Verilog depends
on the tables only.)

    zicel verilog       # rewrites verilog/zicel_hv.v (committed; a test checks it)
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import cells as cells_mod
from .. import tools
from ..cells import SUPPLIES, Cell
from ..layout import geometry
from ..logic import TOKEN, SetReset, functions

VERILOG = tools.ROOT / "verilog" / "zicel_hv.v"


# --- Verilog text -------------------------------------------------------------
def _vexpr(expr: str) -> str:
    """Expression as Verilog: bare 0/1 become 1'b0/1'b1."""
    out = []
    for m in TOKEN.finditer(expr):
        const, name, op = m.groups()
        out.append(f"1'b{const[-1]}" if const else (name or op))
    s = " ".join(out)
    return re.sub(r"([(!~]) ", r"\1", s).replace(" )", ")")


def module(cell: Cell) -> str:
    funcs = functions(cell) if cell.pins else {}
    outs, ins = cell.outputs, cell.inputs
    sig = [f"output {p}" for p in outs] + [f"input {p}" for p in ins]
    pwr = [f"inout {s}" for s in SUPPLIES]
    lines = ["`timescale 1ns/10ps", "`celldefine",
             f"// {cell.name}: generated from cells/{cell.name}.yaml by zicel.views.verilog; do not edit",
             f"module {cell.name} ("]
    if sig:
        lines.append(",\n".join("    " + p for p in sig))
    lines.append("`ifdef USE_POWER_PINS")
    lines.append(("    , " if sig else "    ") + ",\n    ".join(pwr))
    lines += ["`endif", ");"]
    held = [p for p in outs if isinstance(funcs[p], SetReset)]
    joint = held if any(re.search(rf"\b{o}\b", funcs[p].set + " " + funcs[p].reset)
                        for p in held for o in held if o != p) else []
    if joint:
        lines += _settled(funcs, joint, ins)
    for pin in outs:
        f = funcs[pin]
        if pin in joint:
            continue
        if isinstance(f, SetReset):
            s, r, q = f"set_{pin}", f"reset_{pin}", f"state_{pin}"
            lines += [
                f"    // {pin}: 1 when ({f.set}), 0 when ({f.reset}) (reset wins), else holds; x until first set/reset",
                f"    wire {s} = {_vexpr(f.set)};",
                f"    wire {r} = {_vexpr(f.reset)};",
                f"    reg {q};",
                f"    always @({s} or {r}) begin",
                # no `if (...) stmt;` on one line: LibreLane's black-box filter drops such lines
                f"        if ({r} === 1'b1)",
                f"            {q} = 1'b0;",
                f"        else if ({r} === 1'b0) begin",
                f"            if ({s} === 1'b1)",
                f"                {q} = 1'b1;",
                f"            else if ({s} !== 1'b0 && {q} !== 1'b1) {q} = 1'bx;",
                "        end",
                f"        else if ({s} !== 1'b0 || {q} !== 1'b0) {q} = 1'bx;",
                "    end",
                f"    assign {pin} = {q};",
            ]
        else:
            lines.append(f"    assign {pin} = {_vexpr(f)};")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def _settled(funcs: dict, held: list[str], ins: list[str]) -> list[str]:
    """One always block for state outputs that name each other (the module docstring)."""
    state = lambda e: _vexpr(re.sub(r"\b(" + "|".join(held) + r")\b", r"state_\1", e))   # noqa: E731
    lines = [f"    // {p}: 1 when ({funcs[p].set}), 0 when ({funcs[p].reset}) (reset wins), else holds" for p in held]
    lines += ["    // settled one at a time in pin order until none changes (zicel/logic.py); x until first set/reset",
              f"    reg {', '.join('state_' + p for p in held)};", "    integer pass_;",
              f"    always @({' or '.join(ins + ['state_' + p for p in held])}) begin",
              f"        for (pass_ = 0; pass_ < {len(held) + 1}; pass_ = pass_ + 1) begin"]
    for p in held:
        s, r, q = state(funcs[p].set), state(funcs[p].reset), f"state_{p}"
        lines += [f"            if (({r}) === 1'b1)",
                  f"                {q} = 1'b0;",
                  f"            else if (({r}) === 1'b0) begin",
                  f"                if (({s}) === 1'b1)",
                  f"                    {q} = 1'b1;",
                  f"                else if (({s}) !== 1'b0 && {q} !== 1'b1) {q} = 1'bx;",
                  "            end",
                  f"            else if (({s}) !== 1'b0 || {q} !== 1'b0) {q} = 1'bx;"]
    lines += ["        end", "    end"] + [f"    assign {p} = state_{p};" for p in held]
    return lines


def loaded(name: str) -> Cell:
    """The table of NAME, loaded whole (see the rule above); ZicelError names its file."""
    cell = cells_mod.get(name)
    functions(cell)
    geometry.spec(cell)
    return cell


def text(cell_list: list[Cell] | None = None) -> str:
    if cell_list is None:
        cell_list = [loaded(n) for n in cells_mod.names()]
    head = ("// zicel_hv: Verilog simulation models of the zicel 3.3 V cell library (IHP SG13G2,\n"
            "// sg13_hv_nmos / sg13_hv_pmos). Generated from cells/*.yaml by zicel.views.verilog\n"
            "// (`zicel verilog`); do not edit. Define USE_POWER_PINS for VDD / VSS ports.\n\n")
    return head + "\n".join(module(c) for c in sorted(cell_list, key=lambda c: c.name))


def write_verilog(path: Path | None = None) -> Path:
    """Regenerate verilog/zicel_hv.v from every table; return its path."""
    path = path or VERILOG
    tools.write_atomic(path, text())
    return path
